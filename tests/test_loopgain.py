import math

import numpy as np
import pytest

from thetaclk.loopgain import LoopDesign, bandwidth_peaking, closed_loop, step_response

# the first plan's loop (architecture, loop design table)
PLAN = dict(kvco=-40e6, pump_current=240e-6, resistance=12e3, c1=50e-12, c2=2.5e-12, ratio=14.8,
            reference_hz=50e6, gate_resistance=100e3 / 16, gate_capacitance=16 * 30e-15)


def design(**changes):
    return LoopDesign(**dict(PLAN, **changes))


def test_plan_loop_reads_its_design_figures():
    bandwidth, peaking = bandwidth_peaking(design())
    assert bandwidth == pytest.approx(1.95e6, rel=0.04)
    assert peaking == pytest.approx(1.6, abs=0.15)


def test_detector_delay_widens_and_peaks():
    delayed = bandwidth_peaking(design())
    prompt = bandwidth_peaking(design(delay=0.0))
    assert delayed[0] > prompt[0] * 1.05
    assert delayed[1] > prompt[1] + 0.1


def test_gain_scales_bandwidth():
    low, _ = bandwidth_peaking(design(pump_current=120e-6))
    high, _ = bandwidth_peaking(design(kvco=-80e6))
    nominal, _ = bandwidth_peaking(design())
    assert low < 0.75 * nominal
    assert high > 1.4 * nominal


def test_closed_loop_is_unity_at_dc_and_falls_above():
    response = np.abs(closed_loop(design(), [1e3, 20e6]))
    assert response[0] == pytest.approx(1.0, abs=1e-4)
    assert response[1] < 0.2


def test_wrong_sign_of_kvco_fails():
    with pytest.raises(ValueError, match="negative"):
        bandwidth_peaking(design(kvco=40e6))


@pytest.mark.parametrize("change", [dict(pump_current=0.0), dict(c1=-1e-12), dict(ratio=math.nan),
                                    dict(gate_capacitance=0.0), dict(delay=-1e-9)])
def test_garbled_design_fails(change):
    with pytest.raises(ValueError):
        bandwidth_peaking(design(**change))


def test_step_response_of_second_order_loop():
    # C2 far below C1, no gates and no delay: the textbook type-II loop
    loop = design(c2=50e-15, gate_resistance=0.0, gate_capacitance=0.0, delay=0.0)
    wn = math.sqrt(loop.pump_current * abs(loop.kvco) / (loop.ratio * loop.c1))
    zeta = 0.5 * wn * loop.resistance * loop.c1
    times = np.linspace(0.0, 2e-6, 41)
    # step response of (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2), zeta > 1 here
    root = wn * math.sqrt(zeta ** 2 - 1)
    poles = np.array([-zeta * wn + root, -zeta * wn - root])
    residues = [(2 * zeta * wn * p + wn ** 2) / (p * (p - q)) for p, q in (poles, poles[::-1])]
    expected = 1 + sum(r * np.exp(p * times) for r, p in zip(residues, poles))
    assert zeta > 1
    assert step_response(loop, times) == pytest.approx(expected, abs=0.01)


def test_step_response_rejects_times_before_the_step():
    with pytest.raises(ValueError):
        step_response(design(), [-1e-9, 1e-9])
