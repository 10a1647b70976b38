"""The model and loop benches share one block fit a corner through build/fits."""

import importlib.util
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "loop_parameters_tt.json"


def _model_bench():
    sys.path.append(str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("model_bench_shared", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench():
    return _model_bench()


def _environment(tmp_path, name, netlist_text):
    folder = tmp_path / name
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    return dict(header=str(header), netlist=str(netlist), dir=folder, corner="tt", vdd=1.8, temp=27.0, seed="")


def test_the_key_ignores_comments_and_follows_the_netlist(bench, tmp_path):
    model = _environment(tmp_path, "model", "* The cells of bench model\nr1 a b 1k\n")
    loop = _environment(tmp_path, "loop", "* The cells of bench loop\nr1 a b 1k\n")
    other = _environment(tmp_path, "other", "* The cells of bench loop\nr1 a b 2k\n")
    assert bench.fit_key(model, None) == bench.fit_key(loop, None)
    assert bench.fit_key(model, None) != bench.fit_key(other, None)
    assert bench.fit_key(model, None) != bench.fit_key(model, 1)
    assert bench.fit_key(model, None) != bench.fit_key(dict(model, temp=105.0), None)


def test_the_second_bench_reads_the_first_benchs_fit(bench, tmp_path, monkeypatch):
    calls = []

    def fit_corner(env, curve_reach):
        calls.append(env["dir"])
        shutil.copy(PARAMETERS, env["dir"] / "loop_parameters.json")
        return None, [("pvt_code", 2), ("vmid_v", 0.8989)]

    monkeypatch.setattr(bench, "FITS", tmp_path / "fits")
    monkeypatch.setattr(bench, "fit_corner", fit_corner)
    first = _environment(tmp_path, "model", "* The cells of bench model\nr1 a b 1k\n")
    second = _environment(tmp_path, "loop", "* The cells of bench loop\nr1 a b 1k\n")

    made, made_figures = bench.shared_fit(first, None)
    read, read_figures = bench.shared_fit(second, None)
    assert calls == [first["dir"]]
    assert read_figures == made_figures == [("pvt_code", 2), ("vmid_v", 0.8989)]
    assert read == made
    assert (second["dir"] / "loop_parameters.json").read_text() == (first["dir"] / "loop_parameters.json").read_text()


def test_a_changed_netlist_makes_its_own_fit(bench, tmp_path, monkeypatch):
    calls = []

    def fit_corner(env, curve_reach):
        calls.append(env["dir"])
        shutil.copy(PARAMETERS, env["dir"] / "loop_parameters.json")
        return None, [("pvt_code", 2)]

    monkeypatch.setattr(bench, "FITS", tmp_path / "fits")
    monkeypatch.setattr(bench, "fit_corner", fit_corner)
    bench.shared_fit(_environment(tmp_path, "model", "r1 a b 1k\n"), None)
    bench.shared_fit(_environment(tmp_path, "fault", "r1 a b 2k\n"), None)
    assert len(calls) == 2
