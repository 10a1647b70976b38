.subckt ring_stage inp inn outp outn vctrl vb1 vb2 band3 band2 band1 band0 band3b band2b band1b band0b vbp vbn pvt1 pvt0 pvt1b pvt0b vreg vss

* POSITIVE HALF
* drivers
Xmp_p outp inn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=59.36 l=0.35 ad=17.21 as=17.21 pd=119.3 ps=119.3 $ lvt at its 0.35 um minimum, a regular pfet is far too slow at 1.2 V
Xmn_p outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=29.68 l=0.15 ad=8.607 as=8.607 pd=59.94 ps=59.94 $ minimum L; 5.3 times the first stage, for 53 fF of drawn wiring and the larger bank
Xlp_p outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=22.26 l=0.35 ad=6.455 as=6.455 pd=45.1 ps=45.1
* The latch keeps its ratio to the driver (nfet 0.89, pfet 0.375). At 3/8 of the driver
* nfet the ring could hold a static state with both outputs of each stage alike, high and
* low in turn along the ring.
Xln_p outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=0.15 ad=7.685 as=7.685 pd=53.58 ps=53.58
* PVT legs
Xpe0_p tp0_p pvt0b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=15.58 l=0.35 ad=4.518 as=4.518 pd=31.74 ps=31.74 $ switch 1.5 times the signal device
Xps0_p outp inn tp0_p vreg sky130_fd_pr__pfet_01v8_lvt w=10.39 l=0.35 ad=3.013 as=3.013 pd=21.36 ps=21.36 $ 0.175 of the driver
Xns0_p outp inn tn0_p vss sky130_fd_pr__nfet_01v8_lvt w=5.19 l=0.15 ad=1.505 as=1.505 pd=10.96 ps=10.96
Xne0_p tn0_p pvt0 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.57 l=0.15 ad=3.645 as=3.645 pd=25.72 ps=25.72 $ gate at VREG from the code driver
Xpe1_p tp1_p pvt1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=39.62 l=0.35 ad=11.49 as=11.49 pd=79.82 ps=79.82
Xps1_p outp inn tp1_p vreg sky130_fd_pr__pfet_01v8_lvt w=26.42 l=0.35 ad=7.662 as=7.662 pd=53.42 ps=53.42 $ 0.445 of the driver
Xns1_p outp inn tn1_p vss sky130_fd_pr__nfet_01v8_lvt w=13.21 l=0.15 ad=3.831 as=3.831 pd=27 ps=27
Xne1_p tn1_p pvt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=31.96 l=0.15 ad=9.268 as=9.268 pd=64.5 ps=64.5
Xps3_p outp inn tp3_p vreg sky130_fd_pr__pfet_01v8_lvt w=6.35 l=0.35 ad=1.841 as=1.841 pd=13.28 ps=13.28 $ 0.107 of the driver, in at code 3 only, so the three code steps match
Xpe3_p tp3_p pvt0b tq3_p vreg sky130_fd_pr__pfet_01v8_lvt w=19.05 l=0.35 ad=5.524 as=5.524 pd=38.68 ps=38.68 $ two switches in series, each 3 times the signal device
Xpf3_p tq3_p pvt1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=19.05 l=0.35 ad=5.524 as=5.524 pd=38.68 ps=38.68
Xns3_p outp inn tn3_p vss sky130_fd_pr__nfet_01v8_lvt w=3.18 l=0.15 ad=0.9222 as=0.9222 pd=6.94 ps=6.94
Xne3_p tn3_p pvt0 tm3_p vss sky130_fd_pr__nfet_01v8_lvt w=15.37 l=0.15 ad=4.457 as=4.457 pd=31.32 ps=31.32 $ two switches in series, each 4.84 times the signal device
Xnf3_p tm3_p pvt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15.37 l=0.15 ad=4.457 as=4.457 pd=31.32 ps=31.32
* varactors
Xcc1_p outp g1_p sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45 $ scaled with the node for a Kvco near -40 MHz/V
Xmv1_p vb1 g1_p vb1 vss sky130_fd_pr__nfet_01v8 w=6.8 l=1.6 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ long L keeps the overlap share of C small
Xrg1_p g1_p vctrl vss sky130_fd_pr__res_high_po w=0.35 l=6.3 $ 6.3 kohm feed, about 1.2 ns with the gate
Xcc2_p outp g2_p sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
Xmv2_p vb2 g2_p vb2 vss sky130_fd_pr__nfet_01v8 w=6.8 l=1.6 ad=1.972 as=1.972 pd=14.18 ps=14.18
Xrg2_p g2_p vctrl vss sky130_fd_pr__res_high_po w=0.35 l=6.3
* band bank
* A unit is two MIMs with the switch between them. A single MIM as the unit would
* double the node capacitance and with it the ring power. The units are large, so that the
* bank spans about 1.45 against the fixed capacitance of the node and its drawn wiring.
* Both switch terminals have a designed level. A unit that is out has its lower terminal s
* switched to VREG and its upper terminal d fed from VREG through a current-limited pfet,
* which clamps the top of d's swing at VREG, so the open switch sits at least 0.2 V below
* its source. A unit that is in has d and s fed from ground through a current-limited
* nfet, which clamps the bottom of their swing at ground. Resistors and triode devices
* were tried first: at 740 MHz a long resistor is an RC line of about 91 kohm, and an open
* unit kept a third of its MIM. The current-limited devices and the switches scale with
* the MIM area of their bit, so every bit settles with the same time constant (about
* 7.5 ns) after a code change.
* Bit 3's MIMs are 1% smaller in area. Its wider devices keep less of the unit when out,
* and at full size it stepped 1.15 units from band 7 to band 8 at ss and -40 C.
Xct00_p outp d0_p sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6 $ 5.3 times the area of the first stage's 2 um unit
Xsw0_p d0_p band0 s0_p vss sky130_fd_pr__nfet_01v8_lvt w=5.29 l=0.15 ad=1.534 as=1.534 pd=11.16 ps=11.16 $ lvt for its 1.2 V gate, width with the unit's area
Xdu0_p d0_p vbp band0b vreg sky130_fd_pr__pfet_01v8_lvt w=4.44 l=0.5 ad=1.288 as=1.288 pd=9.46 ps=9.46 $ current-limited, so its top is held at VREG when out and it barely loads the node
Xsu0_p s0_p band0 vreg vreg sky130_fd_pr__pfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02 $ plain switch, the lower MIM grounds this node at the ring frequency
Xsd0_p s0_p vbn band0b vss sky130_fd_pr__nfet_01v8_lvt w=4.44 l=0.5 ad=1.288 as=1.288 pd=9.46 ps=9.46 $ current-limited sink holds the bottom of the swing at ground when in
Xcb00_p s0_p vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct10_p outp d1_p sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct11_p outp d1_p sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xsw1_p d1_p band1 s1_p vss sky130_fd_pr__nfet_01v8_lvt w=10.58 l=0.15 ad=3.068 as=3.068 pd=21.74 ps=21.74
Xdu1_p d1_p vbp band1b vreg sky130_fd_pr__pfet_01v8_lvt w=8.89 l=0.5 ad=2.578 as=2.578 pd=18.36 ps=18.36
Xsu1_p s1_p band1 vreg vreg sky130_fd_pr__pfet_01v8 w=4.44 l=0.15 ad=1.288 as=1.288 pd=9.46 ps=9.46
Xsd1_p s1_p vbn band1b vss sky130_fd_pr__nfet_01v8_lvt w=8.89 l=0.5 ad=2.578 as=2.578 pd=18.36 ps=18.36
Xcb10_p s1_p vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xcb11_p s1_p vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct20_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct21_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct22_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct23_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xsw2_p d2_p band2 s2_p vss sky130_fd_pr__nfet_01v8_lvt w=21.16 l=0.15 ad=6.136 as=6.136 pd=42.9 ps=42.9
Xdu2_p d2_p vbp band2b vreg sky130_fd_pr__pfet_01v8_lvt w=17.77 l=0.5 ad=5.153 as=5.153 pd=36.12 ps=36.12
Xsu2_p s2_p band2 vreg vreg sky130_fd_pr__pfet_01v8 w=8.89 l=0.15 ad=2.578 as=2.578 pd=18.36 ps=18.36
Xsd2_p s2_p vbn band2b vss sky130_fd_pr__nfet_01v8_lvt w=17.77 l=0.5 ad=5.153 as=5.153 pd=36.12 ps=36.12
Xcb20_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xcb21_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xcb22_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xcb23_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct30_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575 $ 1% less area than the other bits' units
Xct31_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xct32_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xct33_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xct34_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xct35_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xct36_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xct37_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xsw3_p d3_p band3 s3_p vss sky130_fd_pr__nfet_01v8_lvt w=42.32 l=0.15 ad=12.27 as=12.27 pd=85.22 ps=85.22
Xdu3_p d3_p vbp band3b vreg sky130_fd_pr__pfet_01v8_lvt w=35.55 l=0.5 ad=10.31 as=10.31 pd=71.68 ps=71.68
Xsu3_p s3_p band3 vreg vreg sky130_fd_pr__pfet_01v8 w=17.77 l=0.15 ad=5.153 as=5.153 pd=36.12 ps=36.12
Xsd3_p s3_p vbn band3b vss sky130_fd_pr__nfet_01v8_lvt w=35.55 l=0.5 ad=10.31 as=10.31 pd=71.68 ps=71.68
Xcb30_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb31_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb32_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb33_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb34_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb35_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb36_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb37_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575

