#!/usr/bin/env python3
"""thetaclk loop in the two-run form: a settling run and ten reference cycles on transistors."""

import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thetaclk import ngspice  # noqa: E402
from thetaclk.divcount import count_errors, decode_ratios, edge_counts  # noqa: E402
from thetaclk.edges import crossings  # noqa: E402
from thetaclk.lock import HELD_CYCLES, correction_signs, lock_figures, phase_errors  # noqa: E402

# PRESETS
REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 14.8
PVT_TARGET = 700e6
SPREAD_CENTRE = 738.15e6
FIT_VCTRL = [0.5, 0.7, 0.9, 1.1, 1.3]
STEP_LEAD = 8e-9          # ring start from its held phase
STEP_DWELL = 12e-9
STEP_SETTLE = 4e-9
PHASE_ERROR = 3e-9        # settling run's first feedback edge this late
SETTLE_CYCLES = 20
TRANSISTOR_CYCLES = 10
STEP = 27e-12

# The ring's varactor gates as seen from VCTRL (16 gates of about 45 fF behind 25 kohm each,
# from the osc bench at typical), for the settling run, where the ring is behavioural.
GATE_R = 25e3 / 16
GATE_C = 16 * 45e-15

RING_IC = (
    "* The ring has no stable operating point and the reference filter settles in tens of\n"
    "* microseconds, so the ring nodes, VREF and VREG are held for the operating point only.\n"
    ".ic v(xpll.vref)=1.2 v(xpll.vreg)=1.2\n"
    ".ic v(xpll.p0r)=1.2 v(xpll.n0r)=0 v(xpll.p1r)=1.2 v(xpll.n1r)=0\n"
    ".ic v(xpll.p2r)=0 v(xpll.n2r)=1.2 v(xpll.p3r)=0 v(xpll.n3r)=1.2\n"
)
# XSPICE parts make ngspice cut trtol to 1, which triples the time points of the loop. The
# bridges' edges are breakpoints, so the analog default of 7 is kept.
OPTIONS = ".options method=trap rshunt=1e12 xtrtol=7\n"


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def code_sources(vdd, preset):
    lines = []
    for index, level in enumerate(bits(preset["band"], 4)):
        lines.append(f"vband{index} band{index} 0 {vdd * level}")
    for index, level in enumerate(bits(preset["pvt"], 2)):
        lines.append(f"vpvt{index} pvt{index} 0 {vdd * level}")
        lines.append(f"vpvt{index}b pvt{index}b 0 {vdd * (1 - level)}")
    return "\n".join(lines)


def pll_head(env, title):
    return ngspice.deck_head(
        env, title,
        ROOT / "analog/ring.spice", ROOT / "analog/divider.spice", ROOT / "analog/pll.spice",
        ROOT / "benches/drivers.spice",
    )


# CODES AND FIT OF OSCILLATOR AND DIVIDER
def staircase(levels, dwell, lead):
    """PWL points holding each level for DWELL, the first one LEAD longer."""
    points = []
    for index, level in enumerate(levels):
        begin = 0.0 if index == 0 else lead + index * dwell + 0.1e-9
        points += [f"{begin:.4g} {level:.4g}", f"{lead + (index + 1) * dwell:.4g} {level:.4g}"]
    return f"pwl({' '.join(points)})"


