import numpy as np
import pytest

from thetaclk.ngspice import (ROOT, OperatingPointError, SimulationError, check_log, deck_from_file, read_measures,
                              settled_vreg, supply_window)


def test_measures_are_read_by_name():
    log = "fosc                =  7.400000e+08 at=  1.0e-08\nvmax = 1.25\n"
    assert read_measures(log) == {"fosc": 740e6, "vmax": 1.25}


def test_failed_measure_fails():
    with pytest.raises(SimulationError):
        check_log("meas tran fosc when v(a)=0.5 failed!\n")


def test_simulator_error_fails():
    with pytest.raises(SimulationError):
        check_log("Error: unknown subckt: x1 a b foo\n")


def test_clean_log_passes():
    check_log("Note: no compatibility mode selected!\nWarning: vdd: no DC value\n")


def test_cosimulation_mismatch_fails():
    with pytest.raises(SimulationError):
        check_log("Warning: mismatched XSPICE/co-simulator input counts: 2/0\n")
    with pytest.raises(SimulationError):
        check_log("Unable to open input file.\n")


def test_rejected_step_under_icarus_passes():
    check_log("Error: time reversal (1.24e-08->1.23e-08) in Icarus Shim VPI!\n")


def test_other_shim_errors_fail():
    with pytest.raises(SimulationError):
        check_log("Error: time reversal in Icarus Shim VPI and more\n")


def test_transient_operating_point_fails():
    with pytest.raises(OperatingPointError):
        check_log("Warning: gmin stepping failed\nNote: Transient op started\n")


def test_deck_file_takes_paths_and_parameters(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include header.spice\n.include netlist.spice\n"
                    ".include analog/lpf.spice\n.param level=0.9\n.param other=2\nv1 a 0 level\n.end\n")
    env = {"header": "/run/h.spice", "netlist": "/run/n.spice"}
    text = deck_from_file(deck, env, level=1.25)
    assert ".include /run/h.spice" in text and ".include /run/n.spice" in text
    assert f".include {ROOT / 'analog/lpf.spice'}" in text
    assert ".param level=1.25\n" in text and ".param other=2\n" in text


def test_deck_file_refuses_an_unknown_parameter(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.param level=0.9\n.end\n")
    with pytest.raises(SimulationError):
        deck_from_file(deck, {"header": "h", "netlist": "n"}, levle=1.0)


def test_settled_vreg_reads_the_mean_after_start_up():
    time = np.linspace(0, 40e-9, 401)
    vreg = np.where(time < 10e-9, 0.4, 1.2 + 0.01 * np.sin(time * 1e9))
    assert settled_vreg(time, vreg, 10e-9, 27.0) == pytest.approx(1.2, abs=2e-3)


@pytest.mark.parametrize("side", [0, 1])
def test_settled_vreg_outside_the_window_fails(side):
    time = np.linspace(0, 40e-9, 401)
    level = supply_window(27.0)[side] + (0.01 if side else -0.01)
    vreg = np.where(time < 30e-9, 1.2, level)
    with pytest.raises(SimulationError):
        settled_vreg(time, vreg, 10e-9, 27.0)


def test_settled_vreg_without_samples_fails():
    time = np.linspace(0, 40e-9, 401)
    with pytest.raises(SimulationError):
        settled_vreg(time, np.full_like(time, 1.2), 50e-9, 27.0)
    with pytest.raises(SimulationError):
        settled_vreg(time, np.full_like(time, np.nan), 10e-9, 27.0)


def test_title_echo_is_not_an_error():
    check_log("Circuit: * pfdcp charge against phase error\n")
    with pytest.raises(SimulationError):
        check_log("Error: phase error vector missing\n")
