// Centring arithmetic: sweep windows, centre unwrap, byte line gain, midrange codes and the range check.
module train_datapath (
    input  logic         clk,
    input  logic         rst_n,

    // line codes
    input  logic         lines_reset,    // every line to 16
    input  logic         lines_copy,     // lines from the committed set
    input  logic         lines_sweep,    // every line, the edge line included, to sweep_code
    input  logic [4:0]   sweep_code,
    input  logic [39:0]  dq_deskew_c,
    input  logic [4:0]   edge_deskew_c,

    // sweeps
    input  logic         flags_clear,
    input  logic         sweep_start,    // clears the windows
    input  logic         sweep_first,
    input  logic         sweep_down,
    input  logic [5:0]   sweep_base,     // PI code of the sweep's first point
    input  logic         measure,        // this entry belongs to the point
    input  logic         point_done,
    input  logic [6:0]   point_index,
    input  logic         sweep_end,
    input  logic [7:0]   word_pass,
    input  logic [15:0]  rd_dqs,
    input  logic         rd_valid,

    // results
    input  logic         codes_start,    // after the fourth sweep
    input  logic         range_start,    // after word alignment
    input  logic [39:0]  slips,
    output logic         busy,
    output logic [39:0]  dq_deskew_s,
    output logic [4:0]   edge_deskew_s,
    output logic [5:0]   pi_target,
    output logic         deskew_bad,
    output logic         range_bad,
    output logic [7:0]   range_fail,
    output logic [15:0]  dq_gain,        // PI codes per line code, 8 fractional bits
    output logic [15:0]  edge_gain,
    input  logic [2:0]   figure_lane,
    output logic [7:0]   lane_centre,
    output logic [5:0]   lane_width
);

    // CONSTANTS
    localparam int         WIDE  = 15;
    localparam int         SLOTS = 10;   // eight data lines, then the rising and the falling strobe sampler
    localparam logic [3:0] RISE  = 4'd8;
    localparam logic [3:0] FALL  = 4'd9;

    typedef logic signed [WIDE-1:0] wide_t;

    // SLOT RING
    // Every slot passes the head once in ten cycles, always, so the ring's flops need no enable. An operation
    // on the slots takes one whole turn of the ring from slot 0. A sweep walks 95 points, so that every window
    // under 32 codes is seen whole wherever it starts. Centres and crossings are kept in half PI codes. After
    // the fourth sweep a data slot's total becomes its centre at line code 0 in eighths of a code, folded to
    // within 16 codes of bit 0's and taken from it, while the strobe slots keep the four sweeps' crossings.
    // After a sweep the finish field holds the slot's intermediate values.
    typedef struct packed {
        logic [5:0]        run;
        logic [5:0]        length;       // best run
        logic [6:0]        finish;       // walk index of the best run's last point
        logic signed [7:0] u;            // centre unwrapped against the sweeps before
        logic signed [9:0] total;        // sum of u over the sweeps
    } slot_t;

    slot_t      ring [0:SLOTS-1];
    slot_t      head, head_next;
    slot_t      after_head, before_head; // the slots just behind and just past the head
    logic [3:0] slot;                    // the slot at the head

    assign head        = ring[0];
    assign after_head  = ring[1];
    assign before_head = ring[SLOTS-1];

    // POINT PASS BITS
    logic [7:0] failed;
    logic [3:0] rise_ones, fall_ones;    // one sample of each strobe sampler an entry
    logic [9:0] pass;
    logic [6:0] position;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            failed    <= '0;
            rise_ones <= '0;
            fall_ones <= '0;
            pass      <= '0;
            position  <= '0;
        end else if (point_done) begin
            pass      <= {fall_ones < 4'd4, rise_ones >= 4'd4, ~failed};
            position  <= point_index;
            failed    <= '0;
            rise_ones <= '0;
            fall_ones <= '0;
        end else if (measure && rd_valid) begin
            failed    <= failed | ~word_pass;
            rise_ones <= rise_ones + {3'd0, rd_dqs[0]};
            fall_ones <= fall_ones + {3'd0, rd_dqs[1]};
        end
    end

    // OPERATIONS
    typedef enum logic [3:0] {
        R_CLEAR, R_SAMPLE, R_PLACE, R_VALUE, R_GAP, R_MIDDLE, R_MOVE, R_UNWRAP, R_TOTAL, R_SUM,
        R_FORM, R_FOLD, R_HIGH, R_LOW, R_FLAG_HIGH, R_FLAG_LOW
    } ring_t;

    typedef enum logic [5:0] {
        IDLE, RING, RING_NEXT,
        GAIN_DIVIDE, GAIN_STORE, FIT_SHIFT, FIT_TWICE, FIT_ONCE,
        M_SUM, M_GAIN, M_FRACTION, M_WAIT, M_EDGE, M_ORIGIN, M_CENTRE, M_FOLD, E_STORE, E_MULTIPLY, E_SHIFT,
        E_REMAINDER, T_WAIT, T_MULTIPLY, T_DIVIDE, T_STORE, E_TARGET, E_BASE, E_UNFOLD, CODE_WAIT, CODE_STORE,
        SPREAD, SPREAD_REMAINDER, SPREAD_GAIN, SPREAD_DECIDE
    } step_t;

    step_t      step;
    ring_t      operation;
    logic       ranging;                 // the extremes are those of the range check
    logic       turning;                 // an operation is on its turn of the ring
    logic       walk_pending;
    logic       first_sweep;
    logic [1:0] sweep_index;
    logic       down;
    logic [5:0] base;
    logic [2:0] index;                   // line or multiplier bit in hand

    // GLOBAL VALUES
    // Units: sums in half codes, the folded centres, extremes and the byte's values in eighths of a code.
    logic signed [10:0] dq_sum;          // shift of the centres, first sweep less the last, all lines
    logic [9:0]         gain;            // codes per line code, 8 fractional bits
    logic [8:0]         fit;             // 61 gains in eighths: the four sweeps' line codes, 0 + 10 + 20 + 31
    logic [8:0]         origin;          // bit 0's centre at line code 0, modulo 64 codes
    logic signed [10:0] high, low;
    logic [4:0]         edge_code;
    logic               held;            // the edge code would pass 0 or 31
    logic signed [10:0] target;          // edge move wanted, then the track point, then the lines' base
    logic signed [2:0]  fold;            // UIs taken off the edge move
    logic [9:0]         remainder;       // what the held edge line leaves, magnitude
    wide_t              accumulator;

    // DIVIDER
    // Restoring division of twice the numerator, rounded at the end: round(n / d) = (floor(2n / d) + 1) / 2.
    typedef enum logic [1:0] {BY_31, BY_GAIN, BY_10, BY_11} divisor_t;

    divisor_t    divide_by;
    logic [9:0]  divisor;
    logic [15:0] quotient_bits;
    logic [10:0] remains;
    logic [4:0]  divide_count;
    logic        dividing;
    logic [10:0] trial;
    logic [10:0] quotient;
    logic [4:0]  code_value;             // the quotient as a line code, held at 31

    assign dividing   = divide_count != '0;
    assign divisor    = (divide_by == BY_31) ? 10'd31 : (divide_by == BY_GAIN) ? gain
                      : (divide_by == BY_10) ? 10'd10 : 10'd11;
    assign trial      = {remains[9:0], quotient_bits[15]} - {1'b0, divisor};
    assign quotient   = 11'((17'(quotient_bits) + 17'd1) >> 1);
    assign code_value = (quotient > 11'd31) ? 5'd31 : quotient[4:0];

    // SLOT VALUES AT THE HEAD
    logic              is_line, is_edge;
    logic signed [6:0] moved;            // the unwrap step kept in finish
    logic [4:0]        slip_here;
    logic signed [2:0] slip_gap;         // slip positions from bit 0's, held to three either way
    logic signed [10:0] skew;            // folded centre unwrapped by the slips

    assign is_line   = slot < 4'd8;
    assign is_edge   = slot == RISE;
    assign moved     = is_edge ? signed'(head.finish) : 7'(signed'(head.finish[5:0]));
    assign slip_here = slips[5*slot[2:0] +: 5];

    always_comb begin
        logic signed [5:0] gap;
        gap = signed'({1'b0, slip_here}) - signed'({1'b0, slips[4:0]});
        slip_gap = (gap > 6'sd3) ? 3'sd3 : (gap < -6'sd3) ? -3'sd3 : 3'(gap);
        skew     = 11'(head.total) + 11'(signed'({slip_gap, 8'd0}));
    end

    // EDGE CROSSINGS
    // The strobe crossing of each sweep is kept for the track point: the first and the last in the edge slot's
    // total and u, the second and third in the falling slot's u and total. The track point is read off them
    // between the two sweeps whose line codes bracket the edge code, because a straight line through all
    // four would carry the PI's nonlinearity, about a code at fast, into every DQ line.
    logic [3:0]        span;             // edge code from the bracket's first line code
    logic signed [7:0] near, far;        // crossings at the bracket's ends, half codes

    always_comb begin
        if (edge_code <= 5'd10) begin
            span = edge_code[3:0];
            near = 8'(before_head.total);
            far  = head.u;
        end else if (edge_code <= 5'd20) begin
            span = 4'(edge_code - 5'd10);
            near = head.u;
            far  = 8'(head.total);
        end else begin
            span = 4'(edge_code - 5'd20);
            near = 8'(head.total);
            far  = before_head.u;
        end
    end

    // SHARED ADDER
    wide_t a, b;

    logic  subtract;
    wide_t sum;

    assign sum = a + (subtract ? ~b : b) + wide_t'(subtract);

    always_comb begin
        a        = '0;
        b        = '0;
        subtract = 1'b0;
        if (turning) begin
            case (operation)
                // best run's last point as a PI code
                R_PLACE: begin a = wide_t'(base); b = wide_t'(head.finish); subtract = down; end
                // a line's window centre, or the half code before a strobe sampler's first passing point
                R_VALUE: begin
                    a        = wide_t'({head.finish[5:0], 1'b0}) + (down ? -wide_t'(1) : wide_t'(1));
                    b        = is_line ? wide_t'(head.length) : down ? '0 : wide_t'({head.length, 1'b0});
                    subtract = !(is_line && down);
                end
                // the falling sampler's crossing from the rising one's, then their middle
                R_GAP:    begin a = wide_t'(head.finish); b = wide_t'(before_head.finish); subtract = 1'b1; end
                R_MIDDLE: begin a = wide_t'(head.finish); b = wide_t'(signed'(after_head.finish) >>> 1); end
                // a line unwraps within one UI, the strobe within one period
                R_MOVE:   begin a = wide_t'(head.finish); b = wide_t'(head.u); subtract = 1'b1; end
                R_UNWRAP: begin a = wide_t'(head.u); b = wide_t'(moved); end
                R_TOTAL:  begin a = wide_t'(head.total); b = wide_t'(head.u); end
                R_SUM:    begin a = wide_t'(dq_sum); b = wide_t'(moved); subtract = 1'b1; end
                R_FORM:   begin a = wide_t'(head.total); b = wide_t'(fit); end
                R_FOLD:   begin a = wide_t'(head.total); b = wide_t'(origin); subtract = 1'b1; end
                R_HIGH, R_FLAG_HIGH: begin
                    a = ranging ? wide_t'(skew) : wide_t'(head.total);
                    b = wide_t'(high);
                    subtract = 1'b1;
                end
                R_LOW, R_FLAG_LOW: begin
                    a = ranging ? wide_t'(skew) : wide_t'(head.total);
                    b = wide_t'(low);
                    subtract = 1'b1;
                end
                default: ;
            endcase
        end else begin
            case (step)
                // fit = round(61 gain / 128): 64 gain - 2 gain - gain
                FIT_SHIFT:   begin a = wide_t'(gain) <<< 6; b = wide_t'(gain) <<< 1; subtract = 1'b1; end
                FIT_TWICE:   begin a = accumulator; b = wide_t'(gain); subtract = 1'b1; end
                FIT_ONCE:    begin a = accumulator; b = wide_t'(64); end
                // edge move wanted: 15.5 gain - (high + low) / 2 + edge crossing, the edge slot just past the
                // head when it is added
                M_SUM:       begin a = wide_t'(high); b = wide_t'(low); end
                M_GAIN:      begin a = wide_t'(gain >> 1); b = accumulator >>> 1; subtract = 1'b1; end
                M_FRACTION:  begin a = accumulator; b = wide_t'(gain >> 6); subtract = 1'b1; end
                M_EDGE:      begin a = accumulator; b = wide_t'(before_head.total) <<< 2; end
                M_ORIGIN:    begin a = accumulator; b = wide_t'(origin); subtract = 1'b1; end
                // The DQ windows repeat every UI, so the move is taken within 16 codes of the edge line's
                // middle: ((move - 16 gain) modulo one UI) + 16 gain.
                M_CENTRE:    begin a = accumulator; b = wide_t'(gain >> 1); subtract = 1'b1; end
                M_FOLD:      begin a = wide_t'(signed'(accumulator[7:0])); b = wide_t'(gain >> 1); end
                // gain times the edge code, most significant bit first, for the held edge line's remainder
                E_MULTIPLY:  begin a = accumulator <<< 1; b = edge_code[3'd4 - index] ? wide_t'(gain) : '0; end
                E_SHIFT:     begin a = accumulator; b = wide_t'(16); end
                E_REMAINDER: begin a = wide_t'(target); b = accumulator >>> 5; subtract = 1'b1; end
                // track point = near - (near - far) span / bracket, in eighths
                T_WAIT:      begin a = wide_t'(near); b = wide_t'(far); subtract = 1'b1; end
                T_MULTIPLY:  begin a = accumulator <<< 1; b = span[2'd3 - index[1:0]] ? wide_t'(low) : '0; end
                T_STORE:     begin a = wide_t'(high); b = wide_t'(quotient); subtract = !accumulator[WIDE-1]; end
                E_TARGET:    begin a = wide_t'(target); b = wide_t'(4); end
                // the lines' base: origin less the track point
                E_BASE:      begin a = wide_t'(origin); b = wide_t'(target); subtract = 1'b1; end
                // the UIs by which the move was folded go back into the lines' base
                E_UNFOLD:    begin a = wide_t'(target); b = wide_t'(fold) <<< 8; end
                // line code = round((centre + base) 32 / gain)
                CODE_WAIT:   begin a = wide_t'(head.total); b = wide_t'(target); end
                // spread + remainder - 31 gain
                SPREAD:      begin a = wide_t'(high); b = wide_t'(low); subtract = 1'b1; end
                SPREAD_REMAINDER: begin a = accumulator; b = wide_t'(remainder); end
                SPREAD_GAIN: begin a = accumulator - wide_t'(gain); b = wide_t'(gain >> 5); end
                default: ;
            endcase
        end
    end

    // HEAD UPDATE
    logic       pass_here;
    logic [5:0] run_next;

    assign pass_here = pass[slot];
    assign run_next  = (head.run == 6'd63) ? head.run : head.run + 6'd1;

    always_comb begin
        head_next = head;
        if (turning) begin
            case (operation)
                R_CLEAR: begin
                    head_next.run    = '0;
                    head_next.length = '0;
                    head_next.finish = '0;
                end
                R_SAMPLE: begin
                    head_next.run = pass_here ? run_next : '0;
                    if (pass_here && run_next > head.length) begin
                        head_next.length = run_next;
                        head_next.finish = position;
                    end
                end
                R_PLACE:  head_next.finish = {1'b0, sum[5:0]};
                R_VALUE:  head_next.finish = sum[6:0];
                R_GAP:    if (slot == FALL) head_next.finish = sum[6:0];
                R_MIDDLE: if (is_edge) head_next.finish = sum[6:0];
                R_MOVE: begin
                    if (slot < FALL) begin
                        head_next.finish = sum[6:0];
                        if (first_sweep) begin
                            head_next.u     = signed'({1'b0, head.finish});
                            head_next.total = 10'(head.finish);
                        end
                    end
                end
                R_UNWRAP: if (slot < FALL && !first_sweep) head_next.u = sum[7:0];
                R_TOTAL: begin
                    if (is_line && !first_sweep) head_next.total = sum[9:0];
                    if (slot == FALL && sweep_index == 2'd1) head_next.u = before_head.u;
                    if (slot == FALL && sweep_index == 2'd2) head_next.total = 10'(before_head.u);
                end
                R_FORM:   if (is_line) head_next.total = sum[9:0];
                R_FOLD:   if (is_line) head_next.total = 10'(signed'(sum[7:0]));
                default: ;
            endcase
        end
    end

    // RING AND FIGURES
    // The figure lane's values are taken as its slot passes the head, so they follow an index change within
    // one turn of the ring.
    logic [14:0] figure;

    logic [8:0] figure_centre;

    assign figure_centre = {figure[14:6]} + origin;
    assign lane_centre   = {1'b0, figure_centre[8:2]};
    assign lane_width    = figure[5:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < SLOTS; i++) ring[i] <= '0;
            slot   <= '0;
            figure <= '0;
        end else begin
            for (int i = 0; i < SLOTS - 1; i++) ring[i] <= ring[i + 1];
            ring[SLOTS-1] <= head_next;
            slot          <= (slot == 4'(SLOTS - 1)) ? '0 : slot + 4'd1;
            if (slot == {1'b0, figure_lane})
                figure <= {head.total[8:0], head.length};
        end
    end

    // SEQUENCE
    task automatic divide(input logic [14:0] value, input divisor_t by);
        quotient_bits <= {value, 1'b0};
        remains       <= '0;
        divide_count  <= 5'd16;
        divide_by     <= by;
    endtask

    assign busy         = step != IDLE;
    assign dq_gain      = {6'd0, gain};
    assign edge_gain    = {6'd0, gain};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step          <= IDLE;
            operation     <= R_CLEAR;
            ranging       <= 1'b0;
            turning       <= 1'b0;
            walk_pending  <= 1'b0;
            first_sweep   <= 1'b0;
            sweep_index   <= '0;
            down          <= 1'b0;
            base          <= '0;
            index         <= '0;
            dq_sum        <= '0;
            gain          <= '0;
            fit           <= '0;
            origin        <= '0;
            high          <= '0;
            low           <= '0;
            edge_code     <= 5'd16;
            held          <= 1'b0;
            target        <= '0;
            remainder     <= '0;
            fold          <= '0;
            accumulator   <= '0;
            pi_target     <= '0;
            deskew_bad    <= 1'b0;
            range_bad     <= 1'b0;
            range_fail    <= '0;
            divide_by     <= BY_31;
            quotient_bits <= '0;
            remains       <= '0;
            divide_count  <= '0;
            dq_deskew_s   <= {8{5'd16}};
            edge_deskew_s <= 5'd16;
        end else begin
            // divider, one quotient bit a cycle
            if (dividing) begin
                divide_count <= divide_count - 5'd1;
                if (!trial[10]) begin
                    remains       <= trial;
                    quotient_bits <= {quotient_bits[14:0], 1'b1};
                end else begin
                    remains       <= {remains[9:0], quotient_bits[15]};
                    quotient_bits <= {quotient_bits[14:0], 1'b0};
                end
            end

            // line codes
            if (lines_reset) begin
                dq_deskew_s   <= {8{5'd16}};
                edge_deskew_s <= 5'd16;
            end else if (lines_copy) begin
                dq_deskew_s   <= dq_deskew_c;
                edge_deskew_s <= edge_deskew_c;
            end else if (lines_sweep) begin
                dq_deskew_s   <= {8{sweep_code}};
                edge_deskew_s <= sweep_code;
            end

            // a turn of the ring starts at slot 0
            if (walk_pending && slot == 4'(SLOTS - 1)) begin
                turning      <= 1'b1;
                walk_pending <= 1'b0;
            end
            if (turning && slot == 4'(SLOTS - 1)) begin
                turning <= 1'b0;
                step    <= RING_NEXT;
            end

            // values gathered from the slots
            if (turning) begin
                case (operation)
                    R_VALUE:
                        if (head.length == '0 || head.length == 6'd63 || (is_line && head.length[5]))
                            deskew_bad <= 1'b1;
                    R_SUM: if (!first_sweep && is_line) dq_sum <= sum[10:0];
                    R_FORM:  if (slot == 4'd0) origin <= sum[8:0];
                    R_HIGH:  if (is_line && !sum[WIDE-1]) high <= ranging ? skew : 11'(head.total);
                    R_LOW:   if (is_line && sum[WIDE-1]) low <= ranging ? skew : 11'(head.total);
                    R_FLAG_HIGH, R_FLAG_LOW:
                        if (is_line && sum == '0) range_fail[slot[2:0]] <= 1'b1;
                    default: ;
                endcase
            end

            if (flags_clear) begin
                deskew_bad <= 1'b0;
                range_bad  <= 1'b0;
                range_fail <= '0;
            end

            case (step)
                IDLE: begin
                    if (sweep_start) begin
                        first_sweep  <= sweep_first;
                        sweep_index  <= sweep_first ? 2'd0 : sweep_index + 2'd1;
                        down         <= sweep_down;
                        base         <= sweep_base;
                        if (sweep_first) begin
                            dq_sum     <= '0;
                            deskew_bad <= 1'b0;
                        end
                        operation    <= R_CLEAR;
                        walk_pending <= 1'b1;
                        step         <= RING;
                    end else if (point_done) begin
                        operation    <= R_SAMPLE;
                        walk_pending <= 1'b1;
                        step         <= RING;
                    end else if (sweep_end) begin
                        operation    <= R_PLACE;
                        walk_pending <= 1'b1;
                        step         <= RING;
                    end else if (codes_start) begin
                        ranging <= 1'b0;
                        step    <= GAIN_DIVIDE;
                    end else if (range_start) begin
                        ranging      <= 1'b1;
                        range_bad    <= 1'b0;
                        range_fail   <= '0;
                        high         <= '0;
                        low          <= '0;
                        operation    <= R_HIGH;
                        walk_pending <= 1'b1;
                        step         <= RING;
                    end
                end

                RING: ;

                // the operations follow each other in these chains
                RING_NEXT: begin
                    walk_pending <= 1'b1;
                    step         <= RING;
                    case (operation)
                        R_PLACE:     operation <= R_VALUE;
                        R_VALUE:     operation <= R_GAP;
                        R_GAP:       operation <= R_MIDDLE;
                        R_MIDDLE:    operation <= R_MOVE;
                        R_MOVE:      if (first_sweep) operation <= R_SUM;
                                     else             operation <= R_UNWRAP;
                        R_UNWRAP:    operation <= R_TOTAL;
                        R_TOTAL:     operation <= R_SUM;
                        R_FORM:      operation <= R_FOLD;
                        R_FOLD:      operation <= R_HIGH;
                        R_HIGH:      operation <= R_LOW;
                        R_FLAG_HIGH: operation <= R_FLAG_LOW;
                        R_LOW: begin
                            walk_pending <= 1'b0;
                            if (ranging) step <= SPREAD;
                            else         step <= M_SUM;
                        end
                        default: begin
                            walk_pending <= 1'b0;
                            step         <= IDLE;
                        end
                    endcase
                end

                // GAIN
                // 16 sum / 31 in 1/256 code, the sum being over 8 lines and 31 line codes in half codes. The edge
                // line is an identical line and takes the same gain: one strobe crossing reads the PI's
                // nonlinearity, and at fast its own step read 13.6% low against 4% for the eight lines' sum.
                GAIN_DIVIDE: begin
                    if (dq_sum <= 0) deskew_bad <= 1'b1;
                    divide(dq_sum[10] ? '0 : 15'(dq_sum[9:0]) << 4, BY_31);
                    step <= GAIN_STORE;
                end
                GAIN_STORE: if (!dividing) begin
                    gain <= quotient[9:0];
                    step <= FIT_SHIFT;
                end

                // Each centre at line code 0 is the mean over the sweeps of the centre plus the gain times
                // the sweep's line code.
                FIT_SHIFT: begin accumulator <= sum; step <= FIT_TWICE; end
                FIT_TWICE: begin accumulator <= sum; step <= FIT_ONCE; end
                FIT_ONCE: begin
                    fit          <= 9'(sum >>> 7);
                    high         <= '0;
                    low          <= '0;
                    operation    <= R_FORM;
                    walk_pending <= 1'b1;
                    step         <= RING;
                end

                // EDGE LINE
                // The DQ lines' midrange goes to line code 15.5 when the edge line takes the byte's move
                // (15.5 gain less the midrange, from the strobe crossing) back the other way. Held at either end
                // of its range, the edge line leaves a remainder that the DQ lines take.
                M_SUM:      begin accumulator <= sum; step <= M_GAIN; end
                M_GAIN:     begin accumulator <= sum; step <= M_FRACTION; end
                M_FRACTION: begin accumulator <= sum; step <= M_WAIT; end
                M_WAIT:     if (slot == RISE) step <= M_EDGE;
                M_EDGE:     begin accumulator <= sum; step <= M_ORIGIN; end
                M_ORIGIN:   begin accumulator <= sum; step <= M_CENTRE; end
                M_CENTRE:   begin accumulator <= sum; step <= M_FOLD; end
                M_FOLD: begin
                    target <= sum[10:0];
                    fold   <= 3'(accumulator[10:8]) + 3'(accumulator[7]);
                    divide(sum[WIDE-1] ? 15'(-sum) << 5 : 15'(sum) << 5, BY_GAIN);
                    step   <= E_STORE;
                end
                E_STORE: if (!dividing) begin
                    if (target[10]) begin
                        edge_code <= 5'd0;
                        held      <= quotient != '0;
                    end else begin
                        edge_code <= code_value;
                        held      <= quotient > 11'd31;
                    end
                    accumulator <= '0;
                    index       <= '0;
                    step        <= E_MULTIPLY;
                end
                E_MULTIPLY: begin
                    accumulator <= sum;
                    index       <= index + 3'd1;
                    if (index == 3'd4)
                        step <= E_SHIFT;
                end
                E_SHIFT: begin accumulator <= sum; step <= E_REMAINDER; end
                E_REMAINDER: begin
                    remainder <= held ? (sum[WIDE-1] ? 10'(-sum) : 10'(sum)) : '0;
                    step      <= T_WAIT;
                end

                // TRACK POINT
                // With the falling slot at the head, the edge slot just past it: high keeps 4 near, low the
                // bracket's difference.
                T_WAIT: if (slot == FALL) begin
                    high        <= 11'(near) <<< 2;
                    low         <= sum[10:0];
                    accumulator <= '0;
                    index       <= '0;
                    step        <= T_MULTIPLY;
                end
                T_MULTIPLY: begin
                    accumulator <= sum;
                    index       <= index + 3'd1;
                    if (index == 3'd3)
                        step <= T_DIVIDE;
                end
                T_DIVIDE: begin
                    if (edge_code > 5'd20)
                        divide(accumulator[WIDE-1] ? 15'(-accumulator) << 2 : 15'(accumulator) << 2, BY_11);
                    else
                        divide(accumulator[WIDE-1] ? 15'(-accumulator) << 2 : 15'(accumulator) << 2, BY_10);
                    step <= T_STORE;
                end
                T_STORE: if (!dividing) begin
                    target <= sum[10:0];
                    step   <= E_TARGET;
                end
                E_TARGET: begin
                    pi_target     <= 6'(sum >>> 3);
                    edge_deskew_s <= edge_code;
                    step          <= E_BASE;
                end
                E_BASE: begin
                    target <= sum[10:0];
                    step   <= E_UNFOLD;
                end
                E_UNFOLD: begin
                    target <= sum[10:0];
                    index  <= '0;
                    step   <= CODE_WAIT;
                end

                // LINE CODES
                // one line a ring turn while the divider runs
                CODE_WAIT: if (slot == {1'b0, index}) begin
                    divide(sum[WIDE-1] ? '0 : 15'(sum) << 5, BY_GAIN);
                    step <= CODE_STORE;
                end
                CODE_STORE: if (!dividing) begin
                    dq_deskew_s[5*index +: 5] <= code_value;
                    index <= index + 3'd1;
                    if (index == 3'd7) step <= IDLE;
                    else               step <= CODE_WAIT;
                end

                // RANGE
                // The unwrapped skews' spread and the held edge line's remainder must fit 31 line codes.
                SPREAD:           begin accumulator <= sum; step <= SPREAD_REMAINDER; end
                SPREAD_REMAINDER: begin accumulator <= sum; step <= SPREAD_GAIN; end
                SPREAD_GAIN:      begin accumulator <= sum; step <= SPREAD_DECIDE; end
                SPREAD_DECIDE: begin
                    if (!accumulator[WIDE-1] && accumulator != '0) begin
                        range_bad    <= 1'b1;
                        operation    <= R_FLAG_HIGH;
                        walk_pending <= 1'b1;
                        step         <= RING;
                    end else begin
                        step <= IDLE;
                    end
                end

                default: step <= IDLE;
            endcase
        end
    end

endmodule
