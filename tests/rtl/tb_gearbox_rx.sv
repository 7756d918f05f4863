// Testbench for gearbox_rx at a fixed or swept receive phase, with every slip on every line.
`timescale 1ps / 1ps
module tb_gearbox_rx #(
    parameter int DEPTH      = 4,
    parameter int START_PS   = 5000,    // first ck200_rx rising edge
    parameter int SWEEP_PS   = 0,       // receive delay at the turn of the sweep, negative for earlier
    parameter int RATE_PS    = 10,      // delay change a clk cycle
    parameter int HOLD       = 100,     // clk cycles at the turn
    parameter int CYCLES     = 600,
    parameter int SLIP_EVERY = 20,      // entries between slip changes
    parameter bit OVERRUN    = 0        // the sweep leaves the FIFO's range, so fifo_error must rise
);
    localparam int SWEEP_FROM = 100;
    localparam int RAMP       = (SWEEP_PS < 0 ? -SWEEP_PS : SWEEP_PS) / RATE_PS;
    localparam int WORDS      = 2 * CYCLES + 64;

    logic clk = 0, ck200_rx = 0, ck100_rx = 0;
    logic rst_n = 0, rx_rst_n = 0;
    logic [63:0] rx_dq = '0;
    logic [7:0] rx_dqs = '0;
    logic [39:0] slip;
    logic [127:0] rd_dq, slip_dq;
    logic [15:0] rd_dqs;
    logic rd_valid, fifo_error;

    gearbox_rx #(.DEPTH(DEPTH)) dut (.*);

    // SENT STREAMS
    // Lanes 0 to 7 are the lines and lane 8 the strobe, each with its own pattern.
    logic [7:0] sent [9][WORDS];
    int word_index = 0;

    function automatic logic [7:0] pattern(input int lane, input int word);
        logic [31:0] x;
        x = 32'(word) * 32'h9e37_79b1 + 32'(lane) * 32'h85eb_ca6b + 32'h0001_2345;
        x = x ^ (x >> 15);
        x = x * 32'h2c1b_3c6d;
        x = x ^ (x >> 12);
        return x[23:16];
    endfunction

    function automatic logic [15:0] expected(input int lane, input int first);
        logic [23:0] bytes;
        if (first < 0 || first / 8 + 2 >= WORDS) return 'x;
        bytes = {sent[lane][first / 8 + 2], sent[lane][first / 8 + 1], sent[lane][first / 8]};
        return 16'(bytes >> (first % 8));
    endfunction

    always @(posedge ck200_rx) begin
        for (int lane = 0; lane < 9; lane++) sent[lane][word_index] = pattern(lane, word_index);
        for (int lane = 0; lane < 8; lane++) rx_dq[8*lane +: 8] <= sent[lane][word_index];
        rx_dqs <= sent[8][word_index];
        word_index = word_index + 1;
    end

    // CLOCKS
    int cycle = 0;
    int target = 0, used = 0, change;

    initial forever begin
        #5000 clk = ~clk;
        if (clk) cycle = cycle + 1;
    end

    // The receive clock follows the target by at most 500 ps a ck200_rx period.
    initial begin
        #(START_PS);
        forever begin
            ck100_rx = ~ck100_rx;
            ck200_rx = 1;
            #2500 ck200_rx = 0;
            change = target - used;
            if (change > 500) change = 500;
            if (change < -500) change = -500;
            used = used + change;
            #(2500 + change);
        end
    end

    // SWEEP
    always @(posedge clk) begin
        int t, delay;
        t = cycle - SWEEP_FROM;
        if (t < 0) delay = 0;
        else if (t < RAMP) delay = t * RATE_PS;
        else if (t < RAMP + HOLD) delay = RAMP * RATE_PS;
        else if (t < 2 * RAMP + HOLD) delay = (2 * RAMP + HOLD - t) * RATE_PS;
        else delay = 0;
        target <= (SWEEP_PS < 0) ? -delay : delay;
    end

    // ENTRIES AND SLIPS
    // The first entries place the stream, then every entry must be the next sixteen bits. A slip change
    // reaches slip_dq one clk cycle later, so the entry after it is not checked.
    int start_bit = -1;
    int entries = 0, order_errors = 0, slip_errors = 0, strobe_errors = 0;
    int lane_slip [8];
    bit tried [8][18];
    bit settle = 0;

    initial begin
        for (int lane = 0; lane < 8; lane++) begin
            lane_slip[lane] = lane;
            slip[5*lane +: 5] = 5'(lane);
            for (int v = 0; v < 18; v++) tried[lane][v] = 0;
        end
        #20000 rst_n = 1;
        #30000 rx_rst_n = 1;
    end

    always @(posedge clk) if (rst_n) begin
        if (rd_valid) begin
            entries++;
            if (start_bit < 0 && entries == 8) begin
                for (int b = 0; b < 8 * word_index; b += 8)
                    if (expected(0, b) === rd_dq[15:0] && expected(1, b) === rd_dq[31:16]) start_bit = b;
                if (start_bit < 0) $display("FAIL entry 8 is nowhere in the sent stream");
            end else if (start_bit >= 0) begin
                start_bit += 16;
                for (int lane = 0; lane < 8; lane++) begin
                    if (rd_dq[16*lane +: 16] !== expected(lane, start_bit)) order_errors++;
                    if (!settle) begin
                        if (slip_dq[16*lane +: 16] !== expected(lane, start_bit - 17 + lane_slip[lane])) slip_errors++;
                        tried[lane][lane_slip[lane]] = 1;
                    end
                end
                if (rd_dqs !== expected(8, start_bit)) strobe_errors++;
            end
            settle = 0;
        end

        // steps of 5, coprime to 18, take every line through every code
        if (rd_valid && entries % SLIP_EVERY == SLIP_EVERY - 1) begin
            settle = 1;
            for (int lane = 0; lane < 8; lane++) begin
                lane_slip[lane] = (lane_slip[lane] + 5) % 18;
                slip[5*lane +: 5] <= 5'(lane_slip[lane]);
            end
        end
    end

    // CROSSING MARGIN
    // Each path from the receive clocks into clk may take a whole clk period, so a slot that the reader uses
    // at a clk edge must not have been written in the 10 ns before it.
    realtime written [DEPTH];
    realtime last_use [DEPTH];
    realtime worst_margin = 1e9, worst_reuse = 1e9;
    int margin_errors = 0;

    initial for (int s = 0; s < DEPTH; s++) begin
        written[s] = -1e9;
        last_use[s] = -1e9;
    end

    always @(negedge ck100_rx) if (rx_rst_n) begin
        if (start_bit >= 0 && $realtime - last_use[dut.write_slot] < worst_reuse)
            worst_reuse = $realtime - last_use[dut.write_slot];
        written[dut.write_slot] = $realtime;
    end

    always @(posedge clk) if (rst_n && rd_valid && start_bit >= 0) begin
        realtime margin;
        margin = $realtime - written[dut.current_slot];
        if ($realtime - written[dut.previous_slot] < margin) margin = $realtime - written[dut.previous_slot];
        if (margin < worst_margin) worst_margin = margin;
        if (margin < 10000.0) margin_errors++;
        last_use[dut.current_slot] = $realtime;
        last_use[dut.previous_slot] = $realtime;
    end

    // RESULT
    initial begin
        bit all_tried;

        wait (cycle == CYCLES);
        all_tried = 1;
        for (int lane = 0; lane < 8; lane++)
            for (int v = 0; v < 18; v++)
                if (!tried[lane][v]) all_tried = 0;

        $display("start %0d sweep %0d: entries %0d order %0d slip %0d strobe %0d margin %0d worst_margin_ps %0.0f worst_reuse_ps %0.0f fifo_error %0d all_slips %0d",
                 START_PS, SWEEP_PS, entries, order_errors, slip_errors, strobe_errors, margin_errors,
                 worst_margin, worst_reuse, fifo_error, all_tried);
        if (CYCLES < SWEEP_FROM + 2 * RAMP + HOLD + 50)
            $display("FAIL the run ends before the sweep is back");
        else if (OVERRUN && fifo_error === 1'b1)
            $display("PASS");
        else if (OVERRUN)
            $display("FAIL fifo_error stayed clear");
        else if (order_errors == 0 && slip_errors == 0 && strobe_errors == 0 && margin_errors == 0
                 && fifo_error === 1'b0 && all_tried && start_bit >= 0 && entries >= CYCLES - 20)
            $display("PASS");
        else
            $display("FAIL");
        $finish;
    end
endmodule
