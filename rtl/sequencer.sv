// Start-up sequencer with band search and lock detection, on refclk.

module sequencer #(
    parameter int COUNT_WIDTH      = 13,
    parameter int COUNT_SHIFT      = 7,     // search window of SEARCH_RATIO * 2^COUNT_SHIFT cycles
    parameter int PVT_TARGET_COUNT = 1741,  // 680 MHz at 128 counts per reference period
    parameter int SETTLE_CYCLES    = 16,
    parameter int MIN_COUNT        = 256,   // fewer search counts means fbclk is missing
    parameter int LOCK_WINDOW      = 512,
    parameter int GOOD_WINDOWS     = 8,
    parameter int ACQUIRE_WINDOWS  = 16,
    parameter int SEARCH_LIMIT     = 4,
    parameter int TIE_COUNTS       = 3      // 1.17 MHz of ring at 128 counts per reference period
) (
    input  logic                   clk,            // refclk
    input  logic                   rst_n,

    // REGISTERS
    input  logic                   enable,
    input  logic                   spread_enable,
    input  logic                   manual,
    input  logic [4:0]             ratio_integer,
    input  logic [23:0]            ratio_fraction,
    input  logic                   ratio_written,
    input  logic [15:0]            spread_step,
    input  logic [11:0]            spread_steps,
    input  logic [3:0]             manual_band,
    input  logic [1:0]             manual_pvt,
    input  logic [19:0]            startup_wait,

    // COUNT WINDOWS
    output logic                   window_run,
    output logic                   window_long,
    input  logic                   window_done,
    input  logic [COUNT_WIDTH-1:0] window_count,
    input  logic                   window_missing,  // fbclk has stopped

    // FBCLK DOMAIN
    output logic                   fb_domain_on,
    output logic                   mash_enable,
    output logic                   spread_run,
    input  logic                   config_settled,
    input  logic                   config_timeout,

    // STATUS
    output logic [2:0]             state,
    output logic                   locked,
    output logic                   lock_lost,      // one cycle
    output logic                   cal_fail,
    output logic                   lock_fail,
    output logic                   feedback_fail,
    output logic [COUNT_WIDTH-1:0] last_count,

    // ANALOG
    output logic                   bias_en,
    output logic                   cp_en,
    output logic                   cal_force,
    output logic [3:0]             band,
    output logic [1:0]             pvt
);

    localparam logic [2:0] OFF = 3'd0, START = 3'd1, SEARCH = 3'd2, RELEASE = 3'd3,
                           ACQUIRE = 3'd4, LOCKED = 3'd5, FAIL = 3'd6;
    localparam logic [2:0] SYNC = 3'd0, PVT_STEP = 3'd1, BANK = 3'd2, PAIR_LOW = 3'd3, PAIR_HIGH = 3'd4;

    localparam int WINDOW_WIDTH = $clog2(ACQUIRE_WINDOWS + 1);
    localparam int GOOD_WIDTH   = $clog2(GOOD_WINDOWS + 1);
    localparam int SEARCH_WIDTH = $clog2(SEARCH_LIMIT + 1);
    localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);

    logic [2:0]              search_step;
    logic [19:0]             wait_count;
    logic [SETTLE_WIDTH-1:0] settle;
    logic                    measuring;
    logic [1:0]              bank_bit;
    logic [3:0]              bank_result;
    logic [1:0]              best_pvt;
    logic                    retried;        // the bank was searched again at the next PVT code
    logic [COUNT_WIDTH-1:0]  best_error, count_low;
    logic [GOOD_WIDTH-1:0]   good;
    logic [WINDOW_WIDTH-1:0] windows;
    logic [SEARCH_WIDTH-1:0] searches;
    logic signed [2:0]       slip;           // fbclk edges gained on refclk since lock

    // SEARCH TARGET
    // The search window is the search ratio times 2^COUNT_SHIFT reference cycles, so the
    // count is the ring frequency in reference periods with COUNT_SHIFT fraction bits.
    logic [27:0]            depth;
    logic [28:0]            ratio, centre;
    logic [COUNT_WIDTH-1:0] target;

    assign depth  = spread_step * spread_steps;
    assign ratio  = {ratio_integer, ratio_fraction};
    assign centre = !spread_enable           ? ratio :
                    (ratio > {2'b00, depth[27:1]}) ? ratio - {2'b00, depth[27:1]} : '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            target <= '0;
        else
            target <= COUNT_WIDTH'(({1'b0, centre} + (30'd1 << (23 - COUNT_SHIFT))) >> (24 - COUNT_SHIFT));
    end

    // COUNT JUDGEMENT
    logic [COUNT_WIDTH-1:0] pvt_error, distance_low, distance_high, spacing;
    logic                   lock_good, too_few_counts, faster_than_target;
    logic [3:0]             bank_trial, pair_low_code, picked_band;
    logic [COUNT_WIDTH-1:0] nearest_distance, tie_gap;
    logic                   nearer_low, near_tie, pick_low, target_missed, target_below, retry_possible;
    logic [1:0]             retry_pvt;
    logic signed [2:0]      window_error, slip_next;
    logic                   slip_good;

    assign pvt_error = (window_count > COUNT_WIDTH'(PVT_TARGET_COUNT)) ?
                       window_count - COUNT_WIDTH'(PVT_TARGET_COUNT) :
                       COUNT_WIDTH'(PVT_TARGET_COUNT) - window_count;
    assign too_few_counts      = window_count < COUNT_WIDTH'(MIN_COUNT);
    assign faster_than_target = window_count > target;
    assign lock_good = (window_count >= COUNT_WIDTH'(LOCK_WINDOW - 1)) &&
                       (window_count <= COUNT_WIDTH'(LOCK_WINDOW + 1));

    // In lock the phase error stays under half a reference period, so fbclk and refclk never
    // differ by more than one edge. A running sum of the window errors beyond one count is a
    // slow cycle slip that every window alone would pass.
    assign window_error = lock_good ? 3'(window_count - COUNT_WIDTH'(LOCK_WINDOW)) : '0;
    assign slip_next    = slip + window_error;
    assign slip_good    = slip_next >= -3'sd1 && slip_next <= 3'sd1;

    // Higher bank codes add capacitance, so the ring slows as the code rises. BANK_RESULT is
    // the highest code found faster than the target, and the pair measured last is that code
    // and the next one (or codes 14 and 15 at the top of the bank).
    assign bank_trial    = (bank_bit == 2'd0) ? bank_result : (bank_result | (4'd1 << (bank_bit - 1'b1)));
    assign pair_low_code = (bank_result == 4'd15) ? 4'd14 : bank_result;

    // PAIR_HIGH: COUNT_LOW is the faster code, WINDOW_COUNT the slower one.
    assign distance_low     = (count_low > target) ? count_low - target : target - count_low;
    assign distance_high    = (window_count > target) ? window_count - target : target - window_count;
    assign spacing          = (count_low > window_count) ? count_low - window_count : '0;
    assign nearer_low       = distance_low <= distance_high;
    assign nearest_distance = nearer_low ? distance_low : distance_high;
    assign tie_gap          = nearer_low ? distance_high - distance_low : distance_low - distance_high;

    // A near tie across the target goes to the slower code. Its lock point lies below VMID,
    // nearer the middle of the pump's window (0.25 to 1.45 V) and away from the top, where
    // the pump runs out of headroom at ss.
    assign near_tie    = window_count <= target && target <= count_low && tie_gap <= COUNT_WIDTH'(TIE_COUNTS);
    assign pick_low    = nearer_low && !near_tie;
    assign picked_band = pick_low ? band - 1'b1 : band;

    // A target beyond the pair by more than half its spacing is one that no band of this PVT
    // code reaches. More PVT legs make the ring faster, so the retry takes the next code down
    // for a target below the slower code and the next code up for one above the faster.
    assign target_missed  = {nearest_distance, 1'b0} > {1'b0, spacing};
    assign target_below   = target < window_count;
    assign retry_possible = target_below ? pvt != 2'd0 : pvt != 2'd3;
    assign retry_pvt      = target_below ? pvt - 1'b1 : pvt + 1'b1;

    // OUTPUTS OF STATE
    assign mash_enable = state == RELEASE || state == ACQUIRE || state == LOCKED;
    assign spread_run  = state == LOCKED && spread_enable;
    assign window_long = state == SEARCH;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= OFF;
            search_step   <= SYNC;
            wait_count    <= '0;
            settle        <= '0;
            measuring     <= 1'b0;
            window_run    <= 1'b0;
            bank_bit      <= '0;
            bank_result   <= '0;
            best_pvt      <= '0;
            retried       <= 1'b0;
            best_error    <= '0;
            count_low     <= '0;
            good          <= '0;
            windows       <= '0;
            searches      <= '0;
            slip          <= '0;
            fb_domain_on  <= 1'b0;
            locked        <= 1'b0;
            lock_lost     <= 1'b0;
            cal_fail      <= 1'b0;
            lock_fail     <= 1'b0;
            feedback_fail <= 1'b0;
            last_count    <= '0;
            bias_en       <= 1'b0;
            cp_en         <= 1'b0;
            cal_force     <= 1'b0;
            band          <= 4'd8;
            pvt           <= 2'd0;
        end else begin
            lock_lost <= 1'b0;
            if (window_done)
                last_count <= window_count;

            if (!enable) begin
                // OFF
                state        <= OFF;
                search_step  <= SYNC;
                measuring    <= 1'b0;
                window_run   <= 1'b0;
                fb_domain_on <= 1'b0;
                locked       <= 1'b0;
                bias_en      <= 1'b0;
                cp_en        <= 1'b0;
                cal_force    <= 1'b0;
                band         <= 4'd8;
                pvt          <= 2'd0;
            end else if (ratio_written && state != OFF && state != START) begin
                // RESTART
                // A new ratio needs a new band, so spread stops and band search starts over.
                state         <= SEARCH;
                search_step   <= SYNC;
                measuring     <= 1'b0;
                window_run    <= 1'b0;
                searches      <= '0;
                locked        <= 1'b0;
                cal_fail      <= 1'b0;
                lock_fail     <= 1'b0;
                feedback_fail <= 1'b0;
                cp_en         <= 1'b0;
                cal_force     <= 1'b1;
            end else begin
                case (state)
                    OFF: begin
                        state         <= START;
                        wait_count    <= startup_wait;
                        searches      <= '0;
                        cal_fail      <= 1'b0;
                        lock_fail     <= 1'b0;
                        feedback_fail <= 1'b0;
                        bias_en       <= 1'b1;
                        cal_force     <= 1'b1;
                    end

                    // BIAS AND REGULATOR START
                    START: begin
                        if (wait_count != '0) begin
                            wait_count <= wait_count - 1'b1;
                        end else begin
                            state        <= SEARCH;
                            search_step  <= SYNC;
                            fb_domain_on <= 1'b1;
                        end
                    end

                    // BAND SEARCH
                    SEARCH: begin
                        if (search_step == SYNC) begin
                            if (config_timeout) begin
                                state         <= FAIL;
                                feedback_fail <= 1'b1;
                            end else if (config_settled && manual) begin
                                band  <= manual_band;
                                pvt   <= manual_pvt;
                                state <= RELEASE;
                            end else if (config_settled) begin
                                search_step <= PVT_STEP;
                                retried     <= 1'b0;
                                band        <= 4'd8;
                                pvt         <= 2'd0;
                                settle      <= SETTLE_WIDTH'(SETTLE_CYCLES);
                                measuring   <= 1'b1;
                            end
                        end else if (measuring && window_missing) begin
                            state         <= FAIL;
                            feedback_fail <= 1'b1;
                            measuring     <= 1'b0;
                            window_run    <= 1'b0;
                        end else if (measuring && settle != '0) begin
                            settle <= settle - 1'b1;
                        end else if (measuring && !window_done) begin
                            window_run <= 1'b1;
                        end else if (measuring) begin
                            window_run <= 1'b0;
                            settle     <= SETTLE_WIDTH'(SETTLE_CYCLES);
                            if (too_few_counts) begin
                                state         <= FAIL;
                                feedback_fail <= 1'b1;
                                measuring     <= 1'b0;
                            end else begin
                                case (search_step)
                                    PVT_STEP: begin
                                        if (pvt == 2'd0 || pvt_error < best_error) begin
                                            best_pvt   <= pvt;
                                            best_error <= pvt_error;
                                        end
                                        if (pvt != 2'd3) begin
                                            pvt <= pvt + 1'b1;
                                        end else begin
                                            pvt         <= (pvt_error < best_error) ? pvt : best_pvt;
                                            search_step <= BANK;
                                            bank_result <= 4'd0;
                                            bank_bit    <= 2'd3;
                                            band        <= 4'd8;
                                        end
                                    end

                                    BANK: begin
                                        if (faster_than_target) begin
                                            bank_result <= band;
                                            if (bank_bit != 2'd0)
                                                band <= band | (4'd1 << (bank_bit - 1'b1));
                                            else
                                                band <= (band == 4'd15) ? 4'd14 : band;
                                        end else begin
                                            band <= (bank_bit == 2'd0) ? pair_low_code : bank_trial;
                                        end
                                        if (bank_bit != 2'd0)
                                            bank_bit <= bank_bit - 1'b1;
                                        else
                                            search_step <= PAIR_LOW;
                                    end

                                    PAIR_LOW: begin
                                        count_low   <= window_count;
                                        band        <= band + 1'b1;
                                        search_step <= PAIR_HIGH;
                                    end

                                    default: begin
                                        if (target_missed && !retried && retry_possible) begin
                                            pvt         <= retry_pvt;
                                            retried     <= 1'b1;
                                            search_step <= BANK;
                                            bank_result <= 4'd0;
                                            bank_bit    <= 2'd3;
                                            band        <= 4'd8;
                                        end else begin
                                            band      <= picked_band;
                                            measuring <= 1'b0;
                                            if (target_missed) begin
                                                state    <= FAIL;
                                                cal_fail <= 1'b1;
                                            end else begin
                                                state <= RELEASE;
                                            end
                                        end
                                    end
                                endcase
                            end
                        end
                    end

                    // RELEASE
                    // The ratio reaches the divider before the pump starts.
                    RELEASE: begin
                        if (config_timeout) begin
                            state         <= FAIL;
                            feedback_fail <= 1'b1;
                        end else if (config_settled) begin
                            state      <= ACQUIRE;
                            cal_force  <= 1'b0;
                            cp_en      <= 1'b1;
                            window_run <= 1'b1;
                            good       <= '0;
                            windows    <= '0;
                        end
                    end

                    // ACQUIRE
                    ACQUIRE: begin
                        if (window_missing) begin
                            state         <= FAIL;
                            feedback_fail <= 1'b1;
                            window_run    <= 1'b0;
                            cp_en         <= 1'b0;
                            cal_force     <= 1'b1;
                        end else if (window_done) begin
                            windows <= windows + 1'b1;
                            good    <= lock_good ? good + 1'b1 : '0;
                            if (lock_good && good == GOOD_WIDTH'(GOOD_WINDOWS - 1)) begin
                                state    <= LOCKED;
                                locked   <= 1'b1;
                                searches <= '0;
                                slip     <= '0;
                            end else if (windows == WINDOW_WIDTH'(ACQUIRE_WINDOWS - 1)) begin
                                window_run <= 1'b0;
                                cp_en      <= 1'b0;
                                cal_force  <= 1'b1;
                                if (searches == SEARCH_WIDTH'(SEARCH_LIMIT - 1)) begin
                                    state     <= FAIL;
                                    lock_fail <= 1'b1;
                                end else begin
                                    state       <= SEARCH;
                                    search_step <= SYNC;
                                    searches    <= searches + 1'b1;
                                end
                            end
                        end
                    end

                    // LOCKED
                    LOCKED: begin
                        if (window_missing || (window_done && !(lock_good && slip_good))) begin
                            state       <= SEARCH;
                            search_step <= SYNC;
                            locked      <= 1'b0;
                            lock_lost   <= 1'b1;
                            window_run  <= 1'b0;
                            cp_en       <= 1'b0;
                            cal_force   <= 1'b1;
                        end else if (window_done) begin
                            slip <= slip_next;
                        end
                    end

                    // FAIL
                    // VCTRL is held at VMID and the pump stays off until a ratio write or an off.
                    default: begin
                        state      <= FAIL;
                        window_run <= 1'b0;
                        measuring  <= 1'b0;
                        cp_en      <= 1'b0;
                        cal_force  <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
