.subckt ring_stage inp inn outp outn vctrl vb1 vb2 band3 band2 band1 band0 band3b band2b band1b band0b vbp vbn pvt1 pvt0 pvt1b pvt0b vreg vss

* POSITIVE HALF
* drivers
Xmp_p outp inn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=56.36 l=0.35 ad=16.34 as=16.34 pd=113.3 ps=113.3 $ lvt at its 0.35 um minimum, a regular pfet is far too slow at 1.2 V
Xmn_p outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=28.19 l=0.15 ad=8.175 as=8.175 pd=56.96 ps=56.96 $ minimum L; 5.0 times the first stage, four extracted stages at ss and 105 C clear 640 MHz at code 3 by 2%
Xlp_p outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=21.14 l=0.35 ad=6.131 as=6.131 pd=42.86 ps=42.86
* The latch keeps its ratio to the driver (nfet 0.89, pfet 0.375). At 3/8 of the driver
* nfet the ring could hold a static state with both outputs of each stage alike, high and
* low in turn along the ring.
Xln_p outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=25.16 l=0.15 ad=7.296 as=7.296 pd=50.9 ps=50.9
* PVT legs
* The leg switches are 1.3 times wider than the signal devices need, and the signal devices
* are smaller for the same code steps. Only the signal drains load the ring node, so the same
* step costs less node capacitance and ss at code 3 ran 1.7% faster at the same current.
Xpe0_p tp0_p pvt0b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=15.7 l=0.35 ad=4.553 as=4.553 pd=31.98 ps=31.98 $ switch 1.95 times the signal device
Xps0_p outp inn tp0_p vreg sky130_fd_pr__pfet_01v8_lvt w=8.04 l=0.35 ad=2.332 as=2.332 pd=16.66 ps=16.66 $ 0.143 of the driver
Xns0_p outp inn tn0_p vss sky130_fd_pr__nfet_01v8_lvt w=4.03 l=0.15 ad=1.169 as=1.169 pd=8.64 ps=8.64
Xne0_p tn0_p pvt0 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.65 l=0.15 ad=3.668 as=3.668 pd=25.88 ps=25.88 $ gate at VREG from the code driver
Xpe1_p tp1_p pvt1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=42.91 l=0.35 ad=12.44 as=12.44 pd=86.4 ps=86.4
Xps1_p outp inn tp1_p vreg sky130_fd_pr__pfet_01v8_lvt w=22.01 l=0.35 ad=6.383 as=6.383 pd=44.6 ps=44.6 $ 0.39 of the driver
Xns1_p outp inn tn1_p vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
Xne1_p tn1_p pvt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=34.61 l=0.15 ad=10.04 as=10.04 pd=69.8 ps=69.8
Xps3_p outp inn tp3_p vreg sky130_fd_pr__pfet_01v8_lvt w=6.2 l=0.35 ad=1.798 as=1.798 pd=12.98 ps=12.98 $ 0.11 of the driver, in at code 3 only, so the three code steps match
Xpe3_p tp3_p pvt0b tq3_p vreg sky130_fd_pr__pfet_01v8_lvt w=24.18 l=0.35 ad=7.012 as=7.012 pd=48.94 ps=48.94 $ two switches in series, each 3.9 times the signal device
Xpf3_p tq3_p pvt1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24.18 l=0.35 ad=7.012 as=7.012 pd=48.94 ps=48.94
Xns3_p outp inn tn3_p vss sky130_fd_pr__nfet_01v8_lvt w=3.11 l=0.15 ad=0.9019 as=0.9019 pd=6.8 ps=6.8
Xne3_p tn3_p pvt0 tm3_p vss sky130_fd_pr__nfet_01v8_lvt w=19.5 l=0.15 ad=5.655 as=5.655 pd=39.58 ps=39.58 $ two switches in series, each 6.3 times the signal device
Xnf3_p tm3_p pvt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=19.5 l=0.15 ad=5.655 as=5.655 pd=39.58 ps=39.58
* varactors
Xcc1_p outp g1_p sky130_fd_pr__cap_mim_m3_1 w=8.115 l=8.115 $ sized with the bank unit, so adjacent bands overlap by more than a third at ss and 105 C
Xmv1_p vb1 g1_p vb1 vss sky130_fd_pr__nfet_01v8 w=8.07 l=1.6 ad=2.34 as=2.34 pd=16.72 ps=16.72 $ long L keeps the overlap share of C small
Xrg1_p g1_p vctrl vss sky130_fd_pr__res_high_po w=0.35 l=4.5 $ 4.5 kohm feed, about 1.2 ns with the gate
Xcc2_p outp g2_p sky130_fd_pr__cap_mim_m3_1 w=8.115 l=8.115
Xmv2_p vb2 g2_p vb2 vss sky130_fd_pr__nfet_01v8 w=8.07 l=1.6 ad=2.34 as=2.34 pd=16.72 ps=16.72
Xrg2_p g2_p vctrl vss sky130_fd_pr__res_high_po w=0.35 l=4.5
* band bank
* A unit is two MIMs with the switch between them. A single MIM as the unit would
* double the node capacitance and with it the ring power. The units are large, so that the
* bank spans at least 1.42 at ff against the fixed capacitance of the node and its drawn
* wiring. Both switch terminals have a designed level. A unit that is out has its lower
* terminal s switched to VREG and its upper terminal d fed from VREG through a
* current-limited pfet, which clamps the top of d's swing at VREG, so the open switch sits
* at least 0.2 V below its source. A unit that is in has d and s fed from ground through a
* current-limited nfet, which clamps the bottom of their swing at ground. Resistors and
* triode devices were tried first: at 740 MHz a long resistor is an RC line of about
* 91 kohm, and an open unit kept a third of its MIM. The current-limited devices and the
* switches scale with the MIM area of their bit, so every bit settles at the same rate
* after a code change.
* Switches and current-limited devices are 0.6 of the width that the unit's area alone
* would give, because their junctions add to what an open unit keeps. At full width band 0
* ran 4.5% slower at ff and 105 C and the span fell from 1.425 to 1.408. At 0.4 of the
* width the ring was still 1.24% off its final frequency 30 ns after a band step at ss and
* -40 C, against 0.45% at 0.6.
* Bit 3's MIMs are 1% smaller in area. Its wider devices keep less of the unit when out,
* and at full size it stepped 1.15 units from band 7 to band 8 at ss and -40 C.
Xct00_p outp d0_p sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945 $ 6.1 times the area of the first stage's 2 um unit
Xsw0_p d0_p band0 s0_p vss sky130_fd_pr__nfet_01v8_lvt w=3.62 l=0.15 ad=1.05 as=1.05 pd=7.82 ps=7.82 $ lvt for its 1.2 V gate, narrow for its junction
Xdu0_p d0_p vbp band0b vreg sky130_fd_pr__pfet_01v8_lvt w=3.04 l=0.5 ad=0.8816 as=0.8816 pd=6.66 ps=6.66 $ current-limited, so its top is held at VREG when out and it barely loads the node
Xsu0_p s0_p band0 vreg vreg sky130_fd_pr__pfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62 $ plain switch, the lower MIM grounds this node at the ring frequency
Xsd0_p s0_p vbn band0b vss sky130_fd_pr__nfet_01v8_lvt w=3.04 l=0.5 ad=0.8816 as=0.8816 pd=6.66 ps=6.66 $ current-limited sink holds the bottom of the swing at ground when in
Xcb00_p s0_p vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct10_p outp d1_p sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct11_p outp d1_p sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xsw1_p d1_p band1 s1_p vss sky130_fd_pr__nfet_01v8_lvt w=7.24 l=0.15 ad=2.1 as=2.1 pd=15.06 ps=15.06
Xdu1_p d1_p vbp band1b vreg sky130_fd_pr__pfet_01v8_lvt w=6.08 l=0.5 ad=1.763 as=1.763 pd=12.74 ps=12.74
Xsu1_p s1_p band1 vreg vreg sky130_fd_pr__pfet_01v8 w=3.04 l=0.15 ad=0.8816 as=0.8816 pd=6.66 ps=6.66
Xsd1_p s1_p vbn band1b vss sky130_fd_pr__nfet_01v8_lvt w=6.08 l=0.5 ad=1.763 as=1.763 pd=12.74 ps=12.74
Xcb10_p s1_p vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xcb11_p s1_p vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct20_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct21_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct22_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct23_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xsw2_p d2_p band2 s2_p vss sky130_fd_pr__nfet_01v8_lvt w=14.47 l=0.15 ad=4.196 as=4.196 pd=29.52 ps=29.52
Xdu2_p d2_p vbp band2b vreg sky130_fd_pr__pfet_01v8_lvt w=12.16 l=0.5 ad=3.526 as=3.526 pd=24.9 ps=24.9
Xsu2_p s2_p band2 vreg vreg sky130_fd_pr__pfet_01v8 w=6.08 l=0.15 ad=1.763 as=1.763 pd=12.74 ps=12.74
Xsd2_p s2_p vbn band2b vss sky130_fd_pr__nfet_01v8_lvt w=12.16 l=0.5 ad=3.526 as=3.526 pd=24.9 ps=24.9
Xcb20_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xcb21_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xcb22_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xcb23_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct30_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92 $ 1% less area than the other bits' units
Xct31_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xct32_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xct33_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xct34_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xct35_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xct36_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xct37_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xsw3_p d3_p band3 s3_p vss sky130_fd_pr__nfet_01v8_lvt w=28.95 l=0.15 ad=8.395 as=8.395 pd=58.48 ps=58.48
Xdu3_p d3_p vbp band3b vreg sky130_fd_pr__pfet_01v8_lvt w=24.32 l=0.5 ad=7.053 as=7.053 pd=49.22 ps=49.22
Xsu3_p s3_p band3 vreg vreg sky130_fd_pr__pfet_01v8 w=12.16 l=0.15 ad=3.526 as=3.526 pd=24.9 ps=24.9
Xsd3_p s3_p vbn band3b vss sky130_fd_pr__nfet_01v8_lvt w=24.32 l=0.5 ad=7.053 as=7.053 pd=49.22 ps=49.22
Xcb30_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb31_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb32_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb33_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb34_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb35_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb36_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb37_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92

