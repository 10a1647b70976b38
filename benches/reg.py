#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thetaclk import ngspice  # noqa: E402
from thetaclk.edges import crossings  # noqa: E402
from thetaclk.osc import TERMINAL_TAU  # noqa: E402
from thetaclk.pushing import (check_drift, cycle_frequency, level_pair, owed_vreg, pushing_static,  # noqa: E402
                              pushing_tone, read_levels, rejection_db, return_ppm, settled_pushing, staircase,
                              supply_points, tone, vreg_gain)

DECK = ROOT / "benches" / "reg_ring.sp"
SLOW_DECK = ROOT / "benches" / "reg_slow.sp"

PICK_TARGET = 680e6
PICK_LEAD = 10e-9  # ring start-up, held at code 0
PICK_WINDOW = 16e-9
PICK_SETTLE = 6e-9
SETTLE = 30e-9  # at 15 ns the period still drifted by 0.3 ps at -40 C
DC_STEP = 0.01  # vdd +- 1 %
TONE = 5e6
TONE_PEAK = 0.01  # 20 mV peak to peak
FIT_START = 30e-9
FIT_STOP = FIT_START + 1 / TONE + 5e-9
# Drawn from VREG on top of the ring, for the output impedance and the ring's gain from VREG.
# The regulator rated for 15 mA is stiff enough that 0.5 mA moved VREG by only 2.7 uV at ff
# and -40 C, under the 5 uV that a gain needs.
LOAD_STEP = 2e-3

# DC STAIRCASE
# One run from the held phase through every level. The bank's terminals need four time
# constants after the operating point and after every step. A supply step moves VREG by
# under 0.1 mV once it has recovered in about 15 ns, but the load step dips it by 21 to 25 mV
# at ff, and 20 ns after the old 0.5 mA step the terminals still left 5 to 7 ppm at ss and
# -40 C. The load level gives the output impedance and the ring's gain from VREG.
STEPS = (("nominal", 0.0), ("high", DC_STEP), ("low", -DC_STEP), ("return", 0.0), ("load", 0.0))
LEAD = 4 * TERMINAL_TAU
EDGE = 1e-9
STEP_SETTLE = 4 * TERMINAL_TAU
WINDOW = 20e-9  # about 14 cycles

# At the deck's 27 ps the solver's error moved a level's frequency by up to 42 ppm over
# 20 ns at ff and -40 C, near the drift check's 50 ppm, and the pushing read 0.0107 against
# 0.0091 at 13.5 ps. At 13.5 ps the same run drifted 3.6 ppm at most.
STAIRCASE_STEP = 13.5e-12

# The operating point of bias, regulator and ring together fails now and then, and
# ngspice then goes on from a transient operating point with vref far off. Each set
# below only changes the path to the same DC solution, so a failed run is repeated
# with the next one.
OPERATING_POINT_OPTIONS = ["rshunt=1e12", "rshunt=1e11 gmin=1e-11", "rshunt=1e12 gmin=1e-11", "gmin=1e-10"]


# STIMULI
def supply(level, ripple=""):
    return f"vsupply vdd 0 dc {level:.6g} {ripple}\n"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def staircase_supply(levels, vdd):
    return f"vsupply vdd 0 dc {vdd * (1 + levels[0].share):.6g} {pwl(supply_points(levels, vdd, EDGE))}\n"


def load_step(level):
    """The load switched on with the ramp into LEVEL."""
    return f"iload vreg 0 {pwl([(0, 0), (level.ramp, 0), (level.ramp + EDGE, LOAD_STEP)])}\n"


def static_pvt(code):
    """PVT code pins tied to the supply or to ground ahead of their drivers."""
    lines = []
    for name, bit in (("pvt1", (code >> 1) & 1), ("pvt0", code & 1)):
        lines.append(f"v{name} {name}src {'vdd' if bit else '0'} 0")
        lines.append(f"v{name}b {name}bsrc {'0' if bit else 'vdd'} 0")
    return "\n".join(lines) + "\n"


def window_start(code):
    return PICK_LEAD + code * PICK_WINDOW


