import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from thetaclk import osc

ROOT = Path(__file__).resolve().parent.parent


def _model_bench():
    sys.path.append(str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench():
    return _model_bench()


def _switches(steps):
    """Time of every band change, the first one at the operating point."""
    changes, band = [], None
    for start, step_band, _, _ in steps:
        if step_band != band:
            changes.append((start, step_band))
            band = step_band
    return changes


def test_every_window_follows_its_band_change_by_four_time_constants(bench):
    steps, windows, _, plan, stop = bench.staircase_plan(2, range(16), [6, 7, 8, 9])
    changes = _switches(steps)
    assert [band for _, band in changes] == list(range(16))
    for (switch, band), (_, first, points, _) in zip(changes, plan):
        for start, _ in windows[first:first + points]:
            assert start - switch >= osc.SETTLED - 1e-15
    assert windows[0][0] >= osc.SETTLED
    assert stop == pytest.approx(windows[-1][1])


def test_curves_sweep_up_and_down_in_turn_and_hold_the_pick_voltage(bench):
    steps, windows, moves, plan, _ = bench.staircase_plan(2, [5, 6, 7], [6, 7])
    assert [(band, points, rising) for band, _, points, rising in plan] == [
        (5, 1, True), (6, 9, True), (7, 9, False)]
    levels = {band: [vctrl for _, step_band, _, vctrl in steps if step_band == band] for band in (5, 6, 7)}
    assert levels[5] == [0.9]
    assert levels[6] == pytest.approx([0.15, *bench.CURVE_VOLTS])
    assert levels[7] == pytest.approx([1.65, *bench.CURVE_VOLTS[::-1]])
    assert len(windows) == 19 and len(moves) == 18
    assert all(after - before == pytest.approx(0.15 if index < 9 else -0.15)
               for index, (_, before, after) in enumerate(moves))


def test_band_staircase_costs_one_wait_a_band(bench):
    _, windows, _, _, stop = bench.staircase_plan(2, range(16))
    assert stop == pytest.approx(bench.START + 16 * bench.BAND_MEASURE + 15 * osc.SETTLED)
    assert np.all(np.diff([start for start, _ in windows]) > osc.SETTLED)
