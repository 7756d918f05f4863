// Longest run of passing sweep points, kept as a running figure while the points arrive.
module window_scan #(
    parameter int POSITION_BITS = 6,
    parameter int LENGTH_BITS   = 7
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     clear,
    input  logic                     sample,
    input  logic                     pass,
    input  logic [POSITION_BITS-1:0] position,
    input  logic                     close,        // after the last point
    input  logic                     circular,     // at close, the last run continues into the first
    input  logic [POSITION_BITS-1:0] last,         // position of the last point
    output logic [LENGTH_BITS-1:0]   best_length,
    output logic [POSITION_BITS-1:0] best_end
);

    // The run from the first point is held apart until close, where it joins the last run on a circle. It is
    // offered after the runs inside, but wins a tie, as if the points had been walked twice round.
    logic                   seen_fail;
    logic [LENGTH_BITS-1:0] lead;
    logic [LENGTH_BITS-1:0] run;
    logic [LENGTH_BITS-1:0] joined;
    logic [LENGTH_BITS-1:0] run_next;

    assign run_next = run + 1'b1;
    assign joined   = circular ? lead + run : lead;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seen_fail   <= 1'b0;
            lead        <= '0;
            run         <= '0;
            best_length <= '0;
            best_end    <= '0;
        end else if (clear) begin
            seen_fail   <= 1'b0;
            lead        <= '0;
            run         <= '0;
            best_length <= '0;
            best_end    <= '0;
        end else if (sample) begin
            if (!seen_fail) begin
                if (pass)
                    lead <= lead + 1'b1;
                else
                    seen_fail <= 1'b1;
            end else if (pass) begin
                run <= run_next;
                if (run_next > best_length) begin
                    best_length <= run_next;
                    best_end    <= position;
                end
            end else begin
                run <= '0;
            end
        end else if (close) begin
            if (!seen_fail) begin
                best_length <= lead;
                best_end    <= last;
            end else if (joined > best_length || (lead == best_length && lead != '0)) begin
                best_length <= joined;
                best_end    <= POSITION_BITS'(lead - 1'b1);
            end
        end
    end

endmodule
