#!/usr/bin/env python3
"""Oscillator bench: PVT pick, then 9 control points in each of the 16 bands."""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thetaclk import ngspice  # noqa: E402
from thetaclk import osc  # noqa: E402
from thetaclk.spur import serving_gain_ratio  # noqa: E402

# STAIRCASE
VOLTS = np.round(np.linspace(0.5, 1.3, 9), 3)
BANDS = 16
PICK_BAND = 8
PICK_VOLTS = 0.9
PICK_TARGET = 700e6
STEP = 27e-12            # 50 steps a cycle at 740 MHz
START = 25e-9            # regulator, ladder and ring settle from the operating point
SETTLE = 4.5e-9          # varactor gates and ladder taps within about 1% of a step
MEASURE = 2.6e-9         # one cycle and an eighth at 430 MHz
PICK_MEASURE = 6e-9      # the codes away from the pick can run far slower
POINT = SETTLE + MEASURE
PVT_POINT = 18e-9        # the regulator recovers from each step of drive
RAMP = 200e-12
OPTION_SETS = ["", "rshunt=1e12", "rshunt=1e11 gmin=1e-11"]


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def pwl(name, node, points):
    """Piecewise-linear source that holds each (start, level) until the next start."""
    pairs = [f"0 {points[0][1]:.4g}"]
    for (start, level), (_, previous) in zip(points[1:], points[:-1]):
        pairs.append(f"{start:.6g} {previous:.4g} {start + RAMP:.6g} {level:.4g}")
    return f"{name} {node} 0 pwl({' '.join(pairs)})"


def code_drivers(vdd, band_steps, pvt_steps):
    """Band and PVT codes from the logic through standard-cell-like drivers."""
    lines = []
    for index in range(4):
        levels = [(start, vdd * bits(code, 4)[index]) for start, code in band_steps]
        lines.append(pwl(f"vband{index}", f"band{index}_src", levels))
        lines.append(f"xband{index} band{index}_src band{index} vdd 0 logic_driver")
    for index in range(2):
        levels = [(start, vdd * bits(code, 2)[index]) for start, code in pvt_steps]
        lines.append(pwl(f"vpvt{index}", f"pvt{index}_src", levels))
        lines.append(f"xpvt{index} pvt{index}_src pvt{index} vdd 0 logic_driver")
        levels = [(start, vdd - level) for start, level in levels]
        lines.append(pwl(f"vpvt{index}b", f"pvt{index}b_src", levels))
        lines.append(f"xpvt{index}b pvt{index}b_src pvt{index}b vdd 0 logic_driver")
    return "\n".join(lines)


def deck(env, title, band_steps, pvt_steps, vctrl_steps, stop, data, options=""):
    vdd = env["vdd"]
    head = ngspice.deck_head(env, title, ROOT / "analog/ring.spice", ROOT / "benches/drivers.spice")
    return head + f"""
* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
xbias vdd 0 vdd vbg vref vmid ibias_cp ibias_ldo bias
xldo vdd 0 vdd vref ibias_ldo vreg_out ldo
* zero-volt probe, reads the ring current alone
vprobe vreg_out vreg 0
xladder vreg_out 0 vb1 vb2 vb_ladder
* pump input that takes the bias current
xpump_in ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CONTROL AND CODES
{pwl("vvctrl", "vctrl_src", vctrl_steps)}
rvctrl vctrl_src vctrl 1k
{code_drivers(vdd, band_steps, pvt_steps)}

* RING AND ITS LOADS
xring vctrl vb1 vb2 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b p0 n0 p1 n1 p2 n2 p3 n3 vreg 0 ring
xls0 p0 n0 c0 vdd vreg_out 0 lvlshift
xls1 p1 n1 c1 vdd vreg_out 0 lvlshift
xls2 p2 n2 c2 vdd vreg_out 0 lvlshift
xls3 p3 n3 c3 vdd vreg_out 0 lvlshift
xbuf_i c0 clk_i vdd 0 outbuf
xbuf_q c2 clk_q vdd 0 outbuf
* serializer load
cload_i clk_i 0 150f
cload_q clk_q 0 150f
* divider input
xdiv c0 div vdd 0 divider_input

.subckt divider_input in out vdd vss
* first 2/3 cell's clock input and its own load
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* the ring sits at its metastable point after the operating point, so kick it
ikick_p 0 p0 pwl(0 0 0.1n 100u 0.6n 100u 0.7n 0)
ikick_n n0 0 pwl(0 0 0.1n 100u 0.6n 100u 0.7n 0)

.options method=trap {options}
.control
set num_threads=1
tran {STEP:.4g} {stop:.6g}
let d0 = v(p0) - v(n0)
let d1 = v(p1) - v(n1)
let d2 = v(p2) - v(n2)
let d3 = v(p3) - v(n3)
wrdata {data} d0 d1 d2 d3 i(vprobe) v(vreg) i(vvctrl)
.endc
.end
"""


def simulate(env, name, build):
    """Run the deck that BUILD(options) writes, retrying with convergence aids.

    When the operating point fails, ngspice goes on from a transient operating point in which
    the bandgap can sit in its degenerate state. So a 1 ns run tries the operating point first,
    and on failure the deck gets shunt conductances on every node, which the ring does not notice.
    """
    failures = []
    for options in OPTION_SETS:
        text = build(options)
        head = text.split(".control", 1)[0]
        try:
            ngspice.run(head + f".control\nset num_threads=1\ntran {STEP:.4g} 1n\n.endc\n.end\n", env["dir"], f"{name}_start")
        except ngspice.OperatingPointError:
            failures.append(f"operating point failed with options '{options}'")
            continue

        data = env["dir"] / f"{name}.txt"
        data.unlink(missing_ok=True)
        try:
            ngspice.run(text, env["dir"], name)
        except ngspice.OperatingPointError:
            failures.append(f"operating point failed with options '{options}'")
            continue
        time, columns = ngspice.read_wrdata(data, 7)
        try:
            supply = check_supply(time, columns[5])
        except ngspice.SimulationError as error:
            failures.append(f"{error} with options '{options}'")
            continue
        for failure in failures:
            print(f"osc: {name}: {failure}, repeated", file=sys.stderr)
        return time, columns, supply
    raise ngspice.SimulationError(f"{name}: " + "; ".join(failures))


