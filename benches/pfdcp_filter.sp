* pfdcp detector and pump into the loop filter and the ring's gate network
* stimulus.inc holds the reference and feedback sources (vref, vfb). filter.txt gets
* VCTRL, the probe current and the detector's inputs and outputs.
.include header.spice
.include netlist.spice
.include benches/drivers.spice
.include stimulus.inc

.param level=0.9
.param stop=100n

* SUPPLY
vdd vdd 0 {vdd}
vforce force 0 0

* CLOCKS
xdref refsource ref vdd 0 clock_driver
xdfb fbsource fb vdd 0 clock_driver

* DETECTOR
xpfd ref fb up upb dn dnb vdd 0 pfd
cwref ref 0 18f $ run between blocks, as in the loop
cwfb fb 0 18f
cwup up 0 18f
cwupb upb 0 18f
cwdn dn 0 18f
cwdnb dnb 0 18f

* PUMP AND ITS BIAS
xbias vdd 0 vdd vbg vref vmid ibias ibldo bias
xldoin ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp up upb dn dnb vctrl ibias vdd force vmid vdd 0 cp
* between pump and network, so the probe sees all of the charge
vprobe vctrl vfilter 0

* FILTER
xlpf vfilter 0 lpf
cwctl vfilter 0 18f $ run between blocks, as in the loop

* GATE NETWORK
* The ring's sixteen varactor gates, each behind its own 25 kohm feed and coupled through its
* MIM to a ring node, quiet here. Eight sit on each vb_ladder tap, which the ring holds stiff.
vtapone tapone 0 0.15
vtaptwo taptwo 0 0.6
xrg1 gone vfilter 0 sky130_fd_pr__res_high_po w=0.35 l=25 m=8
xcg1 gone 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=8
xmg1 tapone gone tapone 0 sky130_fd_pr__nfet_01v8 w=1.7 l=1.6 ad=0.493 as=0.493 pd=3.98 ps=3.98 m=8
xrg2 gtwo vfilter 0 sky130_fd_pr__res_high_po w=0.35 l=25 m=8
xcg2 gtwo 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 m=8
xmg2 taptwo gtwo taptwo 0 sky130_fd_pr__nfet_01v8 w=1.7 l=1.6 ad=0.493 as=0.493 pd=3.98 ps=3.98 m=8

* The filter has no dc path of its own, so the operating point holds it at the level, and
* both detector flops start idle, one of the two states their keepers hold.
.ic v(vctrl)={level} v(vfilter)={level} v(xlpf.zero)={level} v(gone)={level} v(gtwo)={level}
.ic v(xpfd.bu)={vdd} v(xpfd.bd)={vdd}

* The probe sits between capacitive nodes and its current rings under trap, so a tight
* reltol keeps the cycle charges within 0.5 fC of a run with 10 ps steps. Steps of up to
* 200 ps between the pulses take a third less time and left the reference spur at -61.95 dBc
* at tt (schematic, signoff sim runs build/cost/before-pfdcp-head and after-pfdcp-head).
.options method=trap reltol=1e-4 rshunt=1e12
.tran 5p {stop} 0 200p

.control
set num_threads=1
run
wrdata filter.txt v(vfilter) i(vprobe) v(ref) v(fb) v(up) v(dn)
.endc
.end
