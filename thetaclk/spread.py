"""Spread depth and profile error from output frequency averaged over reference cycles."""

import numpy as np
from scipy.optimize import minimize_scalar

AVERAGE_CYCLES = 50
MODULATION_HZ = 31.25e3
DEPTH_PPM = 5000
DEPTH_TOLERANCE = 0.10
PROFILE_LIMIT_PPM = 200
PHASE_POINTS = 256


def edge_counts(edge_times_or_periods, kind="edges", cycles=None):
    """Edge times and the output cycle count at each edge.

    KIND "edges" takes rising-edge times, "periods" the times between edges (the first edge at
    zero). CYCLES, when given, is the number of output cycles between each edge and the next,
    for example the divider ratio when the edges are the feedback clock's.
    """
    values = np.asarray(edge_times_or_periods, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise ValueError("edges or periods must be a finite list of at least three values")
    if kind == "edges":
        edges = values
    elif kind == "periods":
        if np.any(values <= 0):
            raise ValueError("a period is not positive")
        edges = np.concatenate(([0.0], np.cumsum(values)))
    else:
        raise ValueError(f"kind {kind!r} is neither 'edges' nor 'periods'")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edge times do not rise")

    if cycles is None:
        counts = np.arange(edges.size, dtype=float)
    else:
        cycles = np.asarray(cycles, dtype=float)
        if cycles.shape != (edges.size - 1,):
            raise ValueError(f"{cycles.size} cycle counts for {edges.size - 1} intervals")
        if not np.all(np.isfinite(cycles)) or np.any(cycles <= 0):
            raise ValueError("a cycle count is not positive")
        counts = np.concatenate(([0.0], np.cumsum(cycles)))
    return edges, counts


def average_frequency(edges, counts, reference_hz, average_cycles=AVERAGE_CYCLES):
    """Start times of back-to-back windows of AVERAGE_CYCLES reference cycles, and the mean
    output frequency over each, with the count interpolated between edges."""
    if not np.isfinite(reference_hz) or reference_hz <= 0:
        raise ValueError(f"reference frequency {reference_hz!r} is not positive")
    width = average_cycles / reference_hz
    windows = int(np.floor((edges[-1] - edges[0]) / width + 1e-9))
    if windows < 1:
        raise ValueError("the edges span less than one averaging window")
    bounds = edges[0] + width * np.arange(windows + 1)
    bounds[-1] = min(bounds[-1], edges[-1])
    count_at = np.interp(bounds, edges, counts)
    return bounds[:-1], np.diff(count_at) / width


def triangle_average(start, width, modulation_hz, phase):
    """Mean of the unit down-triangle (0 at the top, 1 at the bottom) over [start, start + width).

    PHASE is in periods and may be an array, which gives one row a phase.
    """
    def integral(x):
        whole = np.floor(x)
        part = x - whole
        rising = part * part
        falling = 2.0 * part - part * part - 0.5
        return 0.5 * whole + np.where(part < 0.5, rising, falling)

    phase = np.asarray(phase, dtype=float)[..., None]
    x0 = np.asarray(start, dtype=float) * modulation_hz + phase
    x1 = x0 + width * modulation_hz
    return (integral(x1) - integral(x0)) / (width * modulation_hz)


def _fit(shape, frequency):
    design = np.stack([np.ones_like(shape), shape], axis=-1)
    coefficients, *_ = np.linalg.lstsq(design, frequency, rcond=None)
    residual = frequency - design @ coefficients
    return coefficients, residual


def fit_triangle(starts, frequency, reference_hz, modulation_hz=MODULATION_HZ,
                 average_cycles=AVERAGE_CYCLES):
    """Least-squares triangle of fixed period over averaged frequencies: depth, residual, top, phase."""
    starts = np.asarray(starts, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    width = average_cycles / reference_hz
    if starts.shape != frequency.shape or starts.ndim != 1:
        raise ValueError("window starts and frequencies must be equal lists")
    if starts.size * width * modulation_hz < 1.0:
        raise ValueError(f"{starts.size} windows cover less than one modulation period")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("an averaged frequency is not positive")

    # COARSE PHASE
    grid = np.arange(PHASE_POINTS) / PHASE_POINTS
    shapes = triangle_average(starts, width, modulation_hz, grid)
    errors = []
    for row in range(PHASE_POINTS):
        _, residual = _fit(shapes[row], frequency)
        errors.append(float(residual @ residual))
    best = grid[int(np.argmin(errors))]

    # FINE PHASE
    def cost(phase):
        _, residual = _fit(triangle_average(starts, width, modulation_hz, phase), frequency)
        return float(residual @ residual)

    step = 1.0 / PHASE_POINTS
    refined = minimize_scalar(cost, bounds=(best - step, best + step), method="bounded",
                              options={"xatol": 1e-6})
    phase = float(refined.x) % 1.0
    (level, slope), residual = _fit(triangle_average(starts, width, modulation_hz, phase), frequency)

    # A triangle half a period on is the same curve turned over, so the fit may land on either;
    # the depth is taken from the fitted curve's top and bottom.
    top, bottom = max(level, level + slope), min(level, level + slope)
    if slope > 0:
        phase = (phase + 0.5) % 1.0
    return {
        "depth_ppm": float((top - bottom) / top * 1e6),
        "residual_ppm_rms": float(np.sqrt(np.mean(residual ** 2)) / top * 1e6),
        "top_hz": float(top),
        "phase": phase,
    }


def spread_figures(edge_times_or_periods, reference_hz, kind="edges", cycles=None,
                   modulation_hz=MODULATION_HZ, average_cycles=AVERAGE_CYCLES):
    """Spread depth and rms profile error (both ppm of the triangle's top) from output edges.

    A single modulator cycle moves the output by thousands of ppm, so the ideal triangle is
    averaged over the same windows as the frequency before the least-squares fit. See
    edge_counts for KIND and CYCLES. The edges must span at least one modulation period.
    """
    edges, counts = edge_counts(edge_times_or_periods, kind, cycles)
    starts, frequency = average_frequency(edges, counts, reference_hz, average_cycles)
    fitted = fit_triangle(starts, frequency, reference_hz, modulation_hz, average_cycles)
    return fitted["depth_ppm"], fitted["residual_ppm_rms"]


def within_limits(depth_ppm, residual_ppm_rms):
    """True when the depth is within 10% of 5,000 ppm and the profile error under 200 ppm rms."""
    return (abs(depth_ppm - DEPTH_PPM) <= DEPTH_TOLERANCE * DEPTH_PPM
            and residual_ppm_rms <= PROFILE_LIMIT_PPM)
