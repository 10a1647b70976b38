// Replays a stimulus file through the spread profile and prints what the modulator would take at each edge.

`timescale 1ns/1ps

module spread_tb #(
    parameter        STIMULUS = "spread_stimulus.hex",  // {rst_n, clear, run, integer, fraction, step, steps} a line
    parameter int    CYCLES   = 100
);

    logic [59:0] stimulus [CYCLES];
    logic        clk = 1'b0;
    logic        rst_n, clear, run;
    logic [4:0]  integer_part, integer_out;
    logic [23:0] fraction, fraction_out;
    logic [15:0] step;
    logic [11:0] steps;

    spread dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .clear       (clear),
        .run         (run),
        .integer_part(integer_part),
        .fraction    (fraction),
        .step        (step),
        .steps       (steps),
        .integer_out (integer_out),
        .fraction_out(fraction_out)
    );

    always #10 clk = ~clk;

    // STIMULUS
    // Inputs change on the falling edge, and the outputs are read just before the rising one.
    initial begin
        $readmemh(STIMULUS, stimulus);
        $display("cycle integer fraction");
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(negedge clk);
            {rst_n, clear, run, integer_part, fraction, step, steps} = stimulus[cycle];
            #9 $display("%0d %0d %0d", cycle, integer_out, fraction_out);
        end
        $finish;
    end

endmodule
