#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thetaclk import ngspice  # noqa: E402
from thetaclk import osc  # noqa: E402
from thetaclk.edges import crossings  # noqa: E402

DECK = ROOT / "benches" / "quad_ring.sp"

# LOCK POINT
# Each sample finds its own, as band search would: the PVT code nearest 680 MHz at band 8 and
# 0.9 V, then the band nearest 740 MHz at 0.9 V, then VCTRL from the frequency at 0.9 V and a
# gain that scales as f squared. Band 7 at PVT code 2 ran at 743.5, 741.0 and 738.6 MHz at 0.9,
# 0.95 and 1.0 V at tt and 27 C without mismatch (hand runs in build/quad/lockpoint, schematic).
PICK_TARGET = 680e6
PICK_BAND = 8
SEARCH_VOLTS = 0.9
TARGET = 740e6
KVCO = -49e6             # Hz/V at 740 MHz
FREQUENCY_TOLERANCE = 0.01

LEAD = osc.SETTLED       # regulator, ladder, ring, buffers and the bank's terminals from the operating point
PICK_POINT = 12e-9       # the regulator recovers from each step of drive
PICK_MEASURE = 5e-9      # a cycle and an eighth at 225 MHz, as code 0 of the drawn stage runs slow
BAND_MEASURE = 3e-9      # a cycle and an eighth at 375 MHz
BAND_REACH = 1           # bands run either side of the expected one
CYCLES = 24
HOLD_STOP = LEAD + (CYCLES + 2) * (1 + 2 * FREQUENCY_TOLERANCE) / TARGET

# Each set only changes the path to the same DC solution, so a failed operating point is
# repeated with the next one.
OPERATING_POINT_OPTIONS = ["", "rshunt=1e12", "rshunt=1e11 gmin=1e-11"]


def simulate(env, name, stimulus, stop):
    folder = env["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "stimulus.inc").write_text(stimulus)
    deck = ngspice.deck_from_file(DECK, env, stop=stop)
    head, control = deck.split("\n.control\n", 1)
    for options in OPERATING_POINT_OPTIONS:
        (folder / "quad.txt").unlink(missing_ok=True)
        text = f"{head}\n.options {options}\n.control\n{control}" if options else deck
        try:
            ngspice.run(text, folder, name)
        except ngspice.OperatingPointError:
            continue
        time, columns = ngspice.read_wrdata(folder / "quad.txt", 7)
        if time[-1] < stop * (1 - 1e-6):
            raise ngspice.SimulationError(f"{name}: quad.txt stops at {time[-1]:g} s")
        ngspice.settled_vreg(time, columns[2], LEAD, env["temp"])
        return time, columns
    raise ngspice.SimulationError(f"{name}: the DC operating point failed with every option set, see {folder / name}.log")


def frequencies_at(env, name, band_steps, pvt_steps, windows):
    """Frequency of the ring in each window, from the crossings of the four stage outputs."""
    text = osc.staircase_sources(env["vdd"], band_steps, pvt_steps, [(0.0, SEARCH_VOLTS)])
    time, columns = simulate(env, name, text, windows[-1][1])
    return osc.window_frequencies(time, columns[3:], windows)


def band_scan(env, code, bands):
    switches, windows = osc.band_windows(len(bands), LEAD, BAND_MEASURE)
    return frequencies_at(env, f"band_{bands[0]}_{bands[-1]}", list(zip(switches, bands)), [(0.0, code)], windows)


def lock_point(env):
    pvt_steps = [(0.0, 0)] + [(LEAD + code * PICK_POINT, code) for code in range(1, 4)]
    windows = [(LEAD + (code + 1) * PICK_POINT - PICK_MEASURE, LEAD + (code + 1) * PICK_POINT) for code in range(4)]
    frequencies = frequencies_at(env, "pick", [(0.0, PICK_BAND)], pvt_steps, windows)
    code = osc.pick_pvt(frequencies, PICK_TARGET)

    first = osc.expected_bands(frequencies[code], TARGET, BAND_REACH, PICK_BAND)
    band, found = osc.band_search(lambda bands: band_scan(env, code, bands), first, TARGET)
    if len(found) > len(first):
        print(f"quad: bands {first[0]} to {first[-1]} did not settle the pick, so bands {min(found)} to "
              f"{max(found)} ran", file=sys.stderr)

    volts = SEARCH_VOLTS + (TARGET - found[band]) / (KVCO * (found[band] / TARGET) ** 2)
    print(f"quad: PVT code {code}, band {band} at {found[band] / 1e6:.1f} MHz, VCTRL {volts:.3f} V", file=sys.stderr)
    return code, band, volts


def main():
    env = ngspice.environment()
    env["dir"].mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]

    code, band, volts = lock_point(env)
    text = osc.staircase_sources(vdd, [(0.0, band)], [(0.0, code)], [(0.0, volts)])
    time, (clk_i, clk_q, _, stage0, _, stage2, _) = simulate(env, "hold", text, HOLD_STOP)

    def edges(value, level):
        found = crossings(time, value, level)
        return found[found >= LEAD]

    error, period = osc.quadrature_error(edges(clk_i, vdd / 2), edges(clk_q, vdd / 2), cycles=CYCLES)
    # the same spacing at the ring's own outputs tells the ring from the shifters and buffers
    ring_error, _ = osc.quadrature_error(edges(stage0, 0.0), edges(stage2, 0.0), cycles=CYCLES)
    if abs(1 / period / TARGET - 1) > FREQUENCY_TOLERANCE:
        raise ngspice.SimulationError(f"{1e-6 / period:.1f} MHz at the lock point, over {FREQUENCY_TOLERANCE:.0%} "
                                      f"from {TARGET / 1e6:.0f} MHz")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"iq_error_ps = {error * 1e12:.4f}")
    print(f"ring_iq_error_ps = {ring_error * 1e12:.4f}")
    print(f"period_ps = {period * 1e12:.3f}")
    print(f"f_mhz = {1e-6 / period:.2f}")
    print(f"pvt_code = {code}")
    print(f"band = {band}")
    print(f"vctrl_v = {volts:.4f}")
    print(f"quad_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, OSError) as error:
        print(f"quad: {error}", file=sys.stderr)
        sys.exit(1)
