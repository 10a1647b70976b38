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

Every figure below comes from the schematic and from the whole `.ci/run` on a clean clone of commit 90d76ec with an empty HOME, on 8 cores, unless its line names another run or the drawn layout. That run ran `signoff run` on the drawn stage's configuration and then on the PLL's, and both ended SIGNOFF OPEN: every row that missed stands in `signoff/pending`. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 105 °C) and ff (1.89 V, -40 °C); the oscillator and regulator rows also run at -40 and 105 °C at each, and the bias rows at both supply ends too. The loop's benches simulate the schematic stage with estimated wire loads, because the drawn stage is still too slow (see below).

| row | limit | worst, range | source | where |
|---|---|---|---|---|
| range_low | at most 640 MHz | 595.1 MHz; 524.8 to 595.1 | transistors | osc bench, six runs |
| range_high | at least 760 MHz | 810.6 MHz; 810.6 to 905.3 | transistors | osc bench, six runs |
| band_overlap | at least 0.333 | 0.358; 0.358 to 0.493 | transistors | osc bench, six runs |
| kvco_flatness | at most 0.3 | 0.137; 0.107 to 0.137 | transistors | osc bench, six runs |
| pushing_dc | at most 0.05% per % | 0.170 at ss and 105 °C, missed; 0.0078 to 0.0149 elsewhere | transistors | reg bench, six runs; in the pending list |
| pushing_5mhz | at most 0.05% per % | 0.0222; 0.0031 to 0.0222 | transistors | reg bench, six runs |
| ref_spur | at most -35 dBc | -59.9 dBc; -64.1 to -59.9 | transistors | pfdcp bench, the worse of the integer and the fractional spur |
| ref_spur_mismatch | at most -35 dBc | -60.3 dBc; -63.8 to -60.3 | transistors | pfdcp bench, ten fixed-seed samples at tt |
| divider_counts | 0 cycles | 0 | transistors | div bench |
| random_jitter | at most 18 ps rms | 7.42 ps at ss; 5.16 to 7.42 | transistors and the linear loop | jitter bench at tt, ss and ff |
| bias_startup | 0 failures | 0 | transistors | bias bench, 12 corner runs |
| bias_state_mismatch | 0 | 0 in 50 samples | transistors | bias bench, fixed seeds at tt |
| vref_mismatch (project's row) | sigma at most 1% of the mean | 0.376% | transistors | bias bench, 50 fixed-seed samples at tt |
| lock_typical, lock | locked | locked at tt, ss and ff | transistors | loop bench, the whole transistor loop |
| model_agreement | at most 20% | 20.2% at ss, missed; 13.9 at tt, 15.9 at ff | model against transistors | loop bench; in the pending list |
| power | at most 20 mW | 6.21 mW at tt | transistors | loop bench, held cycles |
| static_phase_error (stretch) | none | -190 ps at tt; -243 to -167 | transistors | loop bench |
| cold_start | locked | locked at tt, ss and ff | model, fitted to the schematic | model bench, through the logic in Icarus |
| bandwidth | 1.3 to 2.8 MHz | 1.37 to 2.63 MHz | model, fitted to the schematic | model bench, every target and lock point |
| peaking | at most 2 dB | 1.41 dB | model, fitted to the schematic | model bench |
| spread | 4,500 to 5,500 ppm | 5,015 to 5,028 ppm | model, fitted to the schematic | model bench |
| spread_profile | at most 200 ppm rms | 46.3 ppm rms | model, fitted to the schematic | model bench |
| quadrature (stretch) | at most 2 ps rms | 12.7 ps rms, missed | transistors | quad bench, 20 fixed-seed samples at tt |
| total_jitter (stretch) | at most 45 ps rms | 20.6 ps at ss, 24.1 ps at ff | model with the jitter bench's sources | outside CI (`make total-jitter`), hand runs of the model bench on commit 5d621c7 before the figure moved to its own target; the target itself has not been run |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 failures in 13 cases | RTL around the model fitted at tt | logic bench |
| reset_unknowns | 0 | 0 | RTL | logic bench, Icarus |

Not measured yet, and listed in `signoff/pending`: setup_slack, hold_slack, route_violations and the stretch row logic_power (the OpenROAD flow), and the goal whole_loop_power_mw.

The faults of the run: divider_hold_free (div bench), logic_farther_band (logic bench) and pump_mirror_half (model bench's bandwidth) were each caught, 3 of 3, in 666 s.

### Random jitter

The jitter bench finds the lock point at 740 MHz from the model bench's staircases, measures the ring's impulse sensitivity from 12 charge kicks on each of three node types, each kick's phase taken in its own cycle, (the output node and both varactor gates) against the same run without kicks, takes each node's noise from `.noise` at 12 held phases of the cycle, and adds VREG's and VREF's noise through the ring's measured supply gain and the pump's, the filter's and the reference's through the linear loop. The reference is assumed at a crystal's -150 dBc/Hz floor. Same CI run, schematic, ps rms:

| source | tt | ss | ff |
|---|---|---|---|
| total (rj_ps) | 6.04 | 7.42 | 5.16 |
| VREG and VREF through the supply gain (1.12 to 1.19 GHz/V) | 5.82 | 7.16 | 4.87 |
| ring devices (output nodes) | 1.19 | 1.55 | 1.41 |
| pump and its bias | 1.04 | 1.16 | 0.92 |
| varactor feeds, filter resistor, reference | 0.24 or less each | 0.23 or less each | 0.22 or less each |

The detector's, divider's, level shifters' and output buffers' timing noise is not in the estimate yet (pending item jitter_edge_sources). `make jitter-check` runs the free ring with seeded noise currents sized for 100 fs of period jitter and reads it against a quiet twin of the same run edge by edge, because the ring's own start-up drift read as 112 fs under the first check's cubic detrend. `make jitter-check` on commit 64a74c3's tree read 107.5 fs over 235 cycles, 1.075 times the estimate, inside its 0.8 to 1.25 (build/jitter-check3, tt, schematic, 978 CPU-seconds). `doc/phase_noise.png` shows the phase noise by source at ss, from a `signoff sim` run of the jitter bench at ss with the present kick plan on the present ring (build/jitter2/ss-after2, schematic), which read 8.03 ps against this run's 7.42 ps; most of the difference is in the VREG share (7.78 against 7.16 ps), and its cause was not found.

### The drawn stage

`layout/ring_stage.py` draws the ring stage with klayout.db shapes on the kit's layers, and `signoff run signoff/ring_stage.toml` judges it alone (doc/ring_stage_layout.png). In the same CI run: DRC is clean in the kit's KLayout deck and Magic's full rules, LVS matches 120 devices and 17 ports, extraction is capacitance only, and the planted layout fault varactor_plate_swapped (one varactor's back plate on VB2) is caught by LVS. The stage is 161.15 by 53.46 µm, 8,615.1 µm², with 436 fF of wiring (extracted layout, run build/signoff/ring_stage on commit cbdfad9's tree).

Four extracted stages at band 8 and 0.9 V of control, each loaded by a level shifter, with VREG behind the regulator's output impedance:

| corner | PVT code picked | extracted | schematic at that code | ratio | ring_centre (640 to 760 MHz) |
|---|---|---|---|---|---|
| tt | 3 | 618.3 MHz | 823.2 MHz | 0.751 | missed |
| ss | 3 | 469.3 MHz | 622.7 MHz | 0.754 | missed |
| ff | 2 | 729.9 MHz | 964.6 MHz | 0.757 | met |

Each ring node carries about 40 fF of drawn wiring against the schematic's 4 fF estimate, and the schematic stage alone reaches only 622.7 MHz at ss at its fastest code. The stage needs more drive, PVT steps of about 1.15 to 1.17 and a compact drawing before the loop's benches take the extracted stage; until then the models configuration keeps the schematic (pending items ring_stage:spec:ring_centre and ring_stage_in_loop, design notes under Oscillator).

A resize for the drawing was made and set aside. With drivers about four times wider, PVT legs of 0.28 and 0.62 of the driver, 2.7 µm bank units and larger varactors, drawn again as two output rows a half (53.1 fF of wiring a ring node, 9,345 µm²), four extracted stages read 747.55 MHz at tt (code 2), 649.74 MHz at ss (code 3) and 694.64 MHz at ff (code 0), 0.82 of the schematic, which meets ring_centre (`signoff sim` of the stage bench at each corner, extracted layout, build/stage/stage-tt, stage-ss, stage-ff). On the schematic with the 4 fF estimates the loop bench then found no lock to start from at any corner, and on the extracted stage the bank spans only 1.23 to 1.27 and the osc bench at ss missed range_high and kvco_flatness. That stage and its drawing are kept on the branch stage-resize. The next resize needs a third PVT leg or a wider bank (review findings 53 to 55).

### The reference

The bias block's reference core is a resistor-fed bandgap with a 1:24 pnp ratio and large amplifier devices, drawn as repeated instances. VREF's sigma under mismatch is 4.55 mV (0.376%) over 50 fixed-seed samples at tt in the CI run, against 91 mV (7.5%) from the first core, with the nominal 1.209 V and the +19 µV/K slope kept (bias bench, schematic). The main core's VBG, VMID and pump bias still spread about 7.5%.

### The whole transistor loop

The loop bench runs the whole transistor loop in one transient at each corner, with every analog block on transistors through `analog/pll.spice`, the MASH RTL in d_cosim and the serializer loads. The bias and regulator start from their own operating point at the corner. The bench fits the model to the blocks at the corner, picks the PVT code and band as band search does on the fitted model, presets the filter and the varactor gates 50 mV from the fitted lock voltage on the ring's slow side, and puts the divider's first edge over 4 ns after the first reference edge. After settling come 30 held cycles, a 2 ns reference phase step and 26 cycles of response, which the model repeats from the run's state. Same CI run, schematic:

| figure | tt | ss | ff |
|---|---|---|---|
| PVT code, band | 2, 7 | 3, 2 | 0, 3 |
| fitted lock VCTRL, Kvco | 1.006 V, -48.9 MHz/V | 1.165 V, -43.6 MHz/V | 0.813 V, -44.2 MHz/V |
| pump current up, down | 204.1, 206.5 µA | 174.1, 176.2 µA | 241.4, 244.7 µA |
| VREF, VREG over the held cycles | 1.2093 V, 1.2090 V | 1.2074 V, 1.2068 V | 1.2049 V, 1.2049 V |
| first phase error | 4.38 ns | 4.37 ns | 4.39 ns |
| settling time | 200 ns | 200 ns | 200 ns |
| largest held phase error | 1.35 ns | 1.28 ns | 1.47 ns |
| VCTRL drift over the held cycles | 1.17 mV | 3.14 mV | 0.51 mV |
| VCTRL at the pump output over the held cycles | 0.968 to 1.093 V | 1.139 to 1.235 V | 0.768 to 0.949 V |
| divider cycles counted, miscounted | 100, 0 | 100, 0 | 100, 0 |
| power from the supply | 6.21 mW | 5.34 mW | 6.64 mW |
| model against transistors on the phase step | 13.9% | 20.2%, missed | 15.9% |

At ss band search on the fitted model now picks band 2, with the lock near the top of the control window, where the pump's down current droops; the run on commit b357125 locked in band 3 at 0.813 V and read 17.8%, and a `signoff sim` run of the loop bench at ss with the bank's floating terminals of commit 2f738f4 and the new reference picked band 3 again and read 19.1% (build/hand/pushss/loop-old, schematic).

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

The two pushing_dc misses came from the band bank's switch terminals, which had no DC path, so the solver's operating point set their on-resistance. With each terminal leaking to ground through an off lvt nfet, the reg bench read 0.0138% per % at ff, 105 °C and 1.71 V and 0.0048 at ff with high passives (`signoff sim benches/crossings.toml reg` on commit 90ad4f8's ring stage, schematic). The same devices then missed at ss and 105 °C in the sign-off run (0.170), because the open units' terminals charge by rectification during the run; that miss stands in `signoff/pending`. The whole `make crossings` was not run again.

### Run time

The whole `.ci/run` on a clean clone of commit 90d76ec with an empty HOME took 44 min 33 s of wall time and 222.5 CPU-minutes on 8 cores (13,162 s user, 190 s system), over both the 30-minute and the 200 CPU-minute aims (pending item ci_wall_time). The drawn stage's configuration took about 2 minutes, the PLL's rows 1,896 s and its faults 666 s. The rows' longest path is the loop bench, whose corners start after the osc, reg, pfdcp, div and jitter runs ahead of them. On a machine with 2 cores the CPU time alone would take about 111 minutes.

| bench | runs in CI | CPU seconds a run (as the bench prints it) | CPU minutes in all |
|---|---|---|---|
| osc | 6 | 204 to 460 (ngspice only) | 27.9 |
| reg | 6 | 108 to 138 | 11.8 |
| pfdcp | 13 | 106 to 132 | 26.3 |
| div | 3 | 80 to 206 | 6.2 |
| jitter | 3 | 344 to 459 | 20.1 |
| bias | 62 | 7 to 10 | 7.7 |
| model | 3 | 307 to 446 | 19.4 |
| loop | 3 | 1,009 to 1,347 (model fit and transistor loop) | 58.8 |
| quad | 20 | 33 to 45 | 12.7 |
| logic | 1 | 128 | 2.1 |
| stage (drawn stage's configuration) | 3 | 84 to 91 | 4.4 |

Against the run on commit 528ae34, the pump and filter decks' 200 ps largest step and KLU in the pfdcp ring deck took pfdcp from 36.9 to 26.3 CPU-minutes, the quad bench's five-band scan took it from 17.2 to 12.7, and 12 kicks a train instead of 24 took the jitter bench from 23.7 to 20.1. The loop bench is unchanged, because a shorter settling window moves the static phase error (design notes, Loop run time).

The faults add a model run at each corner, the div bench at each corner and the logic bench. Outside CI: `make ring-start` takes 190 to 352 CPU-seconds a run, a `make crossings` run about 6 to 190 s a bench and corner, `make jitter-check` about 980 s (it now runs a quiet twin as well), and the model bench with total_jitter 694 to 889 s a corner.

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
