// Training arithmetic: sweep windows, line fits, byte centre, deskew codes and the over-range check on one engine.
module train_datapath (
    input  logic                clk,
    input  logic                rst_n,

    // sweep points
    input  logic                scan_clear,     // before a sweep's first point
    input  logic                point_valid,
    input  logic [5:0]          point_index,
    input  logic                point_last,
    input  logic [7:0]          point_pass,
    input  logic                rise_high,      // rising strobe sampler reads high
    input  logic                fall_low,       // falling strobe sampler reads low
    input  logic                final_pass,     // the last centring pass: one window, no fold, no strobe
    input  logic [2:0]          sweep_slot,     // line code step of a centring sweep, 0..4
    output logic                scan_busy,

    // operands
    input  logic [5:0]          lock_code,
    input  logic [39:0]         line_codes,
    input  logic signed [8:0]   track_offset,   // where track mode holds the clocks, 1/256 code
    input  logic [31:0]         slips,

    // commands
    input  logic                fit_start,      // after the fifth centring sweep
    input  logic                fix_start,      // after the last centring pass
    input  logic                range_start,    // after word alignment
    output logic                busy,

    // results
    output logic                code_write,
    output logic [3:0]          code_line,      // 8 is the edge line
    output logic [4:0]          code_value,
    output logic                fit_bad,
    output logic signed [6:0]   edge_offset,    // strobe edge at line code 16, whole codes from the lock code
    output logic signed [6:0]   pi_final_shift, // whole codes
    output logic [7:0]          range_bad,
    output logic [127:0]        dq_step,        // 16 bits a line, PI codes per deskew code in 1/256
    output logic [15:0]         edge_step,
    output logic [63:0]         centre_error,   // 8 bits a line, half PI codes, signed
    output logic [47:0]         window_width    // 6 bits a line, PI codes
);

    // CONSTANTS
    localparam int ACCUMULATOR_BITS = 35;
    localparam int SLOPE_MAX        = 2047;
    localparam int SLOPE_MIN        = 16;
    localparam logic signed [20:0] UI_FIVE = 21'sd40960;  // one UI in 1/256 code, times five

    typedef logic signed [ACCUMULATOR_BITS-1:0] wide_t;

    // INL SHAPE
    // round(64 sin(2 pi h / 32)) for half code h, with the products the fit needs
    function automatic logic [6:0] shape_magnitude(input logic [3:0] index);
        case (index)
            4'd0:    return 7'd0;
            4'd1:    return 7'd12;
            4'd2:    return 7'd24;
            4'd3:    return 7'd36;
            4'd4:    return 7'd45;
            4'd5:    return 7'd53;
            4'd6:    return 7'd59;
            4'd7:    return 7'd63;
            4'd8:    return 7'd64;
            4'd9:    return 7'd63;
            4'd10:   return 7'd59;
            4'd11:   return 7'd53;
            4'd12:   return 7'd45;
            4'd13:   return 7'd36;
            4'd14:   return 7'd24;
            default: return 7'd12;
        endcase
    endfunction

    function automatic logic [19:0] shape_times_15220(input logic [3:0] index);
        case (index)
            4'd0:    return 20'd0;
            4'd1:    return 20'(15220 * 12);
            4'd2:    return 20'(15220 * 24);
            4'd3:    return 20'(15220 * 36);
            4'd4:    return 20'(15220 * 45);
            4'd5:    return 20'(15220 * 53);
            4'd6:    return 20'(15220 * 59);
            4'd7:    return 20'(15220 * 63);
            4'd8:    return 20'(15220 * 64);
            4'd9:    return 20'(15220 * 63);
            4'd10:   return 20'(15220 * 59);
            4'd11:   return 20'(15220 * 53);
            4'd12:   return 20'(15220 * 45);
            4'd13:   return 20'(15220 * 36);
            4'd14:   return 20'(15220 * 24);
            default: return 20'(15220 * 12);
        endcase
    endfunction

    function automatic logic [25:0] square_times_15220(input logic [3:0] index);
        case (index)
            4'd0:    return 26'd0;
            4'd1:    return 26'(15220 * 12 * 12);
            4'd2:    return 26'(15220 * 24 * 24);
            4'd3:    return 26'(15220 * 36 * 36);
            4'd4:    return 26'(15220 * 45 * 45);
            4'd5:    return 26'(15220 * 53 * 53);
            4'd6:    return 26'(15220 * 59 * 59);
            4'd7:    return 26'(15220 * 63 * 63);
            4'd8:    return 26'(15220 * 64 * 64);
            4'd9:    return 26'(15220 * 63 * 63);
            4'd10:   return 26'(15220 * 59 * 59);
            4'd11:   return 26'(15220 * 53 * 53);
            4'd12:   return 26'(15220 * 45 * 45);
            4'd13:   return 26'(15220 * 36 * 36);
            4'd14:   return 26'(15220 * 24 * 24);
            default: return 26'(15220 * 12 * 12);
        endcase
    endfunction

    function automatic logic [17:0] shape_times_3044(input logic [3:0] index);
        case (index)
            4'd0:    return 18'd0;
            4'd1:    return 18'(3044 * 12);
            4'd2:    return 18'(3044 * 24);
            4'd3:    return 18'(3044 * 36);
            4'd4:    return 18'(3044 * 45);
            4'd5:    return 18'(3044 * 53);
            4'd6:    return 18'(3044 * 59);
            4'd7:    return 18'(3044 * 63);
            4'd8:    return 18'(3044 * 64);
            4'd9:    return 18'(3044 * 63);
            4'd10:   return 18'(3044 * 59);
            4'd11:   return 18'(3044 * 53);
            4'd12:   return 18'(3044 * 45);
            4'd13:   return 18'(3044 * 36);
            4'd14:   return 18'(3044 * 24);
            default: return 18'(3044 * 12);
        endcase
    endfunction

    // X = 5 x - 79 for the line codes x = 0, 8, 16, 24, 31, so that the X sum to zero
    function automatic logic signed [15:0] times_x(input logic [2:0] point, input logic signed [7:0] value);
        case (point)
            3'd0:    return 16'(-16'sd79 * 16'(value));
            3'd1:    return 16'(-16'sd39 * 16'(value));
            3'd2:    return 16'(value);
            3'd3:    return 16'(16'sd41 * 16'(value));
            default: return 16'(16'sd76 * 16'(value));
        endcase
    endfunction

    // SWEEP WINDOWS
    // A centring sweep runs two UIs. Each line's window in the first UI is kept, and the second UI's points
    // count only inside it, so the window found is the overlap of the two and an eye edge missed in one UI is
    // taken from the other. The strobe samplers see the whole period.
    logic [5:0] dq_length [0:7];
    logic [5:0] dq_end [0:7];
    logic [6:0] rise_length, fall_length;
    logic [5:0] rise_end, fall_end;
    logic [4:0] first_end [0:7];        // first UI's window
    logic [5:0] first_length [0:7];
    logic       second_ui;
    logic       closing_first, saving_first, closing, storing;
    logic       measured;               // the scanners hold the last centring pass
    logic [5:0] last_position;
    logic       window_missing;         // a line without an eye at line code 16
    logic [7:0] scan_pass;

    assign scan_busy = closing || storing;

    always_comb begin
        for (int k = 0; k < 8; k++) begin : masks
            logic [4:0] back;
            back         = first_end[k] - point_index[4:0];
            scan_pass[k] = point_pass[k] && (!second_ui || final_pass || {1'b0, back} < first_length[k]);
        end
    end

    for (genvar k = 0; k < 8; k++) begin : dq_scans
        window_scan #(.POSITION_BITS(6), .LENGTH_BITS(6)) u_scan (
            .clk         (clk),
            .rst_n       (rst_n),
            .clear       (scan_clear || saving_first),
            .sample      (point_valid),
            .pass        (scan_pass[k]),
            .position    (final_pass ? point_index : {1'b0, point_index[4:0]}),
            .close       (closing_first || closing),
            .circular    (!final_pass),
            .last        (final_pass ? last_position : 6'd31),
            .best_length (dq_length[k]),
            .best_end    (dq_end[k])
        );
    end

    window_scan #(.POSITION_BITS(6), .LENGTH_BITS(7)) u_rise_scan (
        .clk         (clk),
        .rst_n       (rst_n),
        .clear       (scan_clear),
        .sample      (point_valid && !final_pass),
        .pass        (rise_high),
        .position    (point_index),
        .close       (closing && !final_pass),
        .circular    (1'b1),
        .last        (6'd63),
        .best_length (rise_length),
        .best_end    (rise_end)
    );

    window_scan #(.POSITION_BITS(6), .LENGTH_BITS(7)) u_fall_scan (
        .clk         (clk),
        .rst_n       (rst_n),
        .clear       (scan_clear),
        .sample      (point_valid && !final_pass),
        .pass        (fall_low),
        .position    (point_index),
        .close       (closing && !final_pass),
        .circular    (1'b1),
        .last        (6'd63),
        .best_length (fall_length),
        .best_end    (fall_end)
    );

    // CENTRES
    // Half codes. A line's centre is kept modulo one UI (64 half codes) and the strobe edge modulo 64 half codes
    // as well; the fit unwraps them, because a move between line codes stays under 16 PI codes.
    logic [5:0] centre [0:8][0:4];      // line 8 is the edge line's rising crossing
    logic [6:0] edge_at_16;             // strobe edge at line code 16, half codes from the lock code
    logic [6:0] rise_start, fall_start, crossing_gap;

    assign rise_start   = 7'(2 * (7'(rise_end) - rise_length + 7'd1) - 7'd1);
    assign fall_start   = 7'(2 * (7'(fall_end) - fall_length + 7'd1) - 7'd1);
    assign crossing_gap = fall_start - rise_start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            second_ui      <= 1'b0;
            closing_first  <= 1'b0;
            saving_first   <= 1'b0;
            closing        <= 1'b0;
            storing        <= 1'b0;
            measured       <= 1'b0;
            last_position  <= '0;
            window_missing <= 1'b0;
            edge_at_16     <= '0;
            for (int k = 0; k < 8; k++) begin
                first_end[k]    <= '0;
                first_length[k] <= '0;
            end
            for (int k = 0; k < 9; k++)
                for (int n = 0; n < 5; n++) centre[k][n] <= '0;
        end else begin
            closing_first <= point_valid && !final_pass && point_index == 6'd31;
            saving_first  <= closing_first;
            closing       <= point_valid && point_last;
            storing       <= closing;
            if (point_valid && point_last)
                last_position <= point_index;

            if (scan_clear) begin
                second_ui <= 1'b0;
                measured  <= 1'b0;
            end
            if (saving_first) begin
                second_ui <= 1'b1;
                for (int k = 0; k < 8; k++) begin
                    first_end[k]    <= dq_end[k][4:0];
                    first_length[k] <= dq_length[k];
                end
            end

            if (storing && final_pass) begin
                measured <= 1'b1;
            end else if (storing) begin
                for (int k = 0; k < 8; k++)
                    centre[k][sweep_slot] <= 6'({dq_end[k][4:0], 1'b0} - dq_length[k] + 6'd1);
                centre[8][sweep_slot] <= rise_start[5:0];
                if (sweep_slot == 3'd2) begin
                    edge_at_16     <= rise_start + 7'(signed'(crossing_gap) >>> 1);
                    window_missing <= 1'b0;
                    for (int k = 0; k < 8; k++)
                        if (dq_length[k] == '0 || dq_length[k] >= 6'd32) window_missing <= 1'b1;
                end
            end
        end
    end

    // ENGINE
    // One adder serves every sum. Products are radix-4 Booth, one digit a clk cycle, with the multiplicand
    // shifted into place; quotients come one bit a cycle. Each line's fit is rebuilt from its five centres
    // whenever a step needs it, which costs cycles and saves registers.
    typedef enum logic [5:0] {
        IDLE,
        FIT_LINE, FIT_POINT, FIT_SUMS, FIT_LINE_END,
        GAIN_START, GAIN_CHECK, GAIN_DIVIDE, GAIN_SIGN,
        SLOPE_LINE, SLOPE_POINT, SLOPE_SUMS, SLOPE_NUMERATOR, SLOPE_STORE,
        BYTE_CENTRE, EDGE_DIVIDE, EDGE_STORE, LINE_DIVIDE, LINE_STORE,
        FIX_LINE, FIX_STORE,
        SLIP_RANK, RANGE_LINE, RANGE_POINT, RANGE_SUMS, RANGE_SKEW, RANGE_PLACE, RANGE_LIMIT,
        MULTIPLY, DIVIDE_CHECK, DIVIDE_STEP,
        FINISH
    } phase_t;

    typedef enum logic [2:0] {
        POINT_PRODUCT,   // W += 15220 s y
        SHAPE_BY_Y,      // W -= 3044 sum(s) sum(y)
        XS_BY_XY,        // W -= sum(X s) sum(X y)
        SHAPE_BY_S,      // D -= 3044 sum(s) sum(s)
        XS_BY_XS,        // D -= sum(X s) sum(X s)
        GAIN_BY_XS,      // W += gain sum(X s)
        SCALE,           // D += W 2756, 2756 = 2^16 128 / 3044 turns half codes into 1/256 code
        GAIN_BY_S        // W += gain sum(s)
    } product_t;

    phase_t   phase, after;
    product_t product;
    logic [2:0] digit;

    wide_t accumulator;                 // W
    wide_t denominator;                 // D
    logic        negative;
    logic [3:0]  line;
    logic [2:0]  step;                  // point order 2, 3, 4, 1, 0 keeps every unwrap move between neighbours
    logic [1:0]  pass_number;
    logic signed [7:0]  unwrapped;      // centre less the line's centre at line code 16
    logic [4:0]  shape_index;
    logic signed [9:0]  sum_y;
    logic signed [9:0]  sum_s;
    logic signed [20:0] sum_s_3044;
    logic signed [15:0] sum_xy;
    logic signed [15:0] sum_xs;
    logic signed [17:0] gain;           // half codes a sine unit, 16 fractional bits
    logic [10:0] slope [0:8];           // PI codes per line code in 1/256, line 8 the edge line
    logic signed [6:0]  offset_low, offset_high;
    logic signed [6:0]  byte_shift;     // half codes from the strobe edge
    logic signed [6:0]  pi_shift;
    logic [6:0]  quotient;
    logic [3:0]  byte_slip;
    logic        slip_found;

    // POINT VALUES
    logic [5:0]         row [0:4];      // the current line's centres
    logic [2:0]         point;
    logic [5:0]         here, neighbour, centre_move;
    logic signed [7:0]  shape;
    logic signed [7:0]  unwrapped_next;

    always_comb begin
        for (int n = 0; n < 5; n++) begin
            row[n] = centre[0][n];
            for (int k = 1; k < 9; k++)
                if (line == 4'(k)) row[n] = centre[k][n];
        end
    end

    assign point       = (step < 3'd3) ? step + 3'd2 : 3'd4 - step;
    assign here        = row[(point >= 3'd3) ? point : point + 3'd1];
    assign neighbour   = row[(point >= 3'd3) ? point - 3'd1 : point];
    assign centre_move = here - neighbour;

    always_comb begin
        case (point)
            3'd2:    unwrapped_next = '0;
            3'd3:    unwrapped_next = 8'(signed'(centre_move));
            3'd4:    unwrapped_next = unwrapped + 8'(signed'(centre_move));
            3'd1:    unwrapped_next = -8'(signed'(centre_move));
            default: unwrapped_next = unwrapped - 8'(signed'(centre_move));
        endcase
        shape = shape_index[4] ? -8'(shape_magnitude(shape_index[3:0])) : 8'(shape_magnitude(shape_index[3:0]));
    end

    // LINE VALUES
    logic [10:0]        line_slope;
    logic signed [6:0]  offset;         // line's centre at line code 16 from line 0's, within 16 codes (V3)
    logic signed [6:0]  offset_mid;
    logic [5:0]         centre_gap;
    logic signed [4:0]  slip_gap;

    assign line_slope = slope[line];
    assign centre_gap = row[2] - centre[0][2];
    assign offset     = 7'(signed'(centre_gap));
    assign offset_mid = (offset_low + offset_high) >>> 1;
    assign slip_gap   = 5'(slips[4*line[2:0] +: 4]) - 5'(byte_slip);

    // BYTE AND SLOPE VALUES
    logic [5:0] byte_gap;
    wide_t      measured_slope;

    assign byte_gap       = centre[0][2] + 6'(offset_mid) - edge_at_16[5:0];
    assign measured_slope = -(denominator >>> 16);

    // BOOTH PRODUCT
    logic signed [ACCUMULATOR_BITS-1:0] multiplicand;
    logic signed [15:0] multiplier;
    logic [2:0]         last_digit;
    logic               into_denominator, subtract;
    logic [2:0]         booth_bits;
    logic signed [ACCUMULATOR_BITS-1:0] partial;

    always_comb begin
        multiplicand     = '0;
        multiplier       = '0;
        last_digit       = 3'd7;
        into_denominator = 1'b0;
        subtract         = 1'b0;
        case (product)
            POINT_PRODUCT: begin
                multiplicand = shape_index[4] ? -wide_t'(shape_times_15220(shape_index[3:0]))
                                              : wide_t'(shape_times_15220(shape_index[3:0]));
                multiplier   = 16'(unwrapped);
                last_digit   = 3'd3;
            end
            SHAPE_BY_Y: begin
                multiplicand = wide_t'(sum_s_3044);
                multiplier   = 16'(sum_y);
                last_digit   = 3'd4;
                subtract     = 1'b1;
            end
            XS_BY_XY: begin
                multiplicand = wide_t'(sum_xs);
                multiplier   = sum_xy;
                subtract     = 1'b1;
            end
            SHAPE_BY_S: begin
                multiplicand     = wide_t'(sum_s_3044);
                multiplier       = 16'(sum_s);
                last_digit       = 3'd4;
                into_denominator = 1'b1;
                subtract         = 1'b1;
            end
            XS_BY_XS: begin
                multiplicand     = wide_t'(sum_xs);
                multiplier       = sum_xs;
                into_denominator = 1'b1;
                subtract         = 1'b1;
            end
            GAIN_BY_XS: begin
                multiplicand = wide_t'(gain);
                multiplier   = sum_xs;
            end
            SCALE: begin
                multiplicand     = wide_t'(signed'(accumulator[16:0]));
                multiplier       = 16'sd2756;
                last_digit       = 3'd6;
                into_denominator = 1'b1;
            end
            default: begin
                multiplicand = wide_t'(gain);
                multiplier   = 16'(sum_s);
                last_digit   = 3'd4;
            end
        endcase

        booth_bits = ({multiplier, 1'b0} >> (2 * digit)) & 17'd7;
        case (booth_bits)
            3'b001, 3'b010: partial = multiplicand;
            3'b011:         partial = multiplicand <<< 1;
            3'b100:         partial = -(multiplicand <<< 1);
            3'b101, 3'b110: partial = -multiplicand;
            default:        partial = '0;
        endcase
        partial = partial <<< (2 * digit);
    end

    // SHARED ADDER
    logic signed [ACCUMULATOR_BITS:0] adder_a, adder_b, adder_sum;
    logic signed [ACCUMULATOR_BITS:0] doubled;
    logic [10:0] divisor;

    assign divisor   = (phase == DIVIDE_CHECK || phase == DIVIDE_STEP) ? slope[line] : '0;
    assign doubled   = {accumulator, 1'b0};
    assign adder_sum = adder_a + adder_b;

    always_comb begin
        adder_a = '0;
        adder_b = '0;
        case (phase)
            MULTIPLY: begin
                adder_a = into_denominator ? 36'(denominator) : 36'(accumulator);
                adder_b = subtract ? -36'(partial) : 36'(partial);
            end
            FIT_SUMS: begin
                adder_a = 36'(denominator);
                adder_b = 36'(square_times_15220(shape_index[3:0]));
            end
            GAIN_CHECK, GAIN_DIVIDE: begin
                adder_a = (phase == GAIN_CHECK) ? 36'(accumulator) : doubled;
                adder_b = -{denominator, 1'b0};
            end
            DIVIDE_CHECK, DIVIDE_STEP: begin
                adder_a = (phase == DIVIDE_CHECK) ? 36'(accumulator) : doubled;
                adder_b = -36'({divisor, 7'd0});
            end
            default: ;
        endcase
    end

    // DIVISION OPERANDS
    // round(numerator / slope): |numerator| + slope/2 over the slope, seven quotient bits, saturating
    logic signed [21:0] numerator;
    logic signed [4:0]  signed_quotient;
    logic signed [8:0]  target;
    logic [4:0]         target_base;
    logic signed [8:0]  centre_error_now;

    assign centre_error_now = 9'({dq_end[line[2:0]], 1'b0}) - 9'(dq_length[line[2:0]]) - 9'd40;

    always_comb begin
        case (phase)
            EDGE_DIVIDE: numerator = 22'(pi_shift) * 22'sd256;
            FIX_LINE:    numerator = 22'sd128 * 22'(centre_error_now) - 22'(track_offset);
            default:     numerator = 22'sd128 * (22'(byte_shift) + 22'(offset) - 22'(offset_mid)
                                     - 22'sd2 * 22'(pi_final_shift));
        endcase
        target_base = (after == FIX_STORE) ? line_codes[5*line[2:0] +: 5] : 5'd16;
        target      = negative ? 9'(target_base) - 9'(quotient) : 9'(target_base) + 9'(quotient);
    end

    // RANGE TERMS
    // Each bit's skew is its fitted centre at line code 16, folded to within 16 codes of line 0's and then
    // moved one UI for every slip position by which it differs from the byte's. All in 1/256 code times five:
    // 5 F = 640 y16 + 128 sum(y) - 128 gain sum(s) - slope, the line fit's value at code 16.
    logic signed [23:0] limit;
    logic [3:0]         rank;
    logic signed [23:0] skew_now;

    always_comb begin
        rank = '0;
        for (int j = 0; j < 8; j++)
            rank = rank + {3'd0, slips[4*j +: 4] <= slips[4*line[2:0] +: 4]};
        skew_now = 24'(accumulator);
        limit    = (pass_number[0] ^ pass_number[1]) ? skew_now - 24'sd75 * 24'(line_slope)
                                                      : skew_now + 24'sd80 * 24'(line_slope);
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase          <= IDLE;
            after          <= IDLE;
            product        <= POINT_PRODUCT;
            digit          <= '0;
            busy           <= 1'b0;
            accumulator    <= '0;
            denominator    <= '0;
            negative       <= 1'b0;
            line           <= '0;
            step           <= '0;
            pass_number    <= '0;
            unwrapped      <= '0;
            shape_index    <= '0;
            sum_y          <= '0;
            sum_s          <= '0;
            sum_s_3044     <= '0;
            sum_xy         <= '0;
            sum_xs         <= '0;
            gain           <= '0;
            for (int k = 0; k < 9; k++) slope[k] <= '0;
            offset_low     <= '0;
            offset_high    <= '0;
            byte_shift     <= '0;
            pi_shift       <= '0;
            edge_offset    <= '0;
            pi_final_shift <= '0;
            quotient       <= '0;
            byte_slip      <= '0;
            slip_found     <= 1'b0;
            fit_bad        <= 1'b0;
            range_bad      <= '0;
            code_write     <= 1'b0;
            code_line      <= '0;
            code_value     <= '0;
        end else begin
            code_write <= 1'b0;

            case (phase)
                IDLE: begin
                    line <= '0;
                    if (fit_start) begin
                        busy        <= 1'b1;
                        fit_bad     <= window_missing;
                        accumulator <= '0;
                        denominator <= '0;
                        offset_low  <= '0;
                        offset_high <= '0;
                        phase       <= FIT_LINE;
                    end else if (fix_start) begin
                        busy  <= 1'b1;
                        phase <= FIX_LINE;
                    end else if (range_start) begin
                        busy       <= 1'b1;
                        range_bad  <= '0;
                        slip_found <= 1'b0;
                        phase      <= SLIP_RANK;
                    end
                end

                // INL GAIN
                // The PI's INL repeats every 16 codes and is zero where a quadrant starts. Its sine term s is
                // fitted with one gain shared by the nine lines: gain = sum s'Q y / sum s'Q s, where
                // Q = 15220 I - 3044 J - X X' takes each line's straight fit out (15220 = 5 x 3044).
                FIT_LINE: begin
                    step       <= '0;
                    sum_y      <= '0;
                    sum_s      <= '0;
                    sum_s_3044 <= '0;
                    sum_xy     <= '0;
                    sum_xs     <= '0;
                    if (line < 4'd8) begin
                        if (offset < offset_low)  offset_low  <= offset;
                        if (offset > offset_high) offset_high <= offset;
                    end
                    phase <= FIT_POINT;
                end

                FIT_POINT, SLOPE_POINT, RANGE_POINT: begin
                    unwrapped   <= unwrapped_next;
                    shape_index <= 5'(row[point] + {lock_code[3:0], 1'b0});
                    if (phase == FIT_POINT)
                        phase <= FIT_SUMS;
                    else if (phase == SLOPE_POINT)
                        phase <= SLOPE_SUMS;
                    else
                        phase <= RANGE_SUMS;
                end

                FIT_SUMS, SLOPE_SUMS, RANGE_SUMS: begin
                    sum_y      <= sum_y + 10'(unwrapped);
                    sum_s      <= sum_s + 10'(shape);
                    sum_s_3044 <= sum_s_3044 + (shape_index[4] ? -21'(shape_times_3044(shape_index[3:0]))
                                                               : 21'(shape_times_3044(shape_index[3:0])));
                    sum_xy     <= sum_xy + times_x(point, unwrapped);
                    sum_xs     <= sum_xs + times_x(point, shape);
                    step       <= step + 3'd1;
                    if (phase == FIT_SUMS) begin
                        denominator <= ACCUMULATOR_BITS'(adder_sum);
                        product     <= POINT_PRODUCT;
                        digit       <= '0;
                        after       <= FIT_POINT;
                        phase       <= MULTIPLY;
                        if (step == 3'd4) after <= FIT_LINE_END;
                    end else if (phase == SLOPE_SUMS) begin
                        phase <= SLOPE_POINT;
                        if (step == 3'd4) begin
                            accumulator <= '0;
                            product     <= GAIN_BY_XS;
                            digit       <= '0;
                            after       <= SLOPE_NUMERATOR;
                            phase       <= MULTIPLY;
                        end
                    end else begin
                        phase <= RANGE_POINT;
                        if (step == 3'd4) begin
                            accumulator <= '0;
                            product     <= GAIN_BY_S;
                            digit       <= '0;
                            after       <= RANGE_SKEW;
                            phase       <= MULTIPLY;
                        end
                    end
                end

                // the four products of sums, one after another, then the next line
                FIT_LINE_END: begin
                    digit <= '0;
                    phase <= MULTIPLY;
                    case (product)
                        POINT_PRODUCT: begin product <= SHAPE_BY_Y; after <= FIT_LINE_END; end
                        SHAPE_BY_Y:    begin product <= XS_BY_XY;   after <= FIT_LINE_END; end
                        XS_BY_XY:      begin product <= SHAPE_BY_S; after <= FIT_LINE_END; end
                        default: begin
                            product <= XS_BY_XS;
                            if (line == 4'd8) begin
                                after <= GAIN_START;
                            end else begin
                                line  <= line + 4'd1;
                                after <= FIT_LINE;
                            end
                        end
                    endcase
                end

                GAIN_START: begin
                    gain     <= '0;
                    line     <= '0;
                    negative <= accumulator < 0;
                    if (accumulator < 0)
                        accumulator <= -accumulator;
                    if (denominator > 0)
                        phase <= GAIN_CHECK;
                    else
                        phase <= SLOPE_LINE;
                end

                // gain = |W| 2^16 / D, seventeen bits, saturating
                GAIN_CHECK: begin
                    digit <= '0;
                    if (!adder_sum[ACCUMULATOR_BITS]) begin
                        gain  <= 18'sd131071;
                        phase <= GAIN_SIGN;
                    end else begin
                        quotient <= '0;
                        pass_number <= '0;
                        phase <= GAIN_DIVIDE;
                    end
                end

                GAIN_DIVIDE: begin
                    gain <= {gain[16:0], !adder_sum[ACCUMULATOR_BITS]};
                    accumulator <= adder_sum[ACCUMULATOR_BITS] ? ACCUMULATOR_BITS'(doubled)
                                                               : ACCUMULATOR_BITS'(adder_sum);
                    {pass_number, digit} <= {pass_number, digit} + 5'd1;
                    if ({pass_number, digit} == 5'd16)
                        phase <= GAIN_SIGN;
                end

                GAIN_SIGN: begin
                    if (negative) gain <= -gain;
                    phase <= SLOPE_LINE;
                end

                // SLOPES
                // slope = (sum(X y) - gain sum(X s)) 128 / 3044, PI codes per line code in 1/256, positive
                // because a longer line delays the sampling clock
                SLOPE_LINE, RANGE_LINE: begin
                    step       <= '0;
                    sum_y      <= '0;
                    sum_s      <= '0;
                    sum_s_3044 <= '0;
                    sum_xy     <= '0;
                    sum_xs     <= '0;
                    if (phase == SLOPE_LINE)
                        phase <= SLOPE_POINT;
                    else
                        phase <= RANGE_POINT;
                end

                SLOPE_NUMERATOR: begin
                    accumulator <= wide_t'(sum_xy) - (accumulator >>> 16);
                    denominator <= '0;
                    product     <= SCALE;
                    digit       <= '0;
                    after       <= SLOPE_STORE;
                    phase       <= MULTIPLY;
                end

                SLOPE_STORE: begin
                    if (measured_slope < SLOPE_MIN || measured_slope > SLOPE_MAX)
                        fit_bad <= 1'b1;
                    if (measured_slope < 0)
                        slope[line] <= '0;
                    else if (measured_slope > SLOPE_MAX)
                        slope[line] <= 11'(SLOPE_MAX);
                    else
                        slope[line] <= 11'(measured_slope);
                    if (line == 4'd8) begin
                        phase <= BYTE_CENTRE;
                    end else begin
                        line  <= line + 4'd1;
                        phase <= SLOPE_LINE;
                    end
                end

                // BYTE CENTRE
                // The byte's centre is the middle of the lines' centres at line code 16, taken from the strobe
                // edge measured in the same sweep.
                BYTE_CENTRE: begin
                    byte_shift <= 7'(signed'(byte_gap));
                    pi_shift   <= 7'((8'(signed'(byte_gap)) + 8'sd1) >>> 1);
                    edge_offset <= 7'((8'(signed'(edge_at_16)) + 8'sd1) >>> 1);
                    line       <= 4'd8;
                    if (fit_bad) begin
                        phase <= FINISH;
                    end else begin
                        after <= EDGE_STORE;
                        phase <= EDGE_DIVIDE;
                    end
                end

                // the edge line takes the byte-wide shift the other way: 16 - round(shift 256 / slope)
                EDGE_DIVIDE, LINE_DIVIDE, FIX_LINE: begin
                    negative    <= numerator < 0;
                    accumulator <= wide_t'((numerator < 0) ? -numerator : numerator) + wide_t'(line_slope >> 1);
                    quotient    <= '0;
                    digit       <= '0;
                    if (phase == FIX_LINE) after <= FIX_STORE;
                    if (phase == LINE_DIVIDE) after <= LINE_STORE;
                    phase <= DIVIDE_CHECK;
                    if (phase == FIX_LINE && dq_length[line[2:0]] == '0)
                        phase <= FIX_STORE;
                end

                DIVIDE_CHECK: begin
                    if (!adder_sum[ACCUMULATOR_BITS]) begin
                        quotient <= 7'd127;
                        phase    <= after;
                    end else begin
                        phase <= DIVIDE_STEP;
                    end
                end

                DIVIDE_STEP: begin
                    quotient    <= {quotient[5:0], !adder_sum[ACCUMULATOR_BITS]};
                    accumulator <= adder_sum[ACCUMULATOR_BITS] ? ACCUMULATOR_BITS'(doubled)
                                                               : ACCUMULATOR_BITS'(adder_sum);
                    digit <= digit + 3'd1;
                    if (digit == 3'd6)
                        phase <= after;
                end

                EDGE_STORE: begin
                    code_write <= 1'b1;
                    code_line  <= 4'd8;
                    // the edge line moves against the PI, so its target is 16 less the quotient
                    if (!negative && quotient > 7'd16) begin
                        code_value     <= 5'd0;
                        pi_final_shift <= 7'((32'sd16 * 32'(signed'({1'b0, line_slope})) + 32'sd128) >>> 8);
                    end else if (negative && quotient > 7'd15) begin
                        code_value     <= 5'd31;
                        pi_final_shift <= 7'((-32'sd15 * 32'(signed'({1'b0, line_slope})) - 32'sd128) >>> 8);
                    end else begin
                        code_value     <= negative ? 5'd16 + 5'(quotient) : 5'd16 - 5'(quotient);
                        pi_final_shift <= pi_shift;
                    end
                    line  <= '0;
                    phase <= LINE_DIVIDE;
                end

                // each line: 16 + round((shift + offset - 2 pi move) 128 / slope)
                LINE_STORE, FIX_STORE: begin
                    if (phase == LINE_STORE || dq_length[line[2:0]] != '0) begin
                        code_write <= 1'b1;
                        code_line  <= line;
                        code_value <= (target < 0) ? 5'd0 : (target > 9'sd31) ? 5'd31 : 5'(target);
                    end
                    if (line == 4'd7) begin
                        phase <= FINISH;
                    end else begin
                        line  <= line + 4'd1;
                        if (phase == LINE_STORE)
                            phase <= LINE_DIVIDE;
                        else
                            phase <= FIX_LINE;
                    end
                end

                // STEP 8
                // The byte's slip is the lowest slip that at least four lines reach or pass.
                SLIP_RANK: begin
                    if (rank >= 4'd4 && (!slip_found || slips[4*line[2:0] +: 4] < byte_slip)) begin
                        byte_slip  <= slips[4*line[2:0] +: 4];
                        slip_found <= 1'b1;
                    end
                    line <= line + 4'd1;
                    if (line == 4'd7) begin
                        line        <= '0;
                        pass_number <= '0;
                        denominator <= wide_t'(24'sh7fffff);
                        phase       <= RANGE_LINE;
                    end
                end

                // Four rounds over the lines: the earliest latest place, lines that cannot reach it, the latest
                // earliest place, lines that cannot reach that. A line reaches from 16 codes before its centre
                // at line code 16 to 15 codes after, each code one slope.
                RANGE_SKEW: begin
                    accumulator <= wide_t'(24'sd128 * 24'(sum_y) - 24'(accumulator >>> 9) - 24'(line_slope));
                    phase       <= RANGE_PLACE;
                end

                RANGE_PLACE: begin
                    accumulator <= accumulator + wide_t'(24'sd640 * 24'(offset) + 24'(UI_FIVE) * 24'(slip_gap));
                    phase       <= RANGE_LIMIT;
                end

                RANGE_LIMIT: begin
                    case (pass_number)
                        2'd0: if (limit < 24'(denominator)) denominator <= wide_t'(limit);
                        2'd1: if (limit > 24'(denominator)) range_bad[line[2:0]] <= 1'b1;
                        2'd2: if (limit > 24'(denominator)) denominator <= wide_t'(limit);
                        default: if (limit < 24'(denominator) || dq_length[line[2:0]] == '0)
                                     range_bad[line[2:0]] <= 1'b1;
                    endcase
                    phase <= RANGE_LINE;
                    line  <= line + 4'd1;
                    if (line == 4'd7) begin
                        line        <= '0;
                        pass_number <= pass_number + 2'd1;
                        if (pass_number == 2'd1)
                            denominator <= wide_t'(-24'sh7fffff);
                        if (pass_number == 2'd3)
                            phase <= FINISH;
                    end
                end

                // SHARED STEPS
                MULTIPLY: begin
                    if (into_denominator)
                        denominator <= ACCUMULATOR_BITS'(adder_sum);
                    else
                        accumulator <= ACCUMULATOR_BITS'(adder_sum);
                    digit <= digit + 3'd1;
                    if (digit == last_digit)
                        phase <= after;
                end

                FINISH: begin
                    busy  <= 1'b0;
                    phase <= IDLE;
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // OUTPUT FIGURES
    // The measured figures are the scanners' own registers after the last centring pass, whose left edge is
    // the first point past an error: the window starts one point earlier.
    always_comb begin
        for (int k = 0; k < 8; k++) begin
            dq_step[16*k +: 16] = 16'(slope[k]);
            if (!measured) begin
                window_width[6*k +: 6] = (dq_length[k] >= 6'd32) ? 6'd0 : dq_length[k];
                centre_error[8*k +: 8] = '0;
            end else if (dq_length[k] == '0) begin
                window_width[6*k +: 6] = '0;
                centre_error[8*k +: 8] = '0;
            end else begin
                window_width[6*k +: 6] = dq_length[k] + 6'd1;
                centre_error[8*k +: 8] = 8'({dq_end[k], 1'b0}) - 8'(dq_length[k]) - 8'd40;
            end
        end
        edge_step = 16'(slope[8]);
    end

endmodule
