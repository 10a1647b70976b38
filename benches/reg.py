#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thetaclk import ngspice  # noqa: E402
from thetaclk.edges import crossings  # noqa: E402
from thetaclk.pushing import cycle_frequency, pushing_static, pushing_tone, rejection_db, tone  # noqa: E402

DECK = ROOT / "benches" / "reg_ring.sp"

PICK_TARGET = 700e6
PICK_LEAD = 10e-9  # ring start-up, held at code 0
PICK_WINDOW = 16e-9
PICK_SETTLE = 6e-9
SETTLE = 30e-9  # at 15 ns the period still drifted by 0.3 ps at -40 C
DC_STOP = 60e-9
DC_STEP = 0.01  # vdd +- 1 %
TONE = 5e6
TONE_PEAK = 0.01  # 20 mV peak to peak
FIT_START = 30e-9
FIT_STOP = FIT_START + 1 / TONE + 5e-9
LOAD_STEP = 0.5e-3  # drawn from VREG on top of the ring, for the output impedance
LOAD_AT = 40e-9
LOAD_SETTLE = 15e-9
LOAD_STOP = 75e-9

# The operating point of bias, regulator and ring together fails now and then, and
# ngspice then goes on from a transient operating point with vref far off. Each set
# below only changes the path to the same DC solution, so a failed run is repeated
# with the next one.
OPERATING_POINT_OPTIONS = ["rshunt=1e12", "rshunt=1e11 gmin=1e-11", "rshunt=1e12 gmin=1e-11", "gmin=1e-10"]


# STIMULI
def supply(level, ripple=""):
    return f"vsupply vdd 0 dc {level:.6g} {ripple}\n"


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


def remove_old(folder, *names):
    for name in names:
        (folder / name).unlink(missing_ok=True)


def simulate(env, name, stimulus, stop):
    """Run the deck in its own folder and return the edges, supply and VREG of the ring."""
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.inc").write_text(stimulus)
    head, control = ngspice.deck_from_file(DECK, env, stop=stop).split("\n.control\n", 1)
    for options in OPERATING_POINT_OPTIONS:
        remove_old(folder, "ring.txt")
        try:
            ngspice.run(f"{head}\n.options {options}\n.control\n{control}", folder, name)
        except ngspice.OperatingPointError:
            continue
        return ring_edges(folder / "ring.txt", stop)
    raise ngspice.SimulationError(f"{name}: the DC operating point failed with every option set, see {folder / name}.log")


def ring_edges(path, stop):
    time, (p0, n0, vdd, vreg) = ngspice.read_wrdata(path, 4)
    if time[-1] < stop * (1 - 1e-6):
        raise ngspice.SimulationError(f"{path} stops at {time[-1]:g} s")
    edges = crossings(time, p0 - n0, 0.0)
    if edges.size < 10:
        raise ngspice.SimulationError(f"{path}: the ring did not oscillate ({edges.size} edges)")
    ngspice.settled_vreg(time, vreg, SETTLE if stop > SETTLE else PICK_LEAD)
    return time, edges, vdd, vreg


def mean_frequency(edges, start, stop):
    _, cycle = cycle_frequency(edges[(edges >= start) & (edges <= stop)])
    return float(np.mean(cycle))


def pick_pvt(env, vdd):
    _, edges, _, _ = simulate(env, "pick", supply(vdd) + staircase_pvt(vdd), window_start(4))
    frequencies = [
        mean_frequency(edges, window_start(code) + PICK_SETTLE, window_start(code + 1)) for code in range(4)
    ]
    code = int(np.argmin([abs(f - PICK_TARGET) for f in frequencies]))
    return code, frequencies[code]


def static_runs(env, vdd, code):
    results = []
    for name, level in (("static_low", vdd * (1 - DC_STEP)), ("static_high", vdd * (1 + DC_STEP))):
        time, edges, supply_wave, vreg = simulate(env, name, supply(level) + static_pvt(code), DC_STOP)
        window = time >= SETTLE
        frequency = mean_frequency(edges, SETTLE, DC_STOP)
        results.append((frequency, float(np.mean(supply_wave[window])), float(np.mean(vreg[window]))))
    return results


def tone_run(env, vdd, code):
    ripple = f"sin({vdd} {TONE_PEAK} {TONE})"
    time, edges, supply_wave, vreg = simulate(env, "tone", supply(vdd, ripple) + static_pvt(code), FIT_STOP)
    pushing = pushing_tone(edges, time, supply_wave, TONE, start=FIT_START)
    window = time >= FIT_START
    _, supply_swing, _ = tone(time[window], supply_wave[window], TONE)
    _, vreg_swing, _ = tone(time[window], vreg[window], TONE)
    return pushing, rejection_db(vreg_swing, supply_swing)


def output_impedance(env, vdd, code):
    """VREG's DC output impedance, from a small load step with the ring running."""
    step = f"iload vreg 0 pwl(0 0 {LOAD_AT:.4g} 0 {LOAD_AT + 100e-12:.4g} {LOAD_STEP:.4g})\n"
    time, _, _, vreg = simulate(env, "load", supply(vdd) + static_pvt(code) + step, LOAD_STOP)
    before = np.mean(vreg[(time >= SETTLE) & (time < LOAD_AT)])
    after = np.mean(vreg[time >= LOAD_AT + LOAD_SETTLE])
    return float((before - after) / LOAD_STEP)


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main():
    env = ngspice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]

    code, frequency = pick_pvt(env, vdd)
    (f_low, v_low, reg_low), (f_high, v_high, reg_high) = static_runs(env, vdd, code)
    pushing_dc = pushing_static(f_low, f_high, v_low, v_high)
    psrr_dc = rejection_db(abs(reg_high - reg_low), v_high - v_low)
    pushing_5mhz, psrr_5mhz = tone_run(env, vdd, code)
    zout = output_impedance(env, vdd, code)

    cpu = cpu_seconds()
    figures = {
        "pushing_dc": pushing_dc,
        "pushing_5mhz": pushing_5mhz,
        "vreg_v": 0.5 * (reg_low + reg_high),
        "psrr_db_dc": psrr_dc,
        "psrr_db_5mhz": psrr_5mhz,
        "pvt_code": code,
        "f_pick_mhz": frequency / 1e6,
        "zout_ohm": zout,
        "reg_cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"reg: {error}", file=sys.stderr)
        sys.exit(1)
