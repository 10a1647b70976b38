* bias: start-up of bias and regulator from a supply ramp
.include header.spice
.include netlist.spice
.include benches/drivers.spice
.include benches/bias_loads.spice

.param ramp=10u
.param enable_at=0
.param stop=2m

* SUPPLY AND ENABLE
* The enable comes from a logic output on the same supply, so it can't rise ahead of it.
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
venable enable_in 0 pwl(0 0 {enable_at+1n} 0 {enable_at+2n} {vdd})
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
.tran 100n {stop} 0 1u
.control
set num_threads=1
run
wrdata startup v(vdd) v(en) v(vref) v(vreg) i(vpump) i(vldo)
.endc
.end
