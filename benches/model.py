#!/usr/bin/env python3
"""Block fits at the corner, then the loop model's rows (model) or the whole transistor loop (loop)."""

import json
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.append(str(ROOT / "benches"))

from model import bandwidth, fit, runs  # noqa: E402
from model.loop import BANDS, PVT_CODES  # noqa: E402
from thetaclk import charge, ngspice, osc, spur  # noqa: E402
from thetaclk.edges import crossings  # noqa: E402
from thetaclk.spread import spread_figures  # noqa: E402
import loop as transistor  # noqa: E402
import jitter as jitter_bench  # noqa: E402

# RING STAIRCASES
RING_DECK = ROOT / "benches/model_ring.sp"
STEP = 27e-12              # 50 steps a cycle at 740 MHz
START = osc.SETTLED        # regulator, ladder, ring and the bank's terminals settle from the operating point
PVT_POINT = 18e-9          # the regulator recovers from each step of drive
PVT_MEASURE = 6e-9         # the codes away from the pick can run far slower
BAND_MEASURE = 3.5e-9
CURVE_VOLTS = np.round(np.arange(0.3, 1.5001, 0.15), 3)
CURVE_SETTLE = 3e-9        # three time constants of the gate network behind its feeds
CURVE_MEASURE = 2.2e-9     # a cycle and a third at 600 MHz
RAMP = 200e-12
SOURCE_RESISTANCE = 100    # rvctrl in the ring deck
OPTION_SETS = ["", "rshunt=1e12", "rshunt=1e11 gmin=1e-11"]
GATE_WINDOW = (0.54, 1.26)

# DETECTOR AND PUMP
CHARGE_LEVEL = 0.9
PUMP_LEVELS = [0.1, 0.25, 0.55, CHARGE_LEVEL,
               *np.round(np.arange(1.1, 1.6001, 0.05), 3).tolist(), 1.7]  # every 50 mV over the window's top
PUMP_PHASES = [2.5e-9, -2.5e-9]
# At ss the source side's turn-on spike lasts until about 1 ns after the leading edge, so the
# read starts at 1.4 ns. It ends 0.2 ns before the trailing edge, ahead of the reset overlap.
PUMP_READ = (1.4e-9, 2.3e-9)

# FILTER
FILTER_DECK = ROOT / "benches/model_filter.sp"

# ESTIMATES
# The replica buffer's output stage and the force switch, about 1 kohm each; only the time
# VCTRL takes to reach VMID under force depends on it.
FORCE_RESISTANCE = 2e3

# MODEL RUNS
SPREAD_CENTRE = 738.15e6   # band search aims here
SERVING = (640e6, 760e6)   # targets whose bands get curves
HARNESS = ROOT / "benches/cocotb/harness.py"
COLD_START_TIMEOUT = 900


def log(text):
    print(f"model: {text}", file=sys.stderr)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


# RING
def held_source(name, node, points):
    """PWL source holding each (start, level) until the next start, with RAMP edges."""
    pairs = [f"0 {points[0][1]:.6g}"]
    for (start, level), (_, previous) in zip(points[1:], points[:-1]):
        pairs.append(f"{start:.6g} {previous:.6g} {start + RAMP:.6g} {level:.6g}")
    return f"{name} {node} 0 pwl({' '.join(pairs)})"


def ring_stimulus(vdd, steps, options):
    """Sources for a list of (start, band, pvt, vctrl) steps, codes through logic drivers."""
    lines = [held_source("vvctrl", "vctrl_src", [(start, vctrl) for start, _, _, vctrl in steps])]
    for index in range(4):
        levels = [(start, vdd * bits(band, 4)[index]) for start, band, _, _ in steps]
        lines.append(held_source(f"vband{index}", f"band{index}_src", levels))
        lines.append(f"xband{index} band{index}_src band{index} vdd 0 logic_driver")
    for index in range(2):
        levels = [(start, vdd * bits(pvt, 2)[index]) for start, _, pvt, _ in steps]
        lines.append(held_source(f"vpvt{index}", f"pvt{index}_src", levels))
        lines.append(f"xpvt{index} pvt{index}_src pvt{index} vdd 0 logic_driver")
        lines.append(held_source(f"vpvt{index}b", f"pvt{index}b_src", [(start, vdd - level) for start, level in levels]))
        lines.append(f"xpvt{index}b pvt{index}b_src pvt{index}b vdd 0 logic_driver")
    lines.append(f".options method=trap {options}")
    return "\n".join(lines) + "\n"


