.subckt band_driver band3 band2 band1 band0 band3_reg band2_reg band1_reg band0_reg band3b_reg band2b_reg band1b_reg band0b_reg vbp vbn vreg vss

* CODE ON VREG
* A logic high of 1.8 V holds the first pfet off, so each pair draws no static current.
* The inverted outputs also feed the bank's current-limited bias devices for some 10 ns after
* a code change, so they are the wide ones, five times the first 4 um with the bank's units.
* At 4 um bit 3's rail sat 50 to 85 mV up for 30 ns after band 7 to 8 at ss and -40 C, and
* the ring was still 11% fast at the end of that time.
Xp3b band3b_reg band3 vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xn3b band3b_reg band3 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xp3 band3_reg band3b_reg vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn3 band3_reg band3b_reg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2b band2b_reg band2 vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xn2b band2b_reg band2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xp2 band2_reg band2b_reg vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2 band2_reg band2b_reg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1b band1b_reg band1 vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xn1b band1b_reg band1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xp1 band1_reg band1b_reg vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1 band1_reg band1b_reg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp0b band0b_reg band0 vreg vreg sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xn0b band0b_reg band0 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xp0 band0_reg band0b_reg vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn0 band0_reg band0b_reg vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIAS OF THE BANK'S TERMINALS
* Each diode is 33 and 16 times a 0.42 um unit of the bank's bias devices, at their length, so
* the bank's devices carry 1.2 and 2.2 uA a unit. About 20 uA each keeps the gates stiff when a
* code change kicks them through the devices' gate capacitance.
Xmbp vbp vbp vreg vreg sky130_fd_pr__pfet_01v8_lvt w=13.86 l=0.5 ad=4.019 as=4.019 pd=28.3 ps=28.3
Xrbp vbp vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.65 $ about 34 kohm
Xmbn vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=6.72 l=0.5 ad=1.949 as=1.949 pd=14.02 ps=14.02
Xrbn vreg vbn vss sky130_fd_pr__res_xhigh_po_0p35 l=5.15 $ about 37 kohm
Xcbp vbp vreg sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends band_driver
