// Triangular down-spread of the divider ratio, stepped once per fbclk cycle.

module spread (
    input  logic        clk,           // fbclk
    input  logic        rst_n,
    input  logic        clear,         // holds the offset at zero
    input  logic        run,           // starts at the next zero and, once low, stops at the next zero
    input  logic [4:0]  integer_part,
    input  logic [23:0] fraction,      // LSB = 2^-24
    input  logic [15:0] step,          // fraction LSBs a cycle
    input  logic [11:0] steps,         // steps each way
    output logic [4:0]  integer_out,
    output logic [23:0] fraction_out
);

    logic [27:0] offset;
    logic [11:0] position;
    logic        active, falling;
    logic [15:0] step_held;
    logic [11:0] steps_held;
    logic [28:0] ratio, lowered;
    logic        at_zero;

    // RATIO LESS OFFSET
    // Borrows from the integer part, and stops at zero for a depth larger than the ratio.
    assign ratio   = {integer_part, fraction};
    assign lowered = (ratio > {1'b0, offset}) ? ratio - {1'b0, offset} : '0;
    assign {integer_out, fraction_out} = lowered;

    // TRIANGLE
    // Step and steps are taken at each zero, so a register write never breaks a period.
    assign at_zero = !active || (falling && position == '0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset     <= '0;
            position   <= '0;
            active     <= 1'b0;
            falling    <= 1'b0;
            step_held  <= '0;
            steps_held <= '0;
        end else if (clear) begin
            offset     <= '0;
            position   <= '0;
            active     <= 1'b0;
            falling    <= 1'b0;
            step_held  <= '0;
            steps_held <= '0;
        end else if (at_zero) begin
            falling <= 1'b0;
            if (run && steps != '0) begin
                active     <= 1'b1;
                step_held  <= step;
                steps_held <= steps;
                position   <= 12'd1;
                offset     <= {12'd0, step};
            end else begin
                active <= 1'b0;
            end
        end else if (!falling && position != steps_held) begin
            position <= position + 1'b1;
            offset   <= offset + {12'd0, step_held};
        end else begin
            falling  <= 1'b1;
            position <= position - 1'b1;
            offset   <= offset - {12'd0, step_held};
        end
    end

endmodule
