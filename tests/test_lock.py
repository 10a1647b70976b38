import numpy as np
import pytest

from model.mash import Mash, fraction_code
from thetaclk.lock import (SLOPE_LIMIT, SLOPE_SPAN, closed_loop_figures, half_slope, lock_figures, lock_point,
                           model_error_pct, phase_errors, ring_offset_pct, settled_edge, settling_time)

PERIOD = 20e-9
VDD = 1.8


def _run(offset, cycles=120):
    reference = np.arange(cycles) * PERIOD + 1e-9
    decay = 3e-9 * np.exp(-np.arange(cycles) / 10.0)
    feedback = reference + decay + offset
    time = np.linspace(0, reference[-1] + PERIOD, 40001)
    vctrl = 0.9 + 0.001 * np.sin(2 * np.pi * time / PERIOD)
    return time, vctrl, reference, feedback


def test_late_feedback_reads_positive():
    reference = np.arange(10) * PERIOD
    assert phase_errors(reference, reference + 300e-12) == pytest.approx(np.full(10, 300e-12))
    assert phase_errors(reference, reference - 300e-12) == pytest.approx(np.full(10, -300e-12))


def test_settled_run_is_locked_with_its_static_error():
    figures = lock_figures(*_run(100e-12))
    assert figures["locked"] == 1
    assert figures["static_phase_error_ps"] == pytest.approx(100, abs=1)
    assert figures["vctrl_max_v"] == pytest.approx(0.901, abs=1e-4)
    assert figures["vctrl_min_v"] == pytest.approx(0.899, abs=1e-4)
    assert figures["settling_ns"] == pytest.approx(1e9 * PERIOD * 5)


def test_held_error_over_limit_is_not_locked():
    for shift in (2.5e-9, -2.5e-9):
        time, vctrl, reference, feedback = _run(0)
        feedback[-5] += shift
        figures = lock_figures(time, vctrl, reference, feedback)
        assert figures["locked"] == 0
        assert figures["phase_error_max_ps"] == pytest.approx(2500, abs=1)


def test_drifting_vctrl_is_not_locked():
    time, vctrl, reference, feedback = _run(0)
    vctrl = vctrl + 3e-3 * time / 1e-7
    assert lock_figures(time, vctrl, reference, feedback)["locked"] == 0


def test_missing_feedback_edges_are_not_locked():
    time, vctrl, reference, feedback = _run(0)
    assert lock_figures(time, vctrl, reference, feedback[:-20])["locked"] == 0


def test_never_settling_run():
    errors = np.full(20, 3e-9)
    assert settling_time(errors, np.arange(20) * PERIOD) == float("inf")


def test_too_short_run_fails():
    time, vctrl, reference, feedback = _run(0, cycles=30)
    with pytest.raises(ValueError):
        lock_figures(time, vctrl, reference, feedback)