def steps_deck(env, steps, name):
    """The loop with its pump off, stepping (band, pvt, vctrl) and ratio 15 on the p pins."""
    vdd = env["vdd"]
    sources = []
    for index in range(4):
        sources.append(f"vband{index} band{index} 0 " + staircase([vdd * bits(band, 4)[index] for band, _, _ in steps], STEP_DWELL, STEP_LEAD))
    for index in range(2):
        levels = [vdd * bits(pvt, 2)[index] for _, pvt, _ in steps]
        sources.append(f"vpvt{index} pvt{index} 0 " + staircase(levels, STEP_DWELL, STEP_LEAD))
        sources.append(f"vpvt{index}b pvt{index}b 0 " + staircase([vdd - level for level in levels], STEP_DWELL, STEP_LEAD))
    sources.append("vcontrol vctrl 0 " + staircase([vctrl for _, _, vctrl in steps], STEP_DWELL, STEP_LEAD))
    stop = STEP_LEAD + len(steps) * STEP_DWELL
    newline = "\n"
    return pll_head(env, f"thetaclk loop {name} of oscillator and divider") + f"""
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcpen cp_en 0 0
vforce force 0 0
vrefclk refclk 0 0
{newline.join(sources)}
* ratio 15 on the p pins
vp0 p0 0 {vdd}
vp1 p1 0 {vdd}
vp2 p2 0 {vdd}
vp3 p3 0 {vdd}
vp4 p4 0 0
xpll vdd 0 en refclk p0 p1 p2 p3 p4 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b
+ cp_en force fbclk clk_i clk_q vctrl pll
cload_i clk_i 0 150f
cload_q clk_q 0 150f
xfbload fbclk fbload vdd 0 logic_driver
{RING_IC}{OPTIONS}.tran {STEP} {stop:.4g} 0 {STEP}
.control
set num_threads=1
run
wrdata {name}.dat v(clk_i) v(fbclk)
.endc
.end
"""


def run_steps(env, steps, name):
    """Ring frequency at each step, and the divider's delay from its input edge."""
    simulate(steps_deck(env, steps, name), env["dir"], name, 1500)
    scale, (clock, feedback) = ngspice.read_wrdata(env["dir"] / f"{name}.dat", 2)
    half = env["vdd"] / 2
    clock_edges = crossings(scale, clock, half)
    feedback_edges = crossings(scale, feedback, half)
    frequencies = []
    for index, step in enumerate(steps):
        start = STEP_LEAD + index * STEP_DWELL + STEP_SETTLE
        stop = STEP_LEAD + (index + 1) * STEP_DWELL
        edges = clock_edges[(clock_edges > start) & (clock_edges < stop)]
        if edges.size < 3:
            raise ngspice.SimulationError(f"{name}: ring gave {edges.size} edges at {step}")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
    delays = []
    for edge in feedback_edges[feedback_edges > STEP_LEAD]:
        before = clock_edges[clock_edges < edge]
        if before.size:
            delays.append(edge - before[-1])
    if not delays:
        raise ngspice.SimulationError(f"{name}: divider gave no output edge")
    return np.array(frequencies), float(np.median(delays))


def pick_codes(env):
    """PVT code nearest 700 MHz at band 8 and 0.9 V, then the band nearest the spread centre."""
    pvt_frequencies, _ = run_steps(env, [(8, code, 0.9) for code in range(4)], "pvt_pick")
    pvt = int(np.argmin(np.abs(pvt_frequencies - PVT_TARGET)))
    band_frequencies, _ = run_steps(env, [(band, pvt, 0.9) for band in range(16)], "band_pick")
    band = int(np.argmin(np.abs(band_frequencies - SPREAD_CENTRE)))
    return {"band": band, "pvt": pvt}


def fit(env, codes):
    steps = [(codes["band"], codes["pvt"], level) for level in FIT_VCTRL]
    return run_steps(env, steps, "fit")


def lock_vctrl(frequencies, target):
    """Control voltage where the fitted curve meets TARGET; Kvco is negative."""
    order = np.argsort(frequencies)
    if not frequencies.min() <= target <= frequencies.max():
        raise ngspice.SimulationError(
            f"band reaches {frequencies.min() / 1e6:.1f} to {frequencies.max() / 1e6:.1f} MHz, not {target / 1e6:.1f}")
    return float(np.interp(target, frequencies[order], np.array(FIT_VCTRL)[order]))


