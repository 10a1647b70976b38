.subckt tspc23 fin fout modin modout p holdb vdd vss

* Q FLOP, q <= !(q | e & p)
* stage 1, transparent while fin is low. The clocked device sits next to qx, so no
* precharged inner node can share charge onto it while fin is high.
Xq1p1 qa q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ three-high stack must charge qx in half a period
Xq1p2 qb1 modout qa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq1p3 qb1 p qa vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq1p4 qx fin qb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xq1n1 qx q vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ a whole high phase to discharge qx
Xq1n2 qx modout qc vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xq1n3 qc p vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* stage 2, precharged while fin is low
Xq2p qy fin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a whole low phase to precharge
Xq2n1 qy qx qd vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast discharge, wins the race against q
Xq2n2 qd fin vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stage 3
Xq3p q qy vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ q drives stage 1 and qbar, about 6 fF
Xq3n1 q fin qe vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq3n2 qe qy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT AND INPUT INVERTERS
Xibp qbar q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small, so qbar lags the e flop's evaluation
Xibn qbar q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xiop fout qbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ next cell's clock, about 8 gates
Xion fout qbar vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ximp modinb modin vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ modin has a whole period of fout to settle
Ximn modinb modin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* E FLOP, e <= q & modin | !holdb
* The flop puts out e itself, which stays high across an edge only while held, so the
* stage 3 glitch at each rising edge never reaches a running cell's own q flop.
Xe1p1 ea qbar vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xe1p2 eb1 modinb ea vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xe1p3 eb1 holdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold path, refreshed every edge, no race
Xe1p4 ex fin eb1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xe1n1 ex holdb ec vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ in series, so wider than the pair below
Xe1n2 ec qbar vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xe1n3 ec modinb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* stage 2, sized as the q flop's
Xe2p ey fin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe2n1 ey ex ed vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xe2n2 ed fin vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stage 3, modout drives this cell's stage 1, the previous cell's modin and wire
Xe3p modout ey vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xe3n1 modout fin ee vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xe3n2 ee ey vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE LOAD ESTIMATES
* 0.7 fF a um of attached diffusion and 0.27 fF a um of attached gate, the figures of the
* first drawn ring stage (extracted layout). Port nets carry this block's own terminals only.
cw_qa qa vss 4.2f $ 6 um diffusion
cw_q q vss 2.8f $ 2.5 um diffusion, 3.86 um gate
cw_qb1 qb1 vss 4.2f $ 6 um diffusion
cw_modout modout vss 2.5f $ 2.5 um diffusion, 2.8 um gate
cw_p p vss 0.8f $ 2.8 um gate
cw_qx qx vss 2.8f $ 3.4 um diffusion, 1.5 um gate
cw_fin fin vss 3.0f $ 11 um gate
cw_qc qc vss 1.1f $ 1.6 um diffusion
cw_qy qy vss 2.4f $ 2.5 um diffusion, 2.5 um gate
cw_qd qd vss 2.1f $ 3 um diffusion
cw_qe qe vss 1.4f $ 2 um diffusion
cw_qbar qbar vss 2.4f $ 1.26 um diffusion, 5.8 um gate
cw_fout fout vss 2.1f $ 3 um diffusion
cw_modinb modinb vss 1.6f $ 1.26 um diffusion, 2.8 um gate
cw_modin modin vss 0.3f $ 1.26 um gate
cw_ea ea vss 2.8f $ 4 um diffusion
cw_eb1 eb1 vss 3.5f $ 5 um diffusion
cw_holdb holdb vss 0.6f $ 2.2 um gate
cw_ex ex vss 2.6f $ 3.2 um diffusion, 1.5 um gate
cw_ec ec vss 2.0f $ 2.8 um diffusion
cw_ey ey vss 2.4f $ 2.5 um diffusion, 2.5 um gate
cw_ed ed vss 2.1f $ 3 um diffusion
cw_ee ee vss 1.4f $ 2 um diffusion
.ends tspc23
