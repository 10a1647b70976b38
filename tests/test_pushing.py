import numpy as np
import pytest

from thetaclk.pushing import (DRIFT_LIMIT, check_drift, cycle_frequency, level_pair, owed_vreg, pushing_static,
                              pushing_tone, read_levels, rejection_db, return_ppm, settled_pushing, staircase,
                              supply_points, tone, vreg_gain, window_frequency, window_mean)


def modulated_edges(f0, depth, f_mod, stop, phase=0.0):
    """Rising edges of a clock whose frequency is f0 * (1 + depth * sin(2 pi f_mod t + phase))."""
    time = np.linspace(0, stop, 2_000_001)
    cycles = f0 * time - f0 * depth / (2 * np.pi * f_mod) * (np.cos(2 * np.pi * f_mod * time + phase) - np.cos(phase))
    return np.interp(np.arange(1, int(cycles[-1])), cycles, time)


def test_tone_reads_amplitude_and_phase():
    time = np.sort(np.random.default_rng(3).uniform(0, 400e-9, 3000))
    value = 1.8 + 0.01 * np.cos(2 * np.pi * 5e6 * time - 0.7) + 2e3 * time
    mean, swing, phase = tone(time, value, 5e6)
    assert swing == pytest.approx(0.01, rel=1e-6)
    assert phase == pytest.approx(-0.7, abs=1e-6)
    assert mean == pytest.approx(1.8 + 2e3 * 200e-9, rel=1e-6)


def test_cycle_frequency_of_a_plain_clock():
    middle, frequency = cycle_frequency(np.arange(10) / 740e6)
    assert np.allclose(frequency, 740e6)
    assert middle[0] == pytest.approx(0.5 / 740e6)


def test_pushing_tone_known_answer():
    # 20 mV peak to peak on 1.8 V and 0.02 % frequency swing: 0.036 % per %
    edges = modulated_edges(740e6, 2e-4, 5e6, 420e-9)
    time = np.linspace(0, 420e-9, 20001)
    supply = 1.8 + 0.01 * np.sin(2 * np.pi * 5e6 * time)
    assert pushing_tone(edges, time, supply, 5e6, start=20e-9) == pytest.approx(2e-4 / (0.01 / 1.8), rel=0.02)


def test_pushing_tone_ignores_the_sign_of_the_modulation():
    time = np.linspace(0, 420e-9, 20001)
    supply = 1.8 + 0.01 * np.sin(2 * np.pi * 5e6 * time)
    ahead = pushing_tone(modulated_edges(740e6, 3e-4, 5e6, 420e-9), time, supply, 5e6)
    behind = pushing_tone(modulated_edges(740e6, 3e-4, 5e6, 420e-9, phase=np.pi), time, supply, 5e6)
    assert ahead == pytest.approx(behind, rel=1e-3)
    assert ahead == pytest.approx(0.054, rel=0.02)


def test_pushing_tone_rejects_a_harmonic():
    edges = modulated_edges(740e6, 3e-4, 15e6, 402e-9)
    time = np.linspace(0, 402e-9, 20001)
    supply = 1.8 + 0.01 * np.sin(2 * np.pi * 5e6 * time)
    assert pushing_tone(edges, time, supply, 5e6) < 0.005


def test_pushing_static_both_orders():
    rising = pushing_static(739.63e6, 740.37e6, 1.782, 1.818)
    falling = pushing_static(740.37e6, 739.63e6, 1.782, 1.818)
    assert rising == pytest.approx(0.05, rel=1e-3)
    assert falling == pytest.approx(rising)


def test_rejection_sign():
    assert rejection_db(0.1e-3, 10e-3) == pytest.approx(40)
    assert rejection_db(20e-3, 10e-3) == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize(
    "edges",
    [[1e-9, 2e-9], [1e-9, 3e-9, 2e-9, 4e-9], [1e-9, np.nan, 3e-9, 4e-9]],
)
def test_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        cycle_frequency(edges)


def test_flat_supply_fails():
    edges = np.arange(300) / 740e6
    time = np.linspace(0, 400e-9, 1000)
    with pytest.raises(ValueError):
        pushing_tone(edges, time, np.full_like(time, 1.8), 5e6)


def test_short_record_fails():
    time = np.linspace(0, 100e-9, 100)
    with pytest.raises(ValueError):
        tone(time, np.sin(2 * np.pi * 5e6 * time), 5e6)


def test_equal_supplies_fail():
    with pytest.raises(ValueError):
        pushing_static(740e6, 741e6, 1.8, 1.8)


