import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import least_squares

from model.loop import BANDS, PVT_CODES, LoopParameters
from thetaclk import osc
from thetaclk.edges import crossings

PICK_BAND = 8
PICK_VCTRL = 0.9
PVT_TARGET = 680e6
GRID = np.round(np.arange(0.0, 1.8001, 0.05), 4)
MEASURED_CURVE = 2
MEASURED_POINT = 1
ESTIMATED = 0
ESTIMATE = ("A band measured only at 0.9 V takes the shape of the nearest band with a curve, scaled to its own "
            "0.9 V frequency. Another PVT code takes the picked code's table scaled by the ratio of the two "
            "codes at band 8 and 0.9 V. Outside a measured curve the end segment's slope is extended.")


# BAND SEARCH
def pick_pvt(pvt_frequencies, target=PVT_TARGET):
    """PVT code nearest TARGET at band 8 and 0.9 V, as band search picks it."""
    frequencies = _positive(pvt_frequencies, "PVT frequencies", (PVT_CODES,))
    return int(np.argmin(np.abs(frequencies - target)))


def pick_band(band_frequencies, target, reference_hz=osc.REFERENCE_HZ):
    """Band that band search takes for TARGET from the bands' frequencies at VMID: the nearest,
    or the slower of the two either side of TARGET in a near tie."""
    frequencies = _positive(band_frequencies, "band frequencies", (BANDS,))
    return osc.pick_band(frequencies, target, reference_hz)


def serving_bands(band_frequencies, low=640e6, high=760e6, step=1e6, reference_hz=osc.REFERENCE_HZ):
    """Bands that band search picks for some target from LOW to HIGH."""
    targets = np.arange(low, high + step / 2, step)
    return sorted({pick_band(band_frequencies, target, reference_hz) for target in targets})


# RING
def curve_on_grid(volts, frequencies, grid=GRID):
    """A measured curve on GRID: monotone cubic inside, the end segments' slopes outside."""
    volts = np.asarray(volts, dtype=float)
    frequencies = _positive(frequencies, "curve frequencies", volts.shape)
    if volts.ndim != 1 or volts.size < 3 or np.any(np.diff(volts) <= 0):
        raise ValueError("a curve needs three or more rising control voltages")
    inside = PchipInterpolator(volts, frequencies)(np.clip(grid, volts[0], volts[-1]))
    low_slope = (frequencies[1] - frequencies[0]) / (volts[1] - volts[0])
    high_slope = (frequencies[-1] - frequencies[-2]) / (volts[-1] - volts[-2])
    result = np.where(grid < volts[0], frequencies[0] + low_slope * (grid - volts[0]), inside)
    return np.where(grid > volts[-1], frequencies[-1] + high_slope * (grid - volts[-1]), result)


def ring_table(pvt_frequencies, picked_pvt, band_frequencies, curves, grid=GRID):
    """Frequency table [pvt][band][grid point] and its flags from the measured points.

    CURVES maps a band (at the picked PVT code) to its (volts, frequencies).
    """
    pvt_frequencies = _positive(pvt_frequencies, "PVT frequencies", (PVT_CODES,))
    band_frequencies = _positive(band_frequencies, "band frequencies", (BANDS,))
    if not curves:
        raise ValueError("no band has a measured curve")
    table = np.empty((PVT_CODES, BANDS, grid.size))
    flags = np.full((PVT_CODES, BANDS), ESTIMATED)
    shaped = {}
    for band, (volts, frequencies) in curves.items():
        if band not in range(BANDS):
            raise ValueError(f"band {band!r} has a curve but is not a band")
        shaped[band] = curve_on_grid(volts, frequencies, grid)
    at_pick = np.argmin(np.abs(grid - PICK_VCTRL))
    if abs(grid[at_pick] - PICK_VCTRL) > 1e-9:
        raise ValueError("the grid must hold the 0.9 V pick point")
    for band in range(BANDS):
        if band in shaped:
            table[picked_pvt, band] = shaped[band]
            flags[picked_pvt, band] = MEASURED_CURVE
        else:
            nearest = min(shaped, key=lambda measured: (abs(measured - band), measured))
            shape = shaped[nearest] / shaped[nearest][at_pick]
            table[picked_pvt, band] = band_frequencies[band] * shape
            flags[picked_pvt, band] = MEASURED_POINT
    for pvt in range(PVT_CODES):
        if pvt != picked_pvt:
            table[pvt] = table[picked_pvt] * pvt_frequencies[pvt] / pvt_frequencies[picked_pvt]
            flags[pvt, PICK_BAND] = MEASURED_POINT
    return table, flags


