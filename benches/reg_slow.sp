* reg_slow regulator alone on the supply staircase of the reg bench
* stimulus.inc holds vsupply with the staircase and the .dc line over the staircase's supplies.
* The transient gives VREG in each level's window, the sweep VREG settled at each supply. VREF
* (100 us) and the pass device's cascode gate (a few us) settle long after any window of the ring
* run, so the difference is the share of VREG that run leaves out. slow.txt and settled.txt get
* the supply and VREG.
.include header.spice
.include netlist.spice
.include benches/drivers.spice
.include stimulus.inc

.param stop=250n

xden vdd en vdd 0 logic_driver
xbias vdd 0 en vbg vref vmid ibias_cp ibias_ldo bias
xpump_in ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo vdd 0 en vref ibias_ldo vreg ldo
xladder vreg 0 vb1 vb2 vb_ladder

* The ring is a DC load here. The owed VREG moved by at most 0.15 uV from 2 to 5 mA at tt, -40
* and 105 C.
iring vreg 0 dc 3m

.options method=trap
.tran 100p {stop} 0 100p

.control
set num_threads=1
run
setplot tran1
wrdata slow.txt v(vdd) v(vreg)
setplot dc1
wrdata settled.txt v(vdd) v(vreg)
.endc
.end
