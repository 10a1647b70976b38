Design review
=============

The plan was read before any design work by reviewers who had no part in it, each working concrete cases through it by arithmetic. The table keeps the faults they could show, the fix taken into the plan, and the test or run that covers each. A second reading of the plan added the cases in the second table.

.. list-table:: Faults in the first plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The filter's C2 was almost all varactor gate network, so a 1.35 ns modulator pulse saw about 20 fF at the pump output and threw VCTRL about 1 V, out of the pump's 0.25 to 1.55 V window.
     - high
     - C2 is a real 2.5 pF MIM at the pump output, at least three times the gate network, which stays a third RC section in the loop design.
     - pfdcp bench (pulses of 0.3 to 1.5 ns at 0.5, 0.9 and 1.3 V with the ring's gate network on VCTRL) and the loop bench, which prints VCTRL's extremes over the held cycles.
   * - 2
     - VCTRL could leave the pump's window. A plain binary search left up to a whole band step, and spread, drift and the modulator kick added up to 1.7 to 2.2 V.
     - high
     - Kvco about 40 MHz/V, band search aimed at the spread centre with 0.1% counts and a final comparison of the neighbouring codes, a drift goal of 0.5%, and a VCTRL budget in MHz.
     - Not covered yet: the model bench's band-edge cases come with the model and the logic. The loop bench prints VCTRL's extremes at its preset lock point.
   * - 3
     - The band plan sat on its limits, so a 4% process residue failed the range rows and the designed overlap was 1.5% above the limit.
     - high
     - Steps of half a band span, about 270 MHz over 16 bands of identical unit MIMs, and the PVT code nearest 700 MHz.
     - osc bench (every adjacent overlap and the reach at both temperatures, rows range_low, range_high, band_overlap). The crossing runs with the PVT code one step off are not run yet.
   * - 4
     - The loop was not centred. A local Kvco 21% above design put the bandwidth above 2.8 MHz.
     - medium
     - Crossover about 1.2 MHz for a 1.9 MHz bandwidth with the detector's half-period delay, and the local Kvco over the lock window held within 0.7 to 1.4 of design.
     - Not covered yet: the model bench comes with the model.
   * - 5
     - The range-extended divider miscounted on entering 16 after a run of short cycles, because the bypassed fourth cell kept toggling.
     - high
     - The bypassed cell is held in its start state, and the ratio bits come from flops on the divider output whose delay is checked against the chain's sampling instant.
     - div bench, every ratio at 1.1 GHz and 16 and 17 after runs of 1, 2 and 3 short cycles (row divider_counts).
   * - 6
     - The logic could hang on a ratio write while locked, a stopped divider clock, or an off in mid-transfer.
     - high
     - Time-outs on every reference-clock wait, a missing count is a bad window, acquire falls back to band search, and the crossings reset on both sides without the divider clock.
     - Not covered yet: the logic bench comes with the logic.
   * - 7
     - CI time did not close, because the loop bench refitted every band and its run did not fit 25 minutes.
     - high
     - Each bench refits only what it needs, sweeps run as staircases in one transient, and a corner whose loop run passes 25 minutes uses the two-run form.
     - The loop bench prints its CPU time, recorded in the README.
   * - 8
     - The spread rows could not be read cycle by cycle, because the modulator moves single cycles by about 2,100 ppm rms.
     - medium
     - Frequency averaged over 50 reference cycles against the ideal triangle averaged the same way.
     - Not covered yet: the spread measurement comes with the model.

.. list-table:: Cases from the second reading of the plan
   :header-rows: 1
   :widths: 4 34 32 30

   * - #
     - Failing case
     - Fix or rule
     - Covered by
   * - 9
     - The pushing bench held VREF at a clean source, so supply ripple through the bandgap never reached VREG. A VREF with 30 dB of rejection at 5 MHz would push about 0.08% per 1% on its own.
     - The reg bench puts the transistor bias block on the same disturbed supply as the regulator and the ring.
     - reg bench (rows pushing_dc and pushing_5mhz).
   * - 10
     - The slack rows could pass with a 20 ns fbclk constraint, although ratio 11 at 640 MHz gives a 17.2 ns cycle, and the ratio bits' routed delay was checked nowhere against the divider's sampling instant.
     - The flow will clock fbclk at the shortest cycle any state gives and put output delays on p[4:0] from the divider's sampling window, which the div bench measured as about 2.6 ns after fbclk at 1.1 GHz and the slow corner.
     - Not covered yet: the flow comes with the logic. The rule stands in the pending list.
   * - 11
     - Bandwidth and peaking were checked at one lock point, while the flatness limit allows half the design gain elsewhere in the window (1.0 MHz and 2.2 dB at 0.55 V).
     - The model bench will report the worst bandwidth and peaking over lock points from 0.54 to 1.26 V and targets from 640 to 760 MHz, with the local Kvco of the osc bench.
     - Not covered yet: the rule stands in the pending list with the model rows.

.. list-table:: Review of the first loop
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The bias main core had a second stable state. Its amplifier tail was copied from its own output, so a low output raised the tail current, the input pair fell into triode and the output stayed low (about 2 mA of pump current in one mismatch sample at tt). The reference core had the same tail, and decks with this core failed their operating point, which is how the loop at ff failed.
     - high
     - The main core's tail takes about 2.5 µA from a res_high_po on the enable-switched supply, and the reference core's tail is a copy of the main core's current, so no tail depends on its own core. Matched devices are repeated instances instead of ``m=``, and the nodesets are gone.
     - bias bench: rows bias_startup (1 and 10 µs supply ramps, enable with the supply and 2 µs after it, at tt, ss and ff, both temperatures and both supply ends, which holds both crossings) and bias_state_mismatch (50 fixed-seed samples at tt). Every loop, pfdcp, reg and osc run fails on a transient operating point.
   * - 13
     - VREF moved far too much under mismatch (a sigma near 0.15 V over 100 samples at tt), because the reference core gains its amplifier offset by Rh/R1, about 9.7. The ring's supply gain near 1 GHz/V makes that more than a PVT step.
     - high
     - The reference core is a resistor-fed bandgap: equal res_high_po chains from the amplifier-driven node feed both branches, the pnp ratio is 1:24, and the amplifier is an nfet_01v8 pair of 400 µm² a side with lvt loads of 400 µm² a side, every device a repeated instance. VREF's sigma is 4.55 mV (0.376%) over 50 samples at tt, from 93.7 mV (7.7%), with its nominal and its +19 µV/K slope kept (schematic, build/reference/new_mc50b). The main core's VBG, VMID and ibias_cp still spread 7.3 to 7.9%, open in the pending list.
     - bias bench, row ``vref_mismatch`` (sigma over mean at most 1%, 50 fixed-seed samples at tt), with bias_state_mismatch and bias_startup on the same core; ``make bias-mismatch`` (100 samples, 0.382%); tests/test_bias_netlist.py (no ``m=`` in the bias block, both reference branches built alike).
   * - 14
     - The loop benches held VREF and VREG at 1.2 V by initial condition behind a 100 µs filter, so no transistor run was at its corner's own bias, and the settling run's gate network was typical at every corner.
     - high
     - Every run starts from the bias and regulator operating point solved at its own corner. The whole transistor loop replaces the settling run. VREF settles within 0.5 mV 0.60 ms (ff) to 1.02 ms (ss, 105 °C) after enable, so the sequencer waits 65,536 reference cycles (1.31 ms).
     - loop bench (prints VREF and VREG over the held cycles), bias bench (``vref_settle_us``), logic bench (cold start through the wait).
   * - 15
     - The loop bench proved less than its row. The ten transistor cycles were judged on count and pump sign only (a run drifting 250 ps a cycle out to 2.8 ns read locked), the settling run started 3 ns from lock at the fitted lock voltage, and the sign of Kvco was assumed.
     - high
     - The whole transistor loop at every corner, preset 50 mV from the fitted lock voltage and over 4 ns from lock, with every held cycle within ±2 ns, drift under 5 mV, every divider cycle counted, and the Kvco sign and lock voltage from the fit of the band.
     - loop bench (rows lock_typical, lock), tests of the lock figures with a drifting run that must fail. Acquisition from VMID through band search is the model bench's cold start through the logic (row cold_start).
   * - 16
     - The reference spur was measured in integer-N balance only (-85 dBc at tt). With the modulator on, the held phase errors reach ±1.33 ns and the ripple at each reference edge is about Icp·E[e²]/(2·C2), near 2 mV or -60 dBc by estimate.
     - medium
     - The pfdcp bench also runs the modulator's feedback edge sequence at 14.8 and at the spread centre, with the Kvco of the lock band at its lock voltage, and judges the worse spur.
     - pfdcp bench, rows ref_spur and ref_spur_mismatch (the fractional spur decides at every corner).
   * - 17
     - Nothing measured the detector and pump's charge against phase error near zero, while the modulator moves the feedback edge by ±1.3 ns. Only ±0.3 and ±1.5 ns pulses were measured, and +0.3 ns gave -79.9 fC against 67.3 fC for -0.3 ns at tt.
     - medium
     - The charge curve from -1.5 to +1.5 ns, with fine steps near zero, at the lock voltage and at 0.5 and 1.3 V. The two sides overlap by about 15 ps, so there is no dead zone. The model takes the curve.
     - pfdcp bench (dead zone, gain and offset at each corner and in the mismatch samples), model bench.
   * - 18
     - Bench fidelity. pfdcp had no check for the transient operating point fallback and accepted VREG from 0.8 to 1.6 V. The reg bench drove the code pins from clean sources, and the div bench clocked the chain from a small inverter with 5 fF instead of outbuf with its 150 fF.
     - medium
     - One operating-point check in the shared ngspice runner, one VREG window of 0.9 to 1.5 V (from the present reference's spread, to narrow with the new reference), code pins from logic drivers on the disturbed supply in the reg bench, and the divider clocked through outbuf beside the serializer load.
     - The benches themselves. The truer reg bench found pushing at 5 MHz over its limit at ss and -40 °C (finding 30).
   * - 19
     - CI cost. The clean-clone run took 29 min 53 s and 149 CPU-minutes, 84 of them in the six osc runs, and the rest of the specification would about double it.
     - medium
     - Each bench prints its CPU time, and the README records them with the CI run's wall time and CPU-minutes. The osc bench is rebuilt when the stage is drawn. The clean-clone run on commit b357125 took 38 min 41 s and 164 CPU-minutes, over the 30-minute aim and within the 200 CPU-minutes; the six osc runs took 25.7 CPU-minutes there, and the longest path is now the loop bench at ff (1,195 CPU-seconds), followed by the faults (610 s).
     - README, from the clean-clone CI run. The osc bench's deck is now a file (benches/osc_ring.sp) and its cost was cut by about a quarter at tt with every frequency within 0.07% on the same netlists (KLU, a 100 Ω control source with 3.5 ns a point, a shorter PVT pick). The jitter and quad benches and the reg bench's output impedance add to the run. The 30-minute aim is open, in the pending list.
   * - 20
     - The pending list kept four oscillator rows that the clean-clone run met, and the README showed the integer-N spur as the loop's.
     - low
     - The pending list holds only what fails, and each figure in the README names its run.
     - ``signoff run`` (a pending row under which nothing fails is an error).
   * - 21
     - Kvco halves across the bank (-58.7 to -28.8 MHz/V at ff and -40 °C), about 1.4 times over the bands that serve 640 to 760 MHz, which one pump current must absorb.
     - medium
     - The model bench judges bandwidth and peaking over every target and lock point. With the first pump and filter, ff read 2.81 MHz and 2.20 dB. Eleven pump units (220 µA), R of 12.7 kΩ and C1 of 60 pF centred both rows on the measured Kvco; after the ring's changes of finding 30 the ladder was retapped and the pump and filter moved again (finding 31). Switched varactor units that follow the bank stay the next step if the ring's Kvco spreads further.
     - model bench (rows bandwidth and peaking), osc bench (``kvco_ratio``, 1.61 at ff and -40 °C).
   * - 22
     - Band search counts whatever the ring gives, and at ff and -40 °C the PVT pick's code 3 ran at 1,137 MHz, above the div bench's 1.1 GHz. A divider that miscounts there reads as a slow ring and sends the search the wrong way.
     - medium
     - The div bench also counts every ratio at 1.25 GHz at ff, above the fastest band-search clock measured there (1,157 MHz at -40 °C). At tt and ss the fastest is 894 and 845 MHz, under the 1.1 GHz run.
     - div bench (row divider_counts).

Review of the project's plan
----------------------------

The project's own plan (the architecture note in this folder), with the new bias tails, the logic as built and the benches, was read by a reviewer with no part in it, given only the specification and that plan. The faults it could show continue the numbering.

.. list-table:: Review of the project's plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - Run time. By the reviewer's estimate the whole transistor loop at 10 ps steps needs about an hour a corner, the osc grid 1.8 h and the bias rows 47 minutes of model loading, all past the 30-minute aim.
     - high
     - Measured instead of estimated: the whole transistor loop runs in one transient at 50 steps a ring cycle in 12 to 19 CPU-minutes a corner, the osc bench sweeps each temperature in one transient, and a bias run takes 6 to 11 s. No corner needs the two-run form.
     - CPU time of every bench in the README, from the clean-clone CI run.
   * - 24
     - VREF's mismatch uses up the PVT range. With a sigma of 7.5%, VREG spans 0.94 to 1.48 V at ±3 sigma, which the four PVT codes can't absorb on top of process and temperature, and the high end leaves too little headroom for the follower at 1.71 V.
     - high
     - The new reference (finding 13) puts VREG at 1.198 to 1.218 V over 50 samples at tt, so the PVT legs can be sized against process and temperature alone, and the shared runner's VREG window narrows to 1.13 to 1.27 V.
     - bias bench, row vref_mismatch; every transistor bench through the VREG window.
   * - 25
     - The PVT pick aims at 700 MHz while the window of band 8 that covers both ends is centred near 681 MHz, so with large PVT steps a 640 MHz target can fall just outside the picked code's bank and end in ``cal_fail``.
     - medium
     - Before declaring ``cal_fail``, band search retries the bank once at the next PVT code towards the target. The measured cover at the picked code reaches past both ends of 640 to 760 MHz at every corner and temperature.
     - logic bench (case ``pvt_retry_reaches_target``, and the no-reach case still ends in ``cal_fail``), osc bench (rows range_low, range_high).
   * - 26
     - The flatness row does not secure the bandwidth row. A local Kvco of 0.6 of its band's mean, which the flatness limit allows, gives 1.0 MHz and 2.34 dB.
     - medium
     - The model bench judges the measured local Kvco at every target and lock point, and the filter was re-centred on it (finding 21). A ring target on local Kvco over the lock window comes with the ring's next step.
     - model bench (rows bandwidth and peaking).
   * - 27
     - A loop whose VCTRL rails with a 0.1% frequency error gains half a count a window and reads 512 and 513 in turn, so the ±1 window test keeps reporting lock on a slipping clock.
     - medium
     - In lock the running sum of the signed window errors must stay within ±1, because the feedback and reference edge counts can differ by at most one edge. A sum outside it is a loss of lock. The hold range after a calibration (the drift item of the budget) is not measured yet.
     - logic bench (case ``slow_slip_loses_lock``: lost 1.8 windows after a 0.15% slip, while the spread case keeps lock). The hold range is open.
   * - 28
     - The control-voltage budget is worked at 740 MHz only. At 640 MHz the lock point spans about 0.53 to 1.27 V, past the 0.54 to 1.26 V grid of the bandwidth row.
     - low
     - Not taken yet. On the tt fit with the re-centred filter, a grid of 0.52 to 1.28 V reads a lowest bandwidth of 1.28 MHz (at band 14, the low-Kvco end), under the 1.3 MHz limit, so the wider grid waits for the ring's Kvco work.
     - Open. The model bench's grid stays 0.54 to 1.26 V.

Cases found by the benches
--------------------------

.. list-table:: Cases found while building the benches of the first loop's review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - At ss the pump's down current falls 10% from 0.9 V to 1.55 V (211 to 190 µA) and to 17 µA at 1.7 V, against the plan's 5% up to 1.55 V at the slow corner.
     - medium
     - Open. The lock window with the modulator's kicks ends near 1.39 V, and the model takes the measured currents at every control voltage.
     - model bench fits (pump currents against VCTRL at each corner). With ten units the clean-clone CI run on commit b357125 read 176.2 to 161.0 µA, 8.6%. Open, in the pending list.
   * - 30
     - Once the reg bench drove the band, PVT and enable pins from logic on the disturbed supply, pushing at 5 MHz read 0.051% per % at ss and -40 °C, over its limit: the PVT legs' switch gates followed the supply. The ring also held a static state, with each stage's latch holding it against its driver, in 3 of 10 mismatch samples.
     - high
     - A code driver inside the ring drives the PVT switch gates from VREG, the latch nfet is 5 µm wide so no static state holds down to about 1.05 V of VREG, and the trim capacitor is dropped. The band switches stay on the supply, where their on-resistance barely moves the frequency.
     - reg bench (rows pushing_5mhz and pushing_dc), ring_start bench (``make ring-start``: supply step, operating point and release from both static states at three corners and two temperatures; outside CI, as no row of the specification uses it).
   * - 31
     - Once the trim capacitor was dropped (finding 30), the clean-clone CI run read the bandwidth from 1.25 to 3.19 MHz over the corners, 3.19 MHz at ff. Within a band Kvco was bell-shaped, peaking near 0.8 V of control and falling to half at 1.26 V, because the ladder's taps at 1/8 and 4/8 of VREG put the two varactor groups' steep regions too close together, and the filter was centred on the old ring.
     - high
     - The ladder's taps move to 2/16 and 9/16 of VREG, so the two groups turn on about 0.53 V apart and Kvco stays within about 1.4 times over 0.54 to 1.26 V in a band. The pump goes to ten units (200 µA) and the filter to 12.9 kΩ and 75 pF, centring both rows on the new Kvco: 1.38 to 2.34 MHz and 1.24 dB at tt, 1.47 to 2.43 MHz and 1.01 dB at ss, 1.57 to 2.66 MHz and 1.41 dB at ff, from the model bench fitted to the schematic in the clean-clone CI run on commit b357125.
     - model bench (rows bandwidth and peaking at every corner), fault pump_mirror_half (half the pump current must read the bandwidth low).
   * - 32
     - The crossing runs read pushing_dc at 0.060% per % (ff, 105 °C, 1.71 V) and 0.091 (ff with high passives), over the limit. The band bank's switch terminals sit between two MIMs with no DC path, so the solver's operating point sets their voltage and with it the on-resistance; with 100 MΩ to ground on each terminal the second case reads 0.0032.
     - medium
     - Each switch terminal leaks to ground through an off lvt nfet (0.05 to 700 GΩ over the corners), far above the smallest unit's reactance, so the bank's weights hold. A first try with switched pull-downs and pull-ups of a few tens of kΩ broke the weights and was dropped. The crossings then read 0.0138 (ff, 105 °C, 1.71 V) and 0.0048 (ff with high passives), from ``signoff sim benches/crossings.toml reg`` on the schematic before the stage was drawn.
     - reg bench (row pushing_dc at every corner and temperature), ``make crossings`` (outside CI), osc bench (row band_overlap catches broken weights).

.. list-table:: The ring finished and drawn
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The drawn stage runs at 0.75 of its schematic: each ring node carries about 40 fF of drawn wiring against the 4 fF estimate, and four extracted stages at band 8 and 0.9 V read 618.3 MHz at tt and 469.3 MHz at ss at the fastest PVT code, against 640 to 760 MHz. The schematic stage alone reads 622.7 MHz at ss, its PVT steps are uneven (1.24 to 1.15), and the osc rows miss on the extracted stage (range_high 695.4 MHz at tt, band_overlap 0.018 at tt).
     - high
     - Open. The stage needs more drive, PVT steps of about 1.15 to 1.17 and a compact drawing with two rows a half. Until then the models configuration keeps the schematic stage for the loop's benches, and the stage's own configuration judges the drawing.
     - ``signoff run signoff/ring_stage.toml``: DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance-only extraction, row ring_centre at tt, ss and ff (the stage bench, which also prints the schematic's frequency at the picked code), and the layout fault varactor_plate_swapped, which LVS must catch. In the pending list.
   * - 34
     - Quadrature spacing under mismatch reads 12.65 ps rms over 20 samples at tt against the stretch row's 2 ps, with 1.14 ps at the ring's own outputs, so the level shifters and output buffers carry it.
     - medium
     - Open: matched, larger shifter devices or a shifter whose delay depends less on its threshold.
     - quad bench (stretch row quadrature, 20 fixed-seed samples, each at its own lock point); tests/test_quad.py (spacing measure, sign, unequal edge sets, garbled input). In the pending list.
   * - 35
     - The jitter estimate leaves out the detector's, divider's, level shifters' and output buffers' timing noise (3 ps in the plan's budget), and its check against a transient with seeded noise read 1.8 times the estimate in period jitter.
     - medium
     - Open for the edge sources. random_jitter reads 5.16 to 7.42 ps without them in the clean-clone CI run on commit 90d76ec, so the row holds with the budget's 3 ps. The check's factor was the check's own error (finding 56), and ``make jitter-check`` now reads 1.075.
     - jitter bench (row random_jitter at tt, ss and ff); tests/test_jitter.py (a flat -100 dBc/Hz from 10 kHz to 25 MHz, one-sided against two-sided densities, the impulse sensitivity from synthetic kicks with drift, the white-noise result with a sine, flicker through the DC term only, garbled inputs that must fail); ``make jitter-check`` outside CI. In the pending list.
   * - 36
     - The bank's switch terminals had no DC path (finding 32), and the first fix, switched pull-downs and pull-ups of a few tens of kΩ, broke the bank's binary weights (overlap 0.136, band 7 above band 8 at tt).
     - high
     - Off lvt nfets leaked each terminal to ground, 0.05 to 700 GΩ over the corners, and the clean-clone CI run on commit 528ae34 then read pushing_dc at 0.170% per % at ss and 105 °C, because the open units' terminals charged by rectification during the run (finding 42). Weak inverters driven by each bit were tried next (finding 53). Open.
     - osc bench (band_overlap), reg bench and ``make crossings`` (pushing_dc). In the pending list (thetaclk:spec:pushing_dc).

.. list-table:: Review of the new reference and the drawn stage's plan, by a reviewer given only the specification and the plan
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - The extracted stage's 40 fF of wiring dilutes Kvco and the bank's step as well as the frequency, so drive alone brings the frequency back with Kvco and the bank's span near 0.75 of the schematic's. By hand the bandwidth would fall to about 1.04 to 2.0 MHz, under the 1.3 MHz floor, and the bank's span from about 1.39 to 1.29.
     - high
     - Open. A resize with the varactor groups and bank units (finding 54) met ring_centre on the extracted stage, but there the bank spanned only 1.23 to 1.27 against the schematic's 1.32, and the osc bench missed range_high and kvco_flatness at ss.
     - stage bench (ring_centre, extracted); osc bench on the extracted resized stage at ss (build/stage/osc-ss). The loop's benches stay on the schematic stage (pending item ring_stage_in_loop).
   * - 38
     - The main core's 7.5% spread in VMID and ibias_cp moves the lock window (about ±0.2 V of VMID at 3 sigma) past the control range and the pump's window, and moves the bandwidth by more than the corners' margin.
     - high
     - Open. Derive VMID and ibias_cp from the new reference core, or give the main core the same resistor-fed branches.
     - bias bench prints VMID and the pump bias in each of its 50 samples; pfdcp bench's ten samples. In the pending list (bias_main_spread).
   * - 39
     - A four-stage pseudo-differential ring can hold a static state with each stage's outputs alike, and a slow VREG ramp from the filter starts the ring from symmetric nodes.
     - high
     - The latch nfet is 5 µm wide so no static state holds down to about 1.05 V of VREG (finding 30). A start-up run from a supply ramp with every node at 0 V, at both extreme crossings and at PVT codes 0 and 3 and bank codes 0 and 15, is not built.
     - ``make ring-start`` (supply step, operating point and release from both static states at three corners and two temperatures, 20 samples at tt), outside CI. The ramp case from 0 V is not covered yet.
   * - 40
     - The drawn stage's own configuration checks one point (band 8, 0.9 V), not coverage, overlap and flatness on the extracted stage.
     - medium
     - The locked configuration holds one row. Coverage, overlap and flatness stay the osc bench's, on the extracted stage once the models configuration takes its layout.
     - Not covered yet on the extracted stage: the osc bench's hand runs on it are in the design notes (Oscillator).
   * - 41
     - The PVT step window of about 1.15 to 1.17 has no stated derivation or corners, and the bank's span is not given.
     - medium
     - The window comes from four codes that must place the code nearest 700 MHz within 640 to 760 MHz over about 1.8 times between ss and ff (design notes, Oscillator). Two binary legs cannot give equal steps: in the resize of finding 54, legs of 0.28 and 0.62 of the driver gave 1.20, 1.20 and 1.13 at every corner on the extracted stage, and even steps need a third leg.
     - stage bench prints every PVT code's frequency at each corner; osc bench prints each band's range.
   * - 42
     - With a bit off, the leak and switch nfets conduct on the node's negative swing, so the off terminals self-bias by rectification, and the leak's current spans decades over the corners.
     - medium
     - Open. Weak inverters that hold an open switch's terminals at VREG were tried (finding 53). A bench that steps a bank bit and records frequency and the terminals' minimum voltage over 2 ms at the crossings is not built.
     - osc bench (band_overlap, the weights after a staircase of bands), reg bench (pushing_dc). The long-time case is not covered yet.
   * - 43
     - VREF's settling (about 7.8 filter time constants) is shown at the transistor corners only, with 28% margin to the 1.31 ms wait, and high-R, high-C passives are not run.
     - medium
     - Open. Run the bias bench at the passives crossings, or double the wait, or build the fast-start switch.
     - bias bench (``vref_settle_us`` at each corner); ``make crossings`` runs the bias bench with passives against transistors, outside CI.
   * - 44
     - The reference core's phase margin of about 60° is stated without its method, corners or load in a bench.
     - medium
     - The margin comes from hand AC runs with the loop broken at the amplifier's output at every corner and both temperature ends (design notes, Bias and regulator). A bench row is not built.
     - bias_startup (every start-up settles to the operating point); not covered by a margin row yet.
   * - 45
     - VREF behind 5 MΩ is a high-impedance node, and its coupling to the supply and substrate is not estimated, while the 5 MHz pushing row leaves room for about 0.25 to 0.45 pF of it.
     - medium
     - Open: draw the filter resistor over a quiet well, or split the filter so the capacitor sits at the regulator's input, and add an estimated parasitic to the reg bench before the bias block is drawn.
     - reg bench (pushing_5mhz) without the coupling; not covered yet.
   * - 46
     - The jitter split predates the new reference, the leak devices and the drawn stage.
     - low
     - The jitter bench runs on the tree as committed in every CI run, so its split in the README comes from the new reference and the leak devices; the drawn stage enters with the models configuration's layout key.
     - jitter bench (row random_jitter at every corner).
   * - 47
     - The VREF spread is quoted at tt only, and whether the 1% is on sigma or on the worst sample is unclear.
     - low
     - The project's row is on sigma over mean (statistic sigma/mean, at most 0.01, 50 samples at tt).
     - bias bench, row vref_mismatch.
   * - 48
     - The plan said the divider's short resistor sets the slope, while the deck trims the slope with a short resistor in series with R1 (under half a square, not a unit of the matched chain).
     - low
     - The plan is corrected. The trim is not yet built from unit segments of the R1 chain.
     - Not covered yet.
   * - 49
     - The reference tail comes only from the main core, so the start-up order (a late main core at ss, -40 °C, 1.71 V, enable after the supply) can surge VREF and ibias_ldo.
     - low
     - The bias bench starts with enable with the supply and 2 µs after it, from 1 and 10 µs ramps, at both temperatures and supply ends. Peak VREF and ibias_ldo on the way are not limited.
     - bias bench (row bias_startup); peaks not covered yet.
   * - 50
     - The reference core's area is not stated, and the 5,000 µm filter resistor is one schematic instance.
     - low
     - By hand about 0.035 to 0.04 mm². The block is not drawn yet.
     - Not covered yet.
   * - 51
     - The plan's Kvco flatness claim rests on hand runs whose folder is named for a role.
     - low
     - The osc bench's kvco_flatness at every corner and temperature is the measure (0.105 to 0.161 in the clean-clone CI run on commit b357125).
     - osc bench (row kvco_flatness).
   * - 52
     - The 0.5% drift after calibration has no stated temperature change, and VREF's slope has no stated purpose.
     - low
     - Open, with the hold range after a calibration (pending item hold_range).
     - Not covered yet.

.. list-table:: Cases found while resizing and drawing the stage
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 53
     - Weak inverters on each bank switch terminal, driven by the bit, hold an open switch at -1.2 V of gate drive and end the rectification of finding 42, but they load the units. On the resized stage's 2.7 µm units, devices sized with each bit (pfets 0.42/0.6 to 3.36/0.6, nfets 0.42/9 to 0.84/2.2) met pushing_dc at ss and 105 °C (0.0344). On the present 2 µm units the same devices broke the weights (band_overlap 0.158 to 0.290, kvco_flatness up to 0.75), and 1.8 times longer ones settled too slowly (flatness 8 to 13).
     - high
     - Not taken: the stage keeps its leak nfets. A network that is weak at the ring's frequency but settles in a few ns is the next step.
     - osc and reg benches by ``signoff sim`` at each corner (build/probe-oldunits, build/probe-oldunits-long, build/stage/reg-ss-sch, build/stage/osc-tt2). In the pending list (thetaclk:spec:pushing_dc).
   * - 54
     - Drive alone cannot bring the drawn stage back: each device's own capacitance grows with it, so twice the drive gave about a quarter more frequency, and the bank's span trades against the frequency through its share of the node. A resize of drivers, legs, bank and varactors together (drivers about four times, 2.7 µm units) met ring_centre on the extracted stage at tt, ss and ff (747.55, 649.74 and 694.64 MHz) with about 1.5% to spare.
     - high
     - Kept on the branch stage-resize, not on the main line: on the schematic with the 4 fF estimates the loop bench found no lock to start from at any corner, because with PVT steps of 1.2 a span of about 1.3 leaves 740 MHz uncovered at some codes.
     - stage bench (build/stage/stage-tt, stage-ss, stage-ff, extracted); loop and osc benches by ``signoff sim`` (build/probe-resized, schematic). In the pending list (ring_stage:spec:ring_centre, ring_stage_in_loop).
   * - 55
     - The drawing's output track ran the length of one transistor row, so each ring node carried about 40 fF. Two output rows a half, the output MIMs over the pfet row and the latch gates joined across the output track brought it to 27.8 fF on the present sizes, and Magic counts met4 over a MIM's bottom plate as wiring, so full met4 top plates cost about 0.6 fF a unit.
     - medium
     - Kept with the resize on the branch stage-resize, whose script reads every W and L from the schematic. The main line keeps the first drawing.
     - ``signoff run signoff/ring_stage.toml --only drc,lvs,pex`` on that branch (DRC and LVS clean, 53.1 fF a ring node on the resized sizes).
   * - 56
     - The jitter bench's check read 1.72 times the estimate because the free ring's period settles by about 1.2 ps over the run, and the check's cubic detrend left 112 fs of it as jitter. The estimate also counted kick phases from one edge with the mean period, up to 0.52 rad off by a train's end.
     - medium
     - The check reads the noisy run against a quiet twin edge by edge (1.01 on the old data), and each kick's phase is taken in its own cycle, which moves the ring's share at tt from 1.60 to 1.27 ps. ``make jitter-check`` on commit 64a74c3's tree reads 1.075.
     - ``make jitter-check`` (build/jitter-check3, tt, schematic); jitter bench (row random_jitter); tests/test_jitter.py.


Review of the corners and the drawn stage
-----------------------------------------

The corners and the first drawing were read as a designer reads them: the stage's schematic, its layout script and two extractions (the present stage and the resize of commit 0c805fd), the loop, reg and jitter benches with the waveforms and data of a clean-clone sign-off run, the RTL through a trial synthesis and static timing in the stock flow, and the jitter bench's integration redone from its own output. A second reading of the fixes found 69 to 73, and the osc bench's own PVT picks in the same run gave 74.

.. list-table:: Faults in the corners and the drawn stage
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 57
     - The drawn stage cannot cover the window at every corner. With four PVT codes and K = 1.78 between ss at 105 °C and ff at -40 °C at a fixed code, the steps must be about 1.157 and the bank's span at least 1.37 (1.44 with margin), while the extracted stage spans about 1.2 and the resize 1.23 to 1.27.
     - high
     - The bank scaled with the driver to 0.65 to 0.9 of the node's fixed capacitance, each switch under its own MIM column, terminal wiring under 10% of its bit, equal PVT steps, and the pick near the log centre of the span.
     - The stage bench on the drawn stage of commit 0bee5c5 (`signoff run signoff/ring_stage.toml` in its clean-clone CI run, extracted, SIGNOFF PASS): PVT steps 1.141 to 1.154 at tt, ss and ff, and the bank's span at the picked code 1.535, 1.569 and 1.496 against 1.423, 1.425 and 1.422 needed; ring_centre 690.72 / 653.38 / 737.04 MHz. The third PVT leg is in at code 3 only, and the pick is the code nearest 680 MHz at band 8. The osc bench on the schematic with the drawn wiring as estimates (same run) meets overlap and flatness at every corner and end. The bank share of the node and the terminals' wiring against 10% of each bit were not measured on this drawing (design notes, Oscillator).
   * - 58
     - The loop is designed on a ring 1.33 times too fast: 4 fF a ring node against 40 to 53 fF drawn, and 5 fF on the PVT code nets against 27.9 fF a stage.
     - high
     - Every block still schematic carries estimates from the drawing's figures. The code and bias nets of ``ring`` now carry four times the drawn stage's wiring.
     - ``analog/ring.spice`` carries the drawing's 60.6 fF a ring node (outp 46.2 fF, inp 14.5 fF) and four times the drawn stage on the code and bias nets, each with its source. The fast blocks (TSPC cells, divider extension, detector, level shifters, output buffers, the pump's switch side) carry 0.7 fF a µm of attached diffusion and 0.27 fF a µm of gate, and the nets between blocks one stage width of run (18 fF); the present drawing does not support a width rule, since its wiring follows the drawn run (design notes, Divider). div, pfdcp, osc, reg, model, loop and jitter benches in the same CI run. The extracted stage in the loop's benches stays open (pending item ring_stage_in_loop).
   * - 59
     - The extracted stage quadruples the ring benches' CPU, because Magic keeps each finger as its own device.
     - high
     - Fewer, wider fingers, or a merged netlist for signoff.
     - Open: pending items ring_stage_in_loop and ci_wall_time. Before the resize the drawing took fingers up to 5.6 µm in the main row and single fingers for the PVT switches, 74 MOS instances against 98 (design notes, Oscillator); the resized stage extracts to 230 MOS instances against the schematic's 72, and the stage bench took 363 to 365 CPU-seconds a corner on it (an earlier clean-clone CI run, on a commit lost with the session that made it, not on main). Signoff now simulates a netlist with exactly parallel fingers merged into m=N instances (``layout/merge_fingers.py``, tests/test_merge_fingers.py; 94 MOS and MIM instances against 294), on which the stage bench reads the same figures within 1e-5 in 126 to 131 CPU-seconds a corner in a quiet clean-clone CI run (commit 1f0688f, lost) and 159 to 175 in the clean-clone CI run on commit 0bee5c5 beside other runs (README's cost table). The ring benches of the PLL still simulate the schematic stage.
   * - 60
     - The open bank units' switch terminals had no designed level, so pushing_dc at ss and 105 °C (0.170% per %) compared two start-ups and model_agreement at ss (20.2%) carried a 0.136% ring offset between the fit deck and the loop.
     - high
     - Every terminal has a designed level (VREG out, ground in) through current-limited devices sized with their bit, with a time constant of about 7.5 ns. The reg bench measures DC pushing in one run from a held phase, stepping the supply nominal, +1%, -1%, nominal, with a drift check at each level. Benches wait four time constants after every code change, and the loop bench prints the ring's offset between its fit and the held loop.
     - reg bench (rows pushing_dc, pushing_5mhz), loop bench (row model_agreement, figures ring_offset_pct and model_ring_offset_pct), tests/test_pushing.py, tests/test_lock.py; hand runs of the bank (build/hand/bank). The offset stays over 0.05% at ff for the loop's own fit and at every corner for the model bench's curve, whose points lag the varactor gates: open, pending item ring_offset.
   * - 61
     - The pump has no headroom at ss near the top of the control window, and band search took a band whose lock sat near it on a 0.5 MHz tie.
     - medium
     - An lvt cascode or a replica-biased source, and a tie-break on the window's middle.
     - Pump: the replica buffer's lvt loads and six output units kept both currents within 3.4% of their 0.9 V values from 0.25 to 1.45 V at every corner and temperature end on the ten-unit pump (hand pulse runs, design notes, Detector and pump); the model bench fits the pump every 50 mV from 1.1 to 1.6 V and prints pump_window_dev_pct, which on the twelve-unit pump read 3.65% at tt and 0.53% at ff and 23.7% at ss, where the fit's read window held the source's turn-on (an earlier clean-clone CI run, on a commit lost with the session that made it, not on main). Read from ±2.5 ns pulses 1.4 to 2.3 ns in, it reads 0.98 / 1.78 / 0.50% at tt / ss / ff (clean-clone CI run on commit 0bee5c5, schematic). Band search counts bands only at VMID and cannot know a lock point, so of the two bands either side of the target it keeps the slower, whose lock lies below VMID, unless the faster leads by more than three counts (1.17 MHz); logic bench, case near_tie_takes_slower_band, and tests/test_model_fit.py for the model's pick_band (design notes, Logic).
   * - 62
     - The lock proof starts from the easy case: preset 50 mV from an exactly fitted lock, a first phase error of the sign the frequency error drives anyway, and a settling length from the model.
     - medium
     - The first phase error set against the frequency error and the held window started by the run's own phase error and C1 slope.
     - Loop bench at tt, ss and ff (rows lock_typical, lock, model_agreement; figures settle_cycles, held_cycles, c1_slope_mv_per_us, c1_reversal_mv), tests/test_lock.py. In the clean-clone CI run on commit 0bee5c5 the loop locked at every corner from a first phase error of -4.61 to -4.65 ns, C1 moved 39 to 58 mV further to the slow side before it turned, the runs held from cycle 86 to 103 for 47 to 50 cycles, and model_agreement read 1.59 to 4.57%. The first divider edge comes 4.5 ns ahead of the first reference edge while the preset sits on the slow side, and the held window starts where every phase error stays within 2 ns and the C1 node's 10-cycle slope within 0.333 mV a cycle.
   * - 63
     - The bandwidth row's margin is below one sigma of the pump bias (ibias_cp spreads 7.3 to 7.9%).
     - medium
     - The pump bias from VBG across a res_high_po matched to the filter resistor, with branches of no mirror ratio.
     - Bias bench (ibias_cp's sigma, 0.86% of 20.24 µA over its 50 fixed-seed samples at tt in the clean-clone CI run on commit 0bee5c5 against 7.9% before, and 0.76% in a hand run of the bench with samples, design notes, Bias and regulator) and the model bench (row bandwidth, 1.347 to 2.697 MHz over tt, ss and ff in the same run). The bias is forced onto the reference core's flat node vtop rather than VBG, because the main core's VBG spreads 7.3% itself (pending item bias_main_spread).
   * - 64
     - The logic's fbclk path is too deep for one cycle (29.65 ns before repair at ss).
     - high
     - A register between profile and MASH, the second accumulator fed from the first with its carry delayed, the target multiply over two cycles.
     - Open: pending rows setup_slack, hold_slack and route_violations (the flow script).
   * - 65
     - 17.2 ns is fbclk's shortest cycle only in lock; acquisition reaches about 13.5 ns at ff.
     - medium
     - fbclk constrained at the fastest cycle acquisition reaches, the modulator held in manual codes outside it.
     - Open: pending rows of the flow.
   * - 66
     - The jitter check covers only the ring's white term, 3.9% of the variance, and one seed of 235 cycles cannot separate a 1.3 times error.
     - medium
     - A seeded transient of VREG's noise against the supply-gain estimate, several seeds, n and p groups apart.
     - Open: pending item jitter_check_supply.
   * - 67
     - CI spends 222.5 CPU-minutes, and the extracted stage would raise every ring bench beyond what a 2-core machine finishes in 120 minutes.
     - high
     - At most 180 CPU-minutes with the extracted stage, each bench's CPU time recorded.
     - README's cost table; pending item ci_wall_time.
   * - 68
     - Two rows met before went to the pending list when a change made them miss, and the notes cited a branch that is not in the repository.
     - high
     - pushing_dc and model_agreement are mended to met (finding 60); docs cite commit 0c805fd.
     - ``signoff run``; the pending list.
   * - 69
     - A bank-plus-varactor share of 0.6 does not give a span of 1.44, and the larger bank takes the ring beyond the regulator's 5 mA.
     - high
     - The rule is on the bank alone (0.65 to 0.9 of the fixed node) and on the span measured drawn; the regulator is rated for 8 mA.
     - The bank alone switches the span (stage bench, finding 57). The ring draws 8.1 mA at the tt lock point (hand runs of the stage deck, schematic) and ireg_ma 6.1 to 10.2 mA over the osc bench's runs; the regulator is rated for 0.5 to 15 mA (hand runs with a current load at every corner and end, design notes, Bias and regulator), and the reg bench's rows hold (clean-clone CI run on commit 0bee5c5). Row power in the loop bench.
   * - 70
     - A binary bank linear in capacitance puts band 8 at 58% of the log span, and unequal off-state residuals grow the step from band 7 to band 8.
     - high
     - The pick at band 7 or band 8 aimed near 680 MHz; residuals equal to within about 2% of the weights.
     - Residuals: bit 3's MIMs are 1% smaller in area and its devices wider, and the osc bench's overlap holds at every corner and end (row band_overlap, least 0.345 at ss and 105 °C in the clean-clone CI run on commit 0bee5c5). The pick: band search takes the PVT code nearest 680 MHz at band 8 (rtl/sequencer.sv, logic bench), and band 8 of the picked code reads 653 to 737 MHz drawn.
   * - 71
     - A bias element of 20 times a 2 µm MIM's reactance cannot be built for 740 MHz, because a long resistor is an RC line of 36 to 250 kΩ there, so an open unit would keep 30 to 37%.
     - high
     - Current-limited devices instead of resistors. An open unit keeps about 1.2 to 1.4 fF of its 5.5 fF on the schematic, and the osc bench waits four time constants after each bit flip.
     - osc bench (rows band_overlap, kvco_flatness, range_low, range_high; least overlap 0.345 and worst flatness 0.125 in the clean-clone CI run on commit 0bee5c5); hand runs of one unit with a 740 MHz sine (build/hand/bank/unit.py). The terminals' time constant is now 10 ns on the resized stage, and the benches wait 40 ns.
   * - 72
     - A pump window to 1.55 V leaves no headroom for the switch at ss and 1.71 V.
     - medium
     - The window's top at 1.45 V.
     - Model bench's pump fit every 50 mV from 1.1 to 1.6 V (figure pump_window_dev_pct over 0.25 to 1.45 V at every corner: 3.65% at tt, 23.7% at ss and 0.53% at ff in an earlier clean-clone CI run, on a commit lost with the session that made it, not on main). The ss figure was the fit's read window holding the source's turn-on, while the pfdcp bench's charge gains at ss agree within 3%; with ±2.5 ns pulses read 1.4 to 2.3 ns in, the fit reads 210.0 and 212.5 µA at ss and 1.78% (clean-clone CI run on commit 0bee5c5, schematic).
   * - 73
     - The 180 CPU-minute budget does not close as written: the ring benches alone come to about 236 CPU-minutes on the extracted stage.
     - high
     - A per-bench budget that sums to 180, the ring benches about 100.
     - Open: pending item ci_wall_time.
   * - 74
     - VREF moved only +19 µV/K, so the ring drifted 13.5% at tt, 21% at ff and 5.9% at ss from -40 to 105 °C at a fixed code, a third of K, and a calibration held only about ±20 K.
     - high
     - VREF, and with it VREG, rises with temperature to cancel the drift at tt. A slope of 0.6 mV/K was built (a copy of the core's PTAT current at the output divider's tap) and held the ring within 0.14% at tt, but at ff and -40 °C it put 740 MHz between PVT codes 0 and 1 of the present stage: code 1 missed range_low (651 MHz) and code 0 missed bandwidth (2.84 MHz), and 0.37 mV/K still read 2.82 MHz. The slope went in with the resize, whose equal PVT steps of about 1.14 keep 740 MHz inside a code's span at ff and -40 °C.
     - VREF rises 0.6 mV/K on main (commit 0bee5c5, with the resize): osc bench (figures cold_hot_ratio, f_pvt0_mhz to f_pvt3_mhz, hold_range_k) in the clean-clone CI run on commit 0bee5c5. cold_hot_ratio 1.002 to 1.004 at tt, 0.925 at ss and 1.062 to 1.072 at ff; K between ff at -40 °C and ss at 105 °C 1.541 at PVT code 3 against 1.762 flat; hold range 145 K (the whole range) at tt, 55.4 to 66.9 K at ss and 30.8 to 33.3 K at ff (README, Temperature and the hold range).
   * - 75
     - The results gave band_overlap's schematic figure as if the drawn stage met it, and ref_spur as covering fractional spurs.
     - low
     - The drawn stage's miss and the 50 MHz-only figure are stated.
     - README, Results; pending item ring_stage_in_loop.
   * - 76
     - At ss and -40 °C PVT code runs out and varactors tune 1.4 times steeper cold: bandwidth 3.355 MHz.
     - medium
     - Open. A wider code-3 leg plus PTAT pump share met it, but worsened quadrature 11%.
     - Rows bandwidth_ss_cold (pending), peaking_ss_cold.

Smaller corrections from that reading: the logic bench runs on the tt fit only and does not drive too_few_counts, a handshake time-out in release, a target below the bank or recovery from cal_fail by a ratio write; a SPREAD write while locked moves the target without a new search; the jitter bench's supply deck drives the ring with an ideal current source and takes the reference as a flat -150 dBc/Hz; and the flow script must name ``p[*]`` in the SDC. These stay open (pending item review_smaller). The PVT leg's switch comment, which said twice the signal device where it is 1.5 times, is corrected.
