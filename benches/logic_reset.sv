// Reset test of the logic: marks every output bit that is ever X or Z, with fbclk held still.

`timescale 1ns/1ps

module logic_reset #(
    parameter bit FBCLK_LEVEL = 1'b0,
    parameter int CYCLES      = 400     // refclk cycles in each phase
);

    localparam int OUTPUT_BITS = 49;

    logic        refclk = 1'b0;
    logic        rst_n = 1'b0;
    logic        fbclk = FBCLK_LEVEL;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;

    logic [31:0] prdata;
    logic        pready, pslverr, bias_en, cp_en, cal_force;
    logic [3:0]  band;
    logic [1:0]  pvt;
    logic [4:0]  p;

    logic [OUTPUT_BITS-1:0] outputs, ever_unknown = '0;
    int                     samples = 0;
    logic [31:0]            status;

    thetaclk_logic dut (
        .refclk   (refclk),
        .rst_n    (rst_n),
        .fbclk    (fbclk),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .paddr    (paddr),
        .pwdata   (pwdata),
        .prdata   (prdata),
        .pready   (pready),
        .pslverr  (pslverr),
        .bias_en  (bias_en),
        .band     (band),
        .pvt      (pvt),
        .cp_en    (cp_en),
        .cal_force(cal_force),
        .p        (p)
    );

    assign outputs = {prdata, pready, pslverr, bias_en, band, pvt, cp_en, cal_force, p};

    always #10 refclk = ~refclk;

    // SAMPLING
    // Every bit is looked at on each falling edge from the first one, reset included.
    always @(negedge refclk) begin
        samples++;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if ($isunknown(outputs[bit_index]))
                ever_unknown[bit_index] = 1'b1;
    end

    task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data,
                       output logic [31:0] read_data);
        @(negedge refclk);
        psel = 1'b1;  pwrite = write;  paddr = address;  pwdata = data;
        @(negedge refclk);
        penable = 1'b1;
        #1 read_data = prdata;
        @(negedge refclk);
        psel = 1'b0;  penable = 1'b0;  pwrite = 1'b0;  paddr = '0;  pwdata = '0;
    endtask

    // SEQUENCE
    // Reset, idle, then on with a short start-up so the sequencer meets the stopped fbclk, then off.
    initial begin
        repeat (5) @(negedge refclk);
        rst_n = 1'b1;
        repeat (CYCLES) @(negedge refclk);
        apb(1'b1, 8'h10, 32'd20, status);
        apb(1'b1, 8'h00, 32'd1, status);
        repeat (CYCLES) @(negedge refclk);
        apb(1'b0, 8'h14, 32'd0, status);
        $display("status = %0d", status);
        apb(1'b1, 8'h00, 32'd0, status);
        repeat (CYCLES) @(negedge refclk);
        $display("samples = %0d", samples);
        $display("unknown_bits = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
