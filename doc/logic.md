# Logic

The logic is SystemVerilog in `rtl/` with `thetaclk_logic` at the top. The register block, the sequencer, band search and lock detection run on `refclk`, which is also the APB clock. The spread profile and the MASH 1-1 run on the divider output `fbclk`, and `p[4:0]` comes straight from the MASH's flops on `fbclk`.

| pin | direction | use |
|---|---|---|
| `refclk` | in | 50 MHz reference, APB `pclk` |
| `rst_n` | in | asynchronous reset, released on `refclk` |
| `fbclk` | in | divider output |
| `psel`, `penable`, `pwrite`, `paddr[7:0]`, `pwdata[31:0]` | in | APB |
| `prdata[31:0]`, `pready`, `pslverr` | out | APB, no wait states |
| `bias_en` | out | `en` of the bias block and the LDO |
| `band[3:0]`, `pvt[1:0]` | out | bank and PVT codes |
| `cp_en` | out | pump enable |
| `cal_force` | out | holds VCTRL at VMID through the replica buffer |
| `p[4:0]` | out | divider ratio |

## Sequence

Writing `enable` starts the bias and the regulator, and the sequencer waits a set number of `refclk` cycles (register STARTUP, 65,536 cycles or 1.31 ms at reset) for VREF to settle within 0.5 mV, which the bias bench measured at up to 1.02 ms (ss, 105 °C). Band search follows with VCTRL forced to VMID and the pump off. At release the ratio is handed to the `fbclk` domain, and only once it is there is the force dropped and the pump enabled. Acquire then counts lock windows, and eight good windows in a row declare lock. In lock, spread starts at the triangle's zero when it is enabled.

| code | state | `bias_en` | `cal_force` | `cp_en` | `p` |
|---|---|---|---|---|---|
| 0 | off | 0 | 0 | 0 | 24, `fbclk` domain held in reset |
| 1 | start | 1 | 1 | 0 | 24 |
| 2 | search | 1 | 1 | 0 | 24 |
| 3 | release | 1 | 1 | 0 | MASH, taking the ratio |
| 4 | acquire | 1 | 0 | 1 | MASH |
| 5 | locked | 1 | 0 | 1 | MASH, with spread when enabled |
| 6 | fail | 1 | 1 | 0 | 24 |

Leaving the normal path:

- After 16 windows in acquire without lock, the sequencer goes back to band search. The fourth acquire that fails ends in fail with `lock_fail`.
- One bad window in lock, or a slip of more than one `fbclk` edge since lock was declared, clears lock, sets the sticky loss-of-lock bit and restarts band search.
- A ratio write in any state after start stops spread, clears the failure flags and restarts band search. A ratio write is also the way out of fail.
- Clearing `enable` goes to off from any state.
- Manual mode skips the search and takes the manual band and PVT codes, which are read when a search would start.

## Band search

During the search the MASH is off and `p` holds the search ratio of 24, so `fbclk` stays at or below 52 MHz (19.2 ns) from the fastest ring the search can meet (1.25 GHz at ff), inside the 17.2 ns that the flow clocks `fbclk` at. A window is 24 × 128 = 3,072 `refclk` cycles (61.44 µs), so the count is 128 times the ring frequency in reference periods and the target count is the ratio rounded to seven fraction bits. One count is 0.061% of 640 MHz. Each code change is followed by 16 cycles (320 ns) of settling before the window opens, over 40 time constants of the bank's switch terminals (about 7.5 ns, ss and -40 °C, schematic hand runs).

1. The PVT codes 0 to 3 are counted at band 8, and the code nearest 1,741 counts (680 MHz) is kept, so that the spread centre sits near the log centre of the picked code's span.
2. The bank is searched bit by bit for the highest code that is still faster than the target, because each bank unit adds capacitance and slows the ring.
3. That code and the next (14 and 15 at the top of the bank) are counted once more, and the one nearer the target is kept. When the target lies between their counts and the faster code is nearer by at most `TIE_COUNTS` (3 counts, 1.17 MHz of ring), the slower code is kept instead.

The tie rule follows from the ring's curve. The faster code locks above VMID and the slower below it, and the pump's window (0.25 to 1.45 V) has its middle below VMID, while the pump loses its headroom at the top at ss. In review finding 61 the ss loop took band 2 (750.6 MHz at VMID) over band 3 (728.9 MHz) on a 0.5 MHz tie and locked at 1.165 V, where band 3 locks near 0.68 V. The search cannot see a lock point, so a margin of about 1 MHz was chosen as the smallest change that settles such ties. The model's `pick_band` (`model/fit.py`, through `thetaclk/osc.py`) applies the same rule in frequency.