* NEGATIVE HALF, sized as the positive half
* drivers
Xmp_n outn inp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=56.36 l=0.35 ad=16.34 as=16.34 pd=113.3 ps=113.3
Xmn_n outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=28.19 l=0.15 ad=8.175 as=8.175 pd=56.96 ps=56.96
Xlp_n outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=21.14 l=0.35 ad=6.131 as=6.131 pd=42.86 ps=42.86
Xln_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=25.16 l=0.15 ad=7.296 as=7.296 pd=50.9 ps=50.9
* PVT legs
Xpe0_n tp0_n pvt0b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=15.7 l=0.35 ad=4.553 as=4.553 pd=31.98 ps=31.98
Xps0_n outn inp tp0_n vreg sky130_fd_pr__pfet_01v8_lvt w=8.04 l=0.35 ad=2.332 as=2.332 pd=16.66 ps=16.66
Xns0_n outn inp tn0_n vss sky130_fd_pr__nfet_01v8_lvt w=4.03 l=0.15 ad=1.169 as=1.169 pd=8.64 ps=8.64
Xne0_n tn0_n pvt0 vss vss sky130_fd_pr__nfet_01v8_lvt w=12.65 l=0.15 ad=3.668 as=3.668 pd=25.88 ps=25.88
Xpe1_n tp1_n pvt1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=42.91 l=0.35 ad=12.44 as=12.44 pd=86.4 ps=86.4
Xps1_n outn inp tp1_n vreg sky130_fd_pr__pfet_01v8_lvt w=22.01 l=0.35 ad=6.383 as=6.383 pd=44.6 ps=44.6
Xns1_n outn inp tn1_n vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
Xne1_n tn1_n pvt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=34.61 l=0.15 ad=10.04 as=10.04 pd=69.8 ps=69.8
Xps3_n outn inp tp3_n vreg sky130_fd_pr__pfet_01v8_lvt w=6.2 l=0.35 ad=1.798 as=1.798 pd=12.98 ps=12.98
Xpe3_n tp3_n pvt0b tq3_n vreg sky130_fd_pr__pfet_01v8_lvt w=24.18 l=0.35 ad=7.012 as=7.012 pd=48.94 ps=48.94
Xpf3_n tq3_n pvt1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=24.18 l=0.35 ad=7.012 as=7.012 pd=48.94 ps=48.94
Xns3_n outn inp tn3_n vss sky130_fd_pr__nfet_01v8_lvt w=3.11 l=0.15 ad=0.9019 as=0.9019 pd=6.8 ps=6.8
Xne3_n tn3_n pvt0 tm3_n vss sky130_fd_pr__nfet_01v8_lvt w=19.5 l=0.15 ad=5.655 as=5.655 pd=39.58 ps=39.58
Xnf3_n tm3_n pvt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=19.5 l=0.15 ad=5.655 as=5.655 pd=39.58 ps=39.58
* varactors
Xcc1_n outn g1_n sky130_fd_pr__cap_mim_m3_1 w=8.115 l=8.115
Xmv1_n vb1 g1_n vb1 vss sky130_fd_pr__nfet_01v8 w=8.07 l=1.6 ad=2.34 as=2.34 pd=16.72 ps=16.72
Xrg1_n g1_n vctrl vss sky130_fd_pr__res_high_po w=0.35 l=4.5
Xcc2_n outn g2_n sky130_fd_pr__cap_mim_m3_1 w=8.115 l=8.115
Xmv2_n vb2 g2_n vb2 vss sky130_fd_pr__nfet_01v8 w=8.07 l=1.6 ad=2.34 as=2.34 pd=16.72 ps=16.72
Xrg2_n g2_n vctrl vss sky130_fd_pr__res_high_po w=0.35 l=4.5
* band bank
Xct00_n outn d0_n sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xsw0_n d0_n band0 s0_n vss sky130_fd_pr__nfet_01v8_lvt w=3.62 l=0.15 ad=1.05 as=1.05 pd=7.82 ps=7.82
Xdu0_n d0_n vbp band0b vreg sky130_fd_pr__pfet_01v8_lvt w=3.04 l=0.5 ad=0.8816 as=0.8816 pd=6.66 ps=6.66
Xsu0_n s0_n band0 vreg vreg sky130_fd_pr__pfet_01v8 w=1.52 l=0.15 ad=0.4408 as=0.4408 pd=3.62 ps=3.62
Xsd0_n s0_n vbn band0b vss sky130_fd_pr__nfet_01v8_lvt w=3.04 l=0.5 ad=0.8816 as=0.8816 pd=6.66 ps=6.66
Xcb00_n s0_n vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct10_n outn d1_n sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct11_n outn d1_n sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xsw1_n d1_n band1 s1_n vss sky130_fd_pr__nfet_01v8_lvt w=7.24 l=0.15 ad=2.1 as=2.1 pd=15.06 ps=15.06
Xdu1_n d1_n vbp band1b vreg sky130_fd_pr__pfet_01v8_lvt w=6.08 l=0.5 ad=1.763 as=1.763 pd=12.74 ps=12.74
Xsu1_n s1_n band1 vreg vreg sky130_fd_pr__pfet_01v8 w=3.04 l=0.15 ad=0.8816 as=0.8816 pd=6.66 ps=6.66
Xsd1_n s1_n vbn band1b vss sky130_fd_pr__nfet_01v8_lvt w=6.08 l=0.5 ad=1.763 as=1.763 pd=12.74 ps=12.74
Xcb10_n s1_n vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xcb11_n s1_n vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct20_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct21_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct22_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct23_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xsw2_n d2_n band2 s2_n vss sky130_fd_pr__nfet_01v8_lvt w=14.47 l=0.15 ad=4.196 as=4.196 pd=29.52 ps=29.52
Xdu2_n d2_n vbp band2b vreg sky130_fd_pr__pfet_01v8_lvt w=12.16 l=0.5 ad=3.526 as=3.526 pd=24.9 ps=24.9
Xsu2_n s2_n band2 vreg vreg sky130_fd_pr__pfet_01v8 w=6.08 l=0.15 ad=1.763 as=1.763 pd=12.74 ps=12.74
Xsd2_n s2_n vbn band2b vss sky130_fd_pr__nfet_01v8_lvt w=12.16 l=0.5 ad=3.526 as=3.526 pd=24.9 ps=24.9
Xcb20_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xcb21_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xcb22_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xcb23_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=4.945 l=4.945
Xct30_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xct31_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xct32_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xct33_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xct34_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xct35_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xct36_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xct37_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xsw3_n d3_n band3 s3_n vss sky130_fd_pr__nfet_01v8_lvt w=28.95 l=0.15 ad=8.395 as=8.395 pd=58.48 ps=58.48
Xdu3_n d3_n vbp band3b vreg sky130_fd_pr__pfet_01v8_lvt w=24.32 l=0.5 ad=7.053 as=7.053 pd=49.22 ps=49.22
Xsu3_n s3_n band3 vreg vreg sky130_fd_pr__pfet_01v8 w=12.16 l=0.15 ad=3.526 as=3.526 pd=24.9 ps=24.9
Xsd3_n s3_n vbn band3b vss sky130_fd_pr__nfet_01v8_lvt w=24.32 l=0.5 ad=7.053 as=7.053 pd=49.22 ps=49.22
Xcb30_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb31_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb32_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb33_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb34_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb35_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb36_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Xcb37_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
.ends ring_stage
