# thetaclk

thetaclk is a 740 MHz spread-spectrum fractional-N charge-pump PLL on SKY130 for the clock of a serial-link transmitter. It runs from the chip's noisy 1.8 V supply (1.71 to 1.89 V) over -40 to 105 °C, locks a 50 MHz reference at a ratio of 14.8, and adds a triangular down-spread of 5,000 ppm at 31.25 kHz. Its four-stage pseudo-differential ring is tuned by two groups of MOS varactors whose back plates sit at two voltages, so the steep parts of their C(V) fall at different control voltages and the oscillator gain stays flat across the control range. Every analog block is a hand-written SPICE subcircuit of kit devices. The logic (registers, sequencer, band search, lock detection, spread profile and MASH 1-1) is synthesisable SystemVerilog, and the MASH runs inside the ngspice loop through d_cosim. A Python model of the loop, fitted to the blocks at each corner, serves cold start, calibration and the long runs.

```
                 +-----+  up   +----------+ vctrl  +---------------------------+  i,q  +----------+
 refclk 50 MHz ->| pfd |------>| cp       |---+--->| ring: 4 x ring_stage      |------>| lvlshift |-> outbuf -> clk_i, clk_q
            +--->|     |  dn   | replica  |   |    | varactors, bank, PVT legs |       | x4       |   clk_i -> divider
            |    +-----+------>| buffer   |  lpf   +---------------------------+       +----------+
            |                  +----------+   |        ^ vreg      ^ vb1, vb2
            |                     ^ ibias     |    +-------+   +-----------+
            | fbclk               | vmid      |    |  ldo  |   | vb_ladder |
            |    +-------------------------+  |    +-------+   +-----------+
            +----| divider: 4 x tspc23,    |<-- clk_i  ^ vref, ibias from bias
                 | div_ext, range 8 to 31  |
                 +-------------------------+
                      ^ p[4:0]          band[3:0], pvt[1:0], cp_en, cal_force, bias_en
                 +-------------------------------------------------------------+
                 | thetaclk_logic: registers, sequencer, band search, lock     |<- APB (pclk = refclk)
                 | detect on refclk; spread profile and MASH 1-1 on fbclk      |
                 +-------------------------------------------------------------+
```

## Results

Every figure below comes from the schematic and from the whole `.ci/run` on a clean clone of commit 0bee5c5 with an empty HOME, on 8 cores, unless its line names another run or the drawn layout. That run ran `signoff run` on the drawn stage's configuration, which ended SIGNOFF PASS, and then on the PLL's, which ended SIGNOFF OPEN: every row that missed stands in `signoff/pending`. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 105 °C) and ff (1.89 V, -40 °C); the oscillator and regulator rows also run at -40 and 105 °C at each, the bias rows at both supply ends too, and the project's bandwidth and peaking rows also at ss and -40 °C, the slow corner's slower end. The loop's benches simulate the schematic stage with the drawing's wiring as the estimate on each ring node; the extracted stage takes its place in the next step (see The drawn stage).

