import math

import numpy as np
import pytest

from thetaclk import jitter, ngspice
from thetaclk.loopgain import LoopDesign

CARRIER = 740e6


# DENSITY AND JITTER
def test_flat_floor_known_jitter():
    # -100 dBc/Hz from 10 kHz to 25 MHz: S_phi = 2e-10, sqrt(2e-10 * 24.99e6) / (2 pi 740 MHz) = 15.21 ps
    frequency = np.logspace(3, 9, 61)
    density = jitter.ssb_to_density(np.full(frequency.shape, -100.0))
    value = jitter.rms_jitter(frequency, density, CARRIER) * 1e12
    assert value == pytest.approx(15.205, abs=0.01)
    # L(f) taken as S_phi would read 10.75 ps, a factor of 2 in power
    assert abs(jitter.rms_jitter(frequency, density / 2, CARRIER) * 1e12 - value) > 4


def test_ssb_round_trip():
    assert jitter.ssb_to_density(-150.0) == pytest.approx(2e-15)
    assert jitter.density_to_ssb(2e-15) == pytest.approx(-150.0)


def test_integral_of_one_over_f_squared():
    frequency = np.logspace(3, 8, 11)
    density = 1e3 / frequency ** 2
    assert jitter.integrate(frequency, density) == pytest.approx(1e3 * (1 / 10e3 - 1 / 25e6), rel=1e-4)


def test_density_must_cover_band():
    frequency = np.logspace(5, 9, 21)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(frequency, np.ones(frequency.shape))


def test_nan_density_fails():
    frequency = np.logspace(3, 9, 7)
    density = np.full(frequency.shape, 1e-12)
    density[3] = np.nan
    with pytest.raises(jitter.JitterError):
        jitter.rms_jitter(frequency, density, CARRIER)


def test_negative_density_fails():
    frequency = np.logspace(3, 9, 7)
    with pytest.raises(jitter.JitterError):
        jitter.integrate(frequency, -np.ones(frequency.shape))


# KICKS
def synthetic_edges(period, kicks, delays, decays, stop, kinds=8):
    """Edges of a ring with a slow drift, unkicked and delayed by each kick."""
    base = np.concatenate([kind * period / kinds + np.arange(0, stop / period) * period for kind in range(kinds)])
    base = base + 1e-3 * base ** 2 / stop    # the drift both runs share
    shift = np.zeros(base.shape)
    for kick, delay, decay in zip(kicks, delays, decays):
        after = base - kick
        if decay > 0:
            shift += np.where(after > 0, delay * (1 - np.exp(-np.clip(after, 0, None) / decay)), 0.0)
        else:
            shift += np.where(after > 0, delay, 0.0)
    return base + shift, base


def test_kick_fit_recovers_delays():
    period = 1.35e-9
    kicks = 20e-9 + np.arange(12) * 2.5 * period + 0.1e-9
    delays = np.array([1.0, -2.0, 0.5, 3.0, -1.5, 0.0, 2.0, 1.2, -0.3, 0.8, -2.2, 1.7]) * 1e-12
    decays = np.where(np.arange(12) % 3 == 1, 0.8 * period, 0.0)
    kicked, reference = synthetic_edges(period, kicks, delays, decays, kicks[-1] + 4 * period)
    found, residual = jitter.kick_fit(*jitter.match_edges(kicked, reference, 0.1 * period), kicks, decays, period)
    assert found == pytest.approx(delays, abs=1e-18)
    assert residual < 1e-18


def test_kick_without_edges_fails():
    period = 1.35e-9
    kicks = 20e-9 + np.array([0.0, 0.2 * period])
    kicked, reference = synthetic_edges(period, kicks, [1e-12, 1e-12], [0.0, 0.0], kicks[-1] + 4 * period)
    with pytest.raises(jitter.JitterError):
        jitter.kick_fit(kicked, reference, kicks, [0.0, 0.0], period)


