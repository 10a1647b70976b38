"""Supply pushing of an oscillator from edge times and supply waveforms."""

from dataclasses import dataclass

import numpy as np


def _checked(values, name, minimum):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < minimum:
        raise ValueError(f"{name} needs {minimum} samples or more, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds values that are not finite")
    return values


def cycle_frequency(edges):
    """Frequency of every cycle between consecutive edges, at the cycle's midpoint."""
    edges = _checked(edges, "edges", 3)
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise ValueError("edge times must rise")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / periods


def tone(time, value, frequency):
    """Mean, amplitude and phase of the FREQUENCY component of VALUE sampled at TIME.

    Least squares on mean + slope + cosine + sine, so a slow drift does not leak
    into the tone. The samples may be spaced unevenly and should span at least
    one period of the tone. The phase is that of a cosine at time zero.
    """
    time = _checked(time, "time", 8)
    value = _checked(value, "value", 8)
    if time.shape != value.shape:
        raise ValueError("time and value differ in length")
    if not frequency > 0:
        raise ValueError("tone frequency must be positive")
    span = time[-1] - time[0]
    if span * frequency < 1:
        raise ValueError("samples span less than one period of the tone")

    omega = 2 * np.pi * frequency
    centre = time - time[0] - span / 2
    basis = np.column_stack([np.ones_like(time), centre / span, np.cos(omega * time), np.sin(omega * time)])
    (mean, _, cosine, sine), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return mean, float(np.hypot(cosine, sine)), float(np.arctan2(-sine, cosine))


def pushing_static(frequency_low, frequency_high, supply_low, supply_high):
    """Relative frequency change over relative supply change, as a magnitude (% per %)."""
    values = _checked([frequency_low, frequency_high, supply_low, supply_high], "frequencies and supplies", 4)
    if np.any(values <= 0):
        raise ValueError("frequencies and supplies must be positive")
    if supply_high == supply_low:
        raise ValueError("the two supplies are equal")
    frequency_share = (frequency_high - frequency_low) / (0.5 * (frequency_high + frequency_low))
    supply_share = (supply_high - supply_low) / (0.5 * (supply_high + supply_low))
    return abs(frequency_share / supply_share)


def pushing_tone(edges, supply_time, supply, frequency, start=None):
    """Pushing at FREQUENCY (% per %) from oscillator edges and the supply waveform.

    The relative frequency modulation comes from the per-cycle frequency, the
    relative supply modulation from the supply samples, both fitted from START on.
    """
    middle, cycle = cycle_frequency(edges)
    supply_time = _checked(supply_time, "supply time", 8)
    supply = _checked(supply, "supply", 8)
    if start is not None:
        keep = middle >= start
        middle, cycle = middle[keep], cycle[keep]
        keep = supply_time >= start
        supply_time, supply = supply_time[keep], supply[keep]

    frequency_mean, frequency_swing, _ = tone(middle, cycle, frequency)
    supply_mean, supply_swing, _ = tone(supply_time, supply, frequency)
    if supply_swing <= 1e-6 * abs(supply_mean):
        raise ValueError("the supply carries no tone at the given frequency")
    return (frequency_swing / frequency_mean) / (supply_swing / supply_mean)


def rejection_db(output_swing, supply_swing):
    """Supply rejection in dB (positive when the output moves less than the supply)."""
    if not (output_swing > 0 and supply_swing > 0):
        raise ValueError("swings must be positive")
    return float(-20 * np.log10(output_swing / supply_swing))


# SUPPLY LEVELS OF ONE RUN
DRIFT_LIMIT = 5e-5  # frequency change over a level's window, relative
WINDOW_EDGES = 8  # fewest edges a window may hold


@dataclass(frozen=True)
class Level:
    """SHARE of the nominal supply, reached by a ramp from RAMP on, measured from START to STOP."""

    name: str
    share: float
    ramp: float
    start: float
    stop: float


def staircase(steps, lead, edge, settle, window):
    """Levels in the order of STEPS, (name, share) pairs, each measured over WINDOW.

    The first level is measured from LEAD on. Every later one starts with a supply ramp of
    EDGE and is measured SETTLE after the ramp ends.
    """
    if not steps:
        raise ValueError("no levels")
    if min(lead, edge, settle, window) <= 0:
        raise ValueError("lead, edge, settle and window must be positive")
    names = [name for name, _ in steps]
    if len(set(names)) != len(names):
        raise ValueError(f"level names repeat: {names}")
    levels, time = [], 0.0
    for index, (name, share) in enumerate(steps):
        ramp = time
        start = lead if index == 0 else ramp + edge + settle
        levels.append(Level(name, float(share), ramp, start, start + window))
        time = start + window
    return levels


def supply_points(levels, nominal, edge):
    """PWL points (time, volts) of the supply that LEVELS describe."""
    points = [(0.0, nominal * (1 + levels[0].share))]
    for before, level in zip(levels, levels[1:]):
        points.append((level.ramp, nominal * (1 + before.share)))
        points.append((level.ramp + edge, nominal * (1 + level.share)))
    points.append((levels[-1].stop, nominal * (1 + levels[-1].share)))
    return points


