#!/usr/bin/env python3
"""Random jitter at the corner's lock point, from the ring's impulse sensitivity and its noise sources."""

import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from model.mash import Mash, fraction_code  # noqa: E402
from thetaclk import charge, jitter, ngspice, osc, spur  # noqa: E402
from thetaclk.edges import crossings  # noqa: E402
from thetaclk.loopgain import LoopDesign  # noqa: E402

# The model bench's ring and filter stages, loaded under another name because benches/model.py
# shares its name with the model package.
_SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
model_bench = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(model_bench)

# LOCK POINT
TARGET = 740e6
RATIO = 14.8
REFERENCE = 50e6
SPREAD_CENTRE = 738.15e6   # band search aims here
KVCO_SPAN = 0.05
BAND_REACH = 1             # bands run either side of the expected one

# KICKS
ISF_DECK = ROOT / "benches/jitter_isf.sp"
STEPS_PER_CYCLE = 200
SETTLE = osc.SETTLED       # regulator, ring and the bank's terminals from the operating point
KICKS = 12                 # for each node type
KICK_CURRENT = 200e-6
KICK_CHARGE = KICK_CURRENT * 15e-12   # 10 ps flat top and two 5 ps edges
KICK_CENTRE = 10e-12       # from the pulse's start
# A train's kicks walk a KICKS-th of a cycle each. The free ring settles to about 0.25% above
# 740 MHz during the trains, so a train spans about 1.2 cycles and a few kicks fall close together.
TRAIN_CYCLES = 6 + 1 / KICKS
HOLD_CYCLES = 1.0          # edges left out after a kick while the amplitude recovers
SINK_CURRENT = 1e-3
RECOVERY = 25e-9
TRAINS = ("out", "gate1", "gate2")
GATE_DECAYS = np.linspace(0.2, 3.0, 15)   # in cycles, searched for the gate kicks

# HELD PHASES
NOISE_DECK = ROOT / "benches/jitter_noise.sp"
NOISE_PHASES = 12
NODES = {"out": 8, "gate1": 8, "gate2": 8}   # four stages, two halves each

# SUPPLY, PUMP, REFERENCE
SUPPLY_DECK = ROOT / "benches/jitter_supply.sp"
PUMP_DECK = ROOT / "benches/jitter_pump.sp"
REFERENCE_FLOOR = -150.0   # dBc/Hz, a crystal's floor, assumed flat over the band
MASH_CYCLES = 20000

OFFSETS = np.logspace(3, 8, 251)


def log(text):
    print(f"jitter: {text}", file=sys.stderr)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def code_params(pvt, band):
    band_bits = bits(band, 4)
    pvt_bits = bits(pvt, 2)
    return dict(band0=band_bits[0], band1=band_bits[1], band2=band_bits[2], band3=band_bits[3],
                pvt0=pvt_bits[0], pvt1=pvt_bits[1])


