#!/usr/bin/env python3
"""Detector, pump and filter: pump current, charge curve, pulse charge and the reference spurs."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thetaclk import charge  # noqa: E402
from thetaclk import ngspice  # noqa: E402
from thetaclk import osc  # noqa: E402
from thetaclk import spur  # noqa: E402
from thetaclk.edges import crossings  # noqa: E402

FILTER_DECK = ROOT / "benches/pfdcp_filter.sp"
RING_DECK = ROOT / "benches/pfdcp_ring.sp"

# SETTINGS
REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
LEAD = charge.LEAD               # first reference edge

HELD_LEVEL = 0.9
HELD_PULSE = 4e-9
HELD_READ = (2.5e-9, 1.2e-9)     # flat top: start after the leading edge, length

SIDE_LEVELS = (0.5, 1.3)
SIDE_PHASES = np.array([20e-12, -20e-12, 60e-12, -60e-12, 0.2e-9, -0.2e-9, 0.4e-9, -0.4e-9, 1.5e-9, -1.5e-9])

PULSE_LEVELS = [0.5, 0.9, 1.3]
PULSES = [0.0, 0.3e-9, -0.3e-9, 1.5e-9, -1.5e-9]    # fb delay each cycle, + is an up pulse

SPUR_CYCLES = 8
SPUR_HELD = 4                    # last cycles analysed, steady from the fourth
FRACTIONAL_RATIOS = (14.8, 14.763)   # nominal and spread centre
FRACTIONAL_LEAD = 3              # cycles ahead of the analysed ones
FRACTIONAL_CYCLES = 16
MODULATOR_SKIP = 64              # cycles from the modulator's reset
MODULATOR_SPAN = 2048            # cycles searched for a representative stretch

PVT_TARGET = 680e6
SPREAD_CENTRE = 738.15e6
PICK_BAND = 8
PICK_VOLTS = 0.9
FIT_VOLTS = [0.5, 0.7, 0.9, 1.1, 1.3]
RING_START = osc.SETTLED         # regulator, ladder, ring and the bank's terminals settle from the operating point
PVT_POINT = 12e-9                # the regulator recovers from each step of drive
PVT_MEASURE = 4e-9               # a cycle and a half at 370 MHz
BAND_REACH = 1                   # bands run either side of the expected one
FIT_SETTLE = 4.5e-9              # four time constants of a varactor gate behind its feed
RING_MEASURE = 3e-9              # two cycles of the four differential outputs
RAMP = 200e-12
OPTION_SETS = ["", "rshunt=1e12", "rshunt=1e11 gmin=1e-11"]


def log(text):
    print(text, file=sys.stderr)


# RUNS
def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def run_deck(env, deck, name, stimulus, data, columns, options="", **params):
    """Run a deck file in its own folder with STIMULUS as its stimulus.inc."""
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.inc").write_text(stimulus)
    (folder / data).unlink(missing_ok=True)
    text = ngspice.deck_from_file(deck, env, **params)
    if options:
        text = text.replace("\n.control\n", f"\n.options {options}\n.control\n", 1)
    before = cpu_seconds()
    ngspice.run(text, folder, name)
    log(f"pfdcp: {name} took {cpu_seconds() - before:.1f} s of CPU")
    time, values = ngspice.read_wrdata(folder / data, columns)
    if time[-1] < params["stop"] * (1 - 1e-6):
        raise ngspice.SimulationError(f"{name} stopped at {time[-1]:g} s")
    return time, values


def clocks(shifts, vdd):
    edges = LEAD + np.arange(len(shifts)) * PERIOD
    return (f"vref refsource 0 {charge.clock_pwl(edges, vdd)}\n"
            f"vfb fbsource 0 {charge.clock_pwl(edges + np.asarray(shifts), vdd)}\n")


def pin_edges(time, trace, vdd, count):
    return charge.pin_edges(crossings(time, trace, vdd / 2), LEAD + np.arange(count) * PERIOD,
                            spread=PERIOD / 4)


# OSCILLATOR GAIN
def held_pwl(name, node, points):
    """Source that holds each (start, level) until the next start."""
    pairs = [f"0 {points[0][1]:.6g}"]
    for (start, level), (_, previous) in zip(points[1:], points[:-1]):
        pairs.append(f"{start:.6g} {previous:.6g} {start + RAMP:.6g} {level:.6g}")
    return f"{name} {node} 0 pwl({' '.join(pairs)})"


def ring_stimulus(vdd, steps):
    """Control and code sources for STEPS of (start, band, pvt, vctrl)."""
    lines = [held_pwl("vctl", "ctlsource", [(start, vctrl) for start, _, _, vctrl in steps])]
    for bit in range(4):
        lines.append(held_pwl(f"vband{bit}", f"band{bit}src",
                              [(start, vdd * ((band >> bit) & 1)) for start, band, _, _ in steps]))
    for bit in range(2):
        levels = [(start, vdd * ((pvt >> bit) & 1)) for start, _, pvt, _ in steps]
        lines.append(held_pwl(f"vpvt{bit}", f"pvt{bit}src", levels))
        lines.append(held_pwl(f"vpvt{bit}b", f"pvt{bit}bsrc", [(start, vdd - level) for start, level in levels]))
    return "\n".join(lines) + "\n"


def ring_frequencies(env, name, steps, windows, stop):
    """Frequency in each window of a ring run. A run on a transient operating point or with
    VREG out of its window is repeated with shunts on every node, which the ring does not notice."""
    failures = []
    for options in OPTION_SETS:
        try:
            time, columns = run_deck(env, RING_DECK, name, ring_stimulus(env["vdd"], steps), "ring.txt", 5,
                                     options=options, stop=stop)
            vreg = ngspice.settled_vreg(time, columns[4], RING_START, env["temp"])
        except ngspice.SimulationError as error:
            failures.append(f"{error} (options '{options}')")
            continue
        for failure in failures:
            log(f"pfdcp: {name}: {failure}, repeated")
        return osc.window_frequencies(time, columns[:4], windows), vreg
    raise ngspice.SimulationError(f"{name}: " + "; ".join(failures))


def band_frequencies(env, pvt, bands):
    switches, windows = osc.band_windows(len(bands), RING_START, RING_MEASURE)
    steps = [(switch, band, pvt, PICK_VOLTS) for switch, band in zip(switches, bands)]
    return ring_frequencies(env, f"pfdcp_band_{bands[0]}_{bands[-1]}", steps, windows, windows[-1][1])[0]


def oscillator_gain(env):
    """Codes as band search picks them, then the lock voltage and Kvco of that band."""
    steps = [(0.0, PICK_BAND, 0, PICK_VOLTS)]
    steps += [(RING_START + code * PVT_POINT, PICK_BAND, code, PICK_VOLTS) for code in range(1, 4)]
    windows = [(RING_START + (code + 1) * PVT_POINT - PVT_MEASURE, RING_START + (code + 1) * PVT_POINT)
               for code in range(4)]
    frequencies, _ = ring_frequencies(env, "pfdcp_pvt", steps, windows, windows[-1][1])
    pvt = osc.pick_pvt(frequencies, PVT_TARGET)
    log("pfdcp: PVT codes at band 8, 0.9 V: " + ", ".join(f"{value / 1e6:.1f}" for value in frequencies)
        + f" MHz, code {pvt}")

    first = osc.expected_bands(frequencies[pvt], SPREAD_CENTRE, BAND_REACH, PICK_BAND)
    band, found = osc.band_search(lambda bands: band_frequencies(env, pvt, bands), first, SPREAD_CENTRE)
    log(f"pfdcp: bands {min(found)} to {max(found)} at 0.9 V: "
        + ", ".join(f"{found[item] / 1e6:.1f}" for item in sorted(found)) + f" MHz, band {band}")

    point = FIT_SETTLE + RING_MEASURE
    steps = [(0.0 if index == 0 else RING_START - FIT_SETTLE + index * point, band, pvt, level)
             for index, level in enumerate(FIT_VOLTS)]
    windows = [(RING_START + index * point, RING_START + index * point + RING_MEASURE)
               for index in range(len(FIT_VOLTS))]
    frequencies, vreg = ring_frequencies(env, "pfdcp_kvco", steps, windows, windows[-1][1])
    level, kvco = spur.lock_gain(FIT_VOLTS, frequencies, SPREAD_CENTRE)
    log("pfdcp: band %d from %.1f to %.1f MHz, lock at %.3f V, Kvco %.1f MHz/V"
        % (band, frequencies[0] / 1e6, frequencies[-1] / 1e6, level, kvco / 1e6))
    return {"pvt": pvt, "band": band, "lock": level, "kvco": kvco, "vreg": vreg}


# PUMP CURRENT
# A dc sweep of the pump converges badly, so the current is read on the flat top of long
# pulses with vctrl held by a source.
def pump_currents(env):
    vdd = env["vdd"]
    stimulus = clocks([HELD_PULSE, -HELD_PULSE], vdd) + f"vhold hold 0 {HELD_LEVEL}\n"
    time, (current, *_) = run_deck(env, charge.DECK, "pfdcp_held", stimulus, "charge.txt", 5,
                                   stop=LEAD + 2 * PERIOD)
    tops = []
    for start in (LEAD + HELD_READ[0], LEAD + PERIOD - HELD_PULSE + HELD_READ[0]):
        inside = (time >= start) & (time <= start + HELD_READ[1])
        if np.count_nonzero(inside) < 3:
            raise ngspice.SimulationError("no samples on a flat top")
        tops.append(float(np.mean(current[inside])))
    up, dn = -tops[0], tops[1]           # the up pulse comes first and drains the held node
    if up <= 0 or dn <= 0:
        raise ngspice.SimulationError(f"pump currents at {HELD_LEVEL} V are {up:g} and {dn:g} A")
    log(f"pfdcp: pump current at {HELD_LEVEL} V: up {up * 1e6:.1f} uA, dn {dn * 1e6:.1f} uA")
    return up, dn


# CHARGE CURVES
def charge_curves(env, lock):
    """The fine curve at the lock voltage, and coarser ones at the ends of the control range."""
    before = cpu_seconds()
    curves = [charge.simulate_curves(env, [lock], name="pfdcp_charge")[float(lock)]]
    sides = charge.simulate_curves(env, SIDE_LEVELS, SIDE_PHASES, name="pfdcp_charge")
    log(f"pfdcp: charge curves took {cpu_seconds() - before:.1f} s of CPU")
    curves += [sides[level] for level in SIDE_LEVELS]
    shapes = []
    for level, (offsets, charges) in zip([lock, *SIDE_LEVELS], curves):
        shapes.append(charge.curve_figures(offsets, charges))
        item = shapes[-1]
        log(f"pfdcp: charge curve at {level:.3f} V: offset {item.offset * 1e12:.1f} ps, "
            f"gain up {-item.gain_up * 1e6:.1f} uA, dn {-item.gain_dn * 1e6:.1f} uA, "
            f"near zero {-item.gain_zero * 1e6:.1f} uA, dead zone {item.dead_zone * 1e12:.1f} ps")
    return curves, shapes


# PULSES AND SPURS
def filter_run(env, name, level, shifts):
    vdd = env["vdd"]
    stop = LEAD + len(shifts) * PERIOD - 1e-9
    time, columns = run_deck(env, FILTER_DECK, name, clocks(shifts, vdd), "filter.txt", 6,
                             level=float(level), stop=stop)
    if abs(columns[0][0] - level) > 1e-3:
        raise ngspice.SimulationError(f"{name} started at {columns[0][0]:.4f} V, not {level:.4f} V")
    return time, columns


def pulse_runs(env, icp_up, icp_dn):
    errors, peaks, skew, reset = [], [], None, None
    for level in PULSE_LEVELS:
        name = f"pfdcp_pulse_{int(round(level * 1000))}mv"
        time, (vctrl, probe, ref, fb, up, dn) = filter_run(env, name, level, PULSES)
        edges = pin_edges(time, ref, env["vdd"], len(PULSES))
        charges = charge.cycle_charges(time, probe, edges)
        for cycle, shift in enumerate(PULSES):
            if shift == 0:
                continue
            current = -icp_up if shift > 0 else icp_dn
            error = spur.charge_error_pct(charges[cycle], charges[0], current, abs(shift))
            errors.append(error)
            log(f"pfdcp: {name}: {shift * 1e9:+.1f} ns pulse, charge {charges[cycle] * 1e15:.1f} fC, "
                f"error {error:+.2f} %")
        after = time >= edges[0]
        peaks += [vctrl[after].min(), vctrl[after].max()]
        if level == 0.9:
            skew = float(pin_edges(time, fb, env["vdd"], len(PULSES))[0] - edges[0])
            widths = [spur.pulse_width(time, trace, env["vdd"] / 2, edges[0] - 1e-9, edges[0] + 2e-9)
                      for trace in (up, dn)]
            reset = float(np.mean(widths))
    # the probe misses the charge left on the pump's own output at the window's end, so a
    # long pulse reads about 1 % low
    return max(abs(error) for error in errors), min(peaks), max(peaks), skew, reset


def integer_spur(env, level, offset, skew, kvco):
    """In integer-N lock the loop holds fb at the offset of zero charge."""
    time, (vctrl, probe, ref, *_) = filter_run(env, "pfdcp_spur", level, [offset - skew] * SPUR_CYCLES)
    start = LEAD + (SPUR_CYCLES - SPUR_HELD) * PERIOD - 2e-9
    worst, order = spur.worst_spur_dbc(time, vctrl, REFERENCE_HZ, kvco, 3, start, SPUR_HELD)
    ripple = spur.harmonics(time, vctrl, REFERENCE_HZ, 1, start, SPUR_HELD)[0]
    residual = spur.window_charges(time, probe, [start], SPUR_HELD * PERIOD)[0] / SPUR_HELD
    log(f"pfdcp: integer spur {worst:.1f} dBc at harmonic {order}, offset {offset * 1e12:.1f} ps, "
        f"residual charge {residual * 1e15:.2f} fC a cycle")
    return worst, ripple


def fractional_spur(env, ratio, level, curve, skew, kvco):
    """The modulator's feedback edges in lock, on top of the offset that nets their charge out."""
    errors = spur.modulator_errors(ratio, MODULATOR_SPAN, MODULATOR_SKIP) * (PERIOD / ratio)
    first = spur.representative_window(errors, FRACTIONAL_CYCLES, FRACTIONAL_LEAD)
    sequence = errors[first - FRACTIONAL_LEAD:first + FRACTIONAL_CYCLES]
    offset = charge.balanced_offset(*curve, sequence[FRACTIONAL_LEAD:])
    name = f"pfdcp_fractional_{int(round(ratio * 1000))}"
    time, (vctrl, probe, ref, *_) = filter_run(env, name, level, offset + sequence - skew)
    edges = pin_edges(time, ref, env["vdd"], sequence.size)
    charges = charge.cycle_charges(time, probe, edges)
    start = LEAD + FRACTIONAL_LEAD * PERIOD - 2e-9
    amplitudes = spur.periodic_ripple(time, vctrl, REFERENCE_HZ, 3, start, FRACTIONAL_CYCLES, edges, charges)
    worst, order = spur.worst_of(amplitudes, kvco, REFERENCE_HZ)
    log(f"pfdcp: ratio {ratio}: cycles {first} to {first + FRACTIONAL_CYCLES} of the modulator, "
        f"errors {sequence.min() * 1e12:.0f} to {sequence.max() * 1e12:.0f} ps, offset {offset * 1e12:.1f} ps, "
        f"ripple {', '.join(f'{value * 1e3:.3f}' for value in amplitudes)} mV, spur {worst:.1f} dBc "
        f"at harmonic {order}, VCTRL {vctrl.min():.3f} to {vctrl.max():.3f} V")
    return worst, amplitudes[0], offset


