* pfdcp charge against phase offset with VCTRL held
* stimulus.inc holds the reference and feedback sources (vref, vfb) and the held level
* (vhold), one phase error a reference cycle. charge.txt gets the probe current and the
* detector's inputs and outputs.
.include header.spice
.include netlist.spice
.include benches/drivers.spice
.include stimulus.inc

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
* the regulator's bias diode loads the bias block's other output
xbias vdd 0 vdd vbg vref vmid ibias ibldo bias
xldoin ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp up upb dn dnb vctrl ibias vdd force vmid vdd 0 cp
cwctl vctrl 0 18f $ run between blocks, as in the loop
vprobe vctrl hold 0

* Both detector flops start idle, one of the two states their keepers hold.
.ic v(xpfd.bu)={vdd} v(xpfd.bd)={vdd}

* The probe sits between capacitive nodes and its current rings under trap, so a tight
* reltol keeps the cycle charges within 0.5 fC of a run with 10 ps steps. Steps of up to
* 200 ps between the pulses hold that too (0.33 fC at tt, schematic, hand runs in build/cost/exp)
* and take half the time.
.options method=trap reltol=1e-4 rshunt=1e12
.tran 5p {stop} 0 200p

.control
set num_threads=1
run
wrdata charge.txt i(vprobe) v(ref) v(fb) v(up) v(dn)
.endc
.end
