// Line buffer input registers

// The two clock ports are driven by two clkbuf_4 in the top level, which keeps kit cells out of
// the RTL (Icarus and the flow read it as it is) and puts each buffer beside its own load estimate.
module ctrl (
    input  logic        clk_addr,
    input  logic        clk_ctrl,
    input  logic        rst_n,
    input  logic        wen_a,
    input  logic [3:0]  addr_a,
    input  logic [15:0] din_a,
    input  logic        ren_b,
    input  logic [3:0]  addr_b,
    output logic        we,
    output logic        re,
    output logic [3:0]  a_q,
    output logic [15:0] d_q,
    output logic [3:0]  b_q,
    output logic        collision
);

    // Address registers
    always_ff @(posedge clk_addr or negedge rst_n) begin
        if (!rst_n) begin
            a_q <= '0;
            b_q <= '0;
        end else begin
            a_q <= addr_a;
            b_q <= addr_b;
        end
    end

    // Enables and write data
    always_ff @(posedge clk_ctrl or negedge rst_n) begin
        if (!rst_n) begin
            we  <= 1'b0;
            re  <= 1'b0;
            d_q <= '0;
        end else begin
            we  <= wen_a;
            re  <= ren_b;
            d_q <= din_a;
        end
    end

    // Collision flag
    // The compare follows the registers, because ahead of them it needs about 1.3 ns of the
    // inputs' 0.3 ns set-up at the slow corner. The flag is valid late in the cycle it covers.
    assign collision = we && re && (a_q == b_q);

endmodule