def run_ring(env, name, steps, stop):
    """Run the ring deck over STEPS, retrying with convergence aids when the operating point fails.

    A 1 ns run tries the operating point first, because after a failed one ngspice goes on from
    a transient operating point that can hold the bandgap in its degenerate state. Once an option
    set has worked, later runs start with it and skip the trial.
    """
    folder = env["dir"]
    failures = []
    tried = env.get("ring_options")
    for options in ([tried] if tried is not None else []) + [item for item in OPTION_SETS if item != tried]:
        (folder / "stimulus.inc").write_text(ring_stimulus(env["vdd"], steps, options))
        data = folder / "ring.txt"
        try:
            if options != tried:
                ngspice.run(ngspice.deck_from_file(RING_DECK, env, stop=1e-9, step=STEP), folder, f"{name}_start")
            data.unlink(missing_ok=True)
            ngspice.run(ngspice.deck_from_file(RING_DECK, env, stop=float(stop), step=STEP), folder, name)
        except ngspice.OperatingPointError:
            failures.append(f"operating point failed with options '{options}'")
            continue
        kept = folder / f"{name}.txt"
        data.replace(kept)
        time, columns = ngspice.read_wrdata(kept, 9)
        if time[-1] < stop * (1 - 1e-6):
            raise ngspice.SimulationError(f"{name} stopped at {time[-1]:g} s")
        try:
            vreg = ngspice.settled_vreg(time, columns[4], START, env["temp"])
        except ngspice.SimulationError as error:
            failures.append(f"{error} with options '{options}'")
            continue
        for failure in failures:
            log(f"{name}: {failure}, repeated")
        log(f"{name}: VREG {vreg:.4f} V")
        env["ring_options"] = options
        return time, columns
    raise ngspice.SimulationError(f"{name}: " + "; ".join(failures))


def pvt_stage(env):
    steps = [(0.0, fit.PICK_BAND, 0, fit.PICK_VCTRL)]
    steps += [(START + code * PVT_POINT, fit.PICK_BAND, code, fit.PICK_VCTRL) for code in range(1, PVT_CODES)]
    stop = START + PVT_CODES * PVT_POINT
    time, columns = run_ring(env, "model_pvt", steps, stop)
    windows = [(START + (code + 1) * PVT_POINT - PVT_MEASURE, START + (code + 1) * PVT_POINT)
               for code in range(PVT_CODES)]
    return osc.window_frequencies(time, columns[:4], windows)


def staircase_plan(pvt, bands, curve_bands=()):
    """Steps of one ring run over BANDS, each at the pick voltage or, for CURVE_BANDS, over CURVE_VOLTS.

    Each band is led by one unmeasured step while the bank's terminals settle, the first band
    from the operating point. Curves sweep up and down in turn, so every band change comes at
    one end of the range. Returns the (start, band, pvt, vctrl) steps, the measured windows,
    the control steps as (start, before, after), the (band, first window, points, rising) of
    each band and the run's length.
    """
    point = CURVE_SETTLE + CURVE_MEASURE
    steps, windows, moves, plan = [], [], [], []
    time, lead, rising = 0.0, START, True
    for band in bands:
        volts = [fit.PICK_VCTRL]
        if band in curve_bands:
            volts = CURVE_VOLTS if rising else CURVE_VOLTS[::-1]
        ahead = volts[0] - (volts[1] - volts[0]) if len(volts) > 1 else volts[0]
        steps.append((time, band, pvt, ahead))
        time += lead
        lead = osc.SETTLED
        plan.append((band, len(windows), len(volts), rising))
        if len(volts) == 1:
            windows.append((time, time + BAND_MEASURE))
            time += BAND_MEASURE
            continue
        for level in volts:
            moves.append((time, steps[-1][3], level))
            steps.append((time, band, pvt, level))
            time += point
            windows.append((time - CURVE_MEASURE, time))
        rising = not rising
    return steps, windows, moves, plan, time


