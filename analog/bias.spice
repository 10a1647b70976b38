.subckt bias vdd vss en vbg vref vmid ibias_cp ibias_ldo

* ENABLE
xmeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmepi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* MAIN CORE TAIL BIAS
* The main core's amplifier tail takes its current from a resistor on the switched supply,
* and the reference core's tail is a copy of the main core. No tail depends on its own
* core, because a tail copied from its own output let a low output raise the tail, push
* the pair into triode and hold the output low.
xmtsw tsup enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt tsup nt vss sky130_fd_pr__res_high_po_0p35 l=440 $ about 2.5 uA from 1.1 V
xmtd nt nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MAIN CORE
xm1a1 h1a g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, long for match
xm1a2 h1a g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a3 h1a g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1a4 h1a g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b1 h1b g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b2 h1b g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b3 h1b g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b4 h1b g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr1ha h1a a1 vss sky130_fd_pr__res_high_po_0p69 l=64 $ lifts the amplifier inputs for an nfet pair
xr1hb h1b b1 vss sky130_fd_pr__res_high_po_0p69 l=64
xq1a vss vss a1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr1 b1 e1 vss sky130_fd_pr__res_high_po_0p69 l=26 $ dVbe over R1 sets the PTAT part
xq1b1 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 1:8
xq1b2 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1b3 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1b4 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1b5 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1b6 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1b7 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq1b8 vss vss e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2a a1 vss vss sky130_fd_pr__res_high_po_0p69 l=265 $ CTAT part
xr2b b1 vss vss sky130_fd_pr__res_high_po_0p69 l=265

* main core amplifier
xm1t1 t1 nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
xm1t2 t1 nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1p d1 h1b t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1n g1 h1a t1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1d d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ core density, low offset
xm1o g1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1 vdd g1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ dominant pole, gate follows vdd

* main core start-up
xm1s0 s1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up
xm1s1 s1 vbg vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1s2 s1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1s3 g1 s1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm1off g1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* main core outputs
xm1g1 vbg g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1g2 vbg g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1g3 vbg g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1g4 vbg g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr3a vbg vmid vss sky130_fd_pr__res_high_po_0p69 l=64 $ vmid at 3/4 of vbg
xr3b vmid vss vss sky130_fd_pr__res_high_po_0p69 l=192

* REFERENCE CORE
* Resistor-fed bandgap for vref alone. Both branches hang from vtop through equal resistors,
* so no mirror ratio enters vtop, and the amplifier's offset is the main error left. The core
* gains that offset by about 7 (1 + Rs/R1) and the taps by 1/0.6.
xr2a1 vtop ra1 vss sky130_fd_pr__res_high_po_2p85 l=36 $ Rs, 25 units of 4.2 kohm, wide so that a branch matches the other to 0.05%
xr2a2 ra1 ra2 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a3 ra2 ra3 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a4 ra3 ra4 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a5 ra4 ra5 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a6 ra5 ra6 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a7 ra6 ra7 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a8 ra7 ra8 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a9 ra8 ra9 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a10 ra9 ra10 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a11 ra10 ra11 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a12 ra11 ra12 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a13 ra12 ra13 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a14 ra13 ra14 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a15 ra14 m2a vss sky130_fd_pr__res_high_po_2p85 l=36 $ amplifier tap 10 units up, lifts the inputs about 0.2 V for an nfet pair
xr2a16 m2a ra16 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a17 ra16 ra17 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a18 ra17 ra18 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a19 ra18 ra19 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a20 ra19 ra20 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a21 ra20 ra21 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a22 ra21 ra22 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a23 ra22 ra23 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a24 ra23 ra24 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2a25 ra24 a2 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b1 vtop rb1 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b2 rb1 rb2 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b3 rb2 rb3 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b4 rb3 rb4 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b5 rb4 rb5 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b6 rb5 rb6 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b7 rb6 rb7 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b8 rb7 rb8 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b9 rb8 rb9 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b10 rb9 rb10 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b11 rb10 rb11 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b12 rb11 rb12 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b13 rb12 rb13 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b14 rb13 rb14 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b15 rb14 m2b vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b16 m2b rb16 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b17 rb16 rb17 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b18 rb17 rb18 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b19 rb18 rb19 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b20 rb19 rb20 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b21 rb20 rb21 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b22 rb21 rb22 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b23 rb22 rb23 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b24 rb23 rb24 vss sky130_fd_pr__res_high_po_2p85 l=36
xr2b25 rb24 b2 vss sky130_fd_pr__res_high_po_2p85 l=36
xq2a vss vss a2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr211 b2 rc1 vss sky130_fd_pr__res_high_po_2p85 l=36 $ R1, four units
xr212 rc1 rc2 vss sky130_fd_pr__res_high_po_2p85 l=36
xr213 rc2 rc3 vss sky130_fd_pr__res_high_po_2p85 l=36
xr214 rc3 rc4 vss sky130_fd_pr__res_high_po_2p85 l=36
xr21t rc4 e2 vss sky130_fd_pr__res_high_po_2p85 l=1.4 $ slope trim, sets vtop's drift near +20 uV/K from -40 to 105 C
xq2b1 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 1:24, a 5 x 5 array around xq2a, lowers the offset gain of 1:8 from 10 to 7
xq2b2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b4 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b5 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b6 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b7 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b8 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b9 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b10 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b11 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b12 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b13 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b14 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b15 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b16 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b17 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b18 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b19 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b20 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b21 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b22 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b23 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b24 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* reference core amplifier
* Its tail follows the main core's current, which hardly moves with the supply. A tail
* from the supply resistor cost VREF about 25 dB of its DC supply rejection.
xm2bp n2 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2bn n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2t1 t2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
xm2t2 t2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2p1 d2 m2b t2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 400 um2 a side, the kit's best matched device
xm2p2 d2 m2b t2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2p3 d2 m2b t2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2p4 d2 m2b t2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2n1 g2 m2a t2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2n2 g2 m2a t2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2n3 g2 m2a t2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2n4 g2 m2a t2 vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2d1 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long and strongly inverted, so a third of their offset reaches the input
xm2d2 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2d3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2d4 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2o1 g2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2o2 g2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2o3 g2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm2o4 g2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc2 vdd g2 sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 60 degrees of margin at worst, past the pole of the large loads

