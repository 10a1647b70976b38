"""Start-up and settling of slow nodes (bias, reference, regulator)."""

import numpy as np


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal arrays of two samples or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("time or value holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise from sample to sample")
    return time, value


def settling_time(time, value, final, tolerance, start):
    """Time from START until VALUE enters FINAL +- TOLERANCE and stays there to the end.

    Between samples the wave is taken as a straight line, so the instant it enters the band
    is interpolated. A wave that is outside the band at its last sample never settled and
    raises, as does a START outside the record.
    """
    time, value = _arrays(time, value)
    if tolerance <= 0:
        raise ValueError("the tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    error = np.abs(value - final)
    if error[-1] > tolerance:
        raise ValueError(f"never settled: {error[-1]:.3g} from the final value at the end of the record")
    outside = np.nonzero(error > tolerance)[0]
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    share = (error[index] - tolerance) / (error[index] - error[index + 1])
    entry = time[index] + share * (time[index + 1] - time[index])
    return float(max(entry - start, 0.0))


def first_crossing(time, value, level):
    """Interpolated first instant VALUE rises through LEVEL, for an enable or a supply."""
    time, value = _arrays(time, value)
    above = np.nonzero(value >= level)[0]
    if above.size == 0:
        raise ValueError(f"never reaches {level:g}")
    index = above[0]
    if index == 0:
        return float(time[0])
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def end_mean(time, value, window):
    """Time average of VALUE over the last WINDOW seconds of the record.

    Trapezoidal integration steps alternate the current of a capacitive node from step to
    step, so a current is read as this mean and never as its last sample.
    """
    time, value = _arrays(time, value)
    start = time[-1] - window
    if window <= 0 or start < time[0]:
        raise ValueError(f"a window of {window:g} s does not fit the record")
    inside = time > start
    edge = np.interp(start, time, value)
    times = np.concatenate(([start], time[inside]))
    values = np.concatenate(([edge], value[inside]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / window)


def outside_window(name, value, window):
    """A reason when VALUE lies outside WINDOW (low, high), else None. A missing value fails."""
    low, high = window
    if low >= high:
        raise ValueError(f"{name}: window {window} is empty")
    if value is None or not np.isfinite(value):
        return f"{name} has no value"
    if not low <= value <= high:
        return f"{name} = {value:.4g}, outside {low:g} to {high:g}"
    return None


def disagreements(state, reference, tolerance):
    """Reasons for every name in TOLERANCE whose value in STATE lies further than that from REFERENCE."""
    reasons = []
    for name, limit in tolerance.items():
        if name not in state or name not in reference:
            reasons.append(f"{name} is missing")
        elif not abs(state[name] - reference[name]) <= limit:
            reasons.append(f"{name} ends at {state[name]:.5g}, the operating point has {reference[name]:.5g}")
    return reasons
