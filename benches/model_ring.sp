* thetaclk model bench: ring with its level shifters, buffers and divider under code and control staircases
* stimulus.inc holds the band, PVT and control sources and the options line. ring.txt gets the
* four stage differences, VREG, VMID, the control source's current, clk_i and fbclk.
.include header.spice
.include netlist.spice
.include analog/ring.spice
.include analog/divider.spice
.include benches/drivers.spice
.include stimulus.inc

.param stop=100n
.param step=27p

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xbias vdd 0 vdd vbg vref vmid ibias_cp ibias_ldo bias
xldo vdd 0 vdd vref ibias_ldo vreg ldo
xladder vreg 0 vb1 vb2 vb_ladder
* pump bias input
xpump_in ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CONTROL
rvctrl vctrl_src vctrl 100 $ source impedance of the staircase

* OSCILLATOR AS IN THE LOOP
xring vctrl vb1 vb2 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b p0r n0r p1r n1r p2r n2r p3r n3r vreg 0 ring
xshift0 p0r n0r s0 vdd vreg 0 lvlshift
xshift1 p1r n1r s1 vdd vreg 0 lvlshift
xshift2 p2r n2r s2 vdd vreg 0 lvlshift
xshift3 p3r n3r s3 vdd vreg 0 lvlshift
xbuffer0 s0 clk_i vdd 0 outbuf
xbuffer1 s1 spare1 vdd 0 outbuf
xbuffer2 s2 clk_q vdd 0 outbuf
xbuffer3 s3 spare3 vdd 0 outbuf
cload_i clk_i 0 150f $ serializer
cload_q clk_q 0 150f $ serializer
cw_fin clk_i 0 5f $ wire load estimate, buffer to divider

* DIVIDER AT RATIO 15, ITS BITS FROM FLOPS
vp0 p0_src 0 {vdd}
vp1 p1_src 0 {vdd}
vp2 p2_src 0 {vdd}
vp3 p3_src 0 {vdd}
vp4 p4_src 0 0
xdp0 p0_src p0 vdd 0 logic_driver
xdp1 p1_src p1 vdd 0 logic_driver
xdp2 p2_src p2 vdd 0 logic_driver
xdp3 p3_src p3 vdd 0 logic_driver
xdp4 p4_src p4 vdd 0 logic_driver
xdivider clk_i fbclk p0 p1 p2 p3 p4 vdd 0 divider
cw_fbclk fbclk 0 8f $ wire load estimate
* detector and logic inputs on fbclk
xfbload fbclk fbload vdd 0 logic_driver

* the ring sits at its metastable point after the operating point, so kick it
ikick_p 0 p0r pwl(0 0 0.1n 100u 0.6n 100u 0.7n 0)
ikick_n n0r 0 pwl(0 0 0.1n 100u 0.6n 100u 0.7n 0)

* KLU runs this deck about 10% faster than the default solver. Once the bank's terminals had
* designed levels the two read the same frequencies within 2e-5 over a band change (tt,
* schematic, hand runs build/hand/settle-tt against settle-tt-klu).
.options klu
.tran {step} {stop}

.control
set num_threads=1
run
let d0 = v(p0r) - v(n0r)
let d1 = v(p1r) - v(n1r)
let d2 = v(p2r) - v(n2r)
let d3 = v(p3r) - v(n3r)
wrdata ring.txt d0 d1 d2 d3 v(vreg) v(vmid) i(vvctrl) v(clk_i) v(fbclk)
.endc
.end
