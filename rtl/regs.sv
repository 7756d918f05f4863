// Register block: committed codes, modes, PI start, lane index and the read map.
module regs (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [5:0]   reg_addr,
    input  logic         reg_write,
    input  logic [31:0]  reg_wdata,
    output logic [31:0]  reg_rdata,

    // controls
    output logic         start_train,
    output logic         start_vref,
    output logic         start_align,
    output logic         start_centre,
    output logic         clear_counts,
    output logic         mode_override,
    output logic [1:0]   mode_value,
    output logic         pi_write,
    output logic [5:0]   pi_value,
    output logic [5:0]   pi_start,
    output logic [2:0]   lane,

    // committed codes and the training's scratch set
    output logic [39:0]  dq_deskew_c,
    output logic [4:0]   edge_deskew_c,
    output logic [47:0]  vref_a_c,
    output logic [47:0]  vref_b_c,
    output logic [39:0]  slip_c,
    output logic [7:0]   gate_c,
    input  logic [39:0]  dq_deskew_s,
    input  logic [4:0]   edge_deskew_s,
    input  logic [47:0]  vref_a_s,
    input  logic [47:0]  vref_b_s,
    input  logic [39:0]  slip_s,
    input  logic [7:0]   gate_s,
    input  logic         commit,

    // status
    input  logic         busy,
    input  logic         done,
    input  logic [3:0]   step,
    input  logic         locked,
    input  logic         no_strobe,
    input  logic         over_range,
    input  logic         deskew_fail,
    input  logic         fifo_error,
    input  logic         retried,
    input  logic [3:0]   fail_step,
    input  logic         timeout,
    input  logic [5:0]   code,
    input  logic [1:0]   mode,
    input  logic signed [3:0] turns,
    input  logic [15:0]  vref_fail,
    input  logic [7:0]   align_fail,
    input  logic [7:0]   range_fail,
    input  logic [7:0]   gate,
    input  logic [5:0]   lock_code,
    input  logic [15:0]  lock_updates,
    input  logic [15:0]  dq_gain,
    input  logic [15:0]  edge_gain,
    input  logic [31:0]  bit_count,
    input  logic [15:0]  error_count,
    input  logic [7:0]   error_seen,
    input  logic [7:0]   lane_centre,
    input  logic [5:0]   lane_width,
    input  logic signed [9:0] vote_sum
);

    // ADDRESSES
    localparam logic [5:0] CONTROL = 6'h00;
    localparam logic [5:0] STATUS  = 6'h01;
    localparam logic [5:0] FLAGS   = 6'h02;
    localparam logic [5:0] PI      = 6'h03;
    localparam logic [5:0] EDGE    = 6'h04;
    localparam logic [5:0] LOCK    = 6'h05;
    localparam logic [5:0] BITS    = 6'h06;
    localparam logic [5:0] MODE    = 6'h07;
    localparam logic [5:0] GAIN    = 6'h10;
    localparam logic [5:0] INDEX   = 6'h11;
    localparam logic [5:0] ERRORS  = 6'h12;
    localparam logic [5:0] LANE    = 6'h13;
    localparam logic [5:0] VOTES   = 6'h14;

    // DECODE
    logic control_write, pi_hit, edge_hit, mode_hit, line_hit, index_write;
    logic refuse;
    logic refused;
    logic [2:0] line;

    assign line          = reg_addr[2:0];
    assign control_write = reg_write && reg_addr == CONTROL;
    assign index_write   = reg_write && reg_addr == INDEX;
    assign pi_hit        = reg_write && reg_addr == PI;
    assign edge_hit      = reg_write && reg_addr == EDGE;
    assign mode_hit      = reg_write && reg_addr == MODE;
    assign line_hit      = reg_write && reg_addr[5:3] == 3'd1;
    assign refuse        = busy && (pi_hit || edge_hit || mode_hit || line_hit);

    // CONTROL PULSES AND SETTINGS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_train   <= 1'b0;
            start_vref    <= 1'b0;
            start_align   <= 1'b0;
            start_centre  <= 1'b0;
            clear_counts  <= 1'b0;
            refused       <= 1'b0;
            mode_override <= 1'b0;
            mode_value    <= '0;
            pi_write      <= 1'b0;
            pi_value      <= '0;
            pi_start      <= '0;
            lane          <= '0;
        end else begin
            start_train  <= control_write && reg_wdata[0];
            start_vref   <= control_write && reg_wdata[1];
            start_align  <= control_write && reg_wdata[2];
            clear_counts <= control_write && reg_wdata[3];
            start_centre <= control_write && reg_wdata[4];
            pi_write     <= pi_hit && !busy && reg_wdata[6];

            if (refuse)
                refused <= 1'b1;
            else if (control_write && reg_wdata[3])
                refused <= 1'b0;

            if (mode_hit && !busy) begin
                mode_value    <= reg_wdata[1:0];
                mode_override <= reg_wdata[2];
            end
            if (pi_hit && !busy && reg_wdata[6])
                pi_value <= reg_wdata[5:0];
            if (pi_hit && !busy && reg_wdata[14])
                pi_start <= reg_wdata[13:8];
            if (index_write)
                lane <= reg_wdata[2:0];
        end
    end

    // COMMITTED CODES
    // The training's commit pulse wins over a register write, which it refuses anyway while busy. Each group
    // of codes has its own clock: its load is taken at the falling edge of clk, so the gated clock can rise
    // only with clk and cannot glitch, and the codes need no enable.
    logic [9:0] load, load_held, group_clock;   // lines 0 to 7, edge, gate

    for (genvar k = 0; k < 8; k++) begin : line_loads
        assign load[k] = commit || (line_hit && !busy && line == 3'(k));
    end
    assign load[8] = commit || (edge_hit && !busy);
    assign load[9] = commit;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) load_held <= '0;
        else load_held <= load;

    assign group_clock = {10{clk}} & load_held;

    for (genvar k = 0; k < 8; k++) begin : lines
        always_ff @(posedge group_clock[k] or negedge rst_n)
            if (!rst_n) begin
                dq_deskew_c[5*k +: 5] <= 5'd16;
                vref_a_c[6*k +: 6]    <= 6'd32;
                vref_b_c[6*k +: 6]    <= 6'd32;
                slip_c[5*k +: 5]      <= 5'd1;
            end else begin
                dq_deskew_c[5*k +: 5] <= commit ? dq_deskew_s[5*k +: 5] : reg_wdata[4:0];
                vref_a_c[6*k +: 6]    <= commit ? vref_a_s[6*k +: 6] : reg_wdata[13:8];
                vref_b_c[6*k +: 6]    <= commit ? vref_b_s[6*k +: 6] : reg_wdata[21:16];
                slip_c[5*k +: 5]      <= commit ? slip_s[5*k +: 5] : reg_wdata[28:24];
            end
    end

    always_ff @(posedge group_clock[8] or negedge rst_n)
        if (!rst_n) edge_deskew_c <= 5'd16;
        else edge_deskew_c <= commit ? edge_deskew_s : reg_wdata[4:0];

    always_ff @(posedge group_clock[9] or negedge rst_n)
        if (!rst_n) gate_c <= '0;
        else gate_c <= gate_s;

    // READS
    always_comb begin
        reg_rdata = '0;
        if (reg_addr[5:3] == 3'd1)
            reg_rdata = {3'd0, slip_c[5*line +: 5], 2'd0, vref_b_c[6*line +: 6], 2'd0, vref_a_c[6*line +: 6], 3'd0,
                         dq_deskew_c[5*line +: 5]};
        else
            case (reg_addr)
                STATUS:  reg_rdata = {2'd0, turns, refused, timeout, mode, code, fail_step, retried, fifo_error,
                                      deskew_fail, over_range, no_strobe, locked, done, busy, step};
                FLAGS:   reg_rdata = {range_fail, align_fail, vref_fail};
                PI:      reg_rdata = {18'd0, pi_start, 2'd0, code};
                EDGE:    reg_rdata = {edge_gain, 11'd0, edge_deskew_c};
                LOCK:    reg_rdata = {lock_updates, 2'd0, lock_code, gate};
                BITS:    reg_rdata = bit_count;
                MODE:    reg_rdata = {29'd0, mode_override, mode_value};
                GAIN:    reg_rdata = {edge_gain, dq_gain};
                INDEX:   reg_rdata = {29'd0, lane};
                ERRORS:  reg_rdata = {8'd0, error_seen, error_count};
                LANE:    reg_rdata = {18'd0, lane_width, lane_centre};
                VOTES:   reg_rdata = 32'(vote_sum);
                default: reg_rdata = '0;
            endcase
    end

endmodule