* reference core output
xm2h1 vtop g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, both branches and the divider; long, so that xm2j1 tracks it
xm2h2 vtop g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2h3 vtop g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2h4 vtop g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2h5 vtop g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2h6 vtop g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output divider
* VREF must rise about 0.6 mV/K so that the ring holds its frequency at a fixed code. A core
* with that slope would put vtop near 1.5 V at 105 C, too close to a 1.71 V supply for xm2h,
* so vtop stays at the flat bandgap voltage and a copy of the core's mostly PTAT current is
* added at vraw. The copy has xm2h's size and nearly its drain voltage, so it tracks xm2h
* when the supply moves and VREF keeps its supply rejection.
xr2d1 vtop rd1 vss sky130_fd_pr__res_high_po_0p69 l=105 $ 3 of 16 units above vraw
xr2d2 rd1 rd2 vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d3 rd2 vraw vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d4 vraw rd4 vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d5 rd4 rd5 vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d6 rd5 rd6 vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d7 rd6 rd7 vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d8 rd7 rd8 vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d9 rd8 rd9 vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d10 rd9 rd10 vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d11 rd10 rd11 vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d12 rd11 rd12 vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d13 rd12 rd13 vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d14 rd13 rd14 vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d15 rd14 rd15 vss sky130_fd_pr__res_high_po_0p69 l=105
xr2d16 rd15 vss vss sky130_fd_pr__res_high_po_0p69 l=105
xm2j1 vraw g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ PTAT copy into the divider

* reference core start-up
xm2s0 s2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2s1 s2 vtop vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2s2 s2 enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2s3 g2 s2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm2off g2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regulator bias
* Copied from the reference core, whose current is mostly PTAT, so the gm of the
* regulator's amplifier and its loop bandwidth stay put from -40 to 105 C
xm2l1 ibias_ldo g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xm2l2 ibias_ldo g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2l3 ibias_ldo g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2l4 ibias_ldo g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2l5 ibias_ldo g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference filter
xr2f vraw vref vss sky130_fd_pr__res_high_po_0p35 l=5000 $ 5 Mohm, pole near 1.6 kHz for the core noise
xc2f vref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* PUMP BIAS
* ibias_cp is vtop over five res_high_po units of the filter resistor's width, so Icp*R holds
* over process and temperature. It reads the reference core's vtop rather than vbg, because
* vbg spreads about 7% under mismatch through the main core's branch mirrors.
xr4u1 ip r41 vss sky130_fd_pr__res_high_po w=0.69 l=25.2 $ the filter's width and nearly its length, 12.4 kohm a unit
xr4u2 r41 r42 vss sky130_fd_pr__res_high_po w=0.69 l=25.2
xr4u3 r42 r43 vss sky130_fd_pr__res_high_po w=0.69 l=25.2
xr4u4 r43 r44 vss sky130_fd_pr__res_high_po w=0.69 l=25.2
xr4u5 r44 vss vss sky130_fd_pr__res_high_po w=0.69 l=25.2
xm4t t4 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA tail, a unit of xm2t
xm4p d4 ip t4 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4n g4 vtop t4 vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4d d4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4o g4 d4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc4 vdd g4 sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ dominant pole, gate follows vdd
xm4off g4 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4s1 ip g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA a unit, long and wide for match
xm4s2 ip g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4s3 ip g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4s4 ip g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4c1 ibias_cp g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4c2 ibias_cp g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4c3 ibias_cp g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm4c4 ibias_cp g4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends bias