* NEGATIVE HALF, sized as the positive half
* drivers
Xmp_n outn inp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=59.36 l=0.35 ad=17.21 as=17.21 pd=119.3 ps=119.3
Xmn_n outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=29.68 l=0.15 ad=8.607 as=8.607 pd=59.94 ps=59.94
Xlp_n outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=22.26 l=0.35 ad=6.455 as=6.455 pd=45.1 ps=45.1
Xln_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=26.5 l=0.15 ad=7.685 as=7.685 pd=53.58 ps=53.58
* PVT legs
Xpe0_n tp0_n pvt0b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=15.58 l=0.35 ad=4.518 as=4.518 pd=31.74 ps=31.74
Xps0_n outn inp tp0_n vreg sky130_fd_pr__pfet_01v8_lvt w=10.39 l=0.35 ad=3.013 as=3.013 pd=21.36 ps=21.36
Xns0_n outn inp tn0_n vss sky130_fd_pr__nfet_01v8_lvt w=5.19 l=0.15 ad=1.505 as=1.505 pd=10.96 ps=10.96
Xne0_n tn0_n pvt0 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.57 l=0.15 ad=3.645 as=3.645 pd=25.72 ps=25.72
Xpe1_n tp1_n pvt1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=39.62 l=0.35 ad=11.49 as=11.49 pd=79.82 ps=79.82
Xps1_n outn inp tp1_n vreg sky130_fd_pr__pfet_01v8_lvt w=26.42 l=0.35 ad=7.662 as=7.662 pd=53.42 ps=53.42
Xns1_n outn inp tn1_n vss sky130_fd_pr__nfet_01v8_lvt w=13.21 l=0.15 ad=3.831 as=3.831 pd=27 ps=27
Xne1_n tn1_n pvt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=31.96 l=0.15 ad=9.268 as=9.268 pd=64.5 ps=64.5
Xps3_n outn inp tp3_n vreg sky130_fd_pr__pfet_01v8_lvt w=6.35 l=0.35 ad=1.841 as=1.841 pd=13.28 ps=13.28
Xpe3_n tp3_n pvt0b tq3_n vreg sky130_fd_pr__pfet_01v8_lvt w=19.05 l=0.35 ad=5.524 as=5.524 pd=38.68 ps=38.68
Xpf3_n tq3_n pvt1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=19.05 l=0.35 ad=5.524 as=5.524 pd=38.68 ps=38.68
Xns3_n outn inp tn3_n vss sky130_fd_pr__nfet_01v8_lvt w=3.18 l=0.15 ad=0.9222 as=0.9222 pd=6.94 ps=6.94
Xne3_n tn3_n pvt0 tm3_n vss sky130_fd_pr__nfet_01v8_lvt w=15.37 l=0.15 ad=4.457 as=4.457 pd=31.32 ps=31.32
Xnf3_n tm3_n pvt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15.37 l=0.15 ad=4.457 as=4.457 pd=31.32 ps=31.32
* varactors
Xcc1_n outn g1_n sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
Xmv1_n vb1 g1_n vb1 vss sky130_fd_pr__nfet_01v8 w=6.8 l=1.6 ad=1.972 as=1.972 pd=14.18 ps=14.18
Xrg1_n g1_n vctrl vss sky130_fd_pr__res_high_po w=0.35 l=6.3
Xcc2_n outn g2_n sky130_fd_pr__cap_mim_m3_1 w=7.45 l=7.45
Xmv2_n vb2 g2_n vb2 vss sky130_fd_pr__nfet_01v8 w=6.8 l=1.6 ad=1.972 as=1.972 pd=14.18 ps=14.18
Xrg2_n g2_n vctrl vss sky130_fd_pr__res_high_po w=0.35 l=6.3
* band bank
Xct00_n outn d0_n sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xsw0_n d0_n band0 s0_n vss sky130_fd_pr__nfet_01v8_lvt w=5.29 l=0.15 ad=1.534 as=1.534 pd=11.16 ps=11.16
Xdu0_n d0_n vbp band0b vreg sky130_fd_pr__pfet_01v8_lvt w=4.44 l=0.5 ad=1.288 as=1.288 pd=9.46 ps=9.46
Xsu0_n s0_n band0 vreg vreg sky130_fd_pr__pfet_01v8 w=2.22 l=0.15 ad=0.6438 as=0.6438 pd=5.02 ps=5.02
Xsd0_n s0_n vbn band0b vss sky130_fd_pr__nfet_01v8_lvt w=4.44 l=0.5 ad=1.288 as=1.288 pd=9.46 ps=9.46
Xcb00_n s0_n vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct10_n outn d1_n sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct11_n outn d1_n sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xsw1_n d1_n band1 s1_n vss sky130_fd_pr__nfet_01v8_lvt w=10.58 l=0.15 ad=3.068 as=3.068 pd=21.74 ps=21.74
Xdu1_n d1_n vbp band1b vreg sky130_fd_pr__pfet_01v8_lvt w=8.89 l=0.5 ad=2.578 as=2.578 pd=18.36 ps=18.36
Xsu1_n s1_n band1 vreg vreg sky130_fd_pr__pfet_01v8 w=4.44 l=0.15 ad=1.288 as=1.288 pd=9.46 ps=9.46
Xsd1_n s1_n vbn band1b vss sky130_fd_pr__nfet_01v8_lvt w=8.89 l=0.5 ad=2.578 as=2.578 pd=18.36 ps=18.36
Xcb10_n s1_n vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xcb11_n s1_n vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct20_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct21_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct22_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct23_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xsw2_n d2_n band2 s2_n vss sky130_fd_pr__nfet_01v8_lvt w=21.16 l=0.15 ad=6.136 as=6.136 pd=42.9 ps=42.9
Xdu2_n d2_n vbp band2b vreg sky130_fd_pr__pfet_01v8_lvt w=17.77 l=0.5 ad=5.153 as=5.153 pd=36.12 ps=36.12
Xsu2_n s2_n band2 vreg vreg sky130_fd_pr__pfet_01v8 w=8.89 l=0.15 ad=2.578 as=2.578 pd=18.36 ps=18.36
Xsd2_n s2_n vbn band2b vss sky130_fd_pr__nfet_01v8_lvt w=17.77 l=0.5 ad=5.153 as=5.153 pd=36.12 ps=36.12
Xcb20_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xcb21_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xcb22_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xcb23_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
Xct30_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xct31_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xct32_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xct33_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xct34_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xct35_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xct36_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xct37_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xsw3_n d3_n band3 s3_n vss sky130_fd_pr__nfet_01v8_lvt w=42.32 l=0.15 ad=12.27 as=12.27 pd=85.22 ps=85.22
Xdu3_n d3_n vbp band3b vreg sky130_fd_pr__pfet_01v8_lvt w=35.55 l=0.5 ad=10.31 as=10.31 pd=71.68 ps=71.68
Xsu3_n s3_n band3 vreg vreg sky130_fd_pr__pfet_01v8 w=17.77 l=0.15 ad=5.153 as=5.153 pd=36.12 ps=36.12
Xsd3_n s3_n vbn band3b vss sky130_fd_pr__nfet_01v8_lvt w=35.55 l=0.5 ad=10.31 as=10.31 pd=71.68 ps=71.68
Xcb30_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb31_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb32_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb33_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb34_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb35_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb36_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
Xcb37_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.575 l=4.575
.ends ring_stage