# SUPPLY STAIRCASE
def clock_edges(frequency, stop, rising=True, points=1_000_001):
    """Edges of a clock whose frequency in Hz is FREQUENCY(time), rising at whole cycles."""
    time = np.linspace(0, stop, points)
    rate = frequency(time)
    cycles = np.concatenate([[0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))])
    marks = np.arange(1, int(cycles[-1])) - (0 if rising else 0.5)
    return np.interp(marks, cycles, time)


def level_clock(levels, nominal, pushing, extra=None):
    """Frequency profile that follows each level's share with PUSHING (% per %) after its ramp."""
    def frequency(time):
        share = np.zeros_like(time)
        for level in levels:
            share[time >= level.ramp] = level.share
        result = nominal * (1 + pushing * share)
        return result if extra is None else result * (1 + extra(time))
    return frequency


def supply_wave(levels, nominal=1.8, edge=1e-9):
    points = np.array(supply_points(levels, nominal, edge))
    time = np.linspace(0, levels[-1].stop, 40_001)
    return time, np.interp(time, points[:, 0], points[:, 1])


def run_levels(steps, pushing=0.02, extra=None, stop=None):
    levels = staircase(steps, 30e-9, 1e-9, 20e-9, 20e-9)
    clock = level_clock(levels, 740e6, pushing, extra)
    stop = levels[-1].stop if stop is None else stop
    trains = [clock_edges(clock, stop + 2e-9, rising=sense) for sense in (True, False)]
    time, supply = supply_wave(levels)
    return levels, read_levels(levels, trains, time, supply, 1.2 + 0.005 * (supply - 1.8))


STEPS = (("nominal", 0.0), ("high", 0.01), ("low", -0.01), ("return", 0.0))


def test_staircase_times():
    levels = staircase(STEPS, 30e-9, 1e-9, 20e-9, 20e-9)
    assert [(level.start, level.stop) for level in levels[:2]] == [pytest.approx((30e-9, 50e-9)), pytest.approx((71e-9, 91e-9))]
    assert levels[2].ramp == pytest.approx(91e-9)
    assert levels[-1].stop == pytest.approx(173e-9)
    points = supply_points(levels, 1.8, 1e-9)
    assert points[:3] == [(0.0, 1.8), pytest.approx((50e-9, 1.8)), pytest.approx((51e-9, 1.818))]
    assert points[-1] == pytest.approx((173e-9, 1.8))


def test_window_mean_of_uneven_samples():
    time = np.sort(np.concatenate([[0, 1e-6], np.random.default_rng(5).uniform(0, 1e-6, 400)]))
    assert window_mean(time, 3 * time + 1, 0.2e-6, 0.5e-6) == pytest.approx(3 * 0.35e-6 + 1, rel=1e-9)
    with pytest.raises(ValueError):
        window_mean(time, time, 0.5e-6, 1.5e-6)


def test_steady_clock_reads_no_drift():
    edges = clock_edges(lambda time: np.full_like(time, 740e6), 100e-9)
    frequency, drift = window_frequency(edges, 30e-9, 60e-9)
    assert frequency == pytest.approx(740e6, rel=1e-7)
    assert abs(drift) < 1e-7


@pytest.mark.parametrize("drift", [4e-5, -4e-5, 1e-4])
def test_known_drift_over_the_window(drift):
    start, stop = 30e-9, 50e-9
    edges = clock_edges(lambda time: 740e6 * (1 + drift * (time - start) / (stop - start)), 80e-9)
    assert window_frequency(edges, start, stop)[1] == pytest.approx(drift, rel=0.02)


@pytest.mark.parametrize("share, fails", [(0.9, False), (-0.9, False), (1.1, True), (-1.1, True)])
def test_drift_check_at_the_limit(share, fails):
    # the return level ramps by SHARE of the limit over its window
    levels = staircase(STEPS, 30e-9, 1e-9, 20e-9, 20e-9)
    last = levels[-1]
    ramp = lambda time: share * DRIFT_LIMIT * np.clip((time - last.start) / (last.stop - last.start), 0, None)  # noqa: E731
    _, readings = run_levels(STEPS, extra=ramp)
    assert readings["return"].drift == pytest.approx(share * DRIFT_LIMIT, rel=0.03)
    if fails:
        with pytest.raises(ValueError, match="return"):
            check_drift(readings)
    else:
        check_drift(readings)


