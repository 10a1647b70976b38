* thetaclk jitter check: the free-running ring at its lock point with seeded noise currents on its output nodes
* noise_sources.inc holds one PWL current source on each of the eight output nodes, drawn from a
* seeded generator with the density the check asks for, or at zero in the quiet run. The ring
* carries the same 1 mA load on VREG as in the kick runs. check.txt gets the four stage
* differences and VREG.
.include header.spice
.include netlist.spice
.include analog/ring.spice
.include benches/drivers.spice
.include noise_sources.inc

.param stop=350n
.param step=6.75p
.param vctrl=0.9
.param band3=1
.param band2=0
.param band1=0
.param band0=0
.param pvt1=1
.param pvt0=0
.param sink_current=1m

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xbias vdd 0 vdd vbg vref vmid ibias_cp ibias_ldo bias
xldo vdd 0 vdd vref ibias_ldo vreg_ldo ldo
vring vreg_ldo vreg 0 $ senses the current the ring and its ladder draw
xladder vreg 0 vb1 vb2 vb_ladder
* pump bias input
xpump_in ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CODES THROUGH LOGIC DRIVERS
vband3 band3_src 0 {band3*vdd}
vband2 band2_src 0 {band2*vdd}
vband1 band1_src 0 {band1*vdd}
vband0 band0_src 0 {band0*vdd}
vpvt1 pvt1_src 0 {pvt1*vdd}
vpvt0 pvt0_src 0 {pvt0*vdd}
vpvt1b pvt1b_src 0 {(1-pvt1)*vdd}
vpvt0b pvt0b_src 0 {(1-pvt0)*vdd}
xdband3 band3_src band3 vdd 0 logic_driver
xdband2 band2_src band2 vdd 0 logic_driver
xdband1 band1_src band1 vdd 0 logic_driver
xdband0 band0_src band0 vdd 0 logic_driver
xdpvt1 pvt1_src pvt1 vdd 0 logic_driver
xdpvt0 pvt0_src pvt0 vdd 0 logic_driver
xdpvt1b pvt1b_src pvt1b vdd 0 logic_driver
xdpvt0b pvt0b_src pvt0b vdd 0 logic_driver

* CONTROL
* held at the lock point through 100 ohm, with the loop filter's C2
vvctrl vctrl_src 0 {vctrl}
rvctrl vctrl_src vctrl 100
cvctrl vctrl 0 2.5p

* RING AND ITS LOADS
xring vctrl vb1 vb2 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b p0 n0 p1 n1 p2 n2 p3 n3 vreg 0 ring
xshift0 p0 n0 s0 vdd vreg 0 lvlshift
xshift1 p1 n1 s1 vdd vreg 0 lvlshift
xshift2 p2 n2 s2 vdd vreg 0 lvlshift
xshift3 p3 n3 s3 vdd vreg 0 lvlshift
cs0 s0 0 8f $ one outbuf input, estimate
cs1 s1 0 8f $ one outbuf input, estimate
cs2 s2 0 8f $ one outbuf input, estimate
cs3 s3 0 8f $ one outbuf input, estimate

* the ring sits at its metastable point after the operating point, so start it
ikickp 0 p0 pwl(0 0 100p 0 150p 1m 600p 1m 650p 0)
ikickn n0 0 pwl(0 0 100p 0 150p 1m 600p 1m 650p 0)

isink vreg 0 {sink_current}

.options method=trap
.tran {step} {stop} 0 {step}

.control
set num_threads=1
run
let d0 = v(p0) - v(n0)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
wrdata check.txt d0 d1 d2 d3 v(vreg)
.endc
.end
