// Configuration handshake from refclk to fbclk, cleared on both sides without fbclk.

module config_crossing #(
    parameter int WIDTH   = 59,
    parameter int TIMEOUT = 128   // refclk cycles
) (
    input  logic             clk,        // refclk
    input  logic             rst_n,
    input  logic             clear,      // the fbclk domain is off
    input  logic [WIDTH-1:0] desired,
    output logic             settled,    // the fbclk side holds DESIRED
    output logic             timeout,    // a transfer has waited TIMEOUT cycles
    input  logic             fb_clk,
    input  logic             fb_rst_n,
    output logic [WIDTH-1:0] fb_config
);

    localparam int TIMER_WIDTH = $clog2(TIMEOUT + 1);

    logic [WIDTH-1:0]       sent;
    logic                   request, acknowledge, acknowledge_sync, request_sync;
    logic [TIMER_WIDTH-1:0] waited;
    logic                   busy;

    // REFCLK SIDE
    synchronizer acknowledge_synchronizer (
        .clk  (clk),
        .rst_n(rst_n),
        .d    (acknowledge),
        .q    (acknowledge_sync)
    );

    assign busy    = request != acknowledge_sync;
    assign settled = !busy && desired == sent;

    // SENT stays still while a transfer is pending, so the fbclk side copies a stable word.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sent    <= '0;
            request <= 1'b0;
            waited  <= '0;
            timeout <= 1'b0;
        end else if (clear) begin
            sent    <= '0;
            request <= 1'b0;
            waited  <= '0;
            timeout <= 1'b0;
        end else if (busy) begin
            if (waited == TIMER_WIDTH'(TIMEOUT))
                timeout <= 1'b1;
            else
                waited <= waited + 1'b1;
        end else begin
            waited  <= '0;
            timeout <= 1'b0;
            if (desired != sent) begin
                sent    <= desired;
                request <= !request;
            end
        end
    end

    // FBCLK SIDE
    synchronizer request_synchronizer (
        .clk  (fb_clk),
        .rst_n(fb_rst_n),
        .d    (request),
        .q    (request_sync)
    );

    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            fb_config   <= '0;
            acknowledge <= 1'b0;
        end else if (request_sync != acknowledge) begin
            fb_config   <= sent;
            acknowledge <= request_sync;
        end
    end

endmodule
