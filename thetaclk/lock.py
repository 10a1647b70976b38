"""Lock figures of a closed-loop transient: phase error per reference cycle, settling and drift."""

import numpy as np

from thetaclk.divcount import count_errors, decode_ratios, edge_counts
from thetaclk.edges import crossings

PHASE_LIMIT = 2e-9      # held cycle within this of its reference edge
DRIFT_LIMIT = 5e-3      # cycle-averaged drift over the held cycles
HELD_CYCLES = 30
# The C1 node's bound is the drift bound over the 15 cycles between the centres of the two
# halves of 30 held cycles, so a held window of any length is judged as 30 cycles would be.
SLOPE_LIMIT = DRIFT_LIMIT / (HELD_CYCLES - HELD_CYCLES // 2)   # volts a reference cycle
# A span across the C1 node's overshoot reads a slope near zero, so settling is judged on short
# spans, two of the modulator's five-cycle patterns at 14.8.
SLOPE_SPAN = 10


def phase_errors(reference_edges, feedback_edges):
    """Feedback edge time minus the nearest reference edge, one value a reference edge.

    A reference edge with no feedback edge within half a reference period is an error of
    half a period with the sign of the nearer edge, so a missing edge can never read as lock.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size < 3 or feedback_edges.size < 1:
        raise ValueError("too few edges to measure phase")
    period = np.median(np.diff(reference_edges))
    index = np.searchsorted(feedback_edges, reference_edges)
    before = feedback_edges[np.clip(index - 1, 0, feedback_edges.size - 1)]
    after = feedback_edges[np.clip(index, 0, feedback_edges.size - 1)]
    error_before = before - reference_edges
    error_after = after - reference_edges
    error = np.where(np.abs(error_before) < np.abs(error_after), error_before, error_after)
    return np.clip(error, -period / 2, period / 2)


def cycle_means(time, value, edges):
    """Mean of VALUE over each interval between consecutive EDGES."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    means = []
    for start, stop in zip(edges[:-1], edges[1:]):
        grid = np.linspace(start, stop, 65)
        means.append(np.interp(grid, time, value).mean())
    return np.array(means)


def half_slope(means):
    """Slope of cycle means a cycle, from the difference of the means of their two halves."""
    means = np.asarray(means, dtype=float)
    half = means.size // 2
    if half < 1:
        raise ValueError("a slope needs two or more cycle means")
    return float((means[-half:].mean() - means[:half].mean()) / (means.size - half))


def settled_edge(errors, zero_means, held=HELD_CYCLES):
    """First reference edge from which every phase error stays within PHASE_LIMIT and the C1
    node's slope over every SLOPE_SPAN cycles within SLOPE_LIMIT, or None when fewer than HELD
    edges would follow it.

    ERRORS holds one phase error a reference edge and ZERO_MEANS the C1 node's mean over the
    cycle that ends at each edge (the first one is not read).
    """
    errors = np.asarray(errors, dtype=float)
    zero_means = np.asarray(zero_means, dtype=float)
    if errors.shape != zero_means.shape:
        raise ValueError(f"{errors.size} phase errors against {zero_means.size} cycle means")
    outside = [edge for edge in range(1, errors.size) if abs(errors[edge]) > PHASE_LIMIT or (
        edge + SLOPE_SPAN <= errors.size and abs(half_slope(zero_means[edge:edge + SLOPE_SPAN])) > SLOPE_LIMIT)]
    start = outside[-1] + 1 if outside else 1
    return start if errors.size - start >= held else None


def settling_time(errors, reference_edges, limit=PHASE_LIMIT):
    """Time from the first reference edge to the one after which every error stays within LIMIT."""
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= len(reference_edges):
        return float("inf")
    return reference_edges[outside[-1] + 1] - reference_edges[0]


def lock_figures(time, vctrl, reference_edges, feedback_edges, held=HELD_CYCLES, zero=None):
    """Figures of the last HELD reference cycles of a run.

    With the C1 node's wave ZERO the held cycles are judged on its slope. VCTRL's drift is then
    only printed, because over more than HELD_CYCLES it grows with the window's length.
    """
    errors = phase_errors(reference_edges, feedback_edges)
    if errors.size < held + 1:
        raise ValueError(f"only {errors.size} reference cycles, {held + 1} needed")
    held_errors = errors[-held:]
    held_edges = reference_edges[-held - 1:]
    averages = cycle_means(time, vctrl, held_edges)

    # Drift compares the two halves of the held cycles, because the modulator moves single
    # cycle means by tens of millivolts in a pattern that a fitted slope would read as drift.
    half = averages.size // 2
    drift = abs(averages[-half:].mean() - averages[:half].mean())
    window = (time >= held_edges[0]) & (time <= held_edges[-1])
    figures = {}
    if zero is None:
        steady = drift < DRIFT_LIMIT
    else:
        slope = half_slope(cycle_means(time, zero, held_edges))
        steady = abs(slope) <= SLOPE_LIMIT
        figures["c1_slope_mv_per_us"] = float(slope / np.median(np.diff(held_edges)) * 1e-3)
    locked = bool(np.all(np.abs(held_errors) <= PHASE_LIMIT) and steady)
    return figures | {
        "locked": int(locked),
        "static_phase_error_ps": float(held_errors.mean() * 1e12),
        "phase_error_max_ps": float(np.abs(held_errors).max() * 1e12),
        "vctrl_drift_mv": float(drift * 1e3),
        "vctrl_min_v": float(vctrl[window].min()),
        "vctrl_max_v": float(vctrl[window].max()),
        "settling_ns": float(settling_time(errors, reference_edges) * 1e9),
    }


def closed_loop_figures(time, waves, vdd, step_time, held=HELD_CYCLES, response=25):
    """Lock, count, power and phase-step figures of a closed-loop run on transistors.

    WAVES maps refclk, fbclk, vctrl, supply (current into the loop's supply), clock (the
    divider input) and p (five bit waveforms, LSB first) onto the samples at TIME. The reference
    phase step is applied at STEP_TIME, and the run must hold RESPONSE reference cycles after it.
    Without the C1 node's wave (zero) the held cycles are the last HELD reference cycles before
    the step. With it they run from the first edge after which HELD cycles pass (settled_edge)
    to the step, and a run in which no such edge comes before the step fails.
    """
    time = np.asarray(time, dtype=float)
    half = vdd / 2
    reference_edges = crossings(time, waves["refclk"], half)
    feedback_edges = crossings(time, waves["fbclk"], half)
    clock_edges = crossings(time, waves["clock"], half)
    before = reference_edges[reference_edges < step_time]
    after = reference_edges[reference_edges >= step_time]
    if before.size < held + 2:
        raise ValueError(f"{before.size} reference edges before the step, {held + 2} needed")
    if after.size < response:
        raise ValueError(f"{after.size} reference edges after the step, {response} needed")
    zero = waves.get("zero")
    settle = None
    if zero is not None:
        zero = np.asarray(zero, dtype=float)
        means = np.concatenate([[np.nan], cycle_means(time, zero, before)])
        settle = settled_edge(phase_errors(before, feedback_edges), means, held)
        if settle is None:
            raise ValueError(f"the loop never holds {held} cycles within {PHASE_LIMIT * 1e9:g} ns and "
                             f"{SLOPE_LIMIT * 1e3:.3f} mV a cycle on C1 in the {before.size} cycles before the step")
        held = before.size - settle
    figures = lock_figures(time, np.asarray(waves["vctrl"], dtype=float), before, feedback_edges, held, zero)
    if settle is not None:
        figures["settle_cycles"] = int(settle)
        figures["held_cycles"] = int(held)

    # counts from the first reference edge, since the ring starts from a held phase
    counted = feedback_edges[(feedback_edges > reference_edges[0]) & (feedback_edges < clock_edges[-1])]
    lengths = edge_counts(clock_edges, counted)
    ratios = decode_ratios(time, waves["p"], (counted[:-1] + counted[1:]) / 2, vdd)
    figures["count_errors"] = count_errors(lengths, ratios)
    figures["cycles_counted"] = int(lengths.size)

    held_start, held_stop = before[-held - 1], before[-1]
    inside = time[(time > held_start) & (time < held_stop)]
    span = np.concatenate([[held_start], inside, [held_stop]])
    supply = np.interp(span, time, np.asarray(waves["supply"], dtype=float))
    figures["power_mw"] = float(-np.trapezoid(supply, span) / (held_stop - held_start) * vdd * 1e3)
    figures["held_start"] = float(held_start)
    figures["held_stop"] = float(held_stop)
    figures["locked"] = int(figures["locked"] == 1 and figures["count_errors"] == 0)

    errors = phase_errors(reference_edges, feedback_edges)
    figures["pre_step_errors"] = errors[before.size - held:before.size]
    figures["response_errors"] = errors[before.size:before.size + response]
    figures["response_edges"] = after[:response]
    return figures


def lock_point(controls, frequencies, target):
    """Control voltage where a ring curve meets TARGET, and the curve's slope there.

    The slope keeps its sign, so a ring whose frequency rises with control reads a positive
    gain. A curve that is not monotonic, or that misses TARGET, fails.
    """
    controls = np.asarray(controls, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if controls.ndim != 1 or controls.size < 2 or controls.shape != frequencies.shape:
        raise ValueError("need one frequency for each of two or more control voltages")
    if not (np.all(np.isfinite(controls)) and np.all(np.isfinite(frequencies))) or np.any(np.diff(controls) <= 0):
        raise ValueError("control voltages must be finite and rising")
    slopes = np.diff(frequencies) / np.diff(controls)
    if np.any(slopes == 0) or np.any(np.sign(slopes) != np.sign(slopes[0])):
        raise ValueError(f"the curve is not monotonic: {np.round(frequencies / 1e6, 2)} MHz")
    for index in range(controls.size - 1):
        low, high = sorted(frequencies[index:index + 2])
        if low <= target <= high:
            return float(controls[index] + (target - frequencies[index]) / slopes[index]), float(slopes[index])
    raise ValueError(f"the curve spans {frequencies.min() / 1e6:.1f} to {frequencies.max() / 1e6:.1f} MHz, "
                     f"not {target / 1e6:.1f}")


def model_error_pct(transistor, model, baseline):
    """Model against transistors on a phase-step response, in percent.

    TRANSISTOR and MODEL are the per-cycle phase errors of the same reference cycles after the
    step, and BASELINE the transistor's errors over cycles before it. The error is the rms
    difference of the two responses over the rms of the transistor response's deviation from
    its pre-step mean.
    """
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    baseline = np.asarray(baseline, dtype=float)
    if transistor.ndim != 1 or transistor.size < 2 or transistor.shape != model.shape:
        raise ValueError(f"{transistor.size} transistor cycles against {model.size} model cycles")
    if baseline.size < 2:
        raise ValueError("too few cycles before the step")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model)) and np.all(np.isfinite(baseline))):
        raise ValueError("phase errors are not finite")
    deviation = np.sqrt(np.mean((transistor - baseline.mean()) ** 2))
    if deviation <= 0:
        raise ValueError("the transistor response does not move")
    return float(100 * np.sqrt(np.mean((model - transistor) ** 2)) / deviation)


