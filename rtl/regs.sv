// Register block: codes readable and overridable, loop modes, status, flags and measured figures.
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
    output logic         clear_counts,
    output logic         override,
    output logic         mode_override,
    output logic [1:0]   mode_value,
    output logic         pi_write,
    output logic [5:0]   pi_value,
    output logic [5:0]   pi_start,
    output logic [39:0]  dq_deskew_set,
    output logic [4:0]   edge_deskew_set,
    output logic [47:0]  vref_a_set,
    output logic [47:0]  vref_b_set,
    output logic [31:0]  slip_set,

    // codes in effect
    input  logic [5:0]   code,
    input  logic [1:0]   mode,
    input  logic [39:0]  dq_deskew,
    input  logic [4:0]   edge_deskew,
    input  logic [47:0]  vref_a,
    input  logic [47:0]  vref_b,
    input  logic [31:0]  slip,

    // status
    input  logic [3:0]   step,
    input  logic         busy,
    input  logic         done,
    input  logic         locked,
    input  logic         retried,
    input  logic         no_strobe,
    input  logic         over_range,
    input  logic         deskew_fail,
    input  logic         fifo_error,
    input  logic [3:0]   timeout_step,
    input  logic [15:0]  vref_fail,
    input  logic [7:0]   align_fail,
    input  logic [7:0]   range_fail,
    input  logic [7:0]   gate,
    input  logic [5:0]   lock_code,
    input  logic [15:0]  lock_updates,
    input  logic signed [9:0] vote_sum,
    input  logic [127:0] dq_step,
    input  logic [15:0]  edge_step,
    input  logic [63:0]  centre_error,
    input  logic [47:0]  window_width,
    input  logic [127:0] error_counts,
    input  logic [31:0]  bit_count
);

    // ADDRESSES
    localparam logic [5:0] CONTROL  = 6'h00;
    localparam logic [5:0] PI       = 6'h03;
    localparam logic [5:0] EDGE     = 6'h04;
    localparam logic [5:0] LINE     = 6'h08;  // 8 registers

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_train     <= 1'b0;
            start_vref      <= 1'b0;
            start_align     <= 1'b0;
            clear_counts    <= 1'b0;
            override        <= 1'b0;
            mode_override   <= 1'b0;
            mode_value      <= '0;
            pi_write        <= 1'b0;
            pi_value        <= '0;
            pi_start        <= '0;
            dq_deskew_set   <= {8{5'd16}};
            edge_deskew_set <= 5'd16;
            vref_a_set      <= {8{6'd32}};
            vref_b_set      <= {8{6'd32}};
            slip_set        <= '0;
        end else begin
            start_train  <= 1'b0;
            start_vref   <= 1'b0;
            start_align  <= 1'b0;
            clear_counts <= 1'b0;
            pi_write     <= 1'b0;
            if (reg_write) begin
                if (reg_addr == CONTROL) begin
                    start_train   <= reg_wdata[0];
                    start_vref    <= reg_wdata[1];
                    start_align   <= reg_wdata[2];
                    clear_counts  <= reg_wdata[3];
                    override      <= reg_wdata[4];
                    mode_override <= reg_wdata[5];
                    mode_value    <= reg_wdata[7:6];
                end
                if (reg_addr == PI) begin
                    pi_write <= 1'b1;
                    pi_value <= reg_wdata[5:0];
                    pi_start <= reg_wdata[13:8];
                end
                if (reg_addr == EDGE)
                    edge_deskew_set <= reg_wdata[4:0];
                for (int line = 0; line < 8; line++) begin
                    if (reg_addr == LINE + 6'(line)) begin
                        dq_deskew_set[5*line +: 5] <= reg_wdata[4:0];
                        vref_a_set[6*line +: 6]    <= reg_wdata[13:8];
                        vref_b_set[6*line +: 6]    <= reg_wdata[21:16];
                        slip_set[4*line +: 4]      <= reg_wdata[27:24];
                    end
                end
            end
        end
    end

    // READS
    always_comb begin
        logic [2:0] line;
        line      = reg_addr[2:0];
        reg_rdata = '0;
        case (reg_addr[5:3])
            3'd0: begin
                case (reg_addr[2:0])
                    3'd0: reg_rdata = {24'd0, mode_value, mode_override, override, 4'd0};
                    3'd1: reg_rdata = {8'd0, mode, code, timeout_step, retried, fifo_error, deskew_fail, over_range,
                                       no_strobe, locked, done, busy, step};
                    3'd2: reg_rdata = {range_fail, align_fail, vref_fail};
                    3'd3: reg_rdata = {18'd0, pi_start, 2'd0, code};
                    3'd4: reg_rdata = {edge_step, 11'd0, edge_deskew};
                    3'd5: reg_rdata = {lock_updates, 2'd0, lock_code, gate};
                    3'd6: reg_rdata = bit_count;
                    3'd7: reg_rdata = 32'(vote_sum);
                    default: reg_rdata = '0;
                endcase
            end
            3'd1: reg_rdata = {4'd0, slip[4*line +: 4], 2'd0, vref_b[6*line +: 6], 2'd0, vref_a[6*line +: 6], 3'd0,
                               dq_deskew[5*line +: 5]};
            3'd2: reg_rdata = {2'd0, window_width[6*line +: 6], centre_error[8*line +: 8], dq_step[16*line +: 16]};
            3'd3: reg_rdata = {16'd0, error_counts[16*line +: 16]};
            default: reg_rdata = '0;
        endcase
    end

endmodule