# LOCK POINT
def lock_point(env):
    """PVT code, band and control voltage for 740 MHz, as band search and the loop give them.

    Only the bands around the expected one are run, in one run with the expected band's
    control curve, and another band's curve only when band search picks it.
    """
    filter_fit = model_bench.filter_stage(env)
    pvt_frequencies = model_bench.pvt_stage(env)
    pvt = fit.pick_pvt(pvt_frequencies)
    expected = osc.expected_bands(pvt_frequencies[pvt], SPREAD_CENTRE, 0, fit.PICK_BAND)
    runs = []

    def scan(bands):
        at_pick, *run = model_bench.ring_staircase(env, f"jitter_bands_{bands[0]}_{bands[-1]}", pvt, bands,
                                                   [] if runs else expected)
        runs.append(run)
        return np.array([at_pick[band] for band in bands])

    first = osc.expected_bands(pvt_frequencies[pvt], SPREAD_CENTRE, BAND_REACH, fit.PICK_BAND)
    band, _ = osc.band_search(scan, first, SPREAD_CENTRE)
    curves, network, vmid, delay = runs[0]
    if band not in curves:
        log(f"band search picks band {band}, not the expected band {expected[0]}, so its curve runs on its own")
        curves, *network = model_bench.curve_stage(env, pvt, [band])
    if network is None:
        raise ngspice.SimulationError("no control step inside the gate window")
    gate_capacitance, gate_resistance = network
    volts, frequencies = curves[band]
    grid = np.linspace(volts[0], volts[-1], 2401)
    curve = fit.curve_on_grid(volts, frequencies, grid)
    below = np.nonzero(curve < TARGET)[0]
    if curve[0] < TARGET or below.size == 0:
        raise ngspice.SimulationError(f"band {band} spans {curve.min() / 1e6:.1f} to {curve.max() / 1e6:.1f} MHz "
                                      f"and does not reach {TARGET / 1e6:.0f} MHz")
    index = below[0]
    share = (curve[index - 1] - TARGET) / (curve[index - 1] - curve[index])
    vctrl = float(grid[index - 1] + share * (grid[index] - grid[index - 1]))
    around = fit.curve_on_grid(volts, frequencies, np.array([vctrl - KVCO_SPAN, vctrl + KVCO_SPAN]))
    kvco = float((around[1] - around[0]) / (2 * KVCO_SPAN))
    log(f"lock point: PVT code {pvt}, band {band}, VCTRL {vctrl:.4f} V, Kvco {kvco / 1e6:.1f} MHz/V, "
        f"VMID {vmid:.4f} V, divider delay {delay * 1e12:.0f} ps")
    return dict(pvt=pvt, band=band, vctrl=vctrl, kvco=kvco, delay=delay, filter=filter_fit,
                gate_capacitance=gate_capacitance, gate_resistance=gate_resistance)


def reset_delay(env):
    """Detector reset delay from the aligned cycle of a short charge run at 0.9 V."""
    name = "jitter_charge"
    charge.simulate_curves(env, levels=[0.9], phases=np.array([0.0, 1.5e-9, -1.5e-9]), name=name)
    time, (_, reference, _, up, down) = ngspice.read_wrdata(env["dir"] / f"{name}_900mv" / "charge.txt", 5)
    half = env["vdd"] / 2
    first = crossings(time, reference, half)[0]
    widths = [spur.pulse_width(time, trace, half, first - 1e-9, first + 2e-9) for trace in (up, down)]
    return float(np.mean(widths))


# KICKS
def kick_plan(period):
    train = TRAIN_CYCLES * period
    gap = train / 3
    start = SETTLE + 8 * period
    offsets = {name: index * gap for index, name in enumerate(TRAINS)}
    end = start + KICKS * train - gap / 2
    sink_off = start + KICKS * train + 1e-9
    return dict(gap=gap, train=train, start=start, offsets=offsets, end=end, sink_off=sink_off,
                stop=sink_off + RECOVERY)


def isf_run(env, lock, name, current):
    """The kick deck, with kicks of CURRENT; a kicked run stops before the load's release."""
    period = 1 / TARGET
    plan = kick_plan(period)
    stop = plan["stop"] if current == 0 else plan["end"] + plan["gap"]
    deck = ngspice.deck_from_file(
        ISF_DECK, env, stop=stop, step=period / STEPS_PER_CYCLE, vctrl=lock["vctrl"],
        kick_start=plan["start"], kick_period=plan["train"], kick_gap=plan["gap"], kick_current=current,
        kick_end=plan["end"], sink_off=plan["sink_off"], sink_current=SINK_CURRENT,
        **code_params(lock["pvt"], lock["band"]))
    folder = env["dir"] / name
    data = folder / "isf.txt"
    data.unlink(missing_ok=True)
    ngspice.run(deck, folder, name)
    time, columns = ngspice.read_wrdata(data, 16)
    if time[-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"{name} stopped at {time[-1]:g} s")
    # the release's overshoot is the supply-gain measurement, so the window holds up to it
    before = time <= plan["sink_off"]
    ngspice.settled_vreg(time[before], columns[4][before], SETTLE, env["temp"])
    return plan, time, columns


def ring_edges(time, columns, start, stop):
    """Crossings of the four stage differences, each direction of each a list of its own."""
    found = []
    for index in range(4):
        for rising in (True, False):
            edges = crossings(time, columns[index], 0.0, rising=rising)
            found.append(edges[(edges >= start) & (edges <= stop)])
    return found


