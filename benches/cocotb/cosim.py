import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, FallingEdge, First, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.fit import pick_band  # noqa: E402
from model.loop import Loop, LoopParameters  # noqa: E402

STEP = 1e-12               # simulator precision
REFERENCE_PERIOD_PS = 20000
FEEDBACK_HIGH = 5e-9       # under the 6.4 ns of eight cycles of a 1.25 GHz ring

# REGISTER MAP
CONTROL, RATIO, SPREAD, MANUAL, STARTUP, STATUS = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14
ENABLE, SPREAD_ENABLE, MANUAL_MODE = 1, 2, 4
OFF, START, SEARCH, RELEASE, ACQUIRE, LOCKED, FAIL = range(7)
STATE_NAMES = ["off", "start", "search", "release", "acquire", "locked", "fail"]
SEARCH_RATIO = 24
LOCK_WINDOW = 512          # refclk cycles of a lock window
RESET_VALUES = {CONTROL: 0x0000_0000, RATIO: 0x0ECC_CCCD, SPREAD: 0x0320_0610, MANUAL: 0x0000_0208,
                STARTUP: 0x0001_0000}
WRITABLE = {CONTROL: 0x0000_0007, RATIO: 0x1FFF_FFFF, SPREAD: 0x0FFF_FFFF, MANUAL: 0x0000_030F,
            STARTUP: 0x000F_FFFF}


def lock_slip(windows, expected=LOCK_WINDOW):
    """Running sum of count less EXPECTED over the windows judged in lock, from (time, state, count).

    The sum starts again at each entry into lock. Returns (time, sum) for each window judged in lock.
    """
    sums = []
    total = 0
    previous = None
    for time, state, count in windows:
        if state not in range(len(STATE_NAMES)) or count < 0:
            raise ValueError(f"window at {time!r} s has state {state!r} and count {count!r}")
        if state == LOCKED:
            total = total + count - expected if previous == LOCKED else count - expected
            sums.append((time, total))
        previous = state
    return sums


def now():
    return get_sim_time("step") * STEP


def ratio_word(ratio):
    code = int(round(ratio * (1 << 24)))
    if not 8 << 24 <= code < 32 << 24:
        raise ValueError(f"ratio {ratio} is outside the divider's 8 to 31")
    return code


class Status:
    """Fields of the status register."""

    def __init__(self, word):
        self.word = word
        self.state = word & 7
        self.locked = (word >> 3) & 1
        self.loss_of_lock = (word >> 4) & 1
        self.cal_fail = (word >> 5) & 1
        self.lock_fail = (word >> 6) & 1
        self.feedback_fail = (word >> 7) & 1
        self.band = (word >> 8) & 15
        self.pvt = (word >> 12) & 3
        self.count = (word >> 16) & 0x1FFF

    def __str__(self):
        name = STATE_NAMES[self.state] if self.state < len(STATE_NAMES) else str(self.state)
        return (f"{name}, lock {self.locked}, loss of lock {self.loss_of_lock}, cal_fail {self.cal_fail}, "
                f"lock_fail {self.lock_fail}, feedback_fail {self.feedback_fail}, band {self.band}, "
                f"pvt {self.pvt}, count {self.count}")


class Apb:
    """APB requester on refclk, driving on the falling edge."""

    def __init__(self, dut):
        self.dut = dut
        self.idle()

    def idle(self):
        dut = self.dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def transfer(self, address, write, data=0):
        """One transfer; returns (prdata, pslverr) as seen in the access phase."""
        dut = self.dut
        await FallingEdge(dut.refclk)
        dut.psel.value = 1
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.refclk)
        dut.penable.value = 1
        await ReadOnly()
        if not dut.prdata.value.is_resolvable or not dut.pslverr.value.is_resolvable:
            raise ValueError(f"prdata or pslverr unknown at address {address:#04x}")
        if int(dut.pready.value) != 1:
            raise ValueError("pready low")
        result = int(dut.prdata.value), int(dut.pslverr.value)
        await RisingEdge(dut.refclk)
        await FallingEdge(dut.refclk)
        self.idle()
        return result

    async def write(self, address, data):
        _, error = await self.transfer(address, True, data)
        return error

    async def read(self, address):
        return await self.transfer(address, False)

    async def status(self):
        word, error = await self.read(STATUS)
        if error:
            raise ValueError("status read answered with pslverr")
        return Status(word)