def checked_environment():
    """The bench's clocks swing to SIGNOFF_VDD and its decks' supply to the header's vdd."""
    env = ngspice.environment()
    header = Path(env["header"]).read_text()
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.MULTILINE | re.IGNORECASE)
    if not match or abs(float(match.group(1)) - env["vdd"]) > 1e-6:
        raise ngspice.SimulationError(f"SIGNOFF_VDD {env['vdd']} does not match the header's vdd")
    env["dir"].mkdir(parents=True, exist_ok=True)
    return env


def main():
    env = checked_environment()

    ring = oscillator_gain(env)
    icp_up, icp_dn = pump_currents(env)
    curves, shapes = charge_curves(env, ring["lock"])
    lock_curve, lock_shape = curves[0], shapes[0]
    pulse_error, peak_min, peak_max, skew, reset = pulse_runs(env, icp_up, icp_dn)

    integer, ripple = integer_spur(env, ring["lock"], lock_shape.offset, skew, ring["kvco"])
    fractional = [fractional_spur(env, ratio, ring["lock"], lock_curve, skew, ring["kvco"])
                  for ratio in FRACTIONAL_RATIOS]
    worst_fractional = max(fractional, key=lambda item: item[0])

    figures = {
        "ref_spur_dbc": max(integer, worst_fractional[0]),
        "spur_integer_dbc": integer,
        "spur_fractional_dbc": worst_fractional[0],
        "ripple_50mhz_mv": ripple * 1e3,
        "ripple_fractional_50mhz_mv": worst_fractional[1] * 1e3,
        "static_offset_ps": lock_shape.offset * 1e12,
        "fractional_offset_ps": worst_fractional[2] * 1e12,
        "charge_at_zero_fc": lock_shape.charge_at_zero * 1e15,
        "charge_gain_ua": -lock_shape.gain * 1e6,
        "charge_gain_up_ua": -lock_shape.gain_up * 1e6,
        "charge_gain_dn_ua": -lock_shape.gain_dn * 1e6,
        "charge_gain_zero_ua": -lock_shape.gain_zero * 1e6,
        "charge_mismatch_pct": 100 * lock_shape.mismatch,
        "dead_zone_ps": lock_shape.dead_zone * 1e12,
    }
    for level, shape in zip(SIDE_LEVELS, shapes[1:]):
        tag = f"{int(round(level * 1000))}mv"
        figures[f"static_offset_{tag}_ps"] = shape.offset * 1e12
        figures[f"charge_gain_{tag}_ua"] = -shape.gain * 1e6
        figures[f"dead_zone_{tag}_ps"] = shape.dead_zone * 1e12
    figures.update({
        "kvco_mhz_per_v": ring["kvco"] / 1e6,
        "lock_vctrl_v": ring["lock"],
        "lock_band": ring["band"],
        "pvt_code": ring["pvt"],
        "ring_vreg_v": ring["vreg"],
        "icp_up_ua": icp_up * 1e6,
        "icp_dn_ua": icp_dn * 1e6,
        "icp_mismatch_pct": 100 * abs(icp_dn - icp_up) / ((icp_dn + icp_up) / 2),
        "pulse_charge_error_pct": pulse_error,
        "vctrl_peak_min_v": peak_min,
        "vctrl_peak_max_v": peak_max,
        "pfd_reset_ps": reset * 1e12,
        "pfdcp_cpu_s": cpu_seconds(),
    })
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ngspice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as exc:
        log(f"pfdcp: {exc}")
        sys.exit(1)