def check_supply(time, vreg):
    """Mean VREG after start-up. A regulator that settled elsewhere voids the run."""
    return ngspice.settled_vreg(time, vreg, START)


def pick_stage(env):
    """Frequency of the four PVT codes at band 8 and 0.9 V, and the code band search picks."""
    pvt_steps = [(0.0, 0)] + [(START + code * PVT_POINT, code) for code in range(1, 4)]
    stop = START + 4 * PVT_POINT
    time, columns, _ = simulate(env, "osc_pick", lambda options: deck(
        env, "osc PVT pick", [(0.0, PICK_BAND)], pvt_steps, [(0.0, PICK_VOLTS)], stop, "osc_pick.txt", options))
    windows = [(START + (code + 1) * PVT_POINT - PICK_MEASURE, START + (code + 1) * PVT_POINT) for code in range(4)]
    frequencies = osc.window_frequencies(time, columns[:4], windows)
    return frequencies, osc.pick_pvt(frequencies, PICK_TARGET)


def sweep_stage(env, code):
    """Serpentine staircase over the bands, with one unmeasured step of 0.1 V ahead of each band.

    Every measured point then follows a step of the same size, so the residual settling of the
    gates is the same small lag everywhere and does not bend the gain of a band's first segment.
    """
    band_steps, vctrl_steps, windows, steps = [], [], [], []
    time = START
    for band in range(BANDS):
        volts = VOLTS if band % 2 == 0 else VOLTS[::-1]
        ahead = volts[0] - (volts[1] - volts[0])
        band_steps.append((0.0 if band == 0 else time, band))
        vctrl_steps.append((0.0 if band == 0 else time, ahead))
        time += POINT
        for level in volts:
            vctrl_steps.append((time, level))
            steps.append((band, time, vctrl_steps[-2][1], level))
            time += POINT
            windows.append((time - MEASURE, time))
    time_axis, columns, supply = simulate(env, "osc_sweep", lambda options: deck(
        env, "osc band sweep", band_steps, [(0.0, code)], vctrl_steps, time, "osc_sweep.txt", options))
    frequencies = osc.window_frequencies(time_axis, columns[:4], windows)
    current = columns[4]

    # odd bands were swept downwards
    table = osc.band_table(frequencies, BANDS, len(VOLTS))
    table[1::2] = table[1::2, ::-1]

    # band 8 is swept upwards, so its points follow VOLTS
    start, stop = windows[PICK_BAND * len(VOLTS) + int(np.argmin(np.abs(VOLTS - PICK_VOLTS)))]
    inside = (time_axis >= start) & (time_axis <= stop)
    if not np.any(inside):
        raise ngspice.SimulationError("no samples in the current window")

    # gate network: charge that vctrl delivers on each step inside band 8, while the ring runs
    capacitance = [osc.step_capacitance(time_axis, columns[6], begin, begin + POINT, after - before)
                   for band, begin, before, after in steps
                   if band == PICK_BAND and min(before, after) >= VOLTS[0] - 1e-6]
    return table, float(np.mean(current[inside])), supply, max(capacitance)


def main():
    env = ngspice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)

    frequencies, code = pick_stage(env)
    for index, value in enumerate(frequencies):
        print(f"osc: PVT code {index} at band {PICK_BAND}, {PICK_VOLTS} V: {value / 1e6:.1f} MHz", file=sys.stderr)
    table, current, supply, gate_cap = sweep_stage(env, code)
    print(f"osc: VREG {supply:.4f} V during the sweep", file=sys.stderr)

    low, high = osc.coverage(table)
    overlap = osc.overlaps(table)
    gains = osc.kvco(table, VOLTS)
    flat = osc.flatness(gains)
    for band in range(BANDS):
        print(f"osc: band {band:2d} {table[band, 0] / 1e6:7.1f} to {table[band, -1] / 1e6:7.1f} MHz, "
              f"Kvco {gains[band].mean() / 1e6:6.1f} MHz/V, flatness {flat[band]:.3f}"
              + (f", overlap with next {overlap[band]:.3f}" if band < BANDS - 1 else ""), file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"cover_low_mhz = {low / 1e6:.2f}")
    print(f"cover_high_mhz = {high / 1e6:.2f}")
    print(f"overlap_min = {overlap.min():.4f}")
    print(f"kvco_flatness = {flat.max():.4f}")
    print(f"pvt_code = {code}")
    print(f"kvco_mean_mhz_per_v = {gains[PICK_BAND].mean() / 1e6:.2f}")
    print(f"kvco_ratio = {serving_gain_ratio(table, gains):.4f}")
    print(f"f_band8_mhz = {table[PICK_BAND, int(np.argmin(np.abs(VOLTS - PICK_VOLTS)))] / 1e6:.2f}")
    print(f"ireg_ma = {current * 1e3:.3f}")
    print(f"gate_cap_ff = {gate_cap * 1e15:.1f}")
    print(f"osc_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"osc: {error}", file=sys.stderr)
        sys.exit(1)
