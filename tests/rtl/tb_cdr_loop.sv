// Testbench for cdr_loop on a modelled strobe edge: the read window, every mode and the turn count.
`timescale 1ns / 1ps
module tb_cdr_loop;
    logic clk = 0, rst_n = 0;
    logic [1:0] mode = 0;
    logic [15:0] rd_dqs = 0;
    logic rd_valid = 0, burst_issued = 0, stream_active = 0;
    logic [7:0] gate = 8'd40;
    logic phase_load = 0, turns_load = 0;
    logic [5:0] phase_value = 0;
    logic signed [3:0] turns_value = 0;
    logic [15:0] window;
    logic [5:0] code, pi_gray;
    logic moving, update;
    logic [13:0] phase;
    logic signed [3:0] turns;
    logic signed [9:0] vote_sum;

    cdr_loop dut (.*);
    always #5 clk = ~clk;

    // STROBE
    // The edge sits at a real code position, and the samples of a cycle follow the code of seven cycles
    // before. Within half a code of the edge each sample is a coin toss.
    real edge_at = 20.3;
    logic [5:0] seen [8];
    int seed = 7;
    bit entries_on = 1;

    function automatic real wrapped(input real x);
        while (x > 32) x = x - 64;
        while (x < -32) x = x + 64;
        return x;
    endfunction

    always @(posedge clk) begin
        for (int k = 7; k > 0; k--) seen[k] <= seen[k - 1];
        seen[0] <= code;
    end

    always @(posedge clk) begin
        real offset;
        offset = wrapped(real'(seen[7]) - edge_at);
        for (int i = 0; i < 16; i++) begin
            logic late;
            late = (offset > 0.5) ? 1'b1 : (offset < -0.5) ? 1'b0 : 1'($urandom(seed) % 2);
            seed = seed + 1;
            rd_dqs[i] <= (i % 2 == 0) ? late : !late;
        end
        rd_valid <= entries_on;
    end

    // CHECKS
    int failures = 0;
    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t (code %0d turns %0d)", what, $time, code, turns);
        end else
            $display("ok   %s (code %0d turns %0d)", what, code, turns);
    endtask

    function automatic int distance(input int a, input real b);
        real d;
        d = wrapped(real'(a) - b);
        return (d < 0) ? int'(-d) : int'(d);
    endfunction

    // GRAY CODE
    logic [5:0] last_code = 0;
    int gray_errors = 0;
    always @(posedge clk) if (rst_n) begin
        if (pi_gray !== (last_code ^ (last_code >> 1))) gray_errors++;
        last_code = code;
    end

    // PHASE STEPS
    // An update moves the phase by one code in train mode, and by an eighth of a code and the integrator's
    // share in track mode.
    logic [13:0] phase_before;
    logic [1:0] mode_before;
    bit stepped = 0;
    int step_errors = 0, train_steps = 0, track_steps = 0;

    always @(posedge clk) if (rst_n) begin
        if (stepped && mode == mode_before) begin
            int delta;
            delta = int'(signed'(14'(phase - phase_before)));
            if (delta != 0 && mode == 2'd1) train_steps++;
            if (delta != 0 && mode == 2'd2) track_steps++;
            if (mode == 2'd1 && delta != 0 && delta != 256 && delta != -256) step_errors++;
            if (mode == 2'd2 && (delta > 32 + 64 || delta < -32 - 64)) step_errors++;
        end
        stepped = update && !phase_load;
        phase_before = phase;
        mode_before = mode;
    end

    int low, high;
    int window_errors = 0;
    initial begin
        #22 rst_n = 1;

        // READ WINDOW
        // A burst issued in cycle 0 is inside the window from sample gate to gate + 7, counting sixteen samples
        // a cycle from the first of cycle 0.
        for (int g = 0; g < 256; g++) begin
            int first, last, count;
            gate = 8'(g);
            repeat (20) @(negedge clk);
            burst_issued = 1;
            first = -1;
            last = -1;
            count = 0;
            for (int c = 0; c < 18; c++) begin
                #1;
                for (int i = 0; i < 16; i++)
                    if (window[i]) begin
                        if (first < 0) first = 16 * c + i;
                        last = 16 * c + i;
                        count++;
                    end
                @(negedge clk);
                burst_issued = 0;
            end
            if (first != g || last != g + 7 || count != 8) begin
                if (window_errors == 0) $display("     gate %0d: window from %0d to %0d, %0d samples", g, first, last, count);
                window_errors++;
            end
        end
        check(window_errors == 0, "a burst's window starts gate samples on and lasts eight");
        gate = 8'd40;
        stream_active = 1;
        repeat (20) @(negedge clk);
        #1 check(window == 16'hffff, "a stream fills the window");
        entries_on = 0;
        repeat (2) @(negedge clk);
        #1 check(window == 16'h0000, "no window without an entry");
        entries_on = 1;
        repeat (40) @(posedge clk);

        // TRAIN
        mode = 1;
        repeat (1500) @(posedge clk);
        low = 64;
        high = -1;
        repeat (400) begin
            @(posedge clk);
            if (int'(code) < low) low = int'(code);
            if (int'(code) > high) high = int'(code);
        end
        check(distance(code, edge_at) <= 2 && high - low <= 2, "train mode dithers over three codes at the edge");
        check(turns == 0, "no turn while locking");

        // TURNS
        for (int k = 0; k < 40; k++) begin
            edge_at = edge_at - 1.0;
            repeat (60) @(posedge clk);
        end
        repeat (400) @(posedge clk);
        check(distance(code, 44.3) <= 2, "code follows the edge down across 0");
        check(turns == -1, "one turn down counted");
        for (int k = 0; k < 40; k++) begin
            edge_at = edge_at + 1.0;
            repeat (60) @(posedge clk);
        end
        repeat (400) @(posedge clk);
        check(distance(code, 20.3) <= 2, "code follows the edge back");
        check(turns == 0, "turn counted back up");

        // MONITOR
        mode = 3;
        edge_at = 30.3;
        begin
            logic [5:0] held;
            int updates;
            held = code;
            updates = 0;
            repeat (400) begin
                @(posedge clk);
                if (update) updates++;
            end
            check(code == held, "monitor mode holds the code");
            check(updates >= 20, "monitor mode keeps updating");
            check(vote_sum < -100, "vote_sum reports an early code");
        end

        // FROZEN
        mode = 0;
        @(negedge clk);
        phase_load = 1;
        phase_value = 6'd50;
        turns_load = 1;
        turns_value = 4'sd3;
        @(negedge clk);
        phase_load = 0;
        turns_load = 0;
        repeat (400) @(posedge clk);
        check(code == 50, "frozen mode takes a phase load");
        check(turns == 3, "turns loaded with the phase");
        check(!moving, "frozen code at rest");

        // TRACK
        mode = 2;
        edge_at = 52.3;
        repeat (6000) @(posedge clk);
        check(distance(code, edge_at) <= 2, "track mode reaches the edge");
        check(gray_errors == 0, "pi_gray is the Gray code of code");
        check(step_errors == 0 && train_steps > 0 && track_steps > 0, "phase steps of train and track modes");

        if (failures == 0) $display("PASS"); else $display("FAIL %0d", failures);
        $finish;
    end
endmodule
