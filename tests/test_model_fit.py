import numpy as np
import pytest

from model import fit
from model.bandwidth import GridPoint, extremes
from thetaclk import osc

BANDS = np.array([890, 866, 844, 822, 801, 782, 763, 746, 728, 712, 697, 682, 668, 654, 641, 628]) * 1e6
PVT = np.array([500e6, 611e6, 728e6, 833e6])


# BAND SEARCH
def test_pvt_pick_takes_the_code_nearest_700_mhz():
    assert fit.pick_pvt(PVT) == 2
    assert fit.pick_pvt(PVT[::-1]) == 1


def test_band_pick_and_serving_bands():
    assert fit.pick_band(BANDS, 740e6) == 7
    assert fit.pick_band(BANDS[::-1], 740e6) == 8
    assert fit.serving_bands(BANDS) == list(range(6, 15))


@pytest.mark.parametrize("target, band", [(737.4e6, 8), (737.5e6, 8), (737.6e6, 7), (738.0e6, 7), (736.0e6, 8)])
def test_near_tie_takes_the_slower_band(target, band):
    # bands 7 and 8 sit at 746 and 728 MHz, so a target 737 MHz plus x leads the faster band by 2x
    assert fit.pick_band(BANDS, target) == band
    assert fit.pick_band(BANDS[::-1], target) == 15 - band


def test_tie_margin_is_three_counts_of_the_reference():
    assert osc.TIE_COUNTS * 50e6 / osc.SEARCH_COUNTS == pytest.approx(1.171875e6)
    assert fit.pick_band(BANDS, 738.0e6) == 7
    assert fit.pick_band(BANDS, 738.0e6, reference_hz=100e6) == 8


def test_tie_needs_the_target_between_the_bands():
    assert fit.pick_band(BANDS, 900e6) == 0
    assert fit.pick_band(BANDS, 620e6) == 15
    assert fit.pick_band(BANDS, 746e6) == 7


def test_wrong_count_of_codes_fails():
    with pytest.raises(ValueError):
        fit.pick_pvt(PVT[:3])
    with pytest.raises(ValueError):
        fit.pick_band(np.append(BANDS[:-1], -1.0), 700e6)


# RING TABLE
def straight(band_frequency, kvco=-40e6):
    volts = np.round(np.arange(0.3, 1.501, 0.15), 3)
    return volts, band_frequency + kvco * (volts - 0.9)


def test_measured_curve_is_kept_and_extended():
    volts, frequencies = straight(740e6)
    grid = fit.curve_on_grid(volts, frequencies)
    assert np.interp(0.9, fit.GRID, grid) == pytest.approx(740e6)
    assert np.interp(0.0, fit.GRID, grid) == pytest.approx(740e6 + 40e6 * 0.9)
    assert np.interp(1.8, fit.GRID, grid) == pytest.approx(740e6 - 40e6 * 0.9)


def test_table_estimates_unmeasured_codes():
    curves = {7: straight(BANDS[7], -40e6), 9: straight(BANDS[9], -20e6)}
    table, flags = fit.ring_table(PVT, 2, BANDS, curves)
    at = np.argmin(np.abs(fit.GRID - 0.9))
    # band 0 takes band 7's shape at its own 0.9 V frequency
    assert table[2, 0, at] == pytest.approx(BANDS[0])
    slope = (table[2, 0, at + 1] - table[2, 0, at - 1]) / 0.1
    assert slope == pytest.approx(-40e6 * BANDS[0] / BANDS[7], rel=1e-6)
    # band 12 is nearer band 9
    slope = (table[2, 12, at + 1] - table[2, 12, at - 1]) / 0.1
    assert slope == pytest.approx(-20e6 * BANDS[12] / BANDS[9], rel=1e-6)
    # PVT code 3 scales by its band 8 ratio
    assert table[3, 8, at] == pytest.approx(BANDS[8] * PVT[3] / PVT[2])
    assert flags[2, 7] == fit.MEASURED_CURVE and flags[2, 0] == fit.MEASURED_POINT
    assert flags[3, 8] == fit.MEASURED_POINT and flags[3, 7] == fit.ESTIMATED


def test_table_without_curves_fails():
    with pytest.raises(ValueError):
        fit.ring_table(PVT, 2, BANDS, {})


# PUMP
SPAN = 2.5e-9
READ = (1.4e-9, 2.3e-9)