def test_modulator_pattern_is_not_drift():
    time, vctrl, reference, feedback = _run(0)
    pattern = np.array([0.85, 0.874, 0.952, 0.896, 0.93])
    cycle = np.clip(((time - reference[0]) // PERIOD).astype(int), 0, None)
    vctrl = pattern[cycle % 5]
    figures = lock_figures(time, vctrl, reference, feedback)
    assert figures["vctrl_drift_mv"] < 0.5
    assert figures["locked"] == 1


# C1 NODE AND SETTLING
PATTERN = np.array([0.3, 0.4, 0.35, -0.45, -0.6]) * 1e-3     # the modulator's five cycles on C1


def test_half_slope_reads_a_ramp_through_the_pattern():
    cycles = np.arange(30)
    assert half_slope(0.8 + 2e-4 * cycles + PATTERN[cycles % 5]) == pytest.approx(2e-4, rel=1e-9)
    assert half_slope(0.8 + 2e-4 * cycles[:31 - 10]) == pytest.approx(2e-4, rel=1e-9)


def _tail(cycles=140, overshoot=0.03, tau=40.0, errors_from=8):
    """Phase errors and C1 cycle means of a loop that overshoots and returns on the zero's tail."""
    index = np.arange(cycles)
    zero = 0.9 - overshoot * np.exp(-index / tau) * (1 - np.exp(-index / 3.0)) + PATTERN[index % 5]
    errors = np.where(index < errors_from, 3e-9, 1.2e-9 * np.sin(2.1 * index))
    return errors, zero


def test_settling_waits_for_the_c1_slope():
    errors, zero = _tail()
    start = settled_edge(errors, zero)
    # a span reads the slope at its centre
    slope = 0.03 / 40.0 * np.exp(-np.arange(140) / 40.0)
    assert start + SLOPE_SPAN // 2 == pytest.approx(np.argmax(slope < SLOPE_LIMIT), abs=3)
    assert start > 20


def test_settling_waits_for_the_phase_error():
    errors, zero = _tail(overshoot=0.0, errors_from=25)
    assert settled_edge(errors, zero) == 25


def test_overshoot_is_not_a_settled_span():
    # a 30-cycle span across the bottom reads no slope, but its 10-cycle spans do
    errors, _ = _tail(cycles=120)
    index = np.arange(120)
    zero = 0.9 + 1e-3 * np.abs(np.minimum(index, 60) - 30) + PATTERN[index % 5]
    assert abs(half_slope(zero[15:45])) < SLOPE_LIMIT / 4
    assert 50 < settled_edge(errors, zero) <= 60


def test_loop_that_never_settles():
    errors, zero = _tail(cycles=60, overshoot=0.2, tau=200.0)
    assert settled_edge(errors, zero) is None
    errors, zero = _tail(cycles=60, errors_from=40)
    assert settled_edge(errors, zero) is None


# LOCK POINT OF A FITTED BAND
VOLTS = [0.5, 0.7, 0.9, 1.1, 1.3]


def test_falling_band_reads_a_negative_gain():
    frequencies = [764.6e6, 755.9e6, 745.7e6, 736.1e6, 728.5e6]
    vctrl, kvco = lock_point(VOLTS, frequencies, 740e6)
    assert vctrl == pytest.approx(0.9 + 0.2 * 5.7 / 9.6, abs=1e-6)
    assert kvco == pytest.approx(-48e6, rel=1e-6)


def test_rising_band_keeps_its_sign():
    vctrl, kvco = lock_point(VOLTS, [720e6, 730e6, 740e6, 760e6, 780e6], 750e6)
    assert vctrl == pytest.approx(1.0)
    assert kvco == pytest.approx(100e6)
    vctrl, kvco = lock_point(VOLTS, [720e6, 730e6, 740e6, 760e6, 780e6], 725e6)
    assert vctrl == pytest.approx(0.6)
    assert kvco == pytest.approx(50e6)


def test_band_that_misses_the_target_fails():
    with pytest.raises(ValueError):
        lock_point(VOLTS, [764e6, 756e6, 746e6, 736e6, 728e6], 700e6)


def test_bent_or_garbled_band_fails():
    with pytest.raises(ValueError):
        lock_point(VOLTS, [764e6, 756e6, 758e6, 736e6, 728e6], 740e6)
    with pytest.raises(ValueError):
        lock_point(VOLTS[:4], [764e6, 756e6, 746e6, 736e6, 728e6], 740e6)
    with pytest.raises(ValueError):
        lock_point(VOLTS[::-1], [764e6, 756e6, 746e6, 736e6, 728e6], 740e6)


# WHOLE RUNS
def _pulses(edges, high, rise=80e-12):
    """Breakpoints of a clock with rising edges at EDGES, each HIGH long."""
    edges = np.asarray(edges, dtype=float)
    times = np.column_stack([edges, edges + rise, edges + high, edges + high + rise]).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], edges.size)
    return np.concatenate([[0.0], times]), np.concatenate([[0.0], levels])


