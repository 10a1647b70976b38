.subckt pvt_driver pvt1 pvt0 pvt1b pvt0b pvt1_reg pvt0_reg pvt1b_reg pvt0b_reg vreg vss

* CODE ON VREG
* Each output is the inverse of the opposite logic pin, so the switch gates swing 0 to VREG
* and the PVT legs' drive follows VREG rather than the disturbed 1.8 V. A logic high of
* 1.8 V holds the pfet off, and the outputs draw no static current.
* Each output drives the wide leg switches of four stages. With 1 um pfets the PVT pick
* read code 2 3.6% low at ss after its 12 ns step, because the switch gates were still moving.
Xp1 pvt1_reg pvt1b vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn1 pvt1_reg pvt1b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp0 pvt0_reg pvt0b vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn0 pvt0_reg pvt0b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp1b pvt1b_reg pvt1 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn1b pvt1b_reg pvt1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp0b pvt0b_reg pvt0 vreg vreg sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn0b pvt0b_reg pvt0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends pvt_driver
