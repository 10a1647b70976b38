#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thetaclk import ngspice  # noqa: E402
from thetaclk.ring_start import oscillation_start  # noqa: E402

DECK = ROOT / "benches" / "ring_start.sp"

STEP_AT = 2e-9
STEP_STOP = 80e-9  # the regulator sags at the step and recovers within about 35 ns
HELD_STOP = 60e-9  # a sample with VREF near 1 V sags VREG at release and needs about 45 ns
THRESHOLD = 0.25  # of VREG, on each differential output
HIGH, LOW = 1.1, 0.0
SEED_OFFSET = 0.02  # stage 0 a little apart, so a symmetric run can leave a symmetric state

# The ring's two static states, with both outputs of each stage alike, high and low in turn
STATES = {"held_a": (HIGH, LOW, HIGH, LOW), "held_b": (LOW, HIGH, LOW, HIGH)}

# Each set only changes the path to the same DC solution, so a failed operating point is
# repeated with the next one.
OPERATING_POINT_OPTIONS = ["", "rshunt=1e12", "rshunt=1e11 gmin=1e-11"]


def state_lines(levels):
    if levels is None:
        return "* the ring's own operating point\n"
    lines = []
    for stage, level in enumerate(levels):
        offset = SEED_OFFSET if stage == 0 else 0.0
        lines.append(f".ic v(p{stage})={level:.4g} v(n{stage})={max(level - offset, 0.0):.4g}")
    return "\n".join(lines) + "\n"


def simulate(env, name, levels, held, code, stop):
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "state.inc").write_text(state_lines(levels))
    deck = ngspice.deck_from_file(DECK, env, stop=stop, step_at=STEP_AT, held=held, pvt1=(code >> 1) & 1, pvt0=code & 1)
    head, control = deck.split("\n.control\n", 1)
    for options in OPERATING_POINT_OPTIONS:
        (folder / "ring.txt").unlink(missing_ok=True)
        text = f"{head}\n.options {options}\n.control\n{control}" if options else deck
        try:
            ngspice.run(text, folder, name)
        except ngspice.OperatingPointError:
            continue
        return read(folder / "ring.txt", stop)
    raise ngspice.SimulationError(f"{name}: the DC operating point failed with every option set, see {folder / name}.log")


def read(path, stop):
    time, (*outputs, vreg, vreg_ldo) = ngspice.read_wrdata(path, 6)
    if time[-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"{path} stops at {time[-1]:g} s")
    return time, outputs, vreg, vreg_ldo


def start(time, outputs, level, since):
    """Latest start over the four outputs after SINCE, and the mean ring frequency, or None."""
    found = [oscillation_start(time, output, THRESHOLD * level) for output in outputs]
    if any(result is None for result in found):
        return None
    return max(result[0] for result in found) - since, float(np.mean([result[1] for result in found]))


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main():
    env = ngspice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)

    figures, failures, levels, drops = {}, [], [], []
    starts = {"step": [], "op": [], "held": []}
    runs = [("step", None, 0, STEP_AT, STEP_STOP), ("op", None, 1, 0.0, HELD_STOP)]
    runs += [(name, state, 1, 0.0, HELD_STOP) for name, state in STATES.items()]
    for code in range(4):
        for name, state, held, since, stop in runs:
            time, outputs, vreg, vreg_ldo = simulate(env, f"{name}_code{code}", state, held, code, stop)
            end = time >= time[-1] - 5e-9
            level = float(np.mean(vreg[end]))
            result = start(time, outputs, level, since)
            if result is None:
                failures.append(f"code {code} from {name} (VREG {level:.3f} V)")
                continue
            levels.append(ngspice.settled_vreg(time, vreg, time[-1] - 5e-9, env["temp"]))
            drops.append(float(np.mean(vreg_ldo[end] - vreg[end])))
            starts["held" if state else name].append(result[0])
            if name != "held_a" and name != "held_b":
                figures[f"{name}_start_ns_code{code}"] = result[0] * 1e9
            if name == "op":
                figures[f"f_mhz_code{code}"] = result[1] / 1e6

    for failure in failures:
        print(f"ring_start: the ring does not oscillate at {failure}", file=sys.stderr)
    figures["start_failures"] = len(failures)
    for name, values in starts.items():
        if values:
            figures[f"{name}_start_ns_max"] = max(values) * 1e9
    if levels:
        figures["vreg_v"] = float(np.mean(levels))
        figures["header_drop_mv"] = max(drops) * 1e3
    figures["ring_start_cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"ring_start: {error}", file=sys.stderr)
        sys.exit(1)
