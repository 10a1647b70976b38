"""Whether a ring oscillates at the end of a record, and since when."""

import numpy as np


def swing_edges(time, value, threshold):
    """Rising and falling passes of VALUE through +-THRESHOLD, with hysteresis between them.

    A rising edge is the interpolated instant VALUE reaches +THRESHOLD after it was last at
    or below -THRESHOLD, and a falling edge the reverse, so a wave that never swings past
    both levels has no edges. Returns (rising, falling) as arrays of times.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal arrays of two samples or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("time or value holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise from sample to sample")
    if not threshold > 0:
        raise ValueError("the threshold must be positive")

    rising, falling = [], []
    state = 0
    for index in range(1, time.size):
        before, after = value[index - 1], value[index]
        if state <= 0 and after >= threshold and before < threshold:
            if state < 0:
                rising.append(_interpolate(time, value, index, threshold))
            state = 1
        elif state >= 0 and after <= -threshold and before > -threshold:
            if state > 0:
                falling.append(_interpolate(time, value, index, -threshold))
            state = -1
    return np.array(rising), np.array(falling)


def _interpolate(time, value, index, level):
    share = (level - value[index - 1]) / (value[index] - value[index - 1])
    return float(time[index - 1] + share * (time[index] - time[index - 1]))


def oscillation_start(time, value, threshold, cycles=5, tolerance=0.25):
    """(start, frequency) of the steady oscillation that lasts to the end of the record, or None.

    The steady part is the run of periods between rising edges, at the end of the record,
    that each lie within TOLERANCE of the median of the last CYCLES periods. It must hold
    at least CYCLES periods, and its last edges must reach the end of the record, so a ring
    that stopped is not oscillating. START is the first rising edge of that run.
    """
    rising, falling = swing_edges(time, value, threshold)
    if rising.size < cycles + 1 or falling.size < cycles:
        return None
    periods = np.diff(rising)
    period = float(np.median(periods[-cycles:]))
    end = float(np.asarray(time, dtype=float)[-1])
    if end - max(rising[-1], falling[-1]) > 1.5 * period:
        return None
    first = periods.size
    while first > 0 and abs(periods[first - 1] / period - 1) <= tolerance:
        first -= 1
    if periods.size - first < cycles:
        return None
    return float(rising[first]), 1.0 / period
