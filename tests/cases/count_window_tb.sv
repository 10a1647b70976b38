// Counts a free-running fbclk of a set period over search and lock windows, then stops it.

`timescale 1ns/1ps

module count_window_tb #(
    parameter int FB_PERIOD_PS = 34360,
    parameter int LONG_WINDOW  = 3072,
    parameter int SHORT_WINDOW = 512
);

    logic        refclk = 1'b0, fbclk = 1'b0, rst_n = 1'b0;
    logic        fb_running = 1'b1;
    logic        run = 1'b0, long_window = 1'b0;
    logic        done, missing;
    logic [12:0] gray, count;
    int          cycles;

    gray_counter #(.WIDTH(13)) counter (
        .clk  (fbclk),
        .rst_n(rst_n),
        .gray (gray)
    );

    count_window #(.WIDTH(13), .LONG_WINDOW(LONG_WINDOW), .SHORT_WINDOW(SHORT_WINDOW)) window (
        .clk        (refclk),
        .rst_n      (rst_n),
        .gray_async (gray),
        .run        (run),
        .long_window(long_window),
        .done       (done),
        .count      (count),
        .missing    (missing)
    );

    always #10 refclk = ~refclk;

    initial begin
        #3.3;
        forever begin
            #(FB_PERIOD_PS / 2000.0) fbclk = fb_running ? ~fbclk : fbclk;
        end
    end

    // WINDOWS
    // One search window, then three lock windows back to back, each with its own length in cycles.
    initial begin
        repeat (3) @(posedge refclk);
        rst_n = 1'b1;
        repeat (10) @(posedge refclk);
        long_window <= 1'b1;
        run <= 1'b1;
        cycles = 0;
        do begin @(posedge refclk); cycles++; end while (!done);
        $display("long %0d %0d", count, cycles);
        run <= 1'b0;
        repeat (5) @(posedge refclk);
        long_window <= 1'b0;
        run <= 1'b1;
        repeat (3) begin
            cycles = 0;
            do begin @(posedge refclk); cycles++; end while (!done);
            $display("short %0d %0d", count, cycles);
        end
        run <= 1'b0;

        // FBCLK STOPS
        if (missing) $display("missing while running");
        fb_running = 1'b0;
        cycles = 0;
        do begin @(posedge refclk); cycles++; end while (!missing && cycles < 1000);
        $display("stopped %0d", cycles);
        $finish;
    end

endmodule
