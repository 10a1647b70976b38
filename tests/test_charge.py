import numpy as np
import pytest

from thetaclk.charge import (DECK, pin_edges, balanced_offset, charge_at, curve_figures, cycle_charges,
                             phase_grid, stimulus, zero_crossing)
from thetaclk.ngspice import deck_from_file

UP = 240e-6
DN = 250e-6


def curve(up=UP, dn=DN, offset=0.0, dead=0.0, phases=None):
    """Ideal detector and pump: up sinks UP past OFFSET + DEAD, dn sources DN below OFFSET - DEAD."""
    phases = phase_grid() if phases is None else phases
    late = np.clip(phases - offset - dead, 0, None)
    early = np.clip(offset - dead - phases, 0, None)
    return phases, -up * late + dn * early


def test_grid_is_fine_near_zero_and_symmetric():
    phases = phase_grid()
    assert phases[0] == 0 and np.isclose(np.abs(phases).max(), 1.5e-9)
    assert np.allclose(np.sort(phases), -np.sort(phases)[::-1])
    near = np.sort(phases[np.abs(phases) <= 0.1e-9])
    assert np.allclose(np.diff(near), 20e-12)
    # each error follows one of the opposite sign
    assert np.all(np.sign(phases[1::2]) == 1) and np.all(np.sign(phases[2::2]) == -1)


def test_known_gains_and_offset():
    figures = curve_figures(*curve(offset=-30e-12))
    assert figures.offset == pytest.approx(-30e-12, abs=0.5e-12)
    assert figures.gain_up == pytest.approx(-UP, rel=1e-6)
    assert figures.gain_dn == pytest.approx(-DN, rel=1e-6)
    assert figures.dead_zone == pytest.approx(0, abs=0.1e-12)
    assert figures.charge_at_zero == pytest.approx(-UP * 30e-12, rel=1e-6)
    assert figures.mismatch == pytest.approx((DN - UP) / 245e-6, rel=1e-6)


def test_up_and_dn_gains_are_told_apart_in_either_order():
    first = curve_figures(*curve(up=200e-6, dn=400e-6))
    second = curve_figures(*curve(up=400e-6, dn=200e-6))
    assert first.gain_up == pytest.approx(-200e-6) and first.gain_dn == pytest.approx(-400e-6)
    assert second.gain_up == pytest.approx(-400e-6) and second.gain_dn == pytest.approx(-200e-6)
    assert first.mismatch > 0 > second.mismatch


def test_doubled_current_doubles_every_gain():
    single = curve_figures(*curve())
    double = curve_figures(*curve(up=2 * UP, dn=2 * DN))
    for name in ("gain_up", "gain_dn", "gain_zero", "gain"):
        assert getattr(double, name) == pytest.approx(2 * getattr(single, name), rel=1e-9)


def test_dead_zone_reads_its_width():
    figures = curve_figures(*curve(dead=40e-12))
    assert figures.dead_zone == pytest.approx(80e-12, abs=0.5e-12)
    assert figures.offset == pytest.approx(0, abs=1e-12)
    assert abs(figures.gain_zero) < 0.7 * UP


def test_dead_zone_off_centre():
    figures = curve_figures(*curve(offset=50e-12, dead=30e-12))
    assert figures.dead_zone == pytest.approx(60e-12, abs=0.5e-12)
    assert figures.offset == pytest.approx(50e-12, abs=1e-12)


def test_overlap_reads_negative():
    # extra gain near zero, as both switches overlap
    phases, charges = curve()
    charges = charges - 20e-6 * np.clip(phases, -0.1e-9, 0.1e-9)
    assert curve_figures(phases, charges).dead_zone < -1e-12


def test_order_of_points_does_not_matter():
    phases, charges = curve(offset=20e-12)
    order = np.random.default_rng(1).permutation(phases.size)
    assert curve_figures(phases[order], charges[order]) == curve_figures(phases, charges)


def test_rising_curve_fails():
    phases, charges = curve()
    with pytest.raises(ValueError):
        curve_figures(phases, -charges)