# SETTLING RUN
def settle_deck(env, frequencies, divider_delay, vvp, vctrl_start):
    vdd = env["vdd"]
    slope_low = (frequencies[1] - frequencies[0]) / (FIT_VCTRL[1] - FIT_VCTRL[0])
    slope_high = (frequencies[-1] - frequencies[-2]) / (FIT_VCTRL[-1] - FIT_VCTRL[-2])
    control = [0.0] + FIT_VCTRL + [vdd]
    table = ([frequencies[0] - slope_low * FIT_VCTRL[0]] + list(frequencies)
             + [frequencies[-1] + slope_high * (vdd - FIT_VCTRL[-1])])
    stop = (SETTLE_CYCLES + HELD_CYCLES + 1) * PERIOD

    # the behavioural divider's first edge comes 14 oscillator periods after the start
    first_edge = 14 / (RATIO * REFERENCE_HZ) + divider_delay
    reference_delay = first_edge - PHASE_ERROR
    return ngspice.deck_head(env, "thetaclk settling run", ROOT / "benches/drivers.spice") + f"""
vdd vdd 0 {vdd}
ven en 0 {vdd}
vforce force 0 0
vrefsource refsource 0 pulse(0 {vdd} {reference_delay:.4g} 80p 80p {PERIOD / 2 - 80e-12} {PERIOD})
xrefdriver refsource refclk vdd 0 clock_driver

* BEHAVIOURAL OSCILLATOR AND DIVIDER, FITTED AT THIS CORNER
* a digital oscillator, because the analog square model's edges stalled the time step
avco gates vco_d oscillator
.model oscillator d_osc(cntl_array=[{' '.join(f'{v:.4g}' for v in control)}]
+ freq_array=[{' '.join(f'{f:.6g}' for f in table)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
vreset reset_n 0 pwl(0 0 15n 0 15.1n {vdd})
abridge [reset_n] [reset_n_d] adc_logic
adivider [reset_n_d vco_d] [fb_d] divider
.model divider d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={max(divider_delay - 150e-12, 10e-12):.4g}
.model adc_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
abridge_out [fb_d] [fb_a] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
xfbdriver fb_a fbclk vdd 0 clock_driver
rgate vctrl gates {GATE_R:.4g}
cgate gates 0 {GATE_C:.4g}

* DETECTOR, PUMP, FILTER AND BIAS ON TRANSISTORS
xbias vdd 0 en vbg vref vmid ibias_cp ibias_ldo bias
xldoload ibias_ldo ibias_ldo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpfd refclk fbclk up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl ibias_cp en force vmid vdd 0 cp
xlpf vctrl 0 lpf

.ic v(vctrl)={vctrl_start:.4f} v(xlpf.zero)={vctrl_start:.4f} v(gates)={vctrl_start:.4f}
.ic v(xpfd.bu)={vdd} v(xpfd.bd)={vdd}
{OPTIONS}.tran {STEP} {stop} 0 {STEP}
.control
set num_threads=1
run
wrdata settle.dat v(refclk) v(fbclk) v(vctrl)
.endc
.end
"""


