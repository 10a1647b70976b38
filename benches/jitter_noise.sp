* thetaclk jitter bench: noise current into the ring's nodes with the ring held at one phase of its cycle
* Sources hold the eight ring nodes at their voltages at one instant of the free-running cycle,
* the first stage's two varactor gates at the control voltage and VREG at its settled value, so
* the operating point is the ring's bias at that phase. The noise current each held node takes from its source is read
* through a noiseless current-controlled source (1 V per A). noise_out.txt, noise_gate1.txt and
* noise_gate2.txt get the densities into p0 and the two gates, and the node capacitances
* at 1 GHz with the other nodes held are printed.
.include header.spice
.include netlist.spice
.include analog/ring.spice
.include benches/drivers.spice

.param vctrl=0.9
.param vreg=1.2
.param band3=1
.param band2=0
.param band1=0
.param band0=0
.param pvt1=1
.param pvt0=0
.param vp0=0.6
.param vn0=0.6
.param vp1=0.6
.param vn1=0.6
.param vp2=0.6
.param vn2=0.6
.param vp3=0.6
.param vn3=0.6

* SUPPLY
* VREG is held at the value the free-running ring settles to, so the node noise is the ring's own.
* The regulator's and reference's noise reach the ring through its supply gain instead.
vsupply vdd 0 dc {vdd} ac 0
vhold_vreg vreg 0 {vreg}
xladder vreg 0 vb1 vb2 vb_ladder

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

* HELD NODES
vhold_p0 p0 0 dc {vp0} ac 0
vhold_n0 n0 0 {vn0}
vhold_p1 p1 0 {vp1}
vhold_n1 n1 0 {vn1}
vhold_p2 p2 0 {vp2}
vhold_n2 n2 0 {vn2}
vhold_p3 p3 0 {vp3}
vhold_n3 n3 0 {vn3}
vhold_gate1 xring.x0.g1_p 0 dc {vctrl} ac 0
vhold_gate2 xring.x0.g2_p 0 dc {vctrl} ac 0
hsense_out sense_out 0 vhold_p0 1
hsense_gate1 sense_gate1 0 vhold_gate1 1
hsense_gate2 sense_gate2 0 vhold_gate2 1

.options method=trap

.control
set num_threads=1
noise v(sense_out) vsupply dec 4 1k 20g
setplot previous
wrdata noise_out.txt onoise_spectrum
noise v(sense_gate1) vsupply dec 4 1k 20g
setplot previous
wrdata noise_gate1.txt onoise_spectrum
noise v(sense_gate2) vsupply dec 4 1k 20g
setplot previous
wrdata noise_gate2.txt onoise_spectrum

* node capacitance, one node driven at a time
setplot const
alter @vhold_p0[acmag]=1
ac lin 1 1g 1g
let cap_out = -imag(i(vhold_p0))/(2*pi*1e9)
print cap_out
alter @vhold_p0[acmag]=0
alter @vhold_gate1[acmag]=1
ac lin 1 1g 1g
let cap_gate1 = -imag(i(vhold_gate1))/(2*pi*1e9)
print cap_gate1
alter @vhold_gate1[acmag]=0
alter @vhold_gate2[acmag]=1
ac lin 1 1g 1g
let cap_gate2 = -imag(i(vhold_gate2))/(2*pi*1e9)
print cap_gate2
.endc
.end
