import numpy as np
import pytest

from thetaclk import osc

VOLTS = np.linspace(0.5, 1.3, 9)


def linear_band(f_low_volts, gain):
    return f_low_volts + gain * (VOLTS - 0.5)


def tone_phase(time):
    tone = np.where(time < 20e-9, 740e6, 600e6)
    return 2 * np.pi * np.cumsum(tone) * (time[1] - time[0])


def test_window_frequencies_of_two_known_tones():
    time = np.linspace(0, 40e-9, 80001)
    value = np.sin(tone_phase(time))
    result = osc.window_frequencies(time, value, [(5e-9, 18e-9), (25e-9, 39e-9)])
    assert result == pytest.approx([740e6, 600e6], rel=2e-3)


def test_quadrature_signals_need_a_single_cycle():
    time = np.linspace(0, 40e-9, 80001)
    phase = tone_phase(time)
    # unequal spacing of the phases must not matter
    signals = [np.sin(phase - shift) for shift in (0, 0.8, 1.5, 2.4)]
    windows = [(15e-9, 16.6e-9), (37e-9, 38.9e-9)]
    assert osc.window_frequencies(time, signals, windows) == pytest.approx([740e6, 600e6], rel=2e-3)
    with pytest.raises(ValueError):
        osc.window_frequencies(time, signals[:1], windows)


def test_window_without_edges_fails():
    time = np.linspace(0, 10e-9, 1001)
    value = np.sin(2 * np.pi * 740e6 * time)
    with pytest.raises(ValueError):
        osc.window_frequencies(time, value, [(1e-9, 2e-9)])
    with pytest.raises(ValueError):
        osc.window_frequencies(time, np.zeros_like(time), [(1e-9, 9e-9)])


def test_pvt_pick_is_nearest_to_target_in_both_orders():
    # the default target is 680 MHz
    assert osc.pick_pvt([518e6, 631e6, 749e6, 857e6]) == 1
    assert osc.pick_pvt([857e6, 749e6, 631e6, 518e6]) == 2
    assert osc.pick_pvt([518e6, 631e6, 749e6, 857e6], target=700e6) == 2
    # 700 is nearer than 650, a pick of the highest code below the target would differ
    assert osc.pick_pvt([560e6, 650e6, 700e6, 850e6]) == 2


def test_pvt_pick_rejects_garbled_input():
    with pytest.raises(ValueError):
        osc.pick_pvt([518e6, 631e6, 749e6])
    with pytest.raises(ValueError):
        osc.pick_pvt([518e6, np.nan, 749e6, 857e6])


def test_half_span_steps_give_half_overlap():
    # each band spans 32 MHz, the next one sits 16 MHz lower
    table = np.array([linear_band(760e6 - 16e6 * band, -40e6) for band in range(16)])
    low, high = osc.coverage(table)
    assert low == pytest.approx(760e6 - 15 * 16e6 - 32e6)
    assert high == pytest.approx(760e6)
    assert osc.overlaps(table) == pytest.approx(np.full(15, 0.5))


def test_overlap_uses_the_narrower_band_in_both_orders():
    wide = linear_band(740e6, -50e6)      # 700 to 740
    narrow = linear_band(710e6, -25e6)    # 690 to 710
    forward = osc.overlaps(np.array([wide, narrow]))
    backward = osc.overlaps(np.array([narrow, wide]))
    assert forward == pytest.approx([0.5])
    assert backward == pytest.approx([0.5])


def test_gap_between_bands_is_negative():
    table = np.array([linear_band(720e6, -25e6), linear_band(690e6, -12.5e6)])
    assert osc.overlaps(table)[0] == pytest.approx(-1.0)


def test_kvco_keeps_its_sign_and_scale():
    table = np.array([linear_band(760e6, -40e6)])
    gains = osc.kvco(table, VOLTS)
    assert gains == pytest.approx(np.full((1, 8), -40e6))
    assert osc.flatness(gains) == pytest.approx([0.0], abs=1e-9)


def test_flatness_of_a_known_ripple_and_the_worst_band():
    ripple = np.array([-30e6, -50e6] * 4)
    smooth = np.full(8, -40e6) + np.array([-2e6, 2e6] * 4)
    # sigma 10 over mean 40 and sigma 2 over mean 40
    assert osc.flatness(np.array([ripple, smooth])) == pytest.approx([0.25, 0.05])
    assert osc.flatness(np.array([smooth, ripple])).max() == pytest.approx(0.25)


def test_band_table_rejects_garbled_input():
    good = np.full(16 * 9, 700e6)
    assert osc.band_table(good).shape == (16, 9)
    with pytest.raises(ValueError):
        osc.band_table(good[:-1])
    broken = good.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError):
        osc.band_table(broken)
    with pytest.raises(ValueError):
        osc.overlaps(np.full((2, 9), 700e6))