def kick_isf(plan, kicked, unkicked):
    """Delay of every kick against the unkicked run, the gate trains' decay picked by the least residual."""
    time, columns = unkicked
    rising = crossings(time, columns[0], 0.0)
    before = rising[(rising > SETTLE) & (rising < plan["start"])]
    if before.size < 5:
        raise ngspice.SimulationError("fewer than five cycles before the first kick")
    period = float(np.mean(np.diff(before)))
    # the kicked run's window is wider, so an edge that the kicks moved across an end still pairs
    window = (SETTLE, plan["end"] + plan["gap"] / 2)
    wider = (window[0] - period / 4, window[1] + period / 4)
    pairs = [jitter.match_edges(moved, still, period / 4)
             for moved, still in zip(ring_edges(*kicked, *wider), ring_edges(time, columns, *window))]
    edges = np.concatenate([pair[0] for pair in pairs])
    reference_edges = np.concatenate([pair[1] for pair in pairs])
    kicks, labels = [], []
    for name in TRAINS:
        for index in range(KICKS):
            kicks.append(plan["start"] + plan["offsets"][name] + index * plan["train"] + KICK_CENTRE)
            labels.append(name)
    kicks, labels = np.array(kicks), np.array(labels)
    order = np.argsort(kicks)
    kicks, labels = kicks[order], labels[order]

    best = None
    for decay1 in GATE_DECAYS:
        for decay2 in GATE_DECAYS:
            decays = np.where(labels == "gate1", decay1 * period, np.where(labels == "gate2", decay2 * period, 0.0))
            delays, residual = jitter.kick_fit(edges, reference_edges, kicks, decays, HOLD_CYCLES * period)
            if best is None or residual < best[1]:
                best = (delays, residual, decay1, decay2)
    delays, residual, decay1, decay2 = best
    log(f"kick fit: period {period * 1e12:.3f} ps, residual {residual * 1e15:.2f} fs, gate decays "
        f"{decay1:.2f} and {decay2:.2f} cycles")
    reference = before[-1]
    result = {}
    for name in TRAINS:
        chosen = labels == name
        result[name] = (jitter.local_phase(kicks[chosen], rising), delays[chosen])
    return period, reference, result, residual


def supply_gain(plan, time, columns):
    """Hz per V of VREG from the cycles after the load's release, by least squares."""
    rising = crossings(time, columns[0], 0.0)
    rising = rising[rising > plan["end"] + plan["gap"] / 2]
    if rising.size < 10:
        raise ngspice.SimulationError("fewer than ten cycles after the load's release")
    frequencies = 1 / np.diff(rising)
    vreg = np.array([np.mean(columns[4][(time >= a) & (time < b)]) for a, b in zip(rising[:-1], rising[1:])])
    span = vreg.max() - vreg.min()
    if span < 2e-3:
        raise ngspice.SimulationError(f"VREG moved {span * 1e3:.2f} mV after the load's release, too little for a gain")
    slope, _ = np.polyfit(vreg, frequencies, 1)
    return float(slope), float(span)


