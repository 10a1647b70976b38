.subckt ldo vdd vss en vref ibias vreg

* ENABLE
xmeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmepi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ERROR AMPLIFIER
xmbd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA from the bias block
xmt tail ibias tsw vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ 40 uA, gm for a loop crossing near 60 MHz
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
xmla1 xa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmla2 xa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmca1 pa pb xa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmca2 pa pb xa vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpb pa pb vss sky130_fd_pr__res_high_po_0p69 l=16 $ 7.5 kohm
xmlo1 xo pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmlo2 xo pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcb1 gate pb xo vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcb2 gate pb xo vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcg gz vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ dominant pole, gate held to ground
xrz gate gz vss sky130_fd_pr__res_high_po_0p69 l=10 $ 5 kohm, zero for the phase margin at 1 mA
xmoff gate enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PASS DEVICE
* Native follower under a native cascode whose gate is vdd through an RC, so
* supply ripple above the loop bandwidth meets two drain-to-source ratios.
* The native threshold spans 0.4 V over the corners, so xms pulls the cascode
* gate down whenever the follower has more drain room than it needs, and the
* cascode keeps its own share of the headroom.
xrcg vdd cg vss sky130_fd_pr__res_high_po_0p35 l=500
xccg cg vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xms cg mid vreg vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc mid cg vdd vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=60
xmp vreg gate mid vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=60

* DECOUPLING
xmdec vss vreg vss vss sky130_fd_pr__nfet_01v8 w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=24 $ about 10 pF, more lowers the phase margin at 1 mA

.ends ldo