| row | limit | worst, range | source | where |
|---|---|---|---|---|
| range_low | at most 640 MHz | 611.3 MHz at ff and 105 °C; 478.8 to 611.3 | transistors | osc bench, six runs |
| range_high | at least 760 MHz | 827.7 MHz at ss and -40 °C; 827.7 to 923.1 | transistors | osc bench, six runs |
| band_overlap | at least 0.333 | 0.345 at ss and 105 °C; 0.345 to 0.459 | transistors | osc bench, six runs |
| kvco_flatness | at most 0.3 | 0.125 at ss and -40 °C; 0.099 to 0.125 | transistors | osc bench, six runs |
| pushing_dc | at most 0.05% per % | 0.0199 at ss and 105 °C; 0.0076 to 0.0199 | transistors | reg bench, six runs, one run each from a held phase |
| pushing_5mhz | at most 0.05% per % | 0.0407 at ss and 105 °C; 0.0216 to 0.0407 | transistors | reg bench, six runs |
| ref_spur | at most -35 dBc | -53.6 dBc at ff; -58.3 to -53.6 | transistors | pfdcp bench, the worse of the 50 MHz spur with the modulator off and with it running |
| ref_spur_mismatch | at most -35 dBc | -55.5 dBc; -57.7 to -55.5 | transistors | pfdcp bench, ten fixed-seed samples at tt |
| divider_counts | 0 cycles | 0 | transistors | div bench |
| random_jitter | at most 18 ps rms | 5.65 ps at ss; 4.40 to 5.65 | transistors and the linear loop | jitter bench at tt, ss and ff |
| bias_startup | 0 failures | 0 | transistors | bias bench, 12 corner runs |
| bias_state_mismatch | 0 | 0 in 50 samples | transistors | bias bench, fixed seeds at tt |
| vref_mismatch (project's row) | sigma at most 1% of the mean | 0.510% | transistors | bias bench, 50 fixed-seed samples at tt |
| lock_typical, lock | locked | locked at tt, ss and ff | transistors | loop bench, the whole transistor loop |
| model_agreement | at most 20% | 4.57% at tt; 1.59 at ss, 3.89 at ff | model against transistors | loop bench |
| power | at most 20 mW | 19.29 mW at tt | transistors | loop bench, held cycles |
| static_phase_error (stretch) | none | 52 ps at ss; 19 at tt, 5 at ff | transistors | loop bench |
| cold_start | locked | locked at tt, ss and ff | model, fitted to the schematic | model bench, through the logic in Icarus |
| bandwidth | 1.3 to 2.8 MHz | 1.347 to 2.697 MHz | model, fitted to the schematic | model bench, every target and lock point |
| peaking | at most 2 dB | 1.36 dB at ff | model, fitted to the schematic | model bench |
| bandwidth_ss_cold (project's row) | 1.3 to 2.8 MHz | 1.874 to 3.355 MHz, missed | model, fitted to the schematic | model bench at ss and -40 °C, `signoff sim` on commit a273642's tree with the row (build/show/model-sscold), not this CI run |
| peaking_ss_cold (project's row) | at most 2 dB | 1.99 dB | model, fitted to the schematic | the same run |
| spread | 4,500 to 5,500 ppm | 5,022 to 5,030 ppm | model, fitted to the schematic | model bench |
| spread_profile | at most 200 ppm rms | 50.9 ppm rms at ff | model, fitted to the schematic | model bench |
| quadrature (stretch) | at most 2 ps rms | 15.4 ps rms, missed | transistors | quad bench, 20 fixed-seed samples at tt |
| total_jitter (stretch) | at most 45 ps rms | 20.6 ps at ss, 24.1 ps at ff | model with the jitter bench's sources | outside CI (`make total-jitter`), hand runs of the model bench on commit 5d621c7 before the figure moved to its own target; the target itself has not been run |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 failures in 14 cases | RTL around the model fitted at tt | logic bench |
| reset_unknowns | 0 | 0 | RTL | logic bench, Icarus |

band_overlap's figures are the schematic stage's, with the drawing's wiring as its estimate. The drawn stage as it is on main (4.945 µm bank units, Magic's capacitance extraction) misses this row at ss and at tt and 105 °C: it read 0.3315 at tt and 105 °C in the project's own `signoff sim` of the osc bench on the drawn stage (extracted layout, design notes under Oscillator), and a review's run read about 0.29 between bands 13 and 14 at ss, because the drawn bands tune about 6% less at the same bank step (pending item ring_stage_in_loop).

bandwidth_ss_cold misses because band search runs out of PVT code at ss and -40 °C, where 740 MHz falls in band 2, and because the varactors tune about 1.4 times as steeply cold as hot at the same frequency. A wider code-3 leg together with a PTAT share in the pump's bias met every row but the pending flow rows in a clean-clone CI run of its own (commit a9d16d6), but it worsened the quadrature miss by 11% and was left out (pending item and design notes under Model).

ref_spur covers the 50 MHz spur alone: the pfdcp bench keeps only the harmonics of the reference in each cycle's charge response. The modulator's own tones at fractional offsets (10 to 40 MHz from the carrier, where a fraction of 0.8 repeats every five reference cycles) are not in the ref_spur figure and are much larger; the specification sets no limit on them.

Not measured yet, and listed in `signoff/pending`: setup_slack, hold_slack, route_violations and the stretch row logic_power (the OpenROAD flow), and the goal whole_loop_power_mw.

The faults of the run: divider_hold_free (div bench, 6 to 12 miscounted cycles), logic_farther_band (logic bench, 8 failures), logic_tie_ignored (logic bench, 1 failure) and pump_mirror_half (model bench's bandwidth, 0.75 MHz at tt) were each caught, 4 of 4, in 1,392 s.

### The band bank's terminals and DC pushing

Every bank switch terminal has a designed level: VREG when its unit is out and ground when it is in, through current-limited devices sized with their bit, so every bit settles with about the same time constant (10 ns at ss and -40 °C, the slowest, on the resized stage). The band gates and the bank's bias come from `analog/band_driver.spice` at VREG's level, as the PVT code does. Every ring bench waits four of those time constants after each band change. The reg bench measures DC pushing in one run from a held phase of the ring, stepping the supply nominal, +1%, -1% and nominal, with a 2 mA load step last, and fails a level whose frequency drifts more than 0.005% (50 ppm) over its 20 ns window. Same CI run, schematic:

| corner, temperature | pushing_dc (% per %) | from the run alone | the two nominal levels apart | largest level drift | pushing_5mhz |
|---|---|---|---|---|---|
| tt, -40 °C | 0.0105 | 0.0134 | 4.5 ppm | 11.7 ppm | 0.0266 |
| tt, 105 °C | 0.0134 | 0.0133 | 6.1 ppm | 4.6 ppm | 0.0307 |
| ss, -40 °C | 0.0119 | 0.0189 | 18.3 ppm | 36.1 ppm | 0.0337 |
| ss, 105 °C | 0.0199 | 0.0197 | 11.1 ppm | 16.6 ppm | 0.0407 |
| ff, -40 °C | 0.0076 | 0.0104 | 3.2 ppm | 7.8 ppm | 0.0216 |
| ff, 105 °C | 0.0115 | 0.0111 | 7.0 ppm | 8.0 ppm | 0.0263 |

pushing_dc adds the VREG that each level still owes, from a run of the bias and regulator alone on the same staircase (`benches/reg_slow.sp`), through the ring's gain from VREG. pushing_5mhz read at most 0.022 on commit 90d76ec; it is higher now because the band gates and the bank's bias sit on VREG, and at 105 °C the regulator rated for the resized ring rejects 35 to 38 dB at 5 MHz (psrr_db_5mhz).

In a hand run of the model bench's ring deck that holds band 3 at the loop's held VCTRL for 2 µs, the ring reads within 0.04% of the locked 740 MHz, and after a band change it settles within 0.007% in 25 ns at ss (build/hand/drift, schematic). The ring's offset between a fit and the held loop is printed by the loop bench: +0.003% at tt, +0.018% at ss and -0.013% at ff for the loop's own five-point fit (ring_offset_pct), inside the 0.05% aim, and -0.084% at tt, +0.147% at ss and -0.006% at ff for the curve of the model bench's staircase (model_ring_offset_pct), whose points are read 3 ns after each 0.15 V step while the varactor gates still lag. The second stays open against the 0.05% aim (pending item ring_offset).

### Temperature and the hold range

VREF rises 0.6 mV/K (1.167 V at -40 °C, 1.209 V at 27 °C and 1.254 V at 105 °C at tt), so the ring holds its frequency at a fixed code at tt. The osc bench prints the ratio of band 8 at 0.9 V between -40 and 105 °C at the code it picked (cold_hot_ratio), and the hold range: from a calibration at its own temperature end, how far the temperature can move before the lock point of the spread's top or bottom leaves the 0.5 to 1.3 V control range, in the band band search picks for the spread's centre, from its curve at both ends. A hold range of 145 K means that the band holds every lock point over the whole range. Same CI run, schematic:

| corner | calibrated at | PVT code, band | cold_hot_ratio | hold range |
|---|---|---|---|---|
| tt | -40 °C | 2, 6 | 1.004 | 145.0 K |
| tt | 105 °C | 2, 5 | 1.002 | 145.0 K |
| ss | -40 °C | 3, 2 | 0.925 | 66.9 K |
| ss | 105 °C | 3, 4 | 0.925 | 55.4 K |
| ff | -40 °C | 0, 5 | 1.072 | 30.8 K |
| ff | 105 °C | 1, 7 | 1.062 | 33.3 K |

The slope overcompensates ss, whose cold end becomes its slower, and leaves a part of the drift at ff. K, the ratio between ff at -40 °C and ss at 105 °C at a fixed code (band 8, 0.9 V), is 1.541 at PVT code 3 (1,005.60 against 652.46 MHz) and 1.555 at code 0 (674.94 against 434.01 MHz) with the slope on the resized stage (same CI run), against 1.762 and 1.767 on the flat reference and the earlier stage (clean-clone CI run on commit 45de6e0). With the slope, ss at -40 °C is the slowest end, and ff at -40 °C over ss at -40 °C, which the slope does not move, is 1.666 at code 3 and 1.649 at code 0. That ratio sets the PVT steps (about its fourth root, 1.14) and the bank's span.

### Random jitter

The jitter bench finds the lock point at 740 MHz from the model bench's staircases, measures the ring's impulse sensitivity from 12 charge kicks on each of three node types, each kick's phase taken in its own cycle, (the output node and both varactor gates) against the same run without kicks, takes each node's noise from `.noise` at 12 held phases of the cycle, and adds VREG's and VREF's noise through the ring's measured supply gain and the pump's, the filter's and the reference's through the linear loop. The reference is assumed at a crystal's -150 dBc/Hz floor. Same CI run, schematic, ps rms:

| source | tt | ss | ff |
|---|---|---|---|
| total (rj_ps) | 5.01 | 5.65 | 4.40 |
| VREG and VREF through the supply gain (1.07 to 1.19 GHz/V) | 4.84 | 5.46 | 4.22 |
| ring devices (output nodes) | 0.59 | 0.60 | 0.68 |
| pump and its bias | 1.11 | 1.27 | 1.00 |
| varactor feeds, filter resistor, reference | 0.23 or less each | 0.23 or less each | 0.23 or less each |

The detector's, divider's, level shifters' and output buffers' timing noise is not in the estimate yet (pending item jitter_edge_sources). `make jitter-check` runs the free ring with seeded noise currents sized for 100 fs of period jitter and reads it against a quiet twin of the same run edge by edge, because the ring's own start-up drift read as 112 fs under the first check's cubic detrend. `make jitter-check` on commit 64a74c3's tree read 107.5 fs over 235 cycles, 1.075 times the estimate, inside its 0.8 to 1.25 (build/jitter-check3, tt, schematic, 978 CPU-seconds). `doc/phase_noise.png` shows the phase noise by source at ss of the stage before the resize, from a `signoff sim` run of the jitter bench at ss with the present kick plan (build/jitter2/ss-after2, schematic, commit 64a74c3's tree, 8.03 ps). It has not been made again on the resized stage, which reads 5.65 ps at ss in this run.

### The drawn stage

`layout/ring_stage.py` draws the ring stage with klayout.db shapes on the kit's layers, reading every device's W, L and nets, the PVT legs and the bank's bits from the schematic, and `signoff run signoff/ring_stage.toml` judges it alone (doc/ring_stage_layout.png). In the same CI run it ended SIGNOFF PASS: DRC is clean in the kit's KLayout deck and Magic's full rules, LVS matches the schematic (140 devices, 23 ports), extraction is capacitance only (828.1 fF of wiring), and the planted layout fault varactor_plate_swapped (one varactor's back plate on VB2) is caught by LVS. The stage is the resize for its drawn wiring (commit 0bee5c5): drivers 5.0 times the first stage's, three PVT legs of which the third is in at code 3 only, 4.945 µm bank units and 8.1 µm varactor MIMs. It is 206.14 by 60.39 µm, 12,449.8 µm², and each ring node carries 60.64 fF of drawn wiring (46.16 fF on the output and 14.48 fF on the next stage's input), which `analog/ring.spice` carries as the schematic's estimate. Magic keeps every finger (230 MOS instances against the schematic's 72), so signoff simulates a netlist in which `layout/merge_fingers.py` merges what is exactly the same device in parallel into one instance with m=N, keeping every device's width, junctions and mismatch spread and every one of Magic's capacitors (`make all` writes it from `signoff extract`; 94 MOS and MIM instances against 294). LVS still reads the drawn layout.

