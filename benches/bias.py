#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thetaclk import ngspice  # noqa: E402
from thetaclk.startup import disagreements, end_mean, first_crossing, outside_window, settling_time  # noqa: E402

OPERATING_POINT = ROOT / "benches/bias_op.sp"
STARTUP = ROOT / "benches/bias_startup.sp"

# START-UP CASES
# name, supply ramp, enable input edge (2 us after the ramp, or with the supply)
CASES = [
    ("ramp_1us_enable_with_supply", 1e-6, 0.0),
    ("ramp_1us_enable_after", 1e-6, 3e-6),
    ("ramp_10us_enable_with_supply", 10e-6, 0.0),
    ("ramp_10us_enable_after", 10e-6, 12e-6),
]
STOP = 2e-3  # VREF sits behind 5 Mohm and 20 pF
END = 50e-6  # end state, averaged

# RIGHT STATE
# Each core's wrong states show in its output current, at zero or many times the design value.
# VREF keeps the window of the run's temperature (ngspice.supply_window), and VREG follows it.
VREG_FROM_VREF = 0.03
IBIAS_CP_WINDOW = (10e-6, 40e-6)  # half to twice the design's 20 uA
IBIAS_LDO_WINDOW = (5e-6, 20e-6)  # the same around 10 uA
SETTLED = 0.5e-3  # of VREF, against the operating point
# end of a start-up run against the operating point
AGREEMENT = {"vreg": 2e-3, "ibias_cp": 0.2e-6, "ibias_ldo": 0.1e-6}


def operating_point(env):
    """DC solution of bias and regulator with no help, or None when ngspice fell back."""
    deck = ngspice.deck_from_file(OPERATING_POINT, env)
    names = ["vref_op", "vreg_op", "vbg_op", "vmid_op", "ibias_cp_op", "ibias_ldo_op", "ring_op"]
    try:
        return ngspice.run(deck, env["dir"], "bias_op", expect=names)
    except ngspice.OperatingPointError:
        return None


def state_failures(state, temp):
    reasons = [
        outside_window("vref", state["vref"], ngspice.supply_window(temp)),
        outside_window("vreg", state["vreg"], (state["vref"] - VREG_FROM_VREF, state["vref"] + VREG_FROM_VREF)),
        outside_window("ibias_cp", state["ibias_cp"], IBIAS_CP_WINDOW),
        outside_window("ibias_ldo", state["ibias_ldo"], IBIAS_LDO_WINDOW),
    ]
    return [reason for reason in reasons if reason]


def startup(env, name, ramp, enable_at, final):
    """One start-up run. Returns its end state, VREF's settling time from the enable and the failures."""
    deck = ngspice.deck_from_file(STARTUP, env, ramp=ramp, enable_at=enable_at, stop=STOP)
    data = env["dir"] / "startup"
    data.unlink(missing_ok=True)
    try:
        ngspice.run(deck, env["dir"], name)
    except ngspice.OperatingPointError:
        return None, None, [f"{name}: the operating point fell back to a transient one"]
    time, (_, enable, vref, vreg, pump, regulator) = ngspice.read_wrdata(data, 6)
    data.rename(env["dir"] / f"{name}.txt")

    waves = {"vref": vref, "vreg": vreg, "ibias_cp": pump, "ibias_ldo": regulator}
    end = {quantity: end_mean(time, wave, END) for quantity, wave in waves.items()}
    end["vreg_peak"] = float(vreg.max())
    failures = [f"{name}: {reason}" for reason in state_failures(end, env["temp"])]
    reference = final["vref"] if final else end["vref"]
    settle = None
    try:
        edge = first_crossing(time, enable, 0.5 * env["vdd"])
        settle = settling_time(time, vref, reference, SETTLED, edge)
    except ValueError as error:
        failures.append(f"{name}: vref {error}")
    if final:
        failures += [f"{name}: {reason}" for reason in disagreements(end, final, AGREEMENT)]
    return end, settle, failures


def report(reasons):
    for reason in reasons:
        print(f"bias: {reason}", file=sys.stderr)


def main():
    env = ngspice.environment()
    failed_runs = 0

    measures = operating_point(env)
    final = None
    if measures is None:
        reasons = ["operating point: ngspice fell back to a transient one"]
    else:
        final = {quantity: measures[f"{quantity}_op"] for quantity in ("vref", "vreg", "ibias_cp", "ibias_ldo")}
        reasons = [f"operating point: {reason}" for reason in state_failures(final, env["temp"])]
    failed_runs += bool(reasons)
    report(reasons)

    settles, ends = [], []
    for name, ramp, enable_at in CASES:
        end, settle, reasons = startup(env, name, ramp, enable_at, final)
        failed_runs += bool(reasons)
        report(reasons)
        if end:
            ends.append(end)
        if settle is not None:
            settles.append(settle)

    figures = {"start_failures": failed_runs, "wrong_state": int(failed_runs > 0)}
    if measures is not None:
        figures |= {
            "vref_v": measures["vref_op"],
            "vreg_v": measures["vreg_op"],
            "ibias_cp_ua": measures["ibias_cp_op"] * 1e6,
            "ibias_ldo_ua": measures["ibias_ldo_op"] * 1e6,
            "vbg_v": measures["vbg_op"],
            "vmid_v": measures["vmid_op"],
            "ring_load_ma": measures["ring_op"] * 1e3,
        }
    if ends:
        figures["vreg_peak_v"] = max(end["vreg_peak"] for end in ends)
    if len(settles) == len(CASES):
        figures["vref_settle_us"] = max(settles) * 1e6

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["bias_cpu_s"] = sum(use.ru_utime + use.ru_stime for use in usage)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"bias: {error}", file=sys.stderr)
        sys.exit(1)
