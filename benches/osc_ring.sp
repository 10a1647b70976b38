* osc ring with its loads under a staircase of codes and control voltage
* stimulus.inc holds the staircases as PWL sources: vvctrl on vctrl_src, vband0 to vband3 on
* band0_src to band3_src, and vpvt0, vpvt1, vpvt0b, vpvt1b on pvt0_src and so on. osc.py writes
* it into each run's folder, because a staircase of a few hundred steps is no .param. For a run
* by hand, any file that defines those sources will do. osc.txt gets the four stage outputs,
* the ring's supply current, VREG and the control source's current.
.include header.spice
.include netlist.spice
.include analog/ring.spice
.include benches/drivers.spice

.param step=27p
.param stop=100n

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xbias vdd 0 vdd vbg vref vmid ibias_cp ibias_ldo bias
xldo vdd 0 vdd vref ibias_ldo vreg_out ldo
* zero-volt probe, reads the ring current alone
vprobe vreg_out vreg 0
xladder vreg_out 0 vb1 vb2 vb_ladder
* pump input that takes the bias current
xpump_in ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CONTROL AND CODES
.include stimulus.inc
* A low source resistance leaves the stage's own feeds to set the settling after a step.
rvctrl vctrl_src vctrl 100
xband0 band0_src band0 vdd 0 logic_driver
xband1 band1_src band1 vdd 0 logic_driver
xband2 band2_src band2 vdd 0 logic_driver
xband3 band3_src band3 vdd 0 logic_driver
xpvt0 pvt0_src pvt0 vdd 0 logic_driver
xpvt0b pvt0b_src pvt0b vdd 0 logic_driver
xpvt1 pvt1_src pvt1 vdd 0 logic_driver
xpvt1b pvt1b_src pvt1b vdd 0 logic_driver

* RING AND ITS LOADS
xring vctrl vb1 vb2 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b p0 n0 p1 n1 p2 n2 p3 n3 vreg 0 ring
xls0 p0 n0 c0 vdd vreg_out 0 lvlshift
xls1 p1 n1 c1 vdd vreg_out 0 lvlshift
xls2 p2 n2 c2 vdd vreg_out 0 lvlshift
xls3 p3 n3 c3 vdd vreg_out 0 lvlshift
xbuf_i c0 clk_i vdd 0 outbuf
xbuf_q c2 clk_q vdd 0 outbuf
cload_i clk_i 0 150f $ serializer load
cload_q clk_q 0 150f $ serializer load
xdiv c0 div vdd 0 divider_input

.subckt divider_input in out vdd vss
* first 2/3 cell's clock input and its own load
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* the ring sits at its metastable point after the operating point, so kick it
ikick_p 0 p0 pwl(0 0 0.1n 100u 0.6n 100u 0.7n 0)
ikick_n n0 0 pwl(0 0 0.1n 100u 0.6n 100u 0.7n 0)

* KLU for speed, as the deck has no .noise
.options method=trap klu
.tran {step} {stop}

.control
set num_threads=1
run
let d0 = v(p0) - v(n0)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
wrdata osc.txt d0 d1 d2 d3 i(vprobe) v(vreg) i(vvctrl)
.endc
.end