def staircase_pvt(vdd):
    """PVT codes 0 to 3, one window each, 100 ps edges."""
    lines = []
    for bit_index, name in [(1, "pvt1"), (0, "pvt0")]:
        for inverted in (False, True):
            points = []
            for code in range(4):
                bit = (code >> bit_index) & 1
                level = vdd * (1 - bit if inverted else bit)
                start = window_start(code)
                points.append(f"{start + 100e-12 if code else 0:.4g} {level}")
                points.append(f"{start + PICK_WINDOW:.4g} {level}")
            node = name + ("b" if inverted else "")
            lines.append(f"v{node} {node}src 0 pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


# RUNS
def remove_old(folder, *names):
    for name in names:
        (folder / name).unlink(missing_ok=True)


def simulate(env, name, stimulus, stop, **params):
    """Run the deck in its own folder and return what ring_edges reads from it."""
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.inc").write_text(stimulus)
    head, control = ngspice.deck_from_file(DECK, env, stop=stop, **params).split("\n.control\n", 1)
    for options in OPERATING_POINT_OPTIONS:
        remove_old(folder, "ring.txt")
        try:
            ngspice.run(f"{head}\n.options {options}\n.control\n{control}", folder, name)
        except ngspice.OperatingPointError:
            continue
        return ring_edges(folder / "ring.txt", stop, env["temp"])
    raise ngspice.SimulationError(f"{name}: the DC operating point failed with every option set, see {folder / name}.log")


def ring_edges(path, stop, temp):
    """Time, rising and falling edges of one stage output pair, supply and VREG."""
    time, (p0, n0, vdd, vreg) = ngspice.read_wrdata(path, 4)
    if time[-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"{path} stops at {time[-1]:g} s")
    rising, falling = (crossings(time, p0 - n0, 0.0, rising=sense) for sense in (True, False))
    if rising.size < 10:
        raise ngspice.SimulationError(f"{path}: the ring did not oscillate ({rising.size} edges)")
    ngspice.settled_vreg(time, vreg, SETTLE if stop > SETTLE else PICK_LEAD, temp)
    return time, rising, falling, vdd, vreg


def mean_frequency(edges, start, stop):
    _, cycle = cycle_frequency(edges[(edges >= start) & (edges <= stop)])
    return float(np.mean(cycle))


def pick_pvt(env, vdd):
    _, edges, _, _, _ = simulate(env, "pick", supply(vdd) + staircase_pvt(vdd), window_start(4))
    frequencies = [
        mean_frequency(edges, window_start(code) + PICK_SETTLE, window_start(code + 1)) for code in range(4)
    ]
    code = int(np.argmin([abs(f - PICK_TARGET) for f in frequencies]))
    return code, frequencies[code]


def staircase_run(env, vdd, code, levels):
    """Readings of every level in one run. A level still drifting fails the run."""
    stimulus = staircase_supply(levels, vdd) + static_pvt(code) + load_step(levels[-1])
    stop = levels[-1].stop
    time, rising, falling, supply_wave, vreg = simulate(env, "staircase", stimulus, stop, step=STAIRCASE_STEP)
    readings = read_levels(levels, [rising, falling], time, supply_wave, vreg)
    check_drift(readings)
    return readings


def slow_share(env, vdd, levels):
    """VREG that the regulator's slow nodes still owe each level, from the regulator alone."""
    folder = env["dir"] / "slow"
    folder.mkdir(parents=True, exist_ok=True)
    remove_old(folder, "slow.txt", "settled.txt")
    step = DC_STEP * vdd
    sweep = f".dc vsupply {vdd - step:.6g} {vdd + 1.5 * step:.6g} {step:.6g}\n"
    (folder / "stimulus.inc").write_text(staircase_supply(levels, vdd) + sweep)
    ngspice.run(ngspice.deck_from_file(SLOW_DECK, env, stop=levels[-1].stop), folder, "slow")

    time, (_, vreg) = ngspice.read_wrdata(folder / "slow.txt", 2)
    if time[-1] < levels[-1].stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"{folder / 'slow.txt'} stops at {time[-1]:g} s")
    supplies, (_, settled_vreg) = ngspice.read_wrdata(folder / "settled.txt", 2)
    settled = {}
    for level in levels:
        match = np.nonzero(np.abs(supplies - vdd * (1 + level.share)) < 1e-6 * vdd)[0]
        if match.size != 1:
            raise ngspice.SimulationError(f"{folder / 'settled.txt'}: no single sweep point for level {level.name}")
        settled[level.share] = float(settled_vreg[match[0]])
    return owed_vreg(levels, time, vreg, settled)


def tone_run(env, vdd, code):
    ripple = f"sin({vdd} {TONE_PEAK} {TONE})"
    time, edges, _, supply_wave, vreg = simulate(env, "tone", supply(vdd, ripple) + static_pvt(code), FIT_STOP)
    pushing = pushing_tone(edges, time, supply_wave, TONE, start=FIT_START)
    window = time >= FIT_START
    _, supply_swing, _ = tone(time[window], supply_wave[window], TONE)
    _, vreg_swing, _ = tone(time[window], vreg[window], TONE)
    return pushing, rejection_db(vreg_swing, supply_swing)


def main():
    env = ngspice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    levels = staircase(STEPS, LEAD, EDGE, STEP_SETTLE, WINDOW)

    code, frequency = pick_pvt(env, vdd)
    readings = staircase_run(env, vdd, code, levels)
    owed = slow_share(env, vdd, [level for level in levels if level.name != "load"])
    pushing_5mhz, psrr_5mhz = tone_run(env, vdd, code)

    # DC FIGURES
    # The regulator's slow nodes reach the ring only through VREG, so their owed VREG is added
    # through the ring's gain from VREG, read on the load step at the nominal supply.
    high, low = level_pair(readings)
    unloaded, loaded = readings["return"], readings["load"]
    gain = vreg_gain(unloaded, loaded)
    settled_step = (high.vreg + owed["high"]) - (low.vreg + owed["low"])

    figures = {
        "pushing_dc": settled_pushing(high, low, gain, owed["high"], owed["low"]),
        "pushing_5mhz": pushing_5mhz,
        "vreg_v": readings["nominal"].vreg,
        "psrr_db_dc": rejection_db(abs(settled_step), high.supply - low.supply),
        "psrr_db_5mhz": psrr_5mhz,
        "pvt_code": code,
        "f_pick_mhz": frequency / 1e6,
        "zout_ohm": (unloaded.vreg - loaded.vreg) / LOAD_STEP,
        "pushing_dc_run": pushing_static(low.frequency, high.frequency, low.supply, high.supply),
        "return_ppm": return_ppm(readings),
        "vreg_owed_uv": 1e6 * (owed["high"] - owed["low"]),
        "vreg_gain_mhz_per_mv": gain / 1e9,
    }
    for name, reading in readings.items():
        figures[f"drift_{name}_ppm"] = 1e6 * reading.drift
    figures["reg_cpu_s"] = ngspice.cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"reg: {error}", file=sys.stderr)
        sys.exit(1)