# HELD PHASES
# Sources hold the ring at each phase, so every device's noise is that of its bias at that
# instant. Each node's density is the sum over its devices, and its square root serves as the
# modulation of all of them, so devices with different modulation on one node are lumped. The
# stages are taken as alike, so stage 0's nodes stand for all eight halves.
def held_noise(env, lock, period, reference, time, columns, vreg):
    phases = 2 * np.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    densities = {name: [] for name in TRAINS}
    capacitances = {name: [] for name in TRAINS}
    frequency = None
    for index, phase in enumerate(phases):
        instant = reference - period + phase / (2 * np.pi) * period
        held = {f"v{name}": float(np.interp(instant, time, columns[6 + column]))
                for column, name in enumerate(["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"])}
        folder = env["dir"] / f"held_{index:02d}"
        for name in TRAINS:
            (folder / f"noise_{name}.txt").unlink(missing_ok=True)
        deck = ngspice.deck_from_file(NOISE_DECK, env, vctrl=lock["vctrl"], vreg=vreg,
                                      **code_params(lock["pvt"], lock["band"]), **held)
        measures = ngspice.run(deck, folder, "jitter_noise", expect=[f"cap_{name}" for name in TRAINS])
        for name in TRAINS:
            axis, (density,) = ngspice.read_wrdata(folder / f"noise_{name}.txt", 1)
            if frequency is None:
                frequency = axis
            elif axis.shape != frequency.shape or not np.allclose(axis, frequency):
                raise ngspice.SimulationError(f"held phase {index}: noise frequencies differ between runs")
            densities[name].append(density ** 2)
            capacitances[name].append(measures[f"cap_{name}"])
    for name in TRAINS:
        if min(capacitances[name]) <= 0:
            raise ngspice.SimulationError(f"node {name} read a capacitance that is not positive")
    return phases, frequency, {name: np.array(value) for name, value in densities.items()}, \
        {name: float(np.mean(value)) for name, value in capacitances.items()}


# SUPPLY AND PUMP
def supply_noise(env, load):
    for name in ("vreg", "vref"):
        (env["dir"] / "supply" / f"supply_{name}.txt").unlink(missing_ok=True)
    ngspice.run(ngspice.deck_from_file(SUPPLY_DECK, env, load=load), env["dir"] / "supply", "jitter_supply")
    frequency, (vreg,) = ngspice.read_wrdata(env["dir"] / "supply" / "supply_vreg.txt", 1)
    axis, (vref,) = ngspice.read_wrdata(env["dir"] / "supply" / "supply_vref.txt", 1)
    return frequency, vreg ** 2, axis, vref ** 2


def pump_noise(env, vctrl):
    folder = env["dir"] / "pump"
    (folder / "pump.txt").unlink(missing_ok=True)
    measures = ngspice.run(ngspice.deck_from_file(PUMP_DECK, env, vctrl=vctrl), folder, "jitter_pump",
                           expect=["pump_up", "pump_down"])
    frequency, (density,) = ngspice.read_wrdata(folder / "pump.txt", 1)
    if measures["pump_up"] <= 0 or measures["pump_down"] <= 0:
        raise ngspice.SimulationError(f"pump currents {measures['pump_up']:g} and {measures['pump_down']:g} A")
    return measures["pump_up"], measures["pump_down"], frequency, density ** 2


def modulator_error(period):
    """Mean magnitude of the feedback edge's error (s) under the MASH at 14.8, spread off."""
    mash = Mash()
    code = fraction_code(RATIO - int(RATIO))
    ratios = np.array([mash.clock(int(RATIO), code) for _ in range(MASH_CYCLES)], dtype=float)
    error = np.cumsum(ratios[1000:] - RATIO) * period
    return float(np.mean(np.abs(error - error.mean())))


# CHECK OF THE METHOD
CHECK_DECK = ROOT / "benches/jitter_check.sp"
CHECK_CYCLES = 240
CHECK_SAMPLES_PER_CYCLE = 40
CHECK_PERIOD_JITTER = 100e-15   # the injected level is scaled for this, far above the solver's own timing noise
CHECK_SEED = 20261
CHECK_LAGS = np.arange(1, 9)


def noise_sources(path, density, sample, stop, start):
    """Seeded PWL currents on the eight output nodes, white with one-sided DENSITY (A^2/Hz).

    Independent samples every SAMPLE, joined by lines, have a one-sided density of 2 sigma^2 SAMPLE
    at low frequency, so sigma^2 = DENSITY / (2 SAMPLE).
    """
    generator = np.random.default_rng(CHECK_SEED)
    sigma = math.sqrt(density / (2 * sample))
    times = start + np.arange(int(math.ceil((stop - start) / sample)) + 1) * sample
    lines = []
    for node in ["p0", "n0", "p1", "n1", "p2", "n2", "p3", "n3"]:
        values = generator.normal(0.0, sigma, times.size)
        pairs = " ".join(f"{t:.6e} {v:.6e}" for t, v in zip(times, values))
        lines.append(f"inoise_{node} 0 {node} pwl(0 0 {start - sample:.6e} 0 {pairs})")
    Path(path).write_text("\n".join(lines) + "\n")


