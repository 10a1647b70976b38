* bias: operating point of bias and regulator
.include header.spice
.include netlist.spice
.include benches/drivers.spice
.include benches/bias_loads.spice

* SUPPLY AND ENABLE
vsupply vdd 0 dc {vdd}
venable enable_in 0 dc {vdd}
xenable enable_in en vdd 0 logic_driver

* BLOCKS AND LOADS
xbias vdd 0 en vbg vref vmid ibias_cp ibias_ldo bias
vldo ibias_ldo ldo_bias 0
xldo vdd 0 en vref ldo_bias vreg ldo
vpump ibias_cp pump_in 0
xpump pump_in 0 bias_pump_input
vring vreg ring_in 0
xring ring_in 0 bias_ring_load
xmid vmid 0 bias_vmid_load

.options reltol=1e-4
.control
set num_threads=1
op
let vref_op = v(vref)
let vreg_op = v(vreg)
let vbg_op = v(vbg)
let vmid_op = v(vmid)
let ibias_cp_op = i(vpump)
let ring_op = i(vring)
let ibias_ldo_op = i(vldo)
print vref_op vreg_op vbg_op vmid_op ibias_cp_op ibias_ldo_op ring_op
.endc
.end
