"""Charge of the detector and pump against phase error, and the figures of that curve.

Phase error is the feedback edge's delay after the reference edge in seconds, so a positive
error gives an up pulse. Charge is what the pump delivers into VCTRL in one reference cycle,
in coulombs. Up sinks current from VCTRL, so the curve falls as the phase error grows.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from thetaclk import ngspice
from thetaclk.edges import crossings
from thetaclk.spur import window_charges

WINDOW = (-3e-9, 15e-9)  # around each reference edge, ends before the next cycle's pulse


@dataclass(frozen=True)
class ChargeFigures:
    offset: float          # s, phase error of zero charge, where the loop settles
    charge_at_zero: float  # C, at zero phase error
    gain_up: float         # C/s, line on the fb-late side between INNER and OUTER
    gain_dn: float         # C/s, line on the fb-early side
    gain_zero: float       # C/s, line through the points within INNER of the offset
    gain: float            # C/s, line through the whole curve
    dead_zone: float       # s, gap between the two side lines' zero crossings, negative for overlap

    @property
    def mismatch(self):
        """Relative difference of the dn and up gains."""
        return (self.gain_dn - self.gain_up) / (0.5 * (self.gain_dn + self.gain_up))


def phase_grid(span=1.5e-9, fine=0.1e-9, fine_step=20e-12,
               coarse=(0.15e-9, 0.2e-9, 0.3e-9, 0.5e-9, 0.7e-9, 1.0e-9, 1.3e-9)):
    """Phase errors from -SPAN to SPAN, every FINE_STEP within FINE of zero and at COARSE beyond.

    The errors alternate in sign and grow, so every pulse follows one of the opposite sign
    and about the same size, as under the modulator.
    """
    if not 0 < fine_step <= fine < span:
        raise ValueError("need 0 < fine_step <= fine < span")
    magnitudes = np.arange(1, int(round(fine / fine_step)) + 1) * fine_step
    magnitudes = np.concatenate((magnitudes, [value for value in coarse if fine < value < span], [span]))
    phases = [0.0]
    for magnitude in magnitudes:
        phases += [float(magnitude), -float(magnitude)]
    return np.array(phases)


def cycle_charges(time, current, reference_edges, window=WINDOW):
    """Charge of CURRENT in the window around every reference edge."""
    edges = np.asarray(reference_edges, dtype=float)
    if edges.ndim != 1 or edges.size == 0:
        raise ValueError("no reference edges")
    if np.any(np.diff(edges) < window[1] - window[0]):
        raise ValueError("charge windows of adjacent cycles overlap")
    return window_charges(time, current, edges + window[0], window[1] - window[0])


def _curve(offsets, charges):
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape:
        raise ValueError("offsets and charges must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise ValueError("offsets or charges hold a non-finite value")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("an offset appears twice")
    return offsets, charges


def zero_crossing(offsets, charges):
    """Phase error at which the charge crosses zero, falling.

    Inside a dead zone the charge can cross zero several times, so the result is the middle
    of the first and last crossing.
    """
    offsets, charges = _curve(offsets, charges)
    if not (charges[0] > 0 > charges[-1]):
        raise ValueError("the charge does not fall through zero across the curve")
    # charges within a millionth of the largest count as zero, so rounding noise on a flat
    # stretch does not read as crossings
    sign = np.sign(np.where(np.abs(charges) < 1e-6 * np.abs(charges).max(), 0.0, charges))
    crossings = []
    for index in range(offsets.size - 1):
        before, after = charges[index], charges[index + 1]
        if sign[index] > 0 and sign[index + 1] <= 0 or sign[index] >= 0 and sign[index + 1] < 0:
            share = 0.0 if sign[index] == 0 else 1.0 if sign[index + 1] == 0 else before / (before - after)
            crossings.append(offsets[index] + share * (offsets[index + 1] - offsets[index]))
    return 0.5 * (crossings[0] + crossings[-1])


def _line(offsets, charges, keep, name):
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two points for the {name} line")
    slope, intercept = np.polyfit(offsets[keep], charges[keep], 1)
    if not slope < 0:
        raise ValueError(f"the {name} line does not fall")
    return slope, intercept


def curve_figures(offsets, charges, inner=0.1e-9, outer=0.5e-9):
    """Offset, gains and dead zone of a charge curve (see ChargeFigures)."""
    offsets, charges = _curve(offsets, charges)
    if not 0 < inner < outer:
        raise ValueError("need 0 < inner < outer")
    offset = zero_crossing(offsets, charges)
    distance = offsets - offset
    up = _line(offsets, charges, (distance >= inner) & (distance <= outer), "up side")
    dn = _line(offsets, charges, (distance <= -inner) & (distance >= -outer), "dn side")
    zero = _line(offsets, charges, np.abs(distance) <= inner, "zero")
    whole = _line(offsets, charges, np.ones_like(offsets, dtype=bool), "whole curve")
    if not offsets[0] <= 0 <= offsets[-1]:
        raise ValueError("the curve does not hold zero phase error")
    return ChargeFigures(
        offset=float(offset),
        charge_at_zero=float(np.interp(0.0, offsets, charges)),
        gain_up=float(up[0]),
        gain_dn=float(dn[0]),
        gain_zero=float(zero[0]),
        gain=float(whole[0]),
        dead_zone=float(-up[1] / up[0] + dn[1] / dn[0]),
    )


def charge_at(offsets, charges, phases):
    """Charge of the curve at PHASES by linear interpolation, which must stay inside the curve."""
    offsets, charges = _curve(offsets, charges)
    phases = np.asarray(phases, dtype=float)
    if not np.all(np.isfinite(phases)):
        raise ValueError("phases must be finite")
    if phases.min() < offsets[0] or phases.max() > offsets[-1]:
        raise ValueError(f"phases from {phases.min():g} to {phases.max():g} s leave the curve")
    return np.interp(phases, offsets, charges)


def balanced_offset(offsets, charges, errors):
    """Static phase offset S at which the charges at S + ERRORS sum to zero.

    In lock the loop moves the feedback edges until the charge over the modulator's pattern
    nets out, so S is the fractional loop's static phase error under the sequence ERRORS.
    """
    offsets, charges = _curve(offsets, charges)
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("errors must be a finite sequence")
    low, high = offsets[0] - errors.min(), offsets[-1] - errors.max()
    if not low < high:
        raise ValueError("the errors span more than the curve")

    def net(shift):
        return float(np.mean(np.interp(shift + errors, offsets, charges)))

    if not net(low) > 0 > net(high):
        raise ValueError("the net charge does not change sign over the curve")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if net(middle) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# BENCH
DECK = Path(__file__).resolve().parent.parent / "benches/pfdcp_charge.sp"
REFERENCE_PERIOD = 20e-9
LEAD = 5e-9          # first reference edge
EDGE = 100e-12       # source edges ahead of the driver inverters


def clock_pwl(edges, vdd, period=REFERENCE_PERIOD):
    """PWL text of a clock source with a rising edge at each of EDGES and 50 % duty."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + EDGE:.6e} {vdd:g}",
                   f"{edge + period / 2:.6e} {vdd:g}", f"{edge + period / 2 + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def stimulus(level, phases, vdd, period=REFERENCE_PERIOD):
    """Sources of the charge deck: every phase error at one held LEVEL, one a cycle.

    An aligned cycle that is not measured comes first. Returns the include text and the
    source's reference edges of the measured cycles.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size == 0 or not np.all(np.isfinite(phases)):
        raise ValueError("need one finite phase error or more")
    if np.max(np.abs(phases)) >= -WINDOW[0] or np.max(np.abs(phases)) > period / 4:
        raise ValueError("a phase error leaves the charge window")
    shifts = np.concatenate(([0.0], phases))
    edges = LEAD + np.arange(shifts.size) * period
    text = "\n".join([
        f"vref refsource 0 {clock_pwl(edges, vdd, period)}",
        f"vfb fbsource 0 {clock_pwl(edges + shifts, vdd, period)}",
        f"vhold hold 0 {float(level):g}",
    ]) + "\n"
    return text, edges[1:]


def simulate_curves(env, levels=(0.9,), phases=None, name="pfdcp_charge"):
    """Run the charge deck at the corner of ENV and return {level: (offsets, charges)}.

    Each level runs alone from its own operating point, because the pump's replica node
    takes far longer than a cycle to follow a step of the held level. The runs work in
    folders NAME_<level in mV> of the bench's folder. The offsets are read at the detector's
    pins, so the drivers' own skew is in the phase error and not in the curve.
    """
    phases = phase_grid() if phases is None else np.asarray(phases, dtype=float)
    curves = {}
    for level in levels:
        level = float(level)
        run = f"{name}_{int(round(level * 1000))}mv"
        folder = Path(env["dir"]) / run
        folder.mkdir(parents=True, exist_ok=True)
        text, edges = stimulus(level, phases, env["vdd"])
        (folder / "stimulus.inc").write_text(text)
        data = folder / "charge.txt"
        data.unlink(missing_ok=True)
        stop = edges[-1] + REFERENCE_PERIOD - 1e-9
        ngspice.run(ngspice.deck_from_file(DECK, env, stop=float(stop)), folder, run)
        time, (current, reference, feedback, _, _) = ngspice.read_wrdata(data, 5)
        if time[-1] < stop * (1 - 1e-6):
            raise ngspice.SimulationError(f"{run} stopped at {time[-1]:g} s")

        half = env["vdd"] / 2
        reference_edges = pin_edges(crossings(time, reference, half), edges)
        feedback_edges = pin_edges(crossings(time, feedback, half), edges, spread=REFERENCE_PERIOD / 4)
        curves[level] = (feedback_edges - reference_edges, cycle_charges(time, current, reference_edges))
    return curves


def pin_edges(found, sources, spread=2e-9):
    """The one pin edge near each source edge; a missing or extra edge fails."""
    edges = []
    for source in sources:
        near = found[(found > source - spread) & (found < source + spread)]
        if near.size != 1:
            raise ValueError(f"{near.size} pin edges near the source edge at {source:g} s")
        edges.append(near[0])
    return np.array(edges)
