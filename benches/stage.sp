* stage four drawn ring stages in a ring at a fixed band and 0.9 V of control
* netlist.spice holds ring_stage, extracted from its layout (or the schematic, for the
* comparison, which takes the ring's wire estimates with wire=1). VREG comes from an ideal
* source at the design's VREF for the run's temperature, through the regulator's output
* impedance at the corner, which the bench types in. Each stage output drives one level
* shifter input, as in the oscillator. The measures give the time of two rising zero
* crossings of stage 0's differential output, 10 periods apart.
.include header.spice
.include netlist.spice
.include analog/ring.spice
.include analog/pvt_driver.spice
.include analog/band_driver.spice
.include analog/lvlshift.spice
.include analog/vb_ladder.spice

.param pvt1=1
.param pvt0=0
.param zout=1
.param vreg=1.209
.param stop=50n
.param band=8
.param wire=0

* SUPPLIES, CODES AND CONTROL
vsupply vdd 0 {vdd}
vregulated vreg_ideal 0 {vreg}
rzout vreg_ideal vreg {zout}
vband3 band3 0 {vdd*floor(band/8)}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vpvt1 pvt1 0 {pvt1*vdd}
vpvt0 pvt0 0 {pvt0*vdd}
vpvt1b pvt1b 0 {(1-pvt1)*vdd}
vpvt0b pvt0b 0 {(1-pvt0)*vdd}
vcontrol vctrl 0 0.9
xladder vreg 0 vb1 vb2 vb_ladder

* RING AND ITS LOADS
xring vctrl vb1 vb2 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b p0 n0 p1 n1 p2 n2 p3 n3 vreg 0 ring wire={wire}
xshift0 p0 n0 s0 vdd vreg 0 lvlshift
xshift1 p1 n1 s1 vdd vreg 0 lvlshift
xshift2 p2 n2 s2 vdd vreg 0 lvlshift
xshift3 p3 n3 s3 vdd vreg 0 lvlshift
cs0 s0 0 8f $ one outbuf input, estimate
cs1 s1 0 8f $ one outbuf input, estimate
cs2 s2 0 8f $ one outbuf input, estimate
cs3 s3 0 8f $ one outbuf input, estimate

* kick, so the ring leaves its symmetric operating point at once
ikickp 0 p0 pwl(0 0 100p 0 150p 1m 600p 1m 650p 0)
ikickn n0 0 pwl(0 0 100p 0 150p 1m 600p 1m 650p 0)

.options method=trap
.tran 20p {stop} 0 20p

.control
set num_threads=1
option noinit
run
let stage0 = v(p0) - v(n0)
* Crossings are counted from the kick's end. The symmetric operating point sits within a
* picovolt of zero, and the sign of that residue alone decided whether the kick's edge counted.
meas tran rise_first when stage0=0 rise=4 td=650p
meas tran rise_last when stage0=0 rise=14 td=650p
.endc
.end