def check(env):
    """Period jitter of the free-running ring under seeded white noise against the ISF's estimate."""
    lock = lock_point(env)
    plan, time, columns = isf_run(env, lock, "jitter_unkicked", 0.0)
    kicked = isf_run(env, lock, "jitter_isf", KICK_CURRENT)[1:]
    period, _, kicks, _ = kick_isf(plan, kicked, (time, columns))
    phases, delays = kicks["out"]
    # Gamma / qmax is the phase per charge, so qmax drops out of the estimate
    sensitivity = jitter.isf_from_delays(delays, period, KICK_CHARGE, 1.0)
    rms, _ = jitter.isf_figures(phases, sensitivity)
    carrier = 1 / period
    # S_phi = nodes (Gamma/qmax)_rms^2 S_i / w^2 = a / f^2, and the period jitter is a / (2 f0^3)
    slope = 2 * carrier ** 3 * CHECK_PERIOD_JITTER ** 2
    density = slope * 4 * np.pi ** 2 / (NODES["out"] * rms ** 2)
    sample = period / CHECK_SAMPLES_PER_CYCLE
    stop = SETTLE + CHECK_CYCLES * period

    # The quiet run has the same PWL sources at zero, so the same breakpoints and time steps.
    # The ring's period settles by about 1 ps over the run, which no low-order polynomial
    # takes out, so the noise is read from the edge-by-edge difference of the two runs.
    edges = {}
    for name, level in (("jitter_check", density), ("jitter_check_quiet", 0.0)):
        folder = env["dir"] / name
        folder.mkdir(parents=True, exist_ok=True)
        noise_sources(folder / "noise_sources.inc", level, sample, stop, SETTLE)
        (folder / "check.txt").unlink(missing_ok=True)
        deck = ngspice.deck_from_file(CHECK_DECK, env, stop=stop, step=period / STEPS_PER_CYCLE,
                                      vctrl=lock["vctrl"], sink_current=SINK_CURRENT,
                                      **code_params(lock["pvt"], lock["band"]))
        ngspice.run(deck, folder, "jitter_check")
        axis, traces = ngspice.read_wrdata(folder / "check.txt", 5)
        if axis[-1] < stop * (1 - 1e-6):
            raise ngspice.SimulationError(f"{name} stopped at {axis[-1]:g} s")
        ngspice.settled_vreg(axis, traces[4], SETTLE, env["temp"])
        found = crossings(axis, traces[0], 0.0)
        edges[name] = found[found > SETTLE]
    quiet = edges["jitter_check_quiet"]
    quiet = quiet[(quiet > SETTLE + 5 * period) & (quiet < stop - period / 2)]
    if quiet.size < 100:
        raise ngspice.SimulationError(f"{quiet.size} cycles in the check run")
    measured, intercept = jitter.period_jitter(edges["jitter_check"], quiet, period / 4, CHECK_LAGS)
    log(f"check: {NODES['out']} output nodes at {math.sqrt(density) * 1e12:.3f} pA/rtHz each, (Gamma/qmax) rms "
        f"{rms * 1e-15:.4f} rad/fC, {quiet.size} cycles, lag fit intercept {intercept * 1e30:.0f} fs^2")
    return [("check_predicted_fs", CHECK_PERIOD_JITTER * 1e15), ("check_measured_fs", measured * 1e15),
            ("check_ratio", measured / CHECK_PERIOD_JITTER), ("check_cycles", float(quiet.size))]