class LoopCosim:
    """The model's ring, divider, detector and pump closed around the logic.

    fbclk rises at the model's predicted edges. The logic's pins are read into the model
    whenever one of them changes, and p after each fbclk edge.
    """

    def __init__(self, dut, parameters):
        self.dut = dut
        self.parameters = parameters
        self.loop = Loop(parameters, vctrl=parameters.vmid, time=now())
        self.edges = []
        self.ratios = []
        self.controls = []
        self.extra_edges = 0
        self._wake = Event()

    def start(self):
        """Both tasks end with the case, which cocotb closes."""
        self.dut.fbclk.value = 0
        self._apply_controls(now())
        cocotb.start_soon(self._watch_pins())
        cocotb.start_soon(self._drive_feedback())

    def _time(self):
        return max(now(), self.loop.time)

    def _apply_controls(self, time):
        dut = self.dut
        values = {"enable": dut.bias_en.value, "band": dut.band.value, "pvt": dut.pvt.value,
                  "cp_en": dut.cp_en.value, "force": dut.cal_force.value}
        unknown = [name for name, value in values.items() if not value.is_resolvable]
        if unknown or not dut.p.value.is_resolvable:
            raise ValueError(f"logic pins unknown at {time:.9g} s: {unknown or ['p']}")
        controls = {name: int(value) for name, value in values.items()}
        self.loop.set_controls(time, **controls)
        ratio = int(dut.p.value)
        if ratio != self.loop.controls["ratio"]:
            self.loop.set_ratio(time, ratio)
        self.controls.append((time, controls))

    async def _watch_pins(self):
        dut = self.dut
        pins = [dut.bias_en, dut.band, dut.pvt, dut.cp_en, dut.cal_force]
        while True:
            await First(*[pin.value_change for pin in pins])
            await ReadOnly()
            self._apply_controls(self._time())
            self._wake.set()

    async def _drive_feedback(self):
        dut = self.dut
        fall_at = math.inf
        while True:
            rise_at = math.inf if math.isfinite(fall_at) else self.loop.next_feedback_edge()
            target = min(rise_at, fall_at)
            waits = [self._wake.wait()]
            if math.isfinite(target):
                steps = max(1, round(target / STEP) - get_sim_time("step"))
                waits.append(Timer(steps, "step"))
            fired = await First(*waits)
            if self._wake.is_set():
                self._wake.clear()
                if not isinstance(fired, Timer):
                    continue
            if math.isfinite(fall_at) and target == fall_at:
                dut.fbclk.value = 0
                ratio = int(dut.p.value)
                self.loop.set_ratio(self._time(), ratio)
                self.ratios.append(ratio)
                fall_at = math.inf
            else:
                crossed = self.loop.advance(max(target, self.loop.time))
                if not crossed:
                    continue
                # the logic sees one rising edge, so any further edge is a miss of the bench
                self.extra_edges += len(crossed) - 1
                self.edges.append(crossed[-1])
                dut.fbclk.value = 1
                fall_at = self._time() + FEEDBACK_HIGH

    # DISTURBANCES
    def stall(self):
        """The divider output stops from now on, and fbclk stays low."""
        self.loop.stall(self._time())
        self._wake.set()

    def scale_ring(self, factor):
        """Every ring frequency moves by FACTOR from now on, as a drift past the hold range would."""
        self.loop.scale_ring(self._time(), factor)
        self._wake.set()

    # FIGURES
    def edges_since(self, start):
        """Feedback edge times from START on, and the ratio taken after each one."""
        pairs = [(edge, ratio) for edge, ratio in zip(self.edges, self.ratios) if edge >= start]
        return [edge for edge, _ in pairs], [ratio for _, ratio in pairs]

    def phase_errors(self, start):
        """Feedback edge minus the nearest reference edge, for edges from START on."""
        period = 1.0 / self.parameters.reference_hz
        return [edge - round(edge / period) * period for edge in self.edges if edge >= start]


