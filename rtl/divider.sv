// Sequential unsigned divider, one quotient bit a cycle.
module divider (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [19:0] dividend,
    input  logic [11:0] divisor,
    output logic        busy,
    output logic [19:0] quotient
);

    logic [19:0] remaining;
    logic [12:0] partial;
    logic [4:0]  count;
    logic [12:0] trial;

    assign trial = {partial[11:0], remaining[19]};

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
            count     <= 5'd20;
        end else if (busy) begin
            remaining <= remaining << 1;
            if (trial >= {1'b0, divisor}) begin
                partial  <= trial - {1'b0, divisor};
                quotient <= {quotient[18:0], 1'b1};
            end else begin
                partial  <= trial;
                quotient <= {quotient[18:0], 1'b0};
            end
            count <= count - 5'd1;
            busy  <= count != 5'd1;
        end
    end

endmodule
