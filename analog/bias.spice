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
* Banba core, so the branch current is a flat voltage over a res_high_po and
* ibias tracks the loop filter resistor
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
xm1c1 ibias_cp g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
xm1c2 ibias_cp g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c3 ibias_cp g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c4 ibias_cp g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c5 ibias_cp g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c6 ibias_cp g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c7 ibias_cp g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c8 ibias_cp g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REFERENCE CORE
* Opamp bandgap for vref alone. The forced node h2a sits at Vbe + (Rh/R1) dVbe,
* so vref does not depend on any mirror ratio and rejects the supply at DC.
* Rh/R1 sets the slope of vref and the R2 tap its level.
xm2a1 h2a g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6.5 uA, both drains at h
xm2a2 h2a g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a3 h2a g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b1 h2b g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b2 h2b g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b3 h2b g2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xr2ha h2a m2a vss sky130_fd_pr__res_high_po_0p69 l=140 $ Rh, tapped halfway for the amplifier
xr2ha2 m2a a2 vss sky130_fd_pr__res_high_po_0p69 l=140
xr2hb h2b m2b vss sky130_fd_pr__res_high_po_0p69 l=140
xr2hb2 m2b b2 vss sky130_fd_pr__res_high_po_0p69 l=140
xq2a vss vss a2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr21 b2 e2 vss sky130_fd_pr__res_high_po_0p69 l=29 $ R1, slope of vref
xq2b1 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b2 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b3 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b4 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b5 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b6 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b7 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b8 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xr22t h2a vraw vss sky130_fd_pr__res_high_po_0p35 l=10 $ R2 top, level of vref
xr22b vraw vss vss sky130_fd_pr__res_high_po_0p35 l=490
xr22c h2b wraw vss sky130_fd_pr__res_high_po_0p35 l=10 $ same load on h2b
xr22d wraw vss vss sky130_fd_pr__res_high_po_0p35 l=490

* reference core amplifier
* Its tail follows the main core's current, which hardly moves with the supply. A tail
* from the supply resistor cost VREF about 25 dB of its DC supply rejection.
xm2bp n2 g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2bn n2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2t1 t2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
xm2t2 t2 n2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2p1 d2 m2b t2 vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ large, its flicker is gained up tenfold
xm2p2 d2 m2b t2 vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2n1 g2 m2a t2 vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2n2 g2 m2a t2 vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm2d d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2o g2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2 vdd g2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* reference core start-up
xm2s0 s2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm2s1 s2 h2a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* The filter draws current from h2a while it charges, which unbalances the
* core. A dummy filter on h2b keeps both branches loaded alike.
xr2g wraw wref vss sky130_fd_pr__res_high_po_0p35 l=5000
xc2g wref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends bias
