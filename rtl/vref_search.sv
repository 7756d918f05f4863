// Reference offset search: sixteen successive-approximation searches side by side at the idle pad.
module vref_search #(
    parameter int DAC_DWELL = 300
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         load_reset,     // every code to mid scale
    input  logic         load_copy,      // codes from the committed set
    input  logic         load_raise,     // every code to the sweep reference
    input  logic [47:0]  vref_a_c,
    input  logic [47:0]  vref_b_c,
    input  logic         start,          // pad already at the termination midpoint
    input  logic         clear_fail,
    input  logic [127:0] rd_dq,
    input  logic         rd_valid,
    output logic         busy,
    output logic [47:0]  vref_a_s,
    output logic [47:0]  vref_b_s,
    output logic [15:0]  vref_fail
);

    // CONSTANTS
    localparam int         SEARCH_SAMPLES = 64;
    localparam int         CHOICE_SAMPLES = 448;
    localparam int         COUNT_BITS     = $clog2(DAC_DWELL + CHOICE_SAMPLES + 1);
    localparam logic [5:0] SWEEP_VREF     = 6'd52;   // mid scale plus 20 codes, about 115 mV

    // The codes are written one sampler a cycle through a single port, so a load or a decision takes sixteen
    // cycles and each code flop needs nothing but its write enable.
    typedef enum logic [2:0] {SET_MID, SET_SWEEP, SET_COPY, KEEP_BIT, STEP_UP, CHOOSE} write_t;
    typedef enum logic [1:0] {IDLE, WRITE, DWELL, COUNT} phase_t;

    phase_t                phase;
    write_t                operation;
    logic [3:0]            sampler;
    logic [5:0]            trial;          // code bit on trial, one-hot
    logic [1:0]            round;          // 0 search, 1 at the code, 2 at the code above
    logic [COUNT_BITS-1:0] count;
    logic                  searching;      // the mid-scale load starts a search

    assign busy = phase != IDLE;

    // CODES AND TALLIES
    // A tally holds ones less zeros of the samples, saturating at -2 and +1, kept offset by two.
    logic [5:0]  code [0:15];
    logic [1:0]  tally [0:15];
    logic [15:0] failed;
    logic        counting;

    assign counting = phase == COUNT && rd_valid;

    for (genvar s = 0; s < 16; s++) begin : samplers
        logic sample;                       // bit 0 of a line's entry is the rising sampler's, bit 1 the falling's
        logic up, down;

        assign sample = rd_dq[16 * (s / 2) + (s % 2)];
        assign up     = counting && sample && round != 2'd1 && tally[s] != 2'd3;
        assign down   = counting && !sample && round != 2'd2 && tally[s] != 2'd0;

        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n)
                tally[s] <= 2'd2;
            else if (phase == DWELL)
                tally[s] <= 2'd2;
            else if (up)
                tally[s] <= tally[s] + 2'd1;
            else if (down)
                tally[s] <= tally[s] - 2'd1;
        end

        if (s % 2 == 0)
            assign vref_a_s[6*(s/2) +: 6] = code[s];
        else
            assign vref_b_s[6*(s/2) +: 6] = code[s];
    end

    assign vref_fail = failed;

    // WRITE PORT
    logic [5:0] current;
    logic [5:0] copied;
    logic [1:0] current_tally;
    logic       at_end;
    logic [5:0] written;
    logic       write_enable;

    assign current       = code[sampler];
    assign current_tally = tally[sampler];
    assign copied        = sampler[0] ? vref_b_c[6*sampler[3:1] +: 6] : vref_a_c[6*sampler[3:1] +: 6];
    assign at_end        = current == 6'd0 || current == 6'd63;

    // Each search step keeps its trial bit when the sampler read more ones than zeros, so the search ends on
    // the code at or just below the trip. The choice then counts zeros at that code and ones at the code above
    // and stays above when the ones win, which is where the trip lies in the upper half of the step. Near the
    // middle of a step only the rare flips tell the two apart, hence the long count. A sampler that the search
    // leaves at either end of the span is flagged and kept where it is.
    always_comb begin
        written      = current;
        write_enable = phase == WRITE;
        case (operation)
            SET_MID:   written = 6'd32;
            SET_SWEEP: written = SWEEP_VREF;
            SET_COPY:  written = copied;
            KEEP_BIT: begin
                for (int i = 0; i < 6; i++)
                    if (trial[i])
                        written[i] = current_tally[1];
                    else if (i < 5 && trial[(i + 1) % 6])
                        written[i] = 1'b1;
            end
            STEP_UP: begin
                written      = current + 6'd1;
                write_enable = phase == WRITE && !at_end;
            end
            default: begin
                written      = current - 6'd1;
                write_enable = phase == WRITE && !failed[sampler] && current_tally != 2'd3;
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int s = 0; s < 16; s++) code[s] <= 6'd32;
            failed <= '0;
        end else begin
            if (write_enable)
                code[sampler] <= written;
            if (clear_fail)
                failed <= '0;
            else if (phase == WRITE && operation == STEP_UP && at_end)
                failed[sampler] <= 1'b1;
        end
    end

    // SEQUENCE
    logic samples_done;

    assign samples_done = count == COUNT_BITS'(((round == 2'd0) ? SEARCH_SAMPLES : CHOICE_SAMPLES) - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase     <= IDLE;
            operation <= SET_MID;
            sampler   <= '0;
            trial     <= '0;
            round     <= '0;
            count     <= '0;
            searching <= 1'b0;
        end else begin
            case (phase)
                IDLE: begin
                    sampler <= '0;
                    trial   <= 6'b100000;
                    round   <= '0;
                    searching <= start;
                    if (start || load_reset || load_raise || load_copy) begin
                        if (load_raise)     operation <= SET_SWEEP;
                        else if (load_copy) operation <= SET_COPY;
                        else                operation <= SET_MID;
                        phase     <= WRITE;
                    end
                end

                WRITE: begin
                    sampler <= sampler + 4'd1;
                    count   <= '0;
                    if (sampler == 4'd15) begin
                        if (operation == SET_SWEEP || operation == SET_COPY || operation == CHOOSE
                            || (operation == SET_MID && !searching))
                            phase <= IDLE;
                        else
                            phase <= DWELL;
                        if (operation == KEEP_BIT)
                            trial <= trial >> 1;
                    end
                end

                DWELL: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(DAC_DWELL - 1)) begin
                        count <= '0;
                        phase <= COUNT;
                    end
                end

                default: begin
                    if (rd_valid) begin
                        count <= count + 1'b1;
                        if (samples_done) begin
                            phase <= WRITE;
                            if (round == 2'd0) begin
                                operation <= KEEP_BIT;
                                if (trial[0])
                                    round <= 2'd1;
                            end else if (round == 2'd1) begin
                                operation <= STEP_UP;
                                round     <= 2'd2;
                            end else begin
                                operation <= CHOOSE;
                            end
                        end
                    end
                end
            endcase
        end
    end

endmodule
