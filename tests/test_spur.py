import numpy as np
import pytest

from thetaclk.spur import (charge_error_pct, harmonics, lock_gain, modulator_errors, periodic_ripple,
                           pulse_width, representative_window, serving_gain_ratio, spur_dbc, window_charges, worst_of,
                           worst_spur_dbc)

REFERENCE = 50e6
KVCO = 40e6


def ripple(amplitudes, periods=6, points=4000, drift=0.0, uneven=False):
    time = np.linspace(0, periods / REFERENCE, points * periods + 1)
    if uneven:
        # crowd the samples near each period start, like a simulator around the edges
        phase = time * REFERENCE
        time = (np.floor(phase) + (phase % 1) ** 2) / REFERENCE
        time = np.unique(time)
    value = 0.9 + drift * time * REFERENCE
    for order, amplitude in enumerate(amplitudes, start=1):
        value = value + amplitude * np.sin(2 * np.pi * order * REFERENCE * time + 0.3 * order)
    return time, value


def test_known_sinusoid_gives_known_spur():
    # 10 mV at 50 MHz with 40 MHz/V: beta = 0.008, spur = 20 log10(0.004) = -47.96 dBc
    time, value = ripple([10e-3], drift=2e-3)
    assert harmonics(time, value, REFERENCE, 1)[0] == pytest.approx(10e-3, rel=1e-3)
    assert worst_spur_dbc(time, value, REFERENCE, KVCO, 1)[0] == pytest.approx(-47.96, abs=0.02)


def test_uneven_steps_and_drift_do_not_bias_the_amplitude():
    time, value = ripple([4e-3, 1e-3], drift=-5e-3, uneven=True)
    assert harmonics(time, value, REFERENCE, 2) == pytest.approx([4e-3, 1e-3], rel=1e-2)


def test_double_ripple_is_six_db_up():
    small = worst_spur_dbc(*ripple([5e-3]), REFERENCE, KVCO)[0]
    large = worst_spur_dbc(*ripple([10e-3]), REFERENCE, KVCO)[0]
    assert large - small == pytest.approx(6.02, abs=0.02)


def test_harmonic_is_divided_by_its_order():
    assert spur_dbc(10e-3, KVCO, REFERENCE, 2) == pytest.approx(-47.96 - 6.02, abs=0.02)
    assert spur_dbc(10e-3, -KVCO, REFERENCE) == pytest.approx(-47.96, abs=0.02)


def test_worst_harmonic_is_picked_in_either_order():
    first = worst_spur_dbc(*ripple([6e-3, 2e-3]), REFERENCE, KVCO)
    second = worst_spur_dbc(*ripple([2e-3, 14e-3]), REFERENCE, KVCO)
    assert first[1] == 1 and first[0] == pytest.approx(spur_dbc(6e-3, KVCO, REFERENCE), abs=0.05)
    assert second[1] == 2 and second[0] == pytest.approx(spur_dbc(14e-3, KVCO, REFERENCE, 2), abs=0.05)


@pytest.mark.parametrize("change", ["nan", "short", "unequal", "backwards"])
def test_garbled_waveform_fails(change):
    time, value = ripple([10e-3])
    if change == "nan":
        value[100] = np.nan
    elif change == "short":
        time, value = time[:1000], value[:1000]
    elif change == "unequal":
        value = value[:-5]
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        worst_spur_dbc(time, value, REFERENCE, KVCO)


def test_zero_gain_or_ripple_fails():
    with pytest.raises(ValueError):
        spur_dbc(10e-3, 0, REFERENCE)
    with pytest.raises(ValueError):
        spur_dbc(0, KVCO, REFERENCE)


def test_window_charge_of_a_pulse():
    # 240 uA for 1.5 ns inside the first window, nothing in the second
    time = np.linspace(0, 40e-9, 40001)
    current = np.where((time > 5e-9) & (time < 6.5e-9), -240e-6, 0.0)
    charges = window_charges(time, current, [2e-9, 22e-9], 15e-9)
    assert charges == pytest.approx([-360e-15, 0], abs=1e-16)
    with pytest.raises(ValueError):
        window_charges(time, current, [30e-9], 15e-9)


