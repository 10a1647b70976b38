.subckt outbuf in out vdd vss
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small input, one level-shifter driver
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ fanout 5, 10-90% edges of 115 to 170 ps into 150 fF
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* WIRE LOAD ESTIMATES
* 0.7 fF a um of attached diffusion and 0.27 fF a um of attached gate, the figures of the
* first drawn ring stage (extracted layout). Port nets carry this block's own terminals only.
cw_mid mid vss 8.6f $ 4.2 um diffusion, 21 um gate
cw_in in vss 1.1f $ 4.2 um gate
cw_out out vss 14.7f $ 21 um diffusion
.ends outbuf
