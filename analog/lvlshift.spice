.subckt lvlshift inp inn out vdd vreg vss
* vreg has no device here, the port keeps the shared interface

* CROSS-COUPLED STAGE
Xna a inp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 4 fF on each ring node
Xnb b inn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpa a b vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weak, so a 1.2 V gate wins
Xpb b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* RESTORING PAIR
* Each edge of ya and yb is the mean of a fast falling and a slow rising edge of a and b,
* because the weak latch ties them together. This evens out the duty cycle.
Xia_p ya a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xia_n ya a vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xib_p yb b vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xib_n yb b vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xla_p ya yb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xla_n ya yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xlb_p yb ya vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xlb_n yb ya vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUTPUT
Xo_p out yb vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ p/n of 3 centres the duty cycle
Xo_n out yb vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xd_p vdd ya vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78 $ dummy, loads ya like yb
Xd_n vss ya vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* WIRE LOAD ESTIMATES
* 0.7 fF a um of attached diffusion and 0.27 fF a um of attached gate, the figures of the
* first drawn ring stage (extracted layout). Port nets carry this block's own terminals only.
cw_a a vss 2.1f $ 2.1 um diffusion, 2.4 um gate
cw_inp inp vss 0.4f $ 1.5 um gate
cw_b b vss 2.1f $ 2.1 um diffusion, 2.4 um gate
cw_inn inn vss 0.4f $ 1.5 um gate
cw_ya ya vss 3.8f $ 3.06 um diffusion, 6.06 um gate
cw_yb yb vss 3.8f $ 3.06 um diffusion, 6.06 um gate
cw_out out vss 3.4f $ 4.8 um diffusion
.ends lvlshift
