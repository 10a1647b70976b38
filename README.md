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
| lock_typical | locked | locked | loop bench, tt, whole transistor loop, `signoff sim` at commit 4b1f060 |
| lock | locked | locked at tt, ss and ff | loop bench, whole transistor loop, `signoff sim` at commits 4b1f060 (tt) and 56a2a79 (ss, ff), whose circuits and bench are the same |
| model_agreement | at most 20% | 14.4% (tt), 24.7% (ss, missed), 3.3% (ff) | loop bench, same runs; the model has the plan's pump, detector and filter figures and the loop's own curve of the band until the model bench's fits are joined (pending) |
| power | at most 20 mW | 6.18 mW | loop bench, tt, 30 held cycles of the whole transistor loop, same run |
| static_phase_error (stretch) | none | -142 ps (tt), -170 ps (ss), -106 ps (ff) | loop bench, held cycles of the whole transistor loop, same runs |

The loop bench runs the whole transistor loop in one transient at each corner, with every analog block on transistors through `analog/pll.spice`, the MASH RTL in d_cosim and the serializer loads. The bias and regulator start from their own operating point at the corner. The bench picks the PVT code and band as band search will, from staircases of the loop with its pump off, and fits that band. It presets the filter and the varactor gates 50 mV from the fitted lock voltage on the ring's slow side and puts the divider's first edge 4.5 ns after the first reference edge. The model sizes the settling part of the run. Then come 30 held cycles, a 2 ns reference phase step and 26 cycles of response, which the model repeats from the run's state three cycles before the step. Figures of the same `signoff sim` runs, schematic, each beside one other loop run and other benches:

| figure | tt | ss | ff |
|---|---|---|---|
| PVT code, band | 2, 8 | 3, 2 | 0, 5 |
| fitted lock VCTRL, Kvco | 0.917 V, -43.3 MHz/V | 0.966 V, -48.9 MHz/V | 0.931 V, -51.6 MHz/V |
| VREF, VREG over the held cycles | 1.2095 V, 1.2092 V | 1.2079 V, 1.2073 V | 1.2053 V, 1.2052 V |
| first phase error | 4.38 ns | 4.37 ns | 4.38 ns |
| settling cycles run, settling time | 53, 120 ns | 45, 120 ns | 47, 120 ns |
| largest held phase error | 1.30 ns | 1.30 ns | 1.28 ns |
| VCTRL drift over the held cycles | 0.10 mV | 2.32 mV | 1.59 mV |
| VCTRL at the pump output over the held cycles | 0.867 to 1.008 V | 0.940 to 1.045 V | 0.827 to 1.029 V |
| divider cycles counted, miscounted | 108, 0 | 100, 0 | 102, 0 |
| power from the supply | 6.18 mW | 5.35 mW | 6.59 mW |
| model against transistors on the phase step | 14.4% | 24.7% | 3.3% |
| CPU time of the whole bench | 1,190 s | 696 s | 1,056 s |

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
