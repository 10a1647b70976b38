import json
import math

import numpy as np
import pytest

from model.loop import Loop, LoopParameters

CASE = "tests/cases/loop_parameters_tt.json"


@pytest.fixture(scope="module")
def parameters():
    return LoopParameters.plan()


def test_committed_case_loads():
    case = LoopParameters.load(CASE)
    assert case.corner == "tt"
    assert case.source

# PARAMETER FILES
def test_save_and_load_round_trip(tmp_path, parameters):
    path = tmp_path / "loop.json"
    parameters.save(path)
    again = LoopParameters.load(path)
    assert again.ring_frequency_at(2, 8, 0.9) == pytest.approx(parameters.ring_frequency_at(2, 8, 0.9), rel=1e-8)
    assert again.filter_c1 == parameters.filter_c1


def test_missing_field_fails(tmp_path):
    record = json.loads(open(CASE).read())
    del record["filter_c2"]
    path = tmp_path / "loop.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="filter_c2"):
        LoopParameters.load(path)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.json"
    path.write_text(open(CASE).read()[:500])
    with pytest.raises(ValueError):
        LoopParameters.load(path)


def test_wrong_table_shape_fails(tmp_path):
    record = json.loads(open(CASE).read())
    record["ring_frequency"] = record["ring_frequency"][:3]
    with pytest.raises(ValueError, match="ring_frequency"):
        LoopParameters.from_dict(record)


# RING AND DIVIDER
def test_stopped_ring_gives_no_edges(parameters):
    loop = Loop(parameters, vctrl=0.9)
    assert loop.next_feedback_edge() == math.inf
    assert loop.advance(1e-6) == []
    assert loop.frequency == 0.0


def test_forced_period_is_ratio_ring_periods(parameters):
    loop = Loop(parameters, vctrl=0.9)
    loop.set_controls(0.0, enable=1, band=8, pvt=2, cp_en=0, force=1)
    loop.set_ratio(0.0, 12)
    edges = loop.advance(2e-6)
    period = np.diff(edges)[-10:]
    assert period == pytest.approx(12 / 720e6, rel=1e-6)
    assert edges[0] == pytest.approx(12 / 720e6 + parameters.divider_delay, rel=1e-6)


def test_prediction_matches_advance(parameters):
    loop = Loop(parameters, vctrl=0.7)
    loop.set_controls(0.0, enable=1, band=6, pvt=2, cp_en=1, force=0)
    for ratio in [15, 14, 16, 13, 15, 14, 15]:
        predicted = loop.next_feedback_edge()
        assert loop.advance(predicted) == [predicted]
        loop.set_ratio(predicted, ratio)


def test_stall_stops_edges(parameters):
    loop = Loop(parameters, vctrl=0.9)
    loop.set_controls(0.0, enable=1, band=8, pvt=2, cp_en=0, force=1)
    assert loop.advance(1e-6)
    loop.stall(1e-6)
    assert loop.next_feedback_edge() == math.inf
    assert loop.advance(2e-6) == []


def test_force_pulls_vctrl_to_vmid(parameters):
    loop = Loop(parameters, vctrl=0.3)
    loop.set_controls(0.0, enable=1, band=8, pvt=2, cp_en=1, force=1)
    loop.advance(20e-6)
    assert loop.vctrl == pytest.approx(parameters.vmid, abs=1e-3)


def test_ratio_outside_divider_fails(parameters):
    loop = Loop(parameters)
    with pytest.raises(ValueError):
        loop.set_ratio(0.0, 7)
    with pytest.raises(ValueError):
        loop.set_ratio(0.0, 32)


def test_time_cannot_run_back(parameters):
    loop = Loop(parameters)
    loop.advance(1e-6)
    with pytest.raises(ValueError):
        loop.advance(0.5e-6)


# AGAINST THE LINEAR LOOP
def flat_parameters():
    """Plan loop with one Kvco everywhere and flat pump currents, so the loop is linear."""
    parameters = LoopParameters.plan()
    grid = np.asarray(parameters.ring_vctrl)
    curve = list(740e6 - 40e6 * (grid - 0.9))
    parameters.ring_frequency = [[curve] * 16 for _ in range(4)]
    parameters.pump_up_current = [240e-6] * len(parameters.pump_vctrl)
    parameters.pump_down_current = [240e-6] * len(parameters.pump_vctrl)
    return parameters


def test_phase_step_matches_linear_loop():
    from thetaclk.loopgain import LoopDesign, step_response

    parameters = flat_parameters()
    period, ratio, start = 20e-9, 15, 1e-9
    lead = start + parameters.divider_delay          # reference edges on the feedback edges
    loop = Loop(parameters, vctrl=0.9 - 10 / 40, time=start)
    loop.step_reference(start, lead)
    loop.set_controls(start, enable=1, band=8, pvt=2, cp_en=1, force=0)
    loop.set_ratio(start, ratio)
    settled = np.asarray(loop.advance(1e-6))
    assert np.abs(settled - np.round((settled - lead) / period) * period - lead).max() < 1e-13

    step = 0.2e-9
    loop.step_reference(1e-6, step)
    edges = np.asarray(loop.advance(6e-6))
    first = 1e-6 + lead                              # the first reference edge that moved
    edges = edges[edges > first]
    response = (edges - np.round((edges - lead) / period) * period - lead) / step

    design = LoopDesign(kvco=-40e6, pump_current=240e-6, resistance=12e3, c1=50e-12, c2=2.5e-12, ratio=ratio,
                        reference_hz=50e6, gate_resistance=25e3 / 16, gate_capacitance=16 * 45e-15)
    linear = step_response(design, edges - first)
    # the detector's pulses lead the half-period delay of the linear loop by up to a tenth of
    # the step in the first cycles; the overshoot and the tail must agree closely
    assert np.abs(response - linear).max() < 0.12
    assert response.max() == pytest.approx(linear.max(), abs=0.03)
    assert np.abs(response - linear)[edges - first > 1e-6].max() < 0.01
    half = np.argmax(response > 0.5), np.argmax(linear > 0.5)
    assert abs(half[0] - half[1]) <= 1


def test_scaled_ring_runs_faster(parameters):
    loop = Loop(parameters, vctrl=0.9)
    loop.set_controls(0.0, enable=1, band=8, pvt=2, cp_en=0, force=1)
    loop.set_ratio(0.0, 12)
    loop.advance(1e-6)
    before = loop.frequency
    loop.scale_ring(1e-6, 1.01)
    assert loop.frequency == pytest.approx(1.01 * before)
    edges = loop.advance(2e-6)
    assert np.diff(edges)[-1] == pytest.approx(12 / (1.01 * before), rel=1e-6)
    with pytest.raises(ValueError):
        loop.scale_ring(2e-6, 0.0)


def test_preset_places_the_next_edge(parameters):
    loop = Loop(parameters, vctrl=0.9)
    loop.set_controls(0.0, enable=1, band=8, pvt=2, cp_en=0, force=1)
    loop.set_ratio(0.0, 12)
    loop.preset(0.0, vctrl=0.9, zero=0.9, gate=0.9, counted=10)
    # two ring cycles to the boundary, then the divider's delay
    assert loop.next_feedback_edge() == pytest.approx(2 / 720e6 + parameters.divider_delay, rel=1e-6)
    with pytest.raises(ValueError):
        loop.preset(0.0, counted=12)
