import math
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.fit import curve_on_grid  # noqa: E402
from model.loop import Loop, LoopParameters  # noqa: E402
from model.mash import Mash, fraction_code  # noqa: E402
from thetaclk import ngspice, osc  # noqa: E402
from thetaclk.divcount import decode_ratios  # noqa: E402
from thetaclk.edges import crossings  # noqa: E402
from thetaclk.lock import (HELD_CYCLES, SLOPE_LIMIT, closed_loop_figures, lock_point, model_error_pct,  # noqa: E402
                           phase_errors, ring_offset_pct, settled_edge)

# FREQUENCY PLAN
REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
INTEGER = 14
FRACTION = 0.8
RATIO = INTEGER + FRACTION
FIT_VCTRL = [0.5, 0.7, 0.9, 1.1, 1.3]

# STAIRCASES
STEP_LEAD = osc.SETTLED   # ring start from its held phase, and the bank's terminals
STEP_DWELL = 12e-9
STEP_SETTLE = 4e-9
RAMP = 100e-12

# CLOSED LOOP
PRESET_OFFSET = 0.05      # filter and gates start this far on the ring's slow side of lock
# The first divider edge comes this far ahead of the first reference edge, against the slow
# start, so the first pump pulses drive the ring slower still and the loop must turn back.
PHASE_ERROR = 4.5e-9
PHASE_STEP = 2e-9         # reference delay
RESPONSE_CYCLES = 25
MODEL_LEAD_CYCLES = 3     # model starts this many cycles before the step
# The run judges its own settling. The model only sizes it, with margin and never under about
# one zero time constant, since it once underrated the zero's tail at ss (7.1 mV of drift after
# 20 settling cycles).
SETTLE_MARGIN = 1.2
SETTLE_LEAST, SETTLE_MOST = 45, 120
FIRST_EDGE_STOP = 30e-9
RESET_RELEASE = 5.1e-9    # the modulator's reset in loop_closed.sp
MASH_RESET_RATIO = INTEGER
EDGE_RISE = 80e-12


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def run_deck(env, deck, name, stimulus, timeout, **params):
    """Run a deck of benches/ in its own folder, with STIMULUS as its stimulus.inc."""
    folder = Path(env["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.inc").write_text(stimulus)
    text = ngspice.deck_from_file(ROOT / "benches" / deck, env, **params)
    ngspice.run(text, folder, name, timeout=timeout)
    return folder


# CODES AND FIT OF THE RING
def staircase(name, node, levels):
    """PWL source holding each level for STEP_DWELL, the first one STEP_LEAD longer."""
    points = [f"0 {levels[0]:.4g}"]
    for index in range(1, len(levels)):
        start = STEP_LEAD + index * STEP_DWELL
        points += [f"{start:.6g} {levels[index - 1]:.4g}", f"{start + RAMP:.6g} {levels[index]:.4g}"]
    return f"{name} {node} 0 pwl({' '.join(points)})"


def steps_stimulus(vdd, steps):
    """Sources of loop_steps.sp for a list of (band, pvt, vctrl) steps."""
    lines = []
    for index in range(4):
        lines.append(staircase(f"vband{index}", f"band{index}_src", [vdd * bits(band, 4)[index] for band, _, _ in steps]))
    for index in range(2):
        levels = [vdd * bits(pvt, 2)[index] for _, pvt, _ in steps]
        lines.append(staircase(f"vpvt{index}", f"pvt{index}_src", levels))
        lines.append(staircase(f"vpvt{index}b", f"pvt{index}b_src", [vdd - level for level in levels]))
    lines.append(staircase("vcontrol", "vctrl_src", [vctrl for _, _, vctrl in steps]))
    return "\n".join(lines) + "\n"


def run_steps(env, steps, name):
    """Ring frequency and mean VCTRL at each (band, pvt, vctrl) step, and the divider's delay."""
    stop = STEP_LEAD + len(steps) * STEP_DWELL
    folder = run_deck(env, "loop_steps.sp", name, steps_stimulus(env["vdd"], steps), 1800, stop=stop)
    scale, (clock, feedback, vctrl, vref, vreg) = ngspice.read_wrdata(folder / "steps.dat", 5)
    check_supplies(scale, vref, vreg, STEP_LEAD, name, env["temp"])
    half = env["vdd"] / 2
    clock_edges = crossings(scale, clock, half)
    feedback_edges = crossings(scale, feedback, half)

    frequencies, controls = [], []
    for index, step in enumerate(steps):
        start = STEP_LEAD + index * STEP_DWELL + STEP_SETTLE
        stop = STEP_LEAD + (index + 1) * STEP_DWELL
        edges = clock_edges[(clock_edges > start) & (clock_edges < stop)]
        if edges.size < 3:
            raise ngspice.SimulationError(f"{name}: ring gave {edges.size} edges at {step}")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
        window = (scale >= edges[0]) & (scale <= edges[-1])
        controls.append(float(np.mean(vctrl[window])))

    delays = []
    for edge in feedback_edges[feedback_edges > STEP_LEAD]:
        before = clock_edges[clock_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise ngspice.SimulationError(f"{name}: divider gave no output edge")
    return np.array(frequencies), np.array(controls), float(np.median(delays))


def check_supplies(time, vref, vreg, start, name, temp):
    """Mean VREF and VREG from START on. VREG follows VREF, so both keep one window at TEMP."""
    settled = np.asarray(vref, dtype=float)[np.asarray(time) >= start]
    low, high = ngspice.supply_window(temp)
    if settled.size == 0 or not np.all(np.isfinite(settled)) or settled.min() < low or settled.max() > high:
        raise ngspice.SimulationError(f"{name}: VREF leaves {low:.3f} to {high:.3f} V at {temp:g} C")
    return float(settled.mean()), ngspice.settled_vreg(time, vreg, start, temp)


def fit_band(env, codes):
    """The picked band's frequency at five control voltages, and the divider's delay."""
    frequencies, controls, delay = run_steps(env, [(codes["band"], codes["pvt"], level) for level in FIT_VCTRL], "fit")
    return {"vctrl": controls, "frequency": frequencies, "divider_delay": delay}


def band_parameters(base, codes, fit):
    """BASE with the picked band's curve and the divider's delay from this bench's own fit.

    The comparison with the model needs the ring as it runs inside the whole loop. With the
    bank's terminals floating the model bench's ring deck ran 0.1 to 0.4% slower than the same
    band in the loop, which moved the model's lock voltage by up to 60 mV at ss and its phase
    by 0.8 ns over the response.
    """
    parameters = LoopParameters.from_dict(asdict(base), "loop bench parameters")
    # a monotone cubic, as the model bench reads its own curves: straight lines between points
    # 0.2 V apart read up to 0.046% off the model bench's nine-point curves at tt
    curve = curve_on_grid(fit["vctrl"], fit["frequency"], np.asarray(parameters.ring_vctrl, dtype=float))
    table = np.asarray(parameters.ring_frequency)
    table[codes["pvt"], codes["band"]] = np.maximum(curve, 1e6)
    parameters.ring_frequency = table.tolist()
    parameters.divider_delay = fit["divider_delay"]
    parameters.source = f"{base.source}; band {codes['band']} at PVT code {codes['pvt']} and the divider delay " \
                        "from the loop bench's own fit"
    parameters.check("loop bench parameters")
    return parameters


# RUN LENGTH FROM THE MODEL
def mash_ratios(count):
    """Ratios the modulator gives on its first COUNT clock edges after reset."""
    modulator = Mash(reset_ratio=MASH_RESET_RATIO)
    return [modulator.clock(INTEGER, fraction_code(FRACTION)) for _ in range(count)]


def model_acquisition(parameters, codes, preset, cycles):
    """Per-cycle phase errors and mid-cycle C1 node of the model from the bench's preset start."""
    loop = Loop(parameters, vctrl=preset, time=0.0)
    loop.set_ratio(0.0, MASH_RESET_RATIO)
    loop.set_controls(0.0, enable=1, band=codes["band"], pvt=codes["pvt"], cp_en=1, force=0)

    # the reference held back past the first divider edge, as in the first_edge run
    loop.step_reference(0.0, 2 * PERIOD)
    first = loop.next_feedback_edge()
    loop.step_reference(0.0, first + PHASE_ERROR - 2 * PERIOD)

    reference = first + PHASE_ERROR + PERIOD * np.arange(cycles)
    ratios = iter(mash_ratios(4 * cycles))
    feedback, zero = [], []
    for edge in reference:
        while (upcoming := loop.next_feedback_edge()) < edge + PERIOD / 2:
            loop.advance(upcoming)
            loop.set_ratio(upcoming, next(ratios))
            feedback.append(upcoming)
        loop.advance(edge + PERIOD / 2)
        zero.append(loop.zero)
    return reference, np.array(feedback), np.array(zero)


def settle_cycles(parameters, codes, preset, held=HELD_CYCLES):
    """Settling cycles to run before the HELD ones (the model's own times SETTLE_MARGIN, within
    SETTLE_LEAST and SETTLE_MOST), and the model's own settling cycles."""
    reference, feedback, zero = model_acquisition(parameters, codes, preset, SETTLE_MOST + held)
    errors = np.array([feedback[np.argmin(np.abs(feedback - edge))] - edge for edge in reference])
    start = settled_edge(errors, np.concatenate([[np.nan], zero[:-1]]), held)
    if start is None or start > SETTLE_MOST:
        raise ngspice.SimulationError(f"the model does not settle within {SETTLE_MOST} cycles from the preset")
    return int(min(max(math.ceil(start * SETTLE_MARGIN), SETTLE_LEAST), SETTLE_MOST)), start


# CLOSED LOOP ON TRANSISTORS
def reference_stimulus(vdd, first, cycles, step_index):
    """refsource with CYCLES edges from FIRST, every edge from STEP_INDEX on PHASE_STEP late."""
    points = ["0 0"]
    for index in range(cycles):
        edge = first + index * PERIOD + (PHASE_STEP if index >= step_index else 0.0)
        points += [f"{edge:.6g} 0", f"{edge + EDGE_RISE:.6g} {vdd:.4g}",
                   f"{edge + PERIOD / 2:.6g} {vdd:.4g}", f"{edge + PERIOD / 2 + EDGE_RISE:.6g} 0"]
    return f"vrefsource refsource 0 pwl({' '.join(points)})\n"


def compile_modulator(folder):
    """Each run folder gets its own modulator image, since benches share no results."""
    image = Path(folder) / "mash_cosim.vvp"
    command = ["iverilog", "-g2012", "-s", "mash_cosim", "-o", str(image),
               f"-Pmash_cosim.INTEGER={INTEGER}", f"-Pmash_cosim.FRACTION={fraction_code(FRACTION)}",
               "-Pmash_cosim.DITHER=1", str(ROOT / "rtl/mash_cosim.sv"), str(ROOT / "rtl/mash.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise ngspice.SimulationError("modulator image build failed: " + result.stderr)


def closed_run(env, name, codes, preset, stimulus, stop, timeout):
    folder = Path(env["dir"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    compile_modulator(folder)
    run_deck(env, "loop_closed.sp", name, stimulus, timeout,
             stop=stop, band=codes["band"], pvt=codes["pvt"], preset=preset)
    columns = ["refclk", "fbclk", "vctrl", "supply", "clock", "p0", "p1", "p2", "p3", "p4",
               "vref", "vreg", "zero", "gate"]
    scale, waves = ngspice.read_wrdata(folder / "loop.dat", len(columns))
    waves = dict(zip(columns, waves))
    waves["p"] = [waves.pop(f"p{index}") for index in range(5)]
    return scale, waves


def first_feedback_edge(env, codes, preset):
    """The divider's first edge, from the same start with the reference held low.

    The closed run is the same up to that edge, since the detector stays reset until an edge.
    """
    scale, waves = closed_run(env, "first_edge", codes, preset, "vrefsource refsource 0 0\n", FIRST_EDGE_STOP, 900)
    edges = crossings(scale, waves["fbclk"], env["vdd"] / 2)
    if edges.size == 0:
        raise ngspice.SimulationError(f"first_edge: no divider edge in {FIRST_EDGE_STOP * 1e9:.0f} ns")
    return float(edges[0])


def model_from_state(parameters, codes, scale, waves, vdd, start, ratios):
    """The model started from the transistor run's state at START.

    VCTRL and the filter's zero node are read at START, the gates as their mean over the last
    ring cycle (the coupling capacitors put the ring's swing on them), and the ring cycles
    counted from the clock edge that launched the last divider edge.
    """
    half = vdd / 2
    clock_edges = crossings(scale, waves["clock"], half)
    feedback_edges = crossings(scale, waves["fbclk"], half)
    last_feedback = feedback_edges[feedback_edges < start][-1]
    launch = clock_edges[clock_edges < last_feedback][-1]
    since = clock_edges[(clock_edges >= launch) & (clock_edges <= start)]
    counted = since.size - 1 + (start - since[-1]) / (since[-1] - since[-2])
    gates = (scale >= since[-2]) & (scale <= since[-1])

    loop = Loop(parameters, time=start)
    loop.set_ratio(start, next(ratios))
    loop.set_controls(start, enable=1, band=codes["band"], pvt=codes["pvt"], cp_en=1, force=0)
    loop.preset(start, vctrl=np.interp(start, scale, waves["vctrl"]), zero=np.interp(start, scale, waves["zero"]),
                gate=np.mean(waves["gate"][gates]), counted=counted)
    return loop


def model_response(parameters, codes, scale, waves, vdd, figures, step_index):
    """Per-cycle phase errors of the model over the transistor run's response cycles."""
    half = vdd / 2
    reference_edges = crossings(scale, waves["refclk"], half)
    feedback_edges = crossings(scale, waves["fbclk"], half)
    start = reference_edges[step_index - MODEL_LEAD_CYCLES] + PERIOD / 2

    # the modulator clocks on every divider edge after its reset, so the model takes the
    # same ratios from the same edge count, checked against the pins of the run
    clocked = feedback_edges[(feedback_edges > RESET_RELEASE) & (feedback_edges < start)]
    sequence = mash_ratios(clocked.size + 4 * (MODEL_LEAD_CYCLES + RESPONSE_CYCLES))
    seen = decode_ratios(scale, waves["p"], (clocked[-6:-1] + clocked[-5:]) / 2, vdd)
    if list(seen) != sequence[clocked.size - 6:clocked.size - 1]:
        raise ngspice.SimulationError(f"loop: the run's ratios {list(seen)} are not the modulator's "
                                      f"{sequence[clocked.size - 6:clocked.size - 1]} at that edge count")
    ratios = iter(sequence[clocked.size - 1:])
    loop = model_from_state(parameters, codes, scale, waves, vdd, start, ratios)

    # The model's reference edges are the run's measured ones. The model takes its next edge
    # from the reference period after START, half a period after an edge, so an offset past
    # half a period is taken a period early or that edge would be skipped.
    spans = reference_edges[:step_index] - reference_edges[0]
    offset = reference_edges[0] + np.median(spans - PERIOD * np.round(spans / PERIOD))
    loop.step_reference(start, (offset + PERIOD / 2) % PERIOD - PERIOD / 2)
    step_time = reference_edges[step_index] - PERIOD / 2
    stop = figures["response_edges"][-1] + PERIOD / 2
    model_edges = []
    while (upcoming := loop.next_feedback_edge()) < stop:
        if step_time is not None and upcoming > step_time:
            loop.step_reference(step_time, PHASE_STEP)
            step_time = None
            continue
        loop.advance(upcoming)
        loop.set_ratio(upcoming, next(ratios))
        model_edges.append(upcoming)
    model_edges = np.array(model_edges)
    return np.array([model_edges[np.argmin(np.abs(model_edges - edge))] - edge for edge in figures["response_edges"]])


def band_lock(parameters, codes):
    """Lock voltage and the local Kvco, with its sign, of the picked band's fitted curve."""
    grid = np.asarray(parameters.ring_vctrl, dtype=float)
    inside = (grid >= min(FIT_VCTRL)) & (grid <= max(FIT_VCTRL))
    curve = np.asarray(parameters.ring_frequency, dtype=float)[codes["pvt"], codes["band"]]
    return lock_point(grid[inside], curve[inside], RATIO * REFERENCE_HZ)


def transistor_loop(env, parameters, codes):
    """The whole transistor loop from the preset, held, stepped and compared with the model.

    PARAMETERS are the corner's loop parameters and CODES the PVT code and band as
    {"pvt": code, "band": band}. The lock voltage and Kvco come from that band's curve.
    """
    vdd = env["vdd"]
    vctrl_lock, kvco = band_lock(parameters, codes)
    slow_side = -1.0 if kvco > 0 else 1.0
    preset = vctrl_lock + slow_side * PRESET_OFFSET
    settle, predicted = settle_cycles(parameters, codes, preset)
    step_index = settle + HELD_CYCLES
    cycles = step_index + RESPONSE_CYCLES + 1

    first = first_feedback_edge(env, codes, preset) + PHASE_ERROR
    stop = first + (cycles - 0.5) * PERIOD + PHASE_STEP
    print(f"loop: the model settles in {predicted} cycles, so the run has {step_index} cycles before the step "
          f"and {RESPONSE_CYCLES + 1} after it, to {stop * 1e9:.0f} ns", file=sys.stderr)
    scale, waves = closed_run(env, "loop", codes, preset, reference_stimulus(vdd, first, cycles, step_index),
                              stop, 3600)

    step_time = first + (step_index - 0.5) * PERIOD
    figures = closed_loop_figures(scale, waves, vdd, step_time, HELD_CYCLES, RESPONSE_CYCLES)
    check_supplies(scale, waves["vref"], waves["vreg"], first, "loop", env["temp"])
    held = (scale >= figures["held_start"]) & (scale <= figures["held_stop"])
    figures["vref_v"] = float(np.mean(waves["vref"][held]))
    figures["vreg_v"] = float(np.mean(waves["vreg"][held]))

    # the fitted band against the held loop, at the held cycles' mean VCTRL
    grid = np.asarray(parameters.ring_vctrl, dtype=float)
    curve = np.asarray(parameters.ring_frequency, dtype=float)[codes["pvt"], codes["band"]]
    figures["ring_offset_pct"], figures["held_vctrl_v"] = ring_offset_pct(
        grid, curve, scale, waves["vctrl"], (figures["held_start"], figures["held_stop"]), RATIO * REFERENCE_HZ)
    held_gate = float(np.mean(waves["gate"][held]))
    clock = crossings(scale, waves["clock"], vdd / 2)
    clock = clock[(clock >= figures["held_start"]) & (clock <= figures["held_stop"])]
    print(f"loop: held cycles at VCTRL {figures['held_vctrl_v']:.4f} V, varactor gate {held_gate:.4f} V, ring "
          f"{(clock.size - 1) / (clock[-1] - clock[0]) / 1e6:.3f} MHz by its edges; the fit is "
          f"{figures['ring_offset_pct']:+.4f}% off {RATIO * REFERENCE_HZ / 1e6:.1f} MHz", file=sys.stderr)

    # REVERSAL
    # The C1 node first moves further to the slow side, away from lock, and must turn back.
    reference_edges = crossings(scale, waves["refclk"], vdd / 2)
    feedback_edges = crossings(scale, waves["fbclk"], vdd / 2)
    initial = feedback_edges[feedback_edges > reference_edges[0] - PERIOD / 2][0] - reference_edges[0]
    if initial > -0.9 * PHASE_ERROR:
        raise ngspice.SimulationError(f"loop: the first divider edge is {initial * 1e12:+.0f} ps from the reference, "
                                      f"not {PHASE_ERROR * 1e9:.1f} ns ahead")
    errors = phase_errors(reference_edges, feedback_edges)
    late = np.nonzero(errors > 0)[0]
    settling = scale < figures["held_start"]
    away = slow_side * (waves["zero"][settling] - preset)
    turn = scale[settling][np.argmax(away)]
    figures["c1_reversal_mv"] = float(away.max() * 1e3)
    print(f"loop: first divider edge {-initial * 1e9:.2f} ns early; C1 went {figures['c1_reversal_mv']:.1f} mV "
          f"further to the slow side and turned {(turn - first) / PERIOD:.1f} cycles in; the phase error first "
          f"came late at cycle {late[0] if late.size else 'none'}; settled after {figures['settle_cycles']} cycles, "
          f"{figures['held_cycles']} held with C1 at {figures['c1_slope_mv_per_us']:+.2f} mV/us "
          f"(bound {SLOPE_LIMIT / PERIOD * 1e-3:.2f})", file=sys.stderr)

    model = model_response(parameters, codes, scale, waves, vdd, figures, step_index)
    figures.update({
        "initial_phase_error_ps": initial * 1e12,
        "model_error_pct": model_error_pct(figures["response_errors"], model, figures["pre_step_errors"]),
        "vctrl_lock_v": vctrl_lock,
        "kvco_mhz_per_v": kvco / 1e6,
        "preset_v": preset,
        "band": codes["band"],
        "pvt_code": codes["pvt"],
    })
    return figures


def loop_rows(figures):
    """The bench's figures as (name, value) pairs, in print order."""
    names = ["locked", "static_phase_error_ps", "phase_error_max_ps", "settling_ns", "vctrl_min_v", "vctrl_max_v",
             "vctrl_drift_mv", "settle_cycles", "held_cycles", "c1_slope_mv_per_us", "c1_reversal_mv",
             "count_errors", "cycles_counted", "initial_phase_error_ps", "power_mw", "vref_v",
             "vreg_v", "band", "pvt_code", "preset_v", "vctrl_lock_v", "kvco_mhz_per_v", "held_vctrl_v",
             "ring_offset_pct", "model_error_pct"]
    return [(name, figures[name]) for name in names]
