import json
import math
from dataclasses import MISSING, dataclass, field, fields
from pathlib import Path

import numba
import numpy as np

PVT_CODES = 4
BANDS = 16
RATIO_MIN = 8
RATIO_MAX = 31
SUBSTEP = 0.25e-9          # phase quadrature step, well under the gate network's 1 ns
EDGE_CAPACITY = 4096
PREDICTION_SPAN = 1e-3     # next_feedback_edge gives up after this much time without an edge


# PARAMETERS
@dataclass
class LoopParameters:
    """Fitted loop of one corner. Every field is in SI units (Hz, V, A, s, ohm, F, C)."""

    source: str
    corner: str
    reference_hz: float
    vdd: float
    vmid: float

    # ring frequency on a control-voltage grid, [pvt][band][point]
    ring_vctrl: list
    ring_frequency: list
    ring_measured: list     # [pvt][band]: 2 curve measured, 1 measured at 0.9 V only, 0 estimated
    ring_estimate: str      # how codes that were not measured are filled in

    # pump currents on a control-voltage grid, up sinks from VCTRL and down sources into it
    pump_vctrl: list
    pump_up_current: list
    pump_down_current: list

    # detector and pump charge against phase error (feedback minus reference), measured at
    # detector_vctrl; empty when only the pulse currents are known
    detector_reset_delay: float
    detector_vctrl: float
    detector_phase: list
    detector_charge: list

    filter_resistance: float
    filter_c1: float
    filter_c2: float
    gate_count: int
    gate_resistance: float
    gate_capacitance: float
    force_resistance: float
    divider_delay: float

    picked_pvt: int = 2
    notes: dict = field(default_factory=dict)

    # FILES
    def save(self, path):
        lines = [f" {json.dumps(item.name)}: {_json_value(_plain(getattr(self, item.name)))}" for item in fields(self)]
        Path(path).write_text("{\n" + ",\n".join(lines) + "\n}\n")

    @classmethod
    def load(cls, path):
        try:
            record = json.loads(Path(path).read_text())
        except json.JSONDecodeError as exc:
            raise ValueError(f"{path}: not a JSON parameter file ({exc})") from exc
        if not isinstance(record, dict):
            raise ValueError(f"{path}: not a JSON object")
        return cls.from_dict(record, str(path))

    @classmethod
    def from_dict(cls, record, origin="parameters"):
        names = {item.name for item in fields(cls)}
        required = {item.name for item in fields(cls)
                    if item.default is MISSING and item.default_factory is MISSING}
        missing = sorted(required - set(record))
        unknown = sorted(set(record) - names)
        if missing or unknown:
            raise ValueError(f"{origin}: missing {missing}, unknown {unknown}")
        parameters = cls(**record)
        parameters.check(origin)
        return parameters

    def check(self, origin="parameters"):
        def fail(message):
            raise ValueError(f"{origin}: {message}")

        for name in ["reference_hz", "vdd", "vmid", "filter_resistance", "filter_c1", "filter_c2",
                     "gate_resistance", "gate_capacitance", "force_resistance"]:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                fail(f"{name} must be a positive number, not {value!r}")
        for name in ["detector_reset_delay", "divider_delay"]:
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                fail(f"{name} must be a number of seconds, not {value!r}")
        if not isinstance(self.gate_count, int) or self.gate_count < 1:
            fail(f"gate_count must be a positive integer, not {self.gate_count!r}")
        if self.picked_pvt not in range(PVT_CODES):
            fail(f"picked_pvt {self.picked_pvt!r} is not a PVT code")

        grid = _array(self.ring_vctrl, "ring_vctrl", fail)
        table = _array(self.ring_frequency, "ring_frequency", fail)
        if grid.ndim != 1 or grid.size < 2 or np.any(np.diff(grid) <= 0):
            fail("ring_vctrl must be a rising list of at least two voltages")
        if table.shape != (PVT_CODES, BANDS, grid.size):
            fail(f"ring_frequency is {table.shape}, not {(PVT_CODES, BANDS, grid.size)}")
        if np.any(table <= 0):
            fail("ring_frequency holds a frequency that is not positive")
        if np.shape(self.ring_measured) != (PVT_CODES, BANDS):
            fail("ring_measured must be 4 lists of 16 flags")

        pump = _array(self.pump_vctrl, "pump_vctrl", fail)
        if pump.ndim != 1 or pump.size < 2 or np.any(np.diff(pump) <= 0):
            fail("pump_vctrl must be a rising list of at least two voltages")
        for name in ["pump_up_current", "pump_down_current"]:
            current = _array(getattr(self, name), name, fail)
            if current.shape != pump.shape or np.any(current < 0):
                fail(f"{name} must give one current of at least zero for each pump_vctrl point")

        phase = _array(self.detector_phase, "detector_phase", fail)
        charge = _array(self.detector_charge, "detector_charge", fail)
        if phase.shape != charge.shape or phase.ndim != 1:
            fail("detector_phase and detector_charge must be lists of one length")
        if phase.size == 1 or (phase.size and np.any(np.diff(phase) <= 0)):
            fail("detector_phase must be empty or rise through at least two points")

    # DERIVED FIGURES
    @property
    def gate_network_capacitance(self):
        return self.gate_count * self.gate_capacitance

    def ring_frequency_at(self, pvt, band, vctrl):
        table = np.asarray(self.ring_frequency, dtype=float)
        return _interp_extrapolated(np.asarray(self.ring_vctrl, dtype=float), table[pvt][band], vctrl)

    def local_kvco(self, pvt, band, vctrl, span=0.05):
        """Slope of the fitted ring curve around VCTRL (Hz/V, negative)."""
        high = self.ring_frequency_at(pvt, band, vctrl + span)
        low = self.ring_frequency_at(pvt, band, vctrl - span)
        return (high - low) / (2 * span)

    def pump_currents(self, vctrl):
        grid = np.asarray(self.pump_vctrl, dtype=float)
        up = np.interp(vctrl, grid, np.asarray(self.pump_up_current, dtype=float))
        down = np.interp(vctrl, grid, np.asarray(self.pump_down_current, dtype=float))
        return up, down

    def detector_excess(self):
        """Phase grid and the measured charge less what ideal pulses of the pump currents give.

        The model drives pulses of the fitted pump currents and adds this difference as a charge
        at the end of each reset, so the detector's dead zone, gain and offset come out as measured.
        """
        phase = np.asarray(self.detector_phase, dtype=float)
        if phase.size == 0:
            return np.zeros(0), np.zeros(0)
        up, down = self.pump_currents(self.detector_vctrl)
        delay = self.detector_reset_delay
        up_time = np.maximum(phase, 0.0) + delay
        down_time = np.maximum(-phase, 0.0) + delay
        ideal = down * down_time - up * up_time
        return phase, np.asarray(self.detector_charge, dtype=float) - ideal

    # PLAN FIGURES
    @classmethod
    def plan(cls):
        """The architecture's starting values, for use until a fitted set exists."""
        grid = np.round(np.arange(0.0, 1.8001, 0.05), 4)
        table = np.empty((PVT_CODES, BANDS, grid.size))
        for pvt in range(PVT_CODES):
            for band in range(BANDS):
                centre = (720e6 - 16e6 * (band - 8)) * 1.13 ** (pvt - 2)
                kvco = -40e6 * (centre / 740e6) ** 2
                table[pvt, band] = centre + kvco * (grid - 0.9)
        pump = np.round(np.arange(0.0, 1.8001, 0.05), 4)
        up = 240e-6 * np.clip(pump / 0.25, 0.0, 1.0)
        down = 240e-6 * np.clip((1.8 - pump) / 0.25, 0.0, 1.0)
        return cls(
            source="plan figures, not a fit: Kvco -40 MHz/V at 740 MHz scaling as f squared, PVT step 13%, "
                   "band step 16 MHz, 720 MHz at PVT code 2 and band 8, Icp 240 uA flat from 0.25 to 1.55 V, "
                   "R 12 kohm, C1 50 pF, C2 2.5 pF, 16 gates of 45 fF behind 25 kohm",
            corner="tt",
            reference_hz=50e6,
            vdd=1.8,
            vmid=0.9,
            ring_vctrl=grid.tolist(),
            ring_frequency=table.tolist(),
            ring_measured=[[0] * BANDS for _ in range(PVT_CODES)],
            ring_estimate="every code from the plan's figures",
            pump_vctrl=pump.tolist(),
            pump_up_current=up.tolist(),
            pump_down_current=down.tolist(),
            detector_reset_delay=150e-12,
            detector_vctrl=0.9,
            detector_phase=[],
            detector_charge=[],
            filter_resistance=12e3,
            filter_c1=50e-12,
            filter_c2=2.5e-12,
            gate_count=16,
            gate_resistance=25e3,
            gate_capacitance=45e-15,
            force_resistance=2e3,
            divider_delay=0.5e-9,
            picked_pvt=2,
        )


