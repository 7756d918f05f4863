// Testbench for regs: writes, refusals while busy, commit, control pulses and the read map.
`timescale 1ns / 1ps
module tb_regs;
    logic clk = 0, rst_n = 0;
    logic [5:0] reg_addr = 0;
    logic reg_write = 0;
    logic [31:0] reg_wdata = 0, reg_rdata;
    logic start_train, start_vref, start_align, start_centre, clear_counts, mode_override, pi_write;
    logic [1:0] mode_value;
    logic [5:0] pi_value, pi_start;
    logic [2:0] lane;
    logic [39:0] dq_deskew_c, slip_c;
    logic [4:0] edge_deskew_c;
    logic [47:0] vref_a_c, vref_b_c;
    logic [7:0] gate_c;

    // SCRATCH SET AND STATUS
    logic [39:0] dq_deskew_s = {8{5'd3}}, slip_s = {8{5'd9}};
    logic [4:0] edge_deskew_s = 5'd7;
    logic [47:0] vref_a_s = {8{6'd11}}, vref_b_s = {8{6'd13}};
    logic [7:0] gate_s = 8'd77;
    logic commit = 0, busy = 0, done = 0, locked = 1, no_strobe = 0, over_range = 1, deskew_fail = 0;
    logic fifo_error = 1, retried = 0, timeout = 1;
    logic [3:0] step = 4'd5, fail_step = 4'd9;
    logic [5:0] code = 6'd42, lock_code = 6'd33, lane_width = 6'd21;
    logic [1:0] mode = 2'd2;
    logic signed [3:0] turns = -4'sd2;
    logic [15:0] vref_fail = 16'h1234, lock_updates = 16'd999, dq_gain = 16'h0155, edge_gain = 16'h0177;
    logic [15:0] error_count = 16'd5;
    logic [7:0] align_fail = 8'h56, range_fail = 8'h78, gate = 8'd66, error_seen = 8'h81, lane_centre = 8'd100;
    logic [31:0] bit_count = 32'd4096;
    logic signed [9:0] vote_sum = -10'sd37;

    regs dut (.*);
    always #5 clk = ~clk;

    // ACCESS
    int failures = 0;
    logic [31:0] value;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s", what);
        end
    endtask

    // Inputs change 1 ns after the rising edge, as the controller beside the block drives them.
    task automatic write(input logic [5:0] address, input logic [31:0] data);
        @(posedge clk);
        #1 reg_addr = address;
        reg_wdata = data;
        reg_write = 1;
        @(posedge clk);
        #1 reg_write = 0;
    endtask

    task automatic read(input logic [5:0] address);
        reg_addr = address;
        #1 value = reg_rdata;
    endtask

    task automatic expect_read(input logic [5:0] address, input logic [31:0] wanted, input string what);
        read(address);
        check(value === wanted, what);
        if (value !== wanted) $display("     read %h wanted %h", value, wanted);
    endtask

    logic [5:0] refusals [4] = '{6'h0a, 6'h04, 6'h07, 6'h03};
    int pi_pulses = 0;
    always @(posedge clk) if (pi_write) pi_pulses++;

    initial begin
        #22 rst_n = 1;

        // RESET VALUES AND IDLE WRITES
        for (int line = 0; line < 8; line++)
            expect_read(6'h08 + 6'(line), {3'd0, 5'd1, 2'd0, 6'd32, 2'd0, 6'd32, 3'd0, 5'd16}, "line reset values");
        expect_read(6'h04, {16'h0177, 11'd0, 5'd16}, "edge reset value and gain");

        write(6'h0a, {3'd0, 5'd17, 2'd0, 6'd40, 2'd0, 6'd20, 3'd0, 5'd9});
        expect_read(6'h0a, {3'd0, 5'd17, 2'd0, 6'd40, 2'd0, 6'd20, 3'd0, 5'd9}, "line 2 written while idle");
        check(dq_deskew_c[14:10] == 9 && slip_c[14:10] == 17 && vref_a_c[17:12] == 20 && vref_b_c[17:12] == 40,
              "line 2 codes out");
        expect_read(6'h0b, {3'd0, 5'd1, 2'd0, 6'd32, 2'd0, 6'd32, 3'd0, 5'd16}, "line 3 untouched");
        write(6'h04, 32'd30);
        check(edge_deskew_c == 30, "edge written");

        // REFUSED WHILE BUSY
        // Each refused write sets the flag on its own, and a CONTROL write with bit 3 clears it.
        busy = 1;
        foreach (refusals[k]) begin
            write(refusals[k], k == 3 ? 32'h4040 | (32'd9 << 8) : 32'd7);
            read(6'h01);
            check(value[25], "refused flag set by one write while busy");
            write(6'h00, 32'd8);
            read(6'h01);
            check(!value[25], "refused flag cleared while busy");
        end
        expect_read(6'h0a, {3'd0, 5'd17, 2'd0, 6'd40, 2'd0, 6'd20, 3'd0, 5'd9}, "line kept while busy");
        check(edge_deskew_c == 30, "edge kept while busy");
        check(!mode_override && mode_value == 0 && pi_start == 0, "mode and PI start kept while busy");
        check(pi_pulses == 0, "no PI load while busy");
        write(6'h07, 32'd7);    // refused, the flag stays set for the clear below
        write(6'h11, 32'd5);
        check(lane == 5, "index written while busy");

        // COMMIT
        @(posedge clk);
        #1 commit = 1;
        @(posedge clk);
        #1 commit = 0;
        check(dq_deskew_c == {8{5'd3}} && slip_c == {8{5'd9}} && edge_deskew_c == 7 && gate_c == 77
              && vref_a_c == {8{6'd11}} && vref_b_c == {8{6'd13}}, "commit copies the scratch set");
        busy = 0;
        write(6'h00, 32'd8);
        read(6'h01);
        check(!value[25], "clear counts clears refused");

        // PULSES
        for (int k = 0; k < 5; k++) begin
            fork
                write(6'h00, 32'd1 << k);
                begin
                    @(posedge clk);
                    @(posedge clk);
                    #1 check({start_centre, clear_counts, start_align, start_vref, start_train} == 5'd1 << k,
                             "one control pulse a bit");
                end
            join
            @(posedge clk);
            #1 check({start_centre, clear_counts, start_align, start_vref, start_train} == 0, "pulses last one cycle");
        end
        @(negedge clk);
        fork
            write(6'h03, 32'h4000 | (6'd12 << 8) | 32'h40 | 6'd21);
            begin
                @(posedge clk);
                @(posedge clk);
                #1 check(pi_write && pi_value == 21, "PI load pulse");
            end
        join
        check(pi_start == 12, "pi_start written");
        expect_read(6'h03, {18'd0, 6'd12, 2'd0, 6'd42}, "PI read");

        // MODE
        write(6'h07, 32'd6);
        check(mode_override && mode_value == 2, "mode override written");
        expect_read(6'h07, 32'd6, "mode read back");

        // READ MAP
        expect_read(6'h01, {2'd0, 4'b1110, 1'b0, 1'b1, 2'd2, 6'd42, 4'd9, 1'b0, 1'b1, 1'b0, 1'b1, 1'b0, 1'b1,
                            1'b0, 1'b0, 4'd5}, "STATUS");
        expect_read(6'h02, 32'h7856_1234, "FLAGS");
        expect_read(6'h05, {16'd999, 2'd0, 6'd33, 8'd66}, "LOCK");
        expect_read(6'h06, 32'd4096, "BITS");
        expect_read(6'h10, 32'h0177_0155, "GAIN");
        expect_read(6'h11, 32'd5, "INDEX");
        expect_read(6'h12, {8'd0, 8'h81, 16'd5}, "ERRORS");
        expect_read(6'h13, {18'd0, 6'd21, 8'd100}, "LANE");
        expect_read(6'h14, 32'hffff_ffdb, "VOTES sign-extended");
        expect_read(6'h00, 0, "CONTROL reads zero");
        expect_read(6'h15, 0, "unused address reads zero");

        if (failures == 0) $display("PASS"); else $display("FAIL %0d", failures);
        $finish;
    end
endmodule
