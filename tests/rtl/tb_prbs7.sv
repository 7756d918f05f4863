// Testbench for prbs7: the reference, both checker modes and the counts of the selected lane.
`timescale 1ns / 1ps
module tb_prbs7;
    logic clk = 0, rst_n = 0;
    logic ref_load = 0, ref_step = 0, ref_advance = 0;
    logic [15:0] ref_bits;
    logic aligned = 0, check_load = 0;
    logic [127:0] data = '0;
    logic data_valid = 0, count_enable = 0, clear = 0;
    logic [7:0] word_pass, error_seen;
    logic [2:0] count_lane = 0;
    logic [15:0] error_count;
    logic [31:0] bit_count;

    prbs7 dut (.*);
    always #5 clk = ~clk;

    // SENDER
    function automatic logic [6:0] step(input logic [6:0] state);
        return {state[5:0], state[6] ^ state[5]};
    endfunction

    function automatic logic [15:0] word_of(input logic [6:0] state);
        logic [15:0] w;
        for (int i = 0; i < 16; i++) begin
            w[i] = state[6] ^ state[5];
            state = step(state);
        end
        return w;
    endfunction

    function automatic logic [6:0] after_word(input logic [6:0] state);
        for (int i = 0; i < 16; i++) state = step(state);
        return state;
    endfunction

    int failures = 0;
    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // WORDS
    logic [6:0] lane_state [8];

    function automatic logic [127:0] next_word();
        logic [127:0] d;
        for (int lane = 0; lane < 8; lane++) begin
            d[16*lane +: 16] = word_of(lane_state[lane]);
            lane_state[lane] = after_word(lane_state[lane]);
        end
        return d;
    endfunction

    // One entry for a single cycle, with one bit flipped when flip_bit is not negative.
    task automatic entry(input int flip_lane, input int flip_bit, input bit window);
        logic [127:0] d;
        d = next_word();
        if (flip_bit >= 0) d[16*flip_lane + flip_bit] = ~d[16*flip_lane + flip_bit];
        @(negedge clk);
        data = d;
        data_valid = 1;
        count_enable = window;
        @(negedge clk);
        data_valid = 0;
        count_enable = 0;
    endtask

    task automatic clear_counts(input logic [2:0] lane);
        @(negedge clk);
        clear = 1;
        count_lane = lane;
        @(negedge clk);
        clear = 0;
    endtask

    initial begin
        #22 rst_n = 1;

        // lane L starts 3L bits into the sequence, as unaligned lanes would
        for (int lane = 0; lane < 8; lane++) begin
            lane_state[lane] = 7'h7f;
            for (int k = 0; k < 3 * lane; k++) lane_state[lane] = step(lane_state[lane]);
        end

        // SELF-SYNCHRONISING
        aligned = 0;
        for (int n = 0; n < 4; n++) entry(-1, -1, 1);
        for (int n = 0; n < 6; n++) begin
            @(negedge clk);
            data = next_word();
            data_valid = 1;
            count_enable = 1;
            #1 check(word_pass == 8'hff, "self-synchronising clean word passes");
            if (n == 3) begin
                data[16*5 + 9] = ~data[16*5 + 9];
                #1 check(word_pass == 8'b1101_1111, "self-synchronising flipped bit fails on its lane only");
                data[16*5 + 9] = ~data[16*5 + 9];
            end
        end
        @(negedge clk);
        data_valid = 0;
        count_enable = 0;

        // COUNTS INSIDE THE WINDOW ONLY
        clear_counts(3);
        check(error_count == 0 && bit_count == 0 && error_seen == 0, "clear");
        entry(3, 4, 0);
        entry(-1, -1, 0);
        @(negedge clk);
        check(error_count == 0 && bit_count == 0 && error_seen == 0, "nothing counted outside the window");
        entry(-1, -1, 1);
        entry(3, 7, 1);     // wrong at its own place and in the two predictions 6 and 7 bits on
        entry(-1, -1, 1);
        @(negedge clk);     // the counts follow their words by one cycle
        check(bit_count == 48, "bits counted in the window");
        check(error_count == 3 && error_seen == 8'b0000_1000, "errors counted on the selected lane, sticky flag");

        // REFERENCE
        aligned = 1;
        @(negedge clk); ref_load = 1;
        @(negedge clk); ref_load = 0;
        check(ref_bits == word_of(7'h7f), "reference bits from 7f");
        @(negedge clk); ref_step = 1;
        repeat (20) @(negedge clk);
        ref_step = 0;
        begin
            logic [6:0] stepped;
            stepped = 7'h7f;
            repeat (20) stepped = step(stepped);
            check(ref_bits == word_of(stepped), "twenty one-bit steps of the reference");
        end
        @(negedge clk); ref_load = 1;
        @(negedge clk); ref_load = 0;

        // ALIGNED
        @(negedge clk); check_load = 1;
        @(negedge clk); check_load = 0;
        for (int lane = 0; lane < 8; lane++) lane_state[lane] = 7'h7f;
        clear_counts(6);
        for (int n = 0; n < 5; n++) begin
            logic [127:0] d;
            d = next_word();
            if (n == 2) d[16*6 + 0] = ~d[16*6 + 0];
            @(negedge clk);
            data = d;
            data_valid = 1;
            count_enable = 1;
            ref_advance = 1;
            #1 check(word_pass == (n == 2 ? 8'b1011_1111 : 8'hff), "aligned words pass, the flipped one fails");
        end
        @(negedge clk);
        data_valid = 0;
        count_enable = 0;
        ref_advance = 0;
        @(negedge clk);
        check(error_count == 1, "aligned mode counts one error for one flipped bit");
        check(bit_count == 80, "aligned bits counted");
        check(error_seen == 8'b0100_0000, "sticky flag on lane 6");

        // CHECKERS ONE WORD AWAY
        @(negedge clk); check_load = 1;
        @(negedge clk); check_load = 0;
        for (int lane = 0; lane < 8; lane++) lane_state[lane] = after_word(lane_state[lane]);
        @(negedge clk);
        data = next_word();
        data_valid = 1;
        #1 check(word_pass == 8'h00, "checkers loaded one word away fail every lane");
        @(negedge clk);
        data_valid = 0;

        // LOAD AS THE REFERENCE ADVANCES
        // A checker loaded in the cycle that advances the reference starts one word further on.
        @(negedge clk); ref_load = 1;
        @(negedge clk); ref_load = 0;
        check_load = 1;
        ref_advance = 1;
        @(negedge clk);
        check_load = 0;
        ref_advance = 0;
        check(ref_bits == word_of(after_word(7'h7f)), "reference one word on");
        for (int lane = 0; lane < 8; lane++) lane_state[lane] = after_word(7'h7f);
        for (int n = 0; n < 3; n++) begin
            @(negedge clk);
            data = next_word();
            data_valid = 1;
            #1 check(word_pass == 8'hff, "checkers loaded with the advance pass the next words");
        end
        @(negedge clk);
        data_valid = 0;

        // SATURATION
        // Self-synchronising, an inverted sequence is wrong in every bit, so 4,100 words pass the limit.
        aligned = 0;
        data = '0;
        clear_counts(2);
        for (int n = 0; n < 4100; n++) begin
            @(negedge clk);
            data[16*2 +: 16] = ~word_of(lane_state[2]);
            lane_state[2] = after_word(lane_state[2]);
            data_valid = 1;
            count_enable = 1;
        end
        @(negedge clk);
        data_valid = 0;
        count_enable = 0;
        @(negedge clk);
        check(error_count == 16'hffff, "error count saturates");
        check(bit_count == 4100 * 16, "bits counted with the errors");

        if (failures == 0) $display("PASS"); else $display("FAIL %0d", failures);
        $finish;
    end
endmodule
