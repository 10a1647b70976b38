import pytest

from model import bandwidth
from model.loop import LoopParameters
from model.runs import lock_check

@pytest.fixture(scope="module")
def parameters():
    return LoopParameters.plan()


def test_modulated_loop_locks_from_vmid(parameters):
    vctrl, error = lock_check(parameters, band=7, settle=10e-6)
    # 740 MHz in band 7 of the plan's ring sits near 0.8 V; the MASH moves edges by about a ring period
    assert 0.7 < vctrl < 0.9
    assert error < 1.5e-9


def test_lock_check_fails_on_a_band_out_of_reach(parameters):
    vctrl, error = lock_check(parameters, band=0, settle=10e-6)
    assert error > 3e-9


def test_sweep_reads_the_design_point(parameters):
    points = bandwidth.sweep(parameters, targets=[738e6], lock_points=[0.54, 0.9, 1.26])
    assert [point.band for point in points] == [7, 7, 7]
    middle = points[1]
    centre = parameters.ring_frequency_at(2, 7, 0.9)
    assert middle.kvco == pytest.approx(-40e6 * (centre / 740e6) ** 2, rel=0.01)
    assert middle.pump_current == pytest.approx(240e-6)
    assert 1.6e6 < middle.bandwidth < 2.1e6
    lowest, highest, worst = bandwidth.extremes(points)
    assert lowest.bandwidth <= middle.bandwidth <= highest.bandwidth