def ring_staircase(env, name, pvt, bands, curve_bands=(), divider=True):
    """Frequency of each of BANDS at the pick voltage and the control curve of each of CURVE_BANDS,
    from one run, with the gate network (None without curves), VMID and the divider's delay
    (None when DIVIDER is false, since a run of one band's curve holds too few divider edges)."""
    steps, windows, moves, plan, stop = staircase_plan(pvt, bands, curve_bands)
    axis, columns = run_ring(env, name, steps, stop)
    measured = osc.window_frequencies(axis, columns[:4], windows)
    at_pick, curves = {}, {}
    for band, first, points, rising in plan:
        values = measured[first:first + points]
        if points == 1:
            at_pick[band] = float(values[0])
            continue
        values = values if rising else values[::-1]
        curves[band] = (CURVE_VOLTS.copy(), values)
        at_pick[band] = float(values[int(np.argmin(np.abs(CURVE_VOLTS - fit.PICK_VCTRL)))])

    # gate network from the charge and the time-weighted charge of each step inside the window
    capacitances, constants = [], []
    point = CURVE_SETTLE + CURVE_MEASURE
    for begin, before, after in moves:
        if min(before, after) < GATE_WINDOW[0] or max(before, after) > GATE_WINDOW[1]:
            continue
        capacitance, constant = fit.step_network(axis, columns[6], begin, begin + point, after - before, RAMP)
        capacitances.append(capacitance)
        constants.append(constant)
    network = None
    if capacitances:
        capacitance = float(np.mean(capacitances))
        network = (capacitance, float(np.mean(constants)) / capacitance - SOURCE_RESISTANCE)

    settled = axis >= START
    vmid = float(np.mean(columns[5][settled]))
    delay = fit.divider_delay(axis, columns[7], columns[8], env["vdd"] / 2, START) if divider else None
    return at_pick, curves, network, vmid, delay


def band_stage(env, pvt, bands=range(BANDS)):
    """Frequency of each of BANDS at the pick voltage, VMID and the divider's delay."""
    bands = list(bands)
    name = "model_bands" if len(bands) == BANDS else f"model_bands_{bands[0]}_{bands[-1]}"
    at_pick, _, _, vmid, delay = ring_staircase(env, name, pvt, bands)
    return np.array([at_pick[band] for band in bands]), vmid, delay


def curve_stage(env, pvt, bands):
    """Control curves of BANDS, and the gate network's capacitance and resistance."""
    _, curves, network, _, _ = ring_staircase(env, "model_curves", pvt, bands, bands, divider=False)
    if network is None:
        raise ngspice.SimulationError("no control step inside the gate window")
    return curves, *network


# DETECTOR, PUMP AND FILTER
def charge_trace(env, name, level):
    """Probe current, reference, feedback, up and down of one level's charge run."""
    return ngspice.read_wrdata(env["dir"] / f"{name}_{int(round(level * 1000))}mv" / "charge.txt", 5)


