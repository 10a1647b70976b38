import math

import numpy as np

from model import spread
from model.loop import Loop
from model.mash import Mash, fraction_code

INTEGER = 14
FRACTION = 0.8
DEPTH_PPM = 5000
STEPS = 800
SETTLE = 20e-6


class Driven:
    """The loop with the MASH and the spread profile clocked on its feedback edges, as the logic does."""

    def __init__(self, parameters, band, integer=INTEGER, fraction=FRACTION, vctrl=None):
        self.parameters = parameters
        self.integer = integer
        self.fraction = fraction_code(fraction)
        self.modulator = Mash()
        self.profile = spread.Spread()
        self.spreading = False
        self.step = spread.step_code(DEPTH_PPM, integer + fraction, STEPS)
        self.loop = Loop(parameters, vctrl=parameters.vmid if vctrl is None else vctrl)
        self.loop.set_controls(0.0, enable=1, band=band, pvt=parameters.picked_pvt, cp_en=1, force=0)
        self.loop.set_ratio(0.0, self.modulator.clock(integer, self.fraction))
        self.edges = []
        self.ratios = []

    def run(self, until):
        while self.loop.time < until:
            edge = self.loop.next_feedback_edge()
            if not math.isfinite(edge):
                raise RuntimeError("the ring stopped")
            crossed = self.loop.advance(edge)
            if crossed != [edge]:
                raise RuntimeError(f"the model crossed {crossed} where it predicted {edge}")
            integer, fraction = self.profile.clock(self.integer, self.fraction, self.step, STEPS,
                                                   run=self.spreading)
            self.ratios.append(self.loop.controls["ratio"])
            ratio = self.modulator.clock(integer, fraction)
            self.loop.set_ratio(edge, ratio)
            self.edges.append(edge)

    def phase_errors(self, start):
        period = 1.0 / self.parameters.reference_hz
        edges = np.asarray(self.edges)
        edges = edges[edges >= start]
        return edges - np.round(edges / period) * period


def lock_check(parameters, band, settle=SETTLE):
    """VCTRL and the largest phase error over the last 4 us of a run from VMID at 14.8, no logic."""
    driven = Driven(parameters, band)
    driven.run(settle)
    return driven.loop.vctrl, float(np.abs(driven.phase_errors(settle - 4e-6)).max())


def spread_run(parameters, band, periods=2):
    """Feedback edges and the ratio of each interval over PERIODS triangles after lock, spread on."""
    driven = Driven(parameters, band)
    driven.run(SETTLE)
    driven.spreading = True
    start = driven.loop.time
    # the first triangle's start-up is left out, so the window begins one period in
    begin = start + 1 / 31.25e3
    driven.run(begin + periods / 31.25e3)
    edges = np.asarray(driven.edges)
    ratios = np.asarray(driven.ratios)
    keep = np.nonzero(edges >= begin)[0]
    # ratios[i] is the count of ring cycles from edge i - 1 to edge i
    return edges[keep], ratios[keep[1:]]