def _plain(value):
    if isinstance(value, np.ndarray):
        return value.tolist()
    if isinstance(value, np.generic):
        return value.item()
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [_plain(item) for item in value]
    return value


def _json_value(value, depth=1):
    # one line for each innermost list, so a ring curve reads as a row
    if isinstance(value, float):
        return json.dumps(float(f"{value:.9g}"))
    if isinstance(value, list) and value and isinstance(value[0], list):
        indent = " " * (depth + 1)
        inner = f",\n{indent}".join(_json_value(item, depth + 1) for item in value)
        return f"[\n{indent}{inner}\n{' ' * depth}]"
    if isinstance(value, list):
        return "[" + ", ".join(_json_value(item, depth) for item in value) + "]"
    return json.dumps(value)


def _array(value, name, fail):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        fail(f"{name} is not a numeric array")
    if not np.all(np.isfinite(array)):
        fail(f"{name} holds a value that is not finite")
    return array


def _interp_extrapolated(grid, values, x):
    x = np.asarray(x, dtype=float)
    inside = np.interp(x, grid, values)
    low = values[0] + (x - grid[0]) * (values[1] - values[0]) / (grid[1] - grid[0])
    high = values[-1] + (x - grid[-1]) * (values[-1] - values[-2]) / (grid[-1] - grid[-2])
    result = np.where(x < grid[0], low, np.where(x > grid[-1], high, inside))
    return result if result.ndim else float(result)