Four extracted stages at band 8 and 0.9 V of control, each loaded by a level shifter, with VREG behind the regulator's output impedance (stage bench). The span is band 0 over band 15 at the picked code, and it must be at least 1.04 × 1.1875 times the largest PVT step:

| corner | PVT code picked | extracted | schematic at that code | ratio | PVT steps | span (needed) | ring_centre (640 to 760 MHz) | CPU seconds |
|---|---|---|---|---|---|---|---|---|
| tt | 2 | 690.72 MHz | 698.33 MHz | 0.989 | 1.145, 1.152, 1.142 | 1.535 (1.423) | met | 170 |
| ss | 3 | 653.38 MHz | 657.62 MHz | 0.994 | 1.144, 1.154, 1.141 | 1.569 (1.425) | met | 159 |
| ff | 1 | 737.04 MHz | 771.84 MHz | 0.955 | 1.149, 1.152, 1.144 | 1.496 (1.422) | met | 175 |

The stage bench counts its ten periods from the kick's end; in an earlier clean-clone CI run of the same stage (on a commit lost with the session that made it, not on main) it counted from t=0, where the sign of a picovolt residue decided whether the kick's edge counted, and read 690.39 and 653.00 MHz at tt and ss on Magic's netlist in 363 to 365 CPU-seconds a corner (design notes under Oscillator).