# ALL SOURCES
def sources(env, lock, delay):
    """Output phase density of every source at the lock point, the carrier and the figures met on the way.

    LOCK holds the PVT code, band, control voltage, Kvco, filter fit, gate network and divider
    delay, and DELAY is the detector's reset delay.
    """
    figures = []
    plan, time, columns = isf_run(env, lock, "jitter_unkicked", 0.0)
    kicked = isf_run(env, lock, "jitter_isf", KICK_CURRENT)[1:]
    period, reference, kicks, residual = kick_isf(plan, kicked, (time, columns))
    window = (time > SETTLE) & (time < plan["start"])
    vreg = float(np.mean(columns[4][window]))
    load = float(np.mean(columns[5][window])) - SINK_CURRENT
    gain, span = supply_gain(plan, time, columns)
    log(f"free-running ring at the lock point: {1e-6 / period:.2f} MHz, VREG {vreg:.4f} V, ring current "
        f"{load * 1e3:.2f} mA, supply gain {gain / 1e9:.3f} GHz/V over {span * 1e3:.1f} mV")

    phases, frequency, densities, capacitances = held_noise(env, lock, period, reference, time, columns, vreg)
    swings = {"out": np.ptp(columns[6][window]), "gate1": np.ptp(columns[14][window]),
              "gate2": np.ptp(columns[15][window])}
    carrier = 1 / period

    # ring
    free = {}
    for name in TRAINS:
        qmax = capacitances[name] * swings[name]
        kick_phases, delays = kicks[name]
        gamma = jitter.isf_from_delays(delays, period, KICK_CHARGE, qmax)
        rms, dc = jitter.isf_figures(kick_phases, gamma)
        log(f"node {name}: C {capacitances[name] * 1e15:.1f} fF, swing {swings[name]:.3f} V, qmax "
            f"{qmax * 1e15:.1f} fC, ISF rms {rms:.4f}, dc {dc:.4f}")
        figures += [(f"isf_rms_{name}", rms), (f"isf_dc_{name}", dc)]
        free[name] = jitter.ring_density(OFFSETS, carrier, kick_phases, gamma, qmax, phases, frequency,
                                         densities[name], nodes=NODES[name])
        np.savetxt(env["dir"] / f"isf_{name}.csv", np.column_stack((kick_phases, gamma)), delimiter=",",
                   header="phase_rad,gamma", comments="")

    # supply
    supply_frequency, vreg_density, vref_frequency, vref_density = supply_noise(env, load)
    free_vreg = jitter.supply_density(OFFSETS, gain, supply_frequency, vreg_density)

    # loop
    up, down, pump_frequency, pump_density = pump_noise(env, lock["vctrl"])
    filter_fit = lock["filter"]
    design = LoopDesign(kvco=lock["kvco"], pump_current=0.5 * (up + down), resistance=filter_fit["resistance"],
                        c1=filter_fit["c1"], c2=filter_fit["c2"], ratio=RATIO, reference_hz=REFERENCE,
                        gate_resistance=lock["gate_resistance"], gate_capacitance=lock["gate_capacitance"],
                        delay=0.5 / REFERENCE + lock["delay"])
    closed, rejected = jitter.loop_shaping(design, OFFSETS)
    error = modulator_error(period)
    duty = (delay + error) * REFERENCE
    log(f"pump {up * 1e6:.1f} uA up, {down * 1e6:.1f} uA down at {lock['vctrl']:.3f} V; both on for "
        f"{delay * 1e12:.0f} ps of reset and a mean {error * 1e12:.0f} ps of modulator error, duty {duty:.4f}")
    pump_in = jitter.detector_input_density(
        design, OFFSETS, jitter.switched_density(OFFSETS, pump_frequency, pump_density, duty, REFERENCE))
    reference_in = np.full(OFFSETS.shape, jitter.ssb_to_density(REFERENCE_FLOOR))

    outputs = {
        "ring": free["out"] * rejected,
        "feed": (free["gate1"] + free["gate2"]) * rejected,
        "vreg": free_vreg * rejected,
        "pump": pump_in * RATIO ** 2 * closed,
        "filter": jitter.filter_resistor_density(design, OFFSETS, env["temp"]) * rejected,
        "reference": reference_in * RATIO ** 2 * closed,
    }
    figures += [
        ("lock_vctrl_v", lock["vctrl"]),
        ("kvco_mhz_per_v", lock["kvco"] / 1e6),
        ("ring_mhz", carrier / 1e6),
        ("supply_gain_ghz_per_v", gain / 1e9),
        ("vreg_nv_1mhz", math.sqrt(jitter.interpolate_density(supply_frequency, vreg_density, [1e6])[0]) * 1e9),
        ("vref_nv_1mhz", math.sqrt(jitter.interpolate_density(vref_frequency, vref_density, [1e6])[0]) * 1e9),
        ("pump_duty", duty),
        ("kick_residual_fs", residual * 1e15),
    ]
    return outputs, carrier, design, gain, figures


