"""Band-plan figures of the oscillator from staircase frequencies."""

import numpy as np

from thetaclk.edges import crossings

# The band bank's switch terminals settle after a code change with this time constant,
# measured on the ring's frequency at ss and -40 C, the slowest of the corners and
# temperature ends (reg bench's first level on the resized stage, schematic). A bench waits
# four of them after a band step.
TERMINAL_TAU = 10e-9
SETTLED = 4 * TERMINAL_TAU
# Adjacent bands at 0.9 V differ by 1.021 to 1.028 at tt and 1.026 to 1.032 at ss (model bench's
# bank staircase, schematic, build/after/model2-tt and loop-ss).
BAND_STEP = 1.027
BANDS = 16
# Band search counts the ring in 1/128 of a reference period. Of two adjacent bands either side
# of the target, it takes the slower unless the faster is nearer by more than TIE_COUNTS
# (rtl/sequencer.sv), so a near tie locks below VMID, away from the top of the pump's window.
SEARCH_COUNTS = 128
TIE_COUNTS = 3
REFERENCE_HZ = 50e6


def _checked(values, name):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{name} must be finite and positive")
    return values


def window_frequencies(time, signals, windows, level=0.0):
    """Mean frequency inside each (start, stop) window from the crossings of every signal.

    Each signal crosses LEVEL twice a cycle, so N signals give 2N crossings a cycle in a fixed
    order, and crossing k and crossing k + 2N are exactly one cycle apart. A window needs one
    cycle and a bit. For quadrature signals that is an eighth of what one signal's edges need.
    """
    signals = np.atleast_2d(np.asarray(signals, dtype=float))
    times, kinds = [], []
    for index, value in enumerate(signals):
        for rising in (True, False):
            edges = crossings(time, value, level, rising=rising)
            times.append(edges)
            kinds.append(np.full(edges.size, 2 * index + (0 if rising else 1)))
    times, kinds = np.concatenate(times), np.concatenate(kinds)
    order = np.argsort(times)
    times, kinds = times[order], kinds[order]
    cycle = 2 * len(signals)
    result = []
    for start, stop in windows:
        inside = (times >= start) & (times <= stop)
        edges, kind = times[inside], kinds[inside]
        if edges.size <= cycle:
            raise ValueError(f"less than a cycle of crossings between {start:.4g} and {stop:.4g} s")
        if np.any(kind[cycle:] != kind[:-cycle]):
            raise ValueError(f"crossings out of order between {start:.4g} and {stop:.4g} s")
        result.append(1 / np.mean(edges[cycle:] - edges[:-cycle]))
    return np.array(result)


def pick_pvt(frequencies, target=680e6):
    """PVT code whose frequency (band 8, 0.9 V) is nearest TARGET, as band search picks it."""
    frequencies = _checked(frequencies, "PVT frequencies")
    if frequencies.shape != (4,):
        raise ValueError(f"expected 4 PVT frequencies, got shape {frequencies.shape}")
    return int(np.argmin(np.abs(frequencies - target)))


def pick_band(frequencies, target, reference_hz=REFERENCE_HZ):
    """Band that band search takes for TARGET from the frequencies of adjacent bands at VMID.

    That is the band nearest TARGET, except that of the two adjacent bands either side of it
    the slower one wins a near tie.
    """
    frequencies = _checked(frequencies, "band frequencies")
    if frequencies.ndim != 1:
        raise ValueError(f"band frequencies have shape {frequencies.shape}, not one band a value")
    distances = np.abs(frequencies - target)
    nearest = int(np.argmin(distances))
    below = np.flatnonzero(frequencies <= target)
    above = np.flatnonzero(frequencies >= target)
    if below.size and above.size:
        slower = int(below[np.argmin(distances[below])])
        faster = int(above[np.argmin(distances[above])])
        tie = TIE_COUNTS * reference_hz / SEARCH_COUNTS
        if abs(slower - faster) == 1 and distances[slower] - distances[faster] <= tie:
            return slower
    return nearest


def band_table(frequencies, bands=16, points=9):
    """Frequencies as a (band, control point) table."""
    frequencies = _checked(frequencies, "band frequencies")
    if frequencies.size != bands * points:
        raise ValueError(f"expected {bands * points} frequencies, got {frequencies.size}")
    return frequencies.reshape(bands, points)


def coverage(table):
    """Lowest and highest frequency that any band reaches."""
    table = _checked(table, "band table")
    return float(table.min()), float(table.max())


def overlaps(table):
    """Overlap of each pair of adjacent bands as a share of the narrower band's span.

    A gap between two bands comes out negative.
    """
    table = _checked(table, "band table")
    high, low = table.max(axis=1), table.min(axis=1)
    span = high - low
    narrower = np.minimum(span[:-1], span[1:])
    if np.any(narrower <= 0):
        raise ValueError("a band does not tune")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return shared / narrower


def kvco(table, volts):
    """Gain of every segment between adjacent control points, in Hz/V, one row a band."""
    table = _checked(table, "band table")
    volts = np.asarray(volts, dtype=float)
    if table.ndim != 2 or volts.shape != (table.shape[1],):
        raise ValueError("one control voltage per column expected")
    steps = np.diff(volts)
    if np.any(steps <= 0):
        raise ValueError("control voltages must rise")
    return np.diff(table, axis=1) / steps


