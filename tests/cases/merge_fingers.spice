* pair, extracted by Magic
.subckt pair inp outp outn vctrl vb vreg vss
X0 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.6815 pd=4.99 as=0.6815 ps=4.99 w=4.7 l=0.15
X1 vss inp outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.6815 pd=4.99 as=1.363 ps=9.98 w=4.7 l=0.15
X2 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.6815 pd=4.99 as=0.34075 ps=2.495 w=4.7 l=0.15
X3 outp inp vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.6815 pd=4.99 as=0.6815 ps=4.99 w=4.7 l=0.5
X4 outp inp vreg vreg sky130_fd_pr__pfet_01v8_lvt ad=0.68077 pd=4.985 as=0.68077 ps=4.985 w=4.695 l=0.35
X5 vreg inp outp vreg sky130_fd_pr__pfet_01v8_lvt ad=1.36155 pd=9.97 as=0.68077 ps=4.985 w=4.695 l=0.35
X6 outn inp vreg vreg sky130_fd_pr__pfet_01v8_lvt ad=0.68077 pd=4.985 as=0.68077 ps=4.985 w=4.695 l=0.35
X7 vb outp vb vss sky130_fd_pr__nfet_01v8 ad=1.81575 pd=8.97 as=10.8945 ps=53.82 w=4.035 l=1.6
X8 vb outp vb vss sky130_fd_pr__nfet_01v8 ad=0.90788 pd=4.485 as=0 ps=0 w=4.035 l=1.6
X9 vb outp vb vss sky130_fd_pr__nfet_01v8 ad=1.81575 pd=8.97 as=0 ps=0 w=4.035 l=1.6
X10 outp outn sky130_fd_pr__cap_mim_m3_1 l=4.945 w=4.945
X11 outp outn sky130_fd_pr__cap_mim_m3_1 l=4.945 w=4.945
X12 outn outp sky130_fd_pr__cap_mim_m3_1 l=4.945 w=4.945
X13 outp outn sky130_fd_pr__cap_mim_m3_1 l=4.92 w=4.92
X14 vctrl outp vss sky130_fd_pr__res_high_po_0p35 l=4.5
Cw0 inp outp 1.46574e-14
Cw1 outn outp 2.58224e-15
Cw2 outp vss 4.77e-18
Cw3 outp vss 1.8168e-13
.ends pair
