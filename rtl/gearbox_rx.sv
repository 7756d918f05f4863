// Receive gearbox: demux words paired at ck100_rx, carried into clk by a Gray-pointer FIFO, then bit-slipped.
module gearbox_rx (
    input  logic         ck200_rx,
    input  logic         ck100_rx,
    input  logic         rx_rst_n,
    input  logic [63:0]  rx_dq,       // line b in [8b+7:8b], decision 0 first
    input  logic [7:0]   rx_dqs,
    input  logic         clk,
    input  logic         rst_n,
    input  logic [31:0]  slip,        // 4 bits a line
    output logic [127:0] rd_dq,       // line b in [16b+15:16b], oldest first
    output logic [15:0]  rd_dqs,
    output logic [127:0] slip_dq,
    output logic         rd_valid,
    output logic         fifo_error
);

    localparam int ENTRY = 144;

    // WORD PAIRING
    logic [71:0] word_now;
    logic [71:0] word_before;

    always_ff @(posedge ck200_rx or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            word_now    <= '0;
            word_before <= '0;
        end else begin
            word_before <= word_now;
            word_now    <= {rx_dqs, rx_dq};
        end
    end

    // FIFO WRITE
    logic [ENTRY-1:0] memory [0:7];
    logic [3:0]       write_binary;
    logic [3:0]       write_gray;

    always_ff @(posedge ck100_rx) memory[write_binary[2:0]] <= {word_now, word_before};

    always_ff @(posedge ck100_rx or negedge rx_rst_n) begin
        if (!rx_rst_n) begin
            write_binary <= '0;
            write_gray   <= '0;
        end else begin
            write_binary <= write_binary + 4'd1;
            write_gray   <= (write_binary + 4'd1) ^ ((write_binary + 4'd1) >> 1);
        end
    end

    // FIFO READ
    // The write pointer moves by one a write, so its Gray code changes one bit and two flops suffice.
    logic [3:0] gray_meta;
    logic [3:0] gray_sync;
    logic [3:0] write_seen;
    logic [3:0] read_binary;
    logic [3:0] occupancy;
    logic [ENTRY-1:0] entry;
    logic [ENTRY-1:0] entry_before;

    always_comb begin
        write_seen[3] = gray_sync[3];
        for (int i = 2; i >= 0; i--)
            write_seen[i] = write_seen[i + 1] ^ gray_sync[i];
    end

    assign occupancy = write_seen - read_binary;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta    <= '0;
            gray_sync    <= '0;
            read_binary  <= '0;
            entry        <= '0;
            entry_before <= '0;
            rd_valid     <= 1'b0;
            fifo_error   <= 1'b0;
        end else begin
            gray_meta <= write_gray;
            gray_sync <= gray_meta;
            rd_valid  <= occupancy != 4'd0;
            if (occupancy != 4'd0) begin
                entry_before <= entry;
                entry        <= memory[read_binary[2:0]];
                read_binary  <= read_binary + 4'd1;
            end
            if (occupancy > 4'd6)
                fifo_error <= 1'b1;
        end
    end

    // ENTRY FIELDS
    // An entry holds the earlier word in its low half, so each line's 16 bits run oldest first.
    // Slip s takes bits s..s+15 of the previous entry followed by the current one.
    for (genvar line = 0; line < 8; line++) begin : lines
        logic [31:0] joined;

        assign rd_dq[16*line +: 16]   = {entry[72 + 8*line +: 8], entry[8*line +: 8]};
        assign joined                 = {rd_dq[16*line +: 16], entry_before[72 + 8*line +: 8], entry_before[8*line +: 8]};
        assign slip_dq[16*line +: 16] = 16'(joined >> slip[4*line +: 4]);
    end

    assign rd_dqs = {entry[143:136], entry[71:64]};

endmodule
