"""Phase noise and random jitter from the ring's impulse sensitivity, its noise sources and the loop.

Every density here is one-sided: S_phi in rad^2/Hz, currents in A^2/Hz and voltages in V^2/Hz,
as ngspice's .noise gives them (squared). The single-sideband L(f) is S_phi / 2.
"""

import math

import numpy as np

from thetaclk.loopgain import gate_impedance, open_loop

BOLTZMANN = 1.380649e-23
BAND = (10e3, 25e6)


class JitterError(ValueError):
    pass


def _finite(values, name, minimum_size=1):
    array = np.asarray(values, dtype=float)
    if array.size < minimum_size:
        raise JitterError(f"{name} has {array.size} values, fewer than {minimum_size}")
    if not np.all(np.isfinite(array)):
        raise JitterError(f"{name} holds a value that is not finite")
    return array


# DENSITY AND JITTER
def ssb_to_density(ssb_dbc):
    """S_phi (rad^2/Hz, one-sided) from L(f) in dBc/Hz."""
    return 2.0 * 10.0 ** (np.asarray(ssb_dbc, dtype=float) / 10.0)


def density_to_ssb(density):
    """L(f) in dBc/Hz from S_phi (rad^2/Hz, one-sided)."""
    return 10.0 * np.log10(np.asarray(density, dtype=float) / 2.0)


def interpolate_density(frequency, density, at):
    """DENSITY sampled at FREQUENCY, interpolated in log-log at AT (inside the sampled span)."""
    frequency = _finite(frequency, "frequency", 2)
    density = _finite(density, "density", 2)
    at = _finite(at, "frequencies asked for")
    if frequency.shape != density.shape or frequency.ndim != 1:
        raise JitterError("frequency and density must be lists of one length")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise JitterError("frequency must rise and be positive")
    if np.any(density < 0):
        raise JitterError("a density is negative")
    if at.min() < frequency[0] * (1 - 1e-9) or at.max() > frequency[-1] * (1 + 1e-9):
        raise JitterError(f"{at.min():.4g} to {at.max():.4g} Hz is outside the sampled "
                          f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(density, floor))))


def integrate(frequency, density, low=BAND[0], high=BAND[1], points=4000):
    """Integral of DENSITY from LOW to HIGH, log-log interpolated between its samples."""
    if not 0 < low < high:
        raise JitterError("need 0 < low < high")
    grid = np.logspace(math.log10(low), math.log10(high), points)
    return float(np.trapezoid(interpolate_density(frequency, density, grid), grid))


def rms_jitter(frequency, density, carrier, low=BAND[0], high=BAND[1]):
    """RMS jitter (s) of a carrier with one-sided phase density S_phi, sqrt(integral) / (2 pi f0)."""
    if not carrier > 0:
        raise JitterError("the carrier frequency must be positive")
    return math.sqrt(integrate(frequency, density, low, high)) / (2 * math.pi * carrier)


# IMPULSE SENSITIVITY FROM KICKS
def kick_fit(times, reference, kick_times, kick_decays, hold):
    """Final delay each kick gave, from a kicked run's edges against the same edges unkicked.

    TIMES and REFERENCE are matched edge times of the kicked and the unkicked run, so any slow
    drift of the ring is in both and drops out. Each kick adds a delay to every later edge: a step
    for a kick whose entry in KICK_DECAYS is zero, and (1 - exp(-t / decay)) for one whose charge
    drains away slowly (a varactor gate behind its feed). Edges within HOLD after a kick are left
    out while the ring's amplitude recovers. Returns (delays, rms residual), by least squares.
    """
    times = _finite(times, "kicked edge times", 4)
    reference = _finite(reference, "reference edge times", 4)
    kicks = _finite(kick_times, "kick times")
    decays = _finite(kick_decays, "kick decays")
    if times.shape != reference.shape or decays.shape != kicks.shape:
        raise JitterError("one reference edge for each kicked edge and one decay for each kick")
    if np.any(np.diff(kicks) <= 0) or np.any(decays < 0) or hold < 0:
        raise JitterError("kicks must rise in time, and decays and hold be at least zero")
    order = np.argsort(reference)
    times, reference = times[order], reference[order]
    difference = times - reference

    last = np.searchsorted(kicks, reference, side="right") - 1
    keep = (last < 0) | (reference - kicks[np.maximum(last, 0)] >= hold)
    if np.count_nonzero(last < 0) < 2:
        raise JitterError("fewer than two edges before the first kick")
    for index in range(kicks.size):
        if np.count_nonzero(keep & (last == index)) < 2:
            raise JitterError(f"kick {index} at {kicks[index]:.4g} s has fewer than two edges after its hold")

    columns = []
    for kick, decay in zip(kicks, decays):
        after = np.clip(reference - kick, 0.0, None)
        if decay > 0:
            columns.append(np.where(reference > kick, 1.0 - np.exp(-after / decay), 0.0))
        else:
            columns.append((reference > kick).astype(float))
    matrix = np.column_stack(columns)[keep]
    scale = max(float(np.abs(difference).max()), 1e-18)
    solution, _, rank, _ = np.linalg.lstsq(matrix, difference[keep] / scale, rcond=None)
    if rank < matrix.shape[1]:
        raise JitterError("the kick fit is singular")
    residual = (difference[keep] / scale - matrix @ solution) * scale
    return solution * scale, float(np.sqrt(np.mean(residual ** 2)))