# TOTAL JITTER
MODULATOR_CYCLES = 1 << 17


def total_jitter(env, parameters, band):
    """Jitter with the modulator on at 14.8 from the model bench's fit: the random sources at the
    lock point plus the MASH's phase error through the linear loop. Returns (total, quantization) in s.
    """
    from scipy.optimize import brentq

    pvt = parameters.picked_pvt
    low, high = 0.3, 1.5
    if (parameters.ring_frequency_at(pvt, band, low) - TARGET) * (parameters.ring_frequency_at(pvt, band, high) - TARGET) > 0:
        raise ngspice.SimulationError(f"band {band} of the fit does not reach {TARGET / 1e6:.0f} MHz")
    vctrl = brentq(lambda volts: parameters.ring_frequency_at(pvt, band, volts) - TARGET, low, high, xtol=1e-6)
    lock = dict(pvt=pvt, band=band, vctrl=float(vctrl), kvco=float(parameters.local_kvco(pvt, band, vctrl)),
                delay=parameters.divider_delay,
                filter=dict(resistance=parameters.filter_resistance, c1=parameters.filter_c1, c2=parameters.filter_c2),
                gate_resistance=parameters.gate_resistance / parameters.gate_count,
                gate_capacitance=parameters.gate_network_capacitance)
    outputs, carrier, design, _, _ = sources(env, lock, parameters.detector_reset_delay)

    mash = Mash()
    code = fraction_code(RATIO - int(RATIO))
    ratios = np.array([mash.clock(int(RATIO), code) for _ in range(MODULATOR_CYCLES)], dtype=float)
    frequency, phase_density = jitter.sequence_density(jitter.modulator_phase(ratios[1024:], RATIO, REFERENCE),
                                                       REFERENCE)
    grid = np.logspace(math.log10(jitter.BAND[0]), math.log10(jitter.BAND[1]), 400)
    closed, _ = jitter.loop_shaping(design, grid)
    quantization = RATIO ** 2 * closed * jitter.interpolate_density(frequency, phase_density, grid)
    random = jitter.interpolate_density(OFFSETS, sum(outputs.values()), grid)
    return (jitter.rms_jitter(grid, random + quantization, carrier),
            jitter.rms_jitter(grid, quantization, carrier))


def main(mode):
    env = ngspice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    if mode == "check":
        results = check(env)
    elif mode == "estimate":
        lock = lock_point(env)
        delay = reset_delay(env)
        log(f"detector reset delay {delay * 1e12:.0f} ps")
        outputs, carrier, _, gain, figures = sources(env, lock, delay)
        total = sum(outputs.values())
        results = [("rj_ps", jitter.rms_jitter(OFFSETS, total, carrier) * 1e12)]
        results += [(f"rj_{name}_ps", jitter.rms_jitter(OFFSETS, density, carrier) * 1e12)
                    for name, density in outputs.items()]
        results += figures
        np.savetxt(env["dir"] / "phase_noise.csv", np.column_stack([OFFSETS, total] + list(outputs.values())),
                   delimiter=",", header="offset_hz,total," + ",".join(outputs), comments="")
        (env["dir"] / "lock_point.json").write_text(json.dumps(dict(
            corner=env["corner"], pvt=lock["pvt"], band=lock["band"], vctrl=lock["vctrl"], kvco=lock["kvco"],
            carrier=carrier, supply_gain=gain, reference_floor_dbc=REFERENCE_FLOOR), indent=1) + "\n")
    else:
        raise ValueError(f"no mode {mode!r}; modes are estimate and check")

    results.append((f"{'jitter' if mode == 'estimate' else mode}_cpu_s", ngspice.cpu_seconds()))
    for name, value in results:
        if not np.isfinite(value):
            raise ngspice.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "estimate")
    except (ngspice.SimulationError, ValueError, OSError) as exc:
        log(str(exc))
        sys.exit(1)
