.subckt lpf vctrl vss
xr vctrl zero vss sky130_fd_pr__res_high_po w=0.69 l=19.75 $ 9.8 kohm, same width as the bias resistor so Icp*R tracks
* C1, 110 pF in four banks of twenty-two 1.25 pF units. The zero sits low enough that the
* smallest local Kvco of the lock window still peaks under 2 dB.
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=22
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=22
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=22
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=22
* C2, one 1.25 pF unit. The varactor gates (3.4 to 4.4 pF behind about 330 ohm in all) follow
* VCTRL within half a nanosecond, so they act as most of C2, and a larger unit here pulls the
* third pole down onto the crossover at ss.
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=1
.ends
