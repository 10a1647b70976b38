#!/usr/bin/env python3
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thetaclk import ngspice  # noqa: E402

DECK = ROOT / "benches" / "stage.sp"
SCHEMATIC = ROOT / "analog" / "ring_stage.spice"

TARGET = 700e6
PERIODS = 10  # between the deck's two measured rising crossings
MEASURES = ("rise_first", "rise_last")

# VREG's DC output impedance with the ring running, from the reg bench's load step
# (zout_ohm) with the extracted stage, runs build/layout/reg-tt, reg-ss and reg-ff. The reg
# bench runs at -40 and 105 C, so tt takes the mean of its two and ss and ff the one at
# their own temperature.
ZOUT_OHM = {"tt": 0.091, "ss": 0.238, "ff": 0.0186}


def ring_frequency(measures):
    """Mean frequency over the deck's measured periods."""
    missing = [name for name in MEASURES if name not in measures]
    if missing:
        raise ngspice.SimulationError(f"measure {', '.join(missing)} missing")
    span = measures["rise_last"] - measures["rise_first"]
    if not span > 0:
        raise ngspice.SimulationError(f"crossings out of order: {measures['rise_first']:g} to {measures['rise_last']:g} s")
    return PERIODS / span


def pick_code(frequencies, target=TARGET):
    """The PVT code whose frequency is nearest the target; the lower code on a tie."""
    return min(range(len(frequencies)), key=lambda code: (abs(frequencies[code] - target), code))


def pvt_steps(frequencies):
    """Ratio of each PVT code's frequency to the one below."""
    return [high / low for low, high in zip(frequencies, frequencies[1:])]


def simulate(env, name, code, zout, band=8, wire=0):
    folder = env["dir"] / name
    deck = ngspice.deck_from_file(DECK, env, pvt1=(code >> 1) & 1, pvt0=code & 1, zout=zout,
                                  vreg=ngspice.design_vref(env["temp"]), band=band, wire=wire)
    return ring_frequency(ngspice.run(deck, folder, name, expect=MEASURES))


def main():
    env = ngspice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    zout = ZOUT_OHM.get(env["corner"])
    if zout is None:
        raise ValueError(f"no regulator output impedance for corner '{env['corner']}'")

    frequencies = [simulate(env, f"extracted_pvt{code}", code, zout) for code in range(4)]
    code = pick_code(frequencies)

    # bank span at the picked code
    lowest = simulate(env, f"extracted_pvt{code}_band15", code, zout, band=15)
    highest = simulate(env, f"extracted_pvt{code}_band0", code, zout, band=0)

    # the same deck on the schematic stage with the ring's wire estimates, at the picked code
    schematic_env = dict(env, netlist=str(SCHEMATIC))
    schematic = simulate(schematic_env, f"schematic_pvt{code}", code, zout, wire=1)

    figures = {f"f_pvt{index}_mhz": value / 1e6 for index, value in enumerate(frequencies)}
    figures["pvt_code"] = code
    figures["centre_mhz"] = frequencies[code] / 1e6
    for index, step in enumerate(pvt_steps(frequencies), start=1):
        figures[f"pvt_step{index}"] = step
    figures["bank_span"] = highest / lowest
    figures["schematic_mhz"] = schematic / 1e6
    figures["extracted_ratio"] = frequencies[code] / schematic
    figures["zout_ohm"] = zout
    figures["vreg_v"] = ngspice.design_vref(env["temp"])
    figures["stage_cpu_s"] = ngspice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"stage: {error}", file=sys.stderr)
        sys.exit(1)
