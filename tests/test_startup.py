import numpy as np
import pytest

from thetaclk.startup import disagreements, end_mean, first_crossing, outside_window, settling_time

TAU = 100e-6
ENABLE = 10e-6


def charging(final=1.2, stop=2e-3, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time > ENABLE, final * (1 - np.exp(-(time - ENABLE) / TAU)), 0.0)
    return time, value


def test_settling_of_an_rc_charge():
    time, value = charging()
    expected = TAU * np.log(1.2 / 0.5e-3)  # 778 us
    assert settling_time(time, value, 1.2, 0.5e-3, ENABLE) == pytest.approx(expected, rel=2e-3)


def test_settling_counts_from_its_start():
    time, value = charging()
    early = settling_time(time, value, 1.2, 0.5e-3, 0.0)
    late = settling_time(time, value, 1.2, 0.5e-3, ENABLE)
    assert early - late == pytest.approx(ENABLE, rel=1e-6)


def test_settling_from_above():
    time = np.linspace(0, 1e-3, 10001)
    value = 1.2 + 0.1 * np.exp(-time / TAU)
    assert settling_time(time, value, 1.2, 1e-3, 0.0) == pytest.approx(TAU * np.log(100), rel=2e-3)


def test_settling_takes_the_last_exit_from_the_band():
    time = np.linspace(0, 1e-3, 1001)
    value = np.full_like(time, 1.2)
    value[100:200] = 1.3  # outside early
    value[600:650] = 1.1  # and outside again later
    assert settling_time(time, value, 1.2, 1e-3, 0.0) == pytest.approx(650e-6, abs=1.1e-6)


def test_a_wave_already_settled_takes_no_time():
    time = np.linspace(0, 1e-3, 101)
    assert settling_time(time, np.full_like(time, 1.2), 1.2, 1e-3, 0.0) == 0.0


def test_a_wave_that_never_settles_fails():
    time, value = charging(stop=300e-6)
    with pytest.raises(ValueError):
        settling_time(time, value, 1.2, 0.5e-3, ENABLE)


def test_a_wrong_final_value_fails():
    time, value = charging()
    with pytest.raises(ValueError):
        settling_time(time, value, 1.21, 0.5e-3, ENABLE)


@pytest.mark.parametrize("time, value, start", [
    ([0, 1e-6, 2e-6], [0, 1], 0.0),                    # unequal arrays
    ([0, 2e-6, 1e-6], [0, 1, 1], 0.0),                 # time runs back
    ([0, 1e-6, 2e-6], [0, np.nan, 1], 0.0),            # garbled sample
    ([0, 1e-6, 2e-6], [0, 1, 1], 3e-6),                # start past the record
    ([0], [1], 0.0),                                   # one sample
])
def test_garbled_records_fail(time, value, start):
    with pytest.raises(ValueError):
        settling_time(time, value, 1.0, 1e-3, start)


def test_first_crossing_of_a_ramp():
    time = np.linspace(0, 10e-6, 101)
    value = np.clip(time / 10e-6 * 1.8, 0, 1.8)
    assert first_crossing(time, value, 0.9) == pytest.approx(5e-6, rel=1e-9)
    with pytest.raises(ValueError):
        first_crossing(time, value, 2.0)


def test_end_mean_removes_alternation():
    time = np.linspace(0, 100e-6, 1001)
    value = 10e-6 + 2e-6 * (-1) ** np.arange(time.size)
    assert end_mean(time, value, 50e-6) == pytest.approx(10e-6, rel=1e-2)
    assert end_mean(time, time, 40e-6) == pytest.approx(80e-6, rel=1e-9)


def test_end_mean_needs_the_whole_window():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(ValueError):
        end_mean(time, time, 20e-6)


def test_window_reasons():
    assert outside_window("ibias_cp", 20e-6, (10e-6, 40e-6)) is None
    assert "outside" in outside_window("ibias_cp", 170e-6, (10e-6, 40e-6))
    assert "outside" in outside_window("ibias_cp", 1e-6, (10e-6, 40e-6))
    assert "no value" in outside_window("vref", float("nan"), (0.8, 1.6))
    assert "no value" in outside_window("vref", None, (0.8, 1.6))
    with pytest.raises(ValueError):
        outside_window("vref", 1.2, (1.6, 0.8))


def test_disagreements_in_both_directions():
    reference = {"vreg": 1.2, "ibias_cp": 20e-6}
    tolerance = {"vreg": 2e-3, "ibias_cp": 0.2e-6}
    assert disagreements({"vreg": 1.201, "ibias_cp": 20.1e-6}, reference, tolerance) == []
    assert len(disagreements({"vreg": 1.21, "ibias_cp": 20e-6}, reference, tolerance)) == 1
    assert len(disagreements({"vreg": 1.19, "ibias_cp": 19e-6}, reference, tolerance)) == 2
    assert len(disagreements({"vreg": 1.2, "ibias_cp": 21e-6}, reference, tolerance)) == 1
    assert disagreements({"vreg": 1.2}, reference, tolerance) == ["ibias_cp is missing"]
    assert len(disagreements({"vreg": float("nan"), "ibias_cp": 20e-6}, reference, tolerance)) == 1