# TEN CYCLES ON TRANSISTORS
def transistor_deck(env, preset, vvp, vctrl_start, reference_delay, cycles):
    vdd = env["vdd"]
    if reference_delay is None:
        reference = "vrefsource refsource 0 0"
        stop = 30e-9
    else:
        reference = f"vrefsource refsource 0 pulse(0 {vdd} {reference_delay:.4g} 80p 80p {PERIOD / 2 - 80e-12} {PERIOD})"
        stop = reference_delay + (cycles + 0.5) * PERIOD
    return pll_head(env, "thetaclk loop on transistors") + f"""
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcpen cp_en 0 {vdd}
vforce force 0 0
{code_sources(vdd, preset)}
{reference}
xrefdriver refsource refclk vdd 0 clock_driver

xpll vdd 0 en refclk p0 p1 p2 p3 p4 band3 band2 band1 band0 pvt1 pvt0 pvt1b pvt0b
+ cp_en force fbclk clk_i clk_q vctrl pll
cload_i clk_i 0 150f
cload_q clk_q 0 150f

* MODULATOR
* d_cosim maps vectors MSB first
vreset reset_n 0 pwl(0 0 5n 0 5.1n {vdd})
abridge_in [reset_n fbclk] [reset_n_d fbclk_d] adc_logic
amash [reset_n_d fbclk_d] [pd4 pd3 pd2 pd1 pd0] mash
abridge_out [pd0 pd1 pd2 pd3 pd4] [pa0 pa1 pa2 pa3 pa4] dac_logic
xpdrive0 pa0 p0 vdd 0 logic_driver
xpdrive1 pa1 p1 vdd 0 logic_driver
xpdrive2 pa2 p2 vdd 0 logic_driver
xpdrive3 pa3 p3 vdd 0 logic_driver
xpdrive4 pa4 p4 vdd 0 logic_driver
.model adc_logic adc_bridge(in_low={vdd * 0.5} in_high={vdd * 0.5} rise_delay=10p fall_delay=10p)
.model dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=60p t_fall=60p)
.model mash d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=300p

* the detector starts reset, or a flop left set at the operating point pumps until the first edge
.ic v(vctrl)={vctrl_start:.4f} v(xpll.xlpf.zero)={vctrl_start:.4f} v(xpll.xpfd.bu)={vdd} v(xpll.xpfd.bd)={vdd}
{RING_IC}{OPTIONS}.tran {STEP} {stop:.4g} 0 {STEP}
.control
set num_threads=1
run
wrdata loop.dat v(refclk) v(fbclk) v(vctrl) i(vdd) v(clk_i) v(p0) v(p1) v(p2) v(p3) v(p4)
.endc
.end
"""


def simulate(deck, folder, name, timeout):
    ngspice.run(deck, folder, name, timeout=timeout)


def compile_image(vvp, top, *sources):
    """Each bench builds its own logic image, since benches share no results."""
    command = ["iverilog", "-g2012", "-s", top, "-o", str(vvp)]
    if top == "mash_cosim":
        command += ["-Pmash_cosim.INTEGER=14", "-Pmash_cosim.FRACTION=13421773", "-Pmash_cosim.DITHER=1"]
    result = subprocess.run(command + [str(source) for source in sources], capture_output=True, text=True)
    if result.returncode != 0 or not vvp.exists():
        raise SystemExit(f"{top} build failed: " + result.stderr)


def first_feedback_edge(env, preset, mash, vctrl_start):
    """Time of the divider's first edge, from the same start with the reference held low."""
    simulate(transistor_deck(env, preset, mash, vctrl_start, None, 0), env["dir"], "first_edge", 900)
    scale, waves = ngspice.read_wrdata(env["dir"] / "loop.dat", 10)
    first = crossings(scale, waves[1], env["vdd"] / 2)
    if first.size == 0:
        raise ngspice.SimulationError("first_edge: no divider edge in 30 ns")
    return float(first[0])