def test_missing_edge_fails():
    period = 1.35e-9
    kicks = np.array([20e-9])
    kicked, reference = synthetic_edges(period, kicks, [1e-12], [0.0], 30e-9)
    with pytest.raises(jitter.JitterError):
        jitter.match_edges(kicked[:-1], reference, 0.1 * period)


def test_edge_moved_across_window_end_pairs():
    period = 1.35e-9
    kicks = np.array([20e-9])
    kicked, reference = synthetic_edges(period, kicks, [2e-12], [0.0], 30e-9)
    end = reference[reference > 25e-9][0] + 1e-12
    found, still = jitter.match_edges(kicked[kicked <= end + period / 4], reference[reference <= end], 0.1 * period)
    assert still.size == np.count_nonzero(reference <= end)
    assert found - still == pytest.approx(np.where(still > kicks[0], 2e-12, 0.0), abs=1e-18)


def test_isf_sign_and_scale():
    # a 1 ps delay on a 1.35 ns cycle is a lag of 4.654 mrad; 3 fC against 300 fC gives Gamma -0.4654
    gamma = jitter.isf_from_delays([1e-12], 1.35e-9, 3e-15, 300e-15)
    assert gamma[0] == pytest.approx(-2 * math.pi / 1350 * 100, rel=1e-9)


def test_isf_figures_of_offset_sine():
    phases = 2 * np.pi * np.arange(24) / 24
    gamma = 0.2 + np.sin(phases)
    rms, dc = jitter.isf_figures(phases, gamma)
    assert dc == pytest.approx(0.2, abs=1e-12)
    assert rms == pytest.approx(math.sqrt(0.04 + 0.5), rel=1e-9)
    order = np.random.default_rng(3).permutation(24)
    assert jitter.isf_figures(phases[order], gamma[order]) == pytest.approx((rms, dc))


def test_isf_phases_outside_cycle_fail():
    with pytest.raises(jitter.JitterError):
        jitter.isf_figures(np.array([0.0, 1.0, 2.0, 7.0]), np.ones(4))


def test_local_phase_follows_a_drifting_period():
    # the period settles from 1351 to 1349 ps; kicks at 0.3 of cycles 10, 60 and 110
    periods = 1349e-12 + 2e-12 * np.exp(-np.arange(150) / 50)
    edges = np.concatenate([[0.0], np.cumsum(periods)])
    cycles = np.array([10, 60, 110])
    kicks = edges[cycles] + 0.3 * periods[cycles]
    assert jitter.local_phase(kicks, edges) == pytest.approx(np.full(3, 0.6 * np.pi), abs=1e-9)
    # counted from the first edge with the mean period, they read up to 0.15 rad off
    counted = 2 * np.pi * np.mod((kicks - edges[0]) / np.mean(periods), 1.0)
    assert np.max(np.abs(counted - 0.6 * np.pi)) > 0.1


def test_local_phase_outside_edges_fails():
    edges = np.arange(10) * 1.35e-9
    with pytest.raises(jitter.JitterError):
        jitter.local_phase([20e-9], edges)
    with pytest.raises(jitter.JitterError):
        jitter.local_phase([1e-9], edges[::-1])


# PERIOD JITTER OF A NOISY TRANSIENT
def noisy_pair(sigma, cycles=4000, seed=7):
    """Edges of a settling ring, quiet and with white period noise of SIGMA."""
    periods = 1349e-12 + 1.2e-12 * np.exp(-np.arange(cycles) / 300)
    quiet = 30e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    walk = np.concatenate([[0.0], np.cumsum(np.random.default_rng(seed).normal(0.0, sigma, cycles))])
    return quiet + walk, quiet


