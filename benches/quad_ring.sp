* quad ring outputs clk_i and clk_q under a staircase of codes and control voltage
* stimulus.inc holds the staircases as PWL sources, named as in osc_ring.sp: vvctrl on
* vctrl_src, vband0 to vband3 on band0_src to band3_src, and vpvt0, vpvt1, vpvt0b, vpvt1b on
* pvt0_src and so on. quad.py writes it into each run's folder for the PVT pick, the band
* search and the hold at the lock point. quad.txt gets clk_i, clk_q, VREG and the four stage outputs.
.include header.spice
.include netlist.spice
.include analog/ring.spice
.include benches/drivers.spice
.include stimulus.inc

.param stop=40n

* SUPPLY AND CODES
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xden vdd en vdd 0 logic_driver
xdband3 band3_src band3 vdd 0 logic_driver
xdband2 band2_src band2 vdd 0 logic_driver
xdband1 band1_src band1 vdd 0 logic_driver
xdband0 band0_src band0 vdd 0 logic_driver
xdpvt1 pvt1_src pvt1 vdd 0 logic_driver
xdpvt0 pvt0_src pvt0 vdd 0 logic_driver
xdpvt1b pvt1b_src pvt1b vdd 0 logic_driver
xdpvt0b pvt0b_src pvt0b vdd 0 logic_driver

* BIAS, REGULATOR AND LADDER
xbias vdd 0 en vbg vref vmid ibias_cp ibias_ldo bias
xpump_in ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo vdd 0 en vref ibias_ldo vreg ldo
xladder vreg 0 vb1 vb2 vb_ladder

* CONTROL
* through 1 kohm with the loop filter's C2, as the pump's filter holds it in lock
rctrl vctrl_src vctrl 1k
cctrl vctrl 0 2.5p

* RING, LEVEL SHIFTERS AND OUTPUT BUFFERS
* as in the loop: clk_i from stage 0, clk_q from stage 2, buffers 1 and 3 on their wires only
xring vctrl vb1 vb2 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b p0 n0 p1 n1 p2 n2 p3 n3 vreg 0 ring
xshift0 p0 n0 s0 vdd vreg 0 lvlshift
xshift1 p1 n1 s1 vdd vreg 0 lvlshift
xshift2 p2 n2 s2 vdd vreg 0 lvlshift
xshift3 p3 n3 s3 vdd vreg 0 lvlshift
xbuffer0 s0 clk_i vdd 0 outbuf
xbuffer1 s1 spare1 vdd 0 outbuf
xbuffer2 s2 clk_q vdd 0 outbuf
xbuffer3 s3 spare3 vdd 0 outbuf
cser_i clk_i 0 150f $ serializer load
cser_q clk_q 0 150f $ serializer load
cw_fin clk_i 0 5f $ wire load estimate, buffer to divider
xdiv clk_i fin vdd 0 divider_input

.subckt divider_input in out vdd vss
* first 2/3 cell's clock input and its own load
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* The operating point can leave the ring at its metastable point, so a current kick starts it.
ikickp 0 p0 pwl(0 0 100p 0 150p 1m 600p 1m 650p 0)
ikickn n0 0 pwl(0 0 100p 0 150p 1m 600p 1m 650p 0)

* KLU runs the ring 10 to 20% faster than the default solver, and its frequencies moved by
* 2e-4 or less (tt, schematic, signoff sim runs build/cost/before-pfdcp-head against
* after-pfdcp-head and before-quad-head against after-quad-head).
.options method=trap klu
.tran 27p {stop} 0 27p

.control
set num_threads=1
option noinit
run
let d0 = v(p0) - v(n0)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
wrdata quad.txt v(clk_i) v(clk_q) v(vreg) d0 d1 d2 d3
.endc
.end
