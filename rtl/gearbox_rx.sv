// Receive gearbox: demux words paired into entries at ck100_rx, a small FIFO into clk and a bit slip per line.
module gearbox_rx #(
    parameter int DEPTH = 4              // entries
) (
    input  logic         ck100_rx,
    input  logic         rx_rst_n,
    input  logic [63:0]  rx_dq,          // line b in [8b+7:8b], decision 0 first
    input  logic [7:0]   rx_dqs,
    input  logic         clk,
    input  logic         rst_n,
    input  logic [39:0]  slip,           // 5 bits a line, v = 0..17 for a slip of v - 1
    output logic [127:0] rd_dq,          // line b in [16b+15:16b], oldest first
    output logic [15:0]  rd_dqs,
    output logic [127:0] slip_dq,
    output logic         rd_valid,
    output logic         fifo_error
);

    localparam int WORD = 72;
    localparam int SLOT = $clog2(DEPTH);
    localparam int RING = 16 * DEPTH;    // bits of one line in the FIFO
    localparam int TURN = $clog2(RING);

    // POINTER CODE
    // The pointers are Johnson counters, so one bit changes a step and two flops carry them across.
    function automatic logic [DEPTH-1:0] advance(input logic [DEPTH-1:0] code);
        return {code[DEPTH-2:0], ~code[DEPTH-1]};
    endfunction

    // WRITE POINTER
    // The count moves at the rising edge of ck100_rx and names an entry one clk period before the entry's
    // first word arrives, so the entry is written whole at the falling edge 15 ns after its count changed.
    // The reader takes it 20 to 30 ns after the count, which leaves 5 ns over the clk period that the
    // crossing paths may take. The reader uses it as the previous entry until 10 * DEPTH - 35 ns before its
    // slot is filled again, which is the drift toward an earlier receive clock that the FIFO holds, counted
    // from the latest the receive clock has been since reset. A receive clock that moves later only delays
    // the reader.
    logic [DEPTH-1:0] write_count;
    logic [SLOT-1:0]  write_slot;        // slot of the entry two behind the count

    always_ff @(posedge ck100_rx or negedge rx_rst_n)
        if (!rx_rst_n) begin
            write_count <= '0;
            write_slot  <= SLOT'(DEPTH - 2);
        end else begin
            write_count <= advance(write_count);
            write_slot  <= (write_slot == SLOT'(DEPTH - 1)) ? '0 : write_slot + 1'b1;
        end

    // ENTRIES
    // ck100_rx is ck200_rx divided by two, so its rising edge takes a pair's first word and its falling edge
    // the second, with which the entry is written. Writing the first word into its slot at once would save
    // the pairing register but would fill each slot 5 ns sooner and take those 5 ns from the reader's margin.
    // Each slot has its own clock, which falls only when the slot is written. Its select moves at the rising
    // edge, while ck100_rx is high, so the gated clock cannot glitch, and the slots need no enable.
    logic [WORD-1:0] first_word;
    logic [WORD-1:0] first_words  [DEPTH];
    logic [WORD-1:0] second_words [DEPTH];

    always_ff @(posedge ck100_rx or negedge rx_rst_n)
        if (!rx_rst_n) first_word <= '0;
        else first_word <= {rx_dqs, rx_dq};

    for (genvar s = 0; s < DEPTH; s++) begin : slots
        logic slot_clock;

        assign slot_clock = ck100_rx | (write_slot != SLOT'(s));

        always_ff @(negedge slot_clock or negedge rx_rst_n)
            if (!rx_rst_n) begin
                first_words[s]  <= '0;
                second_words[s] <= '0;
            end else begin
                first_words[s]  <= first_word;
                second_words[s] <= {rx_dqs, rx_dq};
            end
    end

    // READ POINTER
    // fifo_error is set once the reader is DEPTH - 2 entries behind its place, when the synchronised count is
    // none of the read count's next DEPTH - 2 values. By then an entry has been overwritten while in use.
    // The 5 ns of drift before that point can already spoil an entry, depending on the phase, but a flag set
    // sooner would also be set inside the range above.
    logic [DEPTH-1:0] count_meta, count_seen;
    logic [DEPTH-1:0] read_count;
    logic             available;
    logic [DEPTH-1:0] read_ahead [DEPTH - 1];
    logic [DEPTH-2:0] near;
    logic             behind;

    assign available     = count_seen != read_count;
    assign read_ahead[0] = read_count;
    for (genvar k = 0; k < DEPTH - 1; k++) begin : nearby
        if (k > 0) begin : next
            assign read_ahead[k] = advance(read_ahead[k - 1]);
        end
        assign near[k] = count_seen == read_ahead[k];
    end
    assign behind = near == '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_meta <= '0;
            count_seen <= '0;
            read_count <= '0;
            rd_valid   <= 1'b0;
            fifo_error <= 1'b0;
        end else begin
            count_meta <= write_count;
            count_seen <= count_meta;
            rd_valid   <= available;
            if (available)
                read_count <= advance(read_count);
            if (behind)
                fifo_error <= 1'b1;
        end
    end

    // CURRENT ENTRY
    logic [SLOT-1:0] current_slot;
    logic [WORD-1:0] current_first, current_second;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) current_slot <= SLOT'(DEPTH - 1);
        else if (available) current_slot <= (current_slot == SLOT'(DEPTH - 1)) ? '0 : current_slot + 1'b1;

    assign current_first  = first_words[current_slot];
    assign current_second = second_words[current_slot];
    assign rd_dqs         = {current_second[WORD-1 -: 8], current_first[WORD-1 -: 8]};

    // SLIP
    // Each line's slots form a ring of 16-bit entries, oldest slot first, so the previous and current entries
    // are 32 bits of it starting at the previous slot, and a slip is one rotation of the ring. The last bit of
    // the entry before them is kept a line, taken as the reader moves on. The rotation is registered with the
    // read pointer, so slip_dq follows a slip change one clk cycle later.
    logic [SLOT-1:0] previous_slot;
    logic [7:0]      before_last;

    assign previous_slot = (current_slot == '0) ? SLOT'(DEPTH - 1) : current_slot - 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) before_last <= '0;
        else if (available)
            for (int line = 0; line < 8; line++)
                before_last[line] <= second_words[previous_slot][8*line + 7];

    for (genvar line = 0; line < 8; line++) begin : lines
        logic [RING-1:0]   ring;
        logic [TURN:0]     start;            // ring position of this line's first bit, plus one, before the wrap
        logic [TURN-1:0]   turn;
        logic              from_before;      // slip code 0, the first bit comes from before_last
        logic [2*RING-1:0] stage [TURN + 1];
        logic [15:0]       rotated;

        for (genvar s = 0; s < DEPTH; s++) begin : ring_slots
            assign ring[16*s +: 16] = {second_words[s][8*line +: 8], first_words[s][8*line +: 8]};
        end

        // A slip code of 0 starts one bit before the previous entry, which the wrap takes to the ring's end.
        assign start = (TURN+1)'({available ? current_slot : previous_slot, 4'd0}) + (TURN+1)'(slip[5*line +: 5]);

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                turn        <= '0;
                from_before <= 1'b0;
            end else begin
                turn        <= (start == '0) ? TURN'(RING - 1)
                             : (start > (TURN+1)'(RING)) ? TURN'(start - (TURN+1)'(RING) - 1'b1) : TURN'(start - 1'b1);
                from_before <= slip[5*line +: 5] == 5'd0;
            end

        // sixteen bits of the ring from turn, widest step first
        assign stage[TURN] = {ring, ring};
        for (genvar b = TURN - 1; b >= 0; b--) begin : steps
            assign stage[b] = turn[b] ? stage[b + 1] >> (1 << b) : stage[b + 1];
        end

        assign rotated                = stage[0][15:0];
        assign rd_dq[16*line +: 16]   = {current_second[8*line +: 8], current_first[8*line +: 8]};
        assign slip_dq[16*line +: 16] = from_before ? {rotated[15:1], before_last[line]} : rotated;
    end

endmodule
