import importlib.util
from pathlib import Path

import numpy as np
import pytest

from thetaclk import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def bench(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def flat_run(level, stop=40e-9):
    time = np.linspace(0, stop, 401)
    return time, np.where(time < 5e-9, 0.3, level)


# DESIGN VREF AND ITS WINDOW
def test_design_vref_rises_0p6_mv_a_kelvin():
    assert ngspice.design_vref(27) == pytest.approx(1.209, abs=1e-9)
    assert ngspice.design_vref(105) == pytest.approx(1.2558, abs=1e-6)
    assert ngspice.design_vref(-40) == pytest.approx(1.1688, abs=1e-6)


def test_window_keeps_its_half_width_at_every_temperature():
    for temp in (-40, 27, 105):
        low, high = ngspice.supply_window(temp)
        assert high - low == pytest.approx(0.14, abs=1e-9)
        assert 0.5 * (low + high) == pytest.approx(ngspice.design_vref(temp), abs=1e-9)


@pytest.mark.parametrize("temp", [None, float("nan")])
def test_no_temperature_no_window(temp):
    with pytest.raises(ngspice.SimulationError):
        ngspice.supply_window(temp)


# Edges 1 mV inside and outside the window, which moves 87 mV between the temperature ends
@pytest.mark.parametrize("temp, level, inside", [
    (105, 1.1868, True), (105, 1.3248, True), (105, 1.1848, False), (105, 1.3268, False),
    (-40, 1.0998, True), (-40, 1.2378, True), (-40, 1.0978, False), (-40, 1.2398, False),
])
def test_settled_vreg_follows_the_temperature(temp, level, inside):
    time, vreg = flat_run(level)
    if inside:
        assert ngspice.settled_vreg(time, vreg, 10e-9, temp) == pytest.approx(level)
    else:
        with pytest.raises(ngspice.SimulationError):
            ngspice.settled_vreg(time, vreg, 10e-9, temp)


def test_settled_vreg_needs_a_temperature():
    time, vreg = flat_run(1.2)
    with pytest.raises(ngspice.SimulationError):
        ngspice.settled_vreg(time, vreg, 10e-9, None)


# TEMPERATURE FROM THE HEADER
def test_header_temperature_of_a_signoff_header():
    assert ngspice.header_temperature((CASES / "header_ff_105.spice").read_text()) == 105.0


@pytest.mark.parametrize("text", ["* tt\n.param vdd=1.8\n", ".temp 27\n.temp 105\n", ".temp hot\n"])
def test_missing_doubled_or_garbled_temperature_fails(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.header_temperature(text)


def signoff_environment(monkeypatch, tmp_path, header, temp=None):
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    if temp is None:
        monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_TEMP", temp)


def test_environment_takes_the_header_temperature(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, CASES / "header_ff_105.spice", "105")
    assert ngspice.environment()["temp"] == 105.0
    signoff_environment(monkeypatch, tmp_path, CASES / "header_ff_105.spice")
    assert ngspice.environment()["temp"] == 105.0


def test_environment_refuses_a_disagreeing_or_missing_header(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, CASES / "header_ff_105.spice", "27")
    with pytest.raises(ngspice.SimulationError):
        ngspice.environment()
    signoff_environment(monkeypatch, tmp_path, tmp_path / "absent.spice", "105")
    with pytest.raises(ngspice.SimulationError):
        ngspice.environment()


# BENCH CHECKS
def test_loop_supplies_follow_the_temperature():
    loop = bench("loop")
    time, vref = flat_run(1.2795)
    _, vreg = flat_run(1.2790)
    means = loop.check_supplies(time, vref, vreg, 10e-9, "hot", 105)
    assert means == (pytest.approx(1.2795), pytest.approx(1.2790))
    with pytest.raises(ngspice.SimulationError):
        loop.check_supplies(time, vref, vreg, 10e-9, "cold", -40)


def test_loop_supplies_fail_on_a_broken_trace():
    loop = bench("loop")
    time, vref = flat_run(1.209)
    vref[200] = np.nan
    with pytest.raises(ngspice.SimulationError):
        loop.check_supplies(time, vref, vref, 10e-9, "nan", 27)
    with pytest.raises(ngspice.SimulationError):
        loop.check_supplies(time, vref, vref, 50e-9, "late", 27)


def test_bias_state_keeps_the_window_of_its_temperature():
    bias = bench("bias")
    # levels near the window's edges, so that each end's window excludes the other's
    hot = {"vref": 1.2795, "vreg": 1.2790, "ibias_cp": 19.3e-6, "ibias_ldo": 12.3e-6}
    cold = dict(hot, vref=1.1390, vreg=1.1392)
    assert bias.state_failures(hot, 105) == []
    assert bias.state_failures(cold, -40) == []
    assert any("vref" in reason for reason in bias.state_failures(cold, 105))
    assert any("vref" in reason for reason in bias.state_failures(hot, -40))
    assert any("vref" in reason for reason in bias.state_failures(dict(hot, vref=float("nan")), 105))
