import numpy as np
import pytest

from thetaclk.ring_start import oscillation_start, swing_edges

FREQUENCY = 700e6
STEP = 1 / FREQUENCY / 50


def ring(start, stop=60e-9, grow=1e-9, frequency=FREQUENCY, quiet=0.0):
    """A differential output at QUIET that starts at START and grows to 1.2 V."""
    time = np.arange(0, stop, STEP)
    envelope = np.clip((time - start) / grow, 0, 1)
    return time, quiet + 1.2 * envelope * np.sin(2 * np.pi * frequency * (time - start))


def test_hysteresis_takes_only_full_swings():
    time = np.linspace(0, 10e-9, 1001)
    value = 0.2 * np.sin(2 * np.pi * 1e9 * time)
    rising, falling = swing_edges(time, value, 0.3)
    assert rising.size == 0 and falling.size == 0
    rising, falling = swing_edges(time, value, 0.1)
    assert rising.size == 9 and falling.size == 10
    assert rising[0] == pytest.approx(1e-9 + np.arcsin(0.5) / (2 * np.pi * 1e9), abs=1e-12)


def test_start_and_frequency_of_a_growing_ring():
    time, value = ring(start=20e-9)
    found = oscillation_start(time, value, 0.3)
    assert found is not None
    start, frequency = found
    assert 20e-9 < start < 20e-9 + 1.5e-9
    assert frequency == pytest.approx(FREQUENCY, rel=1e-3)


def test_a_later_start_reads_later():
    early = oscillation_start(*ring(start=10e-9), 0.3)[0]
    late = oscillation_start(*ring(start=30e-9), 0.3)[0]
    assert late - early == pytest.approx(20e-9, abs=0.2e-9)


def test_half_the_frequency_reads_half():
    _, frequency = oscillation_start(*ring(start=5e-9, frequency=FREQUENCY / 2), 0.3)
    assert frequency == pytest.approx(FREQUENCY / 2, rel=1e-3)


def test_a_quiet_ring_has_no_start():
    time = np.arange(0, 40e-9, STEP)
    assert oscillation_start(time, np.zeros_like(time), 0.3) is None
    assert oscillation_start(time, 0.6 + 1e-3 * np.sin(2 * np.pi * FREQUENCY * time), 0.3) is None


def test_a_ring_that_stops_is_not_oscillating():
    time, value = ring(start=5e-9)
    value[time > 40e-9] = 0.6  # static, both outputs alike
    assert oscillation_start(time, value, 0.3) is None


def test_a_slow_start_then_the_steady_ring():
    # a slow wobble first, then the steady ring: the start is where the steady run begins
    time = np.arange(0, 60e-9, STEP)
    slow = 1.2 * np.sin(2 * np.pi * 50e6 * time)
    fast = 1.2 * np.sin(2 * np.pi * FREQUENCY * time)
    value = np.where(time < 25e-9, slow, fast)
    start, frequency = oscillation_start(time, value, 0.3)
    assert 25e-9 <= start < 25e-9 + 2 / FREQUENCY
    assert frequency == pytest.approx(FREQUENCY, rel=1e-3)


def test_too_few_cycles_is_no_start():
    time, value = ring(start=56e-9, grow=0.1e-9)
    assert oscillation_start(time, value, 0.3) is None


@pytest.mark.parametrize(
    "time, value, threshold",
    [
        (np.arange(5) * 1e-9, np.zeros(4), 0.3),
        (np.arange(5) * 1e-9, np.array([0, 1, np.nan, 1, 0]), 0.3),
        (np.array([0, 2, 1, 3, 4]) * 1e-9, np.zeros(5), 0.3),
        (np.arange(5) * 1e-9, np.zeros(5), 0.0),
        (np.array([0.0]), np.array([0.0]), 0.3),
    ],
)
def test_garbled_input_fails(time, value, threshold):
    with pytest.raises(ValueError):
        oscillation_start(time, value, threshold)
