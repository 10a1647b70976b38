* thetaclk jitter bench: output noise of the regulator and its reference under the ring's load
* The ring is replaced by its mean supply current from the free-running run. supply_vreg.txt
* and supply_vref.txt get the densities of VREG and VREF.
.include header.spice
.include netlist.spice

.param load=3m

vsupply supply 0 dc {vdd} ac 0
rsupply supply vdd 0.5
xbias vdd 0 vdd vbg vref vmid ibias_cp ibias_ldo bias
xldo vdd 0 vdd vref ibias_ldo vreg ldo
xladder vreg 0 vb1 vb2 vb_ladder
xpump_in ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
iload vreg 0 {load}

.options method=trap

.control
set num_threads=1
noise v(vreg) vsupply dec 5 1k 100meg
setplot previous
wrdata supply_vreg.txt onoise_spectrum
noise v(vref) vsupply dec 5 1k 100meg
setplot previous
wrdata supply_vref.txt onoise_spectrum
.endc
.end
