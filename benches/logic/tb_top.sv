// Testbench wrapper: clocks, a PI-following receive clock and the demux word hand-over around the logic top.
`timescale 1ps / 1ps
module tb_top #(
    parameter int DAC_DWELL = 300
) (
    input  logic         rst_n,
    input  logic         train_en,
    input  logic [143:0] word_pair,   // two demux words {dqs, dq} from the testbench, the first in the low half
    input  integer       rx_phase,    // ck200_rx rising edge after the clk edge, ps
    input  logic         user_read,
    input  logic         user_stream,
    input  logic         user_write,
    input  logic [127:0] tx_word,
    input  logic [5:0]   reg_addr,
    input  logic         reg_write,
    input  logic [31:0]  reg_wdata,
    output logic         clk,
    output logic         ck200_tx,
    output logic         ck200_rx,
    output logic         ck100_rx,
    output logic [5:0]   pi_gray,
    output logic [5:0]   pi_code,
    output logic [39:0]  dq_deskew,
    output logic [4:0]   edge_deskew,
    output logic [47:0]  vref_a,
    output logic [47:0]  vref_b,
    output logic         dram_cmd_toggle,
    output logic [1:0]   dram_cmd_kind,
    output logic         dram_off,
    output logic         rx_reset,
    output logic         odt_on,
    output logic         dq_oe,
    output logic [63:0]  tx_dq,
    output logic [127:0] rd_data,
    output logic         rd_valid,
    output logic [15:0]  rd_window,
    output logic [31:0]  reg_rdata,
    output logic         train_busy,
    output logic         train_done,
    output logic [3:0]   train_step,
    output logic [7:0]   flags
);

    // LOGIC CLOCKS
    initial begin
        clk      = 1'b0;
        ck200_tx = 1'b0;
        forever begin
            #2500 clk = 1'b1; ck200_tx = 1'b1;
            #2500 ck200_tx = 1'b0;
            #2500 clk = 1'b0; ck200_tx = 1'b1;
            #2500 ck200_tx = 1'b0;
        end
    end

    // RECEIVE CLOCKS
    // Each period stretches or shrinks by the phase change asked for since the last edge, so the
    // clocks move as the PI moves and never skip or add an edge.
    integer phase_used;
    integer change;
    logic   second_word;

    initial begin
        ck200_rx    = 1'b0;
        ck100_rx    = 1'b0;
        second_word = 1'b0;
        phase_used  = 5000;
        #(2500 + 5000);
        forever begin
            second_word = ~ck100_rx;
            ck100_rx    = ~ck100_rx;
            ck200_rx    = 1'b1;
            #2500 ck200_rx = 1'b0;
            change = rx_phase - phase_used;
            while (change > 2000) change = change - 5000;
            while (change < -2000) change = change + 5000;
            if (change > 500) change = 500;
            if (change < -500) change = -500;
            phase_used = phase_used + change;
            #(2500 + change);
        end
    end

    // DEMUX WORDS
    logic [63:0] rx_dq;
    logic [7:0]  rx_dqs;

    always @(posedge ck200_rx) begin
        if (second_word)
            {rx_dqs, rx_dq} <= word_pair[143:72];
        else
            {rx_dqs, rx_dq} <= word_pair[71:0];
    end

    altstrobe_top #(.DAC_DWELL(DAC_DWELL)) u_top (
        .clk             (clk),
        .ck200_tx        (ck200_tx),
        .ck200_rx        (ck200_rx),
        .ck100_rx        (ck100_rx),
        .rst_n           (rst_n),
        .train_en        (train_en),
        .rx_dq           (rx_dq),
        .rx_dqs          (rx_dqs),
        .pi_gray         (pi_gray),
        .pi_code         (pi_code),
        .dq_deskew       (dq_deskew),
        .edge_deskew     (edge_deskew),
        .vref_a          (vref_a),
        .vref_b          (vref_b),
        .dram_cmd_toggle (dram_cmd_toggle),
        .dram_cmd_kind   (dram_cmd_kind),
        .dram_off        (dram_off),
        .rx_reset        (rx_reset),
        .odt_on          (odt_on),
        .dq_oe           (dq_oe),
        .tx_dq           (tx_dq),
        .user_read       (user_read),
        .user_stream     (user_stream),
        .user_write      (user_write),
        .tx_word         (tx_word),
        .rd_data         (rd_data),
        .rd_valid        (rd_valid),
        .rd_window       (rd_window),
        .reg_addr        (reg_addr),
        .reg_write       (reg_write),
        .reg_wdata       (reg_wdata),
        .reg_rdata       (reg_rdata),
        .train_busy      (train_busy),
        .train_done      (train_done),
        .train_step      (train_step),
        .flags           (flags)
    );

endmodule
