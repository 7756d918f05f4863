// PRBS7 reference and the eight lane checkers, sixteen bits a clk cycle, oldest bit in bit 0.
module prbs7 (
    input  logic         clk,
    input  logic         rst_n,

    // reference
    input  logic         ref_load,
    input  logic         ref_step,      // one-bit advance, for preloading
    input  logic         ref_advance,   // one word, with each compared entry
    output logic [15:0]  ref_bits,

    // checkers
    input  logic         aligned,       // 1: against the running sequence, 0: self-synchronising
    input  logic         check_load,
    input  logic [127:0] data,
    input  logic         data_valid,
    input  logic         count_enable,
    output logic [7:0]   word_pass,
    input  logic         clear,
    input  logic [2:0]   count_lane,
    output logic [7:0]   error_seen,
    output logic [15:0]  error_count,
    output logic [31:0]  bit_count
);

    // SIXTEEN BITS FROM A STATE
    // A state holds the last seven bits, the oldest in bit 6, and b[n] = b[n-7] ^ b[n-6].
    function automatic logic [22:0] extend(input logic [6:0] state);
        logic [22:0] run;
        for (int k = 0; k < 7; k++)
            run[k] = state[6 - k];
        for (int i = 0; i < 16; i++)
            run[7 + i] = run[i] ^ run[i + 1];
        return run;
    endfunction

    function automatic logic [6:0] last_seven(input logic [22:0] run);
        logic [6:0] state;
        for (int k = 0; k < 7; k++)
            state[6 - k] = run[16 + k];
        return state;
    endfunction

    // REFERENCE
    logic [6:0]  reference;
    logic [22:0] reference_run;
    logic [6:0]  reference_next;

    assign reference_run  = extend(reference);
    assign reference_next = last_seven(reference_run);
    assign ref_bits       = reference_run[22:7];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reference <= 7'h7f;
        else if (ref_load) reference <= 7'h7f;
        else if (ref_advance) reference <= reference_next;
        else if (ref_step) reference <= {reference[5:0], reference[6] ^ reference[5]};

    // ALIGNED SEQUENCE
    // Every lane is loaded and advanced together, so one running sequence serves all eight. A checker loaded
    // in a cycle that also advances the reference starts one word further on.
    logic [6:0]  sequence_state;
    logic [22:0] sequence_run;

    assign sequence_run = extend(sequence_state);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) sequence_state <= 7'h7f;
        else if (check_load) sequence_state <= ref_advance ? reference_next : reference;
        else if (data_valid) sequence_state <= last_seven(sequence_run);

    // LANE CHECKS
    // Self-synchronising, each received bit is predicted from the seven before it, the first seven of a word
    // from the last word's tail.
    logic [15:0] mismatch [8];

    for (genvar lane = 0; lane < 8; lane++) begin : lanes
        logic [15:0] received;
        logic [6:0]  tail;           // bits 9 to 15 of the last word, oldest first
        logic [22:0] stream;
        logic [15:0] expected;

        assign received = data[16*lane +: 16];
        assign stream   = {received, tail};
        assign expected = aligned ? sequence_run[22:7] : stream[15:0] ^ stream[16:1];
        assign mismatch[lane] = received ^ expected;
        assign word_pass[lane] = mismatch[lane] == 16'd0;

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) tail <= '0;
            else if (data_valid) tail <= received[15:9];

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) error_seen[lane] <= 1'b0;
            else if (clear) error_seen[lane] <= 1'b0;
            else if (data_valid && count_enable && !word_pass[lane]) error_seen[lane] <= 1'b1;
    end

    // COUNTS ON THE SELECTED LANE
    // The selected lane's mismatch is registered before it is counted, so the counts follow by one cycle.
    // The bit count moves in words of sixteen, so its low four bits stay zero and it stops at 32'hfffffff0.
    logic [15:0] counted;
    logic        counted_valid;
    logic [4:0]  errors_now;
    logic [16:0] error_sum;
    logic [27:0] words;

    assign errors_now = 5'($countones(counted));
    assign error_sum  = {1'b0, error_count} + {12'd0, errors_now};
    assign bit_count  = {words, 4'd0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counted       <= '0;
            counted_valid <= 1'b0;
        end else begin
            counted       <= mismatch[count_lane];
            counted_valid <= data_valid && count_enable && !clear;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_count <= '0;
            words       <= '0;
        end else if (clear) begin
            error_count <= '0;
            words       <= '0;
        end else if (counted_valid) begin
            error_count <= error_sum[16] ? 16'hffff : error_sum[15:0];
            if (words != '1)
                words <= words + 28'd1;
        end
    end

endmodule
