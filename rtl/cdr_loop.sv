// Bang-bang strobe loop: votes from the DQS samplers inside the read window move the PI code.
module cdr_loop (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  mode,           // 0 frozen, 1 train, 2 track, 3 monitor
    input  logic [15:0] rd_dqs,
    input  logic        rd_valid,
    input  logic        burst_issued,   // a read burst left in this cycle
    input  logic        stream_active,  // a read stream is running
    input  logic [7:0]  gate,           // samples from command slot to first data UI
    input  logic        phase_load,
    input  logic [5:0]  phase_value,
    input  logic        turns_load,     // with phase_load
    input  logic signed [3:0] turns_value,
    output logic [15:0] window,         // valid mask of the current entry
    output logic [5:0]  code,
    output logic [5:0]  pi_gray,
    output logic        moving,
    output logic        update,
    output logic [13:0] phase,          // code with eight fractional bits
    output logic signed [3:0] turns,    // whole PI turns, wrapping
    output logic signed [9:0] vote_sum
);

    localparam logic [1:0] FROZEN  = 2'd0;
    localparam logic [1:0] TRAIN   = 2'd1;
    localparam logic [1:0] TRACK   = 2'd2;
    localparam logic [1:0] MONITOR = 2'd3;

    localparam logic [13:0] STEP_TRAIN = 14'd256;  // one code
    localparam logic [13:0] STEP_TRACK = 14'd32;   // an eighth of a code
    localparam logic signed [7:0] INTEGRAL_LIMIT = 8'sd64;
    // clk cycles from a code step to the first vote sampled at the new code: Gray retiming in the PI's code
    // path, samplers, demux, word pairing, the FIFO's synchronisers, the reader and the vote register (8 on
    // the logic bench)
    localparam logic [3:0] VOTE_LATENCY = 4'd9;

    // READ WINDOW
    // Each entry slot gets a level word (burst or stream) that is delayed by the gate in samples, so the
    // mask follows the votes through the same pipeline and a burst across two entries keeps all its samples.
    // A level word is zero, 16'h00ff or 16'hffff, so the history keeps one bit for each byte.
    logic        burst_pending;
    logic [1:0]  level;          // high and low byte of the newest slot
    logic [31:0] history;        // bytes of the sixteen slots before it, oldest first
    logic [34:0] slot_bytes;
    logic [8:0]  window_shift;
    logic [5:0]  first_byte;
    logic [2:0]  bytes;          // the three bytes that the mask spans, oldest first

    assign level        = {stream_active, stream_active || burst_pending || burst_issued};
    assign slot_bytes   = {1'b0, level, history};
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) window_shift <= 9'd256;
        else window_shift <= 9'd256 - {1'b0, gate};

    assign first_byte   = window_shift[8:3];
    assign bytes        = 3'(slot_bytes >> first_byte);
    assign window       = rd_valid ? 16'({{8{bytes[2]}}, {8{bytes[1]}}, {8{bytes[0]}}} >> window_shift[2:0]) : 16'h0000;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            burst_pending <= 1'b0;
            history       <= '0;
        end else if (rd_valid) begin
            burst_pending <= 1'b0;
            history       <= slot_bytes[33:2];
        end else if (burst_issued) begin
            burst_pending <= 1'b1;
        end
    end

    // VOTES
    // Even samples come from the rising-edge sampler, which reads 1 when the edge clock is late. The mask is
    // three byte levels shifted by the gate's low bits, so its count comes from the levels. Each entry's
    // votes are registered before they are summed.
    logic [4:0]        late_count;
    logic [4:0]        valid_count;
    logic [2:0]        offset;
    logic signed [5:0] entry_sum;
    logic [4:0]        entry_count;

    assign offset      = window_shift[2:0];
    assign late_count  = 5'($countones(window & (rd_dqs ^ 16'haaaa)));
    assign valid_count = !rd_valid ? 5'd0
                       : (bytes[0] ? 5'd8 - 5'(offset) : 5'd0) + (bytes[1] ? 5'd8 : 5'd0) + (bytes[2] ? 5'(offset) : 5'd0);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            entry_sum   <= '0;
            entry_count <= '0;
        end else begin
            entry_sum   <= signed'({late_count, 1'b0}) - signed'({1'b0, valid_count});
            entry_count <= valid_count;
        end

    // UPDATE PERIOD
    // An update needs 128 valid votes (eight cycles of a stream) and at least eight cycles since the last, so
    // the count never passes 143. Votes still in flight from the code before a step are dropped, because a
    // window that mixes the two codes takes the loop one step past the edge and widens its limit cycle to
    // four codes.
    logic signed [8:0] sum;
    logic [7:0]        count;
    logic [3:0]        cycles;
    logic              ready;
    logic [3:0]        blank;
    logic              settling;

    assign settling = blank != '0;
    assign ready    = count[7] && cycles[3];
    assign update   = ready && (mode != FROZEN);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum      <= '0;
            count    <= '0;
            cycles   <= '0;
            vote_sum <= '0;
        end else if (mode == FROZEN || ready || settling) begin
            sum    <= settling ? 9'sd0 : 9'(entry_sum);
            count  <= settling ? 8'd0 : {3'd0, entry_count};
            cycles <= settling ? 4'd0 : 4'd1;
            if (ready)
                vote_sum <= 10'(sum);
        end else begin
            sum    <= sum + 9'(entry_sum);
            count  <= count[7] ? count : count + {3'd0, entry_count};
            cycles <= cycles[3] ? cycles : cycles + 4'd1;
        end
    end

    // PHASE AND INTEGRATOR
    // phase holds six integer and eight fractional bits and wraps with the PI period. The integrator moves
    // only in track mode. A net vote of one is taken as none: an update boundary can split a burst between
    // two updates, which leaves one sampler's vote over even where the strobe gives no net vote.
    logic signed [7:0]  integral;
    logic               early, late;
    logic [13:0]        proportional;
    logic               steering;

    assign early        = sum < -9'sd1;
    assign late         = sum > 9'sd1;
    assign steering     = update && (mode == TRAIN || mode == TRACK);
    assign proportional = (mode == TRACK) ? STEP_TRACK : STEP_TRAIN;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= '0;
            integral <= '0;
        end else if (phase_load) begin
            phase    <= {phase_value, 8'd0};
            integral <= '0;
        end else if (steering) begin
            if (mode == TRACK && late && integral != -INTEGRAL_LIMIT)
                integral <= integral - 8'sd1;
            else if (mode == TRACK && early && integral != INTEGRAL_LIMIT)
                integral <= integral + 8'sd1;
            phase <= phase + (late ? -proportional : early ? proportional : 14'd0) + 14'(integral);
        end
    end

    // CODE STEPPING
    // The PI code moves one step at most every eight cycles toward the rounded phase, the short way round,
    // and counts whole turns as it crosses between 63 and 0.
    logic [5:0] target;
    logic [5:0] difference;
    logic [2:0] since_step;     // saturates at seven
    logic       down;

    assign target     = phase[13:8] + 6'(phase[7]);
    assign difference = target - code;
    assign moving     = difference != 6'd0;
    assign down       = difference[5];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= '0;
            pi_gray    <= '0;
            turns      <= '0;
            since_step <= '0;
            blank      <= '0;
        end else begin
            if (phase_load && turns_load)
                turns <= turns_value;
            if (moving && since_step == 3'd7) begin
                code       <= down ? code - 6'd1 : code + 6'd1;
                since_step <= '0;
                blank      <= VOTE_LATENCY;
                if (!(phase_load && turns_load)) begin
                    if (!down && code == 6'd63)
                        turns <= turns + 4'sd1;
                    else if (down && code == 6'd0)
                        turns <= turns - 4'sd1;
                end
            end else begin
                if (since_step != 3'd7)
                    since_step <= since_step + 3'd1;
                if (settling)
                    blank <= blank - 4'd1;
            end
            pi_gray <= code ^ (code >> 1);
        end
    end

endmodule
