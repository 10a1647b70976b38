import math

import numpy as np
import pytest
from scipy.signal import lfilter

from model.mash import Mash, fraction_code
from model.spread import profile, step_code
from thetaclk.spread import average_frequency, edge_counts, spread_figures, triangle_average, within_limits

REFERENCE = 50e6
RATIO = 14.8


def _triangle_periods(depth_ppm, modulation_hz=31.25e3, duration=100e-6, phase=0.0):
    """Output periods of an ideal down-spread triangle from 740 MHz."""
    top = RATIO * REFERENCE
    time, periods = 0.0, []
    while time < duration:
        x = (time * modulation_hz + phase) % 1.0
        shape = 2 * x if x < 0.5 else 2 * (1 - x)
        period = 1.0 / (top * (1 - depth_ppm * 1e-6 * shape))
        periods.append(period)
        time += period
    return np.array(periods)


def _loop_edges(depth_ppm, cycles=8000, bandwidth=2e6):
    """Feedback edges and ratios of a locked loop running the RTL's triangle through the MASH.

    The divider's phase error is tracked by a second-order low-pass at the loop bandwidth, and
    what is left moves the feedback edges, as a locked loop of that bandwidth would.
    """
    integers, fractions = profile(14, fraction_code(0.8), step_code(depth_ppm, RATIO, 800), 800, cycles)
    modulator = Mash()
    ratios = np.array([modulator.clock(i, f) for i, f in zip(integers, fractions)])
    error = np.concatenate(([0.0], np.cumsum(ratios - (integers + fractions / 2**24))))
    share = 1 - math.exp(-2 * math.pi * bandwidth / REFERENCE)
    tracked = lfilter([share], [1, share - 1], lfilter([share], [1, share - 1], error))
    edges = np.arange(cycles + 1) / REFERENCE + (error - tracked) / (RATIO * REFERENCE)
    return edges, ratios


# KNOWN ANSWERS

def test_counts_follow_cycles():
    edges, counts = edge_counts([0.0, 1.0, 2.0, 3.0], cycles=[2, 3, 4])
    assert list(counts) == [0, 2, 5, 9]
    edges, counts = edge_counts([1.0, 2.0, 3.0], kind="periods")
    assert list(edges) == [0, 1, 3, 6] and list(counts) == [0, 1, 2, 3]


def test_average_of_a_steady_clock():
    edges = np.arange(2001) * 1e-9
    starts, frequency = average_frequency(edges, np.arange(2001.0), REFERENCE)
    assert starts.size == 2 and starts[1] == pytest.approx(1e-6)
    assert frequency == pytest.approx([1e9, 1e9], rel=1e-9)


def test_triangle_average_over_a_whole_period_is_half():
    assert list(triangle_average([0.0, 3e-6], 32e-6, 31.25e3, 0.3)) == pytest.approx([0.5, 0.5])
    assert triangle_average([0.0], 1e-9, 31.25e3, 0.5)[0] == pytest.approx(1.0, abs=1e-4)
    assert triangle_average([0.0], 1e-9, 31.25e3, [0.0, 0.25]).shape == (2, 1)


@pytest.mark.parametrize("depth", [5000, 2500])
def test_clean_triangle_reads_its_depth(depth):
    measured, residual = spread_figures(_triangle_periods(depth), REFERENCE, kind="periods")
    assert measured == pytest.approx(depth, abs=5)
    assert residual < 5


def test_depth_does_not_depend_on_phase():
    measured, residual = spread_figures(_triangle_periods(5000, phase=0.37), REFERENCE, kind="periods")
    assert measured == pytest.approx(5000, abs=5) and residual < 5


def test_mash_noise_reads_within_100_ppm():
    edges, ratios = _loop_edges(5000)
    measured, residual = spread_figures(edges, REFERENCE, cycles=ratios)
    assert measured == pytest.approx(5000, abs=100)
    assert residual < 100
    assert within_limits(measured, residual)


def test_4000_ppm_fails_the_depth_window():
    edges, ratios = _loop_edges(4000)
    measured, residual = spread_figures(edges, REFERENCE, cycles=ratios)
    assert measured == pytest.approx(4000, abs=100)
    assert not within_limits(measured, residual)


def test_twice_the_modulation_rate_fails_the_profile():
    measured, residual = spread_figures(_triangle_periods(5000, modulation_hz=62.5e3), REFERENCE, kind="periods")
    assert residual > 1000
    assert not within_limits(measured, residual)


def test_unfiltered_modulator_fails_the_profile():
    _, ratios = _loop_edges(5000)
    edges = np.arange(ratios.size + 1) / REFERENCE
    _, residual = spread_figures(edges, REFERENCE, cycles=ratios)
    assert residual > 200


# BAD INPUTS

@pytest.mark.parametrize("values, kind, cycles", [
    ([0.0, 1.0, float("nan"), 3.0], "edges", None),
    ([0.0, 2.0, 1.0, 3.0], "edges", None),
    ([1.0, -1.0, 1.0], "periods", None),
    ([0.0, 1.0, 2.0, 3.0], "times", None),
    ([0.0, 1.0, 2.0, 3.0], "edges", [1, 1]),
    ([0.0, 1.0, 2.0, 3.0], "edges", [1, 0, 1]),
    ([0.0, 1.0], "edges", None),
    ([[0.0, 1.0], [2.0, 3.0]], "edges", None),
])
def test_garbled_input_fails(values, kind, cycles):
    with pytest.raises(ValueError):
        edge_counts(values, kind, cycles)


def test_less_than_a_period_fails():
    with pytest.raises(ValueError):
        spread_figures(_triangle_periods(5000, duration=20e-6), REFERENCE, kind="periods")


def test_bad_reference_fails():
    with pytest.raises(ValueError):
        spread_figures(_triangle_periods(5000), 0.0, kind="periods")