def window_mean(time, value, start, stop):
    """Time average of VALUE from START to STOP, for samples spaced unevenly."""
    time = _checked(time, "time", 2)
    value = _checked(value, "value", 2)
    if time.shape != value.shape:
        raise ValueError("time and value differ in length")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")
    if not (stop > start and time[0] <= start and time[-1] >= stop):
        raise ValueError(f"samples from {time[0]:.4g} to {time[-1]:.4g} s do not cover {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)) / (stop - start))


def window_frequency(edges, start, stop):
    """Mean frequency of the edges from START to STOP and its drift over the window.

    Edge times are fitted as a quadratic in the edge count, which takes the frequency as
    linear in time. The drift is the fitted frequency change over STOP - START, relative to
    the mean. Fitting the edge times instead of each cycle's frequency keeps the solver's
    edge errors from being differenced twice.
    """
    edges = _checked(edges, "edges", 3)
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must rise")
    if not stop > start:
        raise ValueError(f"window from {start:.4g} to {stop:.4g} s is empty")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < WINDOW_EDGES:
        raise ValueError(f"{inside.size} edges from {start:.4g} to {stop:.4g} s, at least {WINDOW_EDGES} needed")
    cycles = inside.size - 1
    period = (inside[-1] - inside[0]) / cycles
    curve = np.polyfit(np.arange(inside.size), inside, 2)[0]
    return 1 / period, float(-2 * curve * (stop - start) / period**2)


@dataclass(frozen=True)
class Reading:
    level: Level
    frequency: float
    drift: float
    supply: float
    vreg: float


def read_levels(levels, trains, time, supply, vreg):
    """One Reading a level, by level name, from one or more edge TRAINS of the same clock.

    Frequency and drift are the means over the trains. The rising and falling edges of one
    output read drifts whose solver errors run nearly opposite, so their mean scatters about
    a third as much as either alone.
    """
    if not trains:
        raise ValueError("no edge trains")
    readings = {}
    for level in levels:
        frequency, drift = np.mean([window_frequency(edges, level.start, level.stop) for edges in trains], axis=0)
        readings[level.name] = Reading(
            level, float(frequency), float(drift),
            window_mean(time, supply, level.start, level.stop),
            window_mean(time, vreg, level.start, level.stop),
        )
    return readings


def check_drift(readings, limit=DRIFT_LIMIT):
    """Fail the run when a level's frequency still drifts by more than LIMIT over its window."""
    if not readings:
        raise ValueError("no levels to check")
    moving = [f"{name} {reading.drift * 100:+.4f}%" for name, reading in readings.items() if not abs(reading.drift) <= limit]
    if moving:
        raise ValueError(f"frequency still drifts over its window, limit {limit * 100:.4f}%: " + ", ".join(moving))


def level_pair(readings, high="high", low="low"):
    """The high and low supply levels, checked against their measured supplies."""
    missing = [name for name in (high, low) if name not in readings]
    if missing:
        raise ValueError(f"levels missing: {', '.join(missing)}")
    upper, lower = readings[high], readings[low]
    if not (upper.level.share > 0 > lower.level.share and upper.supply > lower.supply):
        raise ValueError(f"level {high} must sit above level {low} in share and measured supply")
    return upper, lower


def return_ppm(readings, first="nominal", last="return"):
    """Frequency of the last nominal level against the first, in ppm."""
    missing = [name for name in (first, last) if name not in readings]
    if missing:
        raise ValueError(f"levels missing: {', '.join(missing)}")
    if readings[first].level.share != 0 or readings[last].level.share != 0:
        raise ValueError("return_ppm compares two nominal levels")
    return 1e6 * (readings[last].frequency / readings[first].frequency - 1)


def vreg_gain(before, after):
    """Frequency change over VREG change between two levels at one supply (Hz per volt)."""
    if before.level.share != after.level.share:
        raise ValueError("the gain needs two levels at the same supply")
    step = after.vreg - before.vreg
    if not abs(step) >= 5e-6:
        raise ValueError(f"VREG moved {step * 1e6:.2f} uV between {before.level.name} and {after.level.name}, too little for a gain")
    return (after.frequency - before.frequency) / step


def settled_pushing(upper, lower, gain, owed_upper, owed_lower):
    """Pushing (% per %) with the VREG that slow nodes still owe each level added through GAIN.

    OWED is the settled VREG at the level's supply minus VREG in its window.
    """
    return pushing_static(
        lower.frequency + gain * owed_lower, upper.frequency + gain * owed_upper, lower.supply, upper.supply
    )


def owed_vreg(levels, time, vreg, settled):
    """VREG that slow nodes still owe each level, by level name.

    SETTLED maps a level's share to VREG at the operating point of that supply. Both the
    settled and the windowed VREG are taken from the first level's, so the small offset
    between a DC solution and a transient does not enter.
    """
    missing = [level.name for level in levels if level.share not in settled]
    if missing:
        raise ValueError(f"no settled VREG for levels {', '.join(missing)}")
    first = levels[0]
    reference = window_mean(time, vreg, first.start, first.stop)
    owed = {}
    for level in levels:
        moved = window_mean(time, vreg, level.start, level.stop) - reference
        owed[level.name] = settled[level.share] - settled[first.share] - moved
    return owed
