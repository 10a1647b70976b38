.subckt lpf vctrl vss
xr vctrl zero vss sky130_fd_pr__res_high_po w=0.69 l=26.2 $ 12.9 kohm, same width as the bias resistor so Icp*R tracks
* C1, 75 pF in four banks of fifteen 1.25 pF units. The zero sits low enough that the
* smallest local Kvco of the lock window still peaks under 2 dB.
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=15
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=15
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=15
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=15
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 m=2 $ C2, 2.5 pF
.ends
