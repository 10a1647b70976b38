* thetaclk jitter bench: pump currents and the pump's output noise with both switches on
* VCTRL is held at the lock point. The operating points with up alone and down alone print the
* two currents. With both on, as in the reset overlap of every locked cycle, pump.txt gets
* the density of the current into VCTRL, read through a noiseless current-controlled source.
.include header.spice
.include netlist.spice
.include benches/drivers.spice

.param vctrl=0.9

* SUPPLY
vsupply vdd 0 dc {vdd} ac 0
vforce force 0 0

* SWITCH LEVELS THROUGH LOGIC DRIVERS
vup up_src 0 {vdd}
vupb upb_src 0 0
vdn dn_src 0 {vdd}
vdnb dnb_src 0 0
xdup up_src up vdd 0 logic_driver
xdupb upb_src upb vdd 0 logic_driver
xddn dn_src dn vdd 0 logic_driver
xddnb dnb_src dnb vdd 0 logic_driver

* PUMP AND ITS BIAS
* the regulator's bias diode loads the bias block's other output
xbias vdd 0 vdd vbg vref vmid ibias ibldo bias
xldoin ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp up upb dn dnb vctrl ibias vdd force vmid vdd 0 cp
vhold hold 0 {vctrl}
vprobe vctrl hold 0
hsense sense 0 vprobe 1

.options method=trap

.control
set num_threads=1
let level = 0
op
let level = v(vdd)

* up alone: the current up sinks from VCTRL
alter vdn dc = 0
alter vdnb dc = $&level
op
let pump_up = -i(vprobe)
print pump_up

* down alone: the current down sources into VCTRL
alter vup dc = 0
alter vupb dc = $&level
alter vdn dc = $&level
alter vdnb dc = 0
op
let pump_down = i(vprobe)
print pump_down

* both on
alter vup dc = $&level
alter vupb dc = 0
noise v(sense) vsupply dec 5 1k 1g
setplot previous
wrdata pump.txt onoise_spectrum
.endc
.end