def test_period_jitter_known_answer():
    noisy, quiet = noisy_pair(100e-15)
    sigma, _ = jitter.period_jitter(noisy, quiet, 0.3e-9)
    assert sigma == pytest.approx(100e-15, rel=0.1)
    # the settling alone, read after a cubic detrend as the check once did, reads as jitter
    count = np.arange(quiet.size)
    residual = quiet - np.polyval(np.polyfit(count, quiet, 3), count)
    spread = [np.mean((residual[lag:] - residual[:-lag]) ** 2) for lag in range(1, 9)]
    assert math.sqrt(np.polyfit(np.arange(1, 9), spread, 1)[0]) > 50e-15


def test_period_jitter_of_a_quiet_pair_fails():
    _, quiet = noisy_pair(100e-15)
    with pytest.raises(jitter.JitterError):
        jitter.period_jitter(quiet, quiet, 0.3e-9)


def test_period_jitter_garbled_edges_fail():
    noisy, quiet = noisy_pair(100e-15)
    dropped = np.delete(noisy, 500)
    with pytest.raises(jitter.JitterError):
        jitter.period_jitter(dropped, quiet, 0.3e-9)
    broken = noisy.copy()
    broken[100] = np.nan
    with pytest.raises(jitter.JitterError):
        jitter.period_jitter(broken, quiet, 0.3e-9)
    with pytest.raises(jitter.JitterError):
        jitter.period_jitter(noisy[:50], quiet[:50], 0.3e-9)


# RING
def white_noise_case(gamma_of_phase, level=1e-22, nodes=1):
    phases = 2 * np.pi * np.arange(24) / 24
    noise_phases = 2 * np.pi * np.arange(6) / 6
    frequency = np.logspace(3, 11, 17)
    density = np.full((6, frequency.size), level)
    offsets = np.array([1e4, 1e6])
    return offsets, jitter.ring_density(offsets, CARRIER, phases, gamma_of_phase(phases), 100e-15,
                                        noise_phases, frequency, density, nodes=nodes)


def test_white_noise_follows_gamma_rms():
    # Hajimiri and Lee: S_phi = Gamma_rms^2 S_i / (qmax^2 w^2), here Gamma = sin, Gamma_rms^2 = 1/2
    offsets, density = white_noise_case(np.sin)
    expected = 0.5 * 1e-22 / (100e-15) ** 2 / (2 * np.pi * offsets) ** 2
    assert density == pytest.approx(expected, rel=0.01)


def test_nodes_add():
    _, one = white_noise_case(np.sin)
    _, eight = white_noise_case(np.sin, nodes=8)
    assert eight == pytest.approx(8 * one)


def test_flicker_needs_dc_of_gamma():
    phases = 2 * np.pi * np.arange(24) / 24
    noise_phases = 2 * np.pi * np.arange(6) / 6
    frequency = np.logspace(3, 11, 33)
    density = np.tile(1e-16 / frequency, (6, 1))
    offsets = np.array([1e4])
    plain = jitter.ring_density(offsets, CARRIER, phases, np.sin(phases), 1e-13, noise_phases, frequency, density)
    lifted = jitter.ring_density(offsets, CARRIER, phases, 0.3 + np.sin(phases), 1e-13, noise_phases, frequency,
                                 density)
    flicker = 0.09 * 1e-16 / 1e4 / 1e-26 / (2 * np.pi * 1e4) ** 2
    assert lifted[0] - plain[0] == pytest.approx(flicker, rel=0.01)


def test_noise_phase_order_does_not_matter():
    phases = 2 * np.pi * np.arange(24) / 24
    noise_phases = 2 * np.pi * np.arange(6) / 6
    frequency = np.logspace(3, 11, 17)
    density = np.outer(1 + np.arange(6), np.full(frequency.size, 1e-22))
    offsets = np.array([1e5])
    first = jitter.ring_density(offsets, CARRIER, phases, np.cos(phases), 1e-13, noise_phases, frequency, density)
    flipped = jitter.ring_density(offsets, CARRIER, phases, np.cos(phases), 1e-13, noise_phases[::-1], frequency,
                                  density[::-1])
    assert first == pytest.approx(flipped)


