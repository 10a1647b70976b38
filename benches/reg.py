#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thetaclk.edges import crossings  # noqa: E402
from thetaclk.ngspice import OperatingPointError, SimulationError, deck_head, environment, read_wrdata, run  # noqa: E402
from thetaclk.pushing import cycle_frequency, pushing_static, pushing_tone, rejection_db, tone  # noqa: E402

RING = ROOT / "analog" / "ring.spice"

STEP = 27e-12  # about 50 steps a cycle at 740 MHz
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
VREG_RANGE = (1.1, 1.3)

# The operating point of bias, regulator and ring together fails now and then, and
# ngspice then goes on from a transient operating point with vref far off. Each set
# below only changes the path to the same DC solution, so a failed run is repeated
# with the next one.
OPERATING_POINT_OPTIONS = ["rshunt=1e12", "rshunt=1e11 gmin=1e-11", "rshunt=1e12 gmin=1e-11", "gmin=1e-10"]


def circuit(vdd, pvt_sources, ripple=""):
    """Bias, regulator, ladder, ring and level shifters on one supply node."""
    return f"""
.options method=trap
vsup vdd 0 dc {vdd} {ripple}
ven en 0 dc {vdd}
xbias vdd 0 en vbg vref vmid ibias_cp ibias_ldo bias
xpump_in ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xldo vdd 0 en vref ibias_ldo vreg ldo
xladder vreg 0 vb1 vb2 vb_ladder

* control held at 0.9 V through 1 kohm, with the loop filter's C2
vctrl_src vctrl_set 0 dc 0.9
rctrl vctrl_set vctrl 1k
cctrl vctrl 0 2.5p

* band 8
vband3 band3 0 dc {vdd}
vband2 band2 0 dc 0
vband1 band1 0 dc 0
vband0 band0 0 dc 0
{pvt_sources}

xring vctrl vb1 vb2 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b p0 n0 p1 n1 p2 n2 p3 n3 vreg 0 ring
xshift0 p0 n0 s0 vdd vreg 0 lvlshift
xshift1 p1 n1 s1 vdd vreg 0 lvlshift
xshift2 p2 n2 s2 vdd vreg 0 lvlshift
xshift3 p3 n3 s3 vdd vreg 0 lvlshift
cs0 s0 0 8f $ one outbuf input, estimate
cs1 s1 0 8f $ one outbuf input, estimate
cs2 s2 0 8f $ one outbuf input, estimate
cs3 s3 0 8f $ one outbuf input, estimate

* A current kick starts the ring. It must be strong, because the operating point can
* land in a state with both outputs low, and an .ic made that point fail at ss -40 C.
ikickp 0 p0 pwl(0 0 100p 0 150p 1m 600p 1m 650p 0)
ikickn n0 0 pwl(0 0 100p 0 150p 1m 600p 1m 650p 0)
"""