def step_network(time, current, start, stop, step, ramp=0.0):
    """Capacitance and time constant behind a source that steps by STEP at START over RAMP.

    CURRENT is the source's branch current, which ngspice counts into its positive terminal. The
    charge delivered since the step is fitted by a single RC section's rise, because the ring's
    ripple on the current integrates to a few femtocoulombs there.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.shape != current.shape or not np.all(np.isfinite(current)):
        raise ValueError("time and current must be finite arrays of one length")
    if step == 0:
        raise ValueError("a zero step has no capacitance")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"fewer than 10 samples between {start:g} and {stop:g} s")
    span = time[inside] - start
    charge = -np.concatenate(([0.0], np.cumsum(0.5 * (current[inside][1:] + current[inside][:-1]) * np.diff(span))))
    origin = ramp / 2

    def residual(values):
        total, constant = values
        rise = np.where(span > origin, 1 - np.exp(-(span - origin) / constant), 0.0)
        return (total * rise - charge) / abs(charge[-1])

    guess = [charge[-1], (stop - start) / 5]
    result = least_squares(residual, guess, bounds=([-np.inf, 1e-12], [np.inf, stop - start]))
    total, constant = result.x
    capacitance = total / step
    if not (capacitance > 0 and constant < (stop - start) / 2) or np.sqrt(np.mean(result.fun ** 2)) > 0.05:
        raise ValueError(f"the step at {start:g} s does not fit one RC section ({capacitance:g} F, {constant:g} s)")
    return float(capacitance), float(constant)


# DIVIDER
def divider_delay(time, clock, feedback, level, start):
    """Median delay from a clk_i rising edge to the fbclk rising edge it launches."""
    clock_edges = crossings(time, clock, level)
    feedback_edges = crossings(time, feedback, level)
    delays = []
    for edge in feedback_edges[feedback_edges > start]:
        before = clock_edges[clock_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if len(delays) < 3:
        raise ValueError(f"the divider gave {len(delays)} output edges")
    return float(np.median(delays))


# PUMP
def pump_table(levels, up, down, vdd):
    """Pump currents on the measured levels, falling to zero at the rail each side cannot pass."""
    levels = np.asarray(levels, dtype=float)
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if levels.ndim != 1 or levels.size < 2 or up.shape != levels.shape or down.shape != levels.shape:
        raise ValueError("one up and one down current for each of two or more levels")
    if np.any(np.diff(levels) <= 0) or levels[0] <= 0 or levels[-1] >= vdd:
        raise ValueError("levels must rise strictly inside the supply")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise ValueError("a pump current is not finite")
    grid = np.concatenate(([0.0], levels, [vdd]))
    up = np.clip(np.concatenate(([0.0], up, [up[-1]])), 0.0, None)
    down = np.clip(np.concatenate(([down[0]], down, [0.0])), 0.0, None)
    return grid, up, down


def pump_window_deviation(levels, up, down, window=(0.25, 1.45), centre=0.9):
    """Largest departure of either pump current from its value at CENTRE, over the measured
    levels inside WINDOW, as a fraction."""
    levels = np.asarray(levels, dtype=float)
    currents = [np.asarray(side, dtype=float) for side in (up, down)]
    if levels.ndim != 1 or any(side.shape != levels.shape for side in currents):
        raise ValueError("one up and one down current for each level")
    if not all(np.all(np.isfinite(side)) for side in currents):
        raise ValueError("a pump current is not finite")
    inside = (levels >= window[0] - 1e-9) & (levels <= window[1] + 1e-9)
    at_centre = np.isclose(levels, centre)
    if np.count_nonzero(inside) < 2 or np.count_nonzero(at_centre) != 1:
        raise ValueError(f"the levels need {centre} V and two or more points in {window[0]} to {window[1]} V")
    worst = 0.0
    for side in currents:
        reference = side[at_centre][0]
        if reference <= 0:
            raise ValueError(f"a pump current at {centre} V is not positive")
        worst = max(worst, float(np.max(np.abs(side[inside] / reference - 1))))
    return worst


def flat_top_currents(time, current, reference_edges, feedback_edges, span, read):
    """Up and down pump currents on the flat tops of the cycles whose phase error is +SPAN and -SPAN.

    CURRENT flows into VCTRL, so an up pulse (feedback late) reads negative. The top is read
    from READ[0] to READ[1] after the pulse's leading edge, which must start after the pump's
    turn-on and end before the reset overlap.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if time.shape != current.shape or time.ndim != 1 or not np.all(np.isfinite(current)):
        raise ValueError("time and current must be finite arrays of one length")
    if reference_edges.shape != feedback_edges.shape or reference_edges.ndim != 1:
        raise ValueError("one feedback edge for each reference edge")
    if not 0 <= read[0] < read[1] < span:
        raise ValueError("the read window must lie inside the pulse")
    errors = feedback_edges - reference_edges
    tops = {}
    for side, sign in (("up", 1), ("down", -1)):
        chosen = np.nonzero(np.abs(errors - sign * span) < 0.05 * span)[0]
        if chosen.size == 0:
            raise ValueError(f"no cycle with a phase error of {sign * span:g} s among {errors.size} "
                             f"from {errors.min():g} to {errors.max():g} s")
        values = []
        for index in chosen:
            lead = min(reference_edges[index], feedback_edges[index])
            inside = (time >= lead + read[0]) & (time <= lead + read[1])
            if np.count_nonzero(inside) < 3:
                raise ValueError(f"fewer than 3 samples on the flat top at {lead:g} s")
            values.append(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
        tops[side] = float(np.mean(values))
    return -tops["up"], tops["down"]


# FILTER
def filter_values(frequency, impedance):
    """R, C1 and C2 of the series R-C1 branch beside C2, fitted to the impedance at FREQUENCY.

    The admittance j w C2 + 1 / (R + 1 / (j w C1)) is fitted by least squares on relative
    error, from C1 + C2 at the lowest point and C2 at the highest.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 5 or impedance.shape != frequency.shape:
        raise ValueError("need five or more impedance points")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise ValueError("an impedance point is not finite or is zero")
    omega = 2 * np.pi * frequency
    admittance = 1 / impedance
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    if not 0 < c2 < total:
        raise ValueError(f"the impedance does not look like the filter (C2 {c2:g} F, C1 + C2 {total:g} F)")
    middle = np.argmin(np.abs(omega - 1 / np.sqrt(total * c2) / 10))
    guess = abs(1 / (admittance[middle] - 1j * omega[middle] * c2)).real

    def model(values):
        resistance, c1, c2 = np.exp(values)
        return 1j * omega * c2 + 1 / (resistance + 1 / (1j * omega * c1))

    def residual(values):
        error = (model(values) - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    start = np.log([max(guess, 1.0), total - c2, c2])
    result = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    resistance, c1, c2 = np.exp(result.x)
    if np.max(np.abs(residual(result.x))) > 0.01:
        raise ValueError(f"the impedance does not fit R, C1 and C2 within 1% ({resistance:g}, {c1:g}, {c2:g})")
    return dict(resistance=float(resistance), c1=float(c1), c2=float(c2))


# PARAMETER SET
def parameters(corner, ring, pump, detector, filter_fit, gates, delay, vmid, vdd, reference_hz=50e6):
    """LoopParameters from the fitted pieces (dicts from the functions above and the bench)."""
    table, flags = ring_table(ring["pvt_frequencies"], ring["picked_pvt"], ring["band_frequencies"], ring["curves"])
    grid, up, down = pump_table(pump["levels"], pump["up"], pump["down"], vdd)
    order = np.argsort(detector["phase"])
    return LoopParameters(
        source=f"fitted at {corner} by the model bench",
        corner=corner,
        reference_hz=reference_hz,
        vdd=vdd,
        vmid=vmid,
        ring_vctrl=GRID.tolist(),
        ring_frequency=table.tolist(),
        ring_measured=flags.tolist(),
        ring_estimate=ESTIMATE,
        pump_vctrl=grid.tolist(),
        pump_up_current=up.tolist(),
        pump_down_current=down.tolist(),
        detector_reset_delay=detector["reset_delay"],
        detector_vctrl=detector["vctrl"],
        detector_phase=np.asarray(detector["phase"], dtype=float)[order].tolist(),
        detector_charge=np.asarray(detector["charge"], dtype=float)[order].tolist(),
        filter_resistance=filter_fit["resistance"],
        filter_c1=filter_fit["c1"],
        filter_c2=filter_fit["c2"],
        gate_count=16,
        gate_resistance=gates["resistance"],
        gate_capacitance=gates["capacitance"],
        force_resistance=gates["force_resistance"],
        divider_delay=delay,
        picked_pvt=ring["picked_pvt"],
        notes=dict(ring["notes"]) if "notes" in ring else {},
    )


def _positive(values, name, shape):
    values = np.asarray(values, dtype=float)
    if values.shape != shape:
        raise ValueError(f"{name} have shape {values.shape}, not {shape}")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{name} must be finite and positive")
    return values
