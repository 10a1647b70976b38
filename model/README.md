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
| ring frequency at 0.9 V, 16 bands at the picked PVT code | same deck, band staircase |
| curves of the bands band search picks for 640 to 760 MHz, 0.3 to 1.5 V every 0.15 V | same deck, control staircase, each band led by one unmeasured step |
| gate capacitance and feed resistance | charge of each control step inside 0.54 to 1.26 V, fitted as one RC rise |
| VMID, divider delay | band staircase |
| pump currents against VCTRL | flat tops of ±1.5 ns pulses in the detector and pump's charge deck (`benches/pfdcp_charge.sp`), each level from its own operating point |
| charge against phase error, reset delay | the same deck at 0.9 V over -1.5 to +1.5 ns |
| R, C1, C2 | AC impedance of the filter (`benches/model_filter.sp`) |
| force resistance | estimate (2 kΩ, the replica buffer's output stage and the force switch) |

A band that has no curve takes the shape of the nearest band with one, scaled to its own frequency at 0.9 V. Another PVT code takes the picked code's table scaled by the two codes' ratio at band 8 and 0.9 V. Beyond a measured curve the end segment's slope is extended.

## Bandwidth and peaking

For every target from 640 to 760 MHz in 5 MHz steps, the band is the one whose frequency at VMID is nearest, as band search picks it. At every lock point from 0.54 to 1.26 V in 0.06 V steps the linear loop (`thetaclk/loopgain.py`) takes the local Kvco of that band's curve, the mean pump current there, the filter and gate network, the ratio of that frequency, and a loop delay of half a reference period (the detector's sampling) plus the divider delay. The bench prints the lowest and the highest -3 dB bandwidth of the reference-to-output phase transfer and the worst peaking, and where each was found.

## Results

From `signoff sim` of the model bench, with the model fitted to the schematic at each corner, after the pump went to 11 units and the filter to 12.7 kΩ and 60 pF.

| figure | tt | ss | ff |
|---|---|---|---|
| PVT code picked | 2 | 3 | 0 |
| pump current up, down at 0.9 V (µA) | 224.5, 226.9 | 191.5, 193.6 | 265.5, 268.9 |
| R, C1, C2 | 12.67 kΩ, 60.0 pF, 2.50 pF | 14.84 kΩ, 67.4 pF, 2.81 pF | 10.68 kΩ, 53.0 pF, 2.21 pF |
| gate network | 657 fF behind 1.55 kΩ | 752 fF behind 1.73 kΩ | 578 fF behind 1.37 kΩ |
| reset delay, divider delay (ps) | 205, 631 | 263, 839 | 169, 493 |
| local Kvco over the grid (MHz/V) | -24.3 to -52.4 | -26.8 to -58.0 | -26.9 to -55.4 |
| bandwidth (MHz) | 1.34 to 2.52 | 1.44 to 2.70 | 1.50 to 2.70 |
| worst peaking (dB) | 1.59 | 1.31 | 1.83 |
| spread, profile error (ppm) | 5013, 41 | 5021, 51 | 5006, 50 |
| cold start through the logic | locked | locked | locked |
| bench CPU time (s) | 413 | 277 | 488 |

The lowest bandwidth sits at the bottom of the range, in band 14 at 1.26 V for a 650 MHz target at tt (Kvco -24.8 MHz/V), and the worst peaking at ff in band 11 at 1.26 V (Kvco -27.3 MHz/V). Kvco moves about 2.1 times over the grid at every corner. With the first cut's 240 µA, 12 kΩ and 50 pF the same bench read 2.81 MHz and 2.20 dB at ff.
