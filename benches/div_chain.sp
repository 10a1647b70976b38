* div divider chain clocked through the I output buffer, ratios played on fbclk
* The player (div_sequence.vvp, built from benches/div_sequence.sv) puts the next ratio on
* p after each fbclk edge. div.txt gets the buffer output, fbclk and the p pins.
.include header.spice
.include netlist.spice
.include analog/divider.spice
.include benches/drivers.spice

.param period=909p
.param step=18p
.param stop=600n

* SUPPLY
vdd vdd 0 {vdd}

* INPUT CLOCK
* A clock driver stands in for the level shifter ahead of the buffer. The divider hangs on
* clk_i beside the serializer, as in the loop.
vclock source 0 pulse(0 {vdd} 0.5n 100p 100p {period / 2 - 100p} {period})
xshift source shifted vdd 0 clock_driver
xbuffer shifted clk_i vdd 0 outbuf
cserial clk_i 0 150f $ serializer
cw_fin clk_i 0 18f $ run between blocks, as in the loop

* DIVIDER AND ITS LOAD
xdiv clk_i fbclk p0 p1 p2 p3 p4 vdd 0 divider
cw_fbclk fbclk 0 18f $ run between blocks, as in the loop
xpfd_input fbclk pfd_load vdd 0 logic_driver $ detector input, about one inverter
xflop_clock fbclk flop_load vdd 0 logic_driver $ clock of the modulator's flops
cpfd pfd_load 0 2f
cflop flop_load 0 2f

* RATIO PLAYER ON FBCLK
abridge_in [fbclk] [fbclk_d] adc_fb
aplayer [fbclk_d] [pd4 pd3 pd2 pd1 pd0] player
abridge_out [pd4 pd3 pd2 pd1 pd0] [pa4 pa3 pa2 pa1 pa0] dac_p
xpd4 pa4 p4 vdd 0 logic_driver
xpd3 pa3 p3 vdd 0 logic_driver
xpd2 pa2 p2 vdd 0 logic_driver
xpd1 pa1 p1 vdd 0 logic_driver
xpd0 pa0 p0 vdd 0 logic_driver
cw_p4 p4 0 18f $ run between blocks, as in the loop
cw_p3 p3 0 18f
cw_p2 p2 0 18f
cw_p1 p1 0 18f
cw_p0 p0 0 18f
.model adc_fb adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
.model dac_p dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model player d_cosim simulation="ivlng" sim_args=["div_sequence.vvp"] delay=1p

.options method=trap klu
.tran {step} {stop} 0 {step}

.control
set num_threads=1
run
wrdata div.txt v(clk_i) v(fbclk) v(p0) v(p1) v(p2) v(p3) v(p4)
.endc
.end
