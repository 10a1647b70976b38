# Architecture

thetaclk is a fractional-N charge-pump PLL on SKY130 that makes the 740 MHz clock of a serial-link transmitter with a triangular down-spread of 5,000 ppm at 31.25 kHz. It runs from the chip's shared 1.8 V supply (1.71 to 1.89 V) over -40 to 105 °C. The ring oscillator is tuned by two groups of MOS varactors whose back plates sit at two voltages, so their steep C(V) regions fall at different control voltages, Kvco stays flat across the control range, and one pump current serves every band.

This is the project's own plan. It follows the first plan and its review, and records the changes made since the first loop locked on transistors. Every change that touches the architecture is read by a reviewer with no part in it before it is built on, and the findings go into the design review.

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

## Frequency plan

| quantity | value |
|---|---|
| reference | 50 MHz |
| nominal output and ratio | 740 MHz, 14.8 |
| bottom of the spread | 736.3 MHz, 14.726 |
| spread centre, where band search aims | 738.15 MHz, 14.763 |
| output range | 640 to 760 MHz, ratios 12.8 to 15.2 |
| modulator output | 13 to 16 at nominal, 11 to 17 over the range |
| divider | 8 to 31, the fourth 2/3 cell held in its start state below 16 |
| band search ratio | 24 (fbclk at most 52 MHz from a 1.25 GHz ring) |

## Oscillator

Four pseudo-differential stages with cross-coupled latches run on VREG (1.2 V). Every stage output carries two varactor groups (nfet_01v8 behind an 8.1 µm cap_mim_m3_1, gate fed from VCTRL through 4.5 kΩ of res_high_po, back plate at VB1 or VB2 of a res_high_po ladder on VREG), a four-bit bank of identical unit MIMs and three PVT drive legs. The drivers are 5.0 times the first stage's (pfet 56.36 µm, nfet 28.19 µm), because each ring node carries about 61 fF of drawn wiring. Raising VCTRL inverts the varactors and slows the ring, so Kvco is negative and `up` sinks current from VCTRL.