class Checks:
    """Named checks of one case; a failed one is logged and counted."""

    def __init__(self, name, log):
        self.name = name
        self.log = log
        self.count = 0
        self.failed = []
        self.figures = {}

    def check(self, condition, text):
        self.count += 1
        if not condition:
            self.failed.append(text)
            self.log.error("%s: check failed: %s", self.name, text)
        return bool(condition)

    def record(self, **figures):
        self.figures.update(figures)


class Bench:
    """One case: refclk, reset, APB, the model around the logic, and its checks."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.checks = Checks(name, dut._log)
        self.apb = Apb(dut)
        path = os.environ.get("THETACLK_LOOP_PARAMETERS")
        if not path:
            raise RuntimeError("THETACLK_LOOP_PARAMETERS is not set")
        self.parameters = LoopParameters.load(path)
        self.cosim = None
        self.clock = None

    async def start(self):
        """Reference clock on a whole reference period, so the model's edges fall on it, then reset."""
        dut = self.dut
        dut.refclk.value = 0
        dut.rst_n.value = 0
        dut.fbclk.value = 0
        self.apb.idle()
        wait = REFERENCE_PERIOD_PS - get_sim_time("step") % REFERENCE_PERIOD_PS
        await Timer(wait + REFERENCE_PERIOD_PS, "step")
        self.clock = Clock(dut.refclk, REFERENCE_PERIOD_PS, "step")
        self.clock.start(start_high=True)
        for _ in range(4):
            await RisingEdge(dut.refclk)
        await FallingEdge(dut.refclk)
        dut.rst_n.value = 1
        await RisingEdge(dut.refclk)
        await ReadOnly()
        self.cosim = LoopCosim(dut, self.parameters)
        await Timer(1, "step")
        self.cosim.start()

    def watch_windows(self):
        """Start recording every count window as (time, sequencer state, count); returns the list.

        The state is the one the sequencer judges the window in, since it reacts a cycle later.
        """
        windows = []

        async def watch():
            done = self.dut.counter.done
            while True:
                await RisingEdge(done)
                await ReadOnly()
                windows.append((now(), int(self.dut.control.state.value), int(self.dut.counter.count.value)))

        cocotb.start_soon(watch())
        return windows

    def finish(self):
        if self.cosim:
            self.checks.check(self.cosim.extra_edges == 0,
                              f"{self.cosim.extra_edges} feedback edges fell between two the logic saw")

    # WAITS
    async def wait_status(self, condition, limit, poll=5e-6):
        """Poll the status register until CONDITION holds or LIMIT seconds pass; returns the last status."""
        deadline = now() + limit
        status = await self.apb.status()
        while not condition(status) and now() < deadline:
            await Timer(round(poll / STEP), "step")
            status = await self.apb.status()
        return status

    async def wait_state(self, state, limit):
        """Wait on the sequencer's own state, cycle by cycle, for LIMIT seconds at most."""
        deadline = now() + limit
        while int(self.dut.control.state.value) != state and now() < deadline:
            await RisingEdge(self.dut.refclk)
        return int(self.dut.control.state.value) == state

    async def settle(self, seconds):
        await Timer(round(seconds / STEP), "step")

    # EXPECTED CODES
    def expected_codes(self, ratio):
        """PVT code nearest 680 MHz at band 8 and the band that band search takes for RATIO, both at
        VMID, from the model."""
        p = self.parameters
        vmid = p.vmid
        pvt_errors = [abs(p.ring_frequency_at(code, 8, vmid) - 680e6) for code in range(4)]
        pvt = min(range(4), key=lambda code: pvt_errors[code])
        target = ratio * p.reference_hz
        at_vmid = [p.ring_frequency_at(pvt, band, vmid) for band in range(16)]
        band_errors = [abs(frequency - target) for frequency in at_vmid]
        return pvt, pick_band(at_vmid, target, p.reference_hz), pvt_errors, band_errors

    def write_result(self):
        folder = os.environ.get("THETACLK_RESULTS")
        if not folder:
            raise RuntimeError("THETACLK_RESULTS is not set")
        record = {"name": self.name, "checks": self.checks.count, "failed": self.checks.failed,
                  "figures": self.checks.figures}
        Path(folder, f"{self.name}.json").write_text(json.dumps(record, indent=1) + "\n")