The target is the spread centre, the ratio less half of step times steps when spread is enabled, and the ratio itself otherwise. When the nearer code of the pair is further from the target than half the difference between the two, the target lies more than half a band step beyond the end of the bank. A PVT code picked near 700 MHz can leave a target near the ends of the range (640 or 760 MHz) just outside its bank while the next code would reach it. Steps 2 and 3 are therefore run once more at the adjacent PVT code towards the target, the next lower code for a target below the bank and the next higher for one above it, because each PVT leg makes the ring faster. Only when that second bank also misses, or when there is no adjacent code (code 0 below, code 3 above), does the search stop in fail with `cal_fail`, and no lock is attempted. The status then shows the codes of the last bank searched.

A search takes ten windows (0.62 ms), or sixteen (0.98 ms) with the retry.

## Lock detection

The lock detector compares `fbclk` with `refclk` over windows of 512 `refclk` cycles (10.24 µs). A window is good when it holds 511 to 513 `fbclk` cycles, because each locked `fbclk` edge sits within about 1.35 ns of its reference edge. A frequency error above 0.4% gives two counts.

A window check alone passes a slow cycle slip. A loop whose VCTRL sits at a rail with 0.1% of frequency error left loses about half a count a window and reads 511 and 512 in turn. In lock the phase error stays under half a reference period, so the `fbclk` and `refclk` edge counts never differ by more than one. The sequencer therefore keeps a running sum of the window errors (count less 512) from the window that declared lock, and a sum outside ±1 is a loss of lock, handled as a bad window is. Spread does not disturb the sum, because the modulator moves single `fbclk` edges by about ±1.35 ns and the triangle moves the ring, not `fbclk`. The sum is cleared each time lock is declared.

| check in lock | loss of lock when |
|---|---|
| window count | outside 511 to 513 |
| running sum of count less 512 since lock | outside ±1 |
| `fbclk` activity | no count for 64 `refclk` cycles |

`fbclk` is counted in a 13-bit Gray counter on `fbclk`, which is sampled through two flops on `refclk`. A window's count is the difference of two samples, so no handshake is needed for it. When the sampled count has not moved for 64 `refclk` cycles (1.28 µs), `fbclk` is taken as stopped. This is a missing count:

- in search, release or acquire, the sequencer stops in fail with `feedback_fail`;
- in lock it is a bad window, so lock is lost and band search starts, whose handshake then times out into fail with `feedback_fail`;
- a search window of fewer than 256 counts (a ring below 100 MHz) also ends in fail with `feedback_fail`.

## Crossings

The configuration reaches the `fbclk` domain as one 59-bit word (MASH enable, spread run, ratio, spread step and steps). The `refclk` side holds the word still and toggles a request, and the `fbclk` side synchronises the request with two flops, copies the word and returns the toggle as its acknowledge. A transfer that waits 128 `refclk` cycles is a time-out, which ends in fail with `feedback_fail`.

The `fbclk` domain's reset is asserted from a `refclk` flop whenever the loop is off (and by `rst_n`), and released through two flops on `fbclk`. The same flop clears the `refclk` side of the handshake. Neither side needs an `fbclk` edge to clear, so an off in mid-transfer leaves no stale acknowledge, and a stopped `fbclk` leaves `p` at 24.

## Spread

The offset is stepped once per `fbclk` cycle, up for the set number of steps and down again, and subtracted from the ratio with a borrow from the integer part (a depth beyond the ratio floors at zero). At reset the step is 1,552 LSBs of 2^-24 and there are 800 steps each way, a 5,000 ppm triangle of 14.8 over 1,600 cycles (31.25 kHz). Step and steps are taken at each zero, so a register write never breaks a period. The triangle starts at a zero and, once spread is disabled, stops at the next one. It is cleared at once when the MASH is turned off for a search. `model/spread.py` is bit-exact with `rtl/spread.sv`, and `step_code` there gives the step for another depth.

## Registers

Addresses are byte addresses of 32-bit registers. Any other address, including an unaligned one, answers with `pslverr` and changes nothing. Unused bits read as zero.

| address | name | bits | reset | access |
|---|---|---|---|---|
| 0x00 | CONTROL | [0] enable, [1] spread enable, [2] manual mode | 0 | read, write |
| 0x04 | RATIO | [28:24] integer part, [23:0] fraction (LSB 2^-24) | 14.8 (0x0ECCCCCD) | read, write; a write restarts band search |
| 0x08 | SPREAD | [15:0] step, [27:16] steps each way | 1,552 and 800 (0x03200610) | read, write |
| 0x0C | MANUAL | [3:0] band, [9:8] PVT code | band 8, PVT 2 (0x208) | read, write |
| 0x10 | STARTUP | [19:0] start-up wait in `refclk` cycles | 65,536 (0x10000) | read, write |
| 0x14 | STATUS | see below | 0x800 | read; bit 4 is cleared by writing one |