def pulse_trace(up=240e-6, down=250e-6, span=SPAN, spike=0.0, turn_on=1.0e-9):
    """Probe current of an aligned cycle, a late and an early feedback cycle, each pulse led
    by SPIKE of extra current for TURN_ON."""
    time = np.arange(0, 60e-9, 5e-12)
    current = np.zeros_like(time)
    reference = np.array([5e-9, 25e-9, 45e-9])
    feedback = reference + np.array([0.0, span, -span])
    for lead, sign, level in ((25e-9, -1, up), (45e-9 - span, 1, down)):
        current[(time > lead) & (time < lead + span)] = sign * level
        current[(time > lead) & (time < lead + turn_on)] += sign * spike
    return time, current, reference, feedback


def test_flat_tops_give_each_side():
    time, current, reference, feedback = pulse_trace()
    assert fit.flat_top_currents(time, current, reference, feedback, SPAN, READ) == pytest.approx((240e-6, 250e-6))
    time, current, reference, feedback = pulse_trace(up=250e-6, down=240e-6)
    assert fit.flat_top_currents(time, current, reference, feedback, SPAN, READ) == pytest.approx((250e-6, 240e-6))


def test_flat_tops_skip_the_turn_on():
    time, current, reference, feedback = pulse_trace(spike=200e-6)
    assert fit.flat_top_currents(time, current, reference, feedback, SPAN, READ) == pytest.approx((240e-6, 250e-6))
    assert fit.flat_top_currents(time, current, reference, feedback, SPAN, (0.5e-9, 1.3e-9))[1] > 290e-6


def test_flat_tops_need_both_sides():
    time, current, reference, feedback = pulse_trace()
    with pytest.raises(ValueError):
        fit.flat_top_currents(time, current, reference[:2], feedback[:2], SPAN, READ)


def test_flat_tops_need_the_asked_phase_error():
    time, current, reference, feedback = pulse_trace(span=1.5e-9)
    with pytest.raises(ValueError, match="phase error of 2.5e-09 s"):
        fit.flat_top_currents(time, current, reference, feedback, SPAN, READ)
    with pytest.raises(ValueError):
        fit.flat_top_currents(time, current, reference, feedback, 1.5e-9, READ)


def test_pump_table_falls_at_the_rails():
    grid, up, down = fit.pump_table([0.25, 0.9, 1.55], [200e-6, 240e-6, 230e-6], [250e-6, 245e-6, 210e-6], 1.8)
    assert list(grid) == [0.0, 0.25, 0.9, 1.55, 1.8]
    assert up[0] == 0 and down[-1] == 0
    assert up[-1] == pytest.approx(230e-6) and down[0] == pytest.approx(250e-6)
    with pytest.raises(ValueError):
        fit.pump_table([0.9, 0.25], [1, 1], [1, 1], 1.8)



def test_pump_window_deviation_takes_the_worst_side_inside_the_window():
    levels = [0.1, 0.25, 0.9, 1.45, 1.6]
    up = [100e-6, 190e-6, 200e-6, 201e-6, 200e-6]
    down = [210e-6, 210e-6, 210e-6, 199.5e-6, 100e-6]
    assert fit.pump_window_deviation(levels, up, down) == pytest.approx(0.05)
    assert fit.pump_window_deviation(levels, down, up) == pytest.approx(0.05)
    assert fit.pump_window_deviation(levels, up, up) == pytest.approx(0.05)
    assert fit.pump_window_deviation(levels, down, down) == pytest.approx(0.05)
    flat = [200e-6] * 5
    assert fit.pump_window_deviation(levels, flat, flat) == 0


def test_pump_window_deviation_needs_its_levels():
    with pytest.raises(ValueError):
        fit.pump_window_deviation([0.25, 1.45], [1, 1], [1, 1])
    with pytest.raises(ValueError):
        fit.pump_window_deviation([0.25, 0.9, 1.45], [1, 1], [1, 1, 1])
    with pytest.raises(ValueError):
        fit.pump_window_deviation([0.25, 0.9, 1.45], [1, np.nan, 1], [1, 1, 1])
    with pytest.raises(ValueError):
        fit.pump_window_deviation([0.25, 0.9, 1.45], [1, 0, 1], [1, 1, 1])

# FILTER
def filter_impedance(resistance=12e3, c1=50e-12, c2=2.5e-12):
    frequency = np.logspace(3, 10, 71)
    s = 2j * np.pi * frequency
    return frequency, 1 / (s * c2 + 1 / (resistance + 1 / (s * c1)))


