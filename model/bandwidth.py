from dataclasses import dataclass

import numpy as np

from model.fit import pick_band
from thetaclk.loopgain import LoopDesign, bandwidth_peaking

TARGETS = np.arange(640e6, 760e6 + 1, 5e6)
LOCK_POINTS = np.round(np.arange(0.54, 1.2601, 0.06), 3)


@dataclass(frozen=True)
class GridPoint:
    target: float
    band: int
    vctrl: float
    kvco: float
    pump_current: float
    bandwidth: float
    peaking: float

    def describe(self):
        return (f"target {self.target / 1e6:.0f} MHz, band {self.band}, {self.vctrl:.2f} V, "
                f"Kvco {self.kvco / 1e6:.1f} MHz/V, Icp {self.pump_current * 1e6:.0f} uA: "
                f"{self.bandwidth / 1e6:.3f} MHz, {self.peaking:.2f} dB")


def design_at(parameters, pvt, band, vctrl):
    """Linear loop at a lock point, with the local Kvco and the pump currents there."""
    up, down = parameters.pump_currents(vctrl)
    frequency = parameters.ring_frequency_at(pvt, band, vctrl)
    return LoopDesign(
        kvco=parameters.local_kvco(pvt, band, vctrl),
        pump_current=0.5 * (up + down),
        resistance=parameters.filter_resistance,
        c1=parameters.filter_c1,
        c2=parameters.filter_c2,
        ratio=frequency / parameters.reference_hz,
        reference_hz=parameters.reference_hz,
        gate_resistance=parameters.gate_resistance / parameters.gate_count,
        gate_capacitance=parameters.gate_network_capacitance,
        delay=0.5 / parameters.reference_hz + parameters.divider_delay,
    )


def sweep(parameters, targets=TARGETS, lock_points=LOCK_POINTS):
    """Bandwidth and peaking at every lock point of the band band search picks for each target."""
    pvt = parameters.picked_pvt
    at_vmid = [parameters.ring_frequency_at(pvt, band, parameters.vmid) for band in range(16)]
    points = []
    for target in targets:
        band = pick_band(at_vmid, target, parameters.reference_hz)
        for vctrl in lock_points:
            design = design_at(parameters, pvt, band, float(vctrl))
            bandwidth, peaking = bandwidth_peaking(design)
            points.append(GridPoint(float(target), band, float(vctrl), design.kvco, design.pump_current,
                                    bandwidth, peaking))
    return points


def extremes(points):
    """Lowest bandwidth, highest bandwidth and worst peaking of a sweep."""
    if not points:
        raise ValueError("no grid points")
    for point in points:
        if not (np.isfinite(point.bandwidth) and np.isfinite(point.peaking)):
            raise ValueError(f"a grid point has no figure: {point}")
    lowest = min(points, key=lambda point: point.bandwidth)
    highest = max(points, key=lambda point: point.bandwidth)
    worst = max(points, key=lambda point: point.peaking)
    return lowest, highest, worst
