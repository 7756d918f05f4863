// Running best windows of the sweep points, one shared scanner walked over the eight lines and two strobe samplers.
module sweep_windows (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,            // before a sweep's first point
    input  logic              point_valid,
    input  logic [5:0]        point_index,
    input  logic              point_last,
    input  logic [7:0]        point_pass,
    input  logic              rise_high,        // rising strobe sampler reads high
    input  logic              fall_low,         // falling strobe sampler reads low
    input  logic              final_pass,       // the last centring pass: no fold, no strobe
    input  logic [2:0]        sweep_slot,
    output logic              busy,

    // centring sweeps
    output logic              centre_write,
    output logic [3:0]        centre_line,      // 8 is the edge line's rising crossing
    output logic [5:0]        centre_value,     // half codes modulo 64
    output logic [6:0]        edge_at_16,       // strobe edge at line code 16, half codes from the sweep start
    output logic              window_missing,   // a line without an eye at line code 16

    // last centring pass
    output logic [55:0]       centre_error,     // 7 bits a line, half codes from the middle point, signed
    output logic [47:0]       window_width      // 6 bits a line, PI codes
);

    // A centring sweep runs two UIs. Each line's window in the first UI is kept, and the second UI's points
    // count only inside it, so the window found is the overlap of the two and an eye edge missed in one UI is
    // taken from the other. The strobe samplers see the whole period.
    //
    // A run from the first point is held apart until the circle closes, where it joins the last run. It is
    // offered after the runs inside but wins a tie, as if the points had been walked twice round.

    typedef enum logic [2:0] {IDLE, SAMPLE, CLOSE, SAVE, STORE} walk_t;

    // LINE STATE
    logic       seen_fail [0:9];
    logic [5:0] dq_lead [0:7];
    logic [5:0] dq_run [0:7];
    logic [5:0] dq_length [0:7];
    logic [6:0] edge_lead [0:1];
    logic [6:0] edge_run [0:1];
    logic [6:0] edge_length [0:1];
    logic [5:0] best_end [0:9];
    logic [4:0] first_end [0:7];       // first UI's window
    logic [5:0] first_length [0:7];

    // WALK
    walk_t      walk;
    logic [3:0] line;
    logic [9:0] pending;               // this point's pass bits, the current line's in bit 0
    logic [5:0] position;
    logic       half_due, end_due;     // close at the end of the first UI, or of the sweep
    logic       second_ui;
    logic       measured;              // the scanners hold the last centring pass
    logic [3:0] last_line;
    logic       missing;

    assign busy      = walk != IDLE;
    assign last_line = (final_pass || walk == SAVE || (walk == CLOSE && !end_due)) ? 4'd7 : 4'd9;

    // CURRENT LINE
    logic       is_edge;
    logic       now_seen;
    logic [6:0] now_lead, now_run, now_length;
    logic [5:0] now_end;
    logic [4:0] back;
    logic       now_pass;
    logic [6:0] run_next, joined;
    logic [5:0] circle_last;

    always_comb begin
        is_edge    = line[3];
        now_seen   = seen_fail[0];
        now_end    = best_end[0];
        for (int k = 1; k < 10; k++)
            if (line == 4'(k)) begin
                now_seen = seen_fail[k];
                now_end  = best_end[k];
            end
        if (is_edge) begin
            now_lead   = edge_lead[line[0]];
            now_run    = edge_run[line[0]];
            now_length = edge_length[line[0]];
        end else begin
            now_lead   = {1'b0, dq_lead[line[2:0]]};
            now_run    = {1'b0, dq_run[line[2:0]]};
            now_length = {1'b0, dq_length[line[2:0]]};
        end
    end

    assign back        = first_end[line[2:0]] - position[4:0];
    assign now_pass    = pending[0] && (is_edge || final_pass || !second_ui || {1'b0, back} < first_length[line[2:0]]);
    assign run_next    = now_run + 7'd1;
    assign joined      = final_pass ? now_lead : now_lead + now_run;
    assign circle_last = final_pass ? position : is_edge ? 6'd63 : 6'd31;

    // RESULTS OF THE CURRENT LINE
    logic [6:0] start_half;            // half code of the first passing point's leading edge
    logic [5:0] centre_half;
    logic [6:0] rise_start, crossing_gap;

    assign start_half   = 7'(2 * (7'(now_end) - now_length + 7'd1) - 7'd1);
    assign centre_half  = 6'({now_end[4:0], 1'b0} - now_length[5:0] + 6'd1);
    assign rise_start   = 7'(2 * (7'(best_end[8]) - edge_length[0] + 7'd1) - 7'd1);
    assign crossing_gap = start_half - rise_start;

    assign centre_write = walk == STORE && !final_pass && line != 4'd9;
    assign centre_line  = line;
    assign centre_value = is_edge ? start_half[5:0] : centre_half;

    // STATE UPDATE
    logic       next_seen;
    logic [6:0] next_lead, next_run, next_length;
    logic [5:0] next_end;

    always_comb begin
        next_seen   = now_seen;
        next_lead   = now_lead;
        next_run    = now_run;
        next_length = now_length;
        next_end    = now_end;
        case (walk)
            SAMPLE: begin
                if (!now_seen) begin
                    if (now_pass)
                        next_lead = now_lead + 7'd1;
                    else
                        next_seen = 1'b1;
                end else if (now_pass) begin
                    next_run = run_next;
                    if (run_next > now_length) begin
                        next_length = run_next;
                        next_end    = (is_edge || final_pass) ? position : {1'b0, position[4:0]};
                    end
                end else begin
                    next_run = '0;
                end
            end
            CLOSE: begin
                if (!now_seen) begin
                    next_length = now_lead;
                    next_end    = circle_last;
                end else if (joined > now_length || (now_lead == now_length && now_lead != '0)) begin
                    next_length = joined;
                    next_end    = 6'(now_lead - 7'd1);
                end
            end
            SAVE: begin
                next_seen   = 1'b0;
                next_lead   = '0;
                next_run    = '0;
                next_length = '0;
                next_end    = '0;
            end
            default: ;
        endcase
    end

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            walk           <= IDLE;
            line           <= '0;
            pending        <= '0;
            position       <= '0;
            half_due       <= 1'b0;
            end_due        <= 1'b0;
            second_ui      <= 1'b0;
            measured       <= 1'b0;
            missing        <= 1'b0;
            edge_at_16     <= '0;
            window_missing <= 1'b0;
            for (int k = 0; k < 10; k++) begin
                seen_fail[k] <= 1'b0;
                best_end[k]  <= '0;
            end
            for (int k = 0; k < 8; k++) begin
                dq_lead[k]      <= '0;
                dq_run[k]       <= '0;
                dq_length[k]    <= '0;
                first_end[k]    <= '0;
                first_length[k] <= '0;
            end
            for (int k = 0; k < 2; k++) begin
                edge_lead[k]   <= '0;
                edge_run[k]    <= '0;
                edge_length[k] <= '0;
            end
        end else begin
            if (clear) begin
                second_ui <= 1'b0;
                measured  <= 1'b0;
                for (int k = 0; k < 10; k++) begin
                    seen_fail[k] <= 1'b0;
                    best_end[k]  <= '0;
                end
                for (int k = 0; k < 8; k++) begin
                    dq_lead[k]   <= '0;
                    dq_run[k]    <= '0;
                    dq_length[k] <= '0;
                end
                for (int k = 0; k < 2; k++) begin
                    edge_lead[k]   <= '0;
                    edge_run[k]    <= '0;
                    edge_length[k] <= '0;
                end
            end

            case (walk)
                IDLE: begin
                    line <= '0;
                    if (point_valid) begin
                        pending  <= {fall_low, rise_high, point_pass};
                        position <= point_index;
                        half_due <= !final_pass && point_index == 6'd31;
                        end_due  <= point_last;
                        walk     <= SAMPLE;
                    end
                end

                default: begin
                    seen_fail[line] <= next_seen;
                    best_end[line]  <= next_end;
                    if (is_edge) begin
                        edge_lead[line[0]]   <= next_lead;
                        edge_run[line[0]]    <= next_run;
                        edge_length[line[0]] <= next_length;
                    end else begin
                        dq_lead[line[2:0]]   <= next_lead[5:0];
                        dq_run[line[2:0]]    <= next_run[5:0];
                        dq_length[line[2:0]] <= next_length[5:0];
                    end
                    pending <= pending >> 1;
                    line    <= line + 4'd1;

                    if (walk == SAVE) begin
                        first_end[line[2:0]]    <= now_end[4:0];
                        first_length[line[2:0]] <= now_length[5:0];
                    end

                    if (walk == STORE && !final_pass && line == '0)
                        missing <= 1'b0;
                    if (walk == STORE && !final_pass && !is_edge && (now_length == '0 || now_length >= 7'd32))
                        missing <= 1'b1;
                    if (walk == STORE && !final_pass && line == 4'd9 && sweep_slot == 3'd2) begin
                        edge_at_16     <= rise_start + 7'(signed'(crossing_gap) >>> 1);
                        window_missing <= missing;
                    end

                    if (line == last_line) begin
                        line <= '0;
                        case (walk)
                            SAMPLE: begin
                                if (half_due || end_due)
                                    walk <= CLOSE;
                                else
                                    walk <= IDLE;
                            end
                            CLOSE: begin
                                if (end_due)
                                    walk <= STORE;
                                else
                                    walk <= SAVE;
                            end
                            SAVE: begin
                                second_ui <= 1'b1;
                                walk      <= IDLE;
                            end
                            default: begin
                                measured <= final_pass;
                                walk     <= IDLE;
                            end
                        endcase
                    end
                end
            endcase
        end
    end

    // OUTPUT FIGURES
    // The last pass's left edge is the first point past an error, so its window starts one point earlier.
    always_comb begin
        for (int k = 0; k < 8; k++) begin
            if (!measured || dq_length[k] == '0) begin
                centre_error[7*k +: 7] = '0;
                window_width[6*k +: 6] = '0;
            end else begin
                centre_error[7*k +: 7] = 7'({best_end[k], 1'b0}) - 7'(dq_length[k]) - 7'd40;
                window_width[6*k +: 6] = dq_length[k] + 6'd1;
            end
        end
    end

endmodule
