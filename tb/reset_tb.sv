// Line buffer reset test

`timescale 1ns / 1ps

module reset_tb #(
    parameter real VDD_V               = -1.0,
    parameter real CLOCK_NS            = -1.0,
    parameter real ENABLE_NS           = -1.0,
    parameter real REGISTER_NS         = -1.0,
    parameter real GATE_NS             = -1.0,
    parameter real WORDLINE_ENABLE_NS  = -1.0,
    parameter real WORDLINE_DISABLE_NS = -1.0,
    parameter real ROW_RISE_NS         = -1.0,
    parameter real ROW_FALL_NS         = -1.0,
    parameter real HOLD_NS             = -1.0,
    parameter real READ_CURRENT_UA     = -1.0,
    parameter real BITLINE_FF          = -1.0,
    parameter real REFERENCE_SPLIT_MV  = -1.0,
    parameter real RESOLVE_NS          = -1.0,
    parameter real RESOLVE_TAU_NS      = -1.0,
    parameter real OUTPUT_NS           = -1.0,
    parameter real OFFSET_SIGMA_MV     = -1.0
);

    localparam real PERIOD_NS = 8.0;

    // Every input but the clock starts unknown
    logic        clk = 1'b0;
    logic        rst_n;
    logic        wen_a;
    logic [3:0]  addr_a;
    logic [15:0] din_a;
    logic        ren_b;
    logic [3:0]  addr_b;
    wire  [15:0] dout_b;
    wire         collision;

    linebuffer #(
        .VDD_V              (VDD_V),
        .CLOCK_NS           (CLOCK_NS),
        .ENABLE_NS          (ENABLE_NS),
        .REGISTER_NS        (REGISTER_NS),
        .GATE_NS            (GATE_NS),
        .WORDLINE_ENABLE_NS (WORDLINE_ENABLE_NS),
        .WORDLINE_DISABLE_NS(WORDLINE_DISABLE_NS),
        .ROW_RISE_NS        (ROW_RISE_NS),
        .ROW_FALL_NS        (ROW_FALL_NS),
        .HOLD_NS            (HOLD_NS),
        .READ_CURRENT_UA    (READ_CURRENT_UA),
        .BITLINE_FF         (BITLINE_FF),
        .REFERENCE_SPLIT_MV (REFERENCE_SPLIT_MV),
        .RESOLVE_NS         (RESOLVE_NS),
        .RESOLVE_TAU_NS     (RESOLVE_TAU_NS),
        .OUTPUT_NS          (OUTPUT_NS),
        .OFFSET_SIGMA_MV    (OFFSET_SIGMA_MV)
    ) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .wen_a    (wen_a),
        .addr_a   (addr_a),
        .din_a    (din_a),
        .ren_b    (ren_b),
        .addr_b   (addr_b),
        .dout_b   (dout_b),
        .collision(collision)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    int unknown = 0;

    initial begin
        // Run two edges with everything unknown
        repeat (2)
            @(negedge clk);
        $display("reset_tb: asserting rst_n with the inputs unknown");

        // Hold reset for three cycles, still with unknown inputs
        rst_n = 1'b0;
        repeat (3)
            @(negedge clk);

        // Drive an idle cycle and release reset at the falling edge
        wen_a  = 1'b0;
        addr_a = '0;
        din_a  = '0;
        ren_b  = 1'b0;
        addr_b = '0;
        rst_n  = 1'b1;
        $display("reset_tb: released rst_n at %0.3f ns", $realtime);

        // Count the unknown output bits one cycle later
        #(PERIOD_NS);
        for (int bit_index = 0; bit_index < 16; bit_index++)
            if (dout_b[bit_index] === 1'bx || dout_b[bit_index] === 1'bz)
                unknown++;
        if (collision === 1'bx || collision === 1'bz)
            unknown++;

        $display("reset_tb: dout_b %b, collision %b", dout_b, collision);
        $display("reset_tb: unknown=%0d", unknown);
        $finish;
    end

endmodule