def _loop_run(static=100e-12, drift=None, held=30, settle=15, response=26, step=2e-9, skip=None,
              long_cycle=None, pump=None, zero=None):
    """Waveforms of a locked loop at 14.8 with the modulator's ratios, as the bench reads them.

    DRIFT is (cycles, seconds a cycle): the feedback walks away from the reference over the last
    cycles before the step. SKIP drops one feedback edge, LONG_CYCLE makes the divider count one
    ring period too many in that cycle, and PUMP adds the VCTRL pulses that a detector and pump
    of that current make in the plan's filter. ZERO, a function of time, adds the C1 node's wave.
    """
    modulator = Mash(reset_ratio=14)
    cycles = settle + held + response
    ratios = [modulator.clock(14, fraction_code(0.8)) for _ in range(cycles + 2)]
    ring_period = PERIOD / 14.8
    clock = 3e-9 + ring_period * np.arange(sum(ratios) + 20)
    # the ratio on the pins after feedback edge k sets the cycle that edge starts
    launches = np.concatenate([[0], np.cumsum(ratios[1:])])[:cycles + 1] + 3
    if long_cycle is not None:
        launches[long_cycle:] += 1
    feedback = clock[launches] + 0.6e-9
    index = np.arange(cycles + 1)
    reference = (feedback - PERIOD * index).mean() - static + PERIOD * index
    step_index = settle + held
    if drift is not None:
        count, size = drift
        reference[step_index - count:step_index] -= size * np.arange(1, count + 1)
    reference[step_index:] += step
    changes = feedback[:cycles] + 0.4e-9
    if skip is not None:
        feedback = np.delete(feedback, skip)

    grid = np.arange(0.0, reference[-1] + PERIOD, 50e-12)
    ref_t, ref_v = _pulses(reference, PERIOD / 2)
    fb_t, fb_v = _pulses(feedback, 2e-9)
    clock_t, clock_v = _pulses(clock, ring_period / 2)
    time = np.unique(np.concatenate([grid, ref_t, fb_t, clock_t]))
    waves = {
        "refclk": np.interp(time, ref_t, ref_v),
        "fbclk": np.interp(time, fb_t, fb_v),
        "clock": np.interp(time, clock_t, clock_v),
        "supply": np.full(time.size, -3e-3),
        "vctrl": np.full(time.size, 0.9),
    }
    ratio_now = np.array(ratios[:cycles + 1])[np.searchsorted(changes, time)]
    waves["p"] = [VDD * ((ratio_now >> bit) & 1).astype(float) for bit in range(5)]
    if pump is not None:
        waves["vctrl"] = waves["vctrl"] + _pump_shape(time, reference[:step_index], feedback, pump)
    if zero is not None:
        waves["zero"] = zero(time)
    return time, waves, reference[step_index] - PERIOD / 2


def _pump_shape(time, reference, feedback, current, reset=0.15e-9, r=12e3, c1=50e-12, c2=2.5e-12):
    """VCTRL pulses of a detector with a reset overlap, each relaxing into C1 through R.

    Up sinks from VCTRL, so a late feedback edge pulls VCTRL down. Each cycle's charge is taken
    relative to the mean cycle's, as a pump mismatch balances it in lock.
    """
    errors = phase_errors(reference, feedback)
    charges = -current * (errors - errors.mean())
    shape = np.zeros_like(time)
    tau = r * c1 * c2 / (c1 + c2)
    for edge, error, charge in zip(reference, errors, charges):
        begin = edge + min(error, 0.0)
        end = edge + max(error, 0.0) + reset
        during = (time >= begin) & (time < end)
        after = time >= end
        shape[during] += charge / c2 * (time[during] - begin) / (end - begin)
        settled = charge / (c1 + c2)
        shape[after] += settled + (charge / c2 - settled) * np.exp(-(time[after] - end) / tau)
    return shape


def test_locked_run_reads_its_figures():
    time, waves, step_time = _loop_run()
    figures = closed_loop_figures(time, waves, VDD, step_time)
    assert figures["locked"] == 1
    assert figures["count_errors"] == 0
    assert figures["cycles_counted"] > 60
    assert figures["static_phase_error_ps"] == pytest.approx(100, abs=60)
    assert 800 < figures["phase_error_max_ps"] < 1600
    assert figures["power_mw"] == pytest.approx(5.4, rel=1e-6)
    assert figures["vctrl_drift_mv"] == pytest.approx(0, abs=1e-9)
    assert len(figures["response_errors"]) == 25


def test_static_error_has_its_sign():
    time, waves, step_time = _loop_run(static=400e-12)
    late = closed_loop_figures(time, waves, VDD, step_time)
    time, waves, step_time = _loop_run(static=-400e-12)
    early = closed_loop_figures(time, waves, VDD, step_time)
    assert late["static_phase_error_ps"] - early["static_phase_error_ps"] == pytest.approx(800, abs=1)


def test_run_drifting_250_ps_a_cycle_is_not_locked():
    time, waves, step_time = _loop_run(drift=(11, 250e-12))
    figures = closed_loop_figures(time, waves, VDD, step_time)
    assert figures["phase_error_max_ps"] > 2600
    assert figures["count_errors"] == 0
    assert figures["locked"] == 0


