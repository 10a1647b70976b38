"""Bandwidth and peaking of the reference-to-output phase transfer of the linear loop."""

import math
from dataclasses import dataclass

import numba
import numpy as np

SQRT_HALF = 1 / math.sqrt(2)


@dataclass(frozen=True)
class LoopDesign:
    kvco: float                    # Hz/V, negative: raising VCTRL slows the ring
    pump_current: float            # A, mean of up and down
    resistance: float              # ohm
    c1: float                      # F
    c2: float                      # F
    ratio: float                   # output over reference frequency
    reference_hz: float
    gate_resistance: float = 0.0   # ohm, all feeds in parallel; zero leaves the gate network out
    gate_capacitance: float = 0.0  # F, all gates together
    delay: float = None            # s, loop delay; None is the detector's half reference period

    def check(self):
        if not (math.isfinite(self.kvco) and self.kvco < 0):
            raise ValueError(f"Kvco {self.kvco!r} must be negative: up sinks from VCTRL to speed the ring")
        for name in ["pump_current", "resistance", "c1", "c2", "ratio", "reference_hz"]:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive, not {value!r}")
        if (self.gate_resistance > 0) != (self.gate_capacitance > 0):
            raise ValueError("the gate network needs both its resistance and its capacitance")
        if self.delay is not None and not (math.isfinite(self.delay) and self.delay >= 0):
            raise ValueError(f"delay {self.delay!r} must be a time of at least zero")

    @property
    def loop_delay(self):
        return 0.5 / self.reference_hz if self.delay is None else self.delay


def gate_impedance(design, frequency):
    """Transimpedance from pump current to the varactor gates (V/A)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    admittance = s * design.c2 + 1 / (design.resistance + 1 / (s * design.c1))
    if design.gate_resistance > 0:
        gates = 1 / (design.gate_resistance + 1 / (s * design.gate_capacitance))
        admittance = admittance + gates
        return 1 / admittance / (1 + s * design.gate_resistance * design.gate_capacitance)
    return 1 / admittance


def open_loop(design, frequency):
    """Loop gain, detector through divider; Icp/(2 pi) A/rad times Z times 2 pi |Kvco|/(s N)."""
    design.check()
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    gain = design.pump_current * abs(design.kvco) * gate_impedance(design, frequency) / (design.ratio * s)
    return gain * np.exp(-s * design.loop_delay)


def closed_loop(design, frequency):
    """Reference-to-output phase transfer over the ratio (unity at DC)."""
    gain = open_loop(design, frequency)
    return gain / (1 + gain)


def bandwidth_peaking(design, points=4000):
    """-3 dB frequency (Hz) and peaking (dB) of the closed loop.

    The bandwidth is where the response last falls through -3 dB below half the reference,
    interpolated in log frequency. A loop that has not fallen by then fails.
    """
    design.check()
    frequency = np.logspace(math.log10(design.reference_hz) - 5, math.log10(design.reference_hz / 2), points)
    magnitude = np.abs(closed_loop(design, frequency))
    if abs(magnitude[0] - 1) > 1e-3:
        raise ValueError(f"the closed loop is {magnitude[0]:.4f} at {frequency[0]:.3g} Hz, not unity")
    above = np.nonzero(magnitude >= SQRT_HALF)[0]
    last = above[-1]
    if last == frequency.size - 1:
        raise ValueError("the closed loop has not fallen by 3 dB at half the reference")
    low, high = np.log10(frequency[last]), np.log10(frequency[last + 1])
    share = (magnitude[last] - SQRT_HALF) / (magnitude[last] - magnitude[last + 1])
    bandwidth = 10 ** (low + share * (high - low))
    peaking = 20 * math.log10(max(float(magnitude.max()), 1.0))
    return float(bandwidth), peaking


def step_response(design, times, steps_per_delay=64):
    """Feedback phase after a unit reference phase step at time zero, in units of the step.

    The loop is integrated in time (RK4) with the detector's delay taken from the history,
    so the delay is exact rather than a rational approximation.
    """
    design.check()
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)) or times.min() < 0:
        raise ValueError("times must be a finite list of times at or after the step")
    delay = design.loop_delay
    fastest = design.gate_resistance * design.gate_capacitance if design.gate_resistance > 0 else math.inf
    fastest = min(fastest, design.resistance * design.c2 * design.c1 / (design.c1 + design.c2))
    dt = min(fastest / 20, 0.5 / design.reference_hz / 100)
    if delay > 0:
        lag = max(1, int(math.ceil(delay / dt)))
        dt = delay / lag
    else:
        lag = 0
    count = int(math.ceil(times.max() / dt)) + 2
    a, b = _network(design)
    phase = _integrate(a, b, design.pump_current, design.kvco / design.ratio, dt, lag, count)
    return np.interp(times, np.arange(count + 1) * dt, phase)


def _network(design):
    """State matrix of VCTRL on C2, the C1 node and the gates, and the pump input column."""
    g_r = 1 / design.resistance
    if design.gate_resistance > 0:
        g_g = 1 / design.gate_resistance
        c = np.array([design.c2, design.c1, design.gate_capacitance])
    else:
        g_g = 0.0
        c = np.array([design.c2, design.c1, 1.0])
    g = np.array([[g_r + g_g, -g_r, -g_g], [-g_r, g_r, 0.0], [-g_g, 0.0, g_g]])
    a = -g / c[:, None]
    if design.gate_resistance == 0:
        # gates follow VCTRL directly
        a[2] = a[0]
    return a, np.array([1 / design.c2, 0.0, 1 / design.c2 if design.gate_resistance == 0 else 0.0])


@numba.njit(cache=False)
def _integrate(a, b, current, gain, dt, lag, count):
    # states: VCTRL, C1 node, gates, and the feedback phase in reference cycles
    x = np.zeros(4)
    phase = np.zeros(count + 1)
    k = np.zeros((4, 4))
    y = np.zeros(4)
    shifts = np.array([0.0, 0.5, 0.5, 1.0])
    for n in range(count):
        for stage in range(4):
            for i in range(4):
                y[i] = x[i] + (shifts[stage] * dt * k[stage - 1, i] if stage > 0 else 0.0)
            # phase error seen by the pump LAG steps ago, a unit step from time zero
            if lag == 0:
                error = 1.0 - y[3]
            elif n - lag < 0:
                error = 0.0
            else:
                m = n - lag
                error = 1.0 - (phase[m] + shifts[stage] * (phase[m + 1] - phase[m]))
            drive = -current * error
            for i in range(3):
                total = b[i] * drive
                for j in range(3):
                    total += a[i, j] * y[j]
                k[stage, i] = total
            k[stage, 3] = gain * y[2]
        for i in range(4):
            x[i] += dt / 6.0 * (k[0, i] + 2 * k[1, i] + 2 * k[2, i] + k[3, i])
        phase[n + 1] = x[3]
    return phase
