// APB register block of the loop's logic, on refclk.

module apb_registers #(
    parameter int COUNT_WIDTH = 13
) (
    input  logic                   clk,             // pclk = refclk
    input  logic                   rst_n,

    // APB
    input  logic                   psel,
    input  logic                   penable,
    input  logic                   pwrite,
    input  logic [7:0]             paddr,
    input  logic [31:0]            pwdata,
    output logic [31:0]            prdata,
    output logic                   pready,
    output logic                   pslverr,

    // FIELDS
    output logic                   enable,
    output logic                   spread_enable,
    output logic                   manual,
    output logic [4:0]             ratio_integer,
    output logic [23:0]            ratio_fraction,
    output logic                   ratio_written,   // one cycle
    output logic [15:0]            spread_step,
    output logic [11:0]            spread_steps,
    output logic [3:0]             manual_band,
    output logic [1:0]             manual_pvt,
    output logic [19:0]            startup_wait,

    // STATUS
    input  logic [2:0]             state,
    input  logic                   locked,
    input  logic                   lock_lost,
    input  logic                   cal_fail,
    input  logic                   lock_fail,
    input  logic                   feedback_fail,
    input  logic [3:0]             band,
    input  logic [1:0]             pvt,
    input  logic [COUNT_WIDTH-1:0] last_count
);

    localparam logic [7:0] CONTROL = 8'h00, RATIO = 8'h04, SPREAD = 8'h08, MANUAL = 8'h0c,
                           STARTUP = 8'h10, STATUS = 8'h14;

    // RESET VALUES
    // Ratio 14.8, a 5,000 ppm triangle of 800 steps each way at that ratio, and 1.31 ms of
    // start-up, because VREF takes up to 1.02 ms to come within 0.5 mV (slow corner, 105 C).
    localparam logic [4:0]  RATIO_INTEGER_RESET  = 5'd14;
    localparam logic [23:0] RATIO_FRACTION_RESET = 24'd13421773;
    localparam logic [15:0] SPREAD_STEP_RESET    = 16'd1552;
    localparam logic [11:0] SPREAD_STEPS_RESET   = 12'd800;
    localparam logic [19:0] STARTUP_WAIT_RESET   = 20'd65536;

    logic        known, access, write;
    logic        loss_of_lock;
    logic [31:0] read_value;

    assign known  = paddr == CONTROL || paddr == RATIO || paddr == SPREAD || paddr == MANUAL ||
                    paddr == STARTUP || paddr == STATUS;
    assign access = psel && penable;
    assign write  = access && pwrite && known;

    assign pready  = 1'b1;
    assign pslverr = access && !known;

    // READ
    always_comb begin
        case (paddr)
            CONTROL: read_value = {29'd0, manual, spread_enable, enable};
            RATIO:   read_value = {3'd0, ratio_integer, ratio_fraction};
            SPREAD:  read_value = {4'd0, spread_steps, spread_step};
            MANUAL:  read_value = {22'd0, manual_pvt, 4'd0, manual_band};
            STARTUP: read_value = {12'd0, startup_wait};
            STATUS:  read_value = {(16 - COUNT_WIDTH)'(0), last_count, 2'd0, pvt, band,
                                   feedback_fail, lock_fail, cal_fail, loss_of_lock, locked, state};
            default: read_value = '0;
        endcase
    end

    assign prdata = psel ? read_value : '0;

    // WRITE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable         <= 1'b0;
            spread_enable  <= 1'b0;
            manual         <= 1'b0;
            ratio_integer  <= RATIO_INTEGER_RESET;
            ratio_fraction <= RATIO_FRACTION_RESET;
            ratio_written  <= 1'b0;
            spread_step    <= SPREAD_STEP_RESET;
            spread_steps   <= SPREAD_STEPS_RESET;
            manual_band    <= 4'd8;
            manual_pvt     <= 2'd2;
            startup_wait   <= STARTUP_WAIT_RESET;
            loss_of_lock   <= 1'b0;
        end else begin
            ratio_written <= write && paddr == RATIO;
            if (write) begin
                case (paddr)
                    CONTROL: {manual, spread_enable, enable} <= pwdata[2:0];
                    RATIO:   {ratio_integer, ratio_fraction} <= pwdata[28:0];
                    SPREAD:  {spread_steps, spread_step} <= pwdata[27:0];
                    MANUAL:  {manual_pvt, manual_band} <= {pwdata[9:8], pwdata[3:0]};
                    STARTUP: startup_wait <= pwdata[19:0];
                    default: ;
                endcase
            end

            // Loss of lock is sticky and cleared by writing one, and a new loss wins.
            if (lock_lost)
                loss_of_lock <= 1'b1;
            else if (write && paddr == STATUS && pwdata[4])
                loss_of_lock <= 1'b0;
        end
    end

endmodule