def test_filter_fit_reads_its_values():
    frequency, impedance = filter_impedance()
    values = fit.filter_values(frequency, impedance)
    assert values["resistance"] == pytest.approx(12e3, rel=1e-3)
    assert values["c1"] == pytest.approx(50e-12, rel=1e-3)
    assert values["c2"] == pytest.approx(2.5e-12, rel=1e-3)
    frequency, impedance = filter_impedance(resistance=24e3, c1=25e-12, c2=5e-12)
    values = fit.filter_values(frequency, impedance)
    assert (values["resistance"], values["c1"], values["c2"]) == pytest.approx((24e3, 25e-12, 5e-12), rel=1e-3)


def test_filter_fit_rejects_a_plain_capacitor():
    frequency = np.logspace(3, 10, 71)
    with pytest.raises(ValueError):
        fit.filter_values(frequency, 1 / (2j * np.pi * frequency * 50e-12))


# WORST OF THE GRID
def point(bandwidth, peaking, vctrl):
    return GridPoint(740e6, 7, vctrl, -40e6, 240e-6, bandwidth, peaking)


def test_extremes_in_both_orders():
    points = [point(1.5e6, 1.2, 0.54), point(2.4e6, 1.9, 0.9), point(1.9e6, 1.4, 1.26)]
    for order in (points, points[::-1]):
        lowest, highest, worst = extremes(order)
        assert (lowest.vctrl, highest.vctrl, worst.vctrl) == (0.54, 0.9, 0.9)
    points = [point(2.4e6, 1.2, 0.54), point(1.5e6, 1.9, 0.9), point(1.9e6, 2.1, 1.26)]
    for order in (points, points[::-1]):
        lowest, highest, worst = extremes(order)
        assert (lowest.vctrl, highest.vctrl, worst.vctrl) == (0.9, 0.54, 1.26)


def test_extremes_refuse_an_empty_or_broken_grid():
    with pytest.raises(ValueError):
        extremes([])
    with pytest.raises(ValueError):
        extremes([point(float("nan"), 1.0, 0.9)])


# GATE NETWORK AND DIVIDER
def rc_step(capacitance=650e-15, constant=1.2e-9, step=0.15, ripple=0.0):
    """Branch current of a source stepping into R and C (ngspice's sign: charging reads negative)."""
    time = np.arange(0.0, 12e-9, 2e-12)
    current = -step * capacitance / constant * np.exp(-(time - 1e-9) / constant) * (time >= 1e-9)
    current += ripple * np.sin(2 * np.pi * 740e6 * time)
    return time, current


def test_step_network_reads_charge_and_time_constant():
    time, current = rc_step()
    capacitance, constant = fit.step_network(time, current, 1e-9, 11e-9, 0.15)
    assert capacitance == pytest.approx(650e-15, rel=0.01)
    assert constant == pytest.approx(1.2e-9, rel=0.02)
    time, current = rc_step(capacitance=1.3e-12, constant=0.6e-9, step=-0.15, ripple=20e-6)
    capacitance, constant = fit.step_network(time, current, 1e-9, 11e-9, -0.15)
    assert capacitance == pytest.approx(1.3e-12, rel=0.02)
    assert constant == pytest.approx(0.6e-9, rel=0.05)


def test_step_network_refuses_a_wrong_sign():
    time, current = rc_step()
    with pytest.raises(ValueError):
        fit.step_network(time, -current, 1e-9, 11e-9, 0.15)


def square(time, period, delay=0.0):
    return np.where(((time - delay) % period) < period / 2, 1.8, 0.0)


def test_divider_delay_from_launching_edge():
    time = np.arange(0.0, 200e-9, 5e-12)
    clock = square(time, 1.35e-9)
    feedback = square(time, 15 * 1.35e-9, delay=0.63e-9)
    assert fit.divider_delay(time, clock, feedback, 0.9, 10e-9) == pytest.approx(0.63e-9, abs=10e-12)
    feedback = square(time, 15 * 1.35e-9, delay=0.2e-9)
    assert fit.divider_delay(time, clock, feedback, 0.9, 10e-9) == pytest.approx(0.2e-9, abs=10e-12)


def test_divider_without_output_fails():
    time = np.arange(0.0, 50e-9, 5e-12)
    with pytest.raises(ValueError):
        fit.divider_delay(time, square(time, 1.35e-9), np.zeros_like(time), 0.9, 10e-9)
