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

Every figure below is from the schematic (no layout is drawn yet) and comes from the whole `signoff run signoff/thetaclk.toml` that `.ci/run` made on a clean clone of commit b357125 with an empty HOME, on 8 cores, unless its line names another run. That run ended SIGNOFF OPEN: every row it measured is met, and the rows and parts still open stand in `signoff/pending` with their reasons. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 105 °C) and ff (1.89 V, -40 °C); the oscillator and regulator rows also run at -40 and 105 °C at each, and the bias rows at both supply ends too.

| row | limit | worst, range | source | where |
|---|---|---|---|---|
| range_low | at most 640 MHz | 597.1 MHz; 526.2 to 597.1 | transistors | osc bench, six runs |
| range_high | at least 760 MHz | 816.9 MHz; 816.9 to 915.1 | transistors | osc bench, six runs |
| band_overlap | at least 0.333 | 0.399; 0.399 to 0.526 | transistors | osc bench, six runs |
| kvco_flatness | at most 0.3 | 0.161; 0.105 to 0.161 | transistors | osc bench, six runs |
| pushing_dc | at most 0.05% per % | 0.0062; 0.0006 to 0.0062 | transistors | reg bench, six runs, code pins from logic drivers on the disturbed supply |
| pushing_5mhz | at most 0.05% per % | 0.0207; 0.0061 to 0.0207 | transistors | reg bench, six runs |
| ref_spur | at most -35 dBc | -59.0 dBc; -63.6 to -59.0 | transistors | pfdcp bench, the worse of the integer (-93.8 to -96.8 dBc) and the fractional spur |
| ref_spur_mismatch | at most -35 dBc | -60.0 dBc; -63.2 to -60.0 | transistors | pfdcp bench, ten fixed-seed samples at tt |
| divider_counts | 0 cycles | 0 | transistors | div bench, 1.1 GHz at tt and ss, 1.25 GHz at ff |
| bias_startup | 0 failures | 0 | transistors | bias bench, 12 corner runs with 1 and 10 µs ramps |
| bias_state_mismatch | 0 | 0 in 50 samples | transistors | bias bench, fixed seeds at tt |
| lock_typical, lock | locked | locked at tt, ss and ff | transistors | loop bench, the whole transistor loop |
| model_agreement | at most 20% | 17.8%; 2.5 to 17.8 | model against transistors | loop bench, phase-step response |
| power | at most 20 mW | 6.21 mW at tt | transistors | loop bench, held cycles |
| static_phase_error (stretch) | none | -169 ps at tt; -184 to -163 | transistors | loop bench |
| cold_start | locked | locked at tt, ss and ff | model, fitted to the schematic | model bench, through the logic in Icarus |
| bandwidth | 1.3 to 2.8 MHz | 1.38 to 2.66 MHz | model, fitted to the schematic | model bench, every target and lock point |
| peaking | at most 2 dB | 1.41 dB | model, fitted to the schematic | model bench |
| spread | 4,500 to 5,500 ppm | 5,012 to 5,027 ppm | model, fitted to the schematic | model bench |
| spread_profile | at most 200 ppm rms | 48.3 ppm rms | model, fitted to the schematic | model bench |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 failures in 13 cases | RTL around the model fitted at tt | logic bench |
| reset_unknowns | 0 | 0 | RTL | logic bench, Icarus |

Not measured yet, and listed in `signoff/pending`: random_jitter and the stretch rows total_jitter and quadrature (the jitter and quadrature benches), setup_slack, hold_slack, route_violations and the stretch row logic_power (the OpenROAD flow), and the goal whole_loop_power_mw.

The faults of the run: divider_hold_free (div bench), logic_farther_band (logic bench) and pump_mirror_half (model bench's bandwidth) were each caught, 3 of 3, in 610 s.

### The whole transistor loop

The loop bench runs the whole transistor loop in one transient at each corner, with every analog block on transistors through `analog/pll.spice`, the MASH RTL in d_cosim and the serializer loads. The bias and regulator start from their own operating point at the corner. The bench fits the model to the blocks at the corner, picks the PVT code and band as band search does on the fitted model, presets the filter and the varactor gates 50 mV from the fitted lock voltage on the ring's slow side, and puts the divider's first edge over 4 ns after the first reference edge. After settling come 30 held cycles, a 2 ns reference phase step and 26 cycles of response, which the model repeats from the run's state. Same CI run, schematic:

| figure | tt | ss | ff |
|---|---|---|---|
| PVT code, band | 2, 7 | 3, 3 | 0, 3 |
| fitted lock VCTRL, Kvco | 1.050 V, -50.7 MHz/V | 0.813 V, -52.3 MHz/V | 0.888 V, -45.3 MHz/V |
| pump current up, down | 204.1, 206.5 µA | 174.1, 176.2 µA | 241.4, 244.7 µA |
| VREF, VREG over the held cycles | 1.2096 V, 1.2092 V | 1.2079 V, 1.2073 V | 1.2053 V, 1.2053 V |
| first phase error | 4.38 ns | 4.37 ns | 4.39 ns |
| settling time | 160 ns | 200 ns | 200 ns |
| largest held phase error | 1.32 ns | 1.31 ns | 1.37 ns |
| VCTRL drift over the held cycles | 1.00 mV | 2.55 mV | 1.70 mV |
| VCTRL at the pump output over the held cycles | 1.005 to 1.130 V | 0.792 to 0.891 V | 0.809 to 0.991 V |
| divider cycles counted, miscounted | 100, 0 | 100, 0 | 100, 0 |
| power from the supply | 6.21 mW | 5.40 mW | 6.66 mW |
| model against transistors on the phase step | 12.2% | 17.8% | 2.5% |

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

The two pushing_dc misses come from the band bank's switch terminals, which have no DC path, so the solver's operating point sets their on-resistance (0.0032% per % at the second crossing with 100 MΩ to ground on each terminal, a hand run). Their DC bias comes with the ring stage's next step; the miss stands in `signoff/pending` until then.

### Run time

The whole `.ci/run` on a clean clone with an empty HOME took 38 min 41 s (2,321 s) of wall time and 164 CPU-minutes on 8 cores (161.6 user, 2.4 system), over the 30-minute aim and within the 200 CPU-minutes. Of the sign-off run, the rows took 1,694 s and the faults 610 s. The rows' longest path is the loop bench at ff, which fits the model and then runs the transistor loop. On a machine with 2 cores the CPU time alone would take about 82 minutes.

| bench | runs in CI | CPU seconds a run (as the bench prints it) | CPU minutes in all |
|---|---|---|---|
| osc | 6 | 197 to 437 (ngspice only) | 25.7 |
| reg | 6 | 60 to 87 | 7.1 |
| pfdcp | 13 | 128 to 155 | 30.0 |
| div | 3 | 68 to 171 | 5.3 |
| bias | 62 | 5.6 to 8.7 | 6.3 |
| model | 3 | 235 to 360 | 15.0 |
| loop | 3 | 795 to 1,195 (model fit and transistor loop) | 48.7 |
| logic | 1 | 129 | 2.2 |

The faults add a model run at each corner, the div bench at each corner and the logic bench. Outside CI: `make ring-start` takes 190 to 352 CPU-seconds a run, and a `make crossings` run about 6 to 190 s a bench and corner.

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
