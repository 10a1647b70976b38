.subckt div_ext p3 p4 mod2 mod3 p3cell modsel fbclk vdd vss

* FOURTH CELL HELD BELOW 16
* With p4 low the cell's holdb pin (p4 itself) forces e high, and p3cell forces a
* swallow, so q stays low. That is the state a running chain has just after fbclk.
* Gates here are near minimum size, because p changes once a cycle at most.
Xi3p p3bar p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi3n p3bar p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa3p1 p3cell p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ p3cell = p3 | !p4
Xa3p2 p3cell p3bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa3n1 p3cell p4 a3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa3n2 a3 p3bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* MOD SELECT
* modsel = mod3 | !p4, so the third cell ends every cycle while the fourth is held and
* never sees the held cell's output glitch on its clock edges. It has a whole period of
* the third cell's clock to settle.
Xi4p mod3bar mod3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xi4n mod3bar mod3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xa4p1 modsel p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa4p2 modsel mod3bar vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa4n1 modsel p4 a4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xa4n2 a4 mod3bar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* FBCLK DRIVER
Xb1p fbbar mod2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the dynamic mod2 node
Xb1n fbbar mod2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xb2p fbclk fbbar vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PFD, logic clock pin and wire, about 20 fF
Xb2n fbclk fbbar vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOAD ESTIMATES
* 0.7 fF a um of attached diffusion and 0.27 fF a um of attached gate, the figures of the
* first drawn ring stage (extracted layout). Port nets carry this block's own terminals only.
cw_p3bar p3bar vss 1.3f $ 1.26 um diffusion, 1.68 um gate
cw_p3 p3 vss 0.3f $ 1.26 um gate
cw_p3cell p3cell vss 1.8f $ 2.52 um diffusion
cw_p4 p4 vss 0.9f $ 3.36 um gate
cw_a3 a3 vss 1.2f $ 1.68 um diffusion
cw_mod3bar mod3bar vss 1.3f $ 1.26 um diffusion, 1.68 um gate
cw_mod3 mod3 vss 0.3f $ 1.26 um gate
cw_modsel modsel vss 1.8f $ 2.52 um diffusion
cw_a4 a4 vss 1.2f $ 1.68 um diffusion
cw_fbbar fbbar vss 2.7f $ 1.5 um diffusion, 6 um gate
cw_mod2 mod2 vss 0.4f $ 1.5 um gate
cw_fbclk fbclk vss 4.2f $ 6 um diffusion
.ends div_ext
