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

    logic [127:0] held;
    logic         tick;
    logic         tick_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held <= '0;
            tick <= 1'b0;
        end else begin
            if (tx_load)
                held <= tx_word;
            tick <= ~tick;
        end
    end

    // FIRST HALF AFTER EACH CLK EDGE
    // ck200_tx rises with clk, so a changed tick marks the first half of a word
    always_ff @(posedge ck200_tx or negedge tx_rst_n) begin
        if (!tx_rst_n) begin
            tick_seen <= 1'b0;
            tx_dq     <= '0;
        end else begin
            tick_seen <= tick;
            for (int line = 0; line < 8; line++)
                tx_dq[8*line +: 8] <= (tick != tick_seen) ? held[16*line +: 8] : held[16*line + 8 +: 8];
        end
    end

endmodule