def transistor_figures(path, vdd):
    """Count, correction sign and power of the ten cycles on transistors."""
    scale, (ref, fb, vctrl, supply, clock, *pins) = ngspice.read_wrdata(path, 10)
    half = vdd / 2
    reference_edges = crossings(scale, ref, half)
    if reference_edges.size < 3:
        raise ngspice.SimulationError(f"{path}: {reference_edges.size} reference edges")

    # the ring starts from a held phase and takes up to 6 ns at ss, so that is left out
    start = reference_edges[0] - 1e-9
    feedback_edges = crossings(scale, fb, half)
    feedback_edges = feedback_edges[feedback_edges > start]
    clock_edges = crossings(scale, clock, half)
    clock_edges = clock_edges[clock_edges > start - 2e-9]

    # the ring's frequency moves with VCTRL, so cycles are counted in edges, not mean periods
    lengths = edge_counts(clock_edges, feedback_edges)
    ratios = decode_ratios(scale, pins, (feedback_edges[:-1] + feedback_edges[1:]) / 2, vdd)
    errors = phase_errors(reference_edges, feedback_edges)
    wrong, judged = correction_signs(scale, vctrl, reference_edges, errors)
    window = (scale >= reference_edges[0]) & (scale <= reference_edges[-1])
    power = -np.trapezoid(supply[window], scale[window]) / (scale[window][-1] - scale[window][0]) * vdd
    return {
        "cycles": int(lengths.size),
        "count_errors": count_errors(lengths, ratios),
        "wrong": wrong,
        "judged": judged,
        "power_mw": power * 1e3,
    }


def main():
    started = time.process_time()
    env = ngspice.environment()
    folder = env["dir"]
    half = env["vdd"] / 2
    mash = folder / "mash_cosim.vvp"
    compile_image(mash, "mash_cosim", ROOT / "rtl/mash_cosim.sv", ROOT / "rtl/mash.sv")
    divider = folder / "divider_behav.vvp"
    compile_image(divider, "divider_behav", ROOT / "benches/behavioural/divider_behav.sv", ROOT / "rtl/mash.sv")

    # codes as band search will leave them, then the fit of that band
    preset = pick_codes(env)
    frequencies, divider_delay = fit(env, preset)
    vctrl_lock = lock_vctrl(frequencies, RATIO * REFERENCE_HZ)
    kvco = np.polyfit(FIT_VCTRL, frequencies, 1)[0]

    # settling run
    simulate(settle_deck(env, frequencies, divider_delay, divider, vctrl_lock), folder, "settle", 1500)
    scale, (ref, fb, vctrl) = ngspice.read_wrdata(folder / "settle.dat", 3)
    settled = lock_figures(scale, vctrl, crossings(scale, ref, half), crossings(scale, fb, half))

    # ten cycles on transistors, started in lock at the divider's first edge
    first = first_feedback_edge(env, preset, mash, vctrl_lock)
    simulate(transistor_deck(env, preset, mash, vctrl_lock, first - 100e-12, TRANSISTOR_CYCLES),
             folder, "loop", 1500)
    transistor = transistor_figures(folder / "loop.dat", env["vdd"])
    power_mw = transistor["power_mw"]

    cpu = time.process_time() + os.times().children_user + os.times().children_system - started
    miscounts, wrong, judged = transistor["count_errors"], transistor["wrong"], transistor["judged"]
    transistor_ok = miscounts == 0 and wrong == 0 and judged >= 3 and transistor["cycles"] >= TRANSISTOR_CYCLES - 1
    print(f"locked = {int(settled['locked'] == 1 and transistor_ok)}")
    print(f"settle_locked = {settled['locked']}")
    print(f"static_phase_error_ps = {settled['static_phase_error_ps']:.1f}")
    print(f"phase_error_max_ps = {settled['phase_error_max_ps']:.1f}")
    if np.isfinite(settled["settling_ns"]):
        print(f"settling_ns = {settled['settling_ns']:.1f}")
    print(f"vctrl_min_v = {settled['vctrl_min_v']:.4f}")
    print(f"vctrl_max_v = {settled['vctrl_max_v']:.4f}")
    print(f"vctrl_drift_mv = {settled['vctrl_drift_mv']:.2f}")
    print(f"band = {preset['band']}")
    print(f"pvt_code = {preset['pvt']}")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"divider_delay_ps = {divider_delay * 1e12:.0f}")
    print(f"transistor_cycles = {transistor['cycles']}")
    print(f"transistor_count_errors = {miscounts}")
    print(f"transistor_wrong_corrections = {wrong}")
    print(f"transistor_corrections_judged = {judged}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"loop_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    main()
