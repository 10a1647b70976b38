"""Reference spur and pump charge from the detector and pump bench."""

import numpy as np

from thetaclk.edges import crossings

POINTS_PER_PERIOD = 512


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, value


def harmonics(time, value, frequency, count=3, start=None, periods=None):
    """Amplitudes of the first COUNT harmonics of FREQUENCY in VALUE.

    The window holds whole periods from START (default: as many as fit before the end).
    The waveform is resampled on a uniform grid, because the simulator's steps crowd
    around the edges, and fitted by least squares with an offset and a linear drift,
    so a slow slope of the control voltage does not leak into the harmonics.
    """
    time, value = _checked(time, value)
    if frequency <= 0 or count < 1:
        raise ValueError("frequency and count must be positive")
    period = 1.0 / frequency
    start = time[0] if start is None else float(start)
    if periods is None:
        periods = int(np.floor((time[-1] - start) / period * (1 + 1e-9)))
    if periods < 1 or start < time[0] or start + periods * period > time[-1] * (1 + 1e-12):
        raise ValueError("the window does not hold a whole period inside the data")

    grid = start + np.arange(periods * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    sample = np.interp(grid, time, value)
    phase = 2 * np.pi * frequency * (grid - start)
    columns = [np.ones_like(grid), (grid - start) / period]
    for order in range(1, count + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), sample, rcond=None)[0]
    return np.hypot(solution[2::2], solution[3::2])


def spur_dbc(amplitude, kvco, frequency, order=1):
    """Sideband of a sinusoidal control ripple, narrowband FM: 20 log10(beta / 2).

    beta = |kvco| * amplitude / (order * frequency), with kvco in Hz/V and the ripple
    of AMPLITUDE volts at ORDER times FREQUENCY.
    """
    if amplitude <= 0 or kvco == 0 or frequency <= 0 or order < 1:
        raise ValueError("amplitude, kvco, frequency and order must be nonzero and positive")
    beta = abs(kvco) * amplitude / (order * frequency)
    return 20 * np.log10(beta / 2)


def worst_spur_dbc(time, value, frequency, kvco, count=3, start=None, periods=None):
    """Largest spur over the first COUNT harmonics, with its order."""
    return worst_of(harmonics(time, value, frequency, count, start, periods), kvco, frequency)


def window_charges(time, current, starts, length):
    """Charge of CURRENT in windows of LENGTH from each of STARTS (trapezoid rule)."""
    time, current = _checked(time, current)
    charges = []
    for start in starts:
        stop = start + length
        if start < time[0] or stop > time[-1]:
            raise ValueError(f"window {start:g} to {stop:g} lies outside the data")
        inside = (time > start) & (time < stop)
        grid = np.concatenate(([start], time[inside], [stop]))
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def charge_error_pct(charge, baseline, current, width):
    """Error of a pulse's charge against current * width, in percent.

    The charge is taken against BASELINE, the charge of a cycle with aligned inputs at the
    same control voltage, so the reset overlap and switch feedthrough common to every cycle
    drop out and what remains is the pump's gain over the pulse.
    """
    if current == 0 or width == 0:
        raise ValueError("current and width must be nonzero")
    return 100 * ((charge - baseline) / (current * width) - 1)


def pulse_width(time, value, level, start, stop):
    """Width of the one high pulse of VALUE that rises between START and STOP."""
    time, value = _checked(time, value)
    rising = crossings(time, value, level, rising=True)
    falling = crossings(time, value, level, rising=False)
    rising = rising[(rising >= start) & (rising < stop)]
    if rising.size != 1:
        raise ValueError(f"{rising.size} rising edges between {start:g} and {stop:g}, expected one")
    falling = falling[falling > rising[0]]
    if falling.size == 0:
        raise ValueError("the pulse never falls")
    return falling[0] - rising[0]


# FRACTIONAL SPUR
KICK_TIME_CONSTANTS = (0.5e-9, 2e-9, 8e-9, 30e-9, 100e-9)


def modulator_errors(ratio, cycles, skip=64):
    """Feedback edge offsets in ring periods under the MASH at RATIO, in lock.

    The feedback edge of cycle k sits sum(p) - k * RATIO ring periods after its reference
    edge. The ratios come from model.mash from reset, the first SKIP are dropped, and the
    mean of the rest is removed, since the loop's static offset takes it up.
    """
    from model import mash

    integer = int(np.floor(ratio))
    if cycles < 1 or skip < 0:
        raise ValueError("need one cycle or more and a skip of zero or more")
    ratios = mash.ratios(integer, mash.fraction_code(ratio - integer), cycles + skip)
    errors = np.cumsum(ratios - ratio)[skip:]
    return errors - errors.mean()


