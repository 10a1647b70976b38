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

DECK = ROOT / "benches" / "osc_ring.sp"

# STAIRCASE
VOLTS = np.round(np.linspace(0.5, 1.3, 9), 3)
BANDS = 16
PICK_BAND = 8
PICK_VOLTS = 0.9
PICK_TARGET = 680e6
STEP = 27e-12            # 50 steps a cycle at 740 MHz
START = 40e-9            # regulator, ladder, ring and the bank's terminals settle from the operating point
SETTLE = 3.5e-9          # the varactor gates' 25 kohm feeds settle with a time constant of about 1.2 ns
MEASURE = 2.6e-9         # one cycle and an eighth at 430 MHz
POINT = SETTLE + MEASURE
AHEAD = 4 * osc.TERMINAL_TAU  # the unmeasured step ahead of a band, where the bank settles
PVT_POINT = 12e-9        # the regulator recovers from each step of drive within about 0.1% in 7 ns
PICK_MEASURE = 5e-9      # a cycle and an eighth at 225 MHz, as code 0 of the drawn stage runs slow
TEMPERATURE_ENDS = (-40.0, 105.0)
SPREAD_TOP, SPREAD_BOTTOM = 740e6, 736.3e6
SPREAD_CENTRE = 738.15e6 # band search aims here
OPTION_SETS = ["", "rshunt=1e12", "rshunt=1e11 gmin=1e-11"]


def simulate(env, name, text, stop):
    """Run the deck on the staircases in TEXT, retrying with convergence aids.

    When the operating point fails, ngspice goes on from a transient operating point in which
    the bandgap can sit in its degenerate state. So a 1 ns run tries the operating point first,
    and on failure the deck gets shunt conductances on every node, which the ring does not notice.
    """
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.inc").write_text(text)
    failures = []
    for options in OPTION_SETS:
        decks = []
        for length in (1e-9, stop):
            deck = ngspice.deck_from_file(DECK, env, step=STEP, stop=length)
            if options:
                head, control = deck.split("\n.control\n", 1)
                deck = f"{head}\n.options {options}\n.control\n{control}"
            decks.append(deck)
        try:
            ngspice.run(decks[0], folder, f"{name}_start")
        except ngspice.OperatingPointError:
            failures.append(f"operating point failed with options '{options}'")
            continue

        data = folder / "osc.txt"
        data.unlink(missing_ok=True)
        try:
            ngspice.run(decks[1], folder, name)
        except ngspice.OperatingPointError:
            failures.append(f"operating point failed with options '{options}'")
            continue
        time, columns = ngspice.read_wrdata(data, 7)
        if time[-1] < stop * (1 - 1e-6):
            raise ngspice.SimulationError(f"{data} stops at {time[-1]:g} s")
        try:
            supply = check_supply(time, columns[5], env["temp"])
        except ngspice.SimulationError as error:
            failures.append(f"{error} with options '{options}'")
            continue
        for failure in failures:
            print(f"osc: {name}: {failure}, repeated", file=sys.stderr)
        return time, columns, supply
    raise ngspice.SimulationError(f"{name}: " + "; ".join(failures))


def check_supply(time, vreg, temp):
    """Mean VREG after start-up. A regulator that settled elsewhere voids the run."""
    return ngspice.settled_vreg(time, vreg, START, temp)


def pick_stage(env):
    """Frequency of the four PVT codes at band 8 and 0.9 V, and the code band search picks."""
    pvt_steps = [(0.0, 0)] + [(START + code * PVT_POINT, code) for code in range(1, 4)]
    stop = START + 4 * PVT_POINT
    text = osc.staircase_sources(env["vdd"], [(0.0, PICK_BAND)], pvt_steps, [(0.0, PICK_VOLTS)])
    time, columns, _ = simulate(env, "pick", text, stop)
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
        time += AHEAD
        for level in volts:
            vctrl_steps.append((time, level))
            steps.append((band, time, vctrl_steps[-2][1], level))
            time += POINT
            windows.append((time - MEASURE, time))
    text = osc.staircase_sources(env["vdd"], band_steps, [(0.0, code)], vctrl_steps)
    time_axis, columns, supply = simulate(env, "sweep", text, time)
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


