// Logic of the loop: registers, sequencer, band search and lock detect on refclk, spread and MASH on fbclk.

module thetaclk_logic (
    input  logic        refclk,      // 50 MHz, also pclk
    input  logic        rst_n,
    input  logic        fbclk,       // divider output

    // APB
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // ANALOG
    output logic        bias_en,     // bias and LDO
    output logic [3:0]  band,
    output logic [1:0]  pvt,
    output logic        cp_en,
    output logic        cal_force,
    output logic [4:0]  p
);

    localparam int COUNT_WIDTH  = 13;
    localparam int SEARCH_RATIO = 24;    // fbclk no faster than 19.2 ns from a 1.25 GHz ring
    localparam int COUNT_SHIFT  = 7;     // 128 counts per reference period, so one is 0.06% at 640 MHz
    localparam int LOCK_WINDOW  = 512;   // a frequency error over 0.4% is two counts
    localparam int CONFIG_WIDTH = 59;

    logic ref_rst_n, fb_rst_n;

    logic                   enable, spread_enable, manual, ratio_written;
    logic [4:0]             ratio_integer;
    logic [23:0]            ratio_fraction;
    logic [15:0]            spread_step;
    logic [11:0]            spread_steps;
    logic [3:0]             manual_band;
    logic [1:0]             manual_pvt;
    logic [19:0]            startup_wait;

    logic [2:0]             state;
    logic                   locked, lock_lost, cal_fail, lock_fail, feedback_fail;
    logic [COUNT_WIDTH-1:0] last_count, window_count, gray;
    logic                   window_run, window_long, window_done, window_missing;
    logic                   fb_domain_on, mash_enable, spread_run, config_settled, config_timeout;
    logic [CONFIG_WIDTH-1:0] desired, fb_config;

    logic                   fb_mash_enable, fb_spread_run;
    logic [4:0]             fb_integer, spread_integer;
    logic [23:0]            fb_fraction, spread_fraction;
    logic [15:0]            fb_step;
    logic [11:0]            fb_steps;

    // RESETS
    // The fbclk domain is held in reset from refclk whenever the loop is off, so it needs no
    // fbclk edge to clear and a stopped fbclk leaves p at the search ratio.
    reset_sync ref_reset (
        .clk   (refclk),
        .arst_n(rst_n),
        .rst_n (ref_rst_n)
    );

    reset_sync fb_reset (
        .clk   (fbclk),
        .arst_n(fb_domain_on),
        .rst_n (fb_rst_n)
    );

    // REFCLK DOMAIN
    apb_registers #(.COUNT_WIDTH(COUNT_WIDTH)) registers (
        .clk           (refclk),
        .rst_n         (ref_rst_n),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .enable        (enable),
        .spread_enable (spread_enable),
        .manual        (manual),
        .ratio_integer (ratio_integer),
        .ratio_fraction(ratio_fraction),
        .ratio_written (ratio_written),
        .spread_step   (spread_step),
        .spread_steps  (spread_steps),
        .manual_band   (manual_band),
        .manual_pvt    (manual_pvt),
        .startup_wait  (startup_wait),
        .state         (state),
        .locked        (locked),
        .lock_lost     (lock_lost),
        .cal_fail      (cal_fail),
        .lock_fail     (lock_fail),
        .feedback_fail (feedback_fail),
        .band          (band),
        .pvt           (pvt),
        .last_count    (last_count)
    );

    sequencer #(
        .COUNT_WIDTH(COUNT_WIDTH),
        .COUNT_SHIFT(COUNT_SHIFT),
        .LOCK_WINDOW(LOCK_WINDOW)
    ) control (
        .clk           (refclk),
        .rst_n         (ref_rst_n),
        .enable        (enable),
        .spread_enable (spread_enable),
        .manual        (manual),
        .ratio_integer (ratio_integer),
        .ratio_fraction(ratio_fraction),
        .ratio_written (ratio_written),
        .spread_step   (spread_step),
        .spread_steps  (spread_steps),
        .manual_band   (manual_band),
        .manual_pvt    (manual_pvt),
        .startup_wait  (startup_wait),
        .window_run    (window_run),
        .window_long   (window_long),
        .window_done   (window_done),
        .window_count  (window_count),
        .window_missing(window_missing),
        .fb_domain_on  (fb_domain_on),
        .mash_enable   (mash_enable),
        .spread_run    (spread_run),
        .config_settled(config_settled),
        .config_timeout(config_timeout),
        .state         (state),
        .locked        (locked),
        .lock_lost     (lock_lost),
        .cal_fail      (cal_fail),
        .lock_fail     (lock_fail),
        .feedback_fail (feedback_fail),
        .last_count    (last_count),
        .bias_en       (bias_en),
        .cp_en         (cp_en),
        .cal_force     (cal_force),
        .band          (band),
        .pvt           (pvt)
    );

    count_window #(
        .WIDTH       (COUNT_WIDTH),
        .LONG_WINDOW (SEARCH_RATIO << COUNT_SHIFT),
        .SHORT_WINDOW(LOCK_WINDOW)
    ) counter (
        .clk        (refclk),
        .rst_n      (ref_rst_n),
        .gray_async (gray),
        .run        (window_run),
        .long_window(window_long),
        .done       (window_done),
        .count      (window_count),
        .missing    (window_missing)
    );

    // CROSSING
    assign desired = {mash_enable, spread_run, ratio_integer, ratio_fraction, spread_step, spread_steps};

    config_crossing #(.WIDTH(CONFIG_WIDTH)) crossing (
        .clk      (refclk),
        .rst_n    (ref_rst_n),
        .clear    (!fb_domain_on),
        .desired  (desired),
        .settled  (config_settled),
        .timeout  (config_timeout),
        .fb_clk   (fbclk),
        .fb_rst_n (fb_rst_n),
        .fb_config(fb_config)
    );

    assign {fb_mash_enable, fb_spread_run, fb_integer, fb_fraction, fb_step, fb_steps} = fb_config;

    // FBCLK DOMAIN
    gray_counter #(.WIDTH(COUNT_WIDTH)) feedback_count (
        .clk  (fbclk),
        .rst_n(fb_rst_n),
        .gray (gray)
    );

    spread profile (
        .clk         (fbclk),
        .rst_n       (fb_rst_n),
        .clear       (!fb_mash_enable),
        .run         (fb_spread_run),
        .integer_part(fb_integer),
        .fraction    (fb_fraction),
        .step        (fb_step),
        .steps       (fb_steps),
        .integer_out (spread_integer),
        .fraction_out(spread_fraction)
    );

    // During band search the modulator is off and p holds the search ratio.
    mash #(.RESET_RATIO(5'(SEARCH_RATIO))) modulator (
        .clk         (fbclk),
        .rst_n       (fb_rst_n),
        .enable      (fb_mash_enable),
        .integer_part(fb_mash_enable ? spread_integer : 5'(SEARCH_RATIO)),
        .fraction    (fb_mash_enable ? spread_fraction : 24'd0),
        .dither_en   (1'b1),
        .p           (p)
    );

endmodule
