# Loop model

The model is an edge-by-edge time-domain loop. Between two events (a reference edge, a feedback edge, the end of a detector reset, or the ring crossing a whole cycle the divider counts) the pump current is constant, so the filter and the varactor gates are solved exactly in their modes. The ring's phase is integrated from the gate voltage by three-point Gauss quadrature over steps of at most 0.25 ns, which is well under the gate network's time constant of about 1 ns. The inner loop is compiled with numba.

- The detector is the tri-state machine: a reference edge sets up, a feedback edge sets down, and both clear one reset delay after the later of the two. The pump sinks the up current from VCTRL and sources the down current into it, both read from their curves at VCTRL.
- The detector and pump's measured charge against phase error is kept as the difference from ideal pulses of the fitted currents. That difference is added as a charge on C2 at the end of each reset, so the dead zone, gain and offset come out as measured.
- The filter is C2 at the pump output, R in series with C1, and the 16 varactor gates lumped behind their feeds. With `force` set, VCTRL is pulled to VMID through the replica buffer and the pump is off.
- The ring frequency is read at the gate voltage from the table of its PVT code and band. The divider counts whole ring cycles, so a feedback edge comes a fixed divider delay after every p-th cycle, and a new ratio applies to the cycle that its feedback edge started.
- The modulator is `model/mash.py` and the spread profile `model/spread.py`, both bit-exact with the RTL and clocked on the model's feedback edges.

