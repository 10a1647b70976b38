* reg regulated ring on a disturbed supply
* stimulus.inc holds the supply source (vsupply on vdd: dc, a staircase of levels or a tone)
* and the PVT code sources (vpvt0, vpvt0b, vpvt1, vpvt1b on pvt0src and so on). Every code and
* enable pin comes from a logic driver on the same supply, as it does from the logic on chip.
* With the staircase it also holds a load step (iload) drawn from VREG. ring.txt gets one
* stage output pair, the supply and VREG.
.include header.spice
.include netlist.spice
.include analog/ring.spice
.include benches/drivers.spice
.include stimulus.inc

.param stop=60n
.param step=27p

* ENABLE AND CODES
xden vdd en vdd 0 logic_driver
xdband3 vdd band3 vdd 0 logic_driver $ band 8
xdband2 0 band2 vdd 0 logic_driver
xdband1 0 band1 vdd 0 logic_driver
xdband0 0 band0 vdd 0 logic_driver
xdpvt0 pvt0src pvt0 vdd 0 logic_driver
xdpvt0b pvt0bsrc pvt0b vdd 0 logic_driver
xdpvt1 pvt1src pvt1 vdd 0 logic_driver
xdpvt1b pvt1bsrc pvt1b vdd 0 logic_driver

* BIAS, REGULATOR AND LADDER
xbias vdd 0 en vbg vref vmid ibias_cp ibias_ldo bias
xpump_in ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo vdd 0 en vref ibias_ldo vreg ldo
xladder vreg 0 vb1 vb2 vb_ladder

* CONTROL
* held at 0.9 V through 1 kohm, with the loop filter's C2
vctrl_src vctrl_set 0 dc 0.9
rctrl vctrl_set vctrl 1k
cctrl vctrl 0 2.5p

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

* OPERATING POINT
* A ring has no stable operating point, so its nodes are held in one phase of oscillation for
* the operating point only, and every run starts from that phase.
.ic v(p0)=1.1 v(n0)=0 v(p1)=1.1 v(n1)=0 v(p2)=0 v(n2)=1.1 v(p3)=0 v(n3)=1.1

* Released from the held phase at ff and -40 C, SPARSE stalled the time step on a body node of
* the band driver's bias pfet, and KLU did not.
.options method=trap klu
.tran {step} {stop} 0 {step}

.control
set num_threads=1
option noinit
run
wrdata ring.txt v(p0) v(n0) v(vdd) v(vreg)
.endc
.end
