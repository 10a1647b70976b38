* BIAS BENCH LOADS
* What the bias block and the regulator drive in the loop, as kit devices.

* the pump's reference diode and the decoupling on its unit gates
.subckt bias_pump_input in vss
xdiode in in vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdecouple1 in vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple2 in vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple3 in vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends

* The ring's DC current, about 3 mA at 1.2 V, and its supply capacitance. A running ring
* over the millisecond that the reference takes to settle is out of reach.
.subckt bias_ring_load vreg vss
xresistor vreg vss vss sky130_fd_pr__res_high_po_5p73 l=6
xcapacitor vreg vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends

* replica buffer input of the pump, estimate
.subckt bias_vmid_load vmid vss
xcapacitor vmid vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
.ends
