* thetaclk closed loop on transistors with the modulator RTL
.include header.spice
.include netlist.spice
.include analog/ring.spice
.include analog/divider.spice
.include analog/pll.spice
.include benches/drivers.spice

.param stop=100n
.param step=27p
.param band=8
.param pvt=2
.param preset=0.9

* SUPPLIES
* The bench drivers have their own supply, so i(vdd) is the loop's alone.
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* REFERENCE
* stimulus.inc holds the source refsource, written by the bench as a list of edges
.include stimulus.inc
xrefdriver refsource refclk vdrv 0 clock_driver

* CODES AND STATIC PINS
vband0 band0_src 0 {vdd * (band - 2 * floor(band / 2))}
vband1 band1_src 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vband2 band2_src 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vband3 band3_src 0 {vdd * (floor(band / 8) - 2 * floor(band / 16))}
vpvt0 pvt0_src 0 {vdd * (pvt - 2 * floor(pvt / 2))}
vpvt1 pvt1_src 0 {vdd * (floor(pvt / 2) - 2 * floor(pvt / 4))}
vpvt0b pvt0b_src 0 {vdd * (1 - (pvt - 2 * floor(pvt / 2)))}
vpvt1b pvt1b_src 0 {vdd * (1 - (floor(pvt / 2) - 2 * floor(pvt / 4)))}
xband0 band0_src band0 vdrv 0 logic_driver
xband1 band1_src band1 vdrv 0 logic_driver
xband2 band2_src band2 vdrv 0 logic_driver
xband3 band3_src band3 vdrv 0 logic_driver
xpvt0 pvt0_src pvt0 vdrv 0 logic_driver
xpvt1 pvt1_src pvt1 vdrv 0 logic_driver
xpvt0b pvt0b_src pvt0b vdrv 0 logic_driver
xpvt1b pvt1b_src pvt1b vdrv 0 logic_driver
ven en_src 0 {vdd}
xen en_src en vdrv 0 logic_driver
vcpen cp_en_src 0 {vdd}
xcpen cp_en_src cp_en vdrv 0 logic_driver
vforce force_src 0 0
xforce force_src force vdrv 0 logic_driver

* LOOP
xpll vdd 0 en refclk p0 p1 p2 p3 p4 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b
+ cp_en force fbclk clk_i clk_q vctrl pll
cload_i clk_i 0 150f $ serializer
cload_q clk_q 0 150f

* MODULATOR
* mash_cosim.vvp is the MASH 1-1 at 14.8, built by the bench into the run folder.
* d_cosim maps vectors MSB first.
vreset reset_src 0 pwl(0 0 5n 0 5.1n {vdd})
abridge_in [reset_src fbclk] [reset_d fbclk_d] adc_logic
amash [reset_d fbclk_d] [pd4 pd3 pd2 pd1 pd0] mash
abridge_out [pd0 pd1 pd2 pd3 pd4] [pa0 pa1 pa2 pa3 pa4] dac_logic
xpdrive0 pa0 p0 vdrv 0 logic_driver
xpdrive1 pa1 p1 vdrv 0 logic_driver
xpdrive2 pa2 p2 vdrv 0 logic_driver
xpdrive3 pa3 p3 vdrv 0 logic_driver
xpdrive4 pa4 p4 vdrv 0 logic_driver
.model adc_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model mash d_cosim simulation="ivlng" sim_args=["mash_cosim.vvp"] delay=300p

* OPERATING POINT
* A ring has no stable operating point, so its nodes are held in one phase of oscillation for
* the operating point only. The filter and the varactor gates start at the preset control
* voltage and the detector starts reset, or a flop left set would pump until the first edge.
* The bias and regulator solve at their own corner.
.ic v(xpll.p0r)=1.1 v(xpll.n0r)=0 v(xpll.p1r)=1.1 v(xpll.n1r)=0
.ic v(xpll.p2r)=0 v(xpll.n2r)=1.1 v(xpll.p3r)=0 v(xpll.n3r)=1.1
.ic v(xpll.xpfd.bu)={vdd} v(xpll.xpfd.bd)={vdd}
.ic v(vctrl)={preset} v(xpll.xlpf.zero)={preset}
.ic v(xpll.xring.x0.g1_p)={preset} v(xpll.xring.x0.g2_p)={preset} v(xpll.xring.x0.g1_n)={preset} v(xpll.xring.x0.g2_n)={preset}
.ic v(xpll.xring.x1.g1_p)={preset} v(xpll.xring.x1.g2_p)={preset} v(xpll.xring.x1.g1_n)={preset} v(xpll.xring.x1.g2_n)={preset}
.ic v(xpll.xring.x2.g1_p)={preset} v(xpll.xring.x2.g2_p)={preset} v(xpll.xring.x2.g1_n)={preset} v(xpll.xring.x2.g2_n)={preset}
.ic v(xpll.xring.x3.g1_p)={preset} v(xpll.xring.x3.g2_p)={preset} v(xpll.xring.x3.g1_n)={preset} v(xpll.xring.x3.g2_n)={preset}

* XSPICE parts make ngspice cut trtol to 1, which triples the time points. The bridges'
* edges are breakpoints anyway, so the analog default of 7 is kept. The shunts give the
* bank's switch nodes a DC path when their switches are off.
.options rshunt=1e12 xtrtol=7 klu
.tran {step} {stop} 0 {step}
.control
set num_threads=1
run
wrdata loop.dat v(refclk) v(fbclk) v(vctrl) i(vdd) v(clk_i) v(p0) v(p1) v(p2) v(p3) v(p4)
+ v(xpll.vref) v(xpll.vreg) v(xpll.xlpf.zero) v(xpll.xring.x0.g1_p)
.endc
.end