- The ladder puts VB1 at 2/16 and VB2 at 9/16 of VREG (0.15 and 0.68 V), so the two groups turn on about 0.53 V apart in control voltage and their slopes add to a Kvco that stays within about 1.4 times over 0.54 to 1.26 V in a band (hand runs of the model bench's ring deck at tt, schematic, build/work/lead/vbexp). Across the bank Kvco scales close to f², about 1.4 times over the bands that serve 640 to 760 MHz. The model bench judges the bandwidth over every target and lock point, and switched varactor units that follow the bank are the next step if that row misses.
- The PVT code is picked at band 8 and VMID as the code nearest 680 MHz, which leaves the spread centre near the log centre of the code's span, and the bank then spans the output range with adjacent bands overlapping by about half a band.
- The ring's devices are lvt, the nfets at minimum length and the pfets at 0.35 µm. The jitter bench puts the ring's own devices at 1.2 to 1.9 ps of the random jitter and VREG's noise at 5.0 to 7.1 ps (schematic), so no device grows longer.
- Each bank unit is two 4.945 µm MIMs with an lvt switch between them, and both switch terminals have a designed level. A unit that is out has its lower terminal switched to VREG and its upper terminal fed from VREG through a current-limited lvt pfet, whose top of swing is then clamped at VREG. A unit that is in has both fed from ground through a current-limited lvt nfet. The devices scale with their bit, so the terminals settle with one time constant of about 10 ns after a code change at ss and -40 °C, and the benches wait four of them. The switches and current-limited devices are 0.6 of the width their unit's area alone would give, because their junctions add to what an open unit keeps. Bit 3 has seven lower MIMs, so that its step matches one unit. `band_driver` makes the band gates and their inverted rails on VREG, and the replica gates of the current-limited devices.
- VREF rises 0.6 mV/K (1.167 V at -40 °C, 1.209 V at 27 °C and 1.254 V at 105 °C at tt, bias bench, schematic), so the ring holds its frequency at a fixed code at tt over temperature. The slope overcompensates ss, whose -40 °C end becomes its slowest, while ff at -40 °C over ss at -40 °C does not depend on the slope, so K, the spread at a fixed code between the fastest and slowest corner ends, is about 1.66. The three PVT legs (0.143 and 0.39 of the driver on the code's two bits, and 0.11 in at code 3 only through two series switches) step the ring by about K^(1/4), 1.13 to 1.16, with steps equal within about 1% at each corner, and the bank spans at least 1.04 × 1.1875 times the largest step at the picked code. The osc bench prints the frequency ratio between the temperature ends at the picked code and the hold range after a calibration at its own end.
- The stage is drawn by `layout/ring_stage.py`, which reads every device, leg and bank bit from the schematic, and is judged alone by its own configuration (four extracted stages at band 8 and 0.9 V, within 640 to 760 MHz at every corner). Its drawing carries 60.6 fF of wiring on each ring node, which `ring.spice` carries as the schematic's estimate until the loop's benches take the extracted stage.

## Control-voltage budget

| item | V at 40 MHz/V |
|---|---|
| half a band step | 0.20 |
| count error of band search (0.06% a count) | 0.01 |
| half the spread | 0.05 |
| drift after calibration (0.5%) | 0.09 |
| lock point, from 0.9 V | 0.54 to 1.26 V |
| modulator kick (±1 ring period on C2) | 0.41 to 1.39 V |

The pump holds its current within 5% from 0.25 to 1.45 V at 1.71 V too. A regulated pfet source alone takes 140 to 170 mV at ss and 105 °C, so the window's top stays 260 mV under the lowest supply, and the replica buffer's lvt loads keep its dummy node within about 40 mV of VCTRL at the window's bottom (hand operating points at ff and 105 °C, schematic, design notes under Detector and pump).

## Loop design

| quantity | value |
|---|---|
| pump current | 240 µA, twelve units of ibias_cp (20 µA), with the cascodes and switches scaled by the same 1.2 |
| R, C1, C2 | 10.4 kΩ, 110 pF, 1.25 pF, all kit devices |
| varactor gate network | 16 gates of about 240 fF behind 5.3 kΩ each at tt (3.4 to 4.4 pF in all over the corners), which follow VCTRL within half a nanosecond and so act as most of the capacitance at the pump output |
| zero | 0.14 MHz |
| closed-loop bandwidth and peaking | 1.35 to 2.70 MHz and at most 1.36 dB over every target and lock point at tt, ss and ff, with the detector's sampling delay (model bench fitted to the schematic, clean-clone CI run on commit 0bee5c5) |

## Bias and regulator

The bias block holds two bandgap cores on the supply. The main core (a Banba core) gives VBG and VMID. The pump's ibias_cp is the reference core's flat node vtop forced by its own nfet-pair amplifier across five res_high_po units of the filter resistor's width and copied at unity, so Icp·R tracks over process and temperature and no mirror ratio enters it; vtop stays flat when VREF takes the ring's temperature slope. The reference core is a resistor-fed bandgap that gives VREF for the regulator. Its amplifier drives a node (vtop) through a pfet, and both branches hang from vtop through equal res_high_po chains onto pnp devices of ratio 1:24, so no mirror ratio reaches VREF. The amplifier reads taps 10 of 25 units above the emitters, which lifts its input pair into the supply's range at ss and -40 °C. A short trim resistor in series with R1 sets VREF's temperature slope, and VREF is taken from a divider on vtop, whose short resistor sets its level, through a 5 MΩ, 20 pF filter for the core's noise. The amplifier is an nfet_01v8 pair of 400 µm² a side with lvt loads of 400 µm² a side, compensated by a 70 x 70 µm MIM for about 60° of phase margin.

The amplifier tails are biased so that no tail depends on its own core's output:

- The main core's tail takes about 2.5 µA (2.0 to 3.0 µA over the corners) from a res_high_po of about 440 kΩ, fed from the supply through a pfet that the enable closes, mirrored into a 5 µA tail.
- The reference core's tail is a copy of the main core's current (one unit of the main mirror into a diode, doubled).

The dependence runs one way, from the main core to the reference core, so no loop can hold a high-current state. The first cores copied each tail from its own output, and a low output then raised the tail, pushed the pair into triode and held the output low (about 2 mA of pump current in one mismatch sample). Because the reference tail follows a current that barely moves with the supply, VREF keeps 50 to 75 dB of DC supply rejection, where a resistor-fed reference tail gave only 32 to 41 dB.

Matched devices are drawn as repeated instances rather than `m=`, because the kit draws one unit's mismatch for all the units of an `m=` device.

VREF settles within 0.5 mV of its final value 0.60 ms (ff) to 1.02 ms (ss, 105 °C) after enable, because of its filter. The sequencer's start-up wait is 65,536 reference cycles (1.31 ms). A fast-start switch across the filter resistor would shorten it to about 50 µs and is not built.

VREF's spread under mismatch is 0.38% (sigma) at tt over 50 and over 100 fixed-seed samples (bias bench and `make bias-mismatch`, schematic), against 7.5% from the first reference core, whose branch mirrors' offset the core multiplied by Rh/R1. The project's row vref_mismatch holds it at most 1%. The main core still spreads about 7.5% in VBG, VMID and ibias_cp, from the same kind of branch mirrors.

The regulator is a native-follower LDO with a cascoded error amplifier and VREG = VREF, rated for 0.5 to 15 mA, since the ring draws about 8 mA at the lock point and up to about 12 mA at the fastest PVT code. It rejects the supply by at least 39 dB at DC, and by 33 to 36 dB at 5 MHz at 105 °C and 1.71 V, where the plan's 40 dB is not reached (hand runs with a current load, schematic, design notes under Bias and regulator).

## Blocks

| block | ports | at typical |
|---|---|---|
| bias | vdd vss en vbg vref vmid ibias_cp ibias_ldo | two bandgap cores with start-up, VREF about 1.21 V, VMID 0.9 V, 20 µA to the pump, 10 µA to the LDO |
| ldo | vdd vss en vref ibias vreg | VREG = VREF, 0.5 to 15 mA |
| vb_ladder | vreg vss vb1 vb2 | taps at 2/16 and 9/16 of VREG, decoupled |
| ring_stage | inp inn outp outn vctrl vb1 vb2 band3..band0 band3b..band0b vbp vbn pvt1 pvt0 pvt1b pvt0b vreg vss | the drawn block |
| pvt_driver, band_driver | | the PVT and band codes on VREG, and the bank's bias gates |
| lvlshift | inp inn out vdd vreg vss | VREG swing to 1.8 V CMOS |
| outbuf | in out vdd vss | 150 fF of serializer load |
| tspc23, div_ext | | 2/3 cells and the range extension, to 1.25 GHz at ff |
| pfd | ref fb up upb dn dnb vdd vss | tri-state, reset overlap about 210 ps |
| cp | up upb dn dnb vctrl ibias en force vmid vdd vss | regulated cascodes, replica buffer, force switch |
| lpf | vctrl vss | R, C1, C2 |

Power from the 1.8 V supply is about 18 mW for the analog loop at tt, most of it the ring's 8 mA from VREG, within the 20 mW limit with about 2 mW left for the logic.

## Logic

SystemVerilog in `rtl/`, top `thetaclk_logic`. Registers, sequencer, band search and lock detection run on `refclk`, which is also the APB clock. The spread profile and the MASH 1-1 run on `fbclk`. Details and the register map are in the logic note.

- Sequencer: off, start (counted wait), search (`cal_force` holds VCTRL at VMID, pump off, ratio 24), release, acquire, locked (spread starts at the triangle's zero), fail. A ratio write restarts band search with spread off. Acquire returns to band search after 16 windows without lock, and the fourth failed acquire ends in fail.
- Band search counts `fbclk` over 3,072 `refclk` cycles at ratio 24, so one count is 0.061% at 640 MHz and the target count is the ratio with seven fraction bits. It picks the PVT code at band 8, searches the bank bit by bit for the spread centre, compares the code found with the next one and keeps the nearer. When the target lies between the two and the faster code is nearer by three counts (1.17 MHz) or less, the slower code is kept, because it locks below VMID, nearer the middle of the pump's window. A target beyond the bank's reach by more than half a band step ends in `cal_fail` with no lock attempt.
- Lock detection compares counts over 512-cycle windows and accepts ±1 count. Lock needs eight good windows and is lost on one bad one, which restarts band search. A count that stops moving for 64 cycles is a missing `fbclk`, which is a bad window and ends in a reported failure.
- Crossings: `fbclk` is counted in Gray code and sampled on `refclk`. The configuration reaches `fbclk` as one word under a toggle handshake with a time-out, and the `fbclk` domain is held in reset from `refclk` while the loop is off, so neither side needs an `fbclk` edge to clear.

## Model

`model/` is an edge-by-edge loop in numpy, scipy and numba. Its parameters come from block simulations at the corner it runs at: the ring's frequency against VCTRL for the codes band search visits, the pump's up and down currents against VCTRL, the detector and pump's charge against phase error, R, C1, C2 and the gate network, the divider's delay and the detector's reset overlap. Its MASH and spread profile are bit-exact with the RTL. The logic runs around it in cocotb with Icarus.

Bandwidth and peaking are taken from the reference-to-output phase transfer with the detector's sampling delay, at every target from 640 to 760 MHz in the band that band search picks, and at every lock point from 0.54 to 1.26 V with the local Kvco. The spread is measured on frequency averaged over 50 reference cycles against the ideal triangle averaged the same way.

## Benches

A command bench runs plain ngspice decks from `benches/`, filling in a few parameters, and prints its figures. Benches share no results. Every run starts from the bias and regulator operating point of its own corner, and a run that falls back to a transient operating point fails.

| bench | what it runs |
|---|---|
| osc | PVT pick and nine control points in each of the 16 bands, at both temperatures |
| reg | pushing at DC and for 20 mV at 5 MHz, with the bias and the code drivers on the disturbed supply |
| pfdcp | pump currents, pulse charges, the charge curve, the 50 MHz spur with the modulator off and with it running, with the lock band's Kvco, ten mismatch samples |
| div | every ratio and the modulator's runs at 1.1 GHz and at the fastest band search clock of the corner, clocked through outbuf |
| bias | start-up from supply ramps at both temperatures and supply ends, fifty mismatch samples |
| model | the fits, cold start through the logic, bandwidth and peaking, spread |
| loop | the model bench's fits, then the whole transistor loop from the codes band search picks, preset 50 mV and over 4 ns from lock, held cycles, a reference phase step and the model's response to it |
| jitter | the lock point, the ring's impulse sensitivity from charge kicks against an unkicked run, `.noise` at 12 held phases of the cycle, VREG and VREF through the measured supply gain, pump, filter and reference through the linear loop |
| quad | each mismatch sample's own lock point, then the spacing of clk_q after clk_i through the level shifters and output buffers |
| logic | the Icarus reset test and the cocotb cases around the model |