def pump_stage(env):
    """Charge curve and reset delay at CHARGE_LEVEL, and pump currents at every level from +-2.5 ns pulses.

    The charge curve's pulses are 1.5 ns at most, too short to read past the turn-on, so
    CHARGE_LEVEL gets a pulse run of its own like every other level.
    """
    half = env["vdd"] / 2
    curves = charge.simulate_curves(env, levels=[CHARGE_LEVEL], name="model_charge")
    offsets, charges = curves[CHARGE_LEVEL]

    # the aligned cycle that leads the run
    time, (_, reference, _, up_pulse, down_pulse) = charge_trace(env, "model_charge", CHARGE_LEVEL)
    first = crossings(time, reference, half)[0]
    widths = [spur.pulse_width(time, trace, half, first - 1e-9, first + 2e-9) for trace in (up_pulse, down_pulse)]

    levels = sorted(PUMP_LEVELS)
    charge.simulate_curves(env, levels=levels, phases=PUMP_PHASES, name="model_pump")
    up, down = [], []
    for level in levels:
        time, (current, reference, feedback, _, _) = charge_trace(env, "model_pump", level)
        reference_edges = crossings(time, reference, half)
        found = crossings(time, feedback, half)
        feedback_edges = found[np.argmin(np.abs(found[None, :] - reference_edges[:, None]), axis=1)]
        currents = fit.flat_top_currents(time, current, reference_edges, feedback_edges, PUMP_PHASES[0], PUMP_READ)
        up.append(currents[0])
        down.append(currents[1])
    return dict(levels=levels, up=up, down=down), dict(
        reset_delay=float(np.mean(widths)), vctrl=CHARGE_LEVEL, phase=offsets, charge=charges,
        figures=charge.curve_figures(offsets, charges))


def filter_stage(env):
    ngspice.run(ngspice.deck_from_file(FILTER_DECK, env), env["dir"], "model_filter")
    frequency, (real, imaginary) = ngspice.read_wrdata(env["dir"] / "filter.txt", 2)
    return fit.filter_values(frequency, real + 1j * imaginary)


