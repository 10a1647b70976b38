# Design notes

Each design failure met on the way, with its cause and the fix. Every figure here is from the schematic, in ngspice runs made while the block was designed at typical unless a corner or a bench is named, not from sign-off runs.

The commits of the session that resized the ring stage (the passes, the pump-window and merge changes, and the CI runs on b3fab4e and 1f0688f) were lost with the machine that held them before the work landed, together with the work trees that held their run folders. The work landed as one commit, 0bee5c5. A figure below that names one of those commits, marked lost, was not run again unless the line also names commit 0bee5c5.

## Loop and benches

- The behavioural divider miscounted by 32 whenever the modulator lowered the ratio. It loaded the new ratio two counts before the terminal count, so the terminal compare already used the smaller value and the counter wrapped. The ratio is now sampled mid-cycle into a holding register and takes effect at the terminal count, as in the transistor chain.
- A second Icarus image in one ngspice run crashed it ("This VVP simulation has already run and can not be reused"). ngspice loads one Icarus simulation a process, so the behavioural loop builds divider and modulator into one image.
- A fitted slope of the cycle-averaged VCTRL read 8 mV of drift in a loop that had settled. The modulator's pattern at a fraction of 0.8 repeats every five cycles with a 100 mV spread of cycle means, and a slope fitted to a pattern that is not symmetric in time is not zero. Drift is now the difference of the mean over the two halves of the held cycles (0.02 mV on the same run).
- The first transistor loop never found its operating point (gmin and source stepping failed) and started from a state with VREG at 0.34 V and a dead ring. A ring has no stable operating point, and the search dragged the bandgap into its zero-current state on the way. The loop decks now hold the eight ring nodes in one phase of oscillation for the operating point only and add a 1 TΩ shunt on every node for the MIM bank's floating switch nodes. The bias and LDO alone solve without help.
- The first full loop run passed the bench's 30 minutes. ngspice cuts trtol to 1 whenever XSPICE devices are present, which took 4,059 time points (1,263 rejected) for 30 ns of loop. The bench sets xtrtol to the analog default of 7, because the only XSPICE parts are the modulator's bridges, whose edges are breakpoints anyway. The same 30 ns then took 1,445 points and 23 s instead of 79 s.
- The loop decks also held VREF and VREG at 1.2 V by initial condition. VREF sits behind 5 MΩ and 20 pF (100 µs), so every transistor loop ran at 1.2 V rather than at its corner's own bias. Now only the ring nodes, the filter, the varactor gates and the detector are held, and the operating point reaches the bias and regulator of the corner by source stepping after gmin stepping fails. The loop bench read VREF at 1.2095 V at tt, 1.2053 V at ff and 1.1992 V at tt before the bias block's tail change (signoff sim of the loop bench, schematic).
- Ten transistor cycles judged on their count and the sign of each pump step let a run drifting 250 ps a cycle read as locked, and the settling run started 3 ns from lock at the fitted lock voltage. The loop bench now runs the whole transistor loop from VCTRL 50 mV off the fitted lock voltage and the first divider edge 4.5 ns after the first reference edge, and judges 30 held cycles. The first pump pulse throws VCTRL from 0.97 V down to 0.35 V at tt and 0.32 V at ff, still inside the pump's 0.25 to 1.55 V.
- The phase error is inside 2 ns within six cycles, but the filter zero's slow tail sets the run's length. The model needed 41 to 43 cycles at tt before 30 held cycles drift less than 2.5 mV, and the bench sizes its run from that prediction with 20% added. With VCTRL preset on the ring's slow side and the feedback late, the tails of the two errors partly cancel (70 cycles against 82 for the other side in the plan's loop).
- The model, started from the transistor run's state three cycles before the reference step, walked 0.8 ns away from the transistor response at ss with the model bench's fitted ring (49% model error). That ring deck ran the picked band 0.4% slower than the same band inside the whole loop, so the model put the lock voltage at 0.908 V against the loop's 0.966 V. With the loop's own curve of the band over the model bench's fits the error is 17% at ss and 3% at ff (the loop bench's ss and ff runs, model bench fits of the same circuit). The loop bench therefore gives the model its own curve of the picked band.
- The charge deck's first title named the phase error, and its run failed, because the runner's log check takes any line with the word error for a simulator error and ngspice echoes the title. The log check now passes ngspice's echo of the title line.
- With the model bench's fitted pump and filter, the model predicted the loop settled after 13 cycles at ss, and the bench ran the floor of 20. The transistor loop then drifted 7.1 mV over its 30 held cycles and read unlocked, with the filter's zero node still rising about 0.2 mV a cycle (signoff sim of the loop bench at ss, build/work/lead/loop_ss). The transistor loop's true lock voltage sat about 20 mV above the fitted 0.966 V, and the tail of the zero (about one microsecond with R of 14.8 kΩ and C1 of 67 pF at ss) is longer than the model shows for that start. The floor is now 45 cycles, about one zero time constant.
- After the bank's switch terminals got designed levels (commit 63c0edc), a band change moved the ring by up to 19% for the first nanoseconds: 18.7% high 2 ns after a change that flips all four bits, 2.2% at 10 ns and 0.02% at 20 ns (tt, schematic, hand run of the model bench's ring deck, build/hand/settle-tt). The benches' 4 to 7.5 ns band points then read band 8 at 836.5 MHz against 725.1 MHz at tt. The model bench missed bandwidth (0.757 MHz), the quad bench locked at 695.8 MHz and the jitter bench picked band 9, which does not reach 740 MHz (`signoff sim` at tt on commit 63c0edc, build/before). Every ring bench now waits four terminal time constants (30 ns) from the operating point and after every band change.
- The loop bench's own fit of the picked band measured its points 12 to 68 ns after the operating point and ran the ring 0.136% slower than the held loop at ss, which alone took model_agreement from about 8.5% to 20.2%. The fit's windows now begin 34 ns after the operating point, and its five points are joined by a monotone cubic, because straight lines 0.2 V apart read up to 0.046% off the model bench's nine-point curves at tt. The bench prints ring_offset_pct, the fitted band at the held cycles' mean VCTRL against 740 MHz. It read +0.015% at tt and +0.005% at ss, and model_agreement read 2.5% at tt and 2.0% at ss (`signoff sim` of the loop bench, schematic, build/after/loop-tt and loop-ss).
- The model bench's ring deck still runs the picked band 0.03 to 0.1% faster than the loop's pump-off deck: band 7 at tt 0.007 to 0.042% above at the fit's points, band 3 at ss 0.046 to 0.110% above (same runs; the bench prints model_ring_offset_pct, +0.049% at tt and +0.074% at ss). With the floating terminals it ran 0.1 to 0.4% slow.
- The lock proof now starts against the frequency error. The first divider edge comes 4.5 ns ahead of the first reference edge while the preset sits 50 mV on the ring's slow side, so the loop must turn back, and the held window starts at the first reference edge after which every phase error stays within 2 ns and the C1 node's slope over every 10-cycle span stays within 0.333 mV a cycle (the drift limit of 5 mV over 15 cycles). The model only sizes the run, at 1.2 times its own settling, between 45 and 120 cycles. At tt the phase error stayed negative for 9 cycles, C1 moved 60.1 mV further to the slow side and turned about 14 cycles in, VCTRL peaked at 1.273 V, and the run held from cycle 98 for 50 cycles with a C1 slope of -10.2 mV/µs (`signoff sim` of the loop bench at tt on the schematic stage, build/lock/loop-tt in the lock work tree, whose run folders were not kept, 2,355 CPU-seconds, about 37% more than before).
- Judging settling on one 30-cycle span by the difference of its half means read the tt and ss runs of commit 45de6e0 as settled at cycle 10, because a span across C1's overshoot shows almost no slope while C1 was still falling 4 mV a cycle at ss. Every 10-cycle span from the settling edge on is now judged.
- The model's first phase error read +5.0 and -3.96 ns instead of ±4.5 ns, because its first-edge prediction pumped from a reference edge at t = 0. The reference is now held back during the prediction. With the first reference edge 15 ns into its period the model then skipped its next edge and read model_agreement 149%, and its reference offset is now taken within half a period (2.36% on the same waveforms, read again in Python).
- The loop bench searched at 740 MHz with the spread off, while its curve and the model bench aimed at the spread's centre, so at tt it took band 7 and had no curve of its own for it. It now takes its codes from band search with the spread on.
- The bank's terminals settle more slowly on the resized stage. The reg bench's first level at ss and -40 °C drifted +0.0079% over its window, against the 0.005% the bench allows, with VREG flat, and the ring's frequency over 20 to 50 ns fell off with a tail of about 10 ns (hand fit of the run's cycle frequencies, build/cand/reg-ss in the candidate work tree, schematic). The terminals' time constant that every bench waits four times is now 10 ns instead of 7.5 ns, and the same bench then read pushing_dc 0.0125 and pushing_5mhz 0.0341% per % there (build/cand/reg-ss-tau10, 210 CPU-seconds).

## Divider

