import importlib.util
from pathlib import Path

import pytest

from thetaclk import ngspice

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("stage_bench", ROOT / "benches" / "stage.py")
stage = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stage)


def test_frequency_from_the_two_crossings():
    measures = {"rise_first": 10e-9, "rise_last": 10e-9 + stage.PERIODS / 700e6}
    assert stage.ring_frequency(measures) == pytest.approx(700e6)


@pytest.mark.parametrize("missing", ["rise_first", "rise_last"])
def test_a_missing_measure_fails(missing):
    measures = {"rise_first": 10e-9, "rise_last": 30e-9}
    del measures[missing]
    with pytest.raises(ngspice.SimulationError, match=missing):
        stage.ring_frequency(measures)


@pytest.mark.parametrize("last", [10e-9, 5e-9, float("nan")])
def test_crossings_out_of_order_fail(last):
    with pytest.raises(ngspice.SimulationError):
        stage.ring_frequency({"rise_first": 10e-9, "rise_last": last})


def test_the_deck_measures_what_the_bench_reads():
    deck = (ROOT / "benches" / "stage.sp").read_text()
    for name in stage.MEASURES:
        assert f"meas tran {name} " in deck
    assert "rise=4" in deck and f"rise={4 + stage.PERIODS}" in deck


def test_pick_takes_the_code_nearest_700_mhz_in_either_order():
    assert stage.pick_code([600e6, 690e6, 720e6, 800e6]) == 1
    assert stage.pick_code([800e6, 720e6, 690e6, 600e6]) == 2
    assert stage.pick_code([650e6, 750e6]) == 0


def test_pvt_steps_are_ratios_of_adjacent_codes():
    steps = stage.pvt_steps([500e6, 575e6, 661.25e6, 760.4375e6])
    assert steps == pytest.approx([1.15, 1.15, 1.15])