def ring_offset_pct(grid, curve, time, control, window, frequency):
    """Frequency of a fitted ring curve against the held loop's, in percent.

    GRID and CURVE are the fitted curve of the band (control voltage, frequency), read between
    its points as the model reads it. CONTROL over TIME is the loop's control voltage, WINDOW
    the (start, stop) of its held cycles and FREQUENCY the held loop's mean frequency. The curve
    is read at the time-weighted mean of CONTROL over the window. Returns the offset, above zero
    when the fit runs the ring faster than the loop does, and that mean.
    """
    grid = np.asarray(grid, dtype=float)
    curve = np.asarray(curve, dtype=float)
    time = np.asarray(time, dtype=float)
    control = np.asarray(control, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or grid.shape != curve.shape:
        raise ValueError("need one frequency for each of two or more control voltages")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(curve)) and np.all(curve > 0)) or np.any(np.diff(grid) <= 0):
        raise ValueError("the curve must be finite and positive on rising control voltages")
    if time.ndim != 1 or time.shape != control.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(control))):
        raise ValueError("time and control must be finite arrays of one length")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise from sample to sample")
    start, stop = (float(value) for value in window)
    inside = time[(time > start) & (time < stop)]
    if not (time[0] <= start < stop <= time[-1]) or inside.size < 2:
        raise ValueError(f"the window {start:g} to {stop:g} s does not lie in the run")
    if not frequency > 0 or not np.isfinite(frequency):
        raise ValueError(f"the held frequency {frequency!r} is not positive")
    span = np.concatenate([[start], inside, [stop]])
    mean = float(np.trapezoid(np.interp(span, time, control), span) / (stop - start))
    if not grid[0] <= mean <= grid[-1]:
        raise ValueError(f"the held control voltage {mean:.4f} V lies outside the curve's {grid[0]:g} to {grid[-1]:g} V")
    return float(100 * (np.interp(mean, grid, curve) / frequency - 1)), mean