def match_edges(times, reference, tolerance):
    """Pair each reference edge with the nearest of TIMES, which must lie within TOLERANCE of it.

    TIMES may hold more edges than REFERENCE at either end, because an edge close to a window's
    end can move across it. Returns the paired (times, reference) in order.
    """
    times = np.sort(_finite(times, "kicked edge times", 2))
    reference = np.sort(_finite(reference, "reference edge times", 2))
    index = np.clip(np.searchsorted(times, reference), 1, times.size - 1)
    nearest = np.where(np.abs(times[index - 1] - reference) <= np.abs(times[index] - reference), index - 1, index)
    if np.any(np.diff(nearest) <= 0):
        raise JitterError("two reference edges pair with one kicked edge")
    if np.max(np.abs(times[nearest] - reference)) > tolerance:
        raise JitterError("a reference edge has no kicked edge within the tolerance")
    return times[nearest], reference


def local_phase(times, edges):
    """Phase (rad, 0 to 2 pi) of TIMES within the cycle between the two rising EDGES around each.

    The free ring's period drifts by about 1 ps over a kick train, so a phase counted from one
    edge with the mean period is off by up to half a radian by the train's end.
    """
    times = _finite(times, "times")
    edges = _finite(edges, "edges", 2)
    if np.any(np.diff(edges) <= 0):
        raise JitterError("edges must rise in time")
    index = np.searchsorted(edges, times, side="right") - 1
    if np.any(index < 0) or np.any(index >= edges.size - 1):
        raise JitterError("a time falls outside the edges given")
    return 2 * np.pi * (times - edges[index]) / (edges[index + 1] - edges[index])


def isf_from_delays(delays, period, charge, qmax):
    """Gamma = delta phi * qmax / delta q, with delta phi = -2 pi delay / T (a delay is a phase lag)."""
    delays = _finite(delays, "kick delays")
    if not (period > 0 and charge != 0 and qmax > 0):
        raise JitterError("period and qmax must be positive and the charge nonzero")
    return -2 * np.pi * delays / period * qmax / charge


def uniform_isf(phases, gamma, points=None):
    """Gamma on a uniform grid of POINTS phases from 0, periodic linear interpolation."""
    phases = _finite(phases, "ISF phases", 4)
    gamma = _finite(gamma, "ISF values", 4)
    if phases.shape != gamma.shape:
        raise JitterError("one ISF value for each phase")
    if np.any(phases < 0) or np.any(phases >= 2 * np.pi) or np.unique(phases).size != phases.size:
        raise JitterError("ISF phases must be distinct and within one cycle")
    points = phases.size if points is None else points
    grid = 2 * np.pi * np.arange(points) / points
    order = np.argsort(phases)
    return grid, np.interp(grid, phases[order], gamma[order], period=2 * np.pi)


def isf_figures(phases, gamma):
    """RMS and DC (mean) of Gamma over the cycle."""
    _, values = uniform_isf(phases, gamma)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


# PERIOD JITTER OF A NOISY TRANSIENT
def period_jitter(noisy, quiet, tolerance, lags=np.arange(1, 9)):
    """Period jitter (s) of a run with noise sources against the same run with them at zero.

    NOISY and QUIET are the edges of one kind from both runs. The quiet run carries the ring's
    own drift and the solver's errors, so the edge-by-edge difference holds only what the noise
    did. Its mean square change over n cycles grows as n sigma^2, fitted over LAGS by a line.
    Returns (sigma, the line's intercept in s^2).
    """
    lags = np.asarray(lags, dtype=int)
    if lags.size < 2 or lags.min() < 1:
        raise JitterError("need two or more lags of at least one cycle")
    if np.size(quiet) < 10 * lags.max():
        raise JitterError(f"{np.size(quiet)} edges are too few for lags up to {lags.max()}")
    noisy, quiet = match_edges(noisy, quiet, tolerance)
    difference = noisy - quiet
    spread = np.array([np.mean((difference[lag:] - difference[:-lag]) ** 2) for lag in lags])
    growth, intercept = np.polyfit(lags, spread, 1)
    if not growth > 0:
        raise JitterError("the accumulated difference does not grow with the lag")
    return math.sqrt(growth), float(intercept)