def test_lock_voltage_on_a_known_line():
    band = linear_band(760e6, -40e6)
    assert osc.lock_voltage(VOLTS, band, 740e6) == pytest.approx(1.0)
    assert osc.lock_voltage(VOLTS, band, 750e6) == pytest.approx(0.75)
    assert osc.lock_voltage(VOLTS, band, 770e6) is None
    assert osc.lock_voltage(VOLTS, band, 700e6) is None


def test_lock_voltage_rejects_a_rising_curve_and_garbled_input():
    with pytest.raises(ValueError):
        osc.lock_voltage(VOLTS, linear_band(700e6, 40e6), 710e6)
    with pytest.raises(ValueError):
        osc.lock_voltage(VOLTS[:-1], linear_band(760e6, -40e6), 740e6)
    with pytest.raises(ValueError):
        osc.lock_voltage(VOLTS, np.full(9, np.nan), 740e6)


def test_hold_range_of_a_band_that_slows_with_temperature():
    # 5% slower at the other end: 740 MHz leaves 0.5 V after 0.526 of 145 K
    here = linear_band(760e6, -40e6)
    assert osc.hold_range(VOLTS, here, 0.95 * here, 145, [736.3e6, 740e6]) == pytest.approx(76.3, abs=0.2)


def test_hold_range_of_a_band_that_speeds_up_leaves_at_the_top():
    # 3% faster: 736.3 MHz leaves 1.3 V once 728 MHz has risen by 8.3 MHz, 0.380 of 145 K
    here = linear_band(760e6, -40e6)
    assert osc.hold_range(VOLTS, here, 1.03 * here, 145, [736.3e6, 740e6]) == pytest.approx(55.1, abs=0.3)


def test_hold_range_is_the_whole_span_or_nothing():
    here = linear_band(760e6, -40e6)
    assert osc.hold_range(VOLTS, here, 0.999 * here, 145, [736.3e6, 740e6]) == 145
    assert osc.hold_range(VOLTS, here, 0.95 * here, 145, [770e6]) == 0


def test_hold_range_rejects_garbled_input():
    here = linear_band(760e6, -40e6)
    with pytest.raises(ValueError):
        osc.hold_range(VOLTS, here, here[:-1], 145, [740e6])
    with pytest.raises(ValueError):
        osc.hold_range(VOLTS, here, here, 0, [740e6])
    with pytest.raises(ValueError):
        osc.hold_range(VOLTS, here, -here, 145, [740e6])


def test_step_capacitance_of_a_known_rc_charge():
    time = np.linspace(0, 20e-9, 4001)
    resistance, capacitance, step = 25e3, 720e-15, 0.1
    # source current counted into its positive terminal, so charging reads negative
    current = -(step / resistance) * np.exp(-time / (resistance * capacitance))
    assert osc.step_capacitance(time, current, 0, 20e-9, step) == pytest.approx(capacitance, rel=1e-3)
    assert osc.step_capacitance(time, -current, 0, 20e-9, -step) == pytest.approx(capacitance, rel=1e-3)
    assert osc.step_capacitance(time, -current, 0, 20e-9, step) == pytest.approx(-capacitance, rel=1e-3)


def test_step_capacitance_rejects_garbled_input():
    time = np.linspace(0, 20e-9, 101)
    current = np.full_like(time, -1e-6)
    with pytest.raises(ValueError):
        osc.step_capacitance(time, current, 0, 20e-9, 0.0)
    with pytest.raises(ValueError):
        osc.step_capacitance(time, current, 30e-9, 40e-9, 0.1)
    current[5] = np.nan
    with pytest.raises(ValueError):
        osc.step_capacitance(time, current, 0, 20e-9, 0.1)


# BAND SCANS
TARGET = 740e6


def falling_bands(at_target=7.0, step=osc.BAND_STEP):
    """All 16 bands at the pick voltage, with the target at band position AT_TARGET."""
    return TARGET * step ** (at_target - np.arange(16.0))


class Scans:
    def __init__(self, frequencies):
        self.frequencies = np.asarray(frequencies, dtype=float)
        self.runs = []

    def __call__(self, bands):
        self.runs.append(list(bands))
        return self.frequencies[bands]


def test_band_windows_wait_for_the_terminals_ahead_of_every_band():
    lead = osc.SETTLED
    switches, windows = osc.band_windows(3, lead, 3e-9)
    pitch = lead + 3e-9
    assert switches == pytest.approx([0.0, pitch, 2 * pitch])
    assert np.array(windows) == pytest.approx(np.array([[lead + index * pitch, pitch + index * pitch]
                                                        for index in range(3)]))
    assert osc.SETTLED == pytest.approx(4 * osc.TERMINAL_TAU)
    for switch, (start, _) in zip(switches, windows):
        assert start - switch >= osc.SETTLED - 1e-15


@pytest.mark.parametrize("count, lead, measure", [(0, 30e-9, 3e-9), (3, 10e-9, 3e-9), (3, 30e-9, 0.0)])
def test_band_windows_refuse_a_short_lead_or_no_bands(count, lead, measure):
    with pytest.raises(ValueError):
        osc.band_windows(count, lead, measure)


