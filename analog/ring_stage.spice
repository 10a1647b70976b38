.subckt ring_stage inp inn outp outn vctrl vb1 vb2 band3 band2 band1 band0 band3b band2b band1b band0b vbp vbn pvt1 pvt0 pvt1b pvt0b vreg vss

* POSITIVE HALF
* drivers
Xmp_p outp inn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98 $ lvt at its 0.35 um minimum, a regular pfet is far too slow at 1.2 V
Xmn_p outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ minimum L, at 0.3 um the loaded ring stays below 740 MHz
Xlp_p outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98
* The latch nfet is nearly as wide as the driver nfet. At 3/8 of it the ring could hold a
* static state with both outputs of each stage alike, high and low in turn along the ring.
Xln_p outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PVT legs
Xpe0_p tp0_p pvt0b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ switch 1.5 times the signal device
Xps0_p outp inn tp0_p vreg sky130_fd_pr__pfet_01v8_lvt w=3.74 l=0.35 ad=1.0846 as=1.0846 pd=8.06 ps=8.06 $ a third of the driver a unit, 14 to 22% a code
Xns0_p outp inn tn0_p vss sky130_fd_pr__nfet_01v8_lvt w=1.86 l=0.15 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
Xne0_p tn0_p pvt0 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ gate at VREG from the code driver, about 210 to 420 ohm on over the corners
Xpe1_p tp1_p pvt1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xps1_p outp inn tp1_p vreg sky130_fd_pr__pfet_01v8_lvt w=7.48 l=0.35 ad=2.1692 as=2.1692 pd=15.54 ps=15.54
Xns1_p outp inn tn1_p vss sky130_fd_pr__nfet_01v8_lvt w=3.72 l=0.15 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
Xne1_p tn1_p pvt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
* varactors
Xcc1_p outp g1_p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 26.6 fF, a little above the inverted varactor
Xmv1_p vb1 g1_p vb1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=1.6 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ long L keeps the overlap share of C small
Xrg1_p g1_p vctrl vss sky130_fd_pr__res_high_po w=0.35 l=25 $ 25 kohm feed, 1.2 ns with the gate
Xcc2_p outp g2_p sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xmv2_p vb2 g2_p vb2 vss sky130_fd_pr__nfet_01v8 w=1.7 l=1.6 ad=0.493 as=0.493 pd=3.98 ps=3.98
Xrg2_p g2_p vctrl vss sky130_fd_pr__res_high_po w=0.35 l=25
* band bank
* A unit is two minimum MIMs with the switch between them. A single 2 x 2 um MIM
* as the unit would double the node capacitance and with it the ring power.
* Both switch terminals have a designed level. A unit that is out has its lower terminal s
* switched to VREG and its upper terminal d fed from VREG through a current-limited pfet,
* which clamps the top of d's swing at VREG, so the open switch sits at least 0.2 V below
* its source. A unit that is in has d and s fed from ground through a current-limited
* nfet, which clamps the bottom of their swing at ground. Resistors and triode devices
* were tried first: at 740 MHz a long resistor is an RC line of about 91 kohm, and an open
* unit kept a third of its MIM. The current-limited devices scale with their bit, so every
* bit settles with the same time constant (about 7.5 ns) after a code change.
* Bit 3 has seven lower MIMs, not eight. Its wider devices keep less of the unit when out and
* conduct better when in, so with eight it stepped 1.3 units from band 7 to band 8 at ss and
* -40 C and the overlap there fell to 0.337.
Xct00_p outp d0_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xsw0_p d0_p band0 s0_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um a unit, lvt for its 1.2 V gate
Xdu0_p d0_p vbp band0b vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ current-limited, so its top is held at VREG when out and it barely loads the node
Xsu0_p s0_p band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ plain switch, the lower MIM grounds this node at the ring frequency
Xsd0_p s0_p vbn band0b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ current-limited sink holds the bottom of the swing at ground when in
Xcb00_p s0_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct10_p outp d1_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct11_p outp d1_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xsw1_p d1_p band1 s1_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdu1_p d1_p vbp band1b vreg sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsu1_p s1_p band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsd1_p s1_p vbn band1b vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcb10_p s1_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb11_p s1_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct20_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct21_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct22_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct23_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xsw2_p d2_p band2 s2_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdu2_p d2_p vbp band2b vreg sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xsu2_p s2_p band2 vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsd2_p s2_p vbn band2b vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xcb20_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb21_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb22_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb23_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct30_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct31_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct32_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct33_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct34_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct35_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct36_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct37_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xsw3_p d3_p band3 s3_p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdu3_p d3_p vbp band3b vreg sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xsu3_p s3_p band3 vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xsd3_p s3_p vbn band3b vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xcb30_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb31_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb32_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb33_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb34_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb35_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb36_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* NEGATIVE HALF, sized as the positive half
* drivers
Xmp_n outn inp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xmn_n outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xlp_n outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=4.2 l=0.35 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xln_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* PVT legs
Xpe0_n tp0_n pvt0b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78
Xps0_n outn inp tp0_n vreg sky130_fd_pr__pfet_01v8_lvt w=3.74 l=0.35 ad=1.0846 as=1.0846 pd=8.06 ps=8.06
Xns0_n outn inp tn0_n vss sky130_fd_pr__nfet_01v8_lvt w=1.86 l=0.15 ad=0.5394 as=0.5394 pd=4.3 ps=4.3
Xne0_n tn0_n pvt0 vss vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xpe1_n tp1_n pvt1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=11.2 l=0.35 ad=3.248 as=3.248 pd=22.98 ps=22.98
Xps1_n outn inp tp1_n vreg sky130_fd_pr__pfet_01v8_lvt w=7.48 l=0.35 ad=2.1692 as=2.1692 pd=15.54 ps=15.54
Xns1_n outn inp tn1_n vss sky130_fd_pr__nfet_01v8_lvt w=3.72 l=0.15 ad=1.0788 as=1.0788 pd=8.02 ps=8.02
Xne1_n tn1_n pvt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
* varactors
Xcc1_n outn g1_n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xmv1_n vb1 g1_n vb1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=1.6 ad=0.493 as=0.493 pd=3.98 ps=3.98
Xrg1_n g1_n vctrl vss sky130_fd_pr__res_high_po w=0.35 l=25
Xcc2_n outn g2_n sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
Xmv2_n vb2 g2_n vb2 vss sky130_fd_pr__nfet_01v8 w=1.7 l=1.6 ad=0.493 as=0.493 pd=3.98 ps=3.98
Xrg2_n g2_n vctrl vss sky130_fd_pr__res_high_po w=0.35 l=25
* band bank
Xct00_n outn d0_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xsw0_n d0_n band0 s0_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xdu0_n d0_n vbp band0b vreg sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsu0_n s0_n band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsd0_n s0_n vbn band0b vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcb00_n s0_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct10_n outn d1_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct11_n outn d1_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xsw1_n d1_n band1 s1_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdu1_n d1_n vbp band1b vreg sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsu1_n s1_n band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsd1_n s1_n vbn band1b vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xcb10_n s1_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb11_n s1_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct20_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct21_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct22_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct23_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xsw2_n d2_n band2 s2_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdu2_n d2_n vbp band2b vreg sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xsu2_n s2_n band2 vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsd2_n s2_n vbn band2b vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xcb20_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb21_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb22_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb23_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct30_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct31_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct32_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct33_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct34_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct35_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct36_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xct37_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xsw3_n d3_n band3 s3_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdu3_n d3_n vbp band3b vreg sky130_fd_pr__pfet_01v8_lvt w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xsu3_n s3_n band3 vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xsd3_n s3_n vbn band3b vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xcb30_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb31_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb32_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb33_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb34_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb35_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Xcb36_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends ring_stage