# RING PHASE NOISE
def ring_density(offsets, carrier, phases, gamma, qmax, noise_phases, noise_frequency, noise_density,
                 nodes=1, harmonics=None):
    """S_phi at OFFSETS from one node type's ISF and the node's noise current held at NOISE_PHASES.

    NOISE_DENSITY[j][i] is the current density (A^2/Hz) into the node at NOISE_PHASES[j] and
    NOISE_FREQUENCY[i]. With Gamma_eff(x, f) = Gamma(x) sqrt(S_i(f, x)) / qmax and c_k its complex
    Fourier coefficients, the rate of phase has the one-sided density
    |c_0(df)|^2 + sum over k >= 1 of 2 |c_k(k f0)|^2, so flicker enters through the DC of Gamma_eff
    and white noise through every harmonic. NODES independent nodes of this type add.
    """
    offsets = _finite(offsets, "offsets")
    grid, values = uniform_isf(phases, gamma)
    noise_phases = _finite(noise_phases, "noise phases", 2)
    noise_density = _finite(noise_density, "noise densities", 4)
    noise_frequency = _finite(noise_frequency, "noise frequencies", 2)
    if noise_density.shape != (noise_phases.size, noise_frequency.size):
        raise JitterError(f"noise densities are {noise_density.shape}, not {(noise_phases.size, noise_frequency.size)}")
    if not (carrier > 0 and qmax > 0):
        raise JitterError("carrier and qmax must be positive")
    top = grid.size // 2 - 1
    harmonics = top if harmonics is None else min(harmonics, top)
    if harmonics < 1:
        raise JitterError("too few ISF phases for one harmonic")

    order = np.argsort(noise_phases)

    def amplitude(frequencies):
        # sqrt(S_i) on the ISF grid, [phase][frequency]
        held = np.array([interpolate_density(noise_frequency, row, frequencies) for row in noise_density[order]])
        return np.array([np.interp(grid, noise_phases[order], column, period=2 * np.pi)
                         for column in np.sqrt(held).T]).T

    flicker = np.abs(np.mean(values[:, None] * amplitude(offsets), axis=0)) ** 2
    lines = carrier * np.arange(1, harmonics + 1)
    at_lines = amplitude(lines)
    white = 0.0
    for k in range(1, harmonics + 1):
        coefficient = np.mean(values * at_lines[:, k - 1] * np.exp(-1j * k * grid))
        white += 2 * abs(coefficient) ** 2
    rate = (flicker + white) / qmax ** 2
    return nodes * rate / (2 * np.pi * offsets) ** 2


def supply_density(offsets, gain, frequency, density):
    """S_phi from a supply's voltage density (V^2/Hz) through the ring's gain (Hz/V): (K / f)^2 S_v."""
    offsets = _finite(offsets, "offsets")
    return (gain / offsets) ** 2 * interpolate_density(frequency, density, offsets)


def switched_density(offsets, frequency, density, duty, reference_hz):
    """A source on for DUTY of every reference cycle: d^2 S(f) plus (d - d^2) S(f_ref).

    The first term is the source's own spectrum seen through the mean of the switching, the second
    the white level folded down from the switching harmonics, so a white source gives d S.
    """
    if not 0 < duty <= 1:
        raise JitterError(f"duty {duty!r} must be in (0, 1]")
    offsets = _finite(offsets, "offsets")
    own = interpolate_density(frequency, density, offsets)
    folded = interpolate_density(frequency, density, [reference_hz])[0]
    return duty ** 2 * own + (duty - duty ** 2) * folded


# LOOP
def loop_shaping(design, offsets):
    """|H|^2 of the reference-to-output transfer over the ratio, and |1 - H|^2 for the ring's noise."""
    gain = open_loop(design, offsets)
    return np.abs(gain / (1 + gain)) ** 2, np.abs(1 / (1 + gain)) ** 2


def detector_input_density(design, offsets, pump_density):
    """Pump current density (A^2/Hz) as phase at the detector (rad^2/Hz), through Icp / (2 pi)."""
    return np.asarray(pump_density, dtype=float) * (2 * np.pi / design.pump_current) ** 2


def filter_resistor_density(design, offsets, temperature):
    """S_phi of the free ring from the filter resistor's 4kTR, through the gate network and Kvco.

    The resistor's noise voltage in series with C1 drives a current v / (R + 1/sC1) into VCTRL,
    which the whole network turns into gate voltage.
    """
    offsets = _finite(offsets, "offsets")
    s = 2j * np.pi * offsets
    current = 1 / (design.resistance + 1 / (s * design.c1))
    gate = gate_impedance(design, offsets) * current
    thermal = 4 * BOLTZMANN * (temperature + 273.15) * design.resistance
    return (design.kvco / offsets) ** 2 * np.abs(gate) ** 2 * thermal


# MODULATOR
def modulator_phase(ratios, ratio, reference_hz):
    """Detector phase (rad) of each feedback edge from the ratios applied, against the mean RATIO.

    Edge n comes sum(ratio_k - RATIO) ring periods late, which is 2 pi / RATIO rad of the
    reference for each ring period.
    """
    ratios = _finite(ratios, "ratios", 16)
    if not (ratio > 0 and reference_hz > 0):
        raise JitterError("ratio and reference must be positive")
    error = np.cumsum(ratios - ratio)
    return 2 * np.pi * (error - error.mean()) / ratio


def sequence_density(samples, rate, segment=16384):
    """One-sided density (unit^2/Hz) of a sequence sampled at RATE, Welch's average of Hann segments."""
    from scipy.signal import welch

    samples = _finite(samples, "samples", 2 * segment)
    frequency, density = welch(samples, fs=rate, nperseg=segment, window="hann", detrend="constant",
                               scaling="density", return_onesided=True)
    return frequency[1:], density[1:]