def flatness(gains):
    """Sigma over mean of Kvco for each band (population sigma, as the integral form)."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 2 or gains.shape[1] < 2 or not np.all(np.isfinite(gains)):
        raise ValueError("need a finite table of two segments or more a band")
    mean = gains.mean(axis=1)
    if np.any(mean == 0):
        raise ValueError("a band has no mean gain")
    return gains.std(axis=1) / np.abs(mean)


def lock_voltage(volts, frequencies, target):
    """Control voltage at which a band's curve passes TARGET, or None when it stays on one side.

    The curve falls with control voltage (Kvco is negative), and points between the measured
    ones are taken on straight lines.
    """
    volts = np.asarray(volts, dtype=float)
    frequencies = _checked(frequencies, "band curve")
    if volts.ndim != 1 or volts.shape != frequencies.shape or volts.size < 2:
        raise ValueError("one frequency per control voltage expected")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("control voltages must rise")
    if np.any(np.diff(frequencies) >= 0):
        raise ValueError("a band's frequency must fall as its control voltage rises")
    if not frequencies[-1] <= target <= frequencies[0]:
        return None
    return float(np.interp(target, frequencies[::-1], volts[::-1]))


def hold_range(volts, here, there, span, targets, resolution=0.1):
    """Temperature a calibrated band holds every target inside its control range.

    HERE and THERE are the band's curves at the calibration's temperature and at the other end
    of the range, SPAN kelvin away, with the frequency taken as linear in temperature between
    them. The result is how far the temperature can move towards THERE before the lock point of
    some target leaves VOLTS' range, and SPAN when none does.
    """
    here = _checked(here, "curve at the calibration's temperature")
    there = _checked(there, "curve at the other temperature end")
    if here.shape != there.shape:
        raise ValueError("the two curves differ in length")
    if not span > 0 or not resolution > 0:
        raise ValueError("span and resolution must be positive")
    for moved in np.arange(0.0, span + resolution / 2, resolution):
        curve = here + (there - here) * min(moved, span) / span
        if any(lock_voltage(volts, curve, target) is None for target in targets):
            return float(max(moved - resolution, 0.0)) if moved > 0 else 0.0
    return float(span)


def step_capacitance(time, current, start, stop, step):
    """Capacitance that takes the charge of a source current between START and STOP for a STEP in volts.

    CURRENT is the source's branch current, which ngspice counts into its positive terminal, so a
    source that charges a capacitor upwards reads negative.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or not np.all(np.isfinite(current)):
        raise ValueError("time and current must be finite arrays of one length")
    if step == 0:
        raise ValueError("a zero step has no capacitance")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise ValueError(f"fewer than 3 samples between {start:.4g} and {stop:.4g} s")
    charge = -np.trapezoid(current[inside], time[inside])
    return charge / step


def quadrature_error(i_edges, q_edges, cycles=20):
    """Mean spacing of each rising clk_q edge after its clk_i edge, less a quarter period.

    Returns the error and the mean period of clk_i, both in seconds. Every clk_i edge but a last
    one with no clk_q edge after it is paired. A spacing more than an eighth of a period from the
    quarter means a clk_q edge is missing or the two are not in quadrature, so the run fails.
    """
    i_edges = np.asarray(i_edges, dtype=float)
    q_edges = np.asarray(q_edges, dtype=float)
    for name, edges in (("clk_i", i_edges), ("clk_q", q_edges)):
        if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
            raise ValueError(f"{name} needs a finite list of two edges or more")
        if np.any(np.diff(edges) <= 0):
            raise ValueError(f"{name} edges must rise in time")
    period = (i_edges[-1] - i_edges[0]) / (i_edges.size - 1)
    periods = np.concatenate([np.diff(i_edges), np.diff(q_edges)])
    if np.any(np.abs(periods / period - 1) > 0.1):
        raise ValueError("clk_i and clk_q periods differ by more than 10%")

    following = np.searchsorted(q_edges, i_edges, side="right")
    paired = following < q_edges.size
    if not np.all(paired[:-1]):
        raise ValueError("clk_q stops before clk_i")
    spacing = q_edges[following[paired]] - i_edges[paired]
    if spacing.size < cycles:
        raise ValueError(f"{spacing.size} clk_i edges paired, {cycles} needed")
    if np.any(np.abs(spacing - period / 4) >= period / 8):
        raise ValueError(f"clk_q edges {spacing.min() * 1e12:.1f} to {spacing.max() * 1e12:.1f} ps after clk_i, "
                         f"not in quadrature at a period of {period * 1e12:.1f} ps")
    return float(spacing.mean() - period / 4), float(period)


def pwl(name, node, points, ramp=200e-12):
    """Piecewise-linear source that holds each (start, level) until the next start."""
    pairs = [f"0 {points[0][1]:.4g}"]
    for (start, level), (_, previous) in zip(points[1:], points[:-1]):
        pairs.append(f"{start:.6g} {previous:.4g} {start + ramp:.6g} {level:.4g}")
    return f"{name} {node} 0 pwl({' '.join(pairs)})"


