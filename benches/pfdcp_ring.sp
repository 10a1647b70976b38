* pfdcp ring frequency over band, PVT code and control steps
* stimulus.inc holds the control source (vctl) and the code sources (vband0 to vband3 on
* band0src to band3src, vpvt0, vpvt0b, vpvt1, vpvt1b on pvt0src and so on), stepped
* together. ring.txt gets the four differential stage outputs and VREG.
.include header.spice
.include netlist.spice
.include analog/ring.spice
.include benches/drivers.spice
.include stimulus.inc

.param stop=100n

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
xbias vdd 0 vdd vbg vref vmid ibias ibldo bias
xldo vdd 0 vdd vref ibldo vreg ldo
xladder vreg 0 vb1 vb2 vb_ladder
xpumpin ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the pump's reference input

* CONTROL AND CODES
rctl ctlsource vctrl 1k $ source impedance
xdband0 band0src band0 vdd 0 logic_driver
xdband1 band1src band1 vdd 0 logic_driver
xdband2 band2src band2 vdd 0 logic_driver
xdband3 band3src band3 vdd 0 logic_driver
xdpvt0 pvt0src pvt0 vdd 0 logic_driver
xdpvt0b pvt0bsrc pvt0b vdd 0 logic_driver
xdpvt1 pvt1src pvt1 vdd 0 logic_driver
xdpvt1b pvt1bsrc pvt1b vdd 0 logic_driver

* RING AND ITS LOADS
xring vctrl vb1 vb2 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b p0 n0 p1 n1 p2 n2 p3 n3 vreg 0 ring
xls0 p0 n0 s0 vdd vreg 0 lvlshift
xls1 p1 n1 s1 vdd vreg 0 lvlshift
xls2 p2 n2 s2 vdd vreg 0 lvlshift
xls3 p3 n3 s3 vdd vreg 0 lvlshift
xbuffer0 s0 clk_i vdd 0 outbuf
xbuffer1 s1 spare1 vdd 0 outbuf
xbuffer2 s2 clk_q vdd 0 outbuf
xbuffer3 s3 spare3 vdd 0 outbuf
cserial_i clk_i 0 150f $ serializer
cserial_q clk_q 0 150f $ serializer
cw_fin clk_i 0 24f $ 18 fF of run between blocks, the divider's first clock gates and their wiring

* A strong current kick starts the ring. Under mismatch the operating point can hold the
* stages with both outputs alike, a state that 100 uA for 0.6 ns did not leave.
ikickp 0 p0 pwl(0 0 0.1n 1m 0.6n 1m 0.7n 0)
ikickn n0 0 pwl(0 0 0.1n 1m 0.6n 1m 0.7n 0)

* KLU runs the ring 10 to 20% faster than the default solver, and its frequencies moved by
* 2e-4 or less (tt, schematic, signoff sim runs build/cost/before-pfdcp-head against
* after-pfdcp-head and before-quad-head against after-quad-head).
.options method=trap klu
.tran 27p {stop} 0 27p

.control
set num_threads=1
run
let d0 = v(p0) - v(n0)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
wrdata ring.txt d0 d1 d2 d3 v(vreg)
.endc
.end