@pytest.mark.parametrize("change", ["nan", "unequal", "repeated", "short", "one_sided"])
def test_garbled_curve_fails(change):
    phases, charges = curve()
    if change == "nan":
        charges[3] = np.nan
    elif change == "unequal":
        charges = charges[:-1]
    elif change == "repeated":
        phases[2] = phases[4]
    elif change == "short":
        phases, charges = phases[:3], charges[:3]
    else:
        keep = phases >= -0.05e-9
        phases, charges = phases[keep], charges[keep]
    with pytest.raises(ValueError):
        curve_figures(phases, charges)


def test_zero_crossing_of_a_flat_middle_is_its_centre():
    phases = np.array([-2, -1, 0, 1, 2, 3]) * 1e-10
    charges = np.array([2, 0.01, -0.01, 0.01, -0.01, -3]) * 1e-14
    assert zero_crossing(phases, charges) == pytest.approx(0.5e-10, abs=1e-12)


def test_charge_at_interpolates_inside_only():
    phases, charges = curve()
    assert charge_at(phases, charges, [0.5e-9])[0] == pytest.approx(-UP * 0.5e-9)
    with pytest.raises(ValueError):
        charge_at(phases, charges, [2e-9])


def test_balanced_offset_of_unequal_gains():
    # errors of +-0.6 ns in equal numbers: UP (s + e) = DN (e - s)
    phases, charges = curve()
    errors = np.array([0.6e-9, -0.6e-9] * 5)
    expected = 0.6e-9 * (DN - UP) / (DN + UP)
    assert balanced_offset(phases, charges, errors) == pytest.approx(expected, abs=0.05e-12)
    swapped = curve(up=DN, dn=UP)
    assert balanced_offset(*swapped, errors) == pytest.approx(-expected, abs=0.05e-12)


def test_balanced_offset_follows_the_static_offset():
    phases, charges = curve(offset=-40e-12)
    assert balanced_offset(phases, charges, [0.0]) == pytest.approx(-40e-12, abs=0.05e-12)


def test_balanced_offset_refuses_errors_wider_than_the_curve():
    with pytest.raises(ValueError):
        balanced_offset(*curve(), [1.6e-9, -1.6e-9])


def test_cycle_charges_of_known_pulses():
    time = np.linspace(0, 60e-9, 60001)
    current = np.where((time > 5e-9) & (time < 6e-9), -UP, 0.0)
    current += np.where((time > 24.5e-9) & (time < 25e-9), DN, 0.0)
    charges = cycle_charges(time, current, [5e-9, 25e-9])
    assert charges == pytest.approx([-UP * 1e-9, DN * 0.5e-9], rel=1e-3)
    with pytest.raises(ValueError):
        cycle_charges(time, current, [5e-9, 15e-9])


def test_stimulus_puts_one_phase_in_each_cycle():
    phases = np.array([0.1e-9, -0.1e-9])
    text, edges = stimulus(0.9, phases, 1.8)
    assert np.allclose(edges, [25e-9, 45e-9])
    assert text.count("vref ") == 1 and text.count("vfb ") == 1 and "vhold hold 0 0.9\n" in text
    # the feedback source's second edge, the first measured one, is 0.1 ns late
    feedback = text.split("vfb fbsource 0 pwl(")[1].split()
    assert float(feedback[10]) == pytest.approx(25.1e-9)
    with pytest.raises(ValueError):
        stimulus(0.9, [4e-9], 1.8)
    with pytest.raises(ValueError):
        stimulus(0.9, [], 1.8)


def test_pin_edges_must_match_the_sources():
    sources = np.array([5e-9, 25e-9])
    assert np.allclose(pin_edges(np.array([5.05e-9, 25.05e-9]), sources), sources + 0.05e-9)
    with pytest.raises(ValueError):
        pin_edges(np.array([5.05e-9]), sources)
    with pytest.raises(ValueError):
        pin_edges(np.array([5.05e-9, 5.1e-9, 25.05e-9]), sources)


def test_deck_takes_its_stop_time():
    text = deck_from_file(DECK, {"header": "/run/h.spice", "netlist": "/run/n.spice"}, stop=1e-7)
    assert ".param stop=1e-07" in text and ".include stimulus.inc" in text
    assert ".include /run/h.spice" in text
