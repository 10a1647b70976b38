.subckt ring_stage inp inn outp outn vctrl vb1 vb2 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b vreg vss

* POSITIVE HALF
* drivers
Xmp_p outp inn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=45.7 l=0.35 ad=13.25 as=13.25 pd=91.97 ps=91.97 $ lvt at its 0.35 um minimum, a regular pfet is far too slow at 1.2 V
Xmn_p outp inn vss vss sky130_fd_pr__nfet_01v8_lvt w=22.85 l=0.15 ad=6.626 as=6.626 pd=46.28 ps=46.28 $ minimum L, at 0.3 um the loaded ring stays below 740 MHz
Xlp_p outp outn vreg vreg sky130_fd_pr__pfet_01v8_lvt w=18.14 l=0.35 ad=5.262 as=5.262 pd=36.87 ps=36.87
* The latch nfet is nearly as wide as the driver nfet. At 3/8 of it the ring could hold a
* static state with both outputs of each stage alike, high and low in turn along the ring.
Xln_p outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.15 ad=6.264 as=6.264 pd=43.78 ps=43.78
* PVT legs
Xpe0_p tp0_p pvt0b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=19.21 l=0.35 ad=5.57 as=5.57 pd=39 ps=39 $ switch 1.5 times the signal device
Xps0_p outp inn tp0_p vreg sky130_fd_pr__pfet_01v8_lvt w=12.83 l=0.35 ad=3.72 as=3.72 pd=26.24 ps=26.24 $ 0.28 of the driver a unit, so the first code step stays near 1.2
Xns0_p outp inn tn0_p vss sky130_fd_pr__nfet_01v8_lvt w=6.38 l=0.15 ad=1.85 as=1.85 pd=13.34 ps=13.34
Xne0_p tn0_p pvt0 vss vss sky130_fd_pr__nfet_01v8_lvt w=15.44 l=0.15 ad=4.476 as=4.476 pd=31.45 ps=31.45 $ gate at VREG from the code driver, about 50 to 110 ohm on over the corners
Xpe1_p tp1_p pvt1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=42.34 l=0.35 ad=12.28 as=12.28 pd=85.25 ps=85.25
Xps1_p outp inn tp1_p vreg sky130_fd_pr__pfet_01v8_lvt w=28.27 l=0.35 ad=8.2 as=8.2 pd=57.13 ps=57.13
Xns1_p outp inn tn1_p vss sky130_fd_pr__nfet_01v8_lvt w=14.06 l=0.15 ad=4.078 as=4.078 pd=28.7 ps=28.7
Xne1_p tn1_p pvt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=34.02 l=0.15 ad=9.866 as=9.866 pd=68.62 ps=68.62
* varactors
Xcc1_p outp g1_p sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ about 66 fF, a little above the inverted varactor
Xmv1_p vb1 g1_p vb1 vss sky130_fd_pr__nfet_01v8 w=4.32 l=1.6 ad=1.253 as=1.253 pd=9.22 ps=9.22 $ long L keeps the overlap share of C small
Xrg1_p g1_p vctrl vss sky130_fd_pr__res_high_po w=0.35 l=9.9 $ 10 kohm feed, about 1.2 ns with the gate
Xcc2_p outp g2_p sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
Xmv2_p vb2 g2_p vb2 vss sky130_fd_pr__nfet_01v8 w=4.32 l=1.6 ad=1.253 as=1.253 pd=9.22 ps=9.22
Xrg2_p g2_p vctrl vss sky130_fd_pr__res_high_po w=0.35 l=9.9
* band bank
* A unit is two MIMs with the switch between them. A single MIM as the unit would
* double the node capacitance and with it the ring power.
* Each switch terminal is biased by a weak inverter driven by its bit: at ground when the
* unit is in, at VREG when it is out, so an open switch sits at -1.2 V of gate drive and
* its junctions stay reversed over the whole swing. Floating terminals set the switch's
* on-resistance by the operating point, and gigaohm leakers let open terminals charge by
* rectification for microseconds. The inverter's devices must stay well above the
* reactance of the bit's MIMs (13 kohm for one of bit 0's at 740 MHz), since a few tens
* of kohm on bit 0 made it read as a whole MIM. They must also settle the terminals within
* a few ns of a band change: at 350 to 600 kohm on every bit the osc bench read a band's
* frequency still drifting after the band's first steps.
Xct00_p outp d0_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xsw0_p d0_p band0 s0_p vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ 1.8 um a unit
Xpu0_p d0_p band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 to 110 kohm on, each bit's devices scaled with its units
Xnu0_p d0_p band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 50 to 145 kohm on
Xpv0_p s0_p band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnv0_p s0_p band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb00_p s0_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct10_p outp d1_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct11_p outp d1_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xsw1_p d1_p band1 s1_p vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xpu1_p d1_p band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnu1_p d1_p band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpv1_p s1_p band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnv1_p s1_p band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb10_p s1_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb11_p s1_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct20_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct21_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct22_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct23_p outp d2_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xsw2_p d2_p band2 s2_p vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
Xpu2_p d2_p band2 vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.6 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnu2_p d2_p band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpv2_p s2_p band2 vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.6 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnv2_p s2_p band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb20_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb21_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb22_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb23_p s2_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct30_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct31_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct32_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct33_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct34_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct35_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct36_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct37_p outp d3_p sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xsw3_p d3_p band3 s3_p vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 ad=4.176 as=4.176 pd=29.38 ps=29.38
Xpu3_p d3_p band3 vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.6 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xnu3_p d3_p band3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpv3_p s3_p band3 vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.6 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xnv3_p s3_p band3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcb30_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb31_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb32_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb33_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb34_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb35_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb36_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb37_p s3_p vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7