# FILTER NETWORK
def network_modes(parameters, forced):
    """Modal form of the filter and gate network, x' = A x + B u with u = (pump current, VMID).

    States are VCTRL on C2, the C1 node and the lumped varactor gates. A is similar to a
    symmetric matrix, so its modes are real and come from eigh.
    """
    conductance_r = 1.0 / parameters.filter_resistance
    conductance_gate = parameters.gate_count / parameters.gate_resistance
    conductance_force = 1.0 / parameters.force_resistance if forced else 0.0
    capacitance = np.array([parameters.filter_c2, parameters.filter_c1, parameters.gate_network_capacitance])
    g = np.array([
        [conductance_r + conductance_gate + conductance_force, -conductance_r, -conductance_gate],
        [-conductance_r, conductance_r, 0.0],
        [-conductance_gate, 0.0, conductance_gate],
    ])
    scale = 1.0 / np.sqrt(capacitance)
    eigenvalues, q = np.linalg.eigh(scale[:, None] * g * scale[None, :])
    modes = -eigenvalues
    vectors = scale[:, None] * q
    inverse = q.T * np.sqrt(capacitance)[None, :]
    inputs = np.array([[1.0, conductance_force], [0.0, 0.0], [0.0, 0.0]]) / capacitance[:, None]
    return modes, vectors, inverse, inputs


# EDGE LOOP
# float state
T, V2, V1, VG, PHASE, NEXT_BOUNDARY, PENDING_FB, RESET_AT, UP_SET, DOWN_SET, REF_OFFSET, REF_INDEX, \
    STALL_FROM, LAST_BOUNDARY = range(14)
STATE_SIZE = 14
# integer state
ENABLE, BAND, PVT, CP_EN, FORCE, RATIO, UP, DOWN = range(8)
CONTROL_SIZE = 8
# constants
PERIOD, RESET_DELAY, DIVIDER_DELAY, VMID, C2 = range(5)

_GAUSS_NODES = np.array([-math.sqrt(0.6), 0.0, math.sqrt(0.6)])
_GAUSS_WEIGHTS = np.array([5.0 / 9.0, 8.0 / 9.0, 5.0 / 9.0])


@numba.njit(cache=False)
def _interp(grid, values, x):
    n = grid.size
    if x <= grid[0]:
        j = 0
    elif x >= grid[n - 1]:
        j = n - 2
    else:
        j = np.searchsorted(grid, x) - 1
    return values[j] + (x - grid[j]) * (values[j + 1] - values[j]) / (grid[j + 1] - grid[j])


@numba.njit(cache=False)
def _interp_clamped(grid, values, x):
    n = grid.size
    if x <= grid[0]:
        return values[0]
    if x >= grid[n - 1]:
        return values[n - 1]
    j = np.searchsorted(grid, x) - 1
    return values[j] + (x - grid[j]) * (values[j + 1] - values[j]) / (grid[j + 1] - grid[j])


