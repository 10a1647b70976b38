import numpy as np
import pytest

from thetaclk import osc
from thetaclk.edges import crossings

PERIOD = 1 / 740e6


def edges(offset, count=30, period=PERIOD, start=2e-9):
    return start + offset + period * np.arange(count)


def test_known_error_and_period():
    error, period = osc.quadrature_error(edges(0), edges(PERIOD / 4 + 3e-12))
    assert error == pytest.approx(3e-12, abs=1e-15)
    assert period == pytest.approx(PERIOD, rel=1e-9)


def test_early_q_reads_negative():
    error, _ = osc.quadrature_error(edges(0), edges(PERIOD / 4 - 2e-12))
    assert error == pytest.approx(-2e-12, abs=1e-15)


def test_error_from_sampled_clocks():
    step = PERIOD / 50
    time = np.arange(0, 40e-9, step)
    lag = PERIOD / 4 + 1.5e-12

    def clock(delay):
        return 0.9 + 0.9 * np.tanh(4 * np.sin(2 * np.pi * (time - delay) / PERIOD))

    i_edges = crossings(time, clock(0), 0.9)
    q_edges = crossings(time, clock(lag), 0.9)
    error, period = osc.quadrature_error(i_edges, q_edges)
    assert error == pytest.approx(1.5e-12, abs=0.3e-12)
    assert period == pytest.approx(PERIOD, rel=1e-4)


def test_unequal_edge_sets():
    lag = PERIOD / 4 + 1e-12
    # clk_q starts a cycle early and clk_i runs on past its last edge
    error, _ = osc.quadrature_error(edges(0, 30), edges(lag - PERIOD, 30))
    assert error == pytest.approx(1e-12, abs=1e-15)
    # clk_q has one edge more at the end
    error, _ = osc.quadrature_error(edges(0, 30), edges(lag, 31))
    assert error == pytest.approx(1e-12, abs=1e-15)


def test_anti_phase_or_swapped_clocks_fail():
    with pytest.raises(ValueError):
        osc.quadrature_error(edges(0), edges(PERIOD / 2))
    # clk_q leading clk_i by a quarter is three quarters behind
    with pytest.raises(ValueError):
        osc.quadrature_error(edges(PERIOD / 4), edges(0))


def test_missing_edge_fails():
    q_edges = np.delete(edges(PERIOD / 4), 10)
    with pytest.raises(ValueError):
        osc.quadrature_error(edges(0), q_edges)


def test_too_few_cycles_fail():
    with pytest.raises(ValueError):
        osc.quadrature_error(edges(0, 12), edges(PERIOD / 4, 12))


@pytest.mark.parametrize("garbled", [[], [1e-9], [np.nan] * 30, [2e-9, 1e-9] * 15, [[1e-9, 2e-9]] * 15])
def test_garbled_input_fails(garbled):
    with pytest.raises(ValueError):
        osc.quadrature_error(garbled, edges(PERIOD / 4))
    with pytest.raises(ValueError):
        osc.quadrature_error(edges(0), garbled)