@pytest.mark.parametrize("pushing", [0.02, -0.02])
def test_pushing_from_the_levels_in_both_orders(pushing):
    swapped = (STEPS[0], STEPS[2], STEPS[1], STEPS[3])
    results = []
    for steps in (STEPS, swapped):
        _, readings = run_levels(steps, pushing=pushing)
        check_drift(readings)
        high, low = level_pair(readings)
        assert high.supply == pytest.approx(1.818, rel=1e-6) and low.supply == pytest.approx(1.782, rel=1e-6)
        assert high.frequency / low.frequency - 1 == pytest.approx(pushing * 0.02, rel=1e-3)
        results.append(pushing_static(low.frequency, high.frequency, low.supply, high.supply))
    assert results == [pytest.approx(abs(pushing), rel=1e-3)] * 2


def test_return_reads_the_history():
    levels = staircase(STEPS, 30e-9, 1e-9, 20e-9, 20e-9)
    _, readings = run_levels(STEPS, extra=lambda time: 3e-6 * (time >= levels[-1].ramp))
    assert return_ppm(readings) == pytest.approx(3.0, abs=0.05)


def test_missing_level_fails():
    levels = staircase(STEPS, 30e-9, 1e-9, 20e-9, 20e-9)
    with pytest.raises(ValueError, match="edges"):
        run_levels(STEPS, stop=levels[-1].start + 5e-9)
    _, readings = run_levels(STEPS)
    del readings["low"]
    with pytest.raises(ValueError, match="low"):
        level_pair(readings)
    with pytest.raises(ValueError):
        return_ppm({"nominal": readings["nominal"]})


def test_garbled_levels_fail():
    levels, readings = run_levels(STEPS)
    edges = clock_edges(lambda time: np.full_like(time, 740e6), 200e-9)
    time, supply = supply_wave(levels)
    with pytest.raises(ValueError):
        read_levels(levels, [np.where(np.arange(edges.size) == 40, np.nan, edges)], time, supply, supply)
    with pytest.raises(ValueError):
        read_levels(levels, [edges[::-1]], time, supply, supply)
    with pytest.raises(ValueError):
        read_levels(levels, [], time, supply, supply)
    with pytest.raises(ValueError):
        staircase((("nominal", 0.0), ("nominal", 0.01)), 30e-9, 1e-9, 20e-9, 20e-9)
    # a supply that moved the wrong way
    upside = dict(readings, high=readings["low"], low=readings["high"])
    with pytest.raises(ValueError):
        level_pair(upside)


def test_owed_vreg_and_its_sign():
    levels = staircase(STEPS, 30e-9, 1e-9, 20e-9, 20e-9)
    time, supply = supply_wave(levels)
    vreg = 1.2 + 4e-3 * (supply - 1.8)  # 72 uV a level in the run
    settled = {0.0: 1.3, 0.01: 1.3 + 60e-6, -0.01: 1.3 - 60e-6}  # 60 uV a level settled
    owed = owed_vreg(levels, time, vreg, settled)
    assert owed["high"] == pytest.approx(-12e-6, abs=1e-9)
    assert owed["low"] == pytest.approx(12e-6, abs=1e-9)
    assert owed["nominal"] == pytest.approx(0, abs=1e-12) and owed["return"] == pytest.approx(0, abs=1e-9)
    with pytest.raises(ValueError):
        owed_vreg(levels, time, vreg, {0.0: 1.3, 0.01: 1.3})


def test_settled_pushing_adds_the_owed_vreg():
    _, readings = run_levels(STEPS, pushing=0.02)
    high, low = level_pair(readings)
    # 1 MHz/mV on 12 uV owed at each level takes 24 kHz off the 296 kHz step
    gain = 1e9
    corrected = settled_pushing(high, low, gain, -12e-6, 12e-6)
    assert corrected == pytest.approx(0.02 * (1 - 24e3 / (740e6 * 0.02 * 0.02)), rel=1e-3)
    assert settled_pushing(high, low, gain, 0, 0) == pytest.approx(0.02, rel=1e-3)


def test_gain_from_a_load_step():
    steps = STEPS + (("load", 0.0),)
    levels = staircase(steps, 30e-9, 1e-9, 20e-9, 20e-9)
    clock = level_clock(levels, 740e6, 0.02, lambda time: -60e-6 * (time >= levels[-1].ramp))
    trains = [clock_edges(clock, levels[-1].stop + 2e-9)]
    time, supply = supply_wave(levels)
    vreg = 1.2 - 50e-6 * (time >= levels[-1].ramp)
    readings = read_levels(levels, trains, time, supply, vreg)
    # 60 ppm of 740 MHz for 50 uV
    assert vreg_gain(readings["return"], readings["load"]) == pytest.approx(740e6 * 60e-6 / 50e-6, rel=1e-3)
    with pytest.raises(ValueError):
        vreg_gain(readings["nominal"], readings["return"])
    with pytest.raises(ValueError):
        vreg_gain(readings["high"], readings["load"])