def test_phase_step_response_is_read_after_the_step():
    time, waves, step_time = _loop_run(step=2e-9)
    stepped = closed_loop_figures(time, waves, VDD, step_time)
    time, waves, _ = _loop_run(step=0.0)
    plain = closed_loop_figures(time, waves, VDD, step_time)
    shift = np.asarray(stepped["response_errors"]) - np.asarray(plain["response_errors"])
    assert shift == pytest.approx(np.full(25, -2e-9), abs=1e-12)
    assert stepped["locked"] == plain["locked"] == 1


def test_detector_pulses_are_not_drift():
    time, waves, step_time = _loop_run(pump=240e-6)
    figures = closed_loop_figures(time, waves, VDD, step_time)
    assert figures["locked"] == 1
    assert figures["vctrl_drift_mv"] < 1
    # a cycle 1.3 ns off the mean puts about 0.12 V on C2 for the length of its pulse
    assert figures["vctrl_max_v"] - figures["vctrl_min_v"] > 0.1


def test_held_window_starts_where_the_c1_node_settles():
    # 2 mV a cycle on C1 until 0.5 us, then flat: the held window starts about there
    time, waves, step_time = _loop_run(settle=40, zero=lambda time: 0.9 + 1e5 * np.minimum(time, 0.5e-6))
    figures = closed_loop_figures(time, waves, VDD, step_time)
    assert figures["locked"] == 1
    assert 0.5e-6 - 3 * PERIOD <= figures["held_start"] <= 0.5e-6 + PERIOD
    assert figures["held_cycles"] == 70 - figures["settle_cycles"]
    assert abs(figures["c1_slope_mv_per_us"]) < 0.1 * SLOPE_LIMIT / PERIOD * 1e-3
    assert figures["static_phase_error_ps"] == pytest.approx(100, abs=60)


def test_c1_node_ramping_to_the_step_fails():
    time, waves, step_time = _loop_run(zero=lambda time: 0.9 + 0.02 * time / PERIOD)
    with pytest.raises(ValueError, match="never holds"):
        closed_loop_figures(time, waves, VDD, step_time)


def test_held_c1_slope_is_judged():
    # just inside the bound on every short span, so the window is held, and outside it over the held cycles
    time, vctrl, reference, feedback = _run(0)
    ramp = 0.9 + 1.5 * SLOPE_LIMIT * time / PERIOD
    figures = lock_figures(time, vctrl, reference, feedback, zero=ramp)
    assert figures["locked"] == 0
    assert figures["c1_slope_mv_per_us"] == pytest.approx(1.5 * SLOPE_LIMIT / PERIOD * 1e-3, rel=1e-3)
    figures = lock_figures(time, vctrl, reference, feedback, zero=0.5 * (ramp - 0.9) + 0.9)
    assert figures["locked"] == 1


def test_missing_feedback_edge_is_not_locked():
    time, waves, step_time = _loop_run(skip=40)
    figures = closed_loop_figures(time, waves, VDD, step_time)
    assert figures["locked"] == 0
    assert figures["count_errors"] >= 1


def test_miscounted_cycle_is_not_locked():
    time, waves, step_time = _loop_run(long_cycle=20)
    figures = closed_loop_figures(time, waves, VDD, step_time)
    assert figures["count_errors"] >= 1
    assert figures["locked"] == 0


def test_run_too_short_for_its_windows_fails():
    time, waves, step_time = _loop_run(settle=0, held=20)
    with pytest.raises(ValueError):
        closed_loop_figures(time, waves, VDD, step_time)
    time, waves, step_time = _loop_run(response=10)
    with pytest.raises(ValueError):
        closed_loop_figures(time, waves, VDD, step_time)


def test_garbled_pins_fail():
    time, waves, step_time = _loop_run()
    waves["p"][2] = np.full(time.size, VDD / 2)
    with pytest.raises(ValueError):
        closed_loop_figures(time, waves, VDD, step_time)


# MODEL AGAINST TRANSISTORS
def _response():
    cycles = np.arange(25)
    return -2e-9 * np.exp(-cycles / 6.0) * np.cos(cycles / 4.0) + 0.3e-9 * np.sin(2.1 * cycles)


def test_equal_responses_agree():
    baseline = 0.3e-9 * np.sin(2.1 * np.arange(-30, 0))
    assert model_error_pct(_response(), _response(), baseline) == pytest.approx(0, abs=1e-9)


