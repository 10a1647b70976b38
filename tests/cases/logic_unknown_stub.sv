// Stand-in for the logic with band left undriven and p never assigned, so the reset test has nine unknown bits to find.

module thetaclk_logic (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        fbclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        bias_en,
    output wire  [3:0]  band,
    output logic [1:0]  pvt,
    output logic        cp_en,
    output logic        cal_force,
    output logic [4:0]  p
);

    logic [4:0] ratio;

    assign prdata    = '0;
    assign pready    = 1'b1;
    assign pslverr   = 1'b0;
    assign bias_en   = 1'b0;
    assign pvt       = 2'd0;
    assign cp_en     = 1'b0;
    assign cal_force = 1'b0;
    assign p         = ratio;

endmodule