def test_expected_bands_centre_on_the_expected_band():
    at_band_8 = TARGET / osc.BAND_STEP   # band 7 runs at the target
    assert osc.expected_bands(at_band_8, TARGET, 1) == [6, 7, 8]
    assert osc.expected_bands(at_band_8, TARGET, 2) == [5, 6, 7, 8, 9]
    assert osc.expected_bands(TARGET * osc.BAND_STEP ** 20, TARGET, 1) == [13, 14, 15]
    assert osc.expected_bands(TARGET / osc.BAND_STEP ** 20, TARGET, 1) == [0, 1, 2]


@pytest.mark.parametrize("pick, reach", [(0.0, 1), (np.nan, 1), (700e6, -1), (700e6, 8)])
def test_expected_bands_refuse_garbled_input(pick, reach):
    with pytest.raises(ValueError):
        osc.expected_bands(pick, TARGET, reach)


@pytest.mark.parametrize("at_target, nearest", [(7.0, 7), (6.6, 7), (7.45, 7), (7.55, 8)])
def test_target_inside_the_set_takes_one_run(at_target, nearest):
    scan = Scans(falling_bands(at_target))
    band, found = osc.band_search(scan, [6, 7, 8], TARGET)
    assert band == nearest
    assert scan.runs == [[6, 7, 8]]
    assert sorted(found) == [6, 7, 8]


@pytest.mark.parametrize("at_target, nearest, runs", [
    (9.3, 9, [[6, 7, 8], [9, 10, 11]]),
    (4.8, 5, [[6, 7, 8], [3, 4, 5]]),
    (12.2, 12, [[6, 7, 8], [9, 10, 11], [12, 13, 14]]),
])
def test_target_beyond_the_set_runs_the_next_bands_on_its_side(at_target, nearest, runs):
    scan = Scans(falling_bands(at_target))
    band, found = osc.band_search(scan, [6, 7, 8], TARGET)
    assert band == nearest
    assert scan.runs == runs
    assert found[band] == pytest.approx(falling_bands(at_target)[band])


@pytest.mark.parametrize("at_target, picked", [(7.49, 8), (7.47, 8), (7.44, 7)])
def test_search_takes_the_slower_band_of_a_near_tie(at_target, picked):
    # a band step is about 20 MHz, so 0.01 of one moves the lead of the faster band 7 by 0.4 MHz
    band, _ = osc.band_search(Scans(falling_bands(at_target)), [6, 7, 8], TARGET)
    assert band == picked


def test_set_at_the_end_of_the_bank_settles_the_pick():
    scan = Scans(falling_bands(17.0))
    assert osc.band_search(scan, [13, 14, 15], TARGET)[0] == 15
    assert scan.runs == [[13, 14, 15]]
    scan = Scans(falling_bands(-2.0))
    assert osc.band_search(scan, [0, 1, 2], TARGET)[0] == 0
    assert scan.runs == [[0, 1, 2]]


def test_bands_that_do_not_fall_are_run_again_as_all_16():
    frequencies = falling_bands(7.0)
    frequencies[8] = TARGET * 1.15
    scan = Scans(frequencies)
    band, found = osc.band_search(scan, [6, 7, 8], TARGET)
    assert scan.runs == [[6, 7, 8], list(range(16))]
    assert band == 7
    assert len(found) == 16


@pytest.mark.parametrize("reply", [[], [700e6, 690e6], [700e6, np.nan, 680e6], [700e6, -1.0, 680e6]])
def test_garbled_scan_fails(reply):
    with pytest.raises(ValueError):
        osc.band_search(lambda bands: np.array(reply), [6, 7, 8], TARGET)


def test_bands_that_are_not_adjacent_fail():
    with pytest.raises(ValueError):
        osc.band_search(Scans(falling_bands()), [6, 8, 9], TARGET)
    with pytest.raises(ValueError):
        osc.band_search(Scans(falling_bands()), [14, 15, 16], TARGET)


def test_expected_span_holds_every_band_a_target_picks():
    bands = falling_bands(7.0)          # band 8 at TARGET / BAND_STEP
    span = osc.expected_span(bands[8], 640e6, 760e6)
    for step in (1.0225, 1.027, 1.0315):
        frequencies = TARGET * step ** (7.0 - np.arange(16.0))
        frequencies *= bands[8] / frequencies[8]
        picked = {int(np.argmin(np.abs(frequencies - target))) for target in np.arange(640e6, 760.5e6, 1e6)}
        assert picked <= set(span)
    assert span == list(range(span[0], span[-1] + 1))
    assert 8 <= len(span) <= 11
    assert osc.expected_span(bands[8] * 2, 640e6, 760e6)[-1] == 15


@pytest.mark.parametrize("pick, low, high", [(0.0, 640e6, 760e6), (700e6, 760e6, 640e6), (np.nan, 640e6, 760e6)])
def test_expected_span_refuses_garbled_input(pick, low, high):
    with pytest.raises(ValueError):
        osc.expected_span(pick, low, high)
