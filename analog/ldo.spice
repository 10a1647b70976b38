.subckt ldo vdd vss en vref ibias vreg

* ENABLE
xmeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmepi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ERROR AMPLIFIER
xmbd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from the bias block
xmt tail ibias tsw vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 $ 160 uA, supply ripple reaches the gate as a current that this gm divides
xmten tsw en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair, with cascodes held at vref so the diode-side drain does not follow vdd
xmin11 cd vref tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin12 cd vref tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin13 cd vref tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin14 cd vref tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin21 cg2 vreg tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin22 cg2 vreg tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin23 cg2 vreg tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin24 cg2 vreg tail vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcd1 pb vref cd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcd2 pb vref cd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcd3 pb vref cd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmcd4 pb vref cd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmco1 gate vref cg2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmco2 gate vref cg2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmco3 gate vref cg2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmco4 gate vref cg2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascoded load
* Both halves are cascoded, with the cascode gates 0.15 V under the mirror gate
* through xrpb. A plain mirror let vdd into the output through its drain
* conductance and held the rejection near 35 dB from DC to 10 MHz.
xmla1 xa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ wide, so both devices stay saturated with the gate at 1.3 V from 1.71 V
xmla2 xa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmca1 pa pb xa vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmca2 pa pb xa vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
xrpb pa pb vss sky130_fd_pr__res_high_po_0p69 l=4 $ 1.9 kohm, still 0.15 V at 80 uA
xmlo1 xo pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmlo2 xo pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmcb1 gate pb xo vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=9.28 as=18.56 pd=33.16 ps=128.58 $ two fingers on one drain, whose junction to the well carries vdd onto the gate
xmcb2 gate pb xo vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.5 ad=9.28 as=18.56 pd=33.16 ps=128.58
xcg gz vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ dominant pole, gate held to ground
xrz gate gz vss sky130_fd_pr__res_high_po_0p69 l=10 $ 5 kohm, zero for the phase margin at 1 mA
xmoff gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* While VREF is still low both input branches are off, and the wide load's leakage
* held VREG at 1.82 V for 16 us at ff and 105 C. xmbl gives the gate 1 uA to ground.
xmbl gate ibias tsw vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 uA, about 1 mV of offset

* PASS DEVICE
* Native follower under a native cascode whose gate is vdd through an RC, so
* supply ripple above the loop bandwidth meets two drain-to-source ratios.
* The native threshold spans 0.4 V over the corners, so xms pulls the cascode
* gate down whenever the follower has more drain room than it needs, and the
* cascode keeps its own share of the headroom.
* At 105 C and 1.71 V VREF is 1.25 V, which leaves 0.46 V for both natives and
* about 0.4 V above the gate for the amplifier's load. The ring draws up to
* 15 mA, so both natives are wide enough to stay near 0.15 V of saturation
* voltage there. At 60 fingers the gate climbed to 1.49 V at 12.5 mA, the load
* left saturation and the loop gain fell to 12 dB.
xrcg vdd cg vss sky130_fd_pr__res_high_po_0p35 l=500
xccg cg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xms cg mid vreg vss sky130_fd_pr__nfet_03v3_nvt w=0.6 l=0.9 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ leaves the follower about 0.24 V of drain room at 105 C and 8 mA, the rest to xmc
xmc mid cg vdd vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=150 $ vdsat 0.17 V at 12.5 mA and 105 C
xmp vreg gate mid vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=200 $ vdsat 0.15 V at 12.5 mA and 105 C, more only adds gate capacitance

* DECOUPLING
xmdec vss vreg vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 $ about 10 pF, more lowers the phase margin at 1 mA

.ends ldo
