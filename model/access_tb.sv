// Model access time, reads of both polarities

`timescale 1ns / 1ps

module access_tb;

    parameter real VDD_V               = -1.0;
    parameter real CLOCK_NS            = -1.0;
    parameter real ENABLE_NS           = -1.0;
    parameter real REGISTER_NS         = -1.0;
    parameter real GATE_NS             = -1.0;
    parameter real WORDLINE_ENABLE_NS  = -1.0;
    parameter real WORDLINE_DISABLE_NS = -1.0;
    parameter real ROW_RISE_NS         = -1.0;
    parameter real ROW_FALL_NS         = -1.0;
    parameter real HOLD_NS             = -1.0;
    parameter real READ_CURRENT_UA     = -1.0;
    parameter real BITLINE_FF          = -1.0;
    parameter real REFERENCE_SPLIT_MV  = -1.0;
    parameter real RESOLVE_NS          = -1.0;
    parameter real RESOLVE_TAU_NS      = -1.0;
    parameter real OUTPUT_NS           = -1.0;
    parameter real OFFSET_SIGMA_MV     = -1.0;
    parameter real PERIOD_NS           = 8.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        wen_a = 1'b0;
    logic [3:0]  addr_a = '0;
    logic [15:0] din_a = '0;
    logic        ren_b = 1'b0;
    logic [3:0]  addr_b = '0;
    logic [15:0] dout_b;
    logic        collision;

    linebuffer #(
        .VDD_V(VDD_V), .CLOCK_NS(CLOCK_NS), .ENABLE_NS(ENABLE_NS), .REGISTER_NS(REGISTER_NS),
        .GATE_NS(GATE_NS), .WORDLINE_ENABLE_NS(WORDLINE_ENABLE_NS),
        .WORDLINE_DISABLE_NS(WORDLINE_DISABLE_NS), .ROW_RISE_NS(ROW_RISE_NS), .ROW_FALL_NS(ROW_FALL_NS),
        .HOLD_NS(HOLD_NS), .READ_CURRENT_UA(READ_CURRENT_UA), .BITLINE_FF(BITLINE_FF),
        .REFERENCE_SPLIT_MV(REFERENCE_SPLIT_MV), .RESOLVE_NS(RESOLVE_NS),
        .RESOLVE_TAU_NS(RESOLVE_TAU_NS), .OUTPUT_NS(OUTPUT_NS), .OFFSET_SIGMA_MV(OFFSET_SIGMA_MV)
    ) dut (.*);

    always #(PERIOD_NS / 2) clk = ~clk;

    real edge_time;
    real worst = 0.0;
    int  changes = 0;

    always @(posedge clk) edge_time = $realtime;

    // Every bit's change counts from the edge that launched it
    always @(dout_b) if (rst_n === 1'b1 && $realtime > edge_time) begin
        changes++;
        if ($realtime - edge_time > worst) worst = $realtime - edge_time;
    end

    // Write ones to row 0 and zeros to row 1, then read row 0 and row 1, as the access bench does
    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        wen_a = 1'b1; addr_a = 4'd0; din_a = '1;
        @(negedge clk);
        addr_a = 4'd1; din_a = '0;
        @(negedge clk);
        wen_a = 1'b0; ren_b = 1'b1; addr_b = 4'd0;
        @(negedge clk);
        if (dout_b !== '1) $fatal(1, "access_tb: row 0 read %h", dout_b);
        addr_b = 4'd1;
        @(negedge clk);
        if (dout_b !== '0) $fatal(1, "access_tb: row 1 read %h", dout_b);
        if (changes != 2) $fatal(1, "access_tb: dout_b changed %0d times in two reads", changes);
        $display("model_access_ns = %0.4f", worst);
        $finish;
    end

endmodule