@numba.njit(cache=False)
def _ring(ring_grid, ring_curve, gate):
    frequency = _interp(ring_grid, ring_curve, gate)
    return frequency if frequency > 1e6 else 1e6


@numba.njit(cache=False)
def _gate_at(tau, z, w, modes, vectors):
    value = 0.0
    for j in range(modes.size):
        growth = math.exp(modes[j] * tau)
        product = modes[j] * tau
        weight = math.expm1(product) / modes[j] if abs(product) > 1e-12 else tau
        value += vectors[2, j] * (growth * z[j] + weight * w[j])
    return value


@numba.njit(cache=False)
def _phase_gain(tau, z, w, modes, vectors, ring_grid, ring_curve, nodes, weights):
    total = 0.0
    for k in range(nodes.size):
        point = 0.5 * tau * (1.0 + nodes[k])
        total += weights[k] * _ring(ring_grid, ring_curve, _gate_at(point, z, w, modes, vectors))
    return 0.5 * tau * total


@numba.njit(cache=False)
def _network_step(s, tau, z, w, modes, vectors):
    for i in range(3):
        value = 0.0
        for j in range(modes.size):
            growth = math.exp(modes[j] * tau)
            product = modes[j] * tau
            weight = math.expm1(product) / modes[j] if abs(product) > 1e-12 else tau
            value += vectors[i, j] * (growth * z[j] + weight * w[j])
        s[V2 + i] = value


@numba.njit(cache=False)
def _run(s, c, k, until, stop_at_edge, edges, ring_grid, ring_curve, pump_grid, pump_up, pump_down,
         excess_phase, excess_charge, all_modes, all_vectors, all_inverse, all_inputs, substep,
         nodes, weights):
    """Integrate the loop to UNTIL; returns the feedback edges written into EDGES.

    Returns early with a full EDGES, or after the first edge when STOP_AT_EDGE is set.
    """
    count = 0
    z = np.zeros(3)
    w = np.zeros(3)
    u = np.zeros(2)
    while True:
        t = s[T]
        reference = s[REF_INDEX] * k[PERIOD] + s[REF_OFFSET]
        if reference < t:
            reference = t
        event = min(reference, s[PENDING_FB], s[RESET_AT])
        target = event if event <= until else until

        # integrate to the next event, or to a count boundary first
        crossed = False
        while s[T] < target and not crossed:
            forced = c[FORCE]
            modes = all_modes[forced]
            vectors = all_vectors[forced]
            inverse = all_inverse[forced]
            inputs = all_inputs[forced]
            current = 0.0
            if c[CP_EN] == 1 and forced == 0:
                if c[UP] == 1:
                    current -= _interp_clamped(pump_grid, pump_up, s[V2])
                if c[DOWN] == 1:
                    current += _interp_clamped(pump_grid, pump_down, s[V2])
            u[0] = current
            u[1] = k[VMID]
            for i in range(3):
                z[i] = inverse[i, 0] * s[V2] + inverse[i, 1] * s[V1] + inverse[i, 2] * s[VG]
            drive = inputs[0, 0] * u[0] + inputs[0, 1] * u[1]
            for i in range(3):
                w[i] = inverse[i, 0] * drive
            span = target - s[T]
            running = c[ENABLE] == 1
            if running:
                tau = substep if span > substep else span
            else:
                tau = span
            if running:
                gain = _phase_gain(tau, z, w, modes, vectors, ring_grid, ring_curve, nodes, weights)
                if s[PHASE] + gain >= s[NEXT_BOUNDARY]:
                    needed = s[NEXT_BOUNDARY] - s[PHASE]
                    low = 0.0
                    high = tau
                    guess = tau * needed / gain if gain > 0 else tau
                    for _ in range(40):
                        if guess <= low or guess >= high:
                            guess = 0.5 * (low + high)
                        error = _phase_gain(guess, z, w, modes, vectors, ring_grid, ring_curve, nodes, weights) - needed
                        if error > 0:
                            high = guess
                        else:
                            low = guess
                        if abs(error) < 1e-12:
                            break
                        slope = _ring(ring_grid, ring_curve, _gate_at(guess, z, w, modes, vectors))
                        guess = guess - error / slope
                    tau = guess
                    crossed = True
                else:
                    s[PHASE] += gain
            _network_step(s, tau, z, w, modes, vectors)
            s[T] = s[T] + tau if tau < span else target
            if crossed:
                s[PHASE] = s[NEXT_BOUNDARY]
                s[LAST_BOUNDARY] = s[NEXT_BOUNDARY]
                s[NEXT_BOUNDARY] += c[RATIO]
                s[PENDING_FB] = s[T] + k[DIVIDER_DELAY]
        if crossed:
            continue
        if event > until:
            return count

        # detector reset
        if event == s[RESET_AT]:
            s[RESET_AT] = math.inf
            if c[CP_EN] == 1 and c[FORCE] == 0 and excess_phase.size > 0:
                s[V2] += _interp_clamped(excess_phase, excess_charge, s[DOWN_SET] - s[UP_SET]) / k[C2]
            c[UP] = 0
            c[DOWN] = 0
        # reference edge
        elif event == reference:
            s[REF_INDEX] += 1.0
            if c[ENABLE] == 1 and c[UP] == 0:
                c[UP] = 1
                s[UP_SET] = event
                if c[DOWN] == 1 and s[RESET_AT] == math.inf:
                    s[RESET_AT] = event + k[RESET_DELAY]
        # feedback edge
        else:
            s[PENDING_FB] = math.inf
            if event < s[STALL_FROM]:
                edges[count] = event
                count += 1
                if c[ENABLE] == 1 and c[DOWN] == 0:
                    c[DOWN] = 1
                    s[DOWN_SET] = event
                    if c[UP] == 1 and s[RESET_AT] == math.inf:
                        s[RESET_AT] = event + k[RESET_DELAY]
                if stop_at_edge or count == edges.size:
                    return count