def staircase_sources(vdd, band_steps, pvt_steps, vctrl_steps):
    """Sources of the control voltage and the code pins, from (start, value) steps.

    The code sources swing from 0 to VDD ahead of the decks' logic drivers.
    """
    lines = [pwl("vvctrl", "vctrl_src", vctrl_steps)]
    for index in range(4):
        lines.append(pwl(f"vband{index}", f"band{index}_src",
                         [(start, vdd * ((code >> index) & 1)) for start, code in band_steps]))
    for index in range(2):
        levels = [(start, vdd * ((code >> index) & 1)) for start, code in pvt_steps]
        lines.append(pwl(f"vpvt{index}", f"pvt{index}_src", levels))
        lines.append(pwl(f"vpvt{index}b", f"pvt{index}b_src", [(start, vdd - level) for start, level in levels]))
    return "\n".join(lines) + "\n"


# BAND SCANS
def band_windows(count, lead, measure, ahead=SETTLED):
    """Switch times and measured windows of COUNT bands run in one staircase.

    The first band is set from the operating point and measured from LEAD on. Each later band
    is switched at the end of the window before and measured AHEAD after that, so every window
    comes after the bank's terminals have settled.
    """
    if count < 1 or lead < ahead or measure <= 0:
        raise ValueError(f"no staircase of {count} bands with a lead of {lead:g} s and windows of {measure:g} s")
    switches, windows = [0.0], [(lead, lead + measure)]
    for _ in range(count - 1):
        switches.append(windows[-1][1])
        windows.append((switches[-1] + ahead, switches[-1] + ahead + measure))
    return switches, windows


def expected_bands(pick_frequency, target, reach, pick_band=8, step=BAND_STEP):
    """REACH bands either side of the band expected at TARGET from PICK_BAND's frequency."""
    if not pick_frequency > 0 or not target > 0 or reach < 0 or 2 * reach + 1 > BANDS:
        raise ValueError(f"no band scan from {pick_frequency!r} Hz to {target!r} Hz with a reach of {reach}")
    expected = pick_band - np.log(target / pick_frequency) / np.log(step)
    first = int(np.clip(np.round(expected) - reach, 0, BANDS - 1 - 2 * reach))
    return list(range(first, first + 2 * reach + 1))


def expected_span(pick_frequency, low, high, pick_band=8, steps=(1.022, 1.032)):
    """Bands that band search can pick for a target from LOW to HIGH, from PICK_BAND's frequency.

    The ratio of adjacent bands lies within STEPS over the bank and the corners, so the span
    holds every band nearest a target for any ratio in that range.
    """
    if not pick_frequency > 0 or not 0 < low <= high or not 1 < min(steps):
        raise ValueError(f"no span of bands for {low!r} to {high!r} Hz from {pick_frequency!r} Hz")
    positions = [pick_band - np.log(target / pick_frequency) / np.log(step) for target in (low, high) for step in steps]
    first = int(np.clip(np.ceil(min(positions) - 0.5), 0, BANDS - 1))
    last = int(np.clip(np.floor(max(positions) + 0.5), 0, BANDS - 1))
    return list(range(first, last + 1))


def band_search(scan, bands, target, reference_hz=REFERENCE_HZ):
    """Band that band search takes for TARGET (pick_band), and the frequency of every band run.

    SCAN runs a list of adjacent bands in one staircase and returns their frequencies, and
    BANDS is the first list it gets. The bands fall in frequency with the band number, so no
    band outside a falling set is nearer while TARGET lies inside the set's frequencies or the
    set reaches band 0 or 15 on TARGET's side. Otherwise as many bands again are run on that
    side. Bands that do not fall are run again as all 16, and the pick is taken from them.
    """
    found = _scanned(scan, bands)
    width, whole = len(found), False
    while True:
        ordered = sorted(found)
        frequencies = np.array([found[band] for band in ordered])
        if np.any(np.diff(frequencies) >= 0):
            if whole:
                break
            found, whole = _scanned(scan, range(BANDS)), True
            continue
        if target > frequencies[0] and ordered[0] > 0:
            more = range(max(ordered[0] - width, 0), ordered[0])
        elif target < frequencies[-1] and ordered[-1] < BANDS - 1:
            more = range(ordered[-1] + 1, min(ordered[-1] + 1 + width, BANDS))
        else:
            break
        found.update(_scanned(scan, more))
    return ordered[pick_band(frequencies, target, reference_hz)], found


def _scanned(scan, bands):
    bands = list(bands)
    if not bands or bands != list(range(bands[0], bands[0] + len(bands))) or bands[0] < 0 or bands[-1] >= BANDS:
        raise ValueError(f"bands {bands} are not adjacent bands of the bank")
    frequencies = _checked(scan(bands), "band frequencies")
    if frequencies.shape != (len(bands),):
        raise ValueError(f"{frequencies.size} frequencies for bands {bands[0]} to {bands[-1]}")
    return dict(zip(bands, frequencies))