def test_response_off_by_a_factor_of_two_fails():
    transistor = _response()
    baseline = np.full(30, 0.1e-9)
    doubled = baseline.mean() + 2 * (transistor - baseline.mean())
    halved = baseline.mean() + 0.5 * (transistor - baseline.mean())
    assert model_error_pct(transistor, doubled, baseline) == pytest.approx(100, rel=1e-9)
    assert model_error_pct(transistor, halved, baseline) == pytest.approx(50, rel=1e-9)
    assert model_error_pct(transistor, doubled, baseline) > 20


def test_model_error_is_relative_to_the_transistor_response():
    transistor = _response()
    baseline = np.zeros(30)
    model = transistor * 1.1
    forward = model_error_pct(transistor, model, baseline)
    backward = model_error_pct(model, transistor, baseline)
    assert forward == pytest.approx(10, rel=1e-9)
    assert backward == pytest.approx(100 / 11, rel=1e-9)


def test_model_one_cycle_late_fails():
    transistor = _response()
    assert model_error_pct(transistor, np.roll(transistor, 1), np.zeros(30)) > 20


def test_model_error_needs_matching_finite_responses():
    transistor = _response()
    with pytest.raises(ValueError):
        model_error_pct(transistor, transistor[:-1], np.zeros(30))
    with pytest.raises(ValueError):
        model_error_pct(transistor, np.where(np.arange(25) == 3, np.nan, transistor), np.zeros(30))
    with pytest.raises(ValueError):
        model_error_pct(np.zeros(25), transistor, np.zeros(30))
    with pytest.raises(ValueError):
        model_error_pct(transistor, transistor, [])


# RING OFFSET BETWEEN FIT AND LOOP
GRID = np.round(np.arange(0.0, 1.8001, 0.05), 4)
CURVE = 800e6 - 50e6 * GRID               # 740 MHz at 1.2 V


def _held(level, ripple=0.03, cycles=30):
    """VCTRL at LEVEL with pump spikes each reference cycle, and the held window over whole cycles."""
    time = np.linspace(0, (cycles + 10) * PERIOD, 40001)
    phase = (time / PERIOD) % 1
    spikes = np.where(phase < 0.05, ripple * np.sin(2 * np.pi * phase / 0.05), 0.0)
    return time, level + spikes, (5 * PERIOD, (5 + cycles) * PERIOD)


@pytest.mark.parametrize("held_mhz, expected", [(740.0, 0.0), (739.26, 0.1001), (740.74, -0.0999)])
def test_offset_of_a_known_curve_has_its_sign(held_mhz, expected):
    time, control, window = _held(1.2)
    offset, mean = ring_offset_pct(GRID, CURVE, time, control, window, held_mhz * 1e6)
    assert mean == pytest.approx(1.2, abs=1e-5)
    assert offset == pytest.approx(expected, abs=2e-4)


def test_offset_follows_the_held_control_voltage():
    # 2 mV higher reads 0.1 MHz lower on a -50 MHz/V curve
    time, control, window = _held(1.202)
    offset, _ = ring_offset_pct(GRID, CURVE, time, control, window, 740e6)
    assert offset == pytest.approx(-100 * 0.1 / 740, abs=2e-4)
    rising = 680e6 + 50e6 * GRID
    offset, _ = ring_offset_pct(GRID, rising, time, control, window, 740e6)
    assert offset == pytest.approx(100 * 0.1 / 740, abs=2e-4)


def test_offset_reads_only_the_window():
    time, control, window = _held(1.2)
    control = np.where(time < window[0], 0.4, control)
    offset, _ = ring_offset_pct(GRID, CURVE, time, control, window, 740e6)
    assert abs(offset) < 2e-4


@pytest.mark.parametrize("change", [
    dict(grid=GRID[:-1]), dict(curve=np.where(GRID == 1.0, np.nan, CURVE)), dict(grid=GRID[::-1]),
    dict(curve=-CURVE), dict(window=(0.0, 0.0)), dict(window=(1e-6, 2e-6)), dict(frequency=0.0),
    dict(frequency=np.nan), dict(control=np.full(40001, np.nan)), dict(control=np.zeros(5)),
    dict(level=1.9), dict(time="reversed"),
])
def test_missing_or_garbled_input_fails(change):
    time, control, window = _held(change.get("level", 1.2))
    if change.get("time") == "reversed":
        time = time[::-1]
    arguments = dict(grid=GRID, curve=CURVE, time=time, control=change.get("control", control),
                     window=change.get("window", window), frequency=change.get("frequency", 740e6))
    arguments.update({key: value for key, value in change.items() if key in ("grid", "curve")})
    with pytest.raises(ValueError):
        ring_offset_pct(**arguments)