class Loop:
    """Edge-by-edge loop: detector, pump, filter with the varactor gates, ring and divider."""

    def __init__(self, parameters, vctrl=0.9, time=0.0):
        self.parameters = parameters
        p = parameters
        self._ring_grid = np.asarray(p.ring_vctrl, dtype=float)
        self._ring_table = np.asarray(p.ring_frequency, dtype=float)
        self._pump_grid = np.asarray(p.pump_vctrl, dtype=float)
        self._pump_up = np.asarray(p.pump_up_current, dtype=float)
        self._pump_down = np.asarray(p.pump_down_current, dtype=float)
        self._excess_phase, self._excess_charge = p.detector_excess()
        free = network_modes(p, forced=False)
        forced = network_modes(p, forced=True)
        self._modes = np.array([free[0], forced[0]])
        self._vectors = np.array([free[1], forced[1]])
        self._inverse = np.array([free[2], forced[2]])
        self._inputs = np.array([free[3], forced[3]])
        self._constants = np.array([1.0 / p.reference_hz, p.detector_reset_delay, p.divider_delay, p.vmid, p.filter_c2])

        self._state = np.zeros(STATE_SIZE)
        self._state[T] = time
        self._state[V2] = self._state[V1] = self._state[VG] = vctrl
        self._state[PENDING_FB] = math.inf
        self._state[RESET_AT] = math.inf
        self._state[STALL_FROM] = math.inf
        self._state[REF_INDEX] = math.ceil(time * p.reference_hz - 1e-9)
        self._controls = np.zeros(CONTROL_SIZE, dtype=np.int64)
        self._controls[BAND] = 8
        self._controls[PVT] = p.picked_pvt
        self._controls[RATIO] = 15
        self._state[NEXT_BOUNDARY] = 15
        self._edges = np.empty(EDGE_CAPACITY)
        self._undelivered = []

    # CONTROLS
    def set_controls(self, time, enable=None, band=None, pvt=None, cp_en=None, force=None):
        self._catch_up(time)
        c = self._controls
        if band is not None:
            c[BAND] = _code(band, BANDS, "band")
        if pvt is not None:
            c[PVT] = _code(pvt, PVT_CODES, "pvt")
        if cp_en is not None:
            c[CP_EN] = _code(cp_en, 2, "cp_en")
        if force is not None:
            c[FORCE] = _code(force, 2, "force")
        if enable is not None:
            enable = _code(enable, 2, "enable")
            if enable and not c[ENABLE]:
                self._state[PHASE] = 0.0
                self._state[LAST_BOUNDARY] = 0.0
                self._state[NEXT_BOUNDARY] = c[RATIO]
            if not enable:
                c[UP] = c[DOWN] = 0
                self._state[RESET_AT] = math.inf
                self._state[PENDING_FB] = math.inf
            c[ENABLE] = enable

    def set_ratio(self, time, ratio):
        if int(ratio) != ratio or not RATIO_MIN <= ratio <= RATIO_MAX:
            raise ValueError(f"ratio {ratio!r} is outside the divider's {RATIO_MIN} to {RATIO_MAX}")
        self._catch_up(time)
        s = self._state
        self._controls[RATIO] = int(ratio)
        s[NEXT_BOUNDARY] = max(s[LAST_BOUNDARY] + int(ratio), math.floor(s[PHASE]) + 1.0)

    def step_reference(self, time, delay):
        """Move every reference edge after TIME by DELAY (a reference phase step).

        An edge that a negative step moves before TIME comes at TIME.
        """
        self._catch_up(time)
        self._state[REF_OFFSET] += delay

    def preset(self, time, vctrl=None, zero=None, gate=None, counted=None):
        """Set the filter's nodes (VCTRL, the C1 node, the gates) and the ring cycles COUNTED since the
        divider's last boundary, for a start taken from a transistor run."""
        self._catch_up(time)
        s = self._state
        for index, value in ((V2, vctrl), (V1, zero), (VG, gate)):
            if value is not None:
                s[index] = float(value)
        if counted is not None:
            if not 0 <= counted < self._controls[RATIO]:
                raise ValueError(f"{counted!r} cycles counted is outside the ratio {self._controls[RATIO]}")
            s[LAST_BOUNDARY] = s[PHASE] - counted
            s[NEXT_BOUNDARY] = s[LAST_BOUNDARY] + self._controls[RATIO]

    def scale_ring(self, time, factor):
        """Every ring frequency moves by FACTOR from TIME on (a drift past the hold range)."""
        if not (math.isfinite(factor) and factor > 0):
            raise ValueError(f"ring scale {factor!r} must be positive")
        self._catch_up(time)
        self._ring_table = self._ring_table * factor

    def stall(self, time):
        self._catch_up(time)
        self._state[STALL_FROM] = time
        self._state[PENDING_FB] = math.inf

    # TIME
    def advance(self, time):
        self._catch_up(time)
        edges, self._undelivered = self._undelivered, []
        return edges

    def next_feedback_edge(self):
        if self._undelivered:
            return self._undelivered[0]
        if not self._controls[ENABLE] or self._state[STALL_FROM] <= self._state[T]:
            return math.inf
        state = self._state.copy()
        controls = self._controls.copy()
        count = self._integrate(state, controls, state[T] + PREDICTION_SPAN, True)
        return float(self._edges[0]) if count else math.inf

    def _catch_up(self, time):
        if time < self._state[T] - 1e-18:
            raise ValueError(f"time {time!r} is before the model's time {self._state[T]!r}")
        while self._state[T] < time:
            count = self._integrate(self._state, self._controls, time, False)
            self._undelivered.extend(float(edge) for edge in self._edges[:count])

    def _integrate(self, state, controls, until, stop_at_edge):
        curve = self._ring_table[controls[PVT], controls[BAND]]
        return _run(state, controls, self._constants, float(until), stop_at_edge, self._edges,
                    self._ring_grid, curve, self._pump_grid, self._pump_up, self._pump_down,
                    self._excess_phase, self._excess_charge, self._modes, self._vectors,
                    self._inverse, self._inputs, SUBSTEP, _GAUSS_NODES, _GAUSS_WEIGHTS)

    # STATE
    @property
    def time(self):
        return float(self._state[T])

    @property
    def vctrl(self):
        return float(self._state[V2])

    @property
    def zero(self):
        return float(self._state[V1])

    @property
    def gate_voltage(self):
        return float(self._state[VG])

    @property
    def frequency(self):
        if not self._controls[ENABLE]:
            return 0.0
        curve = self._ring_table[self._controls[PVT], self._controls[BAND]]
        return float(_ring(self._ring_grid, curve, self._state[VG]))

    @property
    def ring_cycles(self):
        """Ring cycles since the ring was last enabled."""
        return float(self._state[PHASE])

    @property
    def controls(self):
        c = self._controls
        return {"enable": int(c[ENABLE]), "band": int(c[BAND]), "pvt": int(c[PVT]), "cp_en": int(c[CP_EN]),
                "force": int(c[FORCE]), "ratio": int(c[RATIO])}


def _code(value, size, name):
    if int(value) != value or not 0 <= value < size:
        raise ValueError(f"{name} {value!r} is outside 0 to {size - 1}")
    return int(value)