# COLD START
def cold_start(env, parameters_path, spread=False):
    """The logic bench's cold-start case around the model with this corner's parameters, or with
    SPREAD its spread case, whose band search aims at the spread's centre."""
    name = "spread_search" if spread else "cold_start"
    folder = env["dir"] / name
    command = [sys.executable, str(HARNESS), str(parameters_path), str(folder)] + (["spread"] if spread else [])
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=COLD_START_TIMEOUT)
    (env["dir"] / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ngspice.SimulationError(f"the cold-start harness exited with {result.returncode}, see {name}.log")
    try:
        record = json.loads(result.stdout[result.stdout.index("{"):])
    except ValueError as exc:
        raise ngspice.SimulationError(f"the cold-start harness printed no record, see {name}.log") from exc
    if record.get("locked") not in (0, 1):
        raise ngspice.SimulationError(f"the cold-start record has no lock verdict: {record}")
    return record


def fit_corner(env, curve_reach=None):
    """Block fits at the corner of ENV; the loop parameters, saved beside the runs, and their figures.

    With a CURVE_REACH the control curves are measured only for the band nearest the spread
    centre and that many neighbours either side. The transistor loop needs the one band, since
    it fits its own band inside the loop, and band search reads the bands at 0.9 V alone.
    """
    filter_fit = filter_stage(env)
    log(f"filter: R {filter_fit['resistance'] / 1e3:.2f} kohm, C1 {filter_fit['c1'] * 1e12:.2f} pF, "
        f"C2 {filter_fit['c2'] * 1e12:.3f} pF")
    pump, detector = pump_stage(env)
    for level, up, down in zip(pump["levels"], pump["up"], pump["down"]):
        log(f"pump at {level:.2f} V: up {up * 1e6:.1f} uA, down {down * 1e6:.1f} uA")
    figures = detector["figures"]
    log(f"detector: reset {detector['reset_delay'] * 1e12:.0f} ps, offset {figures.offset * 1e12:.1f} ps, "
        f"dead zone {figures.dead_zone * 1e12:.1f} ps")

    pvt_frequencies = pvt_stage(env)
    pvt = fit.pick_pvt(pvt_frequencies)
    for code, value in enumerate(pvt_frequencies):
        log(f"PVT code {code} at band {fit.PICK_BAND}, {fit.PICK_VCTRL} V: {value / 1e6:.1f} MHz")

    # One run takes every band at 0.9 V and the curves of the bands expected to need one. A
    # band that turns out to need a curve and has none gets its own run.
    if curve_reach is None:
        planned = osc.expected_span(pvt_frequencies[pvt], *SERVING)
    else:
        around = osc.expected_span(pvt_frequencies[pvt], SPREAD_CENTRE, SPREAD_CENTRE)
        planned = list(range(max(around[0] - curve_reach, 0), min(around[-1] + curve_reach, BANDS - 1) + 1))
    at_pick, curves, network, vmid, delay = ring_staircase(env, "model_bank", pvt, range(BANDS), planned)
    band_frequencies = np.array([at_pick[band] for band in range(BANDS)])
    if curve_reach is None:
        wanted = fit.serving_bands(band_frequencies, *SERVING)
    else:
        centre = fit.pick_band(band_frequencies, SPREAD_CENTRE)
        wanted = [band for band in range(centre - curve_reach, centre + curve_reach + 1) if 0 <= band < BANDS]
    missing = [band for band in wanted if band not in curves]
    if missing:
        log(f"the bank run planned no curve for band{'s' if len(missing) > 1 else ''} "
            f"{', '.join(map(str, missing))}, so {'they run on their' if len(missing) > 1 else 'it runs on its'} own")
        _, more, more_network, _, _ = ring_staircase(env, "model_curves", pvt, missing, missing, divider=False)
        curves.update(more)
        network = network or more_network
    if network is None:
        raise ngspice.SimulationError("no control step inside the gate window")
    gate_capacitance, gate_resistance = network
    for band, value in enumerate(band_frequencies):
        log(f"band {band:2d} at {fit.PICK_VCTRL} V: {value / 1e6:.1f} MHz" + (", curve" if band in curves else ""))
    log(f"gate network: {gate_capacitance * 1e15:.0f} fF behind {gate_resistance:.0f} ohm, "
        f"VMID {vmid:.4f} V, divider delay {delay * 1e12:.0f} ps")

    ring = dict(pvt_frequencies=pvt_frequencies, picked_pvt=pvt, band_frequencies=band_frequencies, curves=curves)
    gates = dict(resistance=gate_resistance * 16, capacitance=gate_capacitance / 16, force_resistance=FORCE_RESISTANCE)
    parameters = fit.parameters(env["corner"] or "unnamed", ring, pump, detector, filter_fit, gates, delay, vmid,
                                env["vdd"])
    parameters.notes = {"force_resistance": "estimated from the replica buffer's output stage and the force switch"}
    parameters.check()
    parameters.save(env["dir"] / "loop_parameters.json")
    return parameters, [
        ("pvt_code", pvt),
        ("vmid_v", vmid),
        ("icp_up_ua", np.interp(CHARGE_LEVEL, pump["levels"], pump["up"]) * 1e6),
        ("icp_dn_ua", np.interp(CHARGE_LEVEL, pump["levels"], pump["down"]) * 1e6),
        ("pump_window_dev_pct", 100 * fit.pump_window_deviation(pump["levels"], pump["up"], pump["down"])),
        ("gate_cap_ff", gate_capacitance * 1e15),
        ("divider_delay_ps", delay * 1e12),
        ("pfd_reset_ps", detector["reset_delay"] * 1e12),
    ]


def model_rows(env, parameters):
    """Bandwidth and peaking over the grid, spread after lock, and cold start through the logic."""
    points = bandwidth.sweep(parameters)
    lowest, highest, worst = bandwidth.extremes(points)
    log(f"lowest bandwidth at {lowest.describe()}")
    log(f"highest bandwidth at {highest.describe()}")
    log(f"worst peaking at {worst.describe()}")

    pvt = parameters.picked_pvt
    lock_band = fit.pick_band([parameters.ring_frequency_at(pvt, band, parameters.vmid) for band in range(BANDS)],
                              SPREAD_CENTRE, parameters.reference_hz)
    lock_vctrl, lock_error = runs.lock_check(parameters, lock_band)
    log(f"model lock at 740 MHz from VMID in band {lock_band}, no logic: VCTRL {lock_vctrl:.3f} V, "
        f"phase errors of the last 4 us within {lock_error * 1e9:.2f} ns")
    edges, ratios = runs.spread_run(parameters, lock_band)
    depth, residual = spread_figures(edges, parameters.reference_hz, cycles=ratios)
    log(f"spread over two triangles after lock in band {lock_band}: {depth:.0f} ppm, {residual:.1f} ppm rms")
    start = cold_start(env, env["dir"] / "loop_parameters.json")
    log(f"cold start through the logic: locked {start['locked']}, PVT code {start.get('pvt')}, "
        f"band {start.get('band')}, VCTRL {start.get('vctrl')}, lock {start.get('lock_time_s')} s after enable"
        + (f", failed checks: {start['failed']}" if start.get("failed") else ""))
    return [
        ("bandwidth_mhz", lowest.bandwidth / 1e6),
        ("bandwidth_mhz", highest.bandwidth / 1e6),
        ("peaking_db", worst.peaking),
        ("spread_ppm", depth),
        ("profile_error_ppm", residual),
        ("locked", start["locked"]),
        ("lock_vctrl_v", lock_vctrl),
    ]


def total_rows(env, parameters):
    """Total jitter with the modulator on, in the band that band search aims at."""
    pvt = parameters.picked_pvt
    lock_band = fit.pick_band([parameters.ring_frequency_at(pvt, band, parameters.vmid) for band in range(BANDS)],
                              SPREAD_CENTRE, parameters.reference_hz)
    total, quantization = jitter_bench.total_jitter(env, parameters, lock_band)
    log(f"total jitter with the modulator on at 14.8 in band {lock_band}: {total * 1e12:.2f} ps, "
        f"{quantization * 1e12:.2f} ps of it from the modulator alone")
    return [("tj_ps", total * 1e12), ("tj_modulator_ps", quantization * 1e12)]


def loop_rows(env, parameters):
    """The whole transistor loop from the codes the logic's band search picks on the fitted model.

    The search runs with spread on, so it aims at the spread's centre as it will on the chip,
    and the loop then holds 14.8 in that band.
    """
    start = cold_start(env, env["dir"] / "loop_parameters.json", spread=True)
    if start["locked"] != 1 or start.get("band") is None or start.get("pvt") is None:
        raise ngspice.SimulationError(f"band search around the fitted model gave no lock to start from: {start}")
    codes = {"band": int(start["band"]), "pvt": int(start["pvt"])}
    log(f"band search with spread through the logic on the fitted model: PVT code {codes['pvt']}, band {codes['band']}"
        + (f"; failed checks of the spread case: {start['failed']}" if start.get("failed") else ""))
    band_fit = transistor.fit_band(env, codes)
    figures = transistor.transistor_loop(env, transistor.band_parameters(parameters, codes, band_fit), codes)
    rows = transistor.loop_rows(figures)

    # this bench's own curve of the band against the held loop, where the band has one
    if parameters.ring_measured[codes["pvt"]][codes["band"]] == fit.MEASURED_CURVE:
        frequency = parameters.ring_frequency_at(codes["pvt"], codes["band"], figures["held_vctrl_v"])
        rows.append(("model_ring_offset_pct", 100 * (frequency / (transistor.RATIO * transistor.REFERENCE_HZ) - 1)))
    else:
        log(f"band {codes['band']} has no curve of this bench's own to set against the loop")
    return rows


MODES = {"model": model_rows, "loop": loop_rows, "total": total_rows}
CURVE_REACH = {"model": None, "loop": 0, "total": 1}


def main(mode):
    if mode not in MODES:
        raise ValueError(f"no mode {mode!r}; modes are {', '.join(MODES)}")
    env = ngspice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    parameters, results = fit_corner(env, CURVE_REACH[mode])
    results += MODES[mode](env, parameters)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    results.append((f"{mode}_cpu_s", sum(item.ru_utime + item.ru_stime for item in usage)))
    for name, value in results:
        if not np.isfinite(value):
            raise ngspice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "model")
    except (ngspice.SimulationError, ValueError, OSError) as exc:
        log(str(exc))
        sys.exit(1)
