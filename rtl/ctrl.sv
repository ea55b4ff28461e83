// Line buffer input registers

module ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        wen_a,
    input  logic [3:0]  addr_a,
    input  logic [15:0] din_a,
    input  logic        ren_b,
    input  logic [3:0]  addr_b,
    output logic [3:0]  a_q,
    output logic [15:0] d_q,
    output logic        collision
);

    // Port A address and data
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a_q <= '0;
            d_q <= '0;
        end else begin
            a_q <= addr_a;
            d_q <= din_a;
        end
    end

    // Copies of the enables and port B's address
    // access_register drives the array from its own registers, so these feed the flag alone.
    logic       we, re;
    logic [3:0] b_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            we  <= 1'b0;
            re  <= 1'b0;
            b_q <= '0;
        end else begin
            we  <= wen_a;
            re  <= ren_b;
            b_q <= addr_b;
        end
    end

    // Collision flag
    // The compare follows the registers, because ahead of them it needs about 1.3 ns of the
    // inputs' 0.3 ns set-up at the slow corner. The flag is valid late in the cycle it covers.
    assign collision = we && re && (a_q == b_q);

endmodule
