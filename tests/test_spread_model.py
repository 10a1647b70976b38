import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.mash import fraction_code
from model.spread import Spread, profile, step_code

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "tests" / "cases" / "spread_tb.sv"
RTL = ROOT / "rtl" / "spread.sv"
NOMINAL = fraction_code(0.8)


def _stimulus(cycles, seed):
    """Random register changes, runs and clears, with a reset and a depth beyond the ratio."""
    generator = np.random.default_rng(seed)
    rows = []
    run, clear, step, steps, integer, fraction = 1, 0, 1552, 7, 14, NOMINAL
    for cycle in range(cycles):
        draw = generator.random()
        if draw < 0.02:
            run = 1 - run
        elif draw < 0.025:
            clear = 1
        elif draw < 0.05:
            step = int(generator.integers(0, 1 << 16))
        elif draw < 0.07:
            steps = int(generator.integers(0, 12))
        elif draw < 0.08:
            integer, fraction = int(generator.integers(0, 32)), int(generator.integers(0, 1 << 24))
        else:
            clear = 0
        rst_n = 0 if cycle in (0, cycles // 2) else 1
        rows.append((rst_n, clear, run, integer, fraction, step, steps))
    return rows


def _pack(row):
    rst_n, clear, run, integer, fraction, step, steps = row
    return (rst_n << 59) | (clear << 58) | (run << 57) | (integer << 52) | (fraction << 28) | (step << 12) | steps


def _icarus(folder, rows):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        pytest.fail("iverilog and vvp are needed to check the model against the RTL")
    stimulus = folder / "spread_stimulus.hex"
    stimulus.write_text("".join(f"{_pack(row):015x}\n" for row in rows))
    image = folder / "spread_tb.vvp"
    subprocess.run(
        [iverilog, "-g2012", "-s", "spread_tb", f"-Pspread_tb.STIMULUS=\"{stimulus}\"",
         f"-Pspread_tb.CYCLES={len(rows)}", "-o", str(image), str(TESTBENCH), str(RTL)],
        check=True, capture_output=True, text=True,
    )
    result = subprocess.run([vvp, "-n", str(image)], check=True, capture_output=True, text=True)
    return _read_trace(result.stdout, len(rows))


def _read_trace(text, cycles):
    lines = text.splitlines()
    if not lines or lines[0].split() != ["cycle", "integer", "fraction"]:
        raise ValueError("testbench header missing")
    rows = [line.split() for line in lines[1:] if line and line[0].isdigit()]
    if len(rows) != cycles or any(len(row) != 3 for row in rows):
        raise ValueError(f"expected {cycles} rows of 3 integers")
    trace = np.array(rows, dtype=np.int64)
    if not np.array_equal(trace[:, 0], np.arange(cycles)):
        raise ValueError("testbench cycles out of order")
    return trace[:, 1:]


def _replay(rows):
    model = Spread()
    out = []
    for rst_n, clear, run, integer, fraction, step, steps in rows:
        if rst_n:
            out.append(model.clock(integer, fraction, step, steps, run=bool(run), clear=bool(clear)))
        else:
            model.reset()
            out.append(model.output(integer, fraction))
    return np.array(out, dtype=np.int64)


# KNOWN ANSWERS

def test_triangle_of_three_steps():
    integers, fractions = profile(14, 1000, 100, 3, 14)
    offsets = 1000 - fractions
    assert list(integers) == [14] * 14
    assert list(offsets) == [0, 100, 200, 300, 200, 100, 0, 100, 200, 300, 200, 100, 0, 100]


def test_nominal_triangle_depth_and_period():
    step = step_code(5000, 14.8, 800)
    assert step == 1552
    integers, fractions = profile(14, NOMINAL, step, 800, 3201)
    ratio = integers + fractions / 2**24
    assert ratio.max() == pytest.approx(14.8, abs=1e-7)
    assert (14.8 - ratio.min()) / 14.8 == pytest.approx(5000e-6, rel=1e-3)
    bottoms = np.flatnonzero(ratio == ratio.min())
    assert list(bottoms) == [800, 2400]
    assert list(np.flatnonzero(ratio == ratio.max())) == [0, 1600, 3200]


def test_borrow_from_integer_part():
    integers, fractions = profile(15, 100, 300, 2, 4)
    assert list(integers) == [15, 14, 14, 14]
    assert list(fractions) == [100, 2**24 - 200, 2**24 - 500, 2**24 - 200]


def test_depth_beyond_ratio_stops_at_zero():
    integers, fractions = profile(0, 500, 1000, 2, 3)
    assert list(integers) == [0, 0, 0] and list(fractions) == [500, 0, 0]


def test_stop_waits_for_zero_and_start_waits_for_zero():
    model = Spread()
    seen = [1000 - model.clock(14, 1000, 10, 4)[1] for _ in range(3)]
    seen += [1000 - model.clock(14, 1000, 10, 4, run=False)[1] for _ in range(9)]
    assert seen == [0, 10, 20, 30, 40, 30, 20, 10, 0, 0, 0, 0]


def test_new_step_taken_at_zero_only():
    model = Spread()
    seen = [1000 - model.clock(14, 1000, 10, 2)[1] for _ in range(3)]
    seen += [1000 - model.clock(14, 1000, 50, 2)[1] for _ in range(5)]
    assert seen == [0, 10, 20, 10, 0, 50, 100, 50]


def test_clear_drops_to_zero_at_once():
    model = Spread()
    for _ in range(3):
        model.clock(14, 1000, 10, 4)
    model.clock(14, 1000, 10, 4, clear=True)
    assert model.output(14, 1000) == (14, 1000)


# BAD INPUTS

@pytest.mark.parametrize("arguments", [(32, 0, 1, 1), (14, 1 << 24, 1, 1), (14, 0, 1 << 16, 1),
                                       (14, 0, 1, 1 << 12), (14, 0, -1, 1), (14, 0.5, 1, 1)])
def test_field_out_of_range_fails(arguments):
    with pytest.raises(ValueError):
        Spread().clock(*arguments)


@pytest.mark.parametrize("depth, steps", [(5000, 0), (5000, 5000), (500000, 10)])
def test_step_code_out_of_range_fails(depth, steps):
    with pytest.raises(ValueError):
        step_code(depth, 14.8, steps)


def test_garbled_trace_fails():
    with pytest.raises(ValueError):
        _read_trace("0 14 5\n", 1)
    with pytest.raises(ValueError):
        _read_trace("cycle integer fraction\n0 14\n", 1)
    with pytest.raises(ValueError):
        _read_trace("cycle integer fraction\n1 14 5\n", 1)


# MODEL AGAINST ICARUS

@pytest.mark.parametrize("seed", [1, 2])
def test_model_matches_rtl(tmp_path, seed):
    rows = _stimulus(3000, seed)
    trace = _icarus(tmp_path, rows)
    model = _replay(rows)
    mismatch = np.flatnonzero(np.any(model != trace, axis=1))
    assert mismatch.size == 0, f"first mismatch at cycle {mismatch[:1]}"
    assert len(set(trace[:, 1].tolist())) > 100


def test_model_matches_rtl_nominal_period(tmp_path):
    rows = [(0 if cycle == 0 else 1, 0, 1, 14, NOMINAL, 1552, 800) for cycle in range(3300)]
    trace = _icarus(tmp_path, rows)
    assert np.array_equal(trace, _replay(rows))
    assert len(set(trace[:, 1].tolist())) == 801
