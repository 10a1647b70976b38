.subckt vb_ladder vreg vss vb1 vb2

* DIVIDER
* Sixteen equal units, vb1 at 2/16 and vb2 at 9/16 of vreg (0.15 and 0.68 V at 1.21 V).
* The two varactor groups turn on about 0.53 V apart in control voltage, so their slopes
* add to a gain that stays within about 1.4 times over 0.54 to 1.26 V in a band. With the
* taps at 1/8 and 4/8 the gain peaked at 0.8 V and fell to half its peak at 1.26 V.
Xr1 vb1 t1 vss sky130_fd_pr__res_high_po w=5.64 l=2.5 $ equal units, so the taps follow vreg by ratio
Xr0 t1 vss vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr2 t3 vb1 vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr3 t4 t3 vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr4 t5 t4 vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr5 t6 t5 vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr6 t7 t6 vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr7 t8 t7 vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr8 vb2 t8 vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr9 t10 vb2 vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr10 t11 t10 vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr11 t12 t11 vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr12 t13 t12 vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr13 t14 t13 vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr14 t15 t14 vss sky130_fd_pr__res_high_po w=5.64 l=2.5
Xr15 vreg t15 vss sky130_fd_pr__res_high_po w=5.64 l=2.5

* DECOUPLING
* The varactor channels draw their charge from the taps whenever vctrl moves, so the taps
* are kept stiff (about 0.8 kohm at vb2, units four times as wide as for the first 1.7 um
* varactors). At the old width the resized varactors pulled the taps for several ns after
* each step, and the osc bench at ss and 105 C read overlaps alternating 0.29 and 0.46
* between up and down sweeps. Half a picofarad is enough, because the eight ring phases
* cancel the varactor currents at the ring frequency and every harmonic below the eighth.
Xc1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
Xc2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
.ends vb_ladder
