* thetaclk loop with its pump off, stepping codes and control voltage
.include header.spice
.include netlist.spice
.include analog/ring.spice
.include analog/divider.spice
.include analog/pll.spice
.include benches/drivers.spice

.param stop=100n
.param step=27p

* SUPPLIES
* The bench drivers have their own supply, so i(vdd) is the loop's alone.
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}

* STAIRCASES
* stimulus.inc holds the sources band0_src to band3_src, pvt0_src, pvt1_src, pvt0b_src,
* pvt1b_src and vctrl_src, written by the bench for each run
.include stimulus.inc
xband0 band0_src band0 vdrv 0 logic_driver
xband1 band1_src band1 vdrv 0 logic_driver
xband2 band2_src band2 vdrv 0 logic_driver
xband3 band3_src band3 vdrv 0 logic_driver
xpvt0 pvt0_src pvt0 vdrv 0 logic_driver
xpvt1 pvt1_src pvt1 vdrv 0 logic_driver
xpvt0b pvt0b_src pvt0b vdrv 0 logic_driver
xpvt1b pvt1b_src pvt1b vdrv 0 logic_driver
rcontrol vctrl_src vctrl 100

* STATIC PINS
* enabled, pump off, not forced, reference low, ratio 15
ven en_src 0 {vdd}
xen en_src en vdrv 0 logic_driver
vcpen cp_en_src 0 0
xcpen cp_en_src cp_en vdrv 0 logic_driver
vforce force_src 0 0
xforce force_src force vdrv 0 logic_driver
vrefsource refsource 0 0
xrefdriver refsource refclk vdrv 0 clock_driver
vratio1 one 0 {vdd}
vratio0 zero 0 0
xp0 one p0 vdrv 0 logic_driver
xp1 one p1 vdrv 0 logic_driver
xp2 one p2 vdrv 0 logic_driver
xp3 one p3 vdrv 0 logic_driver
xp4 zero p4 vdrv 0 logic_driver

* LOOP
xpll vdd 0 en refclk p0 p1 p2 p3 p4 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b
+ cp_en force fbclk clk_i clk_q vctrl pll
cload_i clk_i 0 150f $ serializer
cload_q clk_q 0 150f
xfbload fbclk fbload vdrv 0 logic_driver $ the modulator's clock input

* OPERATING POINT
* A ring has no stable operating point, so its nodes are held in one phase of oscillation for
* the operating point only. The bias and regulator solve at their own corner.
.ic v(xpll.p0r)=1.1 v(xpll.n0r)=0 v(xpll.p1r)=1.1 v(xpll.n1r)=0
.ic v(xpll.p2r)=0 v(xpll.n2r)=1.1 v(xpll.p3r)=0 v(xpll.n3r)=1.1

* the shunts give the bank's switch nodes a DC path when their switches are off
.options rshunt=1e12 klu
.tran {step} {stop} 0 {step}
.control
set num_threads=1
run
wrdata steps.dat v(clk_i) v(fbclk) v(vctrl) v(xpll.vref) v(xpll.vreg)
.endc
.end