- A 2/3 cell set to divide by 3 divided by 2. In the first stage of each flop the clocked PMOS sat at the top of the stack, so an inner node charged to the supply shared onto the output node while the clock was high. The clocked device now sits next to the output node in both flops.
- In a behavioural model of the chain, ratios 24 to 31 came out 8 short after a short cycle. Holding the bypassed fourth cell with both flops low is the wrong state, so the first long cycle lost that cell's extra period. The held cell now keeps its mod output and its p bit high, the state a running chain has just after fbclk.
- The div bench's time step collapsed at 1.5 GHz on the source node, because a period that is not a whole number of picoseconds crowded the breakpoints. The bench runs at 909 ps with an 18 ps step.
- Icarus's d_cosim shim prints "Error: time reversal" each time SPICE rejects a step that Icarus had already passed, then waits for SPICE. The runner passes that exact line and nothing else of its kind.
- Band search drives the divider at up to 1,157 MHz at ff and -40 °C (PVT code 3 at band 8 and 0.9 V, in a run of the osc bench's deck), above the 1.1 GHz the div bench counted at. The bench now also counts every ratio at 1.25 GHz at ff and counted every cycle right there. At tt and ss band search stays below 900 MHz, so 1.1 GHz covers them.
- Wire loads from the drawn stage could not be read as a rule per µm of attached width. Over the drawn stage's 21 nets that are neither ring nodes nor bank terminals, a fit of C to diffusion and gate width left a larger error than the mean (rms 12.8 fF), while C follows the drawn run at 0.155 fF/µm (R² 0.93), and local nets carry 4.2 to 6.9 fF whatever width they attach (extraction of the present stage in the clean-clone CI run on commit 11f44c9, build/wires/fit in the wires work tree). The fast blocks (TSPC cells, divider extension, detector, level shifters, output buffers, the pump's switch side) carry the first drawing's 0.7 fF a µm of diffusion and 0.27 fF a µm of gate, about 25% above the present drawing's local nets in total, and each net between blocks in pll.spice carries one stage width of run (118 µm, 18 fF). With them the div bench still counted every cycle at tt, ss and ff, but its margin at ss shrank: at 1.176 GHz 8 of 35 cycles miscounted, where the earlier loads counted right up to 1.4 GHz (hand runs of the div bench's count, build/wires/margin). The detector's reset pulse grew from 205 to 285 ps at tt and ref_spur moved by about 0.1 dB (pfdcp bench at tt, ss and ff, build/wires).

## Bias and regulator

- pfet_01v8 mirrors did not work at 1.71 V, where |Vth| is about 1 V cold. The mirrors use pfet_01v8_lvt.
- The first Banba amplifier had a PMOS input pair that went into triode and gave a 73 mV offset. It now has an nfet pair with the inputs lifted by resistors.
- VREF copied through a mirror rejected the supply by only 30 dB at DC, cascodes or not, because the output mirror's drain sits at another voltage than the core's. VREF is now the amplifier-forced node of a second bandgap core, which rejects 61 dB at DC and over 86 dB at 5 MHz.
- That second core latched at the rail while its amplifier inputs sat at 1.25 V. The inputs are now taken from the middle of Rh.
- VREF's filter drew its charging current from one branch of the core and took over 100 µs to settle. An equal dummy filter loads the other branch.
- A pfet of w=0.42 l=20 fell in a model bin with a negative Pclm at ss and stopped the run. It is now l=4.
- VREF noise reached 500 nV/√Hz at 100 kHz. A larger core amplifier pair and a 5 MΩ, 20 pF filter bring it down.
- The native cascode with its gate at the supply went into triode at light load in the fast corners, because the native threshold spans about 0.4 V. A small native device now pulls the cascode gate down when the follower has headroom to spare.
- The regulator's DC rejection was stuck near 35 to 40 dB, because the diode-side input drain followed the supply. lvt cascodes held at VREF and a self-biased cascoded PMOS load fixed it.
- The first regulator crossed over at 2 to 5 MHz, rejected 28 dB at 5 MHz at ss and 105 °C with the ring, and pushed 0.13% per 1%. A 40 µA amplifier, wider natives, a gate RC zero, 10 pF at the output and a PTAT bias brought pushing to 0.015% per 1%.
- `mult=` on a kit device does nothing, because the kit's subcircuits never read it, so a pnp with `mult=8` simulated as one device. Only `m=` multiplies.
- A deck with bias, regulator and ring together can fail its operating point at -40 °C. ngspice then goes on from a transient operating point with VREF near 0.55 V and reports no error. The reg and loop benches fail such a run (the reg bench retries with another option set first).
- The main core had a second stable state. Its amplifier tail was a copy of its own output g1, so a low g1 raised the tail, the nfet pair fell into triode and g1 stayed low. The bias bench on the old netlist, at tt with 50 mismatch samples (schematic), ended one start-up at 185 µA of ibias_cp, fell back to a transient operating point in another sample, and in a third the main core oscillated after start-up (ibias_cp 11.1 to 12.2 µA), so each of its runs took 4 minutes and the sample passed the bench's 10 minutes. The reference core had the same tail. The main core's tail now comes from a resistor on the switched supply and the reference core's tail is a copy of the main core, so no tail follows its own core. The same bench then passes all 50 samples, and hand-run start-ups with 50 mV on either amplifier load end in the right state at tt, at ss -40 °C 1.71 V and at ff 105 °C 1.71 V.
- A tail from the supply resistor in both cores cut VREF's DC supply rejection from about 62 dB to 32 to 41 dB (hand-run operating points at ±1% supply) and raised pushing_dc to 0.041% per 1% at ff and -40 °C (reg bench). With the reference core's tail on the main core, VREF rejects 50 to 75 dB and the reg bench reads 0.008% per 1% there and 0.025% per 1% at ff and 105 °C.
- The kit draws one unit's mismatch for a device with `m=`, so the matched devices of both cores and the regulator's input stage are repeated instances.
- Under trap the current of a 0 V probe on a capacitive node alternates from step to step. In a settled start-up at ss and 105 °C the regulator bias read 9.5 and 12.3 µA on alternate steps, which looked like a second state. The bias bench reads its end values as 50 µs means.
- The `.nodeset` lines of bias and regulator are gone. Their operating point converges alone at every corner at -40 and 105 °C, 1.71 and 1.89 V (bias bench), and the reg bench's ring deck still starts at ff at -40 and 105 °C.
- VREF's sigma under mismatch is 94 mV (7.7%, 1.02 to 1.42 V) in the bias bench at tt over 50 samples, far above its goal of 1%. The reference core turns the current mismatch of its two branch mirrors into an input offset across the upper half of Rh, and Rh/R1 (9.7) multiplies it. In hand-run operating points with every other device matched (30 samples each), the mirrors alone give 81 mV, the amplifier loads 21 mV, the resistors 10 mV and the input pair 8 mV. Mirrors four times longer halve the sigma (37 mV) and move VREF by 20 mV. The rest alone is about 25 mV, so 1% needs a new reference design.
- ibias_cp has a sigma of 7.9% (16.5 to 23.9 µA) in the same run. The main core's branch mirrors give 8% of it through the same lift resistors.
- VREF takes 0.60 ms (ff, -40 °C) to 1.02 ms (ss, 105 °C) from the enable to come within 0.5 mV of its operating point (bias bench), because it sits behind 5 MΩ and 20 pF. The start-up wait of the sequencer must cover that.
- The reference core was replaced because of its spread. Its two branches are fed by equal res_high_po chains from the amplifier-driven node vtop instead of pfet mirrors, so no mirror ratio reaches VREF. The pnp ratio is 1:24 instead of 1:8, and the amplifier is an nfet_01v8 pair of 400 µm² a side with lvt loads of 400 µm² a side. VREF's sigma over 50 samples at tt went from 94 mV (7.7%) to 4.55 mV (0.376%), and 0.382% over 100 samples, with 0 wrong states. Nominal VREF is 1.2093 V at tt and 27 °C, and its slope from -40 to 105 °C is +19.0 µV/K against +19.4 µV/K before (bias bench and hand operating points, schematic, build/reference/new_mc50b and mc100). The attempts, at tt on the schematic: four units of R1 with a divider of 10/490 gave 0.33% but 1.2219 V and +48.7 µV/K; slope trims of 2.4, 1.8 and 1.4 µm moved the slope to +7.4, +14.3 and +19.0 µV/K, and the last is kept.
- A pfet pair reading the emitter nodes directly does not fit the supply. An lvt pair's source would sit at 1.65 V at ss and -40 °C, where the supply can be 1.71 V. The amplifier reads taps 10 of 25 units above the emitters instead, which lifts its inputs about 0.2 V and costs 1/0.6 on the offset gain.
- The first version of the new core had only 9 to 30° of phase margin, and VREF's noise ahead of the filter peaked four times near 1 MHz. The cause was the pole of the large lvt loads (about 4.5 pF of gate on about 20 µS) below the unity-gain frequency. A 70 x 70 µm compensation MIM instead of 30 x 30 µm gives 60 to 61° at every corner and both temperature ends, and the peak is gone (hand AC runs with the loop broken at the amplifier's output, schematic; no bench measures the margin).
- The main core (VBG, VMID, ibias_cp) still spreads 7.3 to 7.9% under mismatch, with VMID from 0.73 to 1.05 V over 50 samples at tt (build/reference/new_mc50b), from branch mirrors of the same kind. A fix moves the pump current and so the loop, and is left for later.
- The reg bench took DC pushing from two runs at -1% and +1% of the supply, each from its own operating point, so whatever state a run started in read as pushing. It now runs once from a held phase of the ring through the supply at nominal, +1%, -1%, nominal and a 0.5 mA load step, and a level whose frequency drifts more than 0.005% over its 20 ns window fails the run. VREF sits behind its 100 µs filter and the pass device's cascode gate takes a few µs, so no window of the ring run sees them settle. A run of the bias and regulator alone on the same staircase, with a DC sweep over the same supplies, gives the VREG that each level still owes, and that is added through the ring's gain from VREG, read on the load step. At ss the bench read pushing_dc 0.0156 and 0.0180% per % at -40 and 105 °C (0.0183 and 0.0173 from the run alone), the two nominal levels 1.7 and 7.3 ppm apart, level drifts of at most 24 ppm, and 105 and 119 CPU-seconds (`signoff sim` of the reg bench at ss, build/reg-ss-main, schematic). pushing_5mhz read 0.035% per % there, against at most 0.022 on commit 90d76ec, with the band gates and the bank's bias now on VREG.
- A VREF that rises about 0.6 mV/K, so that the ring holds its frequency at a fixed code, was designed and then set aside for the present stage (last bullet of this group). In hand runs of the ring alone (schematic, tt, PVT code 2, band 8, 0.9 V, ideal VREG through 0.1 Ω, build/hand/slope), a straight line through 1.209 V at 27 °C with +0.603 mV/K makes -40 and 105 °C equal, at 717.9 MHz. That slope leaves f(-40)/f(105) at 0.916 at ss (code 3) and 1.094 at ff (code 0), about ±0.06% per K. With VREF flat these were 1.149, 1.071 and 1.234.
- The first attempt was a bandgap with more PTAT weight: 35 resistor units a branch instead of 25, with VREF taken at 5/6 of vtop. In hand runs it reached +0.595 mV/K and 0.33% sigma, but vtop sat at 1.50 V at 105 °C. That left xm2h only 0.21 V at 1.71 V, so xm2h went into triode (vdsat 0.24 to 0.30 V) and VREF's DC supply rejection fell to 30 to 38 dB at 105 °C and 1.71 V. A wider xm2h recovered ss (47 to 51 dB) but not ff: there VREF read 22 to 26 dB and moved up to 45 mV, because g2 rose until the amplifier's long loads (vdsat 0.36 V) left saturation.
- vtop therefore stays at the flat bandgap voltage. VREF is taken at 13/16 of vtop from 16 equal res_high_po_0p69 units, and a pfet copy of the core's mostly PTAT current from g2 (xm2j1) is added at that tap. With the copy at xm2h's old size (4/2), VREF's sigma was 0.65% and its DC rejection fell to 44 dB at ff, 105 °C and 1.71 V, because the two devices sit at 0.45 to 0.6 V of drain voltage, where their output conductance changes steeply, and their drains differ by up to 70 mV. With xm2h and the copy both at w=16 l=8, the sigma is 0.42% and the DC rejection is 55.6 to 85.2 dB over 15 corner, temperature and supply points (hand operating points at ±1% supply), against 53.7 to 115 dB before. Cold points are 7 to 12 dB lower than before, hot points higher.
- VREF rejects 63.3 to 66.4 dB at 5 MHz, against 64.1 to 67.2 dB before. On hot corners the higher VREF itself costs 0.4 to 1.4 dB: the old core raised to 1.285 V reads 62.6 dB at ss, 105 °C and 1.71 V.
- VREF reads 1.1668, 1.2092 and 1.2537 V at -40, 27 and 105 °C at tt, 1.1657, 1.2075 and 1.2505 V at ss, and 1.1683, 1.2116 and 1.2587 V at ff (bias bench at the two ends, hand operating points at 27 °C, schematic). VBG is unchanged at 1.1999, 1.2020 and 1.1997 V at tt. bias_startup read 0 in 12 corner runs, bias_state_mismatch 0 in 50 samples at each of tt, ss and ff, and vref_mismatch 0.435%, 0.472% and 0.417% (bias bench, build/m-bias-tt and build/m-bias-ssff). The osc bench at tt reads band 8 of code 2 at 714.26 MHz at -40 °C and 715.28 MHz at 105 °C, against 764.7 and 673.6 MHz with VREF flat.
- The regulator still regulates at ss, 1.71 V and 105 °C with 8 mA: VREG is 4.1 mV under a reference input of 1.26 V and falls 10 mV behind only at 1.345 V (hand sweep of the regulator's input, schematic). The reg bench at ss read pushing_dc 0.0107 and 0.0209% per % and pushing_5mhz 0.0346 and 0.0397% per % at -40 and 105 °C (build/m-reg-ss, schematic). At 105 °C VREG's rejection is 2.3 dB lower at DC and 1.4 dB lower at 5 MHz, because of its higher level.
- In ff mismatch sample 24 (-40 °C, 1.89 V) the main core sat about 900 µs at VBG 0.78 V and ibias_cp 15.5 µA while its start-up node oscillated with a period of about 53 ns, then ended in the right state. The old netlist does the same in that sample when the regulator is replaced by resistors, for about 1.9 ms (build/hand/s24). This marginal start-up of the main core is still open (pending item bias_main_startup).
- The slope did not survive the corners on the present stage. At ff and -40 °C the slower ring put band 8 of PVT code 0 at 618.7 MHz and of code 1 at 767.2 MHz. Code 1, nearest 700 MHz, reached only down to 651.07 MHz and missed range_low (the clean-clone CI run on commit d5379f4, osc bench, schematic). Code 0, which a pick nearest 680 MHz gives, covers 524.6 to 766.5 MHz, but 740 to 760 MHz then lock in bands 0 and 1, whose Kvco is -60 to -63 MHz/V, and the model bench read a bandwidth of 2.84 MHz there against the limit of 2.8 (build/v-osc-ff and v-model-ff, schematic). A slope of 0.37 mV/K (VREF taken at 14/16 of vtop with a 13.4 µm copy) gave 2.82 MHz (build/x-model-ff), so the cause is the PVT step of about 1.24 against the bank's span, which leaves 740 MHz between two codes once the ring drifts. VREF therefore stays flat in the landed design (+19 µV/K), and its slope goes in with the stage's resize, whose equal PVT steps of about 1.12 are what K falls to with the slope (pending item vref_slope). The PVT pick nearest 680 MHz is kept, because it puts 740 MHz nearer the log centre of the picked code's span and picks the same codes as 700 MHz at every corner on the flat reference.
- The VREF and VREG windows that void a run now centre on the design's VREF at the run's temperature, read from the header's .temp, with the same half width of 70 mV, so that a reference with a slope can land without another change to the benches.
- The pump's bias now comes from the reference core's flat node vtop rather than from the main core's branch mirrors. An nfet-pair amplifier forces node ip to vtop across five res_high_po units of the filter resistor's width (0.69 by 25.2 µm), and the pump takes a unity copy of that branch, so Icp·R follows the filter resistor over process and temperature. vtop stays flat when VREF carries the ring's slope. The main core's VBG could not serve, because it spreads 7.27% under mismatch itself. ibias_cp's sigma over 50 samples at tt fell from 7.9% to 0.76% (0.154 µA on 20.25 µA), with vref_mismatch 0.426%, no wrong state in 50 samples and bias_startup 0 at the four supply and temperature points of ss and ff (bias bench, schematic, runs build/pump/bias-tt-mc50 and bias-ssff in the pump work tree, whose run folders were not kept, 505 and 75 CPU-seconds). Icp·R reads 2.652 V at ss against 2.620 V at ff and -40 °C. Bias and pump draw 0.608 mA at tt against 0.521 mA before. A 2 µA kick on ip settles in about 100 ns with 1.5 to 3.6% overshoot at tt and at ff and -40 °C (hand runs).
- The first units of the filter's own length (26.2 µm) gave 19.52 µA at tt against 20.29 µA before, because vtop sits at 1.24 V and not 1.20 V. Units of 25.2 µm give 20.26 µA (hand operating points).
- The regulator ran out of headroom with the resized ring. At 105 °C and 1.71 V its loop gain fell to 12.5 dB at 12.5 mA at ss, its rejection to 14.7 dB at DC, and the reg bench at ss and 105 °C failed its drift check at -0.047% with VREG still settling (hand runs with a current load, build/ldo/hand/base, and build/ldo/reg-ss-base in the regulator work tree, schematic). The amplifier's tail went from 40 to 160 µA with a load eight times wider, xrpb was shortened so that the cascode drop stays 0.15 V, and the natives went from 60 to 150 (cascode) and 200 (follower) units. Over 0.5 to 15 mA VREG then moves 0.4 to 1.5 mV, the loop keeps 40 to 50 dB of gain at 12.5 mA with 63 to 72° of margin from 8 to 15 mA, and the supply can fall to 1.36 to 1.52 V before VREG drops 10 mV at 12.5 mA (13 hand points over tt, ss and ff, -40 and 105 °C, 1.71 and 1.89 V). Rejection at 5 MHz is 33 to 36 dB at 105 °C and 1.71 V, short of the plan's 40 dB, set by the amplifier's own supply path and ripple on the cascode's drain.
- Failures on the way: the natives widened with the 40 µA amplifier halved the crossover (5 MHz rejection about 30 dB); an 80 µA tail with the old xrpb pulled the load's cascode gate down and raised the dropout supply to 1.565 V; longer load devices lost 5 dB at ss and 105 °C; a wider xms left the follower no drain room and the loop latched; and with VREF low at start-up the wide load's leakage held VREG at 1.82 V for 16 µs at ff and 105 °C, so a 1 µA sink from the tail bias now holds the pass gate down (build/ldo/hand, build/ldo/bias-ff-nobleed). The reg bench's load step went from 0.5 to 2 mA, because the stiffer regulator moved VREG only 2.7 µV for 0.5 mA at ff and -40 °C.

## Loop run time

- The whole transistor loop (about 560 MOSFETs, 3,230 equations) ran at about 0.8 s of CPU a nanosecond at typical with ngspice's default SPARSE solver. Its 70 reference cycles took 21 minutes alone on the machine and passed the bench's 30 minutes twice under `signoff` beside other benches, so the loop bench first used the specification's two-run form (a settling run with a digital oscillator and divider, and ten transistor cycles started in lock).
- With `.options klu` the whole loop runs at about 0.37 s of CPU a nanosecond at tt (2,158 ns of loop in 13 minutes), and 40 ns of the pump-off staircase took 24.6 s against 35.9 s with SPARSE. The loop bench now runs the whole transistor loop in one transient at every corner. The whole bench took 932 to 1,190 s of CPU at tt, 696 to 724 s at ss and 1,056 to 1,137 s at ff (signoff sim of the loop bench, each beside one other loop run and other benches), so no corner needs the two-run form.
- The two-run form's settling run stalled its time step at the edges of the analog `square` oscillator model (3e-23 s). ngspice's digital `d_osc` fed the divider image directly and ran 100 ns in 16 s.
- The first ten-cycle run failed its count because the ring's first nanoseconds, started from a held phase, are irregular. Cycles are counted from the first reference edge.
- The pump, detector and filter decks ran at a 50 ps largest step, so the 16 ns of quiet in each 20 ns reference cycle cost about 320 steps. At 200 ps the charge deck keeps its cycle charges within 0.33 fC of a 10 ps run (0.32 fC at 50 ps) and runs in about half the time, and the pfdcp bench at tt took 108 s against 151 s with ref_spur unchanged at -61.951 dBc (build/cost/before-pfdcp-head, after-pfdcp-head).
- KLU in the pfdcp and quad ring decks runs 10 to 20% faster and moves their frequencies by 2e-4 or less. In the model and loop benches' ring deck it read the control curves 0.15 to 0.30% lower than the default solver, against 3e-4 for a change of reltol, which moved the model's lock voltage by 30 mV, so it stays off there (build/cost/exp).
- The quad bench scanned all 16 bands for each of its 20 samples. It now scans five bands around the nominal pick and all 16 when the pick lands on the edge of the five or they do not fall in frequency, a third less CPU a sample (52.9 to 32.4 s). The bands read about 1 MHz lower after the shorter history, because the bank's open switch terminals charge during a run, so the lock voltage moved 16 to 20 mV and each sample's spacing error by 0.35 to 0.42 ps (build/cost/before-quad-head, after-quad-head, two samples at tt).
- About 70% of each loop corner is the closed-loop transient (45 settling, 30 held and 26 response cycles at 27 ps steps). A 25-cycle settling window would save about 14% of a corner, but the static phase error then reads -251 ps against -190 ps at tt, still moving about 3 ps a cycle on the filter zero's tail, so the window stays (build/cost/after2-loop-head).
- With the terminals biased, KLU reads the model bench's ring deck within 2e-5 of the default solver over a band change and runs about 10% faster (tt, hand runs build/hand/settle-tt and settle-tt-klu), so the deck now uses KLU like the loop's decks. The 0.15 to 0.30% difference noted earlier came from the floating terminals.
- Waiting 30 ns for each of 16 bands made the model bench's separate band and curve staircases take 678 CPU-s at tt, against 377 s on commit 63c0edc. One run now takes every band at 0.9 V and sweeps the full curve in the bands expected to serve 640 to 760 MHz, predicted from band 8's frequency with a band ratio of 1.022 to 1.032. A serving band left out gets its own run. The bench then took 520 s with the same rows (bandwidth 1.375 to 2.312 MHz, peaking 1.25 dB; build/after/model-tt and model2-tt). In the loop bench only the band nearest the spread centre gets a curve, since the loop fits its own band.
- The pfdcp, quad and jitter benches scan three bands around the expected one and extend on the target's side while the target lies outside the scanned frequencies. pfdcp took 137 s at tt against 113 s, the quad bench 69.5 s a sample against about 48 s, and the jitter bench 458 s (build/after, `signoff sim` at tt). The adjacent-band ratio is 1.021 to 1.028 at tt and 1.026 to 1.032 at ss on the present bank.
- The model and loop benches each fit the blocks at every corner from the same netlists and decks, and the 16-band run alone took 403 of the model bench's 527 CPU-seconds at ff (`signoff sim` of the model bench at ff, build/y-model-ff, schematic). A file cache through which the second bench to start read the first one's fit (keyed by a digest of the header, netlist and sources) gave the same figures and saved about one fit a corner: the clean-clone CI run on commit a5605a2 took 281.6 CPU-minutes with it. It was taken out, because a cache between benches makes one bench's result depend on another bench's run and on the order the two start in; each bench makes its own fit again, and the cost stays open in the pending item ci_wall_time.

- Simulator options are no way out of the ring benches' cost. On 70 ns of the model bench's ring deck at tt (band 8, PVT code 2, 0.9 V; hand runs in build/cand/steptest of the candidate work tree, schematic, resized stage), the 27 ps largest step took 37.5 CPU-seconds for 2,962 time points at 4.2 Newton iterations each and read 698.005 MHz. A 54 ps largest step still took 2,097 points, because the error control itself holds the step near 34 ps on the ring's edges, saved 12% and read 0.18% lower. Device bypass (`bypass=1`) halved the time but ended with VREG at 0.39 V and the ring stopped, so it gives wrong answers on this circuit. Gear integration took 55.5 s and read 0.12% lower. A vntol of 10 µV and an abstol of 10 pA saved 7% and read within 4e-6. None of them was kept.
- The clean-clone CI run on commit b3fab4e (lost; the resized ring, filter R 9.8 kΩ) was green: ring_stage SIGNOFF PASS and thetaclk SIGNOFF OPEN with every met row met, in 1 h 29 min 14 s and 419.6 CPU-minutes on 8 cores. The loop bench took 134.5 of them, about three quarters of it in the closed-loop transient, 3.2 to 3.5 µs a corner at the 27 ps largest step (134,839 to 137,460 time points).

## Detector and pump

- Plain current sources moved -6 to +4% over 0.25 to 1.55 V, since the kit's output conductance is about 4% per 0.65 V even at L = 2 µm. Both sides now have regulated cascodes, with low-voltage cascode reference branches.
- pfet_01v8_lvt at L = 0.15 µm stopped the simulator, because the model has no bin below 0.35 µm. The switches and the P cascode use regular pfets.
- The P-side cascode amplifier had up to 16 mV of systematic offset from short-channel loads, which gave 6% of current error in the triode-biased source. Its mirrors are now L = 2 µm.
- A cross-coupled latch on the detector outputs made the pulse width depend on the previous pulse (24% gain error). It was removed and the first stage made faster.
- Long pulses lost up to 10% of their charge. The dummy node moved against VCTRL during a one-sided pulse and the source node dumped that step into VCTRL at the reset overlap, while the sink gate drooped through drain coupling. A 10 pF dummy capacitor, a buffer of three times the drive, decoupling on the unit and cascode gates and a wider sink cascode fixed it.
- Stronger dn drivers made 0.3 ns dn pulses 7 to 14% heavy at ss and -40 °C. Smaller drivers (3/1.5 µm) bring that corner to 3.2%.
- The detector had no DC solution with both clocks low, because of its reset loop. Weak keepers on the flop nodes give it one.
- With the gate network on the pump side of the bench's current probe, 14% of the charge was hidden. The probe now sits between pump and network.
- Trap ringing in the probe current at 50 ps steps gave ±5% charge errors. The pfdcp bench runs at reltol = 1e-4.
- Hand-picked band and PVT codes for the loop went stale within the hour: band 9 with PVT code 3 reached only 616 to 643 MHz at ss, and a later trim of the ring moved typical by 30 MHz. The loop bench now picks the codes as band search will (the PVT code nearest 700 MHz at band 8 and 0.9 V, then the band nearest the spread centre at 0.9 V) from two staircases of the loop with its pump off, and fits that band.
- A held control level stepped inside one charge run read wrong for many cycles. After a step from 0.5 to 1.3 V the first aligned cycle read -93 fC instead of about -9 fC, because the replica buffer must slew its 10 pF dummy node to the new level. Each held level now runs from its own operating point (pfdcp bench at tt).
- A plain harmonic fit over a short run could not read the reference ripple under the modulator. Each cycle's net charge leaves a response on the filter that reaches over the next cycles, and in a Python model of the filter a 16-cycle fit read 1 to 3 mV for a ripple of 2 mV, depending on where the window sat. The bench now fits that response together with the harmonics and runs a stretch of the modulator whose mean square error matches the whole sequence's, which read within 7% in the same model.
- With the window's top at 1.45 V the pump holds both currents within 3.4% of their 0.9 V values from 0.25 to 1.45 V at tt, at ss (-40 and 105 °C, 1.71 and 1.89 V) and at ff (-40 and 105 °C, 1.71 and 1.89 V), worst the up current at ff, 105 °C and 1.89 V (hand pulse runs with the model bench's method, schematic, build/pump/hand in the pump work tree, whose run folders were not kept). The old pump's worst was the up current at 0.25 V, 4.85% short at ff and 105 °C, because the replica buffer held the dummy node 77 mV above VCTRL: its pfet pair sat near triode on regular nfet diode loads while sinking the 7 µA idle difference of up and down, which left the sink cascode's idle gate 49 mV below what a pulse needs. lvt loads brought the gap to 61 mV, six output units to 45 mV and 12 µm loads to 39 mV. The cascodes and switches stay as they were. At ss the down current still falls 8.4% at 1.55 V and 21% at 1.6 V, outside the window. The model bench fits the pump every 50 mV from 1.1 to 1.6 V and prints the worst departure over 0.25 to 1.45 V (pump_window_dev_pct, 1.73% at ss, build/pump/model-ss, 500.7 CPU-seconds).
- The resized ring's varactor gates put 3.4 to 4.4 pF on VCTRL behind about 330 Ω, against 0.65 pF before, and they follow VCTRL within about half a nanosecond, so they act as most of C2. Their pole with R fell onto the crossover, and the model bench read peaking 2.09 dB at tt and 2.81 dB at ss against 2 dB (model bench, second pass of the resize, build/loop3/model-tt and model-ss in the loop work tree, schematic). Halving C2 alone still read 2.12 dB at ss and C1 alone did not help (linear model). The pump now has twelve units (about 245 µA at tt), R is 10.4 kΩ, C1 110 pF and C2 1.25 pF, and the same bench read 1.398 to 2.328 MHz and 1.13 dB at tt, 1.406 to 2.228 MHz and 1.37 dB at ss and 1.578 to 2.607 MHz and 1.29 dB at ff (build/loop3/model2-tt, -ss, -ff). The plan's rule of C2 at least three times the gate network no longer holds.
- The clean-clone CI run on commit d1ceebc (lost; the fourth pass with the twelve-unit pump and the 10.4 kΩ filter) missed bandwidth at ff: 2.860 MHz against 2.8, at target 745 MHz in band 4 of PVT code 0, where the local Kvco reads -65.8 MHz/V against -60.8 on the second pass (model bench, schematic). The fourth pass keeps the varactors at 0.85 of the second pass's size and the bank at 0.82, so the varactors' share of the node and with it Kvco rose, and the linear estimate made for the third pass (1.38 to 2.62 MHz with the gates scaled by 0.8) did not hold. R is now 9.8 kΩ (0.94 of Icp·R, which centres the band's geometric mean), and the model bench read 1.349 to 2.387 MHz and 1.16 dB at tt and 1.451 to 2.696 MHz and 1.36 dB at ff (`signoff sim` on the candidate work tree, build/cand/model-r-tt and model-r-ff, 764 and 852 CPU-seconds).
- In the same CI run the model bench's pump fit at ss read the source side 20% above the sink (257.1 against 215.1 µA at 0.9 V) and pump_window_dev_pct 23.7%, where the pfdcp bench's charge gain at ss reads 214.5 against 208.0 µA. The fit averages each pulse from 0.5 to 1.3 ns after its leading edge. At ss the source's pulse now starts about 0.55 ns after the feedback edge, with a spike of 443 µA that falls to 239 µA at 0.8 ns and settles at 212.4 µA only 1.3 ns in, so the window holds the turn-on, while the sink's pulse is flat at 209.9 µA over it (the CI run's model_pump_550mv run at ss, read from its probe current). The detector's reset and the pump's turn-on grew with the new wire loads (pfd_reset 263 to 358 ps at ss) and the twelve-unit switches, so the window, not the pump, is wrong. A first try with ±2.5 ns pulses read from 1.4 to 2.3 ns stopped both model runs with no cycle found at a phase error of 2.5 ns (build/cand/model-read-tt and model-read-ss, 46 CPU-seconds each). Every pump run had held its ±2.5 ns pulses; the 0.9 V level alone was still read from the charge-curve run, whose phase grid ends at ±1.5 ns. The 0.9 V level now gets a pulse run of its own like every other level, and each pulse of ±2.5 ns is read from 1.4 to 2.3 ns after its leading edge, past the turn-on (which has settled 1.0 ns in) and ahead of the reset overlap (about 2.7 ns). The model bench then read up 210.0 and down 212.5 µA at 0.9 V at ss against the pfdcp bench's 208.0 and 214.5 µA, pump_window_dev_pct 1.78 / 0.98 / 0.50% at ss / tt / ff, bandwidth 1.367 to 2.247 MHz at ss (1.347 to 2.359 at tt, 1.455 to 2.697 at ff) and peaking 0.96 / 1.16 / 1.36 dB (`signoff sim` of the model bench on the tree of commit d7e1a11 (lost), schematic, build/pumpwin/model-ss, model-tt and model-ff in the pump-window work tree, 485, 549 and 702 CPU-seconds). At ss the down current falls to 195.1 µA at 1.55 V and 166.8 µA at 1.6 V, outside the window.

## Oscillator

- The first ring ran at 290 MHz, because regular devices at L = 0.3 µm are far too slow at 1.2 V, and they spread 2.4 times over the corners with a steep temperature slope. The ring uses lvt devices with the nfets at minimum length, which spread 1.65 times. Flicker noise will be above plan, and the jitter bench must check it.
- A bank unit of two series MIMs left their middle node without a DC path (singular matrix). The switch now sits between the two MIMs.
- Band overlap fell to 0.335 at ss and 105 °C, because the bank's MIMs follow the cap corner and the varactors do not. The varactors grew from 1.5 to 1.7 µm and the ladder taps moved 0.45 V apart (0.15 and 0.6 V).
- Varactor charge pulled the ladder taps at every control step, so flatness read 0.146 or 0.177 depending on the sweep direction. A stiffer ladder (eight units of 1.4 kΩ), 0.5 pF on each tap and a 4.5 ns settle bring the direction bias to about ±0.005.
- With 100 kΩ feeds each control step took about 15 ns to settle and the bench 900 s. The feeds are 25 kΩ, which puts the gate network's pole near 140 MHz, still far above the loop.
- The PVT pick window of 2.2 ns held less than a cycle at 390 MHz. The pick has its own 6 ns window.
- An AC deck for the gate capacitance pulled VREG to 0.5 to 0.9 V, because the regulator can't feed a ring parked at mid-rail. The capacitance is now read from the charge VCTRL delivers on each step of the running ring.
- With the band, PVT and enable pins driven from logic on the disturbed supply, as on chip, pushing at 5 MHz rose to 0.051% per 1% at ss and -40 °C, over the 0.05 limit, and pushing at DC to 0.044 at ss and 105 °C (reg bench, schematic). With the pins on clean sources the same bench had read 0.008 to 0.026. The nfet switches of the PVT legs had their gates at the supply, so the legs' drive followed it, and with only the PVT drivers on a clean rail the ss -40 °C run read 0.024 at 5 MHz and 0.003 at DC. The switch gates now come from a code driver on VREG inside the ring (`pvt_driver`, one inverter a gate net, fed from the opposite logic pin), and the nfet switches are lvt at 4.5 and 9 µm, which keeps their on-resistance with a 1.2 V gate. The reg bench then read 0.0067 to 0.022 at 5 MHz and 0.00002 to 0.010 at DC over its six runs, worst at ss -40 °C and ff -40 °C (run build/work/ring/fix1_reg, schematic, with the latch change below).
- The band switches also have their gates at the supply. A copy of the reg deck with only the band drivers on a clean rail read 0.026 at 5 MHz and 0.008 at DC at ss -40 °C, and 0.014 and 0.010 at ss 105 °C (run build/work/ring/fix1_regclean), against 0.022 and 0.00002, and 0.012 and 0.003 with all drivers on the supply. The band switches move pushing by at most 0.008% per 1%, against the sign of the rest, so they stay on the logic supply.
- In three of ten mismatch samples at tt a kick of 100 µA for 0.6 ns did not start the ring from its operating point (pfdcp bench, first mismatch run). The single-ended paths of the four stages form one loop of eight inverters, which can latch with both outputs of each stage alike, high and low in turn along the ring. The high pairs were held by the driver pfets and the PVT legs' pfets against a latch nfet of 3/8 of the driver nfet. Put into either state by initial conditions and released, the ring stayed there at tt, ss -40 °C and ff -40 °C at PVT codes 0 and 3, and its operating point landed there in 6 of 10 samples at tt (hand runs, and the first ring_start run build/work/ring/base_mc, schematic).
- Attempts, each released from both states in hand runs (schematic), with the ring at tt, band 8 and 0.9 V against 509 MHz at code 0 and 847 MHz at code 3 before:

  | change | static state | code 0, code 3 |
  |---|---|---|
  | latch nfet 3 µm | held at code 3 | 487, 820 MHz |
  | latch nfet 3.5 µm | held at code 3 | 475, 805 MHz |
  | latch nfet 4.2 µm | none held at tt | 459, 785 MHz |
  | series nfet pair from each output, gates on both outputs, 2.8 and 5.6 µm | held at code 3 | 453 to 480, 756 to 799 MHz |
  | latch units on the PVT legs' switched nodes, in step with the legs | none held | 416, 698 MHz |
  | latch nfet 4.2 µm, no trim capacitor | held at ff 105 °C code 3, and at tt code 3 with VREG at 1.3 V | 504, 859 MHz |
  | latch nfet 5 µm, no trim capacitor (kept) | none held | 486, 835 MHz |

  The kept change held no state at tt, ss and ff at -40 and 105 °C, codes 0 to 3, with VREG at 1.1 and 1.3 V (80 runs, VREG set by an ideal reference at the regulator's input). The ring runs 0 to 6% slower than before over the corners, and the PVT pick keeps its code at every reg and osc run.
- Below about 1.05 V of VREG at tt, a second static state appears in which each stage's latch holds it against its driver pfet, with both outputs apart. Every latch width tried holds it at 0.95 V, the first 2.1 µm included. VREF's spread under mismatch reaches that range (0.98 V in one of 20 samples).
- An ngspice transient has silent devices, so a ring at a symmetric unstable point stays there until rounding moves it (over 100 ns at tt). The ring_start deck adds 0.02 fC every 2 ns into stage 0, about the kT/C noise of a ring node, in place of device noise.
- After the regulator's enable, VREG reaches about 0.67 V within 30 ns and then climbs about 0.17 V/µs at tt, because the regulator's cascode gate, which xms pulls to about 0.41 V while it is disabled, recharges through its RC. The ring runs near 50 MHz there at tt, and at -40 °C VREG held at 0.56 V for 150 ns with the ring not yet started (hand runs). The ring_start bench therefore steps the ring's supply from the running regulator through a bench header, where the unloaded regulator sits at 1.46 to 1.6 V and sags to about 0.68 V at the step before it recovers.
- The osc rows with both changes: range 525 to 597 MHz up to 817 to 915 MHz, overlap at least 0.431, flatness at most 0.218 over the six runs (runs build/work/ring/fix1_osc_ssff and build/work/ring/fix1_osc_tt, schematic).
- With the kept changes the ring_start bench (a supply step from the running regulator, the ring's own operating point, and release from both static states, at PVT codes 0 to 3) started the ring in every run at tt, ss and ff at -40 and 105 °C: start_failures 0, at most 31.5 ns after the supply step, 8.0 ns from the operating point and 5.0 ns from a held state (run build/work/ring/final_start, schematic, 190 to 352 CPU-seconds a run). Its 20 mismatch samples at tt have not been run to the end.
- The crossing runs (`make crossings` on commit 5bc3616, schematic, with the retapped ladder and the ten-unit pump) read pushing_dc at 0.060% per % at ff, 105 °C and 1.71 V, and 0.091 at ff with high passives, over the specification's 0.05, with the regulator rejecting 61 and 50 dB there. Hand runs of the second case's two static decks (build/work/push) traced it to the band bank: each switch sits between two MIMs, so its terminals have no DC path, and the operating point that the solver gives them sets the switch's on-resistance for the whole 60 ns run. The low-supply run landed 0.18% faster than the same deck with any one logic driver moved to a clean 1.89 V source, which changes nothing in the ring. With 100 MΩ to ground on every switch terminal, the same crossing read 0.0032% per %. On silicon the nodes settle by leakage, but the state they settle to is not designed. A DC bias of the switch terminals (pulled to ground when on, to VREG when off) belongs to the ring stage's next step, before it is drawn, and the crossing miss stays in the pending list until then. The reg bench at ff in the sign-off configuration read 0.0019 and 0.0062 on the same tree.
- The first DC path for the bank's switch terminals (a pull-down nfet on the grounded side with its gate on the band bit, and two pfets to VREG with their gates on the bit, each 0.42 by 0.5 µm) broke the bank's binary weights: the osc bench at tt read an overlap of 0.136 with band 7 above band 8 (`signoff sim`, schematic, not kept). Each device is a few tens of kΩ, while the smallest unit's MIM is about 27 kΩ of reactance at 740 MHz, so the closed lowest bit read as a whole MIM instead of two in series. The terminals now leak to ground through off lvt nfets (gate at ground, 0.42 by 0.15 µm), between 0.05 and 700 GΩ at 10 mV over tt, ss and ff at -40 and 105 °C (operating-point runs of the one device). The crossing runs of the reg bench then read pushing_dc at 0.0138% per % at ff, 105 °C and 1.71 V and 0.0048 at ff with high passives (`signoff sim benches/crossings.toml reg`, schematic, build/hand/reg-ffhl and build/hand/reg-ffph, 75 and 90 CPU-seconds), and the osc bench at tt read 575.2 and 830.4 MHz, an overlap of 0.417 and a flatness of 0.118 over its two temperatures with every band in order (build/hand/osc-tt, 267 and 229 CPU-seconds).
- The leak devices then failed pushing_dc at a sign-off corner: 0.170% per % at ss and 105 °C in the clean-clone CI run on commit 528ae34 (reg bench, schematic), where the floating terminals of commit 2f738f4 read 0.0115 on the same tree otherwise (`signoff sim` of the reg bench at ss and 105 °C on both ring stages, build/hand/pushss). In the run at VDD + 1% the ring's frequency falls about 6% from the first half of the 60 ns window to the second. With a bit open, the terminal swings with the ring node, and on the negative swing the switch and leak junctions and channels conduct, so the terminal charges up by rectification over many cycles and the open unit's capacitance moves while the bench measures. The leak only sets where the charging starts. A positive DC bias of the open units' terminals that keeps the swing above ground, while staying far above the smallest unit's reactance, is the fix still to make (review finding 42).
- The first drawing of the stage (`layout/ring_stage.py`, one transistor row a half with met2 channels above and below and the MIM columns over them) is DRC and LVS clean, 8,615 µm² with 436 fF of wiring, but each ring node carries about 40 fF of drawn wiring (outp 31.4 fF and the next stage's inp 8.9 fF) against the schematic's 4 fF estimate. Four extracted stages ran at 0.75 of the schematic at tt, ss and ff: 618.3, 469.3 and 729.9 MHz against 823.2, 622.7 and 964.6 MHz at the picked code (`signoff run signoff/ring_stage.toml`, extracted layout, build/signoff/ring_stage). The drawing was tried four ways, each measured with `signoff extract`: the first clean drawing (outp 38.9 fF, 616.8 MHz at tt), more space around the output tracks with the output devices at the axis (32.2 fF), the varactors under their feeds (g1 from 17.1 to 5.8 fF, 614.1 MHz, since the gate node sits behind the coupling MIM), and one met4 bar joining the output's MIM tops (31.4 fF). A trial extraction without the MIM top layers left outp at 15.1 fF, so about half of the output's wiring sits on the MIM side and half in the long row's tracks.
- The schematic stage itself misses ring_centre at ss: 622.7 MHz at PVT code 3, the fastest (same bench, schematic). Hand runs of the stage bench at ss with every driver, latch and PVT device widened read 729.0 MHz at code 3 for 1.5 times and 794.0 MHz for 2 times (schematic, build/hand/try, 37 and 35 CPU-seconds), so with the 0.75 of extraction even twice the drive stays near 600 MHz at ss. Its PVT steps are also uneven (1.24, 1.20 and 1.15 at tt, extracted): for the code nearest 700 MHz to land within 640 to 760 MHz at every corner, with about 1.8 times between ss and ff at a fixed code, four codes must step between about 1.15 and 1.17. The resize (more drive, even PVT steps, two rows a half so the output tracks halve) is the next step, and the loop's benches keep the schematic stage until it is made.
- On the extracted stage the osc bench read range_high 695.4 MHz and band_overlap 0.018 at tt, range_low 684.7 MHz and band_overlap 0.088 at ff, and found no band within 640 to 760 MHz at ss and -40 °C (build/layout/osc-tt, osc-ff, osc-ss). Magic's extraction adds about 0.15 fF/µm² over every MIM's area, and the bank's d and s nodes carry 16 to 20 fF of wiring for bit 3, which moves the bank's weights. The reg bench on the extracted stage read pushing_dc 0.073% per % at ff and -40 °C (build/layout/reg-ff).
- The quad bench's first 20 samples held every sample at the tt lock point typed in (PVT code 2, band 7, 0.97 V) and ran from 665 to 972 MHz, so 18 of 20 fell outside 5% of 740 MHz. Each sample now finds its own lock point. The spacing error of clk_q after clk_i from T/4 then reads 12.65 ps rms over 20 samples at tt against the stretch row's 2 ps, while at the ring's stage outputs it is 1.14 ps rms (build/quad/quad-mc20b, schematic), so the level shifters and output buffers carry nearly all of it. The nominal offset of about -4 ps comes from the divider input that only clk_i drives. Matched, larger shifter devices (about 41 times the area by area alone) or a shifter whose delay depends less on its threshold are the fixes, not made yet.
- The osc bench's kvco_flatness at tt and -40 °C is partly a settling error: with 10 ns of settling a point instead of 3.5 ns, band 8's first point (0.5 V, right after all four bank bits flip) reads 661.8 MHz instead of 661.1 and the flatness falls from 0.149 to 0.1125 (build/quad/osc-ref, same netlists). A longer step ahead of bands 4, 8 and 12 is the likely fix, not yet tried.
- The osc bench took 292.6 and 265.1 CPU-seconds at tt (-40 and 105 °C). KLU, 100 Ω of VCTRL source resistance with 3.5 ns of settling a point, and a 10 ns PVT pick point took 232.4 and 192.9 s with all 144 frequencies within 0.07% on the same netlists (build/quad/osc-before against osc-cut3). A 3.5 ns step ahead of each band read band 8's first point 0.14% low, and 36 ps time steps read up to 0.28% low and saved nothing, so neither was kept.
- The bank's switch terminals are now biased by a weak inverter on each terminal, driven by its bit: at ground when the unit is in, at VREG when it is out, so an open switch sits at -1.2 V of gate drive and its junctions stay reversed over the swing. The first sizes (0.42 by 4 µm for both devices) were wrong twice. The nfets read 24 to 64 kΩ on over tt, ss and ff at -40 and 105 °C (operating points of one device), too close to the lowest unit's reactance, and nfet_01v8 longer than 18 µm fails the model's parameter check at ss and 105 °C. With long nfets, the pfets' 350 to 600 kΩ into up to 130 fF of a large bit settled for tens of ns, and in the osc bench the bands entered by a bit flip drifted through their sweep (Kvco -2.2 and -1.0 MHz/V in bands 8 and 12 at tt and -40 °C, flatness 8.88, build/stage/osc-tt, schematic). The devices now scale with their bit (pfets 0.42/0.6 to 3.36/0.6, nfets 0.42/9 to 0.84/2.2), so R is at least about four times the bit's reactance and the time constant a few ns, and the same bench read every band in order (overlap at least 0.371, build/stage/osc-tt2, schematic). The reg bench at ss read pushing_dc 0.0248 and 0.0344% per % at -40 and 105 °C against 0.170 with the leak nfets (build/stage/reg-ss-sch, schematic). Those runs were on the resized stage below.
- The stage was resized for the drawing in hand runs of the stage deck at band 8 and 0.9 V, on the schematic with a capacitor on each ring node standing for the drawn wiring (build/stage/hand, about 120 runs). Drive alone buys little, because each device's own drain and gate capacitance grows with it: 1.6 times the drive raised ss code 3 from 570 to 697 MHz with 15 fF a node, and 2.7 times with the bank 1.8 times and the varactors 1.9 times gave 720 MHz. The bank's span and the frequency trade through the bank's share of the node, so at ss and 105 °C on 1.2 V a span near the old 1.49 keeps band 8 near 600 MHz whatever the scale. With two binary PVT legs the code steps cannot be equal: legs of 0.28 and 0.62 of the driver give 1.20, 1.20 and 1.13, and 1.15 to 1.17 on every step needs a third leg.
- The first drawing on the resized stage (48.2 fF a ring node) ran at 0.87 of the schematic with 40 fF added, below the wiring's own share: ss code 3 625.8 MHz and ff code 0 597.1 MHz (hand runs of the stage deck on the extracted stage, build/stage/hand/runs). The sizes were raised once more (drivers 45.7 and 22.85 µm, latch 18.14 and 21.6 µm, 5.6 µm varactor MIMs), and four extracted stages then read 747.55 MHz at tt (code 2), 649.74 at ss (code 3) and 694.64 at ff (code 0), 0.816 to 0.818 of the schematic, which meets ring_centre with about 1.5% to spare at tt and ss (`signoff sim signoff/ring_stage.toml stage`, extracted layout, build/stage/stage-tt, stage-ss, stage-ff, 278, 258 and 256 CPU-seconds). The ring draws about 4.8 mA from VREG at tt, against about 2.0 mA before.
- The drawing was redone as two output rows a half, nfets below the output track and pfets above, with the output MIMs over the pfet row and the bank beside them, and the script now reads every W, L and net from the schematic. On the old sizes it carries 27.8 fF a ring node against 40.3 fF. Joining the latch gates by one met1 line across the output track took outp from 29.5 to 28.1 fF, and the g plates stacked on the d3 columns to 27.5 fF. Met4 over a MIM's bottom plate counts as wiring in Magic's extraction, with no shielding by the capm between them, so each unit has one via3 and a short met4 finger to a strap instead of a full met4 plate; the straps still cost 9.6 fF on outp. On the present sizes each ring node carries 53.1 fF (outp 30.7, inp 22.4), 9,345 µm² in all (build/signoff/ring_stage). Failures met while drawing: 18 µm leakers made the bank row 19 µm tall and failed Magic's latch-up rule until taps went up the row every 8 µm, a gate contact 0.215 µm from p-diffusion failed licon.9 with psdm.5a, a row tap pushed the output devices past the in link's place and shorted in to tp0 and tp1 in LVS, and two drains at nearly the same x gave via1s 0.17 µm apart until they shared one.
- On the extracted resized stage the osc bench at ss read 633.80 to 807.13 MHz at -40 °C and 600.21 to 739.81 MHz at 105 °C, overlap at least 0.455, and a flatness of 1.05 and 1.46 (build/stage/osc-ss, 1,091 and 988 CPU-seconds). The bank spans only 1.23 to 1.27 there, against the 1.32 of the schematic and about 1.43 that PVT steps of 1.2 need, because the drawing's parasitics on the bank side add capacitance to every band. The odd bands, entered by switching bit 0, still drift while its terminals settle through the weak inverters with the drawn wiring on them. A third PVT leg, so that the span needed falls to about 1.35, and stronger bias devices on the low bits are the next steps. The osc sweep takes about four times the CPU of the schematic, so the loop's benches stay on the schematic stage.
- The resized stage did not survive the loop's benches on the schematic with the old 4 fF estimates, where it runs about 1.2 times faster than drawn. The osc bench at ss read range_low 678.46 MHz at -40 °C and a flatness of 0.3805 (tt met every row), and the loop bench found no lock to start from at any corner: at tt band search took PVT code 1 where code 0 was nearer 700 MHz (43 against 88.5 MHz off), at ss it ended 30.6 MHz from the target in band 9 of code 2, and at ff it flagged cal_fail with band 15 of code 0 still too fast (`signoff sim` of each bench at one corner, build/probe-resized, schematic). With PVT steps of 1.2 the bank's span of about 1.3 leaves 740 MHz uncovered at some codes. The resized stage is kept on the branch stage-resize. The next resize needs a third PVT leg or a wider bank, and its wire estimate from the extraction.
- The weak inverters were then tried on the old stage's 2 µm units, which have about 0.55 of the capacitance. With devices 1.8 times longer than on the resized stage (pfets 0.42/1.1 to 3.36/1.1, nfets 0.42/16 to 0.84/4), meant for the same time constants, the osc bench read a flatness of 8 to 13 and negative overlap at tt and ss (build/probe-oldunits-long). With the resized stage's own devices the reg bench at ss read pushing_dc 0.0114% per % at 105 °C, but the osc bench read band_overlap 0.248, 0.158 and 0.288 and kvco_flatness 0.53, 0.75 and 0.19 at tt, ss and ff (build/probe-oldunits, schematic). On those units the devices are only two to four times the lowest unit's reactance, and the bands entered by a bit flip still move. The stage therefore keeps its leak nfets, and pushing_dc at ss and 105 °C stays open. A bias network that is weak at the ring's frequency but settles fast, for example a resistor of a few hundred kΩ in series with each switched device, is the next thing to try.
- The bank's switch terminals now have designed levels on the present 2 µm units. Resistive elements cannot serve at 740 MHz: a long resistor is an RC line whose impedance levels off near 91 kΩ (res_xhigh_po), and with both terminals of a unit on such an element an open unit keeps about a third of one MIM, which halves each unit's swing. The kit's resistor model puts half its capacitance at each end, so a simulation would not show the line. A current-limited device does not load the node this way, because once the terminal's level has moved to where the swing only just reaches the rail, the device conducts a small charge at the peak of each cycle and sits in saturation the rest of it. A unit that is out has its lower terminal switched to VREG by a plain pfet and its upper terminal fed from VREG through a current-limited lvt pfet, and a unit that is in has both fed from ground through a current-limited lvt nfet. The band gates and the devices' source rails come from a driver on VREG (`band_driver`), with replica diodes for the two bias gates. Hand runs of four stages with an ideal VREG of 1.2 V through 0.1 Ω and a staircase of bands 8, 7, 8, 0, 15, 8 (build/hand/bank, schematic) show band 8 back at the same frequency within 0.01 MHz after every history, at tt, ss and ff and at -40 and 105 °C, where the leak nfets drifted 0.07% between two visits of band 8 at tt.
- The first current-limited sizes settled far too slowly. The bias gates were held by 2 µA diodes behind 0.45 pF, and a code change kicked vbn from 0.51 to 0.35 V through the devices' gate capacitance, below its own threshold, so it recovered through 400 kΩ for about 200 ns. Diodes of about 20 µA behind 1.8 pF hold both gates within 30 mV. Next, the inverted band rails sagged 0.1 V under the current of every bit-3 device at once, which starved them, and 4 µm drivers fixed that. Last, the lower terminal of a unit leaving the bank climbed through its current-limited pfet for about 100 ns at ss and -40 °C, and while it was low the open switch still coupled the node to its channel. A plain pfet on the band gate now switches that terminal to VREG, since the lower MIM grounds it at the ring's frequency and its bias does not load the node. The ring then settles within 0.01% about 40 ns after any code change at every corner and end, with an exponential tail of about 7.5 ns, slowest at ss and -40 °C, so the osc bench waits 30 ns ahead of each band.
- Each bit's share of the bank, read from the fundamental current of one half unit driven with a 740 MHz sine (hand runs, build/hand/bank/unit.py, schematic), rose with its size: 4.09 fF a unit for bit 0 to 4.31 fF a unit for bit 3 at tt, and 5.03 to 5.35 fF at ss and -40 °C. The upper terminal's current-limited pfet keeps 0.65 fF of a bit-0 unit out and 0.46 fF of a bit-3 unit, through the narrow-width effect of its small devices, while the junction perimeters that do not scale with width explain little. The osc bench at ss and -40 °C then read an overlap of 0.337 between bands 7 and 8 (build/new-osc-ss, schematic). Bit 3 now has seven lower MIMs, which takes about half a unit off it, and the step from band 7 to band 8 at 0.9 V fell from 1.040 to 1.023 at ss and -40 °C, against 1.029 from band 6 to band 7 (hand runs, build/hand/bank/exp13.py). Halving the current-limited devices took the spread of the shares from 5.6% to 1.4% at tt but only from 6.5% to 4.0% at ss and -40 °C and slowed the settling, so it was not taken.
- The drawing script now reads every device's W, L and nets, the PVT legs and the bank's bits from the schematic, so a resized schematic draws without typed sizes. On the present stage it takes fingers up to 5.6 µm in the main row and single fingers up to 11.2 µm for the PVT switches, whose gates hold still, keeps the track channel at 2.8 µm with taller devices reaching under the lowest tracks, and draws main-row sources and drains one contact wide. A ring node carries 36.95 fF against 42.7 fF (outp 30.72 against 33.77 fF), with 74 MOS instances against 98 and 5,715.2 µm² against 5,785.5 µm², DRC and LVS clean with the layout fault caught, and four extracted stages read 696.02 / 533.33 / 674.90 MHz at tt / ss / ff against 639.21 MHz at tt before (`signoff run signoff/ring_stage.toml` on commit 71f9893, extracted layout, build/draw/signoff-71f9893 in the drawing work tree, whose run folders were not kept). About 5% of that is the kit's width-binned models rather than the wiring: an 11.2 µm lvt pfet drives 5.9% more as two 5.6 µm fingers than as four of 2.8 µm. Raising the whole channel to the tallest finger put outp at 36.22 fF, and single output fingers raised the output junction from 9.63 to 15.06 µm², so neither was kept.
- Magic keeps every finger, so the resized stage extracts to 230 MOS instances against the schematic's 72, and the stage bench took 363 to 365 CPU-seconds a corner on it (clean-clone CI run on commit b3fab4e, lost). `layout/merge_fingers.py` now merges what is exactly the same device in parallel: MOS fingers with the same model, W, L, gate, bulk and pair of drain and source become one instance with m=N and per-finger junctions that keep the group's totals, and identical MIM units between the same plates become one with m=N; every one of Magic's capacitors is kept. Widths are never summed into one wider device, because the kit's models are binned by W (an 11.2 µm lvt pfet drives 5.9% more as two 5.6 µm fingers than as four of 2.8 µm). Fingers whose drain or source perimeter is shorter than W merge only among themselves, because the model clamps that term at zero, which leaves the varactor fingers apart. Merged devices also carry mult=N (mf=N on MIMs), which the kit's mismatch terms divide by, so N fingers keep the spread of N independent draws. 294 MOS and MIM instances become 94, and the stage bench read every figure within 2e-6 of Magic's netlist at tt and 9e-6 at ss in 134 against 413 CPU-seconds at tt and 102 against 358 at ss (`signoff sim` of the stage bench beside one other run, extracted layout, build/merge/stage-tt-before-td, stage-tt-after-td, stage-ss-before-td and stage-ss-after-td in the merge work tree). Fewer, wider drawn fingers were not tried, since the merge gives the same answers. In the clean-clone CI run on commit 1f0688f (lost) the stage bench took 126 to 131 CPU-seconds a corner on the merged netlist, and the whole run 395.0 CPU-minutes in 1 h 28 min 13 s.
- A first trial of the extracted stage in the PLL's ring benches (commit 2d8bc85, lost, not landed): the models configuration gives ring_stage its layout and the merged netlist, and `analog/ring.spice` keeps only the wiring between stages (6 fF a ring node, 18 fF on the crossed return and on each code and bias net, from the drawing's 60.4 µm stage height). The osc bench at tt read band_overlap 0.3317 at 105 °C against at least 0.333, and 0.4247 at -40 °C; Kvco fell about 8% (-34.4 against -37.5 MHz/V in band 8 at 105 °C) while the band steps stayed, and band 8 read 676.7 against 687.6 MHz. The run took 424.5 and 382.2 CPU-seconds against 616.9 and 554.7 on the schematic in the clean-clone CI run on commit 1f0688f (lost; `signoff sim` of the osc bench at tt, extracted layout, build/extosc/osc-tt in that work tree). Not fixed yet; the crossings, jitter-check and total-jitter configurations would need the same cell entry.
- A second trial of the extracted stage in the PLL's ring benches, not landed yet, gives every configuration that simulates the ring (signoff, crossings, jitter-check, total-jitter) the merged extraction, and `analog/ring.spice` adds the wiring between the stacked stages from Magic's extraction of a met3 channel drawn over one stage: 0.151 fF/µm for a ring node, 0.130 fF/µm for the crossed return and 0.234 fF/µm inside the bus of code and bias nets, over 61.5 µm a stage, 192 µm of return and 242 µm of stack, so 9.3, 25 and 57 fF. With the 4.945 µm bank units band_overlap read 0.3315 at tt and 105 °C, and the stage bench at ss fell from 653.4 to 643.9 MHz, 0.6% over the 640 MHz floor, because the wiring lowered Kvco about 8% while the band steps stayed. Bank units of 4.88 µm (2.6% less area, bit 3 at 4.855 µm keeping its 1% less) raised the least overlap to 0.339 at ss and 105 °C and 0.350 at tt, with every osc row held at tt, ss and ff at both ends, and four extracted stages read 683.5 / 647.4 / 728.3 MHz with spans 1.514 / 1.547 / 1.475 against 1.423 / 1.426 / 1.423 needed. On the same tree the model bench at tt read bandwidth 1.367 to 2.255 MHz (1.347 to 2.359 on the schematic), the reg bench at ss pushing_dc 0.0199 and pushing_5mhz 0.0405, and the loop bench at ss locked with model_agreement 5.75% and 116 settling cycles (`signoff sim` of each bench at one corner, extracted layout, build/extosc in that work tree). These runs shared the machine with a CI run, so their CPU seconds (691 to 1,189 s an osc run, 3,117 s the loop at ss) say nothing about the extraction's cost. The other benches and the clean-clone CI were not run on it.
- The extracted stage costs more than the schematic, not less. The osc bench at tt, run on main's schematic stage and on the trial's extracted stage at the same time with nothing else on the machine (four ngspice processes on 8 cores), took 489.6 and 438.1 CPU-seconds at -40 and 105 °C on the schematic against 551.0 and 529.5 on the extracted stage, 13 to 21% more (`signoff sim` of the osc bench, build/quiet/osc-tt-schematic in the main checkout and build/quiet/osc-tt-extracted in the trial's work tree). The first trial's 424.5 against 616.9 s set a quiet run against a CI run with eight processes. The same schematic runs read 650 and 752 s in the CI run on commit 0bee5c5, so a bench's CPU seconds rise by about half when the CI fills every core, and the CI budget has to be met with that load.
- The stage bench counted its first rising crossing from t=0. The deck's symmetric operating point leaves stage 0 within a picovolt of zero, and the sign of that residue alone decided whether the kick's edge counted, so two netlists of the same circuit read f_pvt0 3e-4 apart and the span 1e-3 apart (build/merge/stage-tt-before and stage-tt-after in the merge work tree). The measures now start after the kick ends (td=650p), which moves the tt centre from 690.39 to 690.72 MHz.
- The bank's terminals carry 18 to 37% of their bit's weight in wiring on this drawing (d0 1.51 fF against 4.1 fF, d3 7.80 fF against 32.3 fF), against the 10% the plan asks. The upper MIM's own met3 plate, which is the d node, alone is 11% of bit 0's weight, so meeting 10% needs the upper MIMs turned over with the ring node on the met3 plate, which moves about 0.3 to 0.46 fF a unit onto the ring node. Small-signal runs of the drawn bank at 740 MHz read its bits at 0.87 to 0.95 of the schematic's weights (build/draw/bankac, tt).
- The first pass of the resize for the drawn wiring (commits 2d97180 and 16d9d7e, lost, not on main) sized the stage on the schematic with 53 fF a ring node: drivers 5.3 times the first stage (pfet 59.36 µm, nfet 29.68 µm), the latch at the same ratios, PVT legs of 0.175 and 0.445 of the driver and a third leg of 0.107 that is in at code 3 only through two series switches, which gives steps of 1.154, 1.147 and 1.147 at tt where two binary legs could not do better than 1.183, 1.138 and 1.163; 4.6 µm bank units, 7.45 µm varactor MIMs on 6.3 kΩ feeds, 6 µm PVT drivers, 20 µm inverted-rail drivers and a ladder four times as stiff. K read 1.749 to 1.754, so the span needed is 1.4255. The span S reached 1.466 at tt, 1.475 and 1.559 at ss (105 and -40 °C), but only 1.415 and 1.346 at ff (-40 and 105 °C), and the osc bench at ss read band_overlap 0.3249 at 105 °C between bands 14 and 15 against 0.333, with the ring drawing 7.4 to 7.8 mA at ss and 9.0 to 9.8 mA at ff (hand runs of the stage deck and `signoff sim` of the osc bench at ss, schematic, build/resize in the ring work tree, whose run folders were not kept, 413 and 375 CPU-seconds). The stage's drawing then measured 81.9 fF a ring node, not 53, LVS clean but failing the latch-up rules in the bank row, where the switches and bias devices up to 42 µm were single gates. Failures met on the way: the resize of commit 0c805fd with the present bank bias spanned only 1.22 at ss and 105 °C, and 3.4, 4.2 and 5.0 µm units gave 1.335, 1.489 and 1.665; narrower switches raised band 0 and band 15 alike; varactors of 6.3 µm left the overlap at 0.04 at ss and -40 °C; bit 3 at full size stepped 1.15 units from band 7 to band 8, so its MIMs are 1% smaller in area; a 1 µm PVT driver read code 2 3.6% low after its 12 ns step; 4 µm rail drivers left bit 3's inverted rail 50 to 85 mV up and band 8 11% fast 30 ns after a band change; and the ladder taps lagged the larger varactors, so overlap alternated between 0.29 and 0.46 with the sweep direction until the ladder was made stiffer. The stage with its new figures is not in the loop yet (pending item ring_stage_in_loop).
- The second pass (commit 3000a43, lost, not on main) took the drawn 62.9 fF a ring node of the first pass's fingered drawing as its estimate, with the band and bias nets from the same extraction. Drivers 6.2 times the first stage with the legs and latch at the same ratios, 5.35 µm bank units, 8.8 µm varactor MIMs on 9.5 µm nfets with 4.5 kΩ feeds, and bank switches and current-limited devices at 0.6 of the width their area would give, because their junctions add to what an open unit keeps. The span reached 1.499 at tt, 1.592 and 1.526 at ss (-40 and 105 °C) and 1.472 at ff and -40 °C, but 1.403 at ff and 105 °C against 1.428, and the osc bench met every row at ff and at both ends of ss (least overlap 0.363 at ss and 105 °C, flatness at most 0.139; hand runs of the stage deck and `signoff sim` of the osc bench, schematic, build/resize2 in the ring work tree, whose run folders were not kept, 2,389 CPU-seconds of osc runs). The ring then draws 10.34 mA at tt, about 18.6 mW of the supply against 1.87 mA on the present stage, so the power row (20 mW at tt) would miss at about 21.6 mW, and the regulator would have to deliver 14.5 mA at ff and -40 °C during the PVT pick. More drive lowers the span (drive 5.5 to 6.2 took it from 1.443 to 1.403 at ff and 105 °C), scaling everything down by 0.8 cut the current 19% for 2% of frequency, and a larger bank share costs about 5% of frequency at ss and 105 °C. Twice-wide switches lowered the span to 1.385 through their junctions, 0.4 times cost on-resistance, and current-limited devices at 0.4 width left the ring 1.24% off 30 ns after a band change. The resize therefore needs VREF's slope in the same step: it cancels most of the drift, so the span needed falls to about 1.383 and ss at 105 °C runs about 7% faster on its higher VREG, which lets the drive, and with it the current and the wiring, come down.
- A trial of VREF's 0.6 mV/K slope (the reference of commit f2ed127) on the second pass (commit d08a90e, lost, not on main) met every osc row at tt, ss and ff at both temperature ends: range 498.75 to 621.02 MHz up to 840.18 to 930.71 MHz, least overlap 0.3447 at ss and 105 °C, flatness at most 0.2599 at ss and -40 °C (`signoff sim` of the osc bench at each corner, schematic, build/trial in the slope work tree, 413 to 897 CPU-seconds a run). cold_hot_ratio read 1.010 and 1.013 at tt, 0.937 and 0.946 at ss and 1.083 and 1.075 at ff, and the hold range 145 K at tt, 100 to 104 K at ss and 30 to 59 K at ff. At a fixed code ff at -40 °C over ss at 105 °C is 1.558 (code 0) to 1.564 (code 3), but the slope overcompensates ss, so its -40 °C end is now the slowest and ff at -40 °C over ss at -40 °C is 1.656 at code 3, which asks for steps of about 1.134 and a span of about 1.40. The ring still draws 8.9 to 11.1 mA at tt and up to 12.5 mA at ff and 105 °C (ireg_ma), and band 8 of code 3 at ss and 105 °C reads 665 MHz against the 634 MHz that centring needs, so the drive can come down before the resize lands.
- The third pass (commit e6da9a3, lost) took the second pass down to about 0.8 of its drive for the power row: drivers 4.9 times the first stage (pfet 54.99 µm, nfet 27.5 µm), the latch at the same ratios, PVT legs of 0.159, 0.42 and 0.109 of the driver, 8.115 µm varactor MIMs on 8.07 µm nfets and 4.91 µm bank units, with VREF's 0.6 mV/K slope. Its own drawing carries 61.9 fF a ring node (outp 47.1 fF, the next stage's inp 14.8 fF), now the schematic's estimate. In hand runs of the stage deck (schematic, ideal VREG at the design's VREF, build/ring3/hand/runs/I62 in the ring work tree) the ring draws 7.91 mA at the tt lock point against 10.34 mA on the second pass, the PVT steps are 1.130 to 1.155 and equal within 0.3% at tt, and the span at the picked code is 1.487 to 1.629 except 1.4253 at ff and 105 °C, 0.08% under 1.04 × 1.1875 times its largest step. The osc bench met every row at tt, ss and ff at both ends (least overlap 0.3482 at ss and 105 °C, flatness at most 0.1255, build/ring3/osc-tt, -ss, -ff, 457 to 1,076 CPU-seconds a run), and four extracted stages read 674.09 / 637.24 / 723.01 MHz at tt / ss / ff, so ring_centre still missed at ss by 0.43% (stage bench, extracted layout, build/ring3/ring_stage).
- Failures of the third pass: varactors shrunk faster than the bank (0.77 against 0.815 of the second pass) dropped the static overlap of bands 14 and 15 at ss and 105 °C from 0.386 to 0.314, and both at 0.82 gave 0.355, because the weaker drive lowers it too, so the varactors stay at 0.85 and the bank at 0.82; every device at 0.77 ran 639 MHz at ss and 105 °C at code 3; the smaller bank put bit 0's lower plate over the varactor MIMs and failed capm.2a, capm.2b and the met3 rules until the script moved the bank to the right of the varactors; and the extracted-to-schematic ratio at ss moved from 1.004 on a first drawing to 0.995 on the committed one, which turned 644.4 MHz into 637.24 MHz (build/ring3/stageD1-ss and ring_stage).
- The fourth pass (commit 8738d41, lost, whose sizes landed in commit 0bee5c5) met ring_centre at ss on the drawing. The PVT legs' switches went to 1.3 times their former ratio to smaller signal devices, which with the steps held equal ran ss at code 3 1.7% faster for the same current, the drivers and the latch grew 2.5% at the same ratios, and the bank units 1.4% in area. The drawing then carries 60.6 fF a ring node (outp 46.2 fF, inp 14.5 fF), now the schematic's estimate. Four extracted stages read 653.25 MHz at ss (code 3, build/ring4/stage-ss-Y in the fourth pass's work tree, 377 CPU-seconds), the ring draws 8.11 mA at the tt lock point (742.0 MHz), and the span at ff and 105 °C is 1.4301 against the 1.4239 its largest step asks for (hand runs of the stage deck, schematic, build/ring4/hand/runs/Y). Failures: bank units 3% larger left band_overlap at 0.3312 at ss and 105 °C (build/ring4/osc-ss105); bank sides of 4.983 µm put everything drawn right of the bank off the 5 nm grid (9,554 items in the kit's DRC deck); a larger driver alone gained 5 to 6 MHz at ss only because the latch became relatively weaker, so the latch keeps its ratios; and more drive alone cut the span, while more bank cost current (8.28 mA).
- The ring_start bench on the fourth pass (the sizes of commit 0bee5c5, `signoff sim` of the bench at tt, ss and ff at -40 and 105 °C, schematic) started the ring in every run: start_failures 0, at most 28.75 ns after the supply step (ss, -40 °C), 16.3 ns from the operating point and 5.2 ns from a held state, 513 to 738 CPU-seconds a run (build/cand/ring-start2 for -40 °C and ring-start3 for 105 °C in the candidate work tree). Two bench failures came first: the bench's header (800 µm of regular pfet) dropped about 70 mV under the resized ring's current, so VREG behind it left the run's window at -40 °C, and releases from a static state stopped on a time step too small at ss and ff at 105 °C. The header is now lvt and six times as wide (17 to 18 mV of drop at 105 °C; the -40 °C runs had the lvt header at a sixth of that width, 52 to 64 mV), and the deck sets rshunt as the loop decks do (build/cand/ring-start). Its 20 mismatch samples at tt were not run.

## Model

Figures here are from the model bench under `signoff sim`, with the model fitted to the schematic at the named corner.

- Pump currents read from the side slopes of charge curves whose held levels were stepped inside one run came out 193 to 252 µA at tt, because the replica node was still slewing after each step. The bench now reads each side on the flat top of ±1.5 ns pulses, each level from its own operating point, and gets 244.9 µA up and 247.4 µA down within 4 µA from 0.25 to 1.55 V at tt.
- The ring staircases failed their operating point with the default options in one tt run. The bench retries with a 1 TΩ shunt on every node, as the osc bench does, and later runs of the bench start with the option set that worked.
- The bench first took 597 CPU-seconds at ff, 300 of them in the control staircases of nine bands. The staircase source sat behind 1 kΩ, so the gates settled with about 1.6 ns and each point needed 4.5 ns. Behind 100 Ω they settle with about 1 ns, 3 ns a point is enough, and the bench takes 240 to 400 s a corner.
- Control points 0.2 V apart read the worst peaking at tt as 1.96 dB and points 0.15 V apart as 1.91 dB, because the local Kvco at 1.26 V comes from the slope between points. The bench keeps the 0.15 V spacing.
- The down current at ss falls to 190 µA at 1.55 V (211 µA at 0.9 V) and to 17 µA at 1.7 V. The model takes the measured curve, so a lock point near the top of the window pumps down more weakly there.
- Bandwidth and peaking miss at ff: 2.81 MHz in band 5 at 0.84 V (local Kvco -54.5 MHz/V) and 2.20 dB in band 11 at 1.26 V (-27.3 MHz/V). Kvco moves about 2.1 times over the targets and lock points at every corner, from the f² scaling across the bank and the slope within a band, while Icp·R stays fixed. In the model no single pump current holds both rows at ff with that filter. With the pump at 11 units and the filter at 12.7 kΩ and 60 pF, which move the zero down, the bench reads 1.34 to 2.70 MHz and at most 1.83 dB over the three corners.
- Bandwidth missed again once the trim capacitor was dropped from the ring: 1.25 to 3.19 MHz over the corners, 3.19 MHz at ff (the clean-clone CI run on commit f713201). Within a band Kvco was bell-shaped, -59 MHz/V at its peak near 0.8 V of control and half that at 1.26 V (hand runs of the model bench's ring deck at tt, schematic, build/work/lead/vbexp), because the ladder's taps at 1/8 and 4/8 of VREG put the two varactor groups' steep regions too close together, while Icp·R stayed within 0.3% over the corners (2.844 V at tt, 2.836 V at ff). Taps at 2/16 and 9/16 spread the two groups about 0.53 V apart, and Kvco then stays within about 1.4 times over 0.54 to 1.26 V. Taps at 2/16 and 10/16, 1/16 and 10/16, and 4/32 and 19/32 gave a wider or similar spread of Kvco in the same hand runs. With the new taps and the old pump and filter the model bench read 1.61 to 2.62 MHz at ss and 1.75 to 2.92 MHz at ff (`signoff sim`, build/work/lead/model_ss.vb and model_ff.vb). Ten pump units (200 µA), R of 12.4 kΩ and C1 of 75 pF read 1.32 to 2.25 MHz at tt (under 2% above the limit) and 1.51 to 2.55 MHz at ff. R at 12.9 kΩ centres the corners: 1.38 to 2.34 MHz and 1.24 dB at tt. These last three are `signoff sim` runs of the model bench, each at one corner, fitted to the schematic (build/signoff/thetaclk.sim.model). With the final filter the clean-clone CI run on commit b357125 read 1.47 to 2.43 MHz and 1.01 dB at ss and 1.57 to 2.66 MHz and 1.41 dB at ff.
- Bandwidth misses at ss, 1.71 V and -40 °C, a case the bandwidth row had not run: 3.355 MHz at target 755 MHz in band 1 of PVT code 3 at 0.84 V (Kvco -94.7 MHz/V), against 2.8, with peaking at 1.99 dB (rows bandwidth_ss_cold and peaking_ss_cold, `signoff sim` of the model bench on commit a273642's tree with those rows, build/show/model-sscold). VREF's 0.6 mV/K makes -40 °C the slower end at ss, so band 8 of code 3 reads 603.9 MHz there against the pick's 680 MHz aim, and 740 MHz falls in band 2. The same run's curves show a second cause. At the same frequency the varactors tune about 1.4 times as steeply cold as hot (band 2 at ss and -40 °C peaks at -80 MHz/V at 740.0 MHz, band 4 at ss and 105 °C at -56 MHz/V at 735.5 MHz), so the cold case needs a lower loop gain as well as a band nearer mid-bank. Three attempts, none of which is on main. Each used `signoff sim` of the model bench, fitted to the schematic, in a work tree of its own:
  - The code-3 leg at five times its width (0.55 of the driver) put band 8 of code 3 at 670.3 MHz at ss and -40 °C, and that case read 1.518 to 2.733 MHz. At ss and 105 °C the ring moved to band 13 for 640 MHz and bandwidth fell to 1.121 MHz, under the 1.3 MHz floor, so a met row missed. The leg's idle devices also slowed codes 0 and 2 by 8.6% (374.2 and 484.5 MHz against 409.4 and 530.4 at ss and -40 °C) (branch wip-code3, build/c3-*).
  - A PTAT share in the pump's bias alone, from copies of the reference core's mostly PTAT branch, whose resistor is the filter's poly: with five copies (Icp·R 0.92 times its flat value at -40 °C and 1.09 times at 105 °C) the case read 1.777 to 3.131 MHz, and with six (0.90 and 1.11) 1.713 to 3.072 MHz, while ff at -40 °C fell to 1.341 to 2.358 MHz (branch wip-icptc, build/icp-model-* and icp2-model-*). ff at -40 °C takes the same cut, so no share that keeps its 1.3 MHz floor brings the case under 2.8 MHz.
  - Both together, the code-3 leg at three times its width (0.33 of the driver) and the six copies, with the ring's wire estimates taken from the redrawn stage (62.2 fF a ring node against 60.6). The clean-clone CI run on commit a9d16d6 (branch issue24; exit 0 in 1 h 47 min 14 s, 500.4 CPU-minutes on 8 cores, faults 4 of 4) met every row it judged but the three flow rows, which stay pending: bandwidth_ss_cold 1.503 to 2.681 MHz and 1.13 dB, bandwidth 1.366 to 2.397 MHz over tt, ss and ff, peaking at most 1.38 dB, least overlap 0.351, pushing at most 0.0208 and 0.0423, power 19.45 mW at tt, and "SIGNOFF PASS ring_stage" on the redrawn stage. The idle leg slowed codes 0 and 2 by about 4.5% and left the PVT steps at 1.21, 1.09 and 1.27 at tt on the drawn stage, and the hold range at ss and 105 °C fell from 55.4 to 25.1 K. It also moved the stretch row quadrature from 15.37 to 17.07 ps rms over its 20 samples at tt, 11% worse, and a change that worsens a listed miss by over a tenth is left out, so this attempt did not land either.
- The row stays on the pending list with the present circuit's 3.355 MHz. The third attempt shows that the two causes together can be met. Left to try, and not tried here: a code-3 leg whose idle devices load the other codes less and add less to the quadrature spread at tt, for example one switched by a decoded code-3 signal from `pvt_driver`, and a quadrature run that separates the leg's share of the 11% from the wire estimates' share.

## Jitter

These notes come from the jitter bench on the schematic, at tt unless a note says otherwise.

- The first kick fit solved the period and every kick's delay from one kicked transient. The free ring's period drifts by about 1.3 ps over 200 ns with VREG steady, and the fit turned that drift into equal delays for every kick: the output node's impulse sensitivity read a DC of 0.496 and an rms of 0.689 (build/jitter/tt1). The bench now runs the same deck without kicks and fits the edge-by-edge difference, which reads a DC of 0.014 and an rms of 0.356 with a residual of 32 fs against 185 fs (build/jitter/tt2).
- The kick trains are timed from 740 MHz, and the free ring in the kick deck runs 0.05 to 0.2% off it. A walk of 0.55 cycles a kick put 20 kicks in 10 pairs (build/jitter/tt2), and a golden-ratio walk put them in 8 clusters with gaps of 0.75 rad (build/jitter/tt4, ss1, ff1). The trains now walk 1/24 of a cycle a kick, which covers the cycle evenly for period errors up to about 0.5%.
- With bias and regulator in the held-phase deck, the noise current into a node held high read 10.6 nA/√Hz at 1 kHz, the regulator's flicker through the pfet in triode. The supply path already counts it, so the held-phase deck holds VREG with a source at its settled value.
- The supply gain comes from VREG's recovery after a load step is released. With 2 mA the overshoot reached 1.288 V, outside the VREG window of that time (1.13 to 1.27 V), and the run failed (build/jitter/tt3). The step is now 1 mA and the window is checked up to the release.
- Random jitter reads 5.98 ps at tt, 7.46 at ss and 5.35 at ff, against 18 ps. VREG's noise through the ring's supply gain (1.12 to 1.18 GHz/V) gives 5.0 to 7.1 ps of it and the ring's own devices 1.2 to 1.9 ps (build/jitter/tt4, ss1, ff1), so no stage lever was tried. The detector's, divider's, level shifters' and output buffers' timing noise is not in the estimate yet.
- The check of the method (`make jitter-check`: the free ring with seeded white noise currents on its eight output nodes, sized from the impulse sensitivity function for 100 fs of period jitter) read 179.6 fs over 235 cycles at tt, 1.8 times the estimate (build/jitter-check), and 171.6 fs once the kicks were spaced evenly over the cycle (build/jitter-check2), so the kick spacing is not the cause. The first suspect is the fit: a kick on the output node also moves the varactor gates, and that slow part may be credited to the next kick. A noiseless run of the same deck for the solver's own floor and longer runs are the next checks. If the estimate is low by that factor, the worst random jitter rises to about 8.1 ps.
- That factor was the check's own error. The free ring's period settles by about 1.2 ps over the 240-cycle run (1349.8 to 1348.6 ps at tt) with VREG steady, and the cubic detrend left enough of it to read as 112 fs of period jitter in the same deck with every noise value at zero (build/jitter2/hand/f_quiet). The check now also runs that quiet twin and reads the noise from the edge-by-edge difference. On the old run's data this gives 101.0 fs against 100 fs (build/jitter-check2 with build/jitter2/hand/f_quiet). The fit's slow part was not the cause: isolated output-node kicks settle within four cycles, and refits with a slow term move the sensitivity's rms by 1 to 6% (build/jitter2/hand/k_kicked, k2_kicked).
- Kick phases were counted from one edge before the first kick with the mean period, and the ring's drift along a train labelled the last kicks up to 0.52 rad off. The sensitivity's rms hardly moved, but its DC did, and with it the flicker term: the ring's share at tt fell from 1.60 to 1.27 ps (build/jitter2/tt-before, tt-after). Each kick is now placed in its own cycle of the unkicked run.
- With 12 kicks a train instead of 24, the ring's share at tt reads 1.265 ps against 1.267 ps, and the bench's CPU time at tt fell from 588 to 357 s. Held phases stay at 12, because 6 moved the ring's share by up to 16%. In the first ss run with 12 kicks one kicked edge moved across the window's end and the edge counts differed (build/jitter2/ss-after), so kicked edges are now paired with the nearest edge of a wider window.
- The corrected check read 122.2 fs against 100 fs on a copy of the tree taken for the helper runs (build/jitter2/check-frozen), and `make jitter-check` on commit 64a74c3's tree read 107.5 fs, 1.075 times the estimate, inside its 0.8 to 1.25 (build/jitter-check3, 978 CPU-seconds). The cause of the difference between the two runs was not looked into.

## Logic

These notes come from RTL runs in Icarus around the loop model, with the plan's parameters or the model bench's tt fit as each note says, not from transistors.

- A stopped `fbclk` during band search took 86 µs to report (logic bench, case feedback_stops_during_search, a development run before the fix). The window that the stop cut short still held a few hundred counts and passed as a real count, so only the next, empty window failed. The count window now flags `fbclk` as missing when its sampled count has not moved for 64 `refclk` cycles, and the same case reports in 2.1 µs.
- The spread fit read a 4,000 ppm triangle as -4,019 ppm (unit test of the spread measurement). A triangle half a period on is the same curve turned over, so the least-squares fit can land on either. The depth is now taken from the fitted curve's top and bottom.
- Lock detection kept lock on a loop slipping 0.18% with VCTRL at its rail (the logic bench's slow_slip_loses_lock case run through its harness on the earlier RTL, tt fit, build/work/logic2/old). Every window read 511 or 512, while the running sum of the window errors reached -9 in 12 windows. Lock now also ends when that sum leaves ±1 since lock was declared, and the same case loses lock 1.8 windows after the drift (build/work/logic2/run3).
- A target of 615 MHz (ratio 12.293) ended in `cal_fail` at PVT code 2, band 15, although code 1 reaches it (same earlier-RTL run). Band search now searches the bank once more at the adjacent PVT code towards the target before it declares `cal_fail`, and the retry case locks at code 1.
- The first retry case put its target halfway between two bands of the retry code, so the planted farther-band fault passed it (a copy of the tree with the fault patch, build/work/logic2/fault). The case now takes a band of the retry code as its target.
- With the two new cases the bench took 203 s of CPU (build/work/logic2/run1), over its three-minute budget. The cases that are not about the search now reach their first lock with manual codes, and the bench took 148 s (build/work/logic2/run3).
- Band search kept the nearer of two bands on any margin, so at ss it took band 2 (750.6 MHz at VMID) over band 3 (728.9 MHz) on a 0.5 MHz tie and the loop locked at 1.165 V, near the top of the pump's window, where band 3 locks near 0.68 V (review finding 61). The search now keeps the slower band of the pair across the target unless the faster leads by more than three counts (1.17 MHz), and the model's pick_band does the same. The new near-tie case locks in band 9 at 0.69 V where band 8 leads by 1.6 counts, and in band 8 at 1.08 V three counts higher (tt fit, build/tie/logic). At tt the search with spread now keeps band 8 of a 0.42 MHz tie with band 7. The pair's miss test must keep the nearer distance, because the slower band's distance in a tie exceeds half the pair's spacing and would have sent the search into a PVT retry.
