// Byte logic of the PHY: gearboxes, strobe loop, PRBS checkers, training sequencer and registers.
module altstrobe_top #(
    parameter int DAC_DWELL = 300
) (
    input  logic         clk,
    input  logic         ck200_tx,
    input  logic         ck200_rx,
    input  logic         ck100_rx,
    input  logic         rst_n,
    input  logic         train_en,

    // receive words
    input  logic [63:0]  rx_dq,
    input  logic [7:0]   rx_dqs,

    // codes
    output logic [5:0]   pi_gray,
    output logic [5:0]   pi_code,
    output logic [39:0]  dq_deskew,
    output logic [4:0]   edge_deskew,
    output logic [47:0]  vref_a,
    output logic [47:0]  vref_b,

    // DRAM requests and write data
    output logic         dram_cmd_toggle,
    output logic [1:0]   dram_cmd_kind,
    output logic         dram_off,
    output logic         rx_reset,       // receive dividers
    output logic         odt_on,
    output logic         dq_oe,
    output logic [63:0]  tx_dq,

    // user side
    input  logic         user_read,
    input  logic         user_stream,
    input  logic         user_write,
    input  logic [127:0] tx_word,
    output logic [127:0] rd_data,
    output logic         rd_valid,
    output logic [15:0]  rd_window,

    // registers
    input  logic [5:0]   reg_addr,
    input  logic         reg_write,
    input  logic [31:0]  reg_wdata,
    output logic [31:0]  reg_rdata,

    // status
    output logic         train_busy,
    output logic         train_done,
    output logic [3:0]   train_step,
    output logic [7:0]   flags
);

    // RESET SYNCHRONISERS
    logic [1:0] reset_clk, reset_rx, reset_tx;
    logic       rst_clk_n, rst_rx_n, rst_tx_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_clk <= '0; else reset_clk <= {reset_clk[0], 1'b1};

    // The sequencer's receive reset is a clk flop, so it can assert the receive domain's reset at once; the
    // release passes the synchroniser like rst_n's.
    logic rx_reset_n;

    assign rx_reset_n = rst_n && !rx_reset;

    always_ff @(posedge ck200_rx or negedge rx_reset_n)
        if (!rx_reset_n) reset_rx <= '0; else reset_rx <= {reset_rx[0], 1'b1};
    always_ff @(posedge ck200_tx or negedge rst_n)
        if (!rst_n) reset_tx <= '0; else reset_tx <= {reset_tx[0], 1'b1};

    assign rst_clk_n = reset_clk[1];
    assign rst_rx_n  = reset_rx[1];
    assign rst_tx_n  = reset_tx[1];

    // WIRES
    logic [127:0] entry_dq;
    logic [15:0]  entry_dqs;
    logic [127:0] slipped;
    logic         entry_valid;
    logic         fifo_error;

    logic [1:0]   sequence_mode;
    logic         sequence_load, sequence_turns_load;
    logic [5:0]   sequence_value;
    logic signed [3:0] sequence_turns;
    logic         sequence_stop, sequence_burst, sequence_stream;
    logic         check_aligned, check_load, ref_load, ref_step, ref_advance;
    logic [39:0]  dq_deskew_s, slip_s;
    logic [4:0]   edge_deskew_s;
    logic [47:0]  vref_a_s, vref_b_s;
    logic [7:0]   gate_s;
    logic         commit;
    logic         timeout;
    logic [3:0]   fail_step;
    logic         no_strobe, over_range, deskew_fail, locked, retried;
    logic [15:0]  vref_fail;
    logic [7:0]   align_fail, range_fail;
    logic [15:0]  dq_gain, edge_gain, lock_updates;
    logic [5:0]   lock_code;
    logic [7:0]   lane_centre;
    logic [5:0]   lane_width;

    logic         start_train, start_vref, start_align, start_centre, clear_counts;
    logic         mode_override;
    logic [1:0]   mode_value;
    logic         pi_write;
    logic [5:0]   pi_value, pi_start;
    logic [2:0]   lane;
    logic [39:0]  dq_deskew_c, slip_c;
    logic [4:0]   edge_deskew_c;
    logic [47:0]  vref_a_c, vref_b_c;
    logic [7:0]   gate_c;

    // CODES IN EFFECT
    // The lane sees the training's scratch codes while it runs and the committed set otherwise. The mode
    // override holds only while the sequencer is idle.
    logic [1:0]  loop_mode;
    logic [39:0] slip;
    logic [7:0]  gate;

    assign loop_mode   = (mode_override && !train_busy) ? mode_value : sequence_mode;
    assign dq_deskew   = train_busy ? dq_deskew_s : dq_deskew_c;
    assign edge_deskew = train_busy ? edge_deskew_s : edge_deskew_c;
    assign vref_a      = train_busy ? vref_a_s : vref_a_c;
    assign vref_b      = train_busy ? vref_b_s : vref_b_c;
    assign slip        = train_busy ? slip_s : slip_c;
    assign gate        = train_busy ? gate_s : gate_c;

    // RECEIVE PATH
    gearbox_rx u_gearbox_rx (
        .ck100_rx   (ck100_rx),
        .rx_rst_n   (rst_rx_n),
        .rx_dq      (rx_dq),
        .rx_dqs     (rx_dqs),
        .clk        (clk),
        .rst_n      (rst_clk_n && !rx_reset),
        .slip       (slip),
        .rd_dq      (entry_dq),
        .rd_dqs     (entry_dqs),
        .slip_dq    (slipped),
        .rd_valid   (entry_valid),
        .fifo_error (fifo_error)
    );

    // AUTOMATIC START
    logic started;

    always_ff @(posedge clk or negedge rst_clk_n)
        if (!rst_clk_n) started <= 1'b0; else if (train_en) started <= 1'b1;

    // DRAM COMMANDS
    // One command a cycle: stream edges and the sequencer's stop first, then a write, then a read burst. The
    // kind resets to a stream stop, so a toggle that reset takes back reads as a stop and never as a burst.
    // dq_oe rises at the clk edge that puts a write's first eight bits on tx_dq and falls as its last leave.
    logic stream_level, stream_before, burst_now, write_now, stop_now;

    assign stream_level = sequence_stream || (user_stream && !train_busy);
    assign stop_now     = sequence_stop && (stream_level == stream_before);
    assign write_now    = user_write && !train_busy && (stream_level == stream_before) && !stop_now;
    assign burst_now    = (sequence_burst || (user_read && !train_busy)) && (stream_level == stream_before) && !write_now
                          && !stop_now;

    always_ff @(posedge clk or negedge rst_clk_n) begin
        if (!rst_clk_n) begin
            stream_before   <= 1'b0;
            dram_cmd_toggle <= 1'b0;
            dram_cmd_kind   <= 2'd2;
            dq_oe           <= 1'b0;
        end else begin
            stream_before <= stream_level;
            if (stream_level != stream_before) begin
                dram_cmd_toggle <= ~dram_cmd_toggle;
                dram_cmd_kind   <= stream_level ? 2'd1 : 2'd2;
            end else if (stop_now) begin
                dram_cmd_toggle <= ~dram_cmd_toggle;
                dram_cmd_kind   <= 2'd2;
            end else if (write_now) begin
                dram_cmd_toggle <= ~dram_cmd_toggle;
                dram_cmd_kind   <= 2'd3;
            end else if (burst_now) begin
                dram_cmd_toggle <= ~dram_cmd_toggle;
                dram_cmd_kind   <= 2'd0;
            end
            dq_oe <= write_now;
        end
    end

    assign odt_on = !dq_oe;

    // STROBE LOOP
    logic [15:0] window;
    logic [5:0]  code;
    logic        moving, update;
    logic [13:0] phase;
    logic signed [3:0] turns;
    logic signed [9:0] vote_sum;

    cdr_loop u_cdr_loop (
        .clk           (clk),
        .rst_n         (rst_clk_n),
        .mode          (loop_mode),
        .rd_dqs        (entry_dqs),
        .rd_valid      (entry_valid),
        .burst_issued  (burst_now),
        .stream_active (stream_level),
        .gate          (gate),
        .phase_load    (sequence_load || pi_write),
        .phase_value   (sequence_load ? sequence_value : pi_value),
        .turns_load    (sequence_load && sequence_turns_load),
        .turns_value   (sequence_turns),
        .window        (window),
        .code          (code),
        .pi_gray       (pi_gray),
        .moving        (moving),
        .update        (update),
        .phase         (phase),
        .turns         (turns),
        .vote_sum      (vote_sum)
    );

    assign pi_code = code;

    // PRBS CHECKERS
    logic [15:0] ref_bits;
    logic [7:0]  word_pass, error_seen;
    logic [15:0] error_count;
    logic [31:0] bit_count;

    prbs7 u_prbs7 (
        .clk          (clk),
        .rst_n        (rst_clk_n),
        .ref_load     (ref_load),
        .ref_step     (ref_step),
        .ref_advance  (ref_advance),
        .ref_bits     (ref_bits),
        .aligned      (check_aligned),
        .check_load   (check_load),
        .data         (slipped),
        .data_valid   (entry_valid),
        .count_enable (window != 16'd0),
        .word_pass    (word_pass),
        .clear        (clear_counts),
        .count_lane   (lane),
        .error_seen   (error_seen),
        .error_count  (error_count),
        .bit_count    (bit_count)
    );

    // SEQUENCER
    train_seq #(.DAC_DWELL(DAC_DWELL)) u_train_seq (
        .clk           (clk),
        .rst_n         (rst_clk_n),
        .start_train   (start_train || (train_en && !started)),
        .start_vref    (start_vref),
        .start_align   (start_align),
        .start_centre  (start_centre),
        .mode_in       (loop_mode),
        .user_active   (user_read || user_write || user_stream),
        .pi_start      (pi_start),
        .dq_deskew_c   (dq_deskew_c),
        .edge_deskew_c (edge_deskew_c),
        .vref_a_c      (vref_a_c),
        .vref_b_c      (vref_b_c),
        .slip_c        (slip_c),
        .gate_c        (gate_c),
        .rd_dq         (entry_dq),
        .rd_dqs        (entry_dqs),
        .rd_valid      (entry_valid),
        .window        (window),
        .word_pass     (word_pass),
        .ref_bits      (ref_bits),
        .code          (code),
        .moving        (moving),
        .update        (update),
        .phase         (phase),
        .turns         (turns),
        .loop_mode     (sequence_mode),
        .phase_load    (sequence_load),
        .phase_value   (sequence_value),
        .turns_load    (sequence_turns_load),
        .turns_value   (sequence_turns),
        .stream_stop   (sequence_stop),
        .rx_reset      (rx_reset),
        .burst_issue   (sequence_burst),
        .stream_on     (sequence_stream),
        .dram_off      (dram_off),
        .check_aligned (check_aligned),
        .check_load    (check_load),
        .ref_load      (ref_load),
        .ref_step      (ref_step),
        .ref_advance   (ref_advance),
        .dq_deskew_s   (dq_deskew_s),
        .edge_deskew_s (edge_deskew_s),
        .vref_a_s      (vref_a_s),
        .vref_b_s      (vref_b_s),
        .slip_s        (slip_s),
        .gate_s        (gate_s),
        .commit        (commit),
        .busy          (train_busy),
        .done          (train_done),
        .step          (train_step),
        .timeout       (timeout),
        .fail_step     (fail_step),
        .no_strobe     (no_strobe),
        .over_range    (over_range),
        .deskew_fail   (deskew_fail),
        .locked        (locked),
        .retried       (retried),
        .vref_fail     (vref_fail),
        .align_fail    (align_fail),
        .range_fail    (range_fail),
        .dq_gain       (dq_gain),
        .edge_gain     (edge_gain),
        .lock_code     (lock_code),
        .lock_updates  (lock_updates),
        .figure_lane   (lane),
        .lane_centre   (lane_centre),
        .lane_width    (lane_width)
    );

    // REGISTERS
    regs u_regs (
        .clk           (clk),
        .rst_n         (rst_clk_n),
        .reg_addr      (reg_addr),
        .reg_write     (reg_write),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .start_train   (start_train),
        .start_vref    (start_vref),
        .start_align   (start_align),
        .start_centre  (start_centre),
        .clear_counts  (clear_counts),
        .mode_override (mode_override),
        .mode_value    (mode_value),
        .pi_write      (pi_write),
        .pi_value      (pi_value),
        .pi_start      (pi_start),
        .lane          (lane),
        .dq_deskew_c   (dq_deskew_c),
        .edge_deskew_c (edge_deskew_c),
        .vref_a_c      (vref_a_c),
        .vref_b_c      (vref_b_c),
        .slip_c        (slip_c),
        .gate_c        (gate_c),
        .dq_deskew_s   (dq_deskew_s),
        .edge_deskew_s (edge_deskew_s),
        .vref_a_s      (vref_a_s),
        .vref_b_s      (vref_b_s),
        .slip_s        (slip_s),
        .gate_s        (gate_s),
        .commit        (commit),
        .busy          (train_busy),
        .done          (train_done),
        .step          (train_step),
        .locked        (locked),
        .no_strobe     (no_strobe),
        .over_range    (over_range),
        .deskew_fail   (deskew_fail),
        .fifo_error    (fifo_error),
        .retried       (retried),
        .fail_step     (fail_step),
        .timeout       (timeout),
        .code          (code),
        .mode          (loop_mode),
        .turns         (turns),
        .vref_fail     (vref_fail),
        .align_fail    (align_fail),
        .range_fail    (range_fail),
        .gate          (gate),
        .lock_code     (lock_code),
        .lock_updates  (lock_updates),
        .dq_gain       (dq_gain),
        .edge_gain     (edge_gain),
        .bit_count     (bit_count),
        .error_count   (error_count),
        .error_seen    (error_seen),
        .lane_centre   (lane_centre),
        .lane_width    (lane_width),
        .vote_sum      (vote_sum)
    );

    // WRITE PATH
    gearbox_tx u_gearbox_tx (
        .clk      (clk),
        .rst_n    (rst_clk_n),
        .ck200_tx (ck200_tx),
        .tx_rst_n (rst_tx_n),
        .tx_word  (tx_word),
        .tx_load  (write_now),
        .tx_dq    (tx_dq)
    );

    // USER SIDE AND STATUS
    assign rd_data   = slipped;
    assign rd_valid  = entry_valid;
    assign rd_window = window;
    assign flags     = {locked, timeout, fifo_error, deskew_fail, align_fail != 8'd0, vref_fail != 16'd0, over_range,
                        no_strobe};

endmodule
