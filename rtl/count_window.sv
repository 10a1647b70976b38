// Counts fbclk cycles over windows of refclk cycles from the sampled Gray count.

module count_window #(
    parameter int WIDTH        = 13,
    parameter int LONG_WINDOW  = 3072,  // band search
    parameter int SHORT_WINDOW = 512,   // lock detect
    parameter int STALL_CYCLES = 64     // no fbclk edge for this long means fbclk has stopped
) (
    input  logic             clk,          // refclk
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray_async,   // from the fbclk domain
    input  logic             run,          // windows follow each other while high
    input  logic             long_window,
    output logic             done,
    output logic [WIDTH-1:0] count,
    output logic             missing
);

    localparam int TIMER_WIDTH = $clog2(LONG_WINDOW > SHORT_WINDOW ? LONG_WINDOW : SHORT_WINDOW);
    localparam logic [TIMER_WIDTH-1:0] LONG_LOAD  = TIMER_WIDTH'(LONG_WINDOW - 1);
    localparam logic [TIMER_WIDTH-1:0] SHORT_LOAD = TIMER_WIDTH'(SHORT_WINDOW - 1);

    localparam int IDLE_WIDTH = $clog2(STALL_CYCLES + 1);

    logic [WIDTH-1:0]       gray_sync, sampled, base, binary;
    logic [TIMER_WIDTH-1:0] timer;
    logic                   running;
    logic [IDLE_WIDTH-1:0]  idle;

    synchronizer #(.WIDTH(WIDTH)) gray_synchronizer (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (gray_async),
        .q    (gray_sync)
    );

    function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] gray);
        logic [WIDTH-1:0] value;
        value[WIDTH-1] = gray[WIDTH-1];
        for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
            value[bit_index] = value[bit_index+1] ^ gray[bit_index];
        return value;
    endfunction

    assign binary  = gray_to_binary(gray_sync);
    assign missing = idle == IDLE_WIDTH'(STALL_CYCLES);

    // ACTIVITY
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            idle <= '0;
        else if (binary != sampled)
            idle <= '0;
        else if (!missing)
            idle <= idle + 1'b1;
    end

    // WINDOWS
    // The count is the difference of two samples, so it holds modulo 2^WIDTH.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sampled <= '0;
            base    <= '0;
            timer   <= '0;
            running <= 1'b0;
            done    <= 1'b0;
            count   <= '0;
        end else begin
            sampled <= binary;
            done    <= 1'b0;
            if (!run) begin
                running <= 1'b0;
            end else if (!running) begin
                running <= 1'b1;
                base    <= sampled;
                timer   <= long_window ? LONG_LOAD : SHORT_LOAD;
            end else if (timer == '0) begin
                done  <= 1'b1;
                count <= sampled - base;
                base  <= sampled;
                timer <= long_window ? LONG_LOAD : SHORT_LOAD;
            end else begin
                timer <= timer - 1'b1;
            end
        end
    end

endmodule
