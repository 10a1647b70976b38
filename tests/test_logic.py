import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
WINDOW_RTL = [ROOT / "rtl" / name for name in ("synchronizer.sv", "gray_counter.sv", "count_window.sv")]


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = _load("logic_bench", ROOT / "benches" / "logic.py")
harness = _load("logic_harness", ROOT / "benches" / "cocotb" / "harness.py")
cosim = _load("logic_cosim", ROOT / "benches" / "cocotb" / "cosim.py")
sys.path.insert(0, str(ROOT / "benches" / "cocotb"))
cases = _load("logic_cases_module", ROOT / "benches" / "cocotb" / "logic_cases.py")


def _need_icarus():
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed for the logic's tests")


def _count_windows(folder, period_ps):
    _need_icarus()
    image = folder / "count_window_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "count_window_tb", f"-Pcount_window_tb.FB_PERIOD_PS={period_ps}",
                    "-o", str(image), str(CASES / "count_window_tb.sv"), *map(str, WINDOW_RTL)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return _read_windows(result.stdout)


def _read_windows(text):
    windows = {"long": [], "short": [], "stopped": []}
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in windows:
            windows[words[0]].append([int(word) for word in words[1:]])
        elif words and words[0] == "missing":
            raise ValueError("missing flagged while fbclk ran")
    if len(windows["long"]) != 1 or len(windows["short"]) != 3 or len(windows["stopped"]) != 1:
        raise ValueError("count window testbench output incomplete")
    return windows


# COUNT WINDOWS

@pytest.mark.parametrize("period_ps", [34360, 19000])
def test_windows_count_fbclk(tmp_path, period_ps):
    windows = _count_windows(tmp_path, period_ps)
    expected_long = 3072 * 20000 / period_ps
    expected_short = 512 * 20000 / period_ps
    assert abs(windows["long"][0][0] - expected_long) <= 1
    assert all(abs(count - expected_short) <= 1 for count, _ in windows["short"])
    assert [cycles for _, cycles in windows["short"][1:]] == [512, 512]


def test_stopped_fbclk_is_missing_within_its_time(tmp_path):
    windows = _count_windows(tmp_path, 34360)
    assert 64 <= windows["stopped"][0][0] <= 70


def test_garbled_window_output_fails():
    with pytest.raises(ValueError):
        _read_windows("long 1788 3074\nshort 298 514\n")
    with pytest.raises(ValueError):
        _read_windows("long 1788 3074\nshort 298 514\nshort 298 512\nshort x 512\nstopped 67\n")
    with pytest.raises(ValueError):
        _read_windows("missing while running\n")


# RESET TEST

@pytest.mark.parametrize("level", [0, 1])
def test_reset_test_of_the_logic_finds_nothing(tmp_path, level):
    _need_icarus()
    figures = bench.reset_test(tmp_path, level)
    assert figures["unknown_bits"] == 0
    assert figures["status"] & 0xFF == 0x86  # fail on the stopped fbclk


def test_reset_test_counts_unknown_bits(tmp_path):
    _need_icarus()
    figures = bench.reset_test(tmp_path, 0, sources=[CASES / "logic_unknown_stub.sv"])
    assert figures["unknown_bits"] == 9


@pytest.mark.parametrize("text", [
    "samples = 1217\nunknown_bits = 0\n",
    "status = 2182\nsamples = 1217\nunknown_bits = 0\nunknown_bits = 0\n",
    "status = 2182\nsamples = 12\nunknown_bits = 0\n",
    "status = 2182\nsamples = 1217\nunknown_bits = x\n",
    "",
])
def test_garbled_reset_log_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_reset_log(text)


# TALLY AND HARNESS

def test_tally_counts_failed_checks_in_any_order():
    passing = {"name": "a", "checks": 5, "failed": [], "figures": {}}
    failing = {"name": "b", "checks": 4, "failed": ["one", "two"], "figures": {}}
    assert bench.tally([passing, failing]) == (2, 2)
    assert bench.tally([failing, passing]) == (2, 2)


def test_harness_refuses_a_missing_parameter_file(tmp_path):
    with pytest.raises(harness.HarnessError):
        harness.run_cases(tmp_path / "none.json", tmp_path)


def test_harness_refuses_an_unknown_case(tmp_path):
    with pytest.raises(harness.HarnessError):
        harness.run_cases(CASES / "loop_parameters_tt.json", tmp_path, ["cold_start", "no_such_case"])


# LOCK SLIP AND SEARCHED CODES

ACQUIRE, LOCKED, SEARCH = cosim.ACQUIRE, cosim.LOCKED, cosim.SEARCH


def test_lock_slip_sums_window_errors_from_each_lock():
    windows = [(0, ACQUIRE, 513), (1, LOCKED, 511), (2, LOCKED, 512), (3, LOCKED, 511), (4, LOCKED, 511),
               (5, SEARCH, 1800), (6, ACQUIRE, 512), (7, LOCKED, 513), (8, LOCKED, 513)]
    assert cosim.lock_slip(windows) == [(1, -1), (2, -1), (3, -2), (4, -3), (7, 1), (8, 2)]


def test_lock_slip_of_a_held_lock_stays_within_one():
    windows = [(time, LOCKED, 512 + (-1) ** time) for time in range(20)]
    assert {total for _, total in cosim.lock_slip(windows)} == {0, 1}


@pytest.mark.parametrize("windows", [
    [(0, LOCKED, 512), (1, 9, 512)],
    [(0, LOCKED, -1)],
    [(0, LOCKED, "512")],
    [(0, LOCKED)],
])
def test_garbled_windows_fail(windows):
    with pytest.raises((ValueError, TypeError)):
        cosim.lock_slip(windows)


def _controls(pvt, band, force=1, enable=1):
    return {"enable": enable, "band": band, "pvt": pvt, "cp_en": 1 - force, "force": force}


def test_searched_codes_keep_the_forced_codes_in_order():
    history = [(0, _controls(0, 8, enable=0)), (1, _controls(2, 8)), (2, _controls(2, 8)), (3, _controls(2, 12)),
               (4, _controls(1, 8)), (5, _controls(1, 9, force=0)), (6, _controls(1, 9))]
    assert cases.searched_codes(history) == [(2, 8), (2, 12), (1, 8), (1, 9)]


def test_searched_codes_refuse_a_garbled_history():
    with pytest.raises(KeyError):
        cases.searched_codes([(0, {"pvt": 2, "band": 8})])
