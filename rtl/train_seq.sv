// Training sequencer: read gate, strobe lock and check, timing centring, Vref search, word alignment, range check.
module train_seq #(
    // Clk cycles after a reference code change: 3 us, 1.76 times the DAC's worst full-scale settling
    // (1.70 us at slow and -40 C, schematic, bench vref_dac).
    parameter int DAC_DWELL = 300
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start_train,
    input  logic         start_vref,
    input  logic         start_align,
    input  logic         start_centre,
    input  logic [1:0]   mode_in,
    input  logic         user_active,
    input  logic [5:0]   pi_start,

    // committed codes
    input  logic [39:0]  dq_deskew_c,
    input  logic [4:0]   edge_deskew_c,
    input  logic [47:0]  vref_a_c,
    input  logic [47:0]  vref_b_c,
    input  logic [39:0]  slip_c,
    input  logic [7:0]   gate_c,

    // receive side
    input  logic [127:0] rd_dq,
    input  logic [15:0]  rd_dqs,
    input  logic         rd_valid,
    input  logic [15:0]  window,
    input  logic [7:0]   word_pass,
    input  logic [15:0]  ref_bits,

    // loop
    input  logic [5:0]   code,
    input  logic         moving,
    input  logic         update,
    input  logic [13:0]  phase,
    input  logic signed [3:0] turns,
    output logic [1:0]   loop_mode,
    output logic         phase_load,
    output logic [5:0]   phase_value,
    output logic         turns_load,
    output logic signed [3:0] turns_value,

    // DRAM and receive control
    output logic         stream_stop,
    output logic         rx_reset,
    output logic         burst_issue,
    output logic         stream_on,
    output logic         dram_off,
    output logic         check_aligned,
    output logic         check_load,
    output logic         ref_load,
    output logic         ref_step,
    output logic         ref_advance,

    // scratch codes
    output logic [39:0]  dq_deskew_s,
    output logic [4:0]   edge_deskew_s,
    output logic [47:0]  vref_a_s,
    output logic [47:0]  vref_b_s,
    output logic [39:0]  slip_s,
    output logic [7:0]   gate_s,
    output logic         commit,

    // status
    output logic         busy,
    output logic         done,
    output logic [3:0]   step,
    output logic         timeout,
    output logic [3:0]   fail_step,
    output logic         no_strobe,
    output logic         over_range,
    output logic         deskew_fail,
    output logic         locked,
    output logic         retried,
    output logic [15:0]  vref_fail,
    output logic [7:0]   align_fail,
    output logic [7:0]   range_fail,
    output logic [15:0]  dq_gain,
    output logic [15:0]  edge_gain,
    output logic [5:0]   lock_code,
    output logic [15:0]  lock_updates,
    input  logic [2:0]   figure_lane,
    output logic [7:0]   lane_centre,
    output logic [5:0]   lane_width
);

    // CONSTANTS
    localparam logic [1:0]  FROZEN = 2'd0;
    localparam logic [1:0]  TRAIN  = 2'd1;
    localparam logic [1:0]  TRACK  = 2'd2;

    localparam logic [13:0] STEP_LIMIT   = 14'd4095;
    localparam logic [13:0] CENTRE_LIMIT = 14'd16383;  // four sweeps of 95 points, about 3,300 cycles each
    localparam logic [6:0]  LAST_POINT   = 7'd94;
    localparam logic [4:0]  SETTLE       = 5'd12;      // entries after a code step, the sampling path's latency
    localparam logic [4:0]  MEASURE      = 5'd8;       // entries a point, one PRBS7 period a line
    localparam logic [10:0] PATTERN      = 11'b001_0101_0100;  // preamble, eight data UIs, postamble
    localparam int          WAIT_BITS    = $clog2(DAC_DWELL + 1);

    typedef enum logic [5:0] {
        IDLE, INIT, INIT_RESET,
        GATE_MOVE, GATE_BURST, GATE_CAPTURE, GATE_TALLY, GATE_RETURN,
        LOCK, LOCK_DECIDE,
        CHECK_MOVE, CHECK_WAIT, CHECK_COUNT, CHECK_EVALUATE,
        CENTRE_RAISE, CENTRE_LINES, SWEEP_START, POINT_MOVE, POINT_SETTLE, POINT_MEASURE, POINT_NEXT,
        SWEEP_CLOSE, SWEEP_END, CENTRE_CODES, CENTRE_MOVE,
        VREF_QUIET, VREF_SEARCH,
        ALIGN_QUIET, ALIGN_PRELOAD, ALIGN_STREAM, ALIGN_TRIAL, ALIGN_LOAD, ALIGN_SKIP, ALIGN_JUDGE,
        RANGE_WAIT,
        FINISH, FAILED, RETURN
    } state_t;

    typedef enum logic [1:0] {WHOLE, VREF_ALONE, ALIGN_ALONE, CENTRE_ALONE} kind_t;

    state_t state;
    state_t after_gate;                  // where a read gate search goes on success
    kind_t  kind;

    // STEP TIME-OUT
    logic [13:0] timer;
    logic        timed_out;

    assign timed_out = timer == ((step == 4'd5) ? CENTRE_LIMIT : STEP_LIMIT);

    // WAITS AND COUNTS
    logic [WAIT_BITS-1:0] wait_count;    // cycles, entries or samples of the state in hand
    logic [2:0]           bursts;
    logic [2:0]           agree;
    logic                 attempt;       // the read gate moved a quarter period, or the check relocked
    logic                 escape;        // the read gate may move once if it finds nothing
    logic                 fresh;         // no whole training since reset
    logic [5:0]           kept_code;
    logic signed [3:0]    kept_turns;
    logic [1:0]           kept_mode;
    logic                 kept_stream;

    // SCRATCH SLIPS AND GATE
    logic [4:0] slip_of [0:7];
    for (genvar k = 0; k < 8; k++) begin : slips
        assign slip_s[5*k +: 5] = slip_of[k];
    end

    // READ GATE
    // Four bursts in a row must show the whole burst (preamble, eight data UIs, postamble) at the same sample,
    // within seven bursts. The first data sample is the gate. An idle strobe with sampler offsets of opposite
    // sign reads 1, 0, 1, 0 as well, so the postamble must be seen too.
    logic [9:0]  dqs_tail;
    logic [25:0] recent;
    logic [15:0] hits;
    logic [3:0]  hit_first;
    logic        burst_found;
    logic        burst_confirms;     // this burst showed the pattern at the candidate, wherever it showed it first
    logic [7:0]  candidate_offset;
    logic [7:0]  burst_first;
    logic [7:0]  candidate;

    assign recent           = {rd_dqs, dqs_tail};
    assign candidate_offset = candidate - ({wait_count[3:0], 4'd0} - 8'd8);

    always_comb begin
        for (int j = 0; j < 16; j++)
            hits[j] = recent[j +: 11] == PATTERN && (wait_count != '0 || j >= 8);
        hit_first = '0;
        for (int j = 15; j >= 0; j--)
            if (hits[j]) hit_first = 4'(j);
    end

    // STROBE LOCK AND CHECK
    // Lock is a spread of at most four codes over 16 updates, taken on signed differences modulo 64 from the
    // first, so a limit cycle through 63, 0 and 1 reads three codes. The check counts the strobe samplers'
    // readings a quarter period either side of the lock code: rising 1 and falling 0 late, the opposite early.
    logic [3:0]        lock_count;
    logic [5:0]        lock_reference;
    logic signed [5:0] lock_offset, lock_low, lock_high;
    logic [6:0]        late_reads, early_reads;   // entries reading (rising, falling) as (1, 0) and (0, 1)
    logic              up_normal, up_inverse;

    assign lock_offset = signed'(code - lock_reference);

    // WORD ALIGNMENT
    // The reference starts at the sender's first data UI, advanced so that the nominal slip is 9: compared
    // from entry gate/16 + 3 of the stream, it is 40 - gate%16 bits into the sequence. Every slip from 0 to
    // 17 is tried on all lines still without one, each trial loading the checkers from the reference and
    // judging the two entries after; a 16-bit PRBS7 window matches at one slip at most.
    logic [4:0] slip_trial;
    logic [7:0] aligned;
    logic [7:0] trial_pass;
    logic       compared;                // the reference runs with the stream

    assign ref_advance = compared && rd_valid;

    // DATAPATH
    logic       lines_reset, lines_copy, lines_sweep;
    logic [4:0] sweep_code;
    logic       sweep_start, sweep_end, measure, point_done, codes_start, range_start, flags_clear;
    logic [1:0] sweep;
    logic [6:0] point;
    logic [5:0] sweep_base;
    logic       datapath_busy;
    logic [5:0] pi_target;
    logic       deskew_bad, range_bad;

    assign sweep_code = (sweep == 2'd0) ? 5'd0 : (sweep == 2'd1) ? 5'd10 : (sweep == 2'd2) ? 5'd20 : 5'd31;
    assign measure    = state == POINT_MEASURE;

    train_datapath u_datapath (
        .clk           (clk),
        .rst_n         (rst_n),
        .lines_reset   (lines_reset),
        .lines_copy    (lines_copy),
        .lines_sweep   (lines_sweep),
        .sweep_code    (sweep_code),
        .dq_deskew_c   (dq_deskew_c),
        .edge_deskew_c (edge_deskew_c),
        .flags_clear   (flags_clear),
        .sweep_start   (sweep_start),
        .sweep_first   (sweep == 2'd0),
        .sweep_down    (sweep[0]),
        .sweep_base    (sweep_base),
        .measure       (measure),
        .point_done    (point_done),
        .point_index   (point),
        .sweep_end     (sweep_end),
        .word_pass     (word_pass),
        .rd_dqs        (rd_dqs),
        .rd_valid      (rd_valid),
        .codes_start   (codes_start),
        .range_start   (range_start),
        .slips         (slip_s),
        .busy          (datapath_busy),
        .dq_deskew_s   (dq_deskew_s),
        .edge_deskew_s (edge_deskew_s),
        .pi_target     (pi_target),
        .deskew_bad    (deskew_bad),
        .range_bad     (range_bad),
        .range_fail    (range_fail),
        .dq_gain       (dq_gain),
        .edge_gain     (edge_gain),
        .figure_lane   (figure_lane),
        .lane_centre   (lane_centre),
        .lane_width    (lane_width)
    );

    assign deskew_fail = deskew_bad;
    assign over_range  = range_bad;

    // VREF SEARCH
    logic vref_reset, vref_copy, vref_raise, vref_start, vref_clear, vref_busy;

    vref_search #(.DAC_DWELL(DAC_DWELL)) u_vref (
        .clk        (clk),
        .rst_n      (rst_n),
        .load_reset (vref_reset),
        .load_copy  (vref_copy),
        .load_raise (vref_raise),
        .vref_a_c   (vref_a_c),
        .vref_b_c   (vref_b_c),
        .start      (vref_start),
        .clear_fail (vref_clear),
        .rd_dq      (rd_dq),
        .rd_valid   (rd_valid),
        .busy       (vref_busy),
        .vref_a_s   (vref_a_s),
        .vref_b_s   (vref_b_s),
        .vref_fail  (vref_fail)
    );

    // PI RETURN
    // A failed training or a step alone walks the PI back to the code and whole turns it found, at most 16
    // codes a load so that the loop's short way round is the way wanted.
    logic signed [6:0] code_gap;
    logic [5:0]        walk_value;
    logic              walk_done;

    assign code_gap   = signed'({1'b0, kept_code}) - signed'({1'b0, code});
    assign walk_done  = turns == kept_turns && code == kept_code;
    assign walk_value = (turns != kept_turns) ? code + ((turns < kept_turns) ? 6'd16 : -6'd16)
                      : (code_gap > 7'sd16) ? code + 6'd16 : (code_gap < -7'sd16) ? code - 6'd16 : kept_code;

    // SEQUENCE
    logic settled;                       // the loop has taken the last load

    assign settled = !phase_load && !moving;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            after_gate     <= IDLE;
            kind           <= WHOLE;
            timer          <= '0;
            wait_count     <= '0;
            bursts         <= '0;
            agree          <= '0;
            attempt        <= 1'b0;
            escape         <= 1'b0;
            fresh          <= 1'b1;
            kept_code      <= '0;
            kept_turns     <= '0;
            kept_mode      <= FROZEN;
            kept_stream    <= 1'b0;
            for (int k = 0; k < 8; k++) slip_of[k] <= 5'd1;
            gate_s         <= '0;
            dqs_tail       <= '0;
            burst_found    <= 1'b0;
            burst_confirms <= 1'b0;
            burst_first    <= '0;
            candidate      <= '0;
            lock_count     <= '0;
            lock_reference <= '0;
            lock_low       <= '0;
            lock_high      <= '0;
            late_reads     <= '0;
            early_reads    <= '0;
            up_normal      <= 1'b0;
            up_inverse     <= 1'b0;
            slip_trial     <= '0;
            aligned        <= '0;
            trial_pass     <= '0;
            compared       <= 1'b0;
            sweep          <= '0;
            point          <= '0;
            sweep_base     <= '0;
            loop_mode      <= FROZEN;
            phase_load     <= 1'b0;
            phase_value    <= '0;
            turns_load     <= 1'b0;
            turns_value    <= '0;
            stream_stop    <= 1'b0;
            rx_reset       <= 1'b0;
            burst_issue    <= 1'b0;
            stream_on      <= 1'b0;
            dram_off       <= 1'b0;
            check_aligned  <= 1'b0;
            check_load     <= 1'b0;
            ref_load       <= 1'b0;
            ref_step       <= 1'b0;
            commit         <= 1'b0;
            busy           <= 1'b0;
            done           <= 1'b0;
            step           <= '0;
            timeout        <= 1'b0;
            fail_step      <= '0;
            no_strobe      <= 1'b0;
            locked         <= 1'b0;
            retried        <= 1'b0;
            align_fail     <= '0;
            lock_code      <= '0;
            lock_updates   <= '0;
            lines_reset    <= 1'b0;
            lines_copy     <= 1'b0;
            lines_sweep    <= 1'b0;
            sweep_start    <= 1'b0;
            sweep_end      <= 1'b0;
            point_done     <= 1'b0;
            codes_start    <= 1'b0;
            range_start    <= 1'b0;
            flags_clear    <= 1'b0;
            vref_reset     <= 1'b0;
            vref_copy      <= 1'b0;
            vref_raise     <= 1'b0;
            vref_start     <= 1'b0;
            vref_clear     <= 1'b0;
        end else begin
            phase_load  <= 1'b0;
            turns_load  <= 1'b0;
            stream_stop <= 1'b0;
            burst_issue <= 1'b0;
            check_load  <= 1'b0;
            ref_load    <= 1'b0;
            ref_step    <= 1'b0;
            commit      <= 1'b0;
            lines_reset <= 1'b0;
            lines_copy  <= 1'b0;
            lines_sweep <= 1'b0;
            sweep_start <= 1'b0;
            sweep_end   <= 1'b0;
            point_done  <= 1'b0;
            codes_start <= 1'b0;
            range_start <= 1'b0;
            flags_clear <= 1'b0;
            vref_reset  <= 1'b0;
            vref_copy   <= 1'b0;
            vref_raise  <= 1'b0;
            vref_start  <= 1'b0;
            vref_clear  <= 1'b0;
            if (timer != 14'h3fff)
                timer <= timer + 14'd1;
            if (rd_valid)
                dqs_tail <= rd_dqs[15:6];

            if (busy && timed_out && state != FAILED && state != RETURN) begin
                timeout   <= 1'b1;
                fail_step <= step;
                state     <= FAILED;
            end else begin
                case (state)

                // START
                // A whole training starts from the reset codes, a step alone from a copy of the committed set.
                IDLE: begin
                    if (user_active)
                        stream_on <= 1'b0;
                    if (start_train || start_vref || start_align || start_centre) begin
                        busy        <= 1'b1;
                        done        <= 1'b0;
                        timer       <= '0;
                        timeout     <= 1'b0;
                        fail_step   <= '0;
                        wait_count  <= '0;
                        kept_code   <= code;
                        kept_turns  <= turns;
                        kept_mode   <= mode_in;
                        kept_stream <= stream_on && !user_active;
                        loop_mode   <= FROZEN;
                        if (start_train) begin
                            kind        <= WHOLE;
                            step        <= 4'd1;
                            flags_clear <= 1'b1;
                            vref_clear  <= 1'b1;
                            no_strobe   <= 1'b0;
                            locked      <= 1'b0;
                            retried     <= 1'b0;
                            align_fail  <= '0;
                            lines_reset <= 1'b1;
                            vref_reset  <= 1'b1;
                            for (int k = 0; k < 8; k++) slip_of[k] <= 5'd1;
                            gate_s        <= '0;
                            check_aligned <= 1'b0;
                            stream_on     <= 1'b0;
                            dram_off      <= 1'b0;
                            stream_stop   <= 1'b1;
                            phase_load    <= 1'b1;
                            phase_value   <= pi_start;
                            state         <= INIT;
                        end else begin
                            lines_copy <= 1'b1;
                            vref_copy  <= 1'b1;
                            for (int k = 0; k < 8; k++) slip_of[k] <= slip_c[5*k +: 5];
                            gate_s <= gate_c;
                            if (start_vref) begin
                                kind       <= VREF_ALONE;
                                step       <= 4'd6;
                                vref_clear <= 1'b1;
                                state      <= VREF_QUIET;
                            end else if (start_align) begin
                                kind       <= ALIGN_ALONE;
                                step       <= 4'd7;
                                align_fail <= '0;
                                escape     <= 1'b0;
                                after_gate <= ALIGN_QUIET;
                                state      <= GATE_MOVE;
                            end else begin
                                kind        <= CENTRE_ALONE;
                                step        <= 4'd5;
                                flags_clear <= 1'b1;
                                state       <= CENTRE_RAISE;
                            end
                        end
                    end
                end

                // STEP 1, RESET VALUES
                // A reset during training leaves the DRAM streaming, so a stop goes out first and the read
                // latency passes before the read gate looks for a burst. Only the first training after reset
                // restarts the receive dividers and FIFO, with the PI at its start code and no turns counted.
                INIT: begin
                    if (wait_count != '1)
                        wait_count <= wait_count + 1'b1;
                    if (wait_count >= WAIT_BITS'(63) && settled) begin
                        wait_count <= '0;
                        if (fresh) begin
                            rx_reset    <= 1'b1;
                            phase_load  <= 1'b1;
                            phase_value <= pi_start;
                            turns_load  <= 1'b1;
                            turns_value <= '0;
                            kept_turns  <= '0;
                            fresh       <= 1'b0;
                            state       <= INIT_RESET;
                        end else begin
                            step       <= 4'd2;
                            timer      <= '0;
                            escape     <= 1'b1;
                            after_gate <= LOCK;
                            state      <= GATE_BURST;
                            attempt    <= 1'b0;
                            bursts     <= '0;
                        end
                    end
                end

                INIT_RESET: begin
                    wait_count <= wait_count + 1'b1;
                    if (wait_count == WAIT_BITS'(7))
                        rx_reset <= 1'b0;
                    if (wait_count == WAIT_BITS'(47)) begin
                        step       <= 4'd2;
                        timer      <= '0;
                        escape     <= 1'b1;
                        after_gate <= LOCK;
                        attempt    <= 1'b0;
                        bursts     <= '0;
                        state      <= GATE_BURST;
                    end
                end

                // STEP 2, READ GATE
                // The search runs at the code in hand. Where it is asked for away from the lock code it goes a
                // quarter period late, where the strobe samples are clean, and comes back after.
                // A stream left running by a step before would hide the bursts; the 16-code move outlasts its
                // read latency.
                GATE_MOVE: begin
                    stream_on   <= 1'b0;
                    phase_load  <= 1'b1;
                    phase_value <= code + 6'd16;
                    attempt     <= 1'b0;
                    bursts      <= '0;
                    state       <= GATE_BURST;
                end

                GATE_BURST: begin
                    if (settled) begin
                        burst_issue <= 1'b1;
                        wait_count  <= '0;
                        burst_found <= 1'b0;
                        burst_confirms <= 1'b0;
                        if (bursts == '0)
                            agree <= '0;
                        state <= GATE_CAPTURE;
                    end
                end

                GATE_CAPTURE: begin
                    if (rd_valid) begin
                        wait_count <= wait_count + 1'b1;
                        // Idle strobe samples between bursts can match the pattern by chance ahead of the
                        // burst, so a burst agrees with the candidate wherever it shows it.
                        if (candidate_offset < 8'd16 && hits[candidate_offset[3:0]])
                            burst_confirms <= 1'b1;
                        if (hits != '0 && !burst_found) begin
                            burst_found <= 1'b1;
                            burst_first <= 8'({wait_count[3:0], 4'd0} + 8'(hit_first) - 8'd8);
                        end
                        if (wait_count == WAIT_BITS'(15))
                            state <= GATE_TALLY;
                    end
                end

                GATE_TALLY: begin
                    bursts <= bursts + 3'd1;
                    state  <= GATE_BURST;
                    if (agree != '0 && burst_confirms) begin
                        agree <= agree + 3'd1;
                        if (agree == 3'd3) begin
                            gate_s <= candidate;
                            state  <= GATE_RETURN;
                        end
                    end else begin
                        candidate <= burst_first;
                        agree     <= {2'd0, burst_found};
                    end
                    if (bursts == 3'd6 && !(agree == 3'd3 && burst_confirms)) begin
                        if (escape && !attempt) begin
                            // the clock may sit on the strobe's crossings
                            attempt     <= 1'b1;
                            bursts      <= '0;
                            phase_load  <= 1'b1;
                            phase_value <= code + 6'd16;
                        end else begin
                            no_strobe <= 1'b1;
                            fail_step <= step;
                            state     <= FAILED;
                        end
                    end
                end

                GATE_RETURN: begin
                    if (after_gate != LOCK && after_gate != CHECK_MOVE) begin
                        phase_load  <= 1'b1;
                        phase_value <= code - 6'd16;
                    end
                    if (after_gate == LOCK) begin
                        step         <= 4'd3;
                        timer        <= '0;
                        loop_mode    <= TRAIN;
                        lock_count   <= '0;
                        lock_updates <= '0;
                    end
                    wait_count <= '0;
                    state      <= after_gate;
                end

                // STEP 3, STROBE LOCK
                LOCK: begin
                    burst_issue <= 1'b1;
                    if (update) begin
                        lock_updates <= lock_updates + 16'd1;
                        lock_count   <= lock_count + 4'd1;
                        if (lock_offset < lock_low)  lock_low  <= lock_offset;
                        if (lock_offset > lock_high) lock_high <= lock_offset;
                        if (lock_count == 4'd0) begin
                            lock_reference <= code;
                            lock_low       <= '0;
                            lock_high      <= '0;
                        end else if (lock_count == 4'd15) begin
                            state <= LOCK_DECIDE;
                        end
                    end
                end

                LOCK_DECIDE: begin
                    burst_issue <= 1'b1;
                    state       <= LOCK;
                    if (lock_high - lock_low <= 6'sd4) begin
                        locked      <= 1'b1;
                        lock_code   <= code;
                        loop_mode   <= FROZEN;
                        step        <= 4'd4;
                        timer       <= '0;
                        escape      <= 1'b0;
                        attempt     <= 1'b0;
                        bursts      <= '0;
                        phase_load  <= 1'b1;
                        phase_value <= code + 6'd16;
                        after_gate  <= CHECK_MOVE;
                        state       <= GATE_BURST;
                    end
                end

                // STEP 4, STROBE CHECK
                // The read gate is found again a quarter period late, then a read stream gives 64 entries at
                // each side.
                CHECK_MOVE: begin
                    stream_on   <= 1'b1;
                    wait_count  <= '0;
                    late_reads  <= '0;
                    early_reads <= '0;
                    state       <= CHECK_WAIT;
                end

                CHECK_WAIT: begin
                    if (settled) begin
                        wait_count <= wait_count + 1'b1;
                        if (wait_count == WAIT_BITS'(63)) begin
                            wait_count <= '0;
                            state      <= CHECK_COUNT;
                        end
                    end
                end

                CHECK_COUNT: begin
                    if (rd_valid) begin
                        wait_count <= wait_count + 1'b1;
                        if (rd_dqs[1:0] == 2'b01) late_reads  <= late_reads + 7'd1;
                        if (rd_dqs[1:0] == 2'b10) early_reads <= early_reads + 7'd1;
                        if (wait_count == WAIT_BITS'(63))
                            state <= CHECK_EVALUATE;
                    end
                end

                CHECK_EVALUATE: begin
                    wait_count  <= '0;
                    late_reads  <= '0;
                    early_reads <= '0;
                    if (!attempt) begin
                        up_normal   <= late_reads >= 7'd56;
                        up_inverse  <= early_reads >= 7'd56;
                        attempt     <= 1'b1;
                        phase_load  <= 1'b1;
                        phase_value <= lock_code - 6'd16;
                        state       <= CHECK_WAIT;
                    end else if (up_normal && early_reads >= 7'd56) begin
                        phase_load  <= 1'b1;
                        phase_value <= lock_code;
                        step        <= 4'd5;
                        timer       <= '0;
                        state       <= CENTRE_RAISE;
                    end else if (!retried && up_inverse && late_reads >= 7'd56) begin
                        // half a period off: lock again from the other side
                        retried      <= 1'b1;
                        locked       <= 1'b0;
                        stream_on    <= 1'b0;
                        phase_load   <= 1'b1;
                        phase_value  <= lock_code + 6'd32;
                        step         <= 4'd3;
                        timer        <= '0;
                        loop_mode    <= TRAIN;
                        lock_count   <= '0;
                        lock_updates <= '0;
                        state        <= LOCK;
                    end else begin
                        no_strobe <= 1'b1;
                        locked    <= 1'b0;
                        fail_step <= step;
                        state     <= FAILED;
                    end
                end

                // STEP 5, TIMING CENTRING
                // Four sweeps over the same codes with every line, the edge line included, at 0, 10, 20 and 31,
                // up, down, up, down, so that centring leaves no net turn. The DQ references sit 115 mV above
                // mid scale during the sweeps. The read eye is nearly a whole UI wide, so at mid scale an eye
                // edge can fall between two PI codes and show no error; the offset moves rising and falling
                // crossings apart by some 50 ps, about the same either way. On the model it leaves a window's
                // centre 6 to 8 ps late of the centre at mid scale (3 ps at half the offset).
                // a step alone first waits for its copy of the committed references
                CENTRE_RAISE: begin
                    if (!vref_copy && !vref_busy) begin
                        vref_raise    <= 1'b1;
                        stream_on     <= 1'b1;
                        check_aligned <= 1'b0;
                        sweep         <= '0;
                        wait_count    <= '0;
                        state         <= CENTRE_LINES;
                    end
                end

                // the raised references need the DAC's dwell, a new line code only the settling of a point
                CENTRE_LINES: begin
                    lines_sweep <= 1'b1;
                    if (wait_count != WAIT_BITS'(DAC_DWELL) && !vref_raise && !vref_busy)
                        wait_count <= wait_count + 1'b1;
                    if ((sweep != 2'd0 || wait_count == WAIT_BITS'(DAC_DWELL)) && settled && !datapath_busy
                        && !vref_busy) begin
                        sweep_start <= 1'b1;
                        sweep_base  <= code;
                        point       <= '0;
                        wait_count  <= '0;
                        state       <= SWEEP_START;
                    end
                end

                SWEEP_START: state <= POINT_SETTLE;

                POINT_MOVE: begin
                    phase_load  <= 1'b1;
                    phase_value <= sweep[0] ? code - 6'd1 : code + 6'd1;
                    wait_count  <= '0;
                    state       <= POINT_SETTLE;
                end

                POINT_SETTLE: begin
                    if (settled && rd_valid && wait_count != WAIT_BITS'(SETTLE))
                        wait_count <= wait_count + 1'b1;
                    if (wait_count == WAIT_BITS'(SETTLE) && !datapath_busy) begin
                        wait_count <= '0;
                        state      <= POINT_MEASURE;
                    end
                end

                POINT_MEASURE: begin
                    if (rd_valid) begin
                        wait_count <= wait_count + 1'b1;
                        if (wait_count == WAIT_BITS'(MEASURE - 5'd1)) begin
                            point_done <= 1'b1;
                            state      <= POINT_NEXT;
                        end
                    end
                end

                POINT_NEXT: begin
                    if (point == LAST_POINT)
                        state <= SWEEP_CLOSE;
                    else begin
                        point <= point + 7'd1;
                        state <= POINT_MOVE;
                    end
                end

                // the last point's walk ends before the sweep closes
                SWEEP_CLOSE: begin
                    if (!point_done && !datapath_busy) begin
                        sweep_end <= 1'b1;
                        state     <= SWEEP_END;
                    end
                end

                SWEEP_END: begin
                    if (!sweep_end && !datapath_busy) begin
                        sweep      <= sweep + 2'd1;
                        if (sweep == 2'd3) begin
                            codes_start <= 1'b1;
                            state       <= CENTRE_CODES;
                        end else begin
                            state <= CENTRE_LINES;
                        end
                    end
                end

                // The PI goes where track mode will hold it, and the read gate is found again there.
                CENTRE_CODES: begin
                    if (!codes_start && !datapath_busy) begin
                        stream_on <= 1'b0;
                        if (deskew_bad) begin
                            fail_step <= step;
                            state     <= FAILED;
                        end else begin
                            phase_load  <= 1'b1;
                            phase_value <= pi_target;
                            if (kind == CENTRE_ALONE)
                                vref_copy <= 1'b1;
                            wait_count <= '0;
                            state      <= CENTRE_MOVE;
                        end
                    end
                end

                CENTRE_MOVE: begin
                    if (settled) begin
                        wait_count <= wait_count + 1'b1;
                        if (wait_count == WAIT_BITS'(63)) begin
                            escape     <= 1'b0;
                            if (kind == CENTRE_ALONE) after_gate <= FINISH;
                            else                      after_gate <= VREF_QUIET;
                            state      <= GATE_MOVE;
                        end
                    end
                end

                // STEP 6, VREF SEARCH
                // DRAM output off and termination on put the pad at the termination midpoint.
                VREF_QUIET: begin
                    if (settled) begin
                        if (step != 4'd6) begin
                            step  <= 4'd6;
                            timer <= '0;
                        end
                        stream_on <= 1'b0;
                        dram_off  <= 1'b1;
                        wait_count <= wait_count + 1'b1;
                        if (wait_count == WAIT_BITS'(31)) begin
                            vref_start <= 1'b1;
                            state      <= VREF_SEARCH;
                        end
                    end
                end

                VREF_SEARCH: begin
                    if (!vref_start && !vref_busy) begin
                        dram_off <= 1'b0;
                        if (kind == VREF_ALONE && !kept_stream) begin
                            state <= FINISH;
                        end else begin
                            // a stream stopped for the search restarts from its seed, so the checkers are
                            // aligned to it again
                            step       <= 4'd7;
                            timer      <= '0;
                            wait_count <= '0;
                            state      <= ALIGN_QUIET;
                        end
                    end
                end

                // STEP 7, WORD ALIGNMENT
                ALIGN_QUIET: begin
                    if (step != 4'd7) begin
                        step  <= 4'd7;
                        timer <= '0;
                    end
                    if (settled) begin
                        stream_on     <= 1'b0;
                        compared      <= 1'b0;
                        check_aligned <= 1'b1;
                        ref_load      <= 1'b1;
                        aligned       <= '0;
                        slip_trial    <= '0;
                        wait_count    <= '0;
                        state         <= ALIGN_PRELOAD;
                    end
                end

                // the stream stopped, and the read latency passed, the reference is preloaded
                ALIGN_PRELOAD: begin
                    wait_count <= wait_count + 1'b1;
                    if (wait_count < WAIT_BITS'(6'd40 - {2'd0, gate_s[3:0]}))
                        ref_step <= 1'b1;
                    if (wait_count == WAIT_BITS'(127)) begin
                        stream_on  <= 1'b1;
                        wait_count <= '0;
                        state      <= ALIGN_STREAM;
                    end
                end

                // entries counted from the one that arrives as the stream command leaves
                ALIGN_STREAM: begin
                    if (rd_valid) begin
                        wait_count <= wait_count + 1'b1;
                        if (wait_count == WAIT_BITS'(gate_s[7:4]) + WAIT_BITS'(2)) begin
                            compared <= 1'b1;
                            state    <= ALIGN_TRIAL;
                        end
                    end
                end

                ALIGN_TRIAL: begin
                    for (int k = 0; k < 8; k++)
                        if (!aligned[k]) slip_of[k] <= slip_trial;
                    wait_count <= '0;
                    state      <= ALIGN_LOAD;
                end

                ALIGN_LOAD: begin
                    if (rd_valid) begin
                        wait_count <= wait_count + 1'b1;
                        if (wait_count == WAIT_BITS'(1)) begin
                            check_load <= 1'b1;
                            trial_pass <= '1;
                            wait_count <= '0;
                            state      <= ALIGN_SKIP;
                        end
                    end
                end

                // the checkers load in this cycle and judge from the next entry on
                ALIGN_SKIP: state <= ALIGN_JUDGE;

                ALIGN_JUDGE: begin
                    if (rd_valid) begin
                        wait_count <= wait_count + 1'b1;
                        trial_pass <= trial_pass & word_pass;
                        if (wait_count == WAIT_BITS'(1)) begin
                            aligned    <= aligned | (trial_pass & word_pass);
                            slip_trial <= slip_trial + 5'd1;
                            state      <= ALIGN_TRIAL;
                            if ((aligned | (trial_pass & word_pass)) == 8'hff) begin
                                check_load <= 1'b1;
                                if (kind == WHOLE) begin
                                    step        <= 4'd8;
                                    timer       <= '0;
                                    range_start <= 1'b1;
                                    state       <= RANGE_WAIT;
                                end else begin
                                    state <= FINISH;
                                end
                            end else if (slip_trial == 5'd17) begin
                                align_fail <= ~(aligned | (trial_pass & word_pass));
                                fail_step  <= step;
                                state      <= FAILED;
                            end
                        end
                    end
                end

                // STEP 8, RANGE CHECK
                // Arithmetic only: the lines stay where centring put them.
                RANGE_WAIT: begin
                    if (!range_start && !datapath_busy) begin
                        if (range_bad) begin
                            fail_step <= step;
                            state     <= FAILED;
                        end else begin
                            state <= FINISH;
                        end
                    end
                end

                // STEP 9, TRACK
                // A step alone leaves the loop as it found it, and a read stream that was running runs again.
                FINISH: begin
                    commit <= 1'b1;
                    if (kind == WHOLE) begin
                        step      <= 4'd9;
                        loop_mode <= TRACK;
                        busy      <= 1'b0;
                        done      <= 1'b1;
                        state     <= IDLE;
                    end else begin
                        if (kind != CENTRE_ALONE && kept_stream)
                            stream_on <= 1'b1;
                        state <= RETURN;
                    end
                end

                FAILED: begin
                    rx_reset  <= 1'b0;
                    stream_on <= 1'b0;
                    dram_off  <= 1'b0;
                    state     <= RETURN;
                end

                // PI walked back, then the mode restored
                RETURN: begin
                    if (settled) begin
                        if (walk_done || kind == CENTRE_ALONE && fail_step == '0) begin
                            loop_mode <= kept_mode;
                            busy      <= 1'b0;
                            done      <= 1'b1;
                            state     <= IDLE;
                        end else begin
                            phase_load  <= 1'b1;
                            phase_value <= walk_value;
                        end
                    end
                end

                default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