def test_charge_error_has_the_right_sign():
    assert charge_error_pct(-0.36e-12 - 8e-15, -8e-15, -240e-6, 1.5e-9) == pytest.approx(0.0)
    assert charge_error_pct(0.342e-12, 0.0, 240e-6, 1.5e-9) == pytest.approx(-5.0)
    assert charge_error_pct(-0.378e-12, 0.0, -240e-6, 1.5e-9) == pytest.approx(5.0)


def test_pulse_width_of_a_known_pulse():
    time = np.linspace(0, 20e-9, 20001)
    value = np.where((time > 5e-9) & (time < 5.19e-9), 1.8, 0.0)
    assert pulse_width(time, value, 0.9, 4e-9, 6e-9) == pytest.approx(190e-12, abs=2e-12)
    with pytest.raises(ValueError):
        pulse_width(time, value, 0.9, 6e-9, 19e-9)
    with pytest.raises(ValueError):
        pulse_width(time, np.where(time > 5e-9, 1.8, 0.0), 0.9, 4e-9, 6e-9)


# FRACTIONAL SPUR
PERIOD = 1 / REFERENCE
C1, C2, TAU = 50e-12, 2.5e-12, 28.6e-9


def kicked_filter(charges, ripple, periods_before=3, points=400):
    """VCTRL of a two-pole filter kicked once a cycle, plus a ripple that repeats every cycle."""
    cycles = len(charges)
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    kicks = 1e-9 + np.arange(cycles) * PERIOD
    value = np.full_like(time, 0.9)
    for kick, charge in zip(kicks, charges):
        after = time >= kick
        value[after] += charge * (1 / (C1 + C2) + C1 / (C2 * (C1 + C2)) * np.exp(-(time[after] - kick) / TAU))
    for order, amplitude in enumerate(ripple, start=1):
        value += amplitude * np.sin(2 * np.pi * order * REFERENCE * (time - kicks[0]) + 0.4 * order)
    return time, value, kicks


def modulated_charges(cycles=19):
    errors = modulator_errors(14.763, 400)[150:150 + cycles]
    return -240e-6 * errors * (PERIOD / 14.763)


def test_ripple_under_kicks_reads_its_amplitude():
    charges = modulated_charges()
    time, value, kicks = kicked_filter(charges, [2e-3, 0.5e-3])
    start = 3 * PERIOD
    amplitudes = periodic_ripple(time, value, REFERENCE, 2, start, 16, kicks, charges)
    assert amplitudes == pytest.approx([2e-3, 0.5e-3], rel=0.05)
    # without the kicks taken out, the wander swamps the ripple
    assert abs(harmonics(time, value, REFERENCE, 1, start, 16)[0] - 2e-3) > 0.5e-3


def test_ripple_under_kicks_scales():
    charges = modulated_charges()
    small = periodic_ripple(*kicked_filter(charges, [1e-3])[:2], REFERENCE, 1, 3 * PERIOD, 16,
                            kicked_filter(charges, [1e-3])[2], charges)[0]
    large = periodic_ripple(*kicked_filter(charges, [2e-3])[:2], REFERENCE, 1, 3 * PERIOD, 16,
                            kicked_filter(charges, [2e-3])[2], charges)[0]
    assert large / small == pytest.approx(2, rel=0.05)


@pytest.mark.parametrize("change", ["unequal", "nan", "zero", "outside"])
def test_ripple_under_kicks_refuses_garbled_input(change):
    charges = modulated_charges()
    time, value, kicks = kicked_filter(charges, [1e-3])
    start, periods = 3 * PERIOD, 16
    if change == "unequal":
        kicks = kicks[:-1]
    elif change == "nan":
        charges = charges.copy()
        charges[4] = np.nan
    elif change == "zero":
        charges = np.zeros_like(charges)
    else:
        periods = 20
    with pytest.raises(ValueError):
        periodic_ripple(time, value, REFERENCE, 1, start, periods, kicks, charges)