def other_end(temperature):
    """The end of the temperature range away from TEMPERATURE."""
    low, high = TEMPERATURE_ENDS
    return high if temperature < (low + high) / 2 else low


def other_end_stage(env, code, band):
    """Band 8 at 0.9 V and the whole curve of BAND, both at CODE, at the other temperature end.

    The calibration made at this run's temperature is kept, as it is on chip while the die
    warms or cools. The deck is the sweep's own with the other end's temperature after the header.
    """
    header = env["dir"] / "other_end_header.spice"
    header.write_text(f".include {env['header']}\n.temp {other_end(env['temp']):g}\n")
    other = dict(env, header=str(header), temp=other_end(env["temp"]))

    band_steps = [(0.0, PICK_BAND)]
    vctrl_steps = [(0.0, PICK_VOLTS)]
    windows = [(START + PVT_POINT - PICK_MEASURE, START + PVT_POINT)]
    time = START + PVT_POINT
    band_steps.append((time, band))
    vctrl_steps.append((time, VOLTS[0] - (VOLTS[1] - VOLTS[0])))
    time += AHEAD
    for level in VOLTS:
        vctrl_steps.append((time, level))
        time += POINT
        windows.append((time - MEASURE, time))
    text = osc.staircase_sources(env["vdd"], band_steps, [(0.0, code)], vctrl_steps)
    axis, columns, _ = simulate(other, "other_end", text, time)
    frequencies = osc.window_frequencies(axis, columns[:4], windows)
    return frequencies[0], frequencies[1:]


def temperature_figures(env, code, table, pick_frequency):
    """Frequency ratio between the temperature ends at the picked code, and the hold range.

    The hold range is how far the temperature can move from this run's end before the lock
    point of the spread's top or bottom leaves the swept control range, in the band that band
    search picks here for the spread's centre.
    """
    column = int(np.argmin(np.abs(VOLTS - PICK_VOLTS)))
    band = int(np.argmin(np.abs(table[:, column] - SPREAD_CENTRE)))
    far_pick, far_curve = other_end_stage(env, code, band)
    here = env["temp"]
    cold, hot = (pick_frequency, far_pick) if here < other_end(here) else (far_pick, pick_frequency)
    span = abs(other_end(here) - here)
    held = osc.hold_range(VOLTS, table[band], far_curve, span, [SPREAD_BOTTOM, SPREAD_TOP])
    lock = osc.lock_voltage(VOLTS, table[band], SPREAD_CENTRE)
    return band, lock, cold / hot, held


def main():
    env = ngspice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)

    frequencies, code = pick_stage(env)
    for index, value in enumerate(frequencies):
        print(f"osc: PVT code {index} at band {PICK_BAND}, {PICK_VOLTS} V: {value / 1e6:.1f} MHz", file=sys.stderr)
    table, current, supply, gate_cap = sweep_stage(env, code)
    print(f"osc: VREG {supply:.4f} V during the sweep", file=sys.stderr)
    lock_band, lock, end_ratio, held = temperature_figures(env, code, table, frequencies[code])
    print(f"osc: band {lock_band} locks the spread centre at "
          + ("no voltage in range" if lock is None else f"{lock:.3f} V")
          + f", held over {held:.1f} K towards {other_end(env['temp']):g} C", file=sys.stderr)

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
    for index, value in enumerate(frequencies):
        print(f"f_pvt{index}_mhz = {value / 1e6:.2f}")
    print(f"cold_hot_ratio = {end_ratio:.4f}")
    print(f"lock_band = {lock_band}")
    print(f"hold_range_k = {held:.1f}")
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
