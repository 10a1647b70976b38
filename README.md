# thetaclk

thetaclk is a 740 MHz spread-spectrum fractional-N charge-pump PLL on SKY130 for the clock of a serial-link transmitter. It runs from the chip's noisy 1.8 V supply (1.71 to 1.89 V) over -40 to 105 °C, locks a 50 MHz reference at a ratio of 14.8, and will later add a triangular down-spread of 5,000 ppm at 31.25 kHz. Its four-stage pseudo-differential ring is tuned by two groups of MOS varactors whose back plates sit at two voltages, so the steep parts of their C(V) fall at different control voltages and the oscillator gain stays flat across the control range. Every analog block is a hand-written SPICE subcircuit of kit devices, and the MASH 1-1 modulator is SystemVerilog that runs inside the ngspice loop through d_cosim.

```
                 +-----+  up   +----------+ vctrl  +---------------------------+  i,q  +----------+
 refclk 50 MHz ->| pfd |------>| cp       |---+--->| ring: 4 x ring_stage      |------>| lvlshift |-> outbuf -> clk_i, clk_q
            +--->|     |  dn   | replica  |   |    | varactors, bank, PVT legs |       | x4       |   clk_i -> divider
            |    +-----+------>| buffer   |  lpf   +---------------------------+       +----------+
            |                  +----------+   |        ^ vreg      ^ vb1, vb2
            |                     ^ ibias     |    +-------+   +-----------+
            | fbclk               | vmid      |    |  ldo  |   | vb_ladder |
            |    +-------------------------+  |    +-------+   +-----------+
            +----| divider: 4 x tspc23,    |<-- clk_i          ^ vref, ibias from bias
                 | div_ext, range 8 to 31  |
                 +-------------------------+
                      ^ p[4:0] from the MASH 1-1 (rtl/mash.sv), clocked by fbclk
```

## Results

Every figure below is from the schematic (no layout is drawn yet) and comes from the whole `signoff run signoff/thetaclk.toml` that `.ci/run` made on a clean clone of this tree, unless the run column names another. Corners are tt (1.8 V, 27 °C), ss (1.71 V, 105 °C) and ff (1.89 V, -40 °C), and the oscillator and regulator rows also run at -40 and 105 °C at each. Rows that are not met, or not built yet, stand in `signoff/pending` with their reasons.

| row | limit | figure | where |
|---|---|---|---|
| range_low | at most 640 MHz | 519 to 611 MHz | osc bench, five of six runs; the ff -40 °C run ran past the bench's 20-minute time-out in CI (pending) |
| range_high | at least 760 MHz | 797 to 876 MHz | osc bench, same runs |
| band_overlap | at least 0.333 | 0.42 to 0.51 | osc bench, same runs |
| kvco_flatness | at most 0.3 | 0.15 to 0.18 | osc bench, same runs |
| pushing_dc | at most 0.05% per 1% | 0.006 to 0.017 | reg bench, all six runs, bias on the disturbed supply |
| pushing_5mhz | at most 0.05% per 1% | 0.008 to 0.026 | reg bench, all six runs |
| ref_spur | at most -35 dBc | -85 dBc (tt), -92 dBc (ss) | pfdcp bench; no value at ff, where VREG leaves 0.8 to 1.6 V in the bench's oscillator run (pending) |
| ref_spur_mismatch | at most -35 dBc | -70 to -92 dBc | pfdcp bench, ten fixed-seed samples at tt |
| divider_counts | 0 cycles | 0 | div bench, tt, ss and ff at 1.1 GHz |
| lock_typical | locked | locked | loop bench, tt, whole transistor loop, `signoff sim` at commit 86794a0 |
| lock | locked | locked at tt, ss and ff | loop bench, whole transistor loop, same runs |
| model_agreement | at most 20% | 10.3% (tt), 19.6% (ss), 5.4% (ff) | loop bench, same runs; the model has the plan's pump, detector and filter figures and the bench's own fit of the band until the model bench's fits take over |
| power | at most 20 mW | 6.22 mW | loop bench, tt, 30 held cycles of the whole transistor loop, same run |
| static_phase_error (stretch) | none | -131 ps (tt), -172 ps (ss), -95 ps (ff) | loop bench, held cycles of the whole transistor loop, same runs |

The loop bench runs the whole transistor loop in one transient at each corner, with every analog block on transistors through `analog/pll.spice`, the MASH RTL in d_cosim and the serializer loads. The bias and regulator start from their own operating point at the corner. The bench picks the PVT code and band as band search will, from staircases of the loop with its pump off, and fits that band. It presets the filter and the varactor gates 50 mV from the fitted lock voltage on the ring's slow side and puts the divider's first edge 4.5 ns after the first reference edge. The model sizes the settling part of the run. Then come 30 held cycles, a 2 ns reference phase step and 26 cycles of response, which the model repeats from the run's state three cycles before the step. Figures of `signoff sim` at commit 86794a0, schematic, each run beside one other loop run and other benches:

| figure | tt | ss | ff |
|---|---|---|---|
| PVT code, band | 2, 8 | 3, 2 | 0, 5 |
| fitted lock VCTRL, Kvco | 0.917 V, -43.6 MHz/V | 0.967 V, -48.3 MHz/V | 0.922 V, -49.1 MHz/V |
| VREF, VREG over the held cycles | 1.2095 V, 1.2092 V | 1.2079 V, 1.2073 V | 1.2053 V, 1.2052 V |
| first phase error | 4.38 ns | 4.37 ns | 4.39 ns |
| settling cycles run, settling time | 52, 120 ns | 46, 120 ns | 47, 100 ns |
| largest held phase error | 1.29 ns | 1.33 ns | 1.28 ns |
| VCTRL drift over the held cycles | 0.37 mV | 1.90 mV | 2.46 mV |
| VCTRL at the pump output over the held cycles | 0.859 to 1.018 V | 0.937 to 1.051 V | 0.818 to 1.040 V |
| divider cycles counted, miscounted | 107, 0 | 101, 0 | 102, 0 |
| power from the 1.8 V supply | 6.22 mW | 5.38 mW | 6.63 mW |
| model against transistors on the phase step | 10.3% | 19.6% | 5.4% |
| CPU time of the whole bench | 932 s | 724 s | 1,137 s |

The whole `.ci/run` on a clean clone with an empty HOME took 41 minutes (2,488 s), most of it the whole sign-off run, which ended SIGNOFF OPEN.

## Set-up

The project needs the machine's ngspice 45 (with d_cosim and Icarus's libvvp), Icarus Verilog 13, Yosys, the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

```
make loop-tt       # the whole transistor loop at the typical corner
make loop-corners  # the same at tt, ss and ff, one corner at a time
make test          # unit tests, the pending list, then signoff run on every configuration
```

`make loop-behavioural` runs the quick loop with behavioural oscillator, divider, detector and pump around the same modulator RTL. It is a design aid, not a sign-off bench.

## Layout of the project

| folder | contents |
|---|---|
| `analog/` | one leaf block a file, and the levels `ring`, `divider` and `pll` |
| `rtl/` | the MASH 1-1 modulator and its d_cosim top |
| `benches/` | the command benches that `signoff` runs, one a bench |
| `thetaclk/` | measurement code shared by the benches |
| `model/` | the Python model (the modulator so far) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design notes |
| `tests/` | unit tests of the measurement code and the modulator |