def test_modulator_errors_stay_bounded_around_zero():
    errors = modulator_errors(14.8, 2000)
    assert abs(errors.mean()) < 1e-9
    assert 0.3 < np.sqrt(np.mean(errors ** 2)) < 1.0
    assert errors.max() - errors.min() < 3
    # the edge offsets step by the ratio's excess each cycle
    steps = np.diff(errors) + 14.8
    assert np.allclose(steps, np.round(steps)) and set(np.round(steps)) <= set(range(13, 17))


def test_representative_window_finds_the_typical_stretch():
    alternating = np.array([1.0, -1.0] * 20)
    errors = np.concatenate((2 * alternating, alternating, np.sqrt(2.5) * alternating))
    start = representative_window(errors, 10)
    assert 80 <= start <= 110
    assert representative_window(errors[::-1], 10) <= 30
    assert representative_window(errors, 10, lead=85) >= 85


def test_representative_window_refuses_garbled_input():
    with pytest.raises(ValueError):
        representative_window(np.zeros(40), 10)
    with pytest.raises(ValueError):
        representative_window(np.array([1.0, -1.0] * 3), 10)
    with pytest.raises(ValueError):
        representative_window(np.array([1.0, np.nan] * 20), 10)


def test_lock_gain_of_a_known_band():
    volts = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    frequencies = 760e6 - 45e6 * (volts - 0.5) - 10e6 * (volts - 0.5) ** 2
    level, gain = lock_gain(volts, frequencies, 738.15e6)
    expected = 0.5 + (-45 + np.sqrt(45 ** 2 + 4 * 10 * 21.85)) / 20
    assert level == pytest.approx(expected, abs=2e-3)
    assert gain == pytest.approx(-45e6 - 20e6 * (level - 0.5), rel=0.01)
    # rising bands read a positive gain
    assert lock_gain(volts, frequencies[::-1], 738.15e6)[1] > 0


def test_lock_gain_refuses_a_target_outside_or_a_bent_band():
    volts = np.array([0.5, 0.7, 0.9, 1.1, 1.3])
    with pytest.raises(ValueError):
        lock_gain(volts, 700e6 - 40e6 * volts, 738.15e6)
    with pytest.raises(ValueError):
        lock_gain(volts, np.array([750, 740, 735, 738, 730]) * 1e6, 738.15e6)
    with pytest.raises(ValueError):
        lock_gain(volts[:2], np.array([750e6, 730e6]), 738.15e6)


def test_worst_of_picks_either_harmonic():
    assert worst_of([2e-3, 1e-3], KVCO, REFERENCE)[1] == 1
    assert worst_of([1e-3, 4e-3], KVCO, REFERENCE)[1] == 2


def band_plan(gains):
    """Bands of 32 MHz span stepping by 16 MHz from 880 MHz down, with the given mean gains."""
    volts = np.linspace(0.5, 1.3, 9)
    table = np.array([880e6 - 16e6 * band - 40e6 * (volts - 0.5) for band in range(16)])
    return table, np.array([[gain] * 8 for gain in gains])


def test_serving_gain_ratio_reads_only_the_bands_in_range():
    # bands 6 to 15 reach 640 to 760 MHz, band 5 spans 768 to 800 MHz
    gains = [-80e6] * 4 + [-40e6] * 11 + [-60e6]
    assert serving_gain_ratio(*band_plan(gains)) == pytest.approx(1.5)
    gains = [-60e6] + [-40e6] * 11 + [-20e6] * 4
    assert serving_gain_ratio(*band_plan(gains)) == pytest.approx(2.0)


def test_serving_gain_ratio_refuses_a_plan_out_of_range():
    table, gains = band_plan([-40e6] * 16)
    with pytest.raises(ValueError):
        serving_gain_ratio(table + 1e9, gains)
    with pytest.raises(ValueError):
        serving_gain_ratio(table[:4], gains)
