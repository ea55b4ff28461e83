// Line buffer logic testbench

`timescale 1ns / 1ps

module linebuffer_tb #(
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

    localparam real PERIOD_NS       = 8.0;
    localparam real CHECK_NS        = PERIOD_NS - 0.1;
    localparam int  PRINT_LIMIT     = 40;
    localparam int  RANDOM_SEED     = 7919;
    localparam int  RANDOM_CYCLES   = 4000;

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

    // Reference memory and expected outputs
    logic [15:0] reference [16];
    logic [15:0] earlier [16];
    bit          unsettled [16];
    logic [15:0] expected_dout = '0;
    logic [15:0] expected_earlier = '0;
    bit          either_word = 1'b0;
    int          read_row = -1;
    bit          expected_collision = 1'b0;
    bit          hold_cycle = 1'b1;
    logic [15:0] held_dout = '0;
    int          written_row = -1;
    int          edge_addr_a = 0;
    int          edge_addr_b = 0;
    string       pattern = "reset";
    string       cycle_pattern = "reset";

    int          checks = 0;
    int          failures = 0;
    integer      seed;

    task automatic fail(input string what, input string where, input string expected,
                        input string got);
        failures++;
        if (failures <= PRINT_LIMIT)
            $display("logic_tb: fail at %0.3f ns, %s, %s, %s, expected %s, got %s",
                     $realtime, cycle_pattern, what, where, expected, got);
        if (failures == PRINT_LIMIT)
            $display("logic_tb: further failures are counted without a line");
    endtask

    // Register the edge's inputs into the reference
    always @(posedge clk) begin
        cycle_pattern      = pattern;
        written_row        = -1;
        hold_cycle         = 1'b1;
        held_dout          = dout_b;
        expected_collision = 1'b0;
        edge_addr_a        = addr_a;
        edge_addr_b        = addr_b;
        if (rst_n === 1'b1) begin
            if (ren_b === 1'b1) begin
                read_row         = addr_b;
                expected_dout    = reference[addr_b];
                expected_earlier = earlier[addr_b];
                either_word      = unsettled[addr_b];
                hold_cycle       = 1'b0;
            end
            if (wen_a === 1'b1) begin
                earlier[addr_a]   = reference[addr_a];
                reference[addr_a] = din_a;
                unsettled[addr_a] = 1'b0;
                written_row       = addr_a;
            end
            expected_collision = wen_a === 1'b1 && ren_b === 1'b1 && addr_a === addr_b;
        end
    end

    // Cancel the cycle on reset. A write registered at the last edge may or may not have reached
    // its row, so the row is left with two acceptable words until it is read.
    always @(negedge rst_n) begin
        expected_dout      = '0;
        either_word        = 1'b0;
        expected_collision = 1'b0;
        hold_cycle         = 1'b1;
        held_dout          = '0;
        if (written_row >= 0)
            unsettled[written_row] = 1'b1;
    end

    // Check the outputs just before the next rising edge
    always @(posedge clk) begin
        #(CHECK_NS);

        checks++;
        if (either_word) begin
            if (dout_b === expected_dout || dout_b === expected_earlier) begin
                if (unsettled[read_row]) begin
                    $display("logic_tb: row %0d holds its %s word after reset", read_row,
                             dout_b === expected_dout ? "new" : "old");
                    reference[read_row] = dout_b;
                    unsettled[read_row] = 1'b0;
                end
            end else begin
                fail("dout_b", $sformatf("row %0d", read_row),
                     $sformatf("%h or %h", expected_dout, expected_earlier),
                     $sformatf("%h", dout_b));
            end
        end else if (dout_b !== expected_dout) begin
            fail("dout_b", $sformatf("row %0d", read_row), $sformatf("%h", expected_dout),
                 $sformatf("%h", dout_b));
        end

        checks++;
        if (collision !== expected_collision)
            fail("collision", $sformatf("rows %0d and %0d", edge_addr_a, edge_addr_b),
                 $sformatf("%b", expected_collision), $sformatf("%b", collision));
    end

    // Flag a change of dout_b in a cycle without a read
    always @(dout_b) begin
        if (rst_n === 1'b1 && hold_cycle)
            fail("dout_b changed without a read", $sformatf("row %0d", read_row),
                 $sformatf("%h", held_dout), $sformatf("%h", dout_b));
    end

    // Drive one cycle's inputs at the falling edge
    task automatic drive(input bit write, input int row_a, input logic [15:0] word,
                         input bit read, input int row_b);
        @(negedge clk);
        wen_a  = write;
        addr_a = row_a[3:0];
        din_a  = word;
        ren_b  = read;
        addr_b = row_b[3:0];
    endtask

    task automatic idle();
        drive(1'b0, 0, '0, 1'b0, 0);
    endtask

    task automatic write_row(input int row, input logic [15:0] word);
        drive(1'b1, row, word, 1'b0, 0);
    endtask

    task automatic read(input int row);
        drive(1'b0, 0, '0, 1'b1, row);
    endtask

    // Run one March C- element. Each row is read in one cycle and written in the next, with
    // port B idle in the write cycle, to keep the march's order of operations. Overlapping a
    // row's write with the next row's read would swap the two, because port B senses before
    // port A writes.
    task automatic march_element(input bit up, input logic [15:0] word);
        for (int step = 0; step < 16; step++) begin
            int row = up ? step : 15 - step;
            read(row);
            write_row(row, word);
        end
    endtask

    task automatic march(input string name, input logic [15:0] zero);
        logic [15:0] one = ~zero;
        pattern = name;
        $display("logic_tb: %s", name);

        for (int row = 0; row < 16; row++)
            write_row(row, zero);
        march_element(1'b1, one);
        march_element(1'b1, zero);
        march_element(1'b0, one);
        march_element(1'b0, zero);
        for (int row = 0; row < 16; row++)
            read(row);
        idle();
    endtask

    function automatic logic [15:0] board(input int row, input logic [15:0] even_word);
        return row % 2 == 0 ? even_word : ~even_word;
    endfunction

    // Read each row while the row before it takes the given board
    task automatic read_behind(input logic [15:0] even_word);
        read(0);
        for (int row = 1; row < 16; row++)
            drive(1'b1, row - 1, board(row - 1, even_word), 1'b1, row);
        write_row(15, board(15, even_word));
    endtask

    task automatic checkerboard(input string name, input logic [15:0] even_word);
        pattern = name;
        $display("logic_tb: %s", name);

        for (int row = 0; row < 16; row++)
            write_row(row, board(row, even_word));
        read_behind(~even_word);
        read_behind(even_word);
        idle();
    endtask

    task automatic random_cycles(input int count);
        bit          write, read;
        int          row_a, row_b;
        logic [15:0] word;
        pattern = "random";
        $display("logic_tb: random, seed %0d, %0d cycles", RANDOM_SEED, count);

        seed = RANDOM_SEED;
        repeat (count) begin
            write = ($unsigned($random(seed)) % 4) != 0;
            read  = ($unsigned($random(seed)) % 4) != 0;
            row_a = $unsigned($random(seed)) % 16;
            row_b = $unsigned($random(seed)) % 16;
            word  = $random(seed);

            // Move the read off the written row, since that cycle is illegal
            if (write && read && row_a == row_b)
                row_b = (row_a + 1 + $unsigned($random(seed)) % 15) % 16;
            drive(write, row_a, word, read, row_b);
        end
        idle();
    endtask

    task automatic collisions();
        logic [15:0] word;
        pattern = "collision";
        $display("logic_tb: collision");

        // Raise both enables on one row, then read it back
        for (int row = 0; row < 16; row++) begin
            word = 16'h3c00 | (row << 4) | row;
            drive(1'b1, row, word, 1'b1, row);
            read(row);
        end

        // Repeat a collision on the same row
        drive(1'b1, 6, 16'hdead, 1'b1, 6);
        drive(1'b1, 6, 16'hbeef, 1'b1, 6);
        drive(1'b1, 9, 16'h0ff0, 1'b1, 9);
        read(6);
        read(9);

        // Share an address with one or both enables low
        pattern = "equal addresses";
        for (int row = 0; row < 16; row++) begin
            drive(1'b1, row, ~(16'h3c00 | (row << 4) | row), 1'b0, row);
            drive(1'b0, row, 16'hffff, 1'b1, row);
            drive(1'b0, row, 16'h0000, 1'b0, row);
        end
        idle();
    endtask

    // Pull reset low a given time after the edge of a write, with ports busy until release
    task automatic reset_after(input real delay_ns, input int row, input int other);
        @(posedge clk);
        #(delay_ns);
        rst_n = 1'b0;

        // Keep both ports busy under reset, which must block them
        repeat (3)
            drive(1'b1, other, ~reference[other], 1'b1, row);
        @(negedge clk);
        wen_a = 1'b0;
        ren_b = 1'b0;
        rst_n = 1'b1;

        // Idle with dout_b held at 0, then read every row
        repeat (3)
            idle();
        for (int step = 0; step < 16; step++)
            read(step);
        repeat (2)
            idle();
    endtask

    // Move reset through the cycle in 0.5 ns steps, so that it falls before, during and after
    // the write and the read whatever the corner's access time
    task automatic reset_during_write();
        pattern = "reset_in_write";
        $display("logic_tb: reset_in_write");

        for (int step = 1; step < 16; step++) begin
            int row   = step;
            int other = (step + 5) % 16;
            drive(1'b1, row, ~reference[row], 1'b1, other);
            reset_after(0.5 * step, row, other);
        end

        // Clear a raised collision flag with reset
        pattern = "reset_after_collision";
        $display("logic_tb: reset_after_collision");
        drive(1'b1, 4, ~reference[4], 1'b1, 4);
        reset_after(1.0, 4, 11);
    endtask

    initial begin
        rst_n  = 1'b0;
        wen_a  = 1'b0;
        addr_a = '0;
        din_a  = '0;
        ren_b  = 1'b0;
        addr_b = '0;

        // Release reset at a falling edge
        repeat (3)
            @(negedge clk);
        rst_n = 1'b1;
        idle();

        march("march_c_solid", 16'h0000);
        march("march_c_inverse", 16'hffff);
        checkerboard("checkerboard", 16'haaaa);
        checkerboard("checkerboard_inverse", 16'h5555);
        random_cycles(RANDOM_CYCLES);
        collisions();
        reset_during_write();

        // Let the last checks run
        repeat (2)
            idle();
        @(posedge clk);
        #(PERIOD_NS);

        $display("logic_tb: checks=%0d failures=%0d", checks, failures);
        $finish;
    end

endmodule
