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
from thetaclk.lock import (DRIFT_LIMIT, HELD_CYCLES, PHASE_LIMIT, closed_loop_figures, lock_point,  # noqa: E402
                           model_error_pct, ring_offset_pct)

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
PHASE_ERROR = 4.5e-9      # first divider edge this late on the first reference edge
PHASE_STEP = 2e-9         # reference delay
RESPONSE_CYCLES = 25
MODEL_LEAD_CYCLES = 3     # model starts this many cycles before the step
SETTLE_MARGIN = 1.2
# The transistor loop's filter zero leaves a slow tail that the model, started 50 mV from a
# lock point it knows exactly, underrates: at ss a run of 20 settling cycles still drifted
# 7.1 mV over the held cycles. 45 cycles is about one zero time constant.
SETTLE_LEAST, SETTLE_MOST = 45, 90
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
    """Per-cycle phase errors and mid-cycle VCTRL of the model from the bench's preset start."""
    loop = Loop(parameters, vctrl=preset, time=0.0)
    loop.set_ratio(0.0, MASH_RESET_RATIO)
    loop.set_controls(0.0, enable=1, band=codes["band"], pvt=codes["pvt"], cp_en=1, force=0)
    first = loop.next_feedback_edge()
    loop.step_reference(0.0, first - PHASE_ERROR)
    reference = first - PHASE_ERROR + PERIOD * np.arange(cycles)
    ratios = iter(mash_ratios(4 * cycles))
    feedback, vctrl = [], []
    for edge in reference:
        while (upcoming := loop.next_feedback_edge()) < edge + PERIOD / 2:
            loop.advance(upcoming)
            loop.set_ratio(upcoming, next(ratios))
            feedback.append(upcoming)
        loop.advance(edge + PERIOD / 2)
        vctrl.append(loop.vctrl)
    return reference, np.array(feedback), np.array(vctrl)


def settle_cycles(parameters, codes, preset, held=HELD_CYCLES):
    """Reference cycles the model needs before HELD cycles that pass with margin, times SETTLE_MARGIN.

    The modulator alone moves single cycles by about 1.3 ns, so the phase margin is a fifth of
    the limit and the drift margin half of it.
    """
    reference, feedback, vctrl = model_acquisition(parameters, codes, preset, SETTLE_MOST + held)
    errors = np.array([feedback[np.argmin(np.abs(feedback - edge))] - edge for edge in reference])
    for start in range(SETTLE_MOST):
        window = vctrl[start:start + held]
        drift = abs(window[held // 2:].mean() - window[:held - held // 2].mean())
        if np.abs(errors[start:start + held]).max() < 0.8 * PHASE_LIMIT and drift < DRIFT_LIMIT / 2:
            return int(min(max(math.ceil(start * SETTLE_MARGIN), SETTLE_LEAST), SETTLE_MOST)), start
    raise ngspice.SimulationError(f"the model does not settle within {SETTLE_MOST} cycles from the preset")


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

    The reference must lead it by PHASE_ERROR, because a divider edge ahead of the first
    reference edge would pump VCTRL up until that edge.
    """
    scale, waves = closed_run(env, "first_edge", codes, preset, "vrefsource refsource 0 0\n", FIRST_EDGE_STOP, 900)
    edges = crossings(scale, waves["fbclk"], env["vdd"] / 2)
    if edges.size == 0:
        raise ngspice.SimulationError(f"first_edge: no divider edge in {FIRST_EDGE_STOP * 1e9:.0f} ns")
    if edges[0] < PHASE_ERROR + 1e-9:
        raise ngspice.SimulationError(f"first_edge: the divider's first edge at {edges[0] * 1e9:.2f} ns leaves no "
                                      f"room for a reference edge {PHASE_ERROR * 1e9:.1f} ns ahead")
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

    # the model's reference edges are the run's measured ones
    spans = reference_edges[:step_index] - reference_edges[0]
    offset = reference_edges[0] + np.median(spans - PERIOD * np.round(spans / PERIOD))
    loop.step_reference(start, offset % PERIOD)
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

    first = first_feedback_edge(env, codes, preset) - PHASE_ERROR
    stop = first + (cycles - 0.5) * PERIOD + PHASE_STEP
    print(f"loop: model settles in {predicted} cycles, run of {settle} settling, {HELD_CYCLES} held and "
          f"{RESPONSE_CYCLES + 1} response cycles to {stop * 1e9:.0f} ns", file=sys.stderr)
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

    reference_edges = crossings(scale, waves["refclk"], vdd / 2)
    feedback_edges = crossings(scale, waves["fbclk"], vdd / 2)
    initial = feedback_edges[feedback_edges > reference_edges[0] - PERIOD / 2][0] - reference_edges[0]
    if initial < 4e-9:
        raise ngspice.SimulationError(f"loop: the first phase error is only {initial * 1e12:.0f} ps")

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
             "vctrl_drift_mv", "count_errors", "cycles_counted", "initial_phase_error_ps", "power_mw", "vref_v",
             "vreg_v", "band", "pvt_code", "preset_v", "vctrl_lock_v", "kvco_mhz_per_v", "held_vctrl_v",
             "ring_offset_pct", "model_error_pct"]
    return [(name, figures[name]) for name in names]
