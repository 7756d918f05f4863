// Training sequencer: read gate, strobe lock and check, timing centring, Vref search, word alignment, range check.
module train_seq #(
    // Clk cycles after a reference code change: 3 us, 1.76 times the R-2R DAC's worst full-scale settling
    // (1.70 us at slow and -40 C, schematic, bench vref_dac).
    parameter int DAC_DWELL = 300
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,          // whole sequence
    input  logic         start_vref,     // step 6 alone
    input  logic         start_align,    // read gate and step 7 alone
    input  logic [1:0]   mode_in,        // loop mode in effect, restored after a step asked for alone
    input  logic         user_active,    // a user command ends the training stream
    input  logic [5:0]   pi_start,
    input  logic [127:0] rd_dq,
    input  logic [15:0]  rd_dqs,
    input  logic         rd_valid,
    input  logic [15:0]  window,
    input  logic [5:0]   code,
    input  logic         moving,
    input  logic         update,
    input  logic [13:0]  phase,          // loop phase, code with eight fractional bits
    input  logic [7:0]   check_error,    // per line, this entry
    input  logic [15:0]  reference_bits,
    input  logic [6:0]   reference_next,
    output logic [1:0]   loop_mode,
    output logic         stream_stop,    // stream stop command, sent again after reset
    output logic         rx_reset,       // receive dividers and FIFO, at the start of a training
    output logic         phase_load,
    output logic [5:0]   phase_value,
    output logic [7:0]   gate,
    output logic         burst_issue,
    output logic         stream_on,
    output logic         dram_off,
    output logic [39:0]  dq_deskew,
    output logic [4:0]   edge_deskew,
    output logic [47:0]  vref_a,
    output logic [47:0]  vref_b,
    output logic [31:0]  slip,
    output logic         check_aligned,
    output logic         check_load,
    output logic         check_clear,
    output logic         reference_load,
    output logic         reference_step,
    output logic         reference_valid,  // advance the reference with this entry
    output logic         busy,
    output logic         done,
    output logic [3:0]   step,
    output logic [3:0]   timeout_step,
    output logic         no_strobe,
    output logic         over_range,
    output logic         deskew_fail,
    output logic         locked,
    output logic         retried,        // the strobe check found the loop half a period off
    output logic [15:0]  vref_fail,
    output logic [7:0]   align_fail,
    output logic [7:0]   range_fail,
    output logic [127:0] dq_step,        // 16 bits a line, PI codes per deskew code in 1/256
    output logic [15:0]  edge_step,
    output logic [63:0]  centre_error,   // 8 bits a line, half PI codes, signed
    output logic [47:0]  window_width,   // 6 bits a line, PI codes
    output logic [15:0]  lock_updates,
    output logic [5:0]   lock_code
);

    // CONSTANTS
    localparam logic [1:0] FROZEN = 2'd0;
    localparam logic [1:0] TRAIN  = 2'd1;
    localparam logic [1:0] TRACK  = 2'd2;

    localparam logic [13:0] STEP_LIMIT   = 14'd4096;
    localparam int          DWELL_BITS   = $clog2(DAC_DWELL + 1);
    localparam logic [13:0] CENTRE_LIMIT = 14'd12288;  // five sweeps of about 2000 cycles, with margin
    localparam logic [4:0]  SETTLE       = 5'd14;  // entries after a code move, the sampling path's latency with margin
    localparam logic [4:0]  MEASURE      = 5'd8;   // entries a sweep point, one whole PRBS7 period a line
    localparam logic [10:0] PATTERN      = 11'b001_0101_0100;  // preamble, eight data UIs, postamble; oldest in bit 0
    localparam int          FIT_SCALE    = 2756;   // 2^16 * 128 / 3044, half codes to 1/256 codes
    localparam logic [5:0]  SWEEP_VREF   = 6'd52;  // mid scale plus 20 codes, about 115 mV

    typedef enum logic [5:0] {
        IDLE, INIT, INIT_RESET,
        GATE_BURST, GATE_CAPTURE, GATE_TALLY, GATE_EVALUATE, GATE_ESCAPE, GATE_HOME,
        LOCK, LOCK_DECIDE,
        CHECK_UP, CHECK_COUNT, CHECK_DOWN, CHECK_EVALUATE, CHECK_RETURN,
        CENTRE_LINE, CENTRE_STORE, CENTRE_INL, CENTRE_INL_WAIT, CENTRE_FIT, CENTRE_EDGE, CENTRE_EDGE_WAIT, CENTRE_BITS, CENTRE_BITS_WAIT,
        CENTRE_REGATE, CENTRE_MOVE,
        SWEEP_LOAD, SWEEP_WAIT, SWEEP_MEASURE, SWEEP_RECORD, SCAN,
        VREF_SETTLE, VREF_TRIAL, VREF_COUNT, VREF_DECIDE,
        ALIGN_START, ALIGN_PRELOAD, ALIGN_RUN,
        RANGE_SETTLE, RANGE_SWEEP, RANGE_CHECK, RANGE_RETURN, RANGE_FIX, RANGE_FIX_WAIT,
        TRACK_RUN, FAILED
    } state_t;

    state_t state;
    state_t return_state;

    // STEP TIMER
    logic [13:0] timer;
    logic [13:0] limit;
    logic        timed_out;

    assign timed_out = timer >= limit;

    // SHARED COUNTERS
    logic [5:0]   index;
    logic [4:0]   entries;
    logic [8:0]   waited;
    logic         attempt;
    logic         partial;           // a single step was asked for, not the whole sequence

    // READ GATE
    // The gate is the first data sample of a burst that four bursts in a row show at the same place.
    logic [2:0]   gate_bursts;       // bursts of this search; callers clear it to start one
    logic [4:0]   gate_entry;
    logic [9:0]   dqs_tail;
    logic         gate_escape;
    logic [5:0]   gate_home;
    logic [7:0]   gate_candidate;
    logic [2:0]   gate_agree;        // bursts in a row that showed the candidate
    logic         burst_found;       // this burst showed the pattern somewhere
    logic [7:0]   burst_first;       // where this burst first showed it
    logic         burst_confirms;    // this burst showed it at the candidate

    // Eleven samples that read the whole burst, by first data sample within the entry. An idle strobe with
    // sampler offsets of opposite sign reads 1, 0, 1, 0 as well, so the postamble must be seen too.
    logic [25:0] recent_dqs;
    logic [15:0] gate_hits;
    logic [3:0]  hit_first;
    logic [8:0]  hit_base;           // position of hit 0, that is 16 * entry - 8
    logic [8:0]  candidate_offset;
    logic        candidate_here;
    logic [15:0] hits_in_range;

    always_comb begin
        recent_dqs = {rd_dqs, dqs_tail};
        for (int j = 0; j < 16; j++)
            gate_hits[j] = recent_dqs[j +: 11] == PATTERN;
        hit_base         = {gate_entry, 4'd0} - 9'd8;
        hits_in_range    = (gate_entry == '0) ? (gate_hits & 16'hff00) : gate_hits;
        hit_first        = '0;
        for (int j = 15; j >= 0; j--)
            if (hits_in_range[j]) hit_first = 4'(j);
        candidate_offset = {1'b0, gate_candidate} - hit_base;
        candidate_here   = candidate_offset < 9'd16 && hits_in_range[candidate_offset[3:0]];
    end

    // STROBE CHECK COUNTS
    logic [6:0]  rise_ones, fall_ones, rise_total, fall_total;
    logic [6:0]  up_rise, up_fall;
    logic [4:0]  window_rise_ones, window_fall_ones, window_rise, window_fall;
    logic [5:0]  lock_reference;
    logic [3:0]  lock_count;
    logic signed [5:0] lock_low, lock_high, lock_offset, lock_low_next, lock_high_next;

    assign window_rise_ones = 5'($countones(window & rd_dqs & 16'h5555));
    assign window_fall_ones = 5'($countones(window & rd_dqs & 16'haaaa));
    assign window_rise      = 5'($countones(window & 16'h5555));
    assign window_fall      = 5'($countones(window & 16'haaaa));

    // Lock spread on signed differences modulo 64, so a limit cycle through 63, 0 and 1 reads three codes.
    assign lock_offset    = signed'(code - lock_reference);
    assign lock_low_next  = (lock_offset < lock_low) ? lock_offset : lock_low;
    assign lock_high_next = (lock_offset > lock_high) ? lock_offset : lock_high;

    // SWEEP RECORDS
    logic [63:0] pass_map [0:7];
    logic [63:0] edge_map;               // rising strobe sampler reads high
    logic [63:0] fall_map;               // falling strobe sampler reads low
    logic [7:0]  sweep_fail;
    logic [6:0]  edge_ones;
    logic [6:0]  low_ones;
    logic [5:0]  sweep_start;
    logic [5:0]  sweep_count;
    logic [2:0]  line_index;
    logic [4:0]  line_code;

    always_comb begin
        case (line_index)
            3'd0:    line_code = 5'd0;
            3'd1:    line_code = 5'd8;
            3'd2:    line_code = 5'd16;
            3'd3:    line_code = 5'd24;
            default: line_code = 5'd31;
        endcase
    end

    // RUN SCANNERS
    // Nine scanners walk their map twice round, so a run across code 63 to 0 is seen whole.
    logic [6:0] scan_position;
    logic [6:0] run_length [0:9];
    logic [6:0] best_length [0:9];
    logic [6:0] best_end [0:9];
    logic       scan_bit [0:9];

    // In the centring sweeps a line's map is folded onto one UI, so an eye edge that one UI's sweep points
    // missed is still taken from the other.
    logic fold;

    always_comb begin
        for (int k = 0; k < 8; k++)
            if (fold)
                scan_bit[k] = pass_map[k][{1'b0, scan_position[4:0]}] && pass_map[k][{1'b1, scan_position[4:0]}];
            else
                scan_bit[k] = pass_map[k][scan_position[5:0]];
        scan_bit[8] = edge_map[scan_position[5:0]];
        scan_bit[9] = fall_map[scan_position[5:0]];
    end

    // CENTRES
    // Half-code units throughout. A line's centre is kept modulo one UI (64 half codes) and unwrapped
    // across the five line codes, whose moves stay under 16 PI codes.
    logic signed [10:0] unwrapped [0:8][0:4];
    logic [6:0]         scan_centre [0:9];
    logic [6:0]         scan_start [0:9];
    logic [6:0]         edge_crossing;   // mean of the two strobe samplers' crossings, half codes
    logic [6:0]         crossing_gap;

    assign crossing_gap  = scan_start[9] - scan_start[8];
    assign edge_crossing = scan_start[8] + 7'(signed'(crossing_gap) >>> 1);

    always_comb begin
        for (int k = 0; k < 10; k++) begin
            scan_centre[k] = 7'(2 * best_end[k] - (best_length[k] - 7'd1));
            scan_start[k]  = 7'(2 * (best_end[k] - best_length[k] + 7'd1) - 7'd1);
        end
    end

    // LINE FITS
    // slope = (5 sum(x y) - 79 sum(y)) / 3044 for x = 0, 8, 16, 24, 31
    // The PI's INL repeats every 16 codes and is zero where a quadrant starts. Its sine term is fitted with one
    // gain shared by all nine lines, then taken out of each slope. At fast the five centres of a line span
    // less than one INL period, and a line fit alone read the steps up to 15% off.
    logic signed [39:0] fit_slope [0:8];
    logic signed [39:0] inl_weight [0:8];   // 5 sum(x s) - 79 sum(s), the sine's own slope numerator
    logic signed [39:0] inl_numerator;      // sum over lines of 3044 s'(I - P) y, P the line fit's projection
    logic signed [39:0] inl_denominator;    // the same for s'(I - P) s
    logic signed [23:0] inl_gain;           // half codes a sine unit, 16 fractional bits

    // round(64 sin(2 pi h / 32)) for half code h
    function automatic logic signed [7:0] inl_shape(input logic [4:0] half_code);
        case (half_code[3:0])
            4'd0: inl_shape = 8'sd0;
            4'd1: inl_shape = 8'sd12;
            4'd2: inl_shape = 8'sd24;
            4'd3: inl_shape = 8'sd36;
            4'd4: inl_shape = 8'sd45;
            4'd5: inl_shape = 8'sd53;
            4'd6: inl_shape = 8'sd59;
            4'd7: inl_shape = 8'sd63;
            4'd8: inl_shape = 8'sd64;
            4'd9: inl_shape = 8'sd63;
            4'd10: inl_shape = 8'sd59;
            4'd11: inl_shape = 8'sd53;
            4'd12: inl_shape = 8'sd45;
            4'd13: inl_shape = 8'sd36;
            4'd14: inl_shape = 8'sd24;
            4'd15: inl_shape = 8'sd12;
            default: inl_shape = 8'sd0;
        endcase
        if (half_code[4])
            inl_shape = -inl_shape;
    endfunction

    always_comb begin
        inl_numerator   = '0;
        inl_denominator = '0;
        for (int k = 0; k < 9; k++) begin : scan_results
            logic signed [39:0] sum_y, sum_xy, numerator, sum_s, sum_xs, sum_sy, sum_ss;
            logic signed [39:0] shape [0:4];
            for (int i = 0; i < 5; i++)
                shape[i] = 40'(inl_shape(5'(unwrapped[k][i] + 11'(2 * lock_code))));
            sum_y  = 40'(unwrapped[k][0]) + 40'(unwrapped[k][1]) + 40'(unwrapped[k][2]) + 40'(unwrapped[k][3])
                   + 40'(unwrapped[k][4]);
            sum_xy = 8 * 40'(unwrapped[k][1]) + 16 * 40'(unwrapped[k][2]) + 24 * 40'(unwrapped[k][3])
                   + 31 * 40'(unwrapped[k][4]);
            sum_s  = shape[0] + shape[1] + shape[2] + shape[3] + shape[4];
            sum_xs = 8 * shape[1] + 16 * shape[2] + 24 * shape[3] + 31 * shape[4];
            sum_sy = 40'(0);
            sum_ss = 40'(0);
            for (int i = 0; i < 5; i++) begin
                sum_sy = sum_sy + shape[i] * 40'(unwrapped[k][i]);
                sum_ss = sum_ss + shape[i] * shape[i];
            end
            inl_numerator   = inl_numerator + 3044 * sum_sy
                            - (1857 * sum_s * sum_y - 79 * sum_s * sum_xy - 79 * sum_xs * sum_y + 5 * sum_xs * sum_xy);
            inl_denominator = inl_denominator + 3044 * sum_ss
                            - (1857 * sum_s * sum_s - 158 * sum_s * sum_xs + 5 * sum_xs * sum_xs);
            inl_weight[k]   = 5 * sum_xs - 79 * sum_s;
            numerator       = 5 * sum_xy - 79 * sum_y - ((40'(inl_gain) * inl_weight[k]) >>> 16);
            fit_slope[k]    = (numerator * FIT_SCALE) >>> 16;
        end
    end

    // INL GAIN DIVIDER
    function automatic logic [39:0] magnitude_wide(input logic signed [39:0] value);
        return (value < 0) ? 40'(-value) : 40'(value);
    endfunction

    logic        inl_start;
    logic        inl_busy;
    logic [55:0] inl_quotient;

    divider #(.DIVIDEND_BITS(56), .DIVISOR_BITS(40)) u_inl_divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (inl_start),
        .dividend ({magnitude_wide(inl_numerator), 16'd0}),
        .divisor  (inl_denominator),
        .busy     (inl_busy),
        .quotient (inl_quotient)
    );

    // BYTE CENTRE
    logic signed [7:0]  offset_from_first [0:7];
    logic signed [7:0]  offset_min, offset_max, offset_mid;
    logic [5:0]         byte_centre;
    logic [5:0]         byte_gap;
    logic signed [7:0]  byte_shift;      // half codes from the strobe edge, -32..31
    logic [6:0]         edge_at_16;      // strobe edge at line code 16, half codes from the lock code
    logic signed [6:0]  edge_offset;     // the same in whole codes
    logic signed [6:0]  pi_shift;        // whole codes
    logic [5:0]         centre_at_16 [0:7];

    always_comb begin
        offset_min = 8'sd127;
        offset_max = -8'sd128;
        for (int k = 0; k < 8; k++) begin : first_offsets
            logic [5:0] difference;
            difference           = centre_at_16[k] - centre_at_16[0];
            offset_from_first[k] = 8'(signed'({difference[5], difference}));
            if (offset_from_first[k] < offset_min) offset_min = offset_from_first[k];
            if (offset_from_first[k] > offset_max) offset_max = offset_from_first[k];
        end
        offset_mid  = (offset_min + offset_max) >>> 1;
        byte_centre = centre_at_16[0] + 6'(offset_mid);
        byte_gap    = byte_centre - edge_at_16[5:0];
        byte_shift  = 8'(signed'({byte_gap[5], byte_gap}));
    end

    // DIVIDER
    logic        divide_start;
    logic [19:0] divide_dividend;
    logic [11:0] divide_divisor;
    logic        divide_busy;
    logic [19:0] divide_quotient;
    logic        divide_negative;
    logic [3:0]  divide_index;

    divider u_divider (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (divide_start),
        .dividend (divide_dividend),
        .divisor  (divide_divisor),
        .busy     (divide_busy),
        .quotient (divide_quotient)
    );

    // Rounded signed division: |a| + b/2 over b, sign put back.
    function automatic logic [19:0] magnitude(input logic signed [20:0] value);
        return (value < 0) ? 20'(-value) : 20'(value);
    endfunction

    // DESKEW RESULTS
    logic [4:0]         line_code_of [0:7];
    logic [4:0]         edge_code;
    logic signed [6:0]  pi_final_shift;
    logic [11:0]        dq_slope [0:7];
    logic [11:0]        edge_slope;

    // STORE, FIT AND DIVISION TERMS
    logic signed [8:0]  track_offset;    // where track mode holds the clocks, 1/256 code from final_code
    logic signed [10:0] unwrapped_next [0:8];
    logic               fit_bad;
    logic signed [20:0] line_numerator;
    logic signed [21:0] signed_quotient;
    logic signed [21:0] edge_target;
    logic signed [21:0] line_target;
    logic signed [21:0] fixed_target;
    logic signed [20:0] fix_numerator;   // line's centre less the track position, 1/256 code

    always_comb begin
        for (int k = 0; k < 8; k++) begin
            if (line_index == 3'd0)
                unwrapped_next[k] = 11'(scan_centre[k][5:0]);
            else
                unwrapped_next[k] = unwrapped[k][line_index - 3'd1]
                                  + 11'(signed'(6'(scan_centre[k][5:0] - unwrapped[k][line_index - 3'd1][5:0])));
        end
        if (line_index == 3'd0)
            unwrapped_next[8] = 11'(scan_start[8]);
        else
            unwrapped_next[8] = unwrapped[8][line_index - 3'd1]
                              + 11'(signed'(7'(scan_start[8] - unwrapped[8][line_index - 3'd1][6:0])));

        fit_bad = (-fit_slope[8] < 40'sd16) || (-fit_slope[8] > 40'sd2047);
        for (int k = 0; k < 8; k++)
            if (-fit_slope[k] < 40'sd16 || -fit_slope[k] > 40'sd2047 || window_width[6*k +: 6] == '0)
                fit_bad = 1'b1;

        line_numerator  = 21'sd128 * (21'(byte_shift) + 21'(offset_from_first[divide_index[2:0]])
                        - 21'(offset_mid) - 21'sd2 * 21'(pi_final_shift));
        signed_quotient = divide_negative ? -22'(divide_quotient) : 22'(divide_quotient);
        edge_target     = 22'sd16 - signed_quotient;
        line_target     = 22'sd16 + signed_quotient;
        fixed_target    = 22'(line_code_of[divide_index[2:0]]) + signed_quotient;
        fix_numerator   = 21'sd128 * 21'(signed'(centre_error[8*divide_index[2:0] +: 8])) - 21'(track_offset);
    end

    // VREF SEARCH
    // One count a sampler: ones of the trial in the search, then ones at the code and at the code above added
    // up over 1024 samples each, which is above 1024 when the code above lies nearer the trip point.
    logic [5:0]  vref_code [0:15];
    logic [11:0] vref_count [0:15];
    logic [15:0] vref_low;               // at most half ones at the code
    logic [6:0]  vref_entries;           // 8 entries (64 samples) a search step, 128 for the last choice
    logic [2:0]  vref_bit;
    logic [1:0]  vref_phase;             // 0 search, 1 at the code, 2 one above
    logic [DWELL_BITS-1:0] dwell;
    logic        sweep_reference;        // every DQ reference raised for the centring sweeps
    logic        searching;
    logic [5:0]  final_code;
    logic        corrected;              // step 8 has moved the lines to the centres it measured
    logic [5:0]  settle_updates;

    // SAMPLE COUNTS AND SEARCH CHOICES
    logic [3:0] rise_ones_now;
    logic [3:0] fall_ones_now;
    logic [3:0] sampler_ones [0:15];
    logic [6:0] run_next [0:9];
    logic [5:0] vref_trial [0:15];
    logic [5:0] vref_chosen [0:15];
    logic       vref_outside [0:15];

    assign rise_ones_now = 4'($countones(rd_dqs & 16'h5555));
    assign fall_ones_now = 4'($countones(rd_dqs & 16'haaaa));

    for (genvar k = 0; k < 10; k++) begin : runs
        assign run_next[k] = scan_bit[k] ? ((run_length[k] == 7'd64) ? 7'd64 : run_length[k] + 7'd1) : 7'd0;
    end

    for (genvar sampler = 0; sampler < 16; sampler++) begin : samplers
        assign sampler_ones[sampler] = 4'($countones(rd_dq[16*(sampler/2) +: 16] & ((sampler % 2 == 1) ? 16'haaaa : 16'h5555)));
        assign vref_trial[sampler]   = (vref_phase == 2'd0) ? vref_code[sampler] | (6'd1 << vref_bit)
                                     : (vref_phase == 2'd1 || vref_code[sampler] == 6'd63) ? vref_code[sampler]
                                     : vref_code[sampler] + 6'd1;
        assign vref_outside[sampler] = vref_code[sampler] == 6'd63 || (vref_code[sampler] == 6'd0 && vref_low[sampler]);
        assign vref_chosen[sampler]  = (!vref_outside[sampler] && vref_count[sampler] > 12'd1024)
                                       ? vref_code[sampler] + 6'd1 : vref_code[sampler];
    end

    assign searching = state == VREF_TRIAL || state == VREF_COUNT || state == VREF_DECIDE;

    // WORD ALIGNMENT
    // One line at a time over four entries: the lowest slip that matches the reference in the first entry
    // must match in the next three. A 16-bit window of PRBS7 matches at one slip at most.
    logic [15:0]  previous_line;        // the line under test in the entry before
    logic [2:0]   align_line;
    logic [2:0]   align_next;
    logic [3:0]   align_candidate;
    logic         align_holds;
    logic [15:0]  align_hits;
    logic [7:0]   align_found;
    logic [3:0]   slip_of [0:7];
    logic [5:0]   preload_left;
    logic [4:0]   stream_entry;
    logic [1:0]   align_round;
    logic         stream_marked;
    logic         reference_running;
    logic         compare_now;

    assign compare_now     = state == ALIGN_RUN && stream_marked && stream_entry >= 5'(gate[7:4]) + 5'd3;
    assign reference_valid = rd_valid && (reference_running || compare_now);


    function automatic logic [15:0] slip_matches(input logic [31:0] joined, input logic [15:0] reference);
        logic [15:0] hits;
        for (int slip = 0; slip < 16; slip++)
            hits[slip] = joined[slip +: 16] == reference;
        return hits;
    endfunction

    function automatic logic [3:0] lowest_slip(input logic [15:0] passed);
        logic [3:0] first;
        first = '0;
        for (int slip = 15; slip >= 0; slip--)
            if (passed[slip]) first = 4'(slip);
        return first;
    endfunction

    // next line still to align after this one, round robin
    always_comb begin
        align_hits = slip_matches({rd_dq[16*align_line +: 16], previous_line}, reference_bits);
        align_next = align_line;
        for (int step = 7; step >= 1; step--)
            if (!align_found[3'(align_line + 3'(step))])
                align_next = 3'(align_line + 3'(step));
    end

    // RANGE CHECK
    // A line passes when its code plus its whole skew, slip difference included, stays inside 0..31:
    // 0 <= code * slope + 128 * skew <= 31 * slope, with the skew in half codes and the slope in 1/256 codes.
    logic [3:0]          byte_slip;
    logic signed [10:0]  line_skew [0:7];
    logic [7:0]          range_bad;

    always_comb begin : range_terms
        logic [3:0] rank;
        byte_slip = '0;
        for (int k = 7; k >= 0; k--) begin
            rank = '0;
            for (int j = 0; j < 8; j++)
                rank = rank + {3'd0, slip_of[j] <= slip_of[k]};
            if (rank >= 4'd4 && (byte_slip == '0 || slip_of[k] < byte_slip))
                byte_slip = slip_of[k];
        end
        for (int k = 0; k < 8; k++) begin : range_lines
            logic signed [31:0] reach;
            line_skew[k] = 11'(signed'(centre_error[8*k +: 8]))
                         + 11'sd64 * (11'(signed'({1'b0, slip_of[k]})) - 11'(signed'({1'b0, byte_slip})));
            reach        = 32'(line_code_of[k]) * 32'(dq_slope[k]) + 32'sd128 * 32'(line_skew[k]);
            range_bad[k] = (reach < 0) || (reach > 32'sd31 * 32'(dq_slope[k])) || (window_width[6*k +: 6] == '0);
        end
    end

    // CODES FOUND BEFORE
    // A training that fails puts back the codes and the loop mode that were in effect when it started.
    logic [4:0] kept_line [0:7];
    logic [4:0] kept_edge;
    logic [5:0] kept_vref [0:15];
    logic [3:0] kept_slip [0:7];
    logic [7:0] kept_gate;
    logic [5:0] kept_code;
    logic [1:0] kept_mode;
    logic       kept_stream;

    // OUTPUT CODES
    always_comb begin
        for (int k = 0; k < 8; k++) begin
            dq_deskew[5*k +: 5] = line_code_of[k];
            vref_a[6*k +: 6]    = sweep_reference ? SWEEP_VREF : searching ? vref_trial[2*k] : vref_code[2*k];
            vref_b[6*k +: 6]    = sweep_reference ? SWEEP_VREF : searching ? vref_trial[2*k + 1] : vref_code[2*k + 1];
            slip[4*k +: 4]      = slip_of[k];
        end
        edge_deskew = edge_code;
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IDLE;
            return_state   <= IDLE;
            timer          <= '0;
            limit          <= STEP_LIMIT;
            index          <= '0;
            entries        <= '0;
            waited         <= '0;
            attempt        <= 1'b0;
            retried        <= 1'b0;
            partial        <= 1'b0;
            gate_bursts    <= '0;
            gate_candidate <= '0;
            gate_agree     <= '0;
            burst_found    <= 1'b0;
            burst_first    <= '0;
            burst_confirms <= 1'b0;
            gate_entry     <= '0;
            dqs_tail       <= '0;
            gate_escape    <= 1'b0;
            gate_home      <= '0;
            gate           <= '0;
            rise_ones      <= '0;
            fall_ones      <= '0;
            rise_total     <= '0;
            fall_total     <= '0;
            up_rise        <= '0;
            up_fall        <= '0;
            lock_reference <= '0;
            lock_count     <= '0;
            lock_low       <= '0;
            lock_high      <= '0;
            lock_updates   <= '0;
            lock_code      <= '0;
            for (int k = 0; k < 8; k++) pass_map[k] <= '0;
            edge_map       <= '0;
            sweep_fail     <= '0;
            edge_ones      <= '0;
            sweep_start    <= '0;
            sweep_count    <= '0;
            line_index     <= '0;
            scan_position  <= '0;
            for (int k = 0; k < 10; k++) begin
                run_length[k]  <= '0;
                best_length[k] <= '0;
                best_end[k]    <= '0;
            end
            for (int k = 0; k < 9; k++)
                for (int n = 0; n < 5; n++) unwrapped[k][n] <= '0;
            edge_at_16     <= '0;
            edge_offset    <= '0;
            fall_map       <= '0;
            low_ones       <= '0;
            fold           <= 1'b0;
            for (int k = 0; k < 8; k++) begin
                centre_at_16[k] <= '0;
                line_code_of[k] <= 5'd16;
                dq_slope[k]     <= '0;
                slip_of[k]      <= '0;
            end
            edge_code       <= 5'd16;
            edge_slope      <= '0;
            pi_final_shift  <= '0;
            pi_shift        <= '0;
            divide_start    <= 1'b0;
            inl_start       <= 1'b0;
            inl_gain        <= '0;
            divide_dividend <= '0;
            divide_divisor  <= 12'd1;
            divide_negative <= 1'b0;
            divide_index    <= '0;
            for (int s = 0; s < 16; s++) begin
                vref_code[s]  <= 6'd32;
                vref_count[s] <= '0;
                kept_vref[s]  <= 6'd32;
            end
            vref_low        <= '0;
            sweep_reference <= 1'b0;
            for (int k = 0; k < 8; k++) begin
                kept_line[k] <= 5'd16;
                kept_slip[k] <= '0;
            end
            kept_edge       <= 5'd16;
            kept_gate       <= '0;
            kept_code       <= '0;
            kept_mode       <= FROZEN;
            kept_stream     <= 1'b0;
            stream_stop     <= 1'b0;
            rx_reset        <= 1'b0;
            vref_entries    <= '0;
            vref_bit        <= '0;
            vref_phase      <= '0;
            dwell           <= '0;
            previous_line   <= '0;
            align_line      <= '0;
            align_candidate <= '0;
            align_holds     <= 1'b0;
            align_found     <= '0;
            preload_left    <= '0;
            stream_entry    <= '0;
            align_round     <= '0;
            stream_marked   <= 1'b0;
            loop_mode       <= FROZEN;
            phase_load      <= 1'b0;
            phase_value     <= '0;
            burst_issue     <= 1'b0;
            stream_on       <= 1'b0;
            dram_off        <= 1'b0;
            check_aligned   <= 1'b0;
            check_load      <= 1'b0;
            check_clear     <= 1'b0;
            reference_load  <= 1'b0;
            reference_step  <= 1'b0;
            reference_running <= 1'b0;
            final_code      <= '0;
            corrected       <= 1'b0;
            track_offset    <= '0;
            settle_updates  <= '0;
            busy            <= 1'b0;
            done            <= 1'b0;
            step            <= '0;
            timeout_step    <= '0;
            no_strobe       <= 1'b0;
            over_range      <= 1'b0;
            deskew_fail     <= 1'b0;
            locked          <= 1'b0;
            vref_fail       <= '0;
            align_fail      <= '0;
            range_fail      <= '0;
            dq_step         <= '0;
            edge_step       <= '0;
            centre_error    <= '0;
            window_width    <= '0;
        end else begin
            phase_load      <= 1'b0;
            burst_issue     <= 1'b0;
            stream_stop     <= 1'b0;
            check_load      <= 1'b0;
            check_clear     <= 1'b0;
            reference_load  <= 1'b0;
            reference_step  <= 1'b0;
            divide_start    <= 1'b0;
            inl_start       <= 1'b0;
            timer           <= (timer == 14'h3fff) ? timer : timer + 14'd1;

            if (rd_valid) begin
                dqs_tail      <= rd_dqs[15:6];
                previous_line <= rd_dq[16*align_line +: 16];
            end

            // STEP TIME-OUT
            if (busy && timed_out && state != FAILED) begin
                timeout_step <= step;
                if (step == 4'd7) align_fail <= ~align_found;
                if (step == 4'd8) over_range <= 1'b1;
                if (step == 4'd2 || step == 4'd4) no_strobe <= 1'b1;
                state <= FAILED;
            end else begin
                case (state)

                // STEP 1, RESET VALUES
                IDLE: begin
                    if (user_active)
                        stream_on <= 1'b0;
                    if (start || start_vref || start_align) begin
                        busy         <= 1'b1;
                        done         <= 1'b0;
                        timer        <= '0;
                        limit        <= STEP_LIMIT;
                        timeout_step <= '0;
                        partial      <= !start;
                        for (int k = 0; k < 8; k++) begin
                            kept_line[k] <= line_code_of[k];
                            kept_slip[k] <= slip_of[k];
                        end
                        for (int s = 0; s < 16; s++) kept_vref[s] <= vref_code[s];
                        kept_edge    <= edge_code;
                        kept_gate    <= gate;
                        kept_code    <= code;
                        kept_mode    <= mode_in;
                        kept_stream  <= stream_on && !user_active;
                        if (start) begin
                            step        <= 4'd1;
                            no_strobe   <= 1'b0;
                            over_range  <= 1'b0;
                            deskew_fail <= 1'b0;
                            locked      <= 1'b0;
                            vref_fail   <= '0;
                            align_fail  <= '0;
                            range_fail  <= '0;
                            retried     <= 1'b0;
                            loop_mode   <= FROZEN;
                            phase_load  <= 1'b1;
                            phase_value <= pi_start;
                            stream_on   <= 1'b0;
                            dram_off    <= 1'b0;
                            // the centring sweeps need the self-synchronising checkers back
                            check_aligned <= 1'b0;
                            for (int k = 0; k < 8; k++) line_code_of[k] <= 5'd16;
                            edge_code   <= 5'd16;
                            for (int s = 0; s < 16; s++) vref_code[s] <= 6'd32;
                            for (int k = 0; k < 8; k++) slip_of[k] <= '0;
                            stream_stop <= 1'b1;
                            waited      <= '0;
                            state       <= INIT;
                        end else if (start_vref) begin
                            step        <= 4'd6;
                            loop_mode   <= FROZEN;
                            stream_on   <= 1'b0;
                            dram_off    <= 1'b1;
                            waited      <= '0;
                            state       <= VREF_SETTLE;
                        end else begin
                            step         <= 4'd7;
                            loop_mode    <= FROZEN;
                            stream_on    <= 1'b0;
                            attempt      <= 1'b0;
                            gate_escape  <= 1'b0;
                            gate_home    <= code;
                            phase_load   <= 1'b1;
                            phase_value  <= code + 6'd16;
                            gate_bursts  <= '0;
                            return_state <= ALIGN_START;
                            state        <= GATE_ESCAPE;
                        end
                    end
                end

                // A reset during training leaves the DRAM streaming, so INIT sends a stop and waits out the read
                // latency before the read gate looks for a burst.
                INIT: begin
                    if (waited != 9'd511)
                        waited <= waited + 9'd1;
                    if (waited >= 9'd63 && !moving) begin
                        rx_reset <= 1'b1;
                        waited   <= '0;
                        state    <= INIT_RESET;
                    end
                end

                // Every centring sweep turns the PI once, and each turn slips the receive words by one period
                // against the DRAM. The receive dividers and the FIFO restart with the PI at its start code, so
                // the words' framing is the same at every training and retrainings do not add up.
                INIT_RESET: begin
                    waited <= waited + 9'd1;
                    if (waited == 9'd7)
                        rx_reset <= 1'b0;
                    if (waited == 9'd47) begin
                        step         <= 4'd2;
                        timer        <= '0;
                        attempt      <= 1'b0;
                        gate_escape  <= 1'b1;
                        gate_home    <= pi_start;
                        gate_bursts  <= '0;
                        return_state <= LOCK;
                        state        <= GATE_BURST;
                    end
                end

                // READ GATE
                // Four bursts in a row must show the whole burst (preamble, eight data UIs, postamble) at the
                // same sample, within eight bursts; the first data sample is the gate. If none does, the clock
                // may sit on the strobe's crossings, so the code moves a quarter period and the search runs
                // once more.
                GATE_BURST: begin
                    burst_issue    <= 1'b1;
                    gate_entry     <= '0;
                    burst_found    <= 1'b0;
                    burst_confirms <= 1'b0;
                    if (gate_bursts == '0)
                        gate_agree <= '0;
                    state          <= GATE_CAPTURE;
                end

                GATE_CAPTURE: begin
                    if (rd_valid) begin
                        gate_entry <= gate_entry + 5'd1;
                        if (hits_in_range != '0 && !burst_found) begin
                            burst_found <= 1'b1;
                            burst_first <= 8'(hit_base + 9'(hit_first));
                        end
                        if (candidate_here)
                            burst_confirms <= 1'b1;
                        if (gate_entry == 5'd15)
                            state <= GATE_TALLY;
                    end
                end

                GATE_TALLY: begin
                    gate_bursts <= gate_bursts + 3'd1;
                    if (gate_agree != '0 && burst_confirms) begin
                        gate_agree <= gate_agree + 3'd1;
                    end else if (burst_found) begin
                        gate_candidate <= burst_first;
                        gate_agree     <= 3'd1;
                    end else begin
                        gate_agree     <= '0;
                    end
                    state <= GATE_EVALUATE;
                end

                GATE_EVALUATE: begin
                    if (gate_agree == 3'd4) begin
                        gate        <= gate_candidate;
                        phase_load  <= 1'b1;
                        phase_value <= gate_home;
                        state       <= GATE_HOME;
                    end else if (gate_bursts != '0 && gate_bursts != 3'd7) begin
                        state       <= GATE_BURST;
                    end else if (gate_escape && !attempt) begin
                        attempt     <= 1'b1;
                        phase_load  <= 1'b1;
                        phase_value <= code + 6'd16;
                        gate_bursts <= '0;
                        state       <= GATE_ESCAPE;
                    end else begin
                        no_strobe    <= 1'b1;
                        timeout_step <= step;
                        state        <= FAILED;
                    end
                end

                GATE_ESCAPE: begin
                    if (!phase_load && !moving)
                        state <= GATE_BURST;
                end

                GATE_HOME: begin
                    if (!phase_load && !moving) begin
                        if (return_state == LOCK) begin
                            step           <= 4'd3;
                            timer          <= '0;
                            loop_mode      <= TRAIN;
                            lock_count     <= '0;
                            lock_updates   <= '0;
                        end
                        state <= return_state;
                    end
                end

                // STEP 3, STROBE LOCK
                // A burst leaves every cycle and the loop updates on 128 valid votes. Lock is a spread of at most
                // four codes over 16 updates, taken in blocks of 16 from a reference code.
                LOCK: begin
                    burst_issue <= 1'b1;
                    if (update) begin
                        lock_updates <= lock_updates + 16'd1;
                        lock_count   <= lock_count + 4'd1;
                        lock_low     <= lock_low_next;
                        lock_high    <= lock_high_next;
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
                    if (lock_high - lock_low <= 6'sd4) begin
                        locked      <= 1'b1;
                        lock_code   <= code;
                        loop_mode   <= FROZEN;
                        phase_load  <= 1'b1;
                        phase_value <= code + 6'd16;
                        step        <= 4'd4;
                        timer       <= '0;
                        state       <= CHECK_UP;
                    end else begin
                        state <= LOCK;
                    end
                end

                // STEP 4, STROBE CHECK
                // At a quarter period late the rising sampler must read 1 and the falling one 0; a quarter period
                // early the opposite. The read gate is found again at the late point, where the samples are clean.
                CHECK_UP: begin
                    if (!phase_load && !moving) begin
                        attempt      <= 1'b1;
                        gate_escape  <= 1'b0;
                        gate_home    <= code;
                        gate_bursts  <= '0;
                        return_state <= CHECK_COUNT;
                        index        <= '0;
                        entries      <= '0;
                        rise_ones    <= '0;
                        fall_ones    <= '0;
                        rise_total   <= '0;
                        fall_total   <= '0;
                        state        <= GATE_BURST;
                    end
                end

                CHECK_COUNT: begin
                    burst_issue <= 1'b1;
                    if (rd_valid) begin
                        if (entries < 5'd8) begin
                            entries <= entries + 5'd1;
                        end else begin
                            rise_ones  <= rise_ones + {2'd0, window_rise_ones};
                            fall_ones  <= fall_ones + {2'd0, window_fall_ones};
                            rise_total <= rise_total + {2'd0, window_rise};
                            fall_total <= fall_total + {2'd0, window_fall};
                        end
                    end
                    if (rise_total >= 7'd64 && fall_total >= 7'd64) begin
                        burst_issue <= 1'b0;
                        if (index == 6'd0) begin
                            up_rise     <= rise_ones;
                            up_fall     <= fall_ones;
                            index       <= 6'd1;
                            phase_load  <= 1'b1;
                            phase_value <= lock_code - 6'd16;
                            state       <= CHECK_DOWN;
                        end else begin
                            state <= CHECK_EVALUATE;
                        end
                    end
                end

                CHECK_DOWN: begin
                    if (!phase_load && !moving) begin
                        entries    <= '0;
                        rise_ones  <= '0;
                        fall_ones  <= '0;
                        rise_total <= '0;
                        fall_total <= '0;
                        state      <= CHECK_COUNT;
                    end
                end

                CHECK_EVALUATE: begin
                    if (up_rise >= 7'd56 && up_fall <= 7'd8 && rise_ones <= 7'd8 && fall_ones >= 7'd56) begin
                        phase_load  <= 1'b1;
                        phase_value <= lock_code;
                        state       <= CHECK_RETURN;
                    end else if (!retried && up_rise <= 7'd8 && up_fall >= 7'd56 && rise_ones >= 7'd56 && fall_ones <= 7'd8) begin
                        // half a period off: relock from the other side
                        retried        <= 1'b1;
                        locked         <= 1'b0;
                        phase_load     <= 1'b1;
                        phase_value    <= lock_code + 6'd32;
                        return_state   <= LOCK;
                        gate_home      <= lock_code + 6'd32;
                        state          <= GATE_HOME;
                    end else begin
                        no_strobe    <= 1'b1;
                        locked       <= 1'b0;
                        timeout_step <= step;
                        state        <= FAILED;
                    end
                end

                CHECK_RETURN: begin
                    if (!phase_load && !moving) begin
                        step       <= 4'd5;
                        timer      <= '0;
                        limit      <= CENTRE_LIMIT;
                        stream_on  <= 1'b1;
                        line_index <= '0;
                        waited     <= '0;
                        dwell      <= '0;
                        sweep_reference <= 1'b1;
                        state      <= CENTRE_LINE;
                    end
                end

                // STEP 5, TIMING CENTRING
                // Five whole-period sweeps with every line, the edge line included, at 0, 8, 16, 24 and 31.
                // The DQ references sit 115 mV above mid scale during the sweeps. The read eye is nearly a
                // whole UI wide, so at mid scale an eye edge can fall between two PI codes and show no error;
                // the offset moves rising and falling crossings apart by some 50 ps, about the same either way.
                CENTRE_LINE: begin
                    for (int k = 0; k < 8; k++) line_code_of[k] <= line_code;
                    edge_code <= line_code;
                    waited    <= waited + 9'd1;
                    if (dwell < DWELL_BITS'(DAC_DWELL))
                        dwell <= dwell + 1'b1;
                    if (waited >= 9'd31 && dwell >= DWELL_BITS'(DAC_DWELL)) begin
                        sweep_start  <= lock_code;
                        sweep_count  <= 6'd63;
                        fold         <= 1'b1;
                        index        <= '0;
                        return_state <= CENTRE_STORE;
                        state        <= SWEEP_LOAD;
                    end
                end

                CENTRE_STORE: begin
                    for (int k = 0; k < 9; k++)
                        unwrapped[k][line_index] <= unwrapped_next[k];
                    if (line_index == 3'd2) begin
                        edge_at_16 <= edge_crossing;
                        for (int k = 0; k < 8; k++) begin
                            centre_at_16[k]        <= scan_centre[k][5:0];
                            window_width[6*k +: 6] <= (best_length[k] >= 7'd32) ? 6'd0 : best_length[k][5:0];
                        end
                    end
                    waited <= '0;
                    if (line_index == 3'd4) begin
                        inl_gain <= '0;
                        state    <= CENTRE_INL;
                    end else begin
                        line_index <= line_index + 3'd1;
                        state      <= CENTRE_LINE;
                    end
                end

                CENTRE_INL: begin
                    if (inl_denominator > 0) begin
                        inl_start <= 1'b1;
                        state     <= CENTRE_INL_WAIT;
                    end else begin
                        state     <= CENTRE_FIT;
                    end
                end

                CENTRE_INL_WAIT: begin
                    if (!inl_start && !inl_busy) begin
                        inl_gain <= (inl_numerator < 0) ? -24'(inl_quotient) : 24'(inl_quotient);
                        state    <= CENTRE_FIT;
                    end
                end

                CENTRE_FIT: begin
                    for (int k = 0; k < 8; k++) begin
                        dq_slope[k]         <= 12'(-fit_slope[k]);
                        dq_step[16*k +: 16] <= 16'(-fit_slope[k]);
                    end
                    edge_slope <= 12'(-fit_slope[8]);
                    edge_step  <= 16'(-fit_slope[8]);
                    pi_shift    <= 7'((byte_shift + 8'sd1) >>> 1);
                    edge_offset <= 7'((8'(signed'(edge_at_16)) + 8'sd1) >>> 1);
                    if (fit_bad) begin
                        deskew_fail  <= 1'b1;
                        timeout_step <= step;
                        state        <= FAILED;
                    end else begin
                        state <= CENTRE_EDGE;
                    end
                end

                // edge line takes the byte-wide shift the other way: 16 - round(shift * 256 / slope)
                CENTRE_EDGE: begin
                    divide_start    <= 1'b1;
                    divide_dividend <= magnitude(21'(pi_shift) * 21'sd256) + 20'(edge_slope >> 1);
                    divide_divisor  <= edge_slope;
                    divide_negative <= pi_shift < 0;
                    state           <= CENTRE_EDGE_WAIT;
                end

                CENTRE_EDGE_WAIT: begin
                    if (!divide_start && !divide_busy) begin
                        if (edge_target < 0) begin
                            edge_code      <= 5'd0;
                            pi_final_shift <= 7'((16 * 32'(edge_slope) + 128) >>> 8);
                        end else if (edge_target > 31) begin
                            edge_code      <= 5'd31;
                            pi_final_shift <= 7'((-15 * 32'(signed'({1'b0, edge_slope})) - 128) >>> 8);
                        end else begin
                            edge_code      <= 5'(edge_target);
                            pi_final_shift <= pi_shift;
                        end
                        divide_index <= '0;
                        state        <= CENTRE_BITS;
                    end
                end

                // each line: 16 + round((shift + offset - 2 * pi move) * 128 / slope)
                CENTRE_BITS: begin
                    divide_start    <= 1'b1;
                    divide_dividend <= magnitude(line_numerator) + 20'(dq_slope[divide_index[2:0]] >> 1);
                    divide_divisor  <= dq_slope[divide_index[2:0]];
                    divide_negative <= line_numerator < 0;
                    state           <= CENTRE_BITS_WAIT;
                end

                CENTRE_BITS_WAIT: begin
                    if (!divide_start && !divide_busy) begin
                        if (line_target < 0) begin
                            line_code_of[divide_index[2:0]] <= 5'd0;
                        end else if (line_target > 31) begin
                            line_code_of[divide_index[2:0]] <= 5'd31;
                        end else begin
                            line_code_of[divide_index[2:0]] <= 5'(line_target);
                        end
                        if (divide_index == 4'd7) begin
                            // regate a quarter period late, where the strobe samples are clean
                            sweep_reference <= 1'b0;
                            stream_on    <= 1'b0;
                            phase_load   <= 1'b1;
                            phase_value  <= lock_code + 6'(edge_offset) + 6'd16;
                            waited       <= '0;
                            state        <= CENTRE_REGATE;
                        end else begin
                            divide_index <= divide_index + 4'd1;
                            state        <= CENTRE_BITS;
                        end
                    end
                end

                CENTRE_REGATE: begin
                    if (!phase_load && !moving) begin
                        waited <= waited + 9'd1;
                        if (waited == 9'd31) begin
                            attempt      <= 1'b1;
                            gate_escape  <= 1'b0;
                            gate_home    <= lock_code + 6'(edge_offset) + 6'(pi_final_shift);
                            gate_bursts  <= '0;
                            return_state <= CENTRE_MOVE;
                            state        <= GATE_BURST;
                        end
                    end
                end

                CENTRE_MOVE: begin
                    step       <= 4'd6;
                    timer      <= '0;
                    limit      <= STEP_LIMIT;
                    dram_off   <= 1'b1;
                    waited     <= '0;
                    state      <= VREF_SETTLE;
                end

                // SWEEP
                // Points sweep_start .. sweep_start + sweep_count, each after a settling time, self-synchronising
                // checkers on every line and the rising DQS sampler's majority for the edge map.
                SWEEP_LOAD: begin
                    phase_load  <= 1'b1;
                    phase_value <= sweep_start + index;
                    sweep_fail  <= '0;
                    edge_ones   <= '0;
                    low_ones    <= '0;
                    entries     <= '0;
                    state       <= SWEEP_WAIT;
                end

                SWEEP_WAIT: begin
                    if (!phase_load && !moving && rd_valid) begin
                        entries <= entries + 5'd1;
                        if (entries == SETTLE - 5'd1) begin
                            entries <= '0;
                            state   <= SWEEP_MEASURE;
                        end
                    end
                end

                SWEEP_MEASURE: begin
                    if (rd_valid) begin
                        sweep_fail <= sweep_fail | check_error;
                        edge_ones  <= edge_ones + {3'd0, rise_ones_now};
                        low_ones   <= low_ones + {3'd0, fall_ones_now};
                        entries    <= entries + 5'd1;
                        if (entries == MEASURE - 5'd1)
                            state <= SWEEP_RECORD;
                    end
                end

                SWEEP_RECORD: begin
                    for (int k = 0; k < 8; k++) pass_map[k][index] <= !sweep_fail[k];
                    edge_map[index] <= edge_ones > 7'd32;
                    fall_map[index] <= low_ones < 7'd32;
                    if (index == sweep_count) begin
                        scan_position <= '0;
                        for (int k = 0; k < 10; k++) begin
                            run_length[k]  <= '0;
                            best_length[k] <= '0;
                            best_end[k]    <= '0;
                        end
                        state <= SCAN;
                    end else begin
                        index <= index + 6'd1;
                        state <= SWEEP_LOAD;
                    end
                end

                SCAN: begin
                    for (int k = 0; k < 10; k++) begin
                        run_length[k] <= run_next[k];
                        if (run_next[k] > best_length[k]) begin
                            best_length[k] <= run_next[k];
                            best_end[k]    <= scan_position;
                        end
                    end
                    scan_position <= scan_position + 7'd1;
                    if (scan_position == 7'd127)
                        state <= return_state;
                end

                // STEP 6, VREF SEARCH
                // DRAM off and termination on put the pad at the termination midpoint. Each sampler's trip code is
                // found by a binary search on 64 samples a step, then the code or the one above is kept, whichever
                // reads nearer half ones over 1024 samples. The noise is small against a step, so near the middle
                // of a step only a long count sees the rare flips that tell the two codes apart.
                VREF_SETTLE: begin
                    waited <= waited + 9'd1;
                    if (waited == 9'd31) begin
                        vref_bit   <= 3'd5;
                        vref_phase <= 2'd0;
                        for (int s = 0; s < 16; s++) vref_code[s] <= 6'd0;
                        state <= VREF_TRIAL;
                    end
                end

                VREF_TRIAL: begin
                    dwell        <= '0;
                    vref_entries <= '0;
                    if (vref_phase != 2'd2)
                        for (int s = 0; s < 16; s++) vref_count[s] <= '0;
                    state <= VREF_COUNT;
                end

                VREF_COUNT: begin
                    if (dwell < DWELL_BITS'(DAC_DWELL)) begin
                        dwell <= dwell + 1'b1;
                    end else if (rd_valid) begin
                        for (int s = 0; s < 16; s++)
                            vref_count[s] <= vref_count[s] + {8'd0, sampler_ones[s]};
                        vref_entries <= vref_entries + 7'd1;
                        if (vref_entries == ((vref_phase == 2'd0) ? 7'd7 : 7'd127))
                            state <= VREF_DECIDE;
                    end
                end

                VREF_DECIDE: begin
                    state <= VREF_TRIAL;
                    case (vref_phase)
                        2'd0: begin
                            for (int s = 0; s < 16; s++)
                                if (vref_count[s] > 12'd32)
                                    vref_code[s] <= vref_trial[s];
                            if (vref_bit == 3'd0)
                                vref_phase <= 2'd1;
                            else
                                vref_bit <= vref_bit - 3'd1;
                        end
                        2'd1: begin
                            for (int s = 0; s < 16; s++)
                                vref_low[s] <= vref_count[s] <= 12'd512;
                            vref_phase <= 2'd2;
                        end
                        default: begin
                            for (int s = 0; s < 16; s++) begin
                                if (vref_outside[s])
                                    vref_fail[s] <= 1'b1;
                                vref_code[s] <= vref_chosen[s];
                            end
                            dram_off   <= 1'b0;
                            vref_phase <= 2'd0;
                            // A stream stopped for the search restarts from its seed, so the checkers are
                            // aligned to it again.
                            if (partial && kept_stream) begin
                                step  <= 4'd7;
                                timer <= '0;
                                state <= ALIGN_START;
                            end else if (partial) begin
                                state <= TRACK_RUN;
                            end else begin
                                step  <= 4'd7;
                                timer <= '0;
                                state <= ALIGN_START;
                            end
                        end
                    endcase
                end

                // STEP 7, WORD ALIGNMENT
                // The reference starts at the sender's first data UI, advanced so that the nominal slip is 8:
                // compared from entry gate/16 + 3 of the stream, it is 40 - gate%16 bits into the sequence.
                ALIGN_START: begin
                    reference_load    <= 1'b1;
                    reference_running <= 1'b0;
                    preload_left      <= 6'd40 - {2'd0, gate[3:0]};
                    stream_on         <= 1'b0;
                    state             <= ALIGN_PRELOAD;
                end

                ALIGN_PRELOAD: begin
                    if (preload_left != '0) begin
                        reference_step <= 1'b1;
                        preload_left   <= preload_left - 6'd1;
                    end else if (!reference_step) begin
                        stream_on     <= 1'b1;
                        stream_marked <= 1'b0;
                        stream_entry  <= '0;
                        align_round   <= '0;
                        align_line    <= '0;
                        align_found   <= '0;
                        check_aligned <= 1'b0;
                        state         <= ALIGN_RUN;
                    end
                end

                ALIGN_RUN: begin
                    if (rd_valid) begin
                        if (!stream_marked) begin
                            stream_marked <= 1'b1;
                            stream_entry  <= 5'd1;
                        end else if (stream_entry != 5'd31) begin
                            stream_entry <= stream_entry + 5'd1;
                        end
                    end
                    if (align_found == 8'hff) begin
                        check_load    <= 1'b1;
                        check_clear   <= 1'b1;
                        check_aligned <= 1'b1;
                        if (partial) begin
                            state <= TRACK_RUN;
                        end else begin
                            step           <= 4'd8;
                            timer          <= '0;
                            corrected      <= 1'b0;
                            settle_updates <= '0;
                            loop_mode      <= TRACK;
                            sweep_count    <= 6'd40;
                            index          <= '0;
                            return_state   <= RANGE_CHECK;
                            state          <= RANGE_SETTLE;
                        end
                    end else if (rd_valid && compare_now) begin
                        reference_running <= 1'b1;
                        align_round       <= align_round + 2'd1;
                        if (align_round == 2'd0) begin
                            align_candidate <= lowest_slip(align_hits);
                            align_holds     <= align_hits != '0;
                        end else begin
                            align_holds     <= align_holds && align_hits[align_candidate];
                        end
                        if (align_round == 2'd3) begin
                            if (align_holds && align_hits[align_candidate]) begin
                                slip_of[align_line]     <= align_candidate;
                                align_found[align_line] <= 1'b1;
                            end
                            align_line    <= align_next;
                            previous_line <= rd_dq[16*align_next +: 16];
                        end
                    end
                end

                // STEP 8, RANGE CHECK
                // A sweep of 20 codes either side of the final code measures each line's centre error with the
                // checkers against the sender's sequence, so the eye's edges show wherever they fall: past an
                // edge a sampler reads its neighbour's UI. The first sweep's errors move the lines once more,
                // because the PI's own nonlinearity and the raised references of step 5 enter the offsets it
                // measured. The second sweep's error, with the slip, gives each line's whole skew. A byte out of
                // range keeps sweeping until the step times out.
                // The loop tracks for 32 updates first: the lines are centred on where track mode will hold
                // the clocks, which lies between two codes.
                RANGE_SETTLE: begin
                    if (update)
                        settle_updates <= settle_updates + 6'd1;
                    if (settle_updates == 6'd32) begin
                        loop_mode    <= FROZEN;
                        final_code   <= code;
                        track_offset <= 9'(signed'(phase - {code, 8'd0}));
                        sweep_start  <= code - 6'd20;
                        state        <= RANGE_SWEEP;
                    end
                end

                RANGE_SWEEP: begin
                    check_aligned <= 1'b1;
                    fold          <= 1'b0;
                    for (int k = 0; k < 8; k++) pass_map[k] <= '0;
                    edge_map      <= '0;
                    fall_map      <= '0;
                    state         <= SWEEP_LOAD;
                end

                RANGE_CHECK: begin
                    for (int k = 0; k < 8; k++) begin
                        centre_error[8*k +: 8] <= 8'(scan_centre[k]) - 8'd40;
                        window_width[6*k +: 6] <= (best_length[k] == 7'd0) ? 6'd0 : best_length[k][5:0];
                    end
                    phase_load  <= 1'b1;
                    phase_value <= final_code;
                    state       <= RANGE_RETURN;
                end

                RANGE_FIX: begin
                    divide_start    <= 1'b1;
                    divide_dividend <= magnitude(fix_numerator) + 20'(dq_slope[divide_index[2:0]] >> 1);
                    divide_divisor  <= dq_slope[divide_index[2:0]];
                    divide_negative <= fix_numerator < 0;
                    state           <= RANGE_FIX_WAIT;
                end

                RANGE_FIX_WAIT: begin
                    if (!divide_start && !divide_busy) begin
                        if (fixed_target < 0)
                            line_code_of[divide_index[2:0]] <= 5'd0;
                        else if (fixed_target > 31)
                            line_code_of[divide_index[2:0]] <= 5'd31;
                        else
                            line_code_of[divide_index[2:0]] <= 5'(fixed_target);
                        if (divide_index == 4'd7) begin
                            corrected   <= 1'b1;
                            sweep_start <= final_code - 6'd20;
                            index       <= '0;
                            state       <= RANGE_SWEEP;
                        end else begin
                            divide_index <= divide_index + 4'd1;
                            state        <= RANGE_FIX;
                        end
                    end
                end

                RANGE_RETURN: begin
                    if (!phase_load && !moving && rd_valid && !corrected) begin
                        divide_index <= '0;
                        state        <= RANGE_FIX;
                    end else if (!phase_load && !moving && rd_valid) begin
                        if (range_bad == '0) begin
                            check_load    <= 1'b1;
                            check_clear   <= 1'b1;
                            check_aligned <= 1'b1;
                            loop_mode     <= TRACK;
                            state         <= TRACK_RUN;
                        end else begin
                            range_fail  <= range_bad;
                            sweep_start <= final_code - 6'd20;
                            index       <= '0;
                            state       <= RANGE_SWEEP;
                        end
                    end
                end

                // STEP 9, TRACK
                TRACK_RUN: begin
                    if (!partial) begin
                        step      <= 4'd9;
                        loop_mode <= TRACK;
                    end else begin
                        // a step asked for alone leaves the loop as it found it, and a read stream that
                        // was running runs again
                        loop_mode <= kept_mode;
                        if (kept_stream)
                            stream_on <= 1'b1;
                    end
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    state <= IDLE;
                end

                FAILED: begin
                    rx_reset    <= 1'b0;
                    busy        <= 1'b0;
                    done        <= 1'b1;
                    stream_on   <= 1'b0;
                    dram_off    <= 1'b0;
                    for (int k = 0; k < 8; k++) begin
                        line_code_of[k] <= kept_line[k];
                        slip_of[k]      <= kept_slip[k];
                    end
                    for (int s = 0; s < 16; s++) vref_code[s] <= kept_vref[s];
                    edge_code       <= kept_edge;
                    gate            <= kept_gate;
                    sweep_reference <= 1'b0;
                    vref_phase      <= 2'd0;
                    phase_load      <= 1'b1;
                    phase_value     <= kept_code;
                    loop_mode       <= kept_mode;
                    state           <= IDLE;
                end

                default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
