// Testbench for gearbox_tx: a word's two halves on tx_dq at the clk edge ending the write and 5 ns later.
`timescale 1ps / 1ps
module tb_gearbox_tx;
    logic clk = 0, ck200_tx = 0, rst_n = 0, tx_rst_n = 0, tx_load = 0;
    logic [127:0] tx_word = '0;
    logic [63:0] tx_dq;

    gearbox_tx dut (.*);

    initial forever begin
        #2500 clk = 1;
        ck200_tx = 1;
        #2500 ck200_tx = 0;
        #2500 clk = 0;
        ck200_tx = 1;
        #2500 ck200_tx = 0;
    end

    function automatic logic [63:0] half(input logic [127:0] w, input int which);
        logic [63:0] h;
        for (int line = 0; line < 8; line++) h[8*line +: 8] = w[16*line + 8*which +: 8];
        return h;
    endfunction

    int failures = 0;
    logic [127:0] words [4];

    // WRITES
    // Words 0 and 1 back to back, an idle cycle, then words 2 and 3.
    initial begin
        words[0] = {8{16'ha55a}} ^ 128'h0123_4567_89ab_cdef_fedc_ba98_7654_3210;
        words[1] = ~words[0];
        words[2] = {16{8'h3c}};
        words[3] = {words[0][63:0], words[1][127:64]};
        #30000 rst_n = 1;
        tx_rst_n = 1;
        repeat (3) @(posedge clk);

        for (int n = 0; n < 5; n++) begin
            int word;
            word = (n < 2) ? n : n - 1;
            #1000;
            tx_load = (n != 2);
            tx_word = words[word];
            @(posedge clk);
            #100;
            if (n != 2) begin
                if (tx_dq !== half(words[word], 0)) begin
                    failures++;
                    $display("FAIL first half of word %0d", word);
                end
                @(posedge ck200_tx);
                #100;
                if (tx_dq !== half(words[word], 1)) begin
                    failures++;
                    $display("FAIL second half of word %0d", word);
                end
            end else
                @(posedge ck200_tx);
            tx_load = 0;
        end

        if (failures == 0) $display("PASS"); else $display("FAIL %0d", failures);
        $finish;
    end
endmodule
