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

Every figure below comes from the schematic and from the whole `.ci/run` on a clean clone of commit 11f44c9 with an empty HOME, on 8 cores, unless its line names another run or the drawn layout. That run ran `signoff run` on the drawn stage's configuration and then on the PLL's, and both ended SIGNOFF OPEN: every row that missed stands in `signoff/pending`. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 105 °C) and ff (1.89 V, -40 °C); the oscillator and regulator rows also run at -40 and 105 °C at each, and the bias rows at both supply ends too. The loop's benches simulate the schematic stage with estimated wire loads on the ring nodes, because the drawn stage is still too slow (see below).

| row | limit | worst, range | source | where |
|---|---|---|---|---|
| range_low | at most 640 MHz | 590.4 MHz at ff and 105 °C; 529.9 to 590.4 | transistors | osc bench, six runs |
| range_high | at least 760 MHz | 804.0 MHz at ff and 105 °C; 804.0 to 911.7 | transistors | osc bench, six runs |
| band_overlap | at least 0.333 | 0.400 at ss and 105 °C; 0.400 to 0.484 | transistors | osc bench, six runs |
| kvco_flatness | at most 0.3 | 0.141 at ss and -40 °C; 0.100 to 0.141 | transistors | osc bench, six runs |
| pushing_dc | at most 0.05% per % | 0.0182 at ss and 105 °C; 0.0074 to 0.0182 | transistors | reg bench, six runs, one run each from a held phase |
| pushing_5mhz | at most 0.05% per % | 0.0354 at ss and -40 °C; 0.0212 to 0.0354 | transistors | reg bench, six runs |
| ref_spur | at most -35 dBc | -60.1 dBc at ff; -63.6 to -60.1 | transistors | pfdcp bench, the worse of the integer and the fractional spur |
| ref_spur_mismatch | at most -35 dBc | -61.4 dBc; -62.4 to -61.4 | transistors | pfdcp bench, ten fixed-seed samples at tt |
| divider_counts | 0 cycles | 0 | transistors | div bench |
| random_jitter | at most 18 ps rms | 7.12 ps at ss; 5.19 to 7.12 | transistors and the linear loop | jitter bench at tt, ss and ff |
| bias_startup | 0 failures | 0 | transistors | bias bench, 12 corner runs |
| bias_state_mismatch | 0 | 0 in 50 samples | transistors | bias bench, fixed seeds at tt |
| vref_mismatch (project's row) | sigma at most 1% of the mean | 0.426% | transistors | bias bench, 50 fixed-seed samples at tt |
| lock_typical, lock | locked | locked at tt, ss and ff | transistors | loop bench, the whole transistor loop |
| model_agreement | at most 20% | 7.09% at ff; 1.89 at tt, 1.40 at ss | model against transistors | loop bench |
| power | at most 20 mW | 6.53 mW at tt | transistors | loop bench, held cycles |
| static_phase_error (stretch) | none | 74 ps at ss; 59 at tt, 19 at ff | transistors | loop bench |
| cold_start | locked | locked at tt, ss and ff | model, fitted to the schematic | model bench, through the logic in Icarus |
| bandwidth | 1.3 to 2.8 MHz | 1.40 to 2.70 MHz | model, fitted to the schematic | model bench, every target and lock point |
| peaking | at most 2 dB | 1.44 dB at ff | model, fitted to the schematic | model bench |
| spread | 4,500 to 5,500 ppm | 5,017 to 5,028 ppm | model, fitted to the schematic | model bench |
| spread_profile | at most 200 ppm rms | 46.7 ppm rms at ss | model, fitted to the schematic | model bench |
| quadrature (stretch) | at most 2 ps rms | 14.4 ps rms, missed | transistors | quad bench, 20 fixed-seed samples at tt |
| total_jitter (stretch) | at most 45 ps rms | 20.6 ps at ss, 24.1 ps at ff | model with the jitter bench's sources | outside CI (`make total-jitter`), hand runs of the model bench on commit 5d621c7 before the figure moved to its own target; the target itself has not been run |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 failures in 13 cases | RTL around the model fitted at tt | logic bench |
| reset_unknowns | 0 | 0 | RTL | logic bench, Icarus |

Not measured yet, and listed in `signoff/pending`: setup_slack, hold_slack, route_violations and the stretch row logic_power (the OpenROAD flow), and the goal whole_loop_power_mw.

The faults of the run: divider_hold_free (div bench, 6 to 12 miscounted cycles), logic_farther_band (logic bench, 4 failures) and pump_mirror_half (model bench's bandwidth, 0.78 MHz at tt) were each caught, 3 of 3, in 1,009 s.

### The band bank's terminals and DC pushing

Every bank switch terminal has a designed level: VREG when its unit is out and ground when it is in, through current-limited devices sized with their bit, so every bit settles with about the same time constant (7.5 ns at ss and -40 °C, the slowest). The band gates and the bank's bias come from `analog/band_driver.spice` at VREG's level, as the PVT code does. Every ring bench waits four of those time constants after each band change. The reg bench measures DC pushing in one run from a held phase of the ring, stepping the supply nominal, +1%, -1% and nominal, with a 0.5 mA load step last, and fails a level whose frequency drifts more than 0.005% (50 ppm) over its 20 ns window. Same CI run, schematic:

| corner, temperature | pushing_dc (% per %) | from the run alone | the two nominal levels apart | largest level drift | pushing_5mhz |
|---|---|---|---|---|---|
| tt, -40 °C | 0.0096 | 0.0119 | 2.7 ppm | 5.0 ppm | 0.0266 |
| tt, 105 °C | 0.0120 | 0.0115 | 3.1 ppm | 4.7 ppm | 0.0265 |
| ss, -40 °C | 0.0166 | 0.0194 | 6.2 ppm | 12.8 ppm | 0.0354 |
| ss, 105 °C | 0.0182 | 0.0174 | 7.2 ppm | 13.9 ppm | 0.0352 |
| ff, -40 °C | 0.0074 | 0.0091 | 1.1 ppm | 2.4 ppm | 0.0255 |
| ff, 105 °C | 0.0108 | 0.0095 | 1.9 ppm | 2.3 ppm | 0.0212 |

pushing_dc adds the VREG that each level still owes, from a run of the bias and regulator alone on the same staircase (`benches/reg_slow.sp`), through the ring's gain from VREG. pushing_5mhz read at most 0.022 on commit 90d76ec; it is higher now because the band gates and the bank's bias sit on VREG.

In a hand run of the model bench's ring deck that holds band 3 at the loop's held VCTRL for 2 µs, the ring reads within 0.04% of the locked 740 MHz, and after a band change it settles within 0.007% in 25 ns at ss (build/hand/drift, schematic). The ring's offset between a fit and the held loop is printed by the loop bench: -0.012% at tt, +0.006% at ss and -0.081% at ff for the loop's own five-point fit (ring_offset_pct), and +0.023% at tt, +0.073% at ss and +0.010% at ff for the curve of the model bench's staircase (model_ring_offset_pct), whose points, read 3 ns after each 0.15 V step, lag the varactor gates by 0.03 to 0.14%. Both stay open against the 0.05% aim (pending item ring_offset).

### Temperature and the hold range

VREF is flat (+19 µV/K), so the ring drifts at a fixed code. The osc bench prints the ratio of band 8 at 0.9 V between -40 and 105 °C at the code it picked (cold_hot_ratio), and the hold range: from a calibration at its own temperature end, how far the temperature can move before the lock point of the spread's top or bottom leaves the 0.5 to 1.3 V control range, in the band band search picks for the spread's centre, from its curve at both ends. Same CI run, schematic:

| corner | calibrated at | PVT code, band | cold_hot_ratio | hold range |
|---|---|---|---|---|
| tt | -40 °C | 1, 3 | 1.160 | 25.0 K |
| tt | 105 °C | 2, 4 | 1.148 | 20.3 K |
| ss | -40 °C | 3, 5 | 1.076 | 70.0 K |
| ss | 105 °C | 3, 3 | 1.076 | 58.7 K |
| ff | -40 °C | 0, 3 | 1.229 | 11.1 K |
| ff | 105 °C | 1, 3 | 1.205 | 9.0 K |

K, the ratio between ff at -40 °C and ss at 105 °C at a fixed code (band 8, 0.9 V), is 1.762 at PVT code 3 (1,129.4 against 641.0 MHz) and 1.767 at code 0 (656.4 against 371.5 MHz) on the flat reference (same CI run). With the reference that rises 0.6 mV/K, built on commit f2ed127 and set aside, K fell to 1.550 at code 3 (1,061.3 against 684.8 MHz) and 1.561 at code 0 (618.7 against 396.2 MHz), and the hold range grew to 43.5 K at ss from 105 °C and 42.2 K at ff from -40 °C (`signoff sim` of the osc bench at those two points on commit 140bcbc's tree, build/slope-osc-ss and slope-osc-ff, schematic). That slope put 740 MHz between PVT codes 0 and 1 of the present stage at ff and -40 °C, where code 1 missed range_low and code 0 missed bandwidth, so it waits for the stage's resize (pending item vref_slope, design notes under Bias and regulator).

### Random jitter

The jitter bench finds the lock point at 740 MHz from the model bench's staircases, measures the ring's impulse sensitivity from 12 charge kicks on each of three node types, each kick's phase taken in its own cycle, (the output node and both varactor gates) against the same run without kicks, takes each node's noise from `.noise` at 12 held phases of the cycle, and adds VREG's and VREF's noise through the ring's measured supply gain and the pump's, the filter's and the reference's through the linear loop. The reference is assumed at a crystal's -150 dBc/Hz floor. Same CI run, schematic, ps rms:

| source | tt | ss | ff |
|---|---|---|---|
| total (rj_ps) | 6.35 | 7.12 | 5.19 |
| VREG and VREF through the supply gain (1.11 to 1.18 GHz/V) | 6.11 | 6.87 | 4.96 |
| ring devices (output nodes) | 1.37 | 1.44 | 1.21 |
| pump and its bias | 0.99 | 1.14 | 0.91 |
| varactor feeds, filter resistor, reference | 0.22 or less each | 0.23 or less each | 0.22 or less each |

The detector's, divider's, level shifters' and output buffers' timing noise is not in the estimate yet (pending item jitter_edge_sources). `make jitter-check` runs the free ring with seeded noise currents sized for 100 fs of period jitter and reads it against a quiet twin of the same run edge by edge, because the ring's own start-up drift read as 112 fs under the first check's cubic detrend. `make jitter-check` on commit 64a74c3's tree read 107.5 fs over 235 cycles, 1.075 times the estimate, inside its 0.8 to 1.25 (build/jitter-check3, tt, schematic, 978 CPU-seconds). `doc/phase_noise.png` shows the phase noise by source at ss, from a `signoff sim` run of the jitter bench at ss with the present kick plan on the present ring (build/jitter2/ss-after2, schematic), on commit 64a74c3's tree, which read 8.03 ps against this run's 7.12 ps; most of the difference is in the VREG share (7.78 against 6.87 ps), and its cause was not found.

### The drawn stage

`layout/ring_stage.py` draws the ring stage with klayout.db shapes on the kit's layers, reading every device's W, L and nets, the PVT legs and the bank's bits from the schematic, and `signoff run signoff/ring_stage.toml` judges it alone (doc/ring_stage_layout.png). In the same CI run: DRC is clean in the kit's KLayout deck and Magic's full rules, LVS matches the schematic (126 devices, 23 ports), extraction is capacitance only, and the planted layout fault varactor_plate_swapped (one varactor's back plate on VB2) is caught by LVS. The stage is 118.16 by 54.66 µm, 6,458.6 µm², and each ring node carries 32.05 fF of drawn wiring (25.82 fF on the output and 6.23 fF on the next stage's input), against 42.7 fF in the drawing of commit 45de6e0. The main row takes fingers up to 5.6 µm and the PVT switches single fingers, so the extracted stage has 74 MOS instances against 98.

Four extracted stages at band 8 and 0.9 V of control, each loaded by a level shifter, with VREG behind the regulator's output impedance (stage bench):

| corner | PVT code picked | extracted | schematic at that code | ratio | ring_centre (640 to 760 MHz) | CPU seconds |
|---|---|---|---|---|---|---|
| tt | 3 | 705.18 MHz | 845.46 MHz | 0.834 | met | 79 |
| ss | 3 | 540.45 MHz | 644.02 MHz | 0.839 | missed | 78 |
| ff | 1 | 683.61 MHz | 819.31 MHz | 0.834 | met | 90 |

The schematic stage alone reaches only 644.0 MHz at ss at its fastest code, so the stage needs more drive, equal PVT steps and a bank of 0.65 to 0.9 of the node's fixed capacitance before the loop's benches take the extracted stage; until then the models configuration keeps the schematic with 4 fF estimates on the ring nodes (pending items ring_stage:spec:ring_centre and ring_stage_in_loop, review findings 57 and 69).

The resize for the drawn wiring is in its second pass. The first pass (commit 2d97180) has drivers 5.3 times the present stage's, a third PVT leg that is in at code 3 only, so the three code steps match within 1%, 4.6 µm bank units and larger varactors. Drawn with the bank devices in fingers (the drawing of commit 8838ca3, DRC and LVS clean, 11,706 µm², 62.85 fF a ring node against the 53 fF it was sized for), four extracted stages read 699.76 MHz at tt (code 2), 622.44 MHz at ss (code 3) and 684.01 MHz at ff (code 0), with PVT steps of 1.146 to 1.162, 0.88 to 0.935 of its schematic (`signoff run signoff/ring_stage.toml` in the drawing work tree, whose run folders were not kept, extracted layout). Its schematic spans only 1.415 and 1.346 at ff (-40 and 105 °C) against the 1.4255 its steps need, and the osc bench at ss read band_overlap 0.3249 at 105 °C (design notes, Oscillator). An earlier resize (commit 0c805fd, drivers about four times, 2.7 µm units) met ring_centre drawn but spanned only 1.23 to 1.27 and broke the loop's benches on the schematic.

### The reference

The bias block's reference core is a resistor-fed bandgap with a 1:24 pnp ratio and large amplifier devices, drawn as repeated instances. VREF's sigma under mismatch is 5.15 mV (0.426%) over 50 fixed-seed samples at tt in the CI run, against 91 mV (7.5%) from the first core, with the nominal 1.209 V and the +19 µV/K slope kept (bias bench, schematic). A version whose VREF rises about 0.6 mV/K (a copy of the core's PTAT current added at the output divider's tap) was built on commit f2ed127 and set aside for the present stage (see Temperature and the hold range above).

The pump's bias is forced onto the reference core's flat node vtop across five res_high_po units of the filter resistor's width, and the pump takes a unity copy of that branch, so Icp·R follows the filter resistor over process and temperature and stays flat when VREF takes the ring's slope. ibias_cp's sigma over the 50 fixed-seed samples at tt is 0.91% of its 20.27 µA mean (19.86 to 20.77 µA), against 7.9% from the main core's mirrors, computed from the ibias_cp_ua each sample of the bias bench printed in the same CI run (schematic); signoff judges no row on it. A `signoff sim` of the bias bench with 50 samples at tt on commit 5fd58e3's tree read 0.76% (design notes under Bias and regulator). The main core's VBG and VMID still spread about 7.5% (pending item bias_main_spread).

### The whole transistor loop

The loop bench runs the whole transistor loop in one transient at each corner, with every analog block on transistors through `analog/pll.spice`, the MASH RTL in d_cosim and the serializer loads. The bias and regulator start from their own operating point at the corner. The bench fits the model to the blocks at the corner, takes the PVT code and band from band search with the spread on through the logic on the fitted model, presets the filter and the varactor gates 50 mV from the fitted lock voltage on the ring's slow side, and puts the divider's first edge 4.5 ns ahead of the first reference edge, so the phase error starts against the frequency error and the loop must turn back. The model only sizes the run (1.2 times its own settling, 45 to 120 cycles). The held window starts at the first reference edge after which every phase error stays within 2 ns and the C1 node's slope over every 10-cycle span within 0.333 mV a cycle, and runs to a 2 ns reference phase step, after which 26 cycles of response are compared with the model repeated from the run's state. Same CI run, schematic:

| figure | tt | ss | ff |
|---|---|---|---|
| PVT code, band | 2, 8 | 3, 3 | 0, 3 |
| fitted lock VCTRL, Kvco | 0.717 V, -43.2 MHz/V | 0.714 V, -50.6 MHz/V | 0.753 V, -40.2 MHz/V |
| pump current up, down | 203.9, 206.2 µA | 175.0, 177.0 µA | 240.1, 243.4 µA |
| pump's worst departure over 0.25 to 1.45 V (model bench's fit) | 0.94% | 1.73% | 0.48% |
| VREF, VREG over the held cycles | 1.2093 V, 1.2090 V | 1.2074 V, 1.2068 V | 1.2049 V, 1.2049 V |
| first phase error (divider ahead) | -4.61 ns | -4.63 ns | -4.59 ns |
| C1's move further to the slow side before it turns | 60.5 mV | 44.5 mV | 74.3 mV |
| settling cycles from the run, held cycles | 97, 51 | 101, 49 | 82, 52 |
| C1 slope over the held cycles | -10.2 mV/µs | -11.9 mV/µs | -8.1 mV/µs |
| largest held phase error | 1.21 ns | 1.23 ns | 1.19 ns |
| VCTRL drift over the held cycles | 1.10 mV | 0.58 mV | 0.97 mV |
| VCTRL at the pump output over the held cycles | 0.650 to 0.780 V | 0.660 to 0.757 V | 0.677 to 0.853 V |
| divider cycles counted, miscounted | 172, 0 | 174, 0 | 158, 0 |
| power from the supply | 6.53 mW | 5.66 mW | 7.02 mW |
| the loop's own fit against the held ring (ring_offset_pct) | -0.012% | +0.006% | -0.081% |
| the model bench's curve against the held ring (model_ring_offset_pct) | +0.023% | +0.073% | +0.010% |
| model against transistors on the phase step | 1.89% | 1.40% | 7.09% |
| CPU seconds of the bench | 2,576 | 2,173 | 2,909 |

With band search aiming at the spread's centre, the tt loop takes band 8 (band 7 with the spread off), which locks at 0.717 V. The reversed start adds about 73 cycles to each run, so the loop bench costs about 43% more CPU than on commit 45de6e0 (see Run time).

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

The whole `.ci/run` on a clean clone of commit 11f44c9 with an empty HOME took 83 min 14 s of wall time and 367.1 CPU-minutes on 8 cores (21,775 s user, 252 s system), over the 30-minute aim and over the 222.5 CPU-minutes of commit 90d76ec (pending item ci_wall_time). The drawn stage's configuration took about 2 minutes, the PLL's rows 3,868 s and its faults 1,009 s. On a machine with 2 cores the CPU time alone would take about 184 minutes, over the 120 minutes CI may take there. For its first 20 minutes one hand run of another stage shared the machine.

| bench | runs in CI | CPU seconds a run (as the bench prints it) | CPU minutes in all | on commit 45de6e0 | on commit 90d76ec |
|---|---|---|---|---|---|
| osc | 6 | 409 to 795 (ngspice only) | 52.4 | 48.9 | 27.9 |
| reg | 6 | 172 to 209 | 19.2 | 18.2 | 11.8 |
| pfdcp | 13 | 127 to 207 | 33.3 | 32.7 | 26.3 |
| div | 3 | 82 to 189 | 5.9 | 6.7 | 6.2 |
| jitter | 3 | 372 to 629 | 23.6 | 23.3 | 20.1 |
| bias | 62 | 8 to 13 | 9.6 | 7.7 | 7.7 |
| model | 3 | 481 to 690 | 29.4 | 27.9 | 19.4 |
| loop | 3 | 2,173 to 2,909 (model fit and transistor loop) | 127.6 | 89.0 | 58.8 |
| quad | 20 | 68 to 96 | 25.7 | 25.9 | 12.7 |
| logic | 1 | 154 | 2.6 | 2.3 | 2.1 |
| stage (drawn stage's configuration) | 3 | 77 to 94 | 4.2 | 5.4 | 4.4 |

What grew since commit 45de6e0 is the loop bench: its first phase error now starts against the frequency error and the held window starts where the run itself has settled, so each run holds 158 to 174 reference cycles against 101 before, and the bench's time-out went from 45 to 60 minutes. Since commit 90d76ec the ring benches also wait four of the bank terminals' time constants (30 ns) after every band change, which took osc from 27.9 to about 50 CPU-minutes with its runs at the other temperature end and quad from 12.7 to about 26 with its three-band scan, and the reg bench's one run from a held phase at 13.5 ps steps took it from 11.8 to about 19. CPU seconds a run also rise when eight runs share the machine, and they vary between runs of the same tree: the osc bench at ff and -40 °C read 780 s in the run on commit 45de6e0, 676 s in the clean-clone CI run on commit a5605a2, whose osc figures were the same to the last digit, and 594 s in `signoff sim` beside up to seven other runs (build/y-osc-ff, schematic). The faults add a model run at each corner, the div bench at each corner and the logic bench.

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
