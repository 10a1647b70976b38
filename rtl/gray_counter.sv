// Free-running count of fbclk cycles in Gray code, sampled on refclk.

module gray_counter #(
    parameter int WIDTH = 13
) (
    input  logic             clk,    // fbclk
    input  logic             rst_n,
    output logic [WIDTH-1:0] gray
);

    logic [WIDTH-1:0] binary, binary_next;

    assign binary_next = binary + 1'b1;

    // The Gray value leaves a flop, so the crossing never sees a glitch of the encoder.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

endmodule