def representative_window(errors, length, lead=0):
    """Start of the LENGTH cycles of ERRORS whose mean square and mean come nearest the whole's.

    A short run of a pattern that never repeats holds more or less than its share of large
    errors, and the reference ripple grows with the mean square error. The window starts at
    LEAD or later, so LEAD cycles can run ahead of it.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a finite sequence")
    if length < 2 or lead < 0 or lead + length > errors.size:
        raise ValueError(f"a window of {length} after {lead} does not fit {errors.size} errors")
    square = np.mean(errors ** 2)
    if square == 0:
        raise ValueError("the errors are all zero")
    scores = []
    for start in range(lead, errors.size - length + 1):
        window = errors[start:start + length]
        scores.append(abs(np.mean(window ** 2) / square - 1) + abs(np.mean(window)) / np.sqrt(square))
    return lead + int(np.argmin(scores))


def periodic_ripple(time, value, frequency, count, start, periods, kicks, charges,
                    time_constants=KICK_TIME_CONSTANTS):
    """Harmonics of FREQUENCY in VALUE with the filter's response to each cycle's charge removed.

    Under the modulator every cycle leaves a different net charge on the filter, and the
    response to it reaches over the next cycles, so a short window sees a wander that does not
    repeat. That response is fitted as CHARGES (one a cycle, at the times KICKS) times one step
    and one decay of each of TIME_CONSTANTS, with weights shared by every cycle, together with
    the harmonics, an offset and a drift. What repeats every cycle is left to the harmonics.
    """
    time, value = _checked(time, value)
    kicks = np.asarray(kicks, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if kicks.ndim != 1 or kicks.shape != charges.shape or kicks.size == 0:
        raise ValueError("kicks and charges must be equal non-empty sequences")
    if not (np.all(np.isfinite(kicks)) and np.all(np.isfinite(charges))):
        raise ValueError("kicks or charges hold a non-finite value")
    scale = np.max(np.abs(charges))
    if scale == 0:
        raise ValueError("every charge is zero")
    if frequency <= 0 or count < 1 or periods < 1:
        raise ValueError("frequency, count and periods must be positive")
    period = 1.0 / frequency
    if start < time[0] or start + periods * period > time[-1] * (1 + 1e-12):
        raise ValueError("the window does not lie inside the data")

    grid = start + np.arange(periods * POINTS_PER_PERIOD) * (period / POINTS_PER_PERIOD)
    sample = np.interp(grid, time, value)
    columns = [np.ones_like(grid), (grid - start) / period]
    for constant in (None,) + tuple(time_constants):
        column = np.zeros_like(grid)
        for kick, charge in zip(kicks, charges / scale):
            after = grid >= kick
            column[after] += charge * (1.0 if constant is None else np.exp(-(grid[after] - kick) / constant))
        columns.append(column)
    first = len(columns)
    phase = 2 * np.pi * frequency * (grid - start)
    for order in range(1, count + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    solution = np.linalg.lstsq(np.column_stack(columns), sample, rcond=None)[0]
    return np.hypot(solution[first::2], solution[first + 1::2])


def worst_of(amplitudes, kvco, frequency):
    """Largest spur over harmonic amplitudes of FREQUENCY (first harmonic first), with its order."""
    spurs = [spur_dbc(amplitude, kvco, frequency, order)
             for order, amplitude in enumerate(amplitudes, start=1)]
    order = int(np.argmax(spurs))
    return spurs[order], order + 1


# OSCILLATOR GAIN AT LOCK
def lock_gain(volts, frequencies, target):
    """Control voltage where a band's curve meets TARGET, and the gain there in Hz/V.

    The gain is the slope at that voltage of the parabola through the three control points
    nearest it, so the curvature of the band does not shift it by half a step.
    """
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.ndim != 1 or volts.shape != frequencies.shape or volts.size < 3:
        raise ValueError("need three control points or more")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies))):
        raise ValueError("control points must be finite")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("control voltages must rise")
    steps = np.diff(frequencies)
    if not (np.all(steps < 0) or np.all(steps > 0)):
        raise ValueError("the band's frequency is not monotonic in its control")
    if not frequencies.min() <= target <= frequencies.max():
        raise ValueError(f"the band spans {frequencies.min() / 1e6:.1f} to {frequencies.max() / 1e6:.1f} MHz, "
                         f"not {target / 1e6:.1f} MHz")
    order = np.argsort(frequencies)
    level = float(np.interp(target, frequencies[order], volts[order]))
    nearest = np.sort(np.argsort(np.abs(volts - level))[:3])
    curve = np.polyfit(volts[nearest], frequencies[nearest], 2)
    return level, float(np.polyval(np.polyder(curve), level))


def serving_gain_ratio(table, gains, low=640e6, high=760e6):
    """Largest over smallest mean |Kvco| of the bands whose range meets LOW to HIGH.

    TABLE holds each band's frequencies over its control points, GAINS each band's segment
    gains. One pump current serves every band, so this ratio sets how far the loop's
    bandwidth moves across the output range.
    """
    table = np.asarray(table, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if table.ndim != 2 or gains.ndim != 2 or table.shape[0] != gains.shape[0]:
        raise ValueError("need one row of frequencies and one of gains for every band")
    if not (np.all(np.isfinite(table)) and np.all(np.isfinite(gains))):
        raise ValueError("frequencies and gains must be finite")
    serving = (table.max(axis=1) >= low) & (table.min(axis=1) <= high)
    if not np.any(serving):
        raise ValueError(f"no band reaches {low / 1e6:.0f} to {high / 1e6:.0f} MHz")
    means = np.abs(gains[serving].mean(axis=1))
    if np.any(means == 0):
        raise ValueError("a serving band has no gain")
    return float(means.max() / means.min())