Not modelled: device noise (the total-jitter row needs the jitter bench's sources), supply pushing, and the start-up of VREF and the regulator. The sequencer's counted start-up wait (65,536 reference cycles, 1.31 ms) covers VREF's settling (up to 1.02 ms to within 0.5 mV, from the bias bench), and band search starts only after it, so the model's ring runs at its fitted frequencies from enable on.

## Interface

```python
from model.loop import LoopParameters, Loop

parameters = LoopParameters.load("tests/cases/loop_parameters_tt.json")
loop = Loop(parameters, vctrl=0.9, time=0.0)
loop.set_controls(time, enable=1, band=8, pvt=2, cp_en=0, force=1)
loop.set_ratio(time, ratio)              # after each feedback edge
edge = loop.next_feedback_edge()         # math.inf while the ring is stopped or stalled
edges = loop.advance(time)               # feedback edges crossed
loop.step_reference(time, delay)         # reference phase step
loop.scale_ring(time, factor)            # ring drift
loop.stall(time)                         # feedback output stops
```

Controls and ratios set at a time ahead of the model advance it first, and edges crossed on the way come with the next `advance`. A time before the model's own fails.

## Parameters and their fits

The model bench (`benches/model.py`) fits every parameter at its corner and writes `loop_parameters.json` beside its runs. `make loop-parameters` copies the tt fit into `tests/cases/loop_parameters_tt.json` for the logic bench.

| parameter | from |
|---|---|
| ring frequency at 0.9 V, four PVT codes at band 8 | ring deck (`benches/model_ring.sp`): bias, regulator, ladder, ring, level shifters, output buffers with the serializer load and the divider at ratio 15 |
| ring frequency at 0.9 V, 16 bands at the picked PVT code | same deck, one staircase over the bank |
| curves of the bands band search picks for 640 to 760 MHz, 0.3 to 1.5 V every 0.15 V | the same staircase, a band expected to serve sweeping the control voltage instead of holding 0.9 V |
| gate capacitance and feed resistance | charge of each control step inside 0.54 to 1.26 V, fitted as one RC rise |
| VMID, divider delay | the bank's staircase |
| pump currents against VCTRL | flat tops of ±2.5 ns pulses, read from 1.4 to 2.3 ns after the leading edge, in the detector and pump's charge deck (`benches/pfdcp_charge.sp`), each level from its own operating point |
| charge against phase error, reset delay | the same deck at 0.9 V over -1.5 to +1.5 ns |
| R, C1, C2 | AC impedance of the filter (`benches/model_filter.sp`) |
| force resistance | estimate (2 kΩ, the replica buffer's output stage and the force switch) |

Each band of the staircase is led by one unmeasured step of 40 ns, four of the bank's switch-terminal time constants (`thetaclk.osc.TERMINAL_TAU`), the first band from the operating point. The bands expected to serve come from band 8's frequency at the picked code and a ratio of 1.022 to 1.032 between adjacent bands, and a band that turns out to serve without a curve gets a run of its own.

A band that has no curve takes the shape of the nearest band with one, scaled to its own frequency at 0.9 V. Another PVT code takes the picked code's table scaled by the two codes' ratio at band 8 and 0.9 V. Beyond a measured curve the end segment's slope is extended.

## Bandwidth and peaking

For every target from 640 to 760 MHz in 5 MHz steps, the band is the one band search picks from the bands' frequencies at VMID: the nearest, or the slower of the two either side of the target when the faster leads by three search counts (1.17 MHz) or less. At every lock point from 0.54 to 1.26 V in 0.06 V steps the linear loop (`thetaclk/loopgain.py`) takes the local Kvco of that band's curve, the mean pump current there, the filter and gate network, the ratio of that frequency, and a loop delay of half a reference period (the detector's sampling) plus the divider delay. The bench prints the lowest and the highest -3 dB bandwidth of the reference-to-output phase transfer and the worst peaking, and where each was found.

## Results

From the model bench in the clean-clone CI run on commit 0bee5c5 (`signoff run`), with the model fitted to the schematic at each corner: the resized ring stage with the drawing's wiring, VREF's 0.6 mV/K slope, the pump of twelve units and the filter at 9.8 kΩ, 110 pF and 1.25 pF.

| figure | tt | ss | ff |
|---|---|---|---|
| PVT code picked | 2 | 3 | 0 |
| pump current up, down at 0.9 V (µA) | 244.6, 247.8 | 210.0, 212.5 | 288.1, 292.6 |
| pump's worst departure over 0.25 to 1.45 V (pump_window_dev_pct) | 0.98% | 1.78% | 0.50% |
| R, C1, C2 | 9.83 kΩ, 110.0 pF, 1.25 pF | 11.50 kΩ, 123.6 pF, 1.41 pF | 8.29 kΩ, 97.2 pF, 1.11 pF |
| gate network (16 gates) | 202 fF behind 5.5 kΩ each | 228 fF behind 6.0 kΩ | 180 fF behind 4.9 kΩ |
| reset delay, divider delay (ps) | 279, 824 | 358, 1092 | 228, 646 |
| bandwidth (MHz) | 1.347 to 2.359 | 1.367 to 2.247 | 1.455 to 2.697 |
| lowest bandwidth at | 640 MHz, band 11, 1.26 V, -29.3 MHz/V | 645 MHz, band 8, 1.26 V, -29.7 MHz/V | 640 MHz, band 10, 1.26 V, -31.6 MHz/V |
| highest bandwidth at | 750 MHz, band 5, 0.96 V, -58.7 MHz/V | 730 MHz, band 4, 0.84 V, -56.1 MHz/V | 745 MHz, band 4, 0.96 V, -65.8 MHz/V |
| worst peaking (dB) | 1.16 | 0.96 | 1.36 |
| spread, profile error (ppm) | 5026, 50 | 5030, 47 | 5022, 51 |
| cold start through the logic | locked, code 2, band 6 | locked, code 3, band 4 | locked, code 0, band 5 |
| bench CPU time (s), beside other runs | 819 | 725 | 923 |

In an earlier clean-clone CI run of the resize (on a commit lost with the session that made it, not on main) the pump fit read 0.5 to 1.3 ns into 1.5 ns pulses, which at ss held the source's turn-on, so it read 215.1 and 257.1 µA and pump_window_dev_pct 23.7% there, and the highest bandwidth at ss took the mean of the two (236 µA) and read 2.477 MHz (that run). The fit now reads ±2.5 ns pulses from 1.4 to 2.3 ns, and agrees with the pfdcp bench's charge gains at ss (208.0 µA up, 214.5 µA down) within 1%.

The worst peaking falls where the bandwidth is lowest, at the low-Kvco ends of the bands that serve 640 MHz. With the first cut's 240 µA, 12 kΩ and 50 pF the same bench read 2.81 MHz and 2.20 dB at ff, and with eleven units, 12.7 kΩ and 60 pF on the ring without its trim capacitor the CI run on commit f713201 read up to 3.19 MHz at ff.