* NEGATIVE HALF, sized as the positive half
* drivers
Xmp_n outn inp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=45.7 l=0.35 ad=13.25 as=13.25 pd=91.97 ps=91.97
Xmn_n outn inp vss vss sky130_fd_pr__nfet_01v8_lvt w=22.85 l=0.15 ad=6.626 as=6.626 pd=46.28 ps=46.28
Xlp_n outn outp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=18.14 l=0.35 ad=5.262 as=5.262 pd=36.87 ps=36.87
Xln_n outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=21.6 l=0.15 ad=6.264 as=6.264 pd=43.78 ps=43.78
* PVT legs
Xpe0_n tp0_n pvt0b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=19.21 l=0.35 ad=5.57 as=5.57 pd=39 ps=39
Xps0_n outn inp tp0_n vreg sky130_fd_pr__pfet_01v8_lvt w=12.83 l=0.35 ad=3.72 as=3.72 pd=26.24 ps=26.24
Xns0_n outn inp tn0_n vss sky130_fd_pr__nfet_01v8_lvt w=6.38 l=0.15 ad=1.85 as=1.85 pd=13.34 ps=13.34
Xne0_n tn0_n pvt0 vss vss sky130_fd_pr__nfet_01v8_lvt w=15.44 l=0.15 ad=4.476 as=4.476 pd=31.45 ps=31.45
Xpe1_n tp1_n pvt1b vreg vreg sky130_fd_pr__pfet_01v8_lvt w=42.34 l=0.35 ad=12.28 as=12.28 pd=85.25 ps=85.25
Xps1_n outn inp tp1_n vreg sky130_fd_pr__pfet_01v8_lvt w=28.27 l=0.35 ad=8.2 as=8.2 pd=57.13 ps=57.13
Xns1_n outn inp tn1_n vss sky130_fd_pr__nfet_01v8_lvt w=14.06 l=0.15 ad=4.078 as=4.078 pd=28.7 ps=28.7
Xne1_n tn1_n pvt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=34.02 l=0.15 ad=9.866 as=9.866 pd=68.62 ps=68.62
* varactors
Xcc1_n outn g1_n sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
Xmv1_n vb1 g1_n vb1 vss sky130_fd_pr__nfet_01v8 w=4.32 l=1.6 ad=1.253 as=1.253 pd=9.22 ps=9.22
Xrg1_n g1_n vctrl vss sky130_fd_pr__res_high_po w=0.35 l=9.9
Xcc2_n outn g2_n sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6
Xmv2_n vb2 g2_n vb2 vss sky130_fd_pr__nfet_01v8 w=4.32 l=1.6 ad=1.253 as=1.253 pd=9.22 ps=9.22
Xrg2_n g2_n vctrl vss sky130_fd_pr__res_high_po w=0.35 l=9.9
* band bank
Xct00_n outn d0_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xsw0_n d0_n band0 s0_n vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
Xpu0_n d0_n band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnu0_n d0_n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpv0_n s0_n band0 vreg vreg sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnv0_n s0_n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb00_n s0_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct10_n outn d1_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct11_n outn d1_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xsw1_n d1_n band1 s1_n vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xpu1_n d1_n band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnu1_n d1_n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpv1_n s1_n band1 vreg vreg sky130_fd_pr__pfet_01v8 w=0.84 l=0.6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnv1_n s1_n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb10_n s1_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb11_n s1_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct20_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct21_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct22_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct23_n outn d2_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xsw2_n d2_n band2 s2_n vss sky130_fd_pr__nfet_01v8 w=7.2 l=0.15 ad=2.088 as=2.088 pd=14.98 ps=14.98
Xpu2_n d2_n band2 vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.6 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnu2_n d2_n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpv2_n s2_n band2 vreg vreg sky130_fd_pr__pfet_01v8 w=1.68 l=0.6 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnv2_n s2_n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xcb20_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb21_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb22_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb23_n s2_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct30_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct31_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct32_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct33_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct34_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct35_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct36_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xct37_n outn d3_n sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xsw3_n d3_n band3 s3_n vss sky130_fd_pr__nfet_01v8 w=14.4 l=0.15 ad=4.176 as=4.176 pd=29.38 ps=29.38
Xpu3_n d3_n band3 vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.6 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xnu3_n d3_n band3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpv3_n s3_n band3 vreg vreg sky130_fd_pr__pfet_01v8 w=3.36 l=0.6 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xnv3_n s3_n band3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2.2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xcb30_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb31_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb32_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb33_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb34_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb35_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb36_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
Xcb37_n s3_n vss sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7
.ends ring_stage