def test_short_noise_table_fails():
    phases = 2 * np.pi * np.arange(24) / 24
    frequency = np.logspace(3, 11, 17)
    with pytest.raises(jitter.JitterError):
        jitter.ring_density([1e5], CARRIER, phases, np.sin(phases), 1e-13, [0.0, 1.0], frequency,
                            np.ones((2, 5)))


# SUPPLY, PUMP AND LOOP
def test_supply_density():
    frequency = np.logspace(3, 8, 6)
    density = np.full(frequency.shape, (50e-9) ** 2)
    # 1 GHz/V and 50 nV/rtHz at 1 MHz: (1e9 / 1e6)^2 * 2.5e-15 = 2.5e-9 rad^2/Hz
    assert jitter.supply_density([1e6], 1e9, frequency, density)[0] == pytest.approx(2.5e-9)


def test_switched_white_source_scales_with_duty():
    frequency = np.logspace(3, 9, 7)
    density = np.full(frequency.shape, 4e-22)
    assert jitter.switched_density([1e5], frequency, density, 0.02, 50e6)[0] == pytest.approx(0.02 * 4e-22)
    with pytest.raises(jitter.JitterError):
        jitter.switched_density([1e5], frequency, density, 0.0, 50e6)


def design():
    return LoopDesign(kvco=-45e6, pump_current=200e-6, resistance=12.9e3, c1=75e-12, c2=2.5e-12, ratio=14.8,
                      reference_hz=50e6, gate_resistance=1.55e3, gate_capacitance=0.65e-12, delay=10.6e-9)


def test_loop_shaping_ends():
    closed, rejected = jitter.loop_shaping(design(), np.array([1e3, 20e6]))
    assert closed[0] == pytest.approx(1.0, abs=1e-3)
    assert rejected[0] < 1e-4
    assert rejected[1] == pytest.approx(1.0, abs=0.1)


def test_filter_resistor_in_band_of_zero():
    # between the zero and C2's pole the resistor's noise reaches VCTRL almost whole
    loop = design()
    offset = 3e6
    expected = (45e6 / offset) ** 2 * 4 * jitter.BOLTZMANN * 300.15 * 12.9e3
    value = jitter.filter_resistor_density(loop, [offset], 27.0)[0]
    assert 0.5 * expected < value < 1.05 * expected


def test_detector_input_density():
    assert jitter.detector_input_density(design(), [1e5], [4e-24])[0] == pytest.approx(
        4e-24 * (2 * np.pi / 200e-6) ** 2)


def test_short_wrdata_file_fails(tmp_path):
    path = tmp_path / "noise_out.txt"
    path.write_text(" 1.0e3 2.0e-12\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(path, 1)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_wrdata(tmp_path / "missing.txt", 1)


# MODULATOR
def test_sequence_density_of_white_samples():
    samples = np.random.default_rng(5).normal(0.0, 0.01, 1 << 17)
    frequency, density = jitter.sequence_density(samples, 50e6)
    # one-sided: 2 sigma^2 / rate
    assert np.median(density) == pytest.approx(2 * 1e-4 / 50e6, rel=0.05)
    assert frequency[-1] == pytest.approx(25e6)


def test_modulator_phase_of_integer_ratio_is_zero():
    assert np.allclose(jitter.modulator_phase(np.full(64, 15.0), 15.0, 50e6), 0.0)


def test_modulator_phase_one_period_late():
    ratios = np.full(64, 15.0)
    ratios[10] = 16.0
    phase = jitter.modulator_phase(ratios, 15.0, 50e6)
    assert phase[10] - phase[9] == pytest.approx(2 * np.pi / 15)


def test_short_sequence_fails():
    with pytest.raises(jitter.JitterError):
        jitter.sequence_density(np.zeros(100), 50e6)
