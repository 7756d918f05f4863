// Sequential unsigned divider, one quotient bit a cycle.
module divider #(
    parameter int DIVIDEND_BITS = 20,
    parameter int DIVISOR_BITS  = 12
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     start,
    input  logic [DIVIDEND_BITS-1:0] dividend,
    input  logic [DIVISOR_BITS-1:0]  divisor,
    output logic                     busy,
    output logic [DIVIDEND_BITS-1:0] quotient
);

    localparam int COUNT_BITS = $clog2(DIVIDEND_BITS + 1);

    logic [DIVIDEND_BITS-1:0] remaining;
    logic [DIVISOR_BITS:0]    partial;
    logic [COUNT_BITS-1:0]    count;
    logic [DIVISOR_BITS:0]    trial;

    assign trial = {partial[DIVISOR_BITS-1:0], remaining[DIVIDEND_BITS-1]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            quotient  <= '0;
            remaining <= '0;
            partial   <= '0;
            count     <= '0;
        end else if (start) begin
            busy      <= 1'b1;
            remaining <= dividend;
            partial   <= '0;
            quotient  <= '0;
            count     <= COUNT_BITS'(DIVIDEND_BITS);
        end else if (busy) begin
            remaining <= remaining << 1;
            if (trial >= {1'b0, divisor}) begin
                partial  <= trial - {1'b0, divisor};
                quotient <= {quotient[DIVIDEND_BITS-2:0], 1'b1};
            end else begin
                partial  <= trial;
                quotient <= {quotient[DIVIDEND_BITS-2:0], 1'b0};
            end
            count <= count - 1'b1;
            busy  <= count != COUNT_BITS'(1);
        end
    end

endmodule