| STATUS bits | field |
|---|---|
| [2:0] | state, as in the sequence table |
| [3] | locked |
| [4] | loss of lock, sticky, cleared by writing one (a new loss in the same cycle wins) |
| [5] | `cal_fail`, no band of the picked PVT code or the adjacent one reaches the target |
| [6] | `lock_fail`, four searches without lock |
| [7] | `feedback_fail`, `fbclk` missing |
| [11:8] | band |
| [13:12] | PVT code |
| [28:16] | last window count |

## Verification

The logic bench (`benches/logic.py`) runs the Icarus reset test and then fourteen cocotb cases, each closing the logic around the loop model (`model/loop.py`) with the parameters in `tests/cases/loop_parameters_tt.json`. The cases are cold start, spread, a ratio write while locked, loss of lock and relock after a drift of the ring that leaves the locked band 3% short of the target, a slow slip, a target that only the adjacent PVT code reaches, a near tie between two bands, a target that no band reaches, `fbclk` stopping while locked and during search, every register and bad addresses, an off in mid-transfer, manual codes, and a lock failure after four searches. Cases that are not about the search (loss of lock, slip, stopped `fbclk`, the off) reach their first lock, or release for the off, with manual codes to save time, and each of them that relocks does so through a search. `make logic-synth` synthesises the logic in Yosys and fails on any latch.

The slip case drifts the ring over 60 µs in 100 steps until the locked band's frequency at VCTRL = 0 V is 0.12% short of the target, so VCTRL rails and the loop slips while every window still reads 511 or 512. It requires lock to end at the first window whose running sum leaves ±1, within eight windows of the end of the drift. The retry case takes as its target the band of the next lower PVT code nearest two band steps below the picked code's slowest band. The no-reach case puts its target two band steps above the fastest band of the next higher code. The near-tie case takes, among the pairs of bands between 640 and 760 MHz, the one whose middle lets a target in whole counts lead the faster band by nearest 1.5 counts. Each count is off by less than one, so the search sees a lead of 0 to 3 counts and must keep the slower band. A ratio write three counts higher then gives the faster band a clear lead of about 7.5 counts, which it must keep.

The figures below come from one `signoff sim` of the logic bench at tt (run folder build/tie/logic), with the RTL in Icarus around the loop model. The model's parameters are the model bench's fit at tt (`make loop-parameters`), so the codes and voltages are the model's estimate of the schematic, not transistor figures.

| case | figure |
|---|---|
| reset test, `fbclk` held at 0 and at 1 | no output bit unknown, and the stopped `fbclk` ends in fail with `feedback_fail` |
| cold start at 14.8 | locked 2.01 ms after enable (1.31 ms of it the start-up wait), PVT code 2, band 7, VCTRL 1.07 V, held edges within 0.86 ns of the reference |
| spread | search at the spread's centre (738.15 MHz) keeps band 8 of a 0.42 MHz tie with band 7, 5,027 ppm deep, 40 ppm rms profile error, lock kept over 17 windows with the running sum within ±1 |
| ratio write while locked | band 8 to band 13, spread off during the search and back on after lock |
| ring slowed by 8.3% (the locked band then 3% short at any VCTRL) | loss of lock flagged 7.3 µs after the drift, relock in band 4 |
| slow slip, ring slowed by 5.5% (VCTRL 14 mV at the end of the drift) | ring 0.157% slow from the end of the drift to the loss, every lock window 511 to 513, loss of lock 1.8 windows after the drift, band search restarted |
| ratio 12.123 (606 MHz), below PVT code 2's slowest band | bank searched at code 2, then at code 1, locked at code 1, band 8, held edges within 1.56 ns |
| near tie, ratio 14.414 (720.7 MHz), band 8 ahead by 1.6 counts | locked in band 9 at 0.69 V; three counts higher, band 8 at 1.08 V |
| ratio 21.99 (1,100 MHz), beyond code 3's fastest band | `cal_fail` at code 3, band 0, after the retry, pump never enabled |
| `fbclk` stops | fail reported 4.2 µs later while locked, 2.1 µs later during search |
| off in mid-transfer | the off landed with the transfer two cycles in flight, and the loop relocked |
| manual band far from the target | `lock_fail` after four attempts |
| whole bench | 14 cases, no failed check, 152 s of CPU |

The planted fault (band search keeping the other neighbour, `tests/faults/logic_farther_band.patch`) fails six checks in five cases of the same bench, in a copy of the tree with the patch applied (build/tie/fault-farther). A patch that ignores the tie (`tests/faults/logic_tie_ignored.patch`, not listed as a fault in the configuration) fails the near-tie case alone (build/tie/fault-tie). `make logic-synth` gives 5,019 generic cells with no latch (4,917 before the tie rule), and every flop has an asynchronous reset.