The loop's benches still simulate the schematic stage with the drawing's wiring as its estimate; the extracted stage takes its place in the next step (pending item ring_stage_in_loop). The drawn stage as it is misses band_overlap at ss and at tt and 105 °C (0.3315 at tt and 105 °C, from the project's own run of the osc bench on it), because its bands tune about 6% less than the schematic's at the same bank step; the schematic stage meets the row (see Results). The resize took four passes, each recorded in the design notes under Oscillator: the first two met the span or the osc rows but not both, and the second drew 10.3 mA at tt, and the third and fourth brought the ring to about 8 mA at the tt lock point with VREF's slope, the fourth meeting ring_centre at ss on its drawing.

### The reference

The bias block's reference core is a resistor-fed bandgap with a 1:24 pnp ratio and large amplifier devices, drawn as repeated instances. The core's flat node vtop drifts about +20 µV/K, and VREF takes the ring's 0.6 mV/K from a copy of the core's mostly PTAT current added at the output divider's tap (commit 0bee5c5, see Temperature and the hold range above). VREF's sigma under mismatch is 6.11 mV (0.510%) of its 1.210 V over 50 fixed-seed samples at tt in the CI run, against 91 mV (7.5%) from the first core (bias bench, schematic).

The pump's bias is forced onto the reference core's flat node vtop across five res_high_po units of the filter resistor's width, and the pump takes a unity copy of that branch, so Icp·R follows the filter resistor over process and temperature and stays flat when VREF takes the ring's slope. ibias_cp's sigma over the 50 fixed-seed samples at tt is 0.86% of its 20.24 µA mean (19.78 to 20.60 µA), against 7.9% from the main core's mirrors, computed from the ibias_cp_ua each sample of the bias bench printed in the same CI run (schematic, sample standard deviation); signoff judges no row on it. A `signoff sim` of the bias bench with 50 samples at tt on commit 5fd58e3's tree read 0.76% (design notes under Bias and regulator). The main core's VBG and VMID still spread about 7.5% (pending item bias_main_spread).

### The whole transistor loop

The loop bench runs the whole transistor loop in one transient at each corner, with every analog block on transistors through `analog/pll.spice`, the MASH RTL in d_cosim and the serializer loads. The bias and regulator start from their own operating point at the corner. The bench fits the model to the blocks at the corner, takes the PVT code and band from band search with the spread on through the logic on the fitted model, presets the filter and the varactor gates 50 mV from the fitted lock voltage on the ring's slow side, and puts the divider's first edge 4.5 ns ahead of the first reference edge, so the phase error starts against the frequency error and the loop must turn back. The model only sizes the run (1.2 times its own settling, 45 to 120 cycles). The held window starts at the first reference edge after which every phase error stays within 2 ns and the C1 node's slope over every 10-cycle span within 0.333 mV a cycle, and runs to a 2 ns reference phase step, after which 26 cycles of response are compared with the model repeated from the run's state. Same CI run, schematic:

| figure | tt | ss | ff |
|---|---|---|---|
| PVT code, band | 2, 6 | 3, 4 | 0, 5 |
| fitted lock VCTRL, Kvco | 0.860 V, -53.2 MHz/V | 0.844 V, -54.4 MHz/V | 0.773 V, -50.4 MHz/V |
| pump current up, down (model bench's fit at 0.9 V) | 244.6, 247.8 µA | 210.0, 212.5 µA | 288.1, 292.6 µA |
| pump's worst departure over 0.25 to 1.45 V (model bench's fit) | 0.98% | 1.78% | 0.50% |
| VREF, VREG over the held cycles | 1.2092 V, 1.2080 V | 1.2505 V, 1.2486 V | 1.1683 V, 1.1676 V |
| first phase error (divider ahead) | -4.63 ns | -4.65 ns | -4.61 ns |
| C1's move further to the slow side before it turns | 48.6 mV | 39.4 mV | 57.5 mV |
| settling cycles from the run, held cycles | 98, 50 | 103, 47 | 86, 49 |
| C1 slope over the held cycles | -10.9 mV/µs | -12.5 mV/µs | -9.5 mV/µs |
| largest held phase error | 1.19 ns | 1.20 ns | 1.17 ns |
| VCTRL drift over the held cycles | 0.88 mV | 3.06 mV | 1.18 mV |
| VCTRL at the pump output over the held cycles | 0.769 to 0.945 V | 0.765 to 0.912 V | 0.666 to 0.882 V |
| divider cycles counted, miscounted | 172, 0 | 174, 0 | 159, 0 |
| power from the supply | 19.29 mW | 17.91 mW | 19.91 mW |
| the loop's own fit against the held ring (ring_offset_pct) | +0.003% | +0.018% | -0.013% |
| the model bench's curve against the held ring (model_ring_offset_pct) | -0.084% | +0.147% | -0.006% |
| model against transistors on the phase step | 4.57% | 1.59% | 3.89% |
| CPU seconds of the bench (beside other runs) | 2,906 | 2,642 | 3,285 |

The pump fit reads ±2.5 ns pulses from 1.4 to 2.3 ns after the leading edge, past the source's turn-on; the pfdcp bench's charge gains at ss read 208.0 µA up and 214.5 µA down in the same run. In an earlier clean-clone CI run of the resize (on a commit lost with the session that made it, not on main) the fit read 0.5 to 1.3 ns into 1.5 ns pulses and took the turn-on at ss for the source's current (257.1 µA, pump_window_dev_pct 23.7%), and the model bench read up to 2.477 MHz at ss (design notes under Detector and pump). The resized ring draws about 8 mA, so the analog loop takes 19.29 mW at tt against the 20 mW row, which leaves 0.71 mW for the logic under the whole-loop goal.

The model bench's own figures at each corner are in the model's README.

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the ranges, outside CI: ss at -40 °C and 1.71 V, ff at 105 °C and 1.71 V, and passives against transistors (ss at 1.71 V and 105 °C with res and cap low, ff at 1.89 V and -40 °C with them high). Run on commit 5bc3616 (build/crossings), schematic:

| row | ss cold | ff hot, low supply | ss, passives low | ff, passives high |
|---|---|---|---|---|
| bias_startup | 0 | 0 | 0 | 0 |
| pushing_dc (at most 0.05% per %) | 0.0006 | 0.060, missed | 0.0098 | 0.091, missed |
| pushing_5mhz | 0.021 | 0.018 | 0.015 | 0.010 |
| ref_spur | -61.2 dBc | -62.1 dBc | -61.3 dBc | -62.9 dBc |
| divider_counts | 0 | 0 | 0 | 0 |

The two pushing_dc misses came from the band bank's switch terminals, which had no DC path, so the solver's operating point set their on-resistance. With each terminal leaking to ground through an off lvt nfet, the reg bench read 0.0138% per % at ff, 105 °C and 1.71 V and 0.0048 at ff with high passives (`signoff sim benches/crossings.toml reg` on commit 90ad4f8's ring stage, schematic). The same devices then missed at ss and 105 °C in the sign-off run (0.170), because the open units' terminals charge by rectification during the run. The terminals now have designed levels and the reg bench measures pushing in one run from a held phase (see The band bank's terminals and DC pushing above), which meets pushing_dc at every corner of the sign-off run; the whole `make crossings` was not run again on it, so the table above is of the old bank and the old reg bench.

### Run time

The whole `.ci/run` on a clean clone of commit 0bee5c5 with an empty HOME took 1 h 45 min 21 s of wall time and 485.1 CPU-minutes on 8 cores (`nproc` 8; 28,911 s user, 195 s system), over the 30-minute aim and over the 222.5 CPU-minutes of commit 90d76ec (pending item ci_wall_time). The drawn stage's configuration took about 3 minutes, the PLL's rows 4,819 s and its faults 1,305 s. On a machine with 2 cores the CPU time alone would take about 243 minutes, over the 120 minutes CI may take there. Single benches of the extracted stage's trial ran beside it, one ngspice process at a time (the model bench at tt, then the reg bench at ss, then the loop bench at ss), so its CPU seconds a run read high. An earlier clean-clone run of the same circuits with nothing else on the machine, on commit 1f0688f, which was lost with its session, took 1 h 28 min 13 s and 395.0 CPU-minutes.

| bench | runs in CI | CPU seconds a run (as the bench prints it) | CPU minutes in all | quiet run on commit 1f0688f (lost) | on commit 90d76ec | on commit a9d16d6 (attempt, not main) |
|---|---|---|---|---|---|---|
| osc | 6 | 650 to 1,049 (ngspice only) | 74.9 | 60.2 | 27.9 | 72.3 |
| reg | 6 | 286 to 352 | 31.2 | 23.3 | 11.8 | 28.2 |
| pfdcp | 13 | 194 to 271 | 46.4 | 34.0 | 26.3 | 38.0 |
| div | 3 | 89 to 195 | 6.3 | 5.3 | 6.2 | 5.0 |
| jitter | 3 | 636 to 722 | 33.4 | 24.6 | 20.1 | 29.6 |
| bias | 62 | 8 to 9 | 8.4 | 9.7 | 7.7 | 8.2 |
| model | 3 | 725 to 923 | 41.1 | 30.9 | 19.4 | 51.9 (4 runs, with ss at -40 °C) |
| loop | 3 | 2,643 to 3,285 (model fit and transistor loop) | 147.2 | 121.9 | 58.8 | 167.0 |
| quad | 20 | 94 to 135 | 39.9 | 29.2 | 12.7 | 42.4 |
| logic | 1 | 165 | 2.7 | 2.7 | 2.1 | 2.2 |
| stage (drawn stage's configuration) | 3 | 159 to 175 (merged extraction) | 8.4 | 6.4 | 4.4 (schematic) | 5.5 |

The benches add up to 439.9 CPU-minutes. The rest is the faults (a model run at each corner for pump_mirror_half, the div bench at each corner and the logic bench twice), the unit tests and the build. Every figure of the two runs on commits 0bee5c5 and 1f0688f is the same, and the CPU minutes differ by the runs beside the first. Since commit 90d76ec the ring stage was resized for its drawn wiring, the loop bench's first phase error starts against the frequency error and its held window starts where the run has settled (158 to 174 reference cycles a run against 101), and the ring benches wait four of the bank terminals' time constants after every band change (now 40 ns). About three quarters of each loop corner is the closed-loop transient, which runs near its 27 ps largest step, and the loop bench's staircase over the 16 bands took about 10 of its 45 minutes of wall time at tt. CPU seconds a run rise when runs share the machine, and they vary between runs of the same tree (the osc bench at ff and -40 °C read 780 s on commit 45de6e0, 676 s on commit a5605a2 with the same figures, and 594 s in `signoff sim` beside up to seven other runs, build/y-osc-ff, schematic).

The clean-clone run on commit a9d16d6 (the third attempt at bandwidth_ss_cold, with the wider code-3 leg and the pump's PTAT share, left out; design notes under Model) took 1 h 47 min 14 s and 500.4 CPU-minutes on 8 cores (29,690 s user, 336 s system) with no simulation beside it, faults 1,447 s. It is the only clean-clone run with the rows bandwidth_ss_cold and peaking_ss_cold. Their model run at ss and -40 °C took 637 CPU-seconds. Main's circuits have not had a clean-clone run with those rows.

Outside CI: `make ring-start` takes 190 to 352 CPU-seconds a run, a `make crossings` run about 6 to 190 s a bench and corner, `make jitter-check` about 980 s (it now runs a quiet twin as well), and the model bench with total_jitter 694 to 889 s a corner.

## Set-up

The project needs the machine's ngspice 45 (with d_cosim and Icarus's libvvp), Icarus Verilog, Yosys, the SKY130 kit under `$PDK_ROOT`, Python with the packages of `requirements.txt`, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that what did not pass is listed in `signoff/pending`.

```
make test            # unit tests, the pending list, then signoff run on the drawn stage's configuration and on the PLL's (the CI command)
make loop-tt         # the whole transistor loop at tt
make loop-corners    # the same at tt, ss and ff, one corner at a time
make loop-parameters # the model bench at tt, copied into the logic bench's loop parameters
make logic-synth     # the logic through Yosys, failing on any latch
make bias-mismatch   # VREF and pump bias spread over 100 fixed-seed samples at tt
make ring-start      # ring start-up at every corner and temperature end, then 20 samples at tt
make crossings       # each block's shortest bench at the crossings of the ranges
make jitter-check    # the jitter bench's estimate against the free ring with seeded noise at tt
make total-jitter    # the stretch row total_jitter at tt, ss and ff
```

The GDS of the drawn stage is built by `make all` into `build/gds/` and is never committed.

## Layout of the project

| folder | contents |
|---|---|
| `analog/` | one leaf block a file, and the levels `ring`, `divider` and `pll` |
| `rtl/` | the logic: registers, sequencer, band search, lock detection, spread profile, MASH 1-1, and the MASH's d_cosim top |
| `benches/` | the command benches that `signoff` runs, one a bench |
| `thetaclk/` | measurement code shared by the benches |
| `model/` | the edge-by-edge loop model, its fits and the bandwidth sweep (see its README) |
| `layout/` | the klayout.db script that draws `ring_stage`, and the script that plots it |
| `signoff/` | the PLL's configuration, the drawn stage's configuration, the locked limits and the pending list |
| `doc/` | the project's architecture, the logic, the design review and the design notes |
| `tests/` | unit tests of the measurement code, the model and the logic; `tests/cases/` holds the project's own test inputs and `tests/faults/` the planted faults |
