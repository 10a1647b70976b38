* THETACLK LOOP
* Instances and wire load estimates only. Every stage output drives one level shifter and
* every shifter one output buffer, so the four quarter periods see the same load. The divider
* hangs on the I buffer beside the serializer, and buffers 1 and 3 drive only their wires.
.subckt pll vdd vss en refclk p0 p1 p2 p3 p4 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b
+ cp_en force fbclk clk_i clk_q vctrl

* BIAS AND SUPPLY
xbias vdd vss en vbg vref vmid ibias_cp ibias_ldo bias
xldo vdd vss en vref ibias_ldo vreg ldo
xladder vreg vss vb1 vb2 vb_ladder

* OSCILLATOR
xring vctrl vb1 vb2 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b p0r n0r p1r n1r p2r n2r p3r n3r
+ vreg vss ring
xshift0 p0r n0r s0 vdd vreg vss lvlshift
xshift1 p1r n1r s1 vdd vreg vss lvlshift
xshift2 p2r n2r s2 vdd vreg vss lvlshift
xshift3 p3r n3r s3 vdd vreg vss lvlshift
xbuffer0 s0 clk_i vdd vss outbuf
xbuffer1 s1 spare1 vdd vss outbuf
xbuffer2 s2 clk_q vdd vss outbuf
xbuffer3 s3 spare3 vdd vss outbuf

* DIVIDER
xdivider clk_i fbclk p0 p1 p2 p3 p4 vdd vss divider

* DETECTOR, PUMP, FILTER
xpfd refclk fbclk up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl ibias_cp cp_en force vmid vdd vss cp
xlpf vctrl vss lpf

* WIRE LOAD ESTIMATES
* Each block carries the wiring of its own terminals, so a net between blocks adds only its
* run, at 0.155 fF a um of run as on the drawn ring stage (extracted layout). No block
* distances are planned yet, so every run is taken as one stage width, 118 um. A shifter
* sits beside its buffer, and the ring nodes take their wiring in the ring.
* clocks
cw_clk_i clk_i vss 18f $ 118 um run
cw_clk_q clk_q vss 18f $ 118 um run
cw_spare1 spare1 vss 18f $ 118 um run
cw_spare3 spare3 vss 18f $ 118 um run
cw_fbclk fbclk vss 18f $ 118 um run
cw_refclk refclk vss 18f $ 118 um run
* detector to pump
cw_up up vss 18f $ 118 um run
cw_upb upb vss 18f $ 118 um run
cw_dn dn vss 18f $ 118 um run
cw_dnb dnb vss 18f $ 118 um run
cw_vctrl vctrl vss 18f $ 118 um run
* codes and controls from the logic
cw_p0 p0 vss 18f $ 118 um run
cw_p1 p1 vss 18f $ 118 um run
cw_p2 p2 vss 18f $ 118 um run
cw_p3 p3 vss 18f $ 118 um run
cw_p4 p4 vss 18f $ 118 um run
cw_cp_en cp_en vss 18f $ 118 um run
cw_force force vss 18f $ 118 um run
cw_band3 band3 vss 18f $ 118 um run
cw_band2 band2 vss 18f $ 118 um run
cw_band1 band1 vss 18f $ 118 um run
cw_band0 band0 vss 18f $ 118 um run
cw_pvt1 pvt1 vss 18f $ 118 um run
cw_pvt0 pvt0 vss 18f $ 118 um run
cw_pvt1b pvt1b vss 18f $ 118 um run
cw_pvt0b pvt0b vss 18f $ 118 um run
cw_en en vss 18f $ 118 um run
* references
cw_vref vref vss 18f $ 118 um run
cw_vmid vmid vss 18f $ 118 um run
cw_ibias_cp ibias_cp vss 18f $ 118 um run
cw_ibias_ldo ibias_ldo vss 18f $ 118 um run
cw_vb1 vb1 vss 18f $ 118 um run
cw_vb2 vb2 vss 18f $ 118 um run
.ends
