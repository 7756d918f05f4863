// Bang-bang strobe loop: votes from the DQS samplers inside the read window move the PI code.
module cdr_loop (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  mode,           // 0 frozen, 1 train, 2 track
    input  logic [15:0] rd_dqs,
    input  logic        rd_valid,
    input  logic        burst_issued,   // a read burst left in this cycle
    input  logic        stream_active,  // a read stream is running
    input  logic [7:0]  gate,           // samples from command slot to first data UI
    input  logic        phase_load,
    input  logic [5:0]  phase_value,
    output logic [15:0] window,         // valid mask of the current entry
    output logic [5:0]  code,
    output logic [5:0]  pi_gray,
    output logic        moving,
    output logic        update,
    output logic [13:0] phase,          // code with eight fractional bits
    output logic signed [9:0] vote_sum
);

    localparam logic [1:0] FROZEN = 2'd0;
    localparam logic [1:0] TRAIN  = 2'd1;
    localparam logic [1:0] TRACK  = 2'd2;

    localparam logic [13:0] STEP_TRAIN = 14'd256;  // one code
    localparam logic [13:0] STEP_TRACK = 14'd32;   // an eighth of a code
    localparam logic signed [11:0] INTEGRAL_STEP  = 12'sd1;
    localparam logic signed [11:0] INTEGRAL_LIMIT = 12'sd64;
    // clk cycles from a code step to the first vote sampled at the new code: Gray retiming in the PI's code
    // path, samplers, demux, word pairing, the FIFO's synchronisers and the entry register (7 on the logic bench)
    localparam logic [3:0] VOTE_LATENCY = 4'd8;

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
    logic [23:0] window_bytes;

    assign level        = {stream_active, stream_active || burst_pending || burst_issued};
    assign slot_bytes   = {1'b0, level, history};
    assign window_shift = 9'd256 - {1'b0, gate};
    assign first_byte   = window_shift[8:3];
    assign window_bytes = {{8{slot_bytes[first_byte + 6'd2]}}, {8{slot_bytes[first_byte + 6'd1]}},
                           {8{slot_bytes[first_byte]}}};
    assign window       = rd_valid ? 16'(window_bytes >> window_shift[2:0]) : 16'h0000;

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
    // Even samples come from the rising-edge sampler, which reads 1 when the edge clock is late.
    logic signed [5:0] entry_sum;
    logic [4:0]        entry_count;

    logic [4:0] late_count;

    assign late_count  = 5'($countones(window & (rd_dqs ^ 16'haaaa)));
    assign entry_count = 5'($countones(window));
    assign entry_sum   = 6'(signed'({1'b0, late_count}) * 2) - 6'(signed'({1'b0, entry_count}));

    // UPDATE PERIOD
    // An update needs 128 valid votes (eight cycles of a stream) and at least eight cycles since the last.
    // Votes still in flight from the code before a step are dropped, because a window that mixes the two
    // codes takes the loop one step past the edge and widens its limit cycle to four codes.
    logic signed [9:0] sum;
    logic [8:0]        count;
    logic [3:0]        cycles;
    logic              ready;
    logic [3:0]        blank;
    logic              settling;

    assign settling = blank != '0;

    assign ready  = (count >= 9'd128) && (cycles >= 4'd8);
    assign update = ready && (mode != FROZEN);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sum      <= '0;
            count    <= '0;
            cycles   <= '0;
            vote_sum <= '0;
        end else if (mode == FROZEN || ready || settling) begin
            sum      <= settling ? 10'sd0 : 10'(entry_sum);
            count    <= settling ? 9'd0 : {4'd0, entry_count};
            cycles   <= settling ? 4'd0 : 4'd1;
            if (ready)
                vote_sum <= sum;
        end else begin
            sum    <= sum + 10'(entry_sum);
            count  <= (count + {4'd0, entry_count} > 9'd400) ? 9'd400 : count + {4'd0, entry_count};
            cycles <= (cycles == 4'd15) ? cycles : cycles + 4'd1;
        end
    end

    // PHASE AND INTEGRATOR
    // phase holds six integer and eight fractional bits and wraps with the PI period.
    logic signed [7:0]  integral;       // held within INTEGRAL_LIMIT
    logic signed [1:0]  direction;
    logic [13:0]        proportional;
    logic signed [11:0] integral_next;

    // A net vote of one is taken as none: an update boundary can split a burst between two updates, which
    // leaves one sampler's vote over even where the strobe gives no net vote.
    assign direction     = (sum > 1) ? -2'sd1 : (sum < -1) ? 2'sd1 : 2'sd0;
    assign proportional  = (mode == TRACK) ? STEP_TRACK : STEP_TRAIN;
    assign integral_next = 12'(integral) + ((mode == TRACK) ? direction * INTEGRAL_STEP : 12'sd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= '0;
            integral <= '0;
        end else if (phase_load) begin
            phase    <= {phase_value, 8'd0};
            integral <= '0;
        end else if (update) begin
            if (integral_next > INTEGRAL_LIMIT)
                integral <= 8'(INTEGRAL_LIMIT);
            else if (integral_next < -INTEGRAL_LIMIT)
                integral <= 8'(-INTEGRAL_LIMIT);
            else
                integral <= 8'(integral_next);
            if (direction > 0)
                phase <= phase + proportional + 14'(integral);
            else if (direction < 0)
                phase <= phase - proportional + 14'(integral);
            else
                phase <= phase + 14'(integral);
        end
    end

    // CODE STEPPING
    // The PI code moves one step at most every eight cycles toward the rounded phase, the short way round.
    logic [5:0] target;
    logic [5:0] difference;
    logic [2:0] since_step;     // saturates at seven

    assign target     = 6'((phase + 14'd128) >> 8);
    assign difference = target - code;
    assign moving     = difference != 6'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= '0;
            pi_gray    <= '0;
            since_step <= '0;
            blank      <= '0;
        end else begin
            if (moving && since_step == 3'd7) begin
                code       <= difference[5] ? code - 6'd1 : code + 6'd1;
                since_step <= '0;
                blank      <= VOTE_LATENCY;
            end else begin
                if (since_step != 3'd7)
                    since_step <= since_step + 3'd1;
                if (blank != '0)
                    blank <= blank - 4'd1;
            end
            pi_gray <= code ^ (code >> 1);
        end
    end

endmodule
