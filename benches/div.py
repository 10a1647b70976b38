#!/usr/bin/env python3
"""Divider at 1.1 GHz and at the fastest band search clock: every ratio 8 to 31 and the modulator's runs."""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thetaclk import ngspice  # noqa: E402
from thetaclk.divcount import count_errors, cycle_lengths, decode_ratios, has_run  # noqa: E402
from thetaclk.edges import crossings  # noqa: E402

DECK = ROOT / "benches/div_chain.sp"

# CLOCKS
# Whole picoseconds, so the source's breakpoints never crowd the time step. The divider must
# count at 1.1 GHz and at the fastest ring clock band search applies at the corner, with about
# 8 % margin. That clock is the fastest of the PVT pick (band 8, 0.9 V) and the band staircase
# at the picked code over both temperatures: 894 MHz at tt, 845 MHz at ss and 1,157 MHz at ff,
# all at -40 C, from the osc bench's deck on the schematic. Where it stays below 1.1 GHz, the
# 1.1 GHz run is the faster one and serves for both.
PERIOD_PS = 909  # 1.1 GHz
SEARCH_PERIOD_PS = {"tt": 1035, "ss": 1095, "ff": 800}
SKIPPED = 2  # start-up cycles, not checked

# fbclk edge to p: a clock buffer and a dfxtp_1 with 4 fF, from the kit's standard-cell
# tables at each corner. The bridges and drivers add about 0.15 ns.
CLOCK_TO_OUTPUT_PS = {"tt": 450, "ss": 1100, "ff": 280}

# PROGRAM
WARM_UP = [8, 8, 8]
# ratios outside the modulator's range, crossing 16 both ways with p3 high above it
EVERY_RATIO = [31, 8, 30, 9, 29, 10, 28, 27, 26, 25, 24, 23, 22, 21, 20, 19, 18]
# 16 and 17 after runs of 1, 2 and 3 cycles of 11 to 15
MODULATOR = [15, 16, 13, 14, 16, 11, 12, 15, 17, 14, 17, 12, 13, 17, 11, 15, 14, 16]
PROGRAM = WARM_UP + EVERY_RATIO + MODULATOR


def compile_player(folder, corner):
    program = folder / "div_sequence.hex"
    program.write_text("".join(f"{ratio:02x}\n" for ratio in PROGRAM))
    vvp = folder / "div_sequence.vvp"
    command = [
        "iverilog", "-g2012", "-s", "div_sequence",
        f"-Pdiv_sequence.PROGRAM=\"{program}\"",
        f"-Pdiv_sequence.LENGTH={len(PROGRAM)}",
        f"-Pdiv_sequence.CLOCK_TO_OUTPUT={CLOCK_TO_OUTPUT_PS[corner]}",
        "-o", str(vvp), str(ROOT / "benches/div_sequence.sv"),
    ]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise ngspice.SimulationError("player build failed: " + result.stderr)


def check_coverage(applied):
    missing = sorted(set(range(8, 32)) - set(applied))
    if missing:
        raise ngspice.SimulationError(f"ratios never played: {missing}")
    for target in (16, 17):
        for run in (1, 2, 3):
            if not has_run(applied, target, run):
                raise ngspice.SimulationError(f"{target} after {run} short cycles was never played")


def count_run(env, corner, period_ps):
    """Cycles of the wrong length over the whole program with the input at PERIOD_PS."""
    name = f"div_{period_ps}ps"
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    compile_player(folder, corner)
    (folder / "div.txt").unlink(missing_ok=True)
    period = period_ps * 1e-12
    stop = (sum(PROGRAM) + 6) * period
    deck = ngspice.deck_from_file(DECK, env, period=f"{period_ps}p", step=f"{round(period_ps / 50)}p",
                                  stop=stop)
    ngspice.run(deck, folder, name, timeout=1200)
    scale, (fin, fbclk, *bits) = ngspice.read_wrdata(folder / "div.txt", 7)
    if scale[-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"{name} stopped at {scale[-1]:g} s")
    half = env["vdd"] / 2
    input_edges = crossings(scale, fin, half)
    output_edges = crossings(scale, fbclk, half)[SKIPPED:]
    lengths = cycle_lengths(input_edges, output_edges)

    # the ratio each cycle ran at is read off the pins mid-cycle, after the player moved
    middles = (output_edges[:-1] + output_edges[1:]) / 2
    applied = decode_ratios(scale, bits, middles, env["vdd"])
    check_coverage(applied.tolist())
    errors = count_errors(lengths, applied)
    for index in range(lengths.size):
        if abs(lengths[index] - applied[index]) > 0.25:
            print(f"div: {name} cycle {index}: {lengths[index]:.2f} periods at ratio {applied[index]}",
                  file=sys.stderr)
    print(f"div: {name}: {errors} of {lengths.size} cycles wrong", file=sys.stderr)
    return errors, lengths.size


def main():
    started = time.process_time()
    env = ngspice.environment()
    corner = env["corner"][:2]
    if corner not in CLOCK_TO_OUTPUT_PS or corner not in SEARCH_PERIOD_PS:
        raise ngspice.SimulationError(f"no clock-to-output delay or search clock for corner {env['corner']!r}")
    env["dir"].mkdir(parents=True, exist_ok=True)

    periods = sorted({PERIOD_PS, min(PERIOD_PS, SEARCH_PERIOD_PS[corner])}, reverse=True)
    results = [count_run(env, corner, period) for period in periods]

    cpu = time.process_time() + os.times().children_user + os.times().children_system - started
    print(f"count_errors = {sum(errors for errors, _ in results)}")
    for period, (errors, _) in zip(periods, results):
        print(f"count_errors_{round(1e6 / period)}mhz = {errors}")
    print(f"search_clock_mhz = {1e6 / SEARCH_PERIOD_PS[corner]:.6g}")
    print(f"fastest_clock_mhz = {1e6 / periods[-1]:.6g}")
    print(f"cycles_checked = {sum(cycles for _, cycles in results)}")
    print(f"div_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as exc:
        print(f"div: {exc}", file=sys.stderr)
        sys.exit(1)