def static_pvt(vdd, code):
    bits = [(code >> 1) & 1, code & 1]
    lines = []
    for name, bit in zip(["pvt1", "pvt0"], bits):
        lines.append(f"v{name} {name} 0 dc {vdd * bit}")
        lines.append(f"v{name}b {name}b 0 dc {vdd * (1 - bit)}")
    return "\n".join(lines)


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
            lines.append(f"v{node} {node} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def remove_old(folder, *names):
    for name in names:
        (folder / name).unlink(missing_ok=True)


def simulate(deck, folder, name, outputs):
    head, control = deck.split(".control", 1)
    for options in OPERATING_POINT_OPTIONS:
        remove_old(folder, *outputs)
        try:
            run(f"{head}.options {options}\n.control{control}", folder, name)
        except OperatingPointError:
            continue
        return
    raise SimulationError(f"{name}: the DC operating point failed with every option set, see {folder / name}.log")


def ring_edges(path):
    time, (p0, n0, vdd, vreg) = read_wrdata(path, 4)
    edges = crossings(time, p0 - n0, 0.0)
    if edges.size < 10:
        raise SimulationError(f"{path}: the ring did not oscillate ({edges.size} edges)")
    level = float(np.mean(vreg[time >= SETTLE]))
    if not VREG_RANGE[0] < level < VREG_RANGE[1]:
        raise SimulationError(f"{path}: vreg at {level:.3f} V, out of regulation")
    return time, edges, vdd, vreg


def mean_frequency(edges, start, stop):
    _, cycle = cycle_frequency(edges[(edges >= start) & (edges <= stop)])
    return float(np.mean(cycle))


def pick_pvt(env, vdd):
    deck = deck_head(env, "reg: PVT pick at band 8", RING) + circuit(vdd, staircase_pvt(vdd))
    deck += f"""
.control
set num_threads=1
option noinit
tran {STEP} {window_start(4)} 0 {STEP}
wrdata pick v(p0) v(n0) v(vdd) v(vreg)
.endc
.end
"""
    simulate(deck, env["dir"], "pick", ["pick"])
    _, edges, _, _ = ring_edges(env["dir"] / "pick")
    frequencies = [
        mean_frequency(edges, window_start(code) + PICK_SETTLE, window_start(code + 1)) for code in range(4)
    ]
    code = int(np.argmin([abs(f - PICK_TARGET) for f in frequencies]))
    return code, frequencies[code]


def static_runs(env, vdd, code):
    results = []
    for name, supply in (("low", vdd * (1 - DC_STEP)), ("high", vdd * (1 + DC_STEP))):
        deck = deck_head(env, f"reg: pushing at DC, {name} supply", RING) + circuit(supply, static_pvt(vdd, code))
        deck += f"""
.control
set num_threads=1
option noinit
tran {STEP} {DC_STOP} 0 {STEP}
wrdata {name} v(p0) v(n0) v(vdd) v(vreg)
.endc
.end
"""
        simulate(deck, env["dir"], f"static_{name}", [name])
        time, edges, supply_wave, vreg = ring_edges(env["dir"] / name)
        window = time >= SETTLE
        frequency = mean_frequency(edges, SETTLE, DC_STOP)
        results.append((frequency, float(np.mean(supply_wave[window])), float(np.mean(vreg[window]))))
    return results


def tone_run(env, vdd, code):
    ripple = f"sin({vdd} {TONE_PEAK} {TONE})"
    deck = deck_head(env, "reg: pushing at 5 MHz", RING) + circuit(vdd, static_pvt(vdd, code), ripple)
    deck += f"""
.control
set num_threads=1
option noinit
tran {STEP} {FIT_STOP} 0 {STEP}
wrdata tone v(p0) v(n0) v(vdd) v(vreg)
.endc
.end
"""
    simulate(deck, env["dir"], "tone", ["tone"])
    time, edges, supply, vreg = ring_edges(env["dir"] / "tone")
    pushing = pushing_tone(edges, time, supply, TONE, start=FIT_START)
    window = time >= FIT_START
    _, supply_swing, _ = tone(time[window], supply[window], TONE)
    _, vreg_swing, _ = tone(time[window], vreg[window], TONE)
    return pushing, rejection_db(vreg_swing, supply_swing)


def main():
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = environment()
    vdd = env["vdd"]

    code, frequency = pick_pvt(env, vdd)
    (f_low, v_low, reg_low), (f_high, v_high, reg_high) = static_runs(env, vdd, code)
    pushing_dc = pushing_static(f_low, f_high, v_low, v_high)
    psrr_dc = rejection_db(abs(reg_high - reg_low), v_high - v_low)
    pushing_5mhz, psrr_5mhz = tone_run(env, vdd, code)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (usage.ru_utime - start.ru_utime) + (usage.ru_stime - start.ru_stime)
    figures = {
        "pushing_dc": pushing_dc,
        "pushing_5mhz": pushing_5mhz,
        "vreg_v": 0.5 * (reg_low + reg_high),
        "psrr_db_dc": psrr_dc,
        "psrr_db_5mhz": psrr_5mhz,
        "pvt_code": code,
        "f_pick_mhz": frequency / 1e6,
        "reg_cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, OSError) as error:
        print(f"reg: {error}", file=sys.stderr)
        sys.exit(1)
