.subckt pvt_driver pvt1 pvt0 pvt1b pvt0b pvt1_reg pvt0_reg pvt1b_reg pvt0b_reg vreg vss

* CODE ON VREG
* Each output is the inverse of the opposite logic pin, so the switch gates swing 0 to VREG
* and the PVT legs' drive follows VREG rather than the disturbed 1.8 V. A logic high of
* 1.8 V holds the pfet off, and the outputs draw no static current.
Xp1 pvt1_reg pvt1b vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1 pvt1_reg pvt1b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp0 pvt0_reg pvt0b vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0 pvt0_reg pvt0b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp1b pvt1b_reg pvt1 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn1b pvt1b_reg pvt1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp0b pvt0b_reg pvt0 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn0b pvt0b_reg pvt0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pvt_driver
