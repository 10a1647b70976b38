* ring_start ring start-up from a supply step or from a static state
* Bias and regulator start from their operating point. With held=0 the ring's supply is
* off until step_at, when a bench header connects it to the running regulator. With held=1
* it is on from the operating point, and state.inc may hold .ic lines that put the ring in
* a static state, to see whether it leaves it. ring.txt gets the four differential stage
* outputs and the ring's supply.
.include header.spice
.include netlist.spice
.include analog/ring.spice
.include benches/drivers.spice
.include state.inc

.param stop=40n
.param step_at=2n
.param held=0
.param pvt1=1
.param pvt0=0

* SUPPLY, ENABLE AND CODES
vsupply vdd 0 {vdd}
xden vdd en vdd 0 logic_driver
xdband3 vdd band3 vdd 0 logic_driver $ band 8
xdband2 0 band2 vdd 0 logic_driver
xdband1 0 band1 vdd 0 logic_driver
xdband0 0 band0 vdd 0 logic_driver
vpvt1src pvt1src 0 {pvt1*vdd}
vpvt0src pvt0src 0 {pvt0*vdd}
vpvt1bsrc pvt1bsrc 0 {(1-pvt1)*vdd}
vpvt0bsrc pvt0bsrc 0 {(1-pvt0)*vdd}
xdpvt1 pvt1src pvt1 vdd 0 logic_driver
xdpvt0 pvt0src pvt0 vdd 0 logic_driver
xdpvt1b pvt1bsrc pvt1b vdd 0 logic_driver
xdpvt0b pvt0bsrc pvt0b vdd 0 logic_driver

* BIAS, REGULATOR AND LADDER
xbias vdd 0 en vbg vref vmid ibias_cp ibias_ldo bias
xpump_in ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo vdd 0 en vref ibias_ldo vreg_ldo ldo
xladder vreg 0 vb1 vb2 vb_ladder

* SUPPLY STEP
* Bench only. The regulator's own enable is no use here, because its output climbs from
* about 0.65 V over microseconds while its cascode gate recharges. With held=1 the ring sits
* on the regulator's output directly, as on chip, and the header is out of the way.
vstepsrc stepsrc 0 pwl(0 {(1-held)*vdd} {step_at} {(1-held)*vdd} {step_at+100p} 0)
xdstep stepsrc step_b vdd 0 logic_driver
* lvt and wide: a regular header of a sixth of this width dropped about 70 mV under the resized
* ring's 8 to 10 mA, and an lvt one 50 to 65 mV
xheader vreg step_b vreg_ldo vreg_ldo sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 ad=29 as=29 pd=200.58 ps=200.58 m=48
rwire vreg_ldo vreg {1m + (1 - held)*1T}

* CONTROL
* held at VMID's 0.9 V through 1 kohm with the loop filter's C2, as cal_force holds it
vctrl_src vctrl_set 0 dc 0.9
rctrl vctrl_set vctrl 1k
cctrl vctrl 0 2.5p

* RING AND ITS LOADS
xring vctrl vb1 vb2 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b p0 n0 p1 n1 p2 n2 p3 n3 vreg 0 ring
xshift0 p0 n0 s0 vdd vreg 0 lvlshift
xshift1 p1 n1 s1 vdd vreg 0 lvlshift
xshift2 p2 n2 s2 vdd vreg 0 lvlshift
xshift3 p3 n3 s3 vdd vreg 0 lvlshift
xbuffer0 s0 clk_i vdd 0 outbuf
xbuffer1 s1 spare1 vdd 0 outbuf
xbuffer2 s2 clk_q vdd 0 outbuf
xbuffer3 s3 spare3 vdd 0 outbuf
cserial_i clk_i 0 150f $ serializer
cserial_q clk_q 0 150f $ serializer

* NOISE SEED
* A transient run has silent devices, so a ring at a symmetric unstable point would stay
* there for as long as rounding lets it. 0.02 fC every 2 ns into stage 0, about the kT/C
* noise of a ring node (0.2 mV on 100 fF), stands in for the noise that starts a real ring.
iseedp 0 p0 pulse(0 1u 0 5p 5p 15p 2n)
iseedn n0 0 pulse(0 1u 0 5p 5p 15p 2n)

* rshunt as in the loop decks: without it a release from a static state stopped on a time step
* too small at ss and ff, 105 C, on the resized ring
.options method=trap rshunt=1e12
.tran 27p {stop} 0 27p

.control
set num_threads=1
run
let d0 = v(p0) - v(n0)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
wrdata ring.txt d0 d1 d2 d3 v(vreg) v(vreg_ldo)
.endc
.end
