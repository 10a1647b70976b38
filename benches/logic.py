#!/usr/bin/env python3
"""Logic bench: the Icarus reset test, then the cocotb cases that close the logic around the loop model."""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "cocotb"))

from harness import RTL, HarnessError, run_cases  # noqa: E402

# The logic has no analog corner, so it runs around the tt fit.
PARAMETERS = ROOT / "tests" / "cases" / "loop_parameters_tt.json"
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"
RESET_CYCLES = 400
_LINE = re.compile(r"^(\w+) = (-?\d+)$")


class BenchError(RuntimeError):
    pass


def read_reset_log(text):
    """Unknown output bits from the reset test's log; the log must hold each figure once."""
    figures = {}
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise BenchError(f"reset test printed {match.group(1)} twice")
            figures[match.group(1)] = int(match.group(2))
    missing = [name for name in ("status", "samples", "unknown_bits") if name not in figures]
    if missing:
        raise BenchError(f"reset test printed no {', '.join(missing)}")
    if figures["samples"] < 3 * RESET_CYCLES:
        raise BenchError(f"reset test sampled {figures['samples']} cycles, not {3 * RESET_CYCLES}")
    return figures


def reset_test(folder, level, sources=RTL):
    """Reset, idle, on with fbclk held at LEVEL, then off; returns the reset test's figures."""
    image = folder / f"logic_reset_{level}.vvp"
    command = ["iverilog", "-g2012", "-s", "logic_reset", f"-Plogic_reset.FBCLK_LEVEL={level}",
               f"-Plogic_reset.CYCLES={RESET_CYCLES}", "-o", str(image), str(RESET_BENCH),
               *[str(path) for path in sources]]
    built = subprocess.run(command, capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError("reset test build failed: " + built.stderr.strip())
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / f"logic_reset_{level}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"reset test with fbclk at {level} stopped with exit {result.returncode}")
    return read_reset_log(result.stdout)


def tally(records):
    """Failed checks and cases run, with each case's verdict on stderr."""
    failures = 0
    for record in records:
        failed = record["failed"]
        failures += len(failed)
        verdict = "pass" if not failed else f"FAIL ({len(failed)} of {record['checks']} checks)"
        print(f"{record['name']}: {verdict}", file=sys.stderr)
        for text in failed:
            print(f"  {text}", file=sys.stderr)
    return failures, len(records)


def main():
    started = time.process_time()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    unknown = 0
    for level in (0, 1):
        figures = reset_test(folder, level)
        unknown += figures["unknown_bits"]
        print(f"reset test, fbclk held at {level}: {figures['unknown_bits']} unknown output bits, "
              f"status {figures['status']:#x}", file=sys.stderr)

    records = run_cases(PARAMETERS, folder / "cocotb")
    failures, cases = tally(records)
    for record in records:
        for name, value in sorted(record["figures"].items()):
            print(f"{record['name']}.{name}: {value:.6g}", file=sys.stderr)

    cpu = time.process_time() + os.times().children_user + os.times().children_system - started
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"logic_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, HarnessError, OSError, subprocess.SubprocessError) as exc:
        raise SystemExit(f"logic: {exc}")
