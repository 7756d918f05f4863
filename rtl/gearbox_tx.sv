// Transmit gearbox from 16-bit words at clk to 8-bit words at ck200_tx.
module gearbox_tx (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         ck200_tx,
    input  logic         tx_rst_n,
    input  logic [127:0] tx_word,   // line b in [16b+15:16b], bit 0 first
    input  logic         tx_load,
    output logic [63:0]  tx_dq      // line b in [8b+7:8b], bit 0 first
);

    // EDGE PARITY
    // ck200_tx rises with clk, so an unchanged tick marks the edge that coincides with clk.
    logic tick;
    logic tick_seen;
    logic first;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) tick <= 1'b0;
        else tick <= ~tick;

    always_ff @(posedge ck200_tx or negedge tx_rst_n)
        if (!tx_rst_n) tick_seen <= 1'b0;
        else tick_seen <= tick;

    assign first = (tick == tick_seen) && tx_load;

    // WORDS
    // The first eight bits of each line leave straight from tx_word at the clk edge that ends the write
    // cycle, and only the second eight are held for the edge after.
    logic [63:0] held;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) held <= '0;
        else if (tx_load)
            for (int line = 0; line < 8; line++)
                held[8*line +: 8] <= tx_word[16*line + 8 +: 8];

    always_ff @(posedge ck200_tx or negedge tx_rst_n)
        if (!tx_rst_n) tx_dq <= '0;
        else
            for (int line = 0; line < 8; line++)
                tx_dq[8*line +: 8] <= first ? tx_word[16*line +: 8] : held[8*line +: 8];

endmodule
