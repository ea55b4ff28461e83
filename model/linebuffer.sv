// Line buffer real-number model

`timescale 1ns / 1ps

module linebuffer #(
    // Corner figures, measured by the block decks of the model bench. A figure left at -1 stops
    // the simulation, so a run never goes on with an unmeasured term.
    parameter real VDD_V               = -1.0,
    parameter real CLOCK_NS            = -1.0,  // clk pin to clk_buf
    parameter real ENABLE_NS           = -1.0,  // clk_buf to re rising
    parameter real REGISTER_NS         = -1.0,  // clk_buf to port B's predecoded lines
    parameter real GATE_NS             = -1.0,  // clk_buf to the delayed clock that opens the read gate
    parameter real WORDLINE_ENABLE_NS  = -1.0,  // read gate to rwl_en rising
    parameter real WORDLINE_DISABLE_NS = -1.0,  // read gate to rwl_en falling
    parameter real ROW_RISE_NS         = -1.0,  // rwl_en to rwl rising
    parameter real ROW_FALL_NS         = -1.0,  // rwl_en to rwl falling
    parameter real HOLD_NS             = -1.0,  // rwl falling to sae rising, the preamplifier's settling
    parameter real READ_CURRENT_UA     = -1.0,  // selected cell, bitlines at the precharge level
    parameter real BITLINE_FF          = -1.0,  // one read bitline with its 16 cells and column
    parameter real REFERENCE_SPLIT_MV  = -1.0,  // split of the column deck's nominal read
    parameter real RESOLVE_NS          = -1.0,  // sae to the latch decision at that split
    parameter real RESOLVE_TAU_NS      = -1.0,  // added time for each factor e less split
    parameter real OUTPUT_NS           = -1.0,  // latch decision to dout_b at the flop's D pin
    parameter real OFFSET_SIGMA_MV     = -1.0,  // residual input offset after cancellation

    // A read is trusted only with a split of six residual sigmas at sae, which 16 columns
    // miss once in about 10^8 reads.
    parameter real OFFSET_SIGMAS       = 6.0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        wen_a,
    input  logic [3:0]  addr_a,
    input  logic [15:0] din_a,
    input  logic        ren_b,
    input  logic [3:0]  addr_b,
    output logic [15:0] dout_b,
    output logic        collision
);

    // Read path, from the clock pin
    // The read gate opens on the later of the delayed clock and re, and the row driver waits for
    // the later of rwl_en and its lines.
    localparam real GATE_OPEN_NS     = CLOCK_NS + (GATE_NS > ENABLE_NS ? GATE_NS : ENABLE_NS);
    localparam real WORDLINE_EN_NS   = GATE_OPEN_NS + WORDLINE_ENABLE_NS;
    localparam real LINES_NS         = CLOCK_NS + REGISTER_NS;
    localparam real WORDLINE_RISE_NS = (WORDLINE_EN_NS > LINES_NS ? WORDLINE_EN_NS : LINES_NS) + ROW_RISE_NS;
    localparam real WORDLINE_FALL_NS = GATE_OPEN_NS + WORDLINE_DISABLE_NS + ROW_FALL_NS;
    localparam real WORDLINE_ON_NS   = WORDLINE_FALL_NS - WORDLINE_RISE_NS;
    localparam real SENSE_NS         = WORDLINE_FALL_NS + HOLD_NS;

    // Split held on the bitlines once the wordline falls: I t / C, in mV
    localparam real SPLIT_RAMP_MV    = WORDLINE_ON_NS > 0 ? 1000.0 * READ_CURRENT_UA * WORDLINE_ON_NS / BITLINE_FF : 0.0;
    localparam real SPLIT_MV         = SPLIT_RAMP_MV < 1000.0 * VDD_V ? SPLIT_RAMP_MV : 1000.0 * VDD_V;
    localparam real RESIDUAL_MV      = OFFSET_SIGMAS * OFFSET_SIGMA_MV;
    localparam real SPLIT_NEEDED_NS  = BITLINE_FF * RESIDUAL_MV / (1000.0 * READ_CURRENT_UA);

    // Latch regeneration grows with the log of the split it starts from
    // A read with no split has no resolution time, and returns x below
    localparam real RESOLUTION_NS    = SPLIT_MV > 0 ? RESOLVE_NS + RESOLVE_TAU_NS * $ln(REFERENCE_SPLIT_MV / SPLIT_MV) : RESOLVE_NS;
    localparam real ACCESS_NS        = SENSE_NS + RESOLUTION_NS + OUTPUT_NS;

    // Port A registers and collision flag, as synthesised
    logic [3:0]  a_q;
    logic [15:0] d_q;

    ctrl registers (
        .clk      (clk),
        .rst_n    (rst_n),
        .wen_a    (wen_a),
        .addr_a   (addr_a),
        .din_a    (din_a),
        .ren_b    (ren_b),
        .addr_b   (addr_b),
        .a_q      (a_q),
        .d_q      (d_q),
        .collision(collision)
    );

    // Enables and port B address, as access_register holds them
    logic        we, re;
    logic [3:0]  b_q;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            we  <= 1'b0;
            re  <= 1'b0;
            b_q <= '0;
        end else begin
            we  <= wen_a;
            re  <= ren_b;
            b_q <= addr_b;
        end

    logic [15:0] memory [16];
    int unsigned reset_count = 0;

    // Refuse unmeasured figures
    initial begin
        if (VDD_V <= 0 || CLOCK_NS <= 0 || ENABLE_NS <= 0 || REGISTER_NS <= 0 || GATE_NS <= 0
            || WORDLINE_ENABLE_NS <= 0 || WORDLINE_DISABLE_NS <= 0 || ROW_RISE_NS <= 0
            || ROW_FALL_NS <= 0 || HOLD_NS <= 0 || READ_CURRENT_UA <= 0 || BITLINE_FF <= 0
            || REFERENCE_SPLIT_MV <= 0 || RESOLVE_NS <= 0 || RESOLVE_TAU_NS < 0 || OUTPUT_NS <= 0
            || OFFSET_SIGMA_MV <= 0)
            $fatal(1, "linebuffer model: a corner figure was not given");
        if ($test$plusargs("terms")) begin
            $display("model_enable_ns = %0.4f", CLOCK_NS + ENABLE_NS);
            $display("model_lines_ns = %0.4f", LINES_NS);
            $display("model_gate_ns = %0.4f", GATE_OPEN_NS);
            $display("model_wordline_enable_ns = %0.4f", WORDLINE_EN_NS);
            $display("model_wordline_rise_ns = %0.4f", WORDLINE_RISE_NS);
            $display("model_wordline_fall_ns = %0.4f", WORDLINE_FALL_NS);
            $display("model_split_mv = %0.2f", SPLIT_MV);
            $display("model_split_needed_ns = %0.4f", SPLIT_NEEDED_NS);
            $display("model_sense_ns = %0.4f", SENSE_NS);
            $display("model_resolution_ns = %0.4f", RESOLUTION_NS);
            $display("model_access_ns = %0.4f", ACCESS_NS);
        end
    end

    // Reset clears the output latches and cancels a read or write still in flight
    always begin
        wait (rst_n === 1'b0);
        reset_count++;
        dout_b = '0;
        wait (rst_n !== 1'b0);
    end

    always @(posedge clk)
        if (rst_n === 1'b1)
            fork
                access();
            join_none

    // One cycle: port B senses first, port A writes after it, dout_b follows the latch
    task automatic access();
        int unsigned started = reset_count;
        logic [15:0] word;
        logic        trusted;

        #(SENSE_NS);
        if (reset_count != started || rst_n !== 1'b1) return;
        word    = memory[b_q];
        trusted = SPLIT_MV >= RESIDUAL_MV;
        if (we === 1'b1) memory[a_q] = d_q;
        if (re !== 1'b1) return;

        #(RESOLUTION_NS + OUTPUT_NS);
        if (reset_count != started || rst_n !== 1'b1) return;
        dout_b = trusted ? word : 'x;
    endtask

endmodule
