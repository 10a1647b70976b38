import functools
import statistics

import cocotb
from cocotb.triggers import First, ReadOnly, RisingEdge, Timer

from cosim import (ACQUIRE, CONTROL, ENABLE, FAIL, LOCK_WINDOW, LOCKED, MANUAL, MANUAL_MODE, OFF, RATIO, RELEASE,
                   RESET_VALUES, SEARCH, SEARCH_RATIO, SPREAD_ENABLE, START, STARTUP, STATUS, STEP, WRITABLE,
                   Bench, lock_slip, now, ratio_word)
from model.fit import pick_band
from thetaclk import osc
from thetaclk.spread import DEPTH_PPM, spread_figures, within_limits

SHORT_START = 500           # refclk cycles, where the case is not about start-up
LOCK_LIMIT = 2.5e-3         # search, release and acquire, with room
PHASE_LIMIT = 2e-9          # a held feedback edge from its reference edge
COUNT_TOLERANCE = 0.002     # a search count is good to 0.1%, so codes this close are a tie
SPREAD_PERIOD = 1600        # reference cycles
PUMP_WINDOW = (0.25, 1.55)
SLIP_ERROR = 0.0012         # the locked band's shortfall at the rail after the drift
DRIFT_STEPS = 100
DRIFT_TIME = 60e-6
SLIP_WINDOWS = 8            # lock windows from the end of the drift to the loss of lock


def case(function):
    """A cocotb test that writes its checks to the results folder, failing or not."""
    @cocotb.test()
    @functools.wraps(function)
    async def run(dut):
        bench = Bench(dut, function.__name__)
        try:
            await bench.start()
            await function(bench)
        except Exception as exc:  # the case fails and the bench goes on
            bench.checks.check(False, f"raised {type(exc).__name__}: {exc}")
        finally:
            bench.finish()
            bench.write_result()
        assert not bench.checks.failed, "; ".join(bench.checks.failed)
    return run


# STEPS
async def lock_up(bench, ratio=None, spread=False, startup=SHORT_START):
    """Enable from off and wait for lock or a failure; returns the status and the enable time."""
    apb = bench.apb
    await apb.write(STARTUP, startup)
    if ratio is not None:
        await apb.write(RATIO, ratio_word(ratio))
    started = now()
    await apb.write(CONTROL, ENABLE | (SPREAD_ENABLE if spread else 0))
    status = await bench.wait_status(lambda s: s.locked or s.state == FAIL, LOCK_LIMIT + startup * 20e-9)
    return status, started


async def lock_manual(bench, ratio=14.8):
    """Lock at the model's codes for RATIO without a search, then leave manual mode, so any
    later search is a real one; returns the status at lock."""
    apb = bench.apb
    pvt, band, _, _ = bench.expected_codes(ratio)
    await apb.write(MANUAL, (pvt << 8) | band)
    await apb.write(STARTUP, SHORT_START)
    await apb.write(RATIO, ratio_word(ratio))
    await apb.write(CONTROL, ENABLE | MANUAL_MODE)
    status = await bench.wait_status(lambda s: s.locked or s.state == FAIL, 300e-6)
    await apb.write(CONTROL, ENABLE)
    return status


async def wait_rise(signal, limit):
    """Time at which SIGNAL rises, or None after LIMIT seconds."""
    if int(signal.value) == 1:
        return now()
    fired = await First(RisingEdge(signal), Timer(round(limit / STEP), "step"))
    return now() if not isinstance(fired, Timer) else None


def check_codes(bench, status, ratio, scale=1.0, pvt=None):
    """The search's codes against the model's: PVT (nearest 680 MHz unless given), then the band
    that band search takes for the target, with the target moved by the counts' 0.1% either way."""
    checks = bench.checks
    p = bench.parameters
    frequency = lambda pvt, band: scale * p.ring_frequency_at(pvt, band, p.vmid)  # noqa: E731
    pvt_errors = [abs(frequency(code, 8) - 680e6) for code in range(4)]
    if pvt is None:
        checks.check(pvt_errors[status.pvt] <= min(pvt_errors) + COUNT_TOLERANCE * 680e6,
                     f"PVT code {status.pvt} is not the one nearest 680 MHz "
                     f"({[round(e / 1e6, 1) for e in pvt_errors]} MHz off)")
    else:
        checks.check(status.pvt == pvt, f"PVT code {status.pvt}, not {pvt}")
    target = ratio * p.reference_hz
    at_vmid = [frequency(status.pvt, band) for band in range(16)]
    allowed = {pick_band(at_vmid, target * (1 + shift), p.reference_hz)
               for shift in (-COUNT_TOLERANCE / 2, 0.0, COUNT_TOLERANCE / 2)}
    checks.check(status.band in allowed,
                 f"band {status.band} ({at_vmid[status.band] / 1e6:.2f} MHz) for {target / 1e6:.2f} MHz, "
                 f"not band {' or '.join(map(str, sorted(allowed)))} "
                 f"({', '.join(f'{at_vmid[band] / 1e6:.2f}' for band in sorted(allowed))} MHz)")


def searched_codes(history):
    """PVT and band codes in the order the logic set them while VCTRL was forced, from the
    (time, controls) HISTORY of the model's pins, repeats dropped."""
    codes = []
    for _, controls in history:
        code = (controls["pvt"], controls["band"])
        if controls["enable"] and controls["force"] and (not codes or codes[-1] != code):
            codes.append(code)
    return codes


def check_pins(bench, status):
    dut = bench.dut
    bench.checks.check(int(dut.band.value) == status.band and int(dut.pvt.value) == status.pvt,
                       "band and PVT pins differ from the status register")


async def check_held_lock(bench, ratio, cycles=500):
    """Feedback edges near their reference edges, p averaging RATIO, VCTRL inside the pump's window."""
    checks = bench.checks
    start = now()
    await bench.settle(cycles / bench.parameters.reference_hz)
    errors = bench.cosim.phase_errors(start)
    _, ratios = bench.cosim.edges_since(start)
    worst = max(abs(error) for error in errors) if errors else float("inf")
    checks.check(len(errors) >= cycles - 2, f"{len(errors)} feedback edges in {cycles} reference cycles")
    checks.check(worst <= PHASE_LIMIT, f"held feedback edge {worst * 1e9:.2f} ns from its reference edge")
    mean = statistics.fmean(ratios) if ratios else 0.0
    checks.check(abs(mean - ratio) < 0.01, f"p averages {mean:.4f}, not {ratio}")
    vctrl = bench.cosim.loop.vctrl
    checks.check(PUMP_WINDOW[0] <= vctrl <= PUMP_WINDOW[1], f"VCTRL {vctrl:.3f} V outside the pump's window")
    checks.record(vctrl=vctrl, phase_error_max_ns=worst * 1e9)


# CASES
@case
async def cold_start(bench):
    checks, dut = bench.checks, bench.dut
    started = now()
    await bench.apb.write(CONTROL, ENABLE)

    # start-up wait at its reset value
    await bench.settle(0.95e-3)
    status = await bench.apb.status()
    checks.check(status.state == START, f"state {status} before the 1.31 ms start-up wait ended")
    checks.check(int(dut.bias_en.value) == 1 and int(dut.cal_force.value) == 1 and int(dut.cp_en.value) == 0,
                 "bias off, force off or pump on during start-up")

    locked_at = await wait_rise(dut.control.locked, LOCK_LIMIT)
    status = await bench.apb.status()
    checks.check(locked_at is not None and status.locked and status.state == LOCKED, f"not locked: {status}")
    checks.check(not (status.cal_fail or status.lock_fail or status.feedback_fail or status.loss_of_lock),
                 f"failure flags set: {status}")
    lock_time = (locked_at - started) if locked_at is not None else float("inf")
    checks.check(1.0e-3 < lock_time < 1.0e-3 + LOCK_LIMIT, f"lock after {lock_time * 1e3:.3f} ms")
    check_codes(bench, status, 14.8)
    check_pins(bench, status)
    await check_held_lock(bench, 14.8)
    checks.record(locked=int(status.locked and locked_at is not None), band=status.band, pvt=status.pvt,
                  lock_time_s=lock_time)


@case
async def spread_profile(bench):
    checks, dut = bench.checks, bench.dut
    windows = bench.watch_windows()
    status, _ = await lock_up(bench, spread=True)
    checks.check(status.locked, f"not locked: {status}")
    centre = 14.8 * (1 - DEPTH_PPM * 1e-6 / 2)
    check_codes(bench, status, centre)

    # five periods of the triangle, from a whole number of reference cycles after lock
    await bench.settle(20e-6)
    checks.check(int(dut.profile.active.value) == 1, "spread not running after lock")
    start = now()
    await bench.settle((5 * SPREAD_PERIOD + 2) / bench.parameters.reference_hz)
    edges, ratios = bench.cosim.edges_since(start)
    depth, residual = spread_figures(edges, bench.parameters.reference_hz, cycles=ratios[:len(edges) - 1])
    checks.check(within_limits(depth, residual), f"spread {depth:.0f} ppm with {residual:.0f} ppm rms profile error")
    checks.check(set(ratios) <= {13, 14, 15, 16}, f"p left 13 to 16: {sorted(set(ratios))}")
    status = await bench.apb.status()
    checks.check(status.locked and not status.loss_of_lock, f"lock lost under spread: {status}")
    sums = [total for _, total in lock_slip(windows)]
    checks.check(len(sums) >= 5 * SPREAD_PERIOD // LOCK_WINDOW, f"{len(sums)} lock windows under spread")
    checks.record(spread_ppm=depth, profile_error_ppm=residual, lock_windows=len(sums),
                  slip_sum_max=max(abs(total) for total in sums) if sums else -1, search_locked=int(status.locked),
                  band=status.band, pvt=status.pvt)


@case
async def ratio_write_while_locked(bench):
    checks, dut = bench.checks, bench.dut
    status, _ = await lock_up(bench, spread=True)
    checks.check(status.locked, f"not locked at 14.8: {status}")
    old_band = status.band
    await bench.settle(20e-6)
    checks.check(int(dut.profile.active.value) == 1, "spread not running before the write")

    # the write stops spread and restarts band search at once
    await bench.apb.write(RATIO, ratio_word(13.2))
    await RisingEdge(dut.refclk)
    await ReadOnly()
    checks.check(int(dut.control.state.value) == SEARCH, "band search did not restart on the ratio write")
    checks.check(int(dut.cal_force.value) == 1 and int(dut.cp_en.value) == 0, "pump not parked by the restart")
    await bench.settle(2e-6)
    checks.check(int(dut.profile.active.value) == 0 and int(dut.p.value) == SEARCH_RATIO,
                 f"spread still on or p {int(dut.p.value)} during the new search")

    status = await bench.wait_status(lambda s: s.locked or s.state == FAIL, LOCK_LIMIT)
    checks.check(status.locked, f"no lock at 13.2: {status}")
    depth = (1552 * 800) / (1 << 24)
    check_codes(bench, status, 13.2 - depth / 2)
    checks.check(status.band != old_band, f"band {status.band} did not change from {old_band}")
    checks.check(not status.loss_of_lock, "a ratio write counted as a loss of lock")

    # spread back on after relock, so p averages the triangle's centre over whole periods
    await bench.settle(20e-6)
    start = now()
    await bench.settle((SPREAD_PERIOD + 4) / bench.parameters.reference_hz)
    _, ratios = bench.cosim.edges_since(start)
    mean = statistics.fmean(ratios[:SPREAD_PERIOD]) if len(ratios) >= SPREAD_PERIOD else 0.0
    checks.check(abs(mean - (13.2 - depth / 2)) < 0.005, f"p averages {mean:.4f} over a spread period")
    checks.record(band_before=old_band, band_after=status.band)


@case
async def loss_of_lock_and_relock(bench):
    checks, dut = bench.checks, bench.dut
    status = await lock_manual(bench)
    checks.check(status.locked, f"not locked: {status}")
    old_band = status.band

    # a drift of the ring that leaves the locked band 3% short of the target at any VCTRL
    p = bench.parameters
    reach = max(p.ring_frequency_at(status.pvt, status.band, level) for level in (0.0, p.vmid, p.vdd))
    scale = 0.97 * 14.8 * p.reference_hz / reach
    bench.cosim.scale_ring(scale)
    lost_at = now()
    status = await bench.wait_status(lambda s: s.loss_of_lock, 100e-6, poll=1e-6)
    checks.check(status.loss_of_lock and not status.locked, f"loss of lock not flagged: {status}")
    checks.record(loss_detect_us=(now() - lost_at) * 1e6)

    status = await bench.wait_status(lambda s: s.locked or s.state == FAIL, LOCK_LIMIT)
    checks.check(status.locked and status.loss_of_lock, f"no relock, or the sticky bit cleared: {status}")
    check_codes(bench, status, 14.8, scale=scale)
    checks.check(status.band != old_band, f"relocked in the same band {old_band}")
    await check_held_lock(bench, 14.8)

    # write one to clear
    await bench.apb.write(STATUS, 1 << 4)
    status = await bench.apb.status()
    checks.check(not status.loss_of_lock and status.locked, f"sticky bit not cleared by writing one: {status}")
    checks.check(int(dut.control.state.value) == LOCKED, "clearing the sticky bit disturbed the lock")
    checks.record(band_before=old_band, band_after=status.band, ring_scale=scale)


@case
async def slow_slip_loses_lock(bench):
    checks, dut = bench.checks, bench.dut
    windows = bench.watch_windows()
    status = await lock_manual(bench)
    checks.check(status.locked, f"not locked: {status}")
    band = status.band

    # a slow drift that rails VCTRL with the locked band SLIP_ERROR short of the target
    p = bench.parameters
    target = 14.8 * p.reference_hz
    reach = max(p.ring_frequency_at(status.pvt, status.band, level) for level in (0.0, p.vdd))
    scale = (1 - SLIP_ERROR) * target / reach
    for _ in range(DRIFT_STEPS):
        bench.cosim.scale_ring(scale ** (1 / DRIFT_STEPS))
        await bench.settle(DRIFT_TIME / DRIFT_STEPS)
    drifted = now()
    vctrl = bench.cosim.loop.vctrl
    checks.check(int(dut.control.state.value) == LOCKED, "lock lost while the loop still followed the drift")
    checks.check(min(vctrl, p.vdd - vctrl) < 0.1, f"VCTRL {vctrl:.3f} V is not at a rail after the drift")

    window = LOCK_WINDOW / p.reference_hz
    status = await bench.wait_status(lambda s: s.loss_of_lock, (SLIP_WINDOWS + 1) * window, poll=1e-6)
    checks.check(status.loss_of_lock and not status.locked, f"a slipping loop kept lock: {status}")

    # every window of the lock was good on its own, and lock ended at the first sum outside one count
    held = [count for _, state, count in windows if state == LOCKED]
    checks.check(held and all(abs(count - LOCK_WINDOW) <= 1 for count in held),
                 f"a lock window left 511 to 513: {sorted(set(held))}")
    sums = lock_slip(windows)
    outside = [time for time, total in sums if abs(total) > 1]
    checks.check(outside and outside[0] == sums[-1][0] and int(dut.control.state.value) != LOCKED,
                 f"lock did not end at the first running sum outside one count: {[total for _, total in sums[-12:]]}")
    lost = outside[0] if outside else float("inf")
    checks.check(lost - drifted < SLIP_WINDOWS * window,
                 f"loss of lock {(lost - drifted) / window:.1f} windows after the drift")
    checks.check(status.state == SEARCH and int(dut.cal_force.value) == 1 and int(dut.cp_en.value) == 0,
                 f"band search did not restart with the pump parked: {status}")

    # fbclk frequency from the end of the drift to the loss, the MASH's ratio taken out
    edges, ratios = bench.cosim.edges_since(drifted)
    edges = [edge for edge in edges if edge <= lost]
    cycles = sum(ratios[:len(edges) - 1])
    slip = (cycles / 14.8 / (edges[-1] - edges[0]) / p.reference_hz - 1) if len(edges) > 2 else 0.0
    checks.record(slip_ppm=slip * 1e6, vctrl_railed=vctrl, loss_windows_after_drift=(lost - drifted) / window,
                  ring_scale=scale, band=band)


@case
async def pvt_retry_reaches_target(bench):
    checks = bench.checks
    p = bench.parameters
    frequency = lambda pvt, band: p.ring_frequency_at(pvt, band, p.vmid)  # noqa: E731

    # the neighbour's band nearest two band steps past the picked code's slow end (its fast end for code 0)
    picked, _, _, _ = bench.expected_codes(14.8)
    if picked > 0:
        retry, edge, inner = picked - 1, 15, 14
    else:
        retry, edge, inner = picked + 1, 0, 1
    step = frequency(picked, inner) - frequency(picked, edge)
    band = min(range(16), key=lambda code: abs(frequency(retry, code) - frequency(picked, edge) + 2 * step))
    target = frequency(retry, band)
    if (frequency(picked, edge) - target) / step < 1:
        raise ValueError(f"band {band} of PVT code {retry} is within a band step of code {picked}'s bank")
    ratio = round(target / p.reference_hz, 3)

    status, _ = await lock_up(bench, ratio=ratio)
    checks.check(status.locked and not (status.cal_fail or status.lock_fail or status.feedback_fail),
                 f"no lock at ratio {ratio}: {status}")
    check_codes(bench, status, ratio, pvt=retry)
    check_pins(bench, status)
    codes = searched_codes(bench.cosim.controls)
    checks.check([pvt for pvt, _ in codes].count(picked) > 1 and codes[-1][0] == retry,
                 f"the bank was not searched at code {picked} and then {retry}: {codes}")
    await check_held_lock(bench, ratio)
    checks.record(ratio=ratio, picked_pvt=picked, pvt=status.pvt, band=status.band)


@case
async def near_tie_takes_slower_band(bench):
    checks = bench.checks
    p = bench.parameters
    pvt, _, _, _ = bench.expected_codes(14.8)
    counts = [p.ring_frequency_at(pvt, band, p.vmid) * osc.SEARCH_COUNTS / p.reference_hz for band in range(16)]

    # A target in whole counts, nearer the faster band by 1.5 counts. Each count is off by under
    # one, so the search sees the faster band nearer by 0 to 3 counts, inside the tie. The pair
    # whose middle falls closest to that is taken from the bands between 640 and 760 MHz.
    def tie_point(band):
        total = counts[band] + counts[band + 1]
        whole = round((total + 1.5) / 2)
        return whole, 2 * whole - total

    inside = [band for band in range(15)
              if 640e6 <= (counts[band] + counts[band + 1]) / 2 * p.reference_hz / osc.SEARCH_COUNTS <= 760e6]
    faster = min(inside, key=lambda band: abs(tie_point(band)[1] - 1.5))
    slower = faster + 1
    tie_count, lead = tie_point(faster)
    ratio = tie_count / osc.SEARCH_COUNTS
    target = ratio * p.reference_hz
    at_vmid = [count * p.reference_hz / osc.SEARCH_COUNTS for count in counts]
    checks.check(0 < lead <= osc.TIE_COUNTS and pick_band(at_vmid, target, p.reference_hz) == slower,
                 f"bands {faster} and {slower} give no near tie at {tie_count} counts (lead {lead:.2f})")

    status, _ = await lock_up(bench, ratio=ratio)
    checks.check(status.locked and not (status.cal_fail or status.lock_fail or status.feedback_fail),
                 f"no lock at ratio {ratio}: {status}")
    checks.check(status.pvt == pvt and status.band == slower,
                 f"PVT code {status.pvt}, band {status.band} for a near tie, "
                 f"not the slower band {slower} of code {pvt}")
    check_pins(bench, status)
    await check_held_lock(bench, ratio)
    tie_band, tie_vctrl = status.band, bench.cosim.loop.vctrl

    # three counts more, and the faster band wins clearly
    clear_ratio = (tie_count + 3) / osc.SEARCH_COUNTS
    await bench.apb.write(RATIO, ratio_word(clear_ratio))
    status = await bench.wait_status(lambda s: s.locked or s.state == FAIL, LOCK_LIMIT)
    checks.check(status.locked, f"no lock at ratio {clear_ratio}: {status}")
    checks.check(status.pvt == pvt and status.band == faster,
                 f"PVT code {status.pvt}, band {status.band} for a clear lead, "
                 f"not the faster band {faster} of code {pvt}")
    await check_held_lock(bench, clear_ratio)
    checks.record(ratio=ratio, lead_counts=lead, faster_band=faster, tie_band=tie_band, tie_vctrl=tie_vctrl,
                  clear_band=status.band, clear_vctrl=bench.cosim.loop.vctrl)


@case
async def target_no_band_reaches(bench):
    checks, dut = bench.checks, bench.dut
    p = bench.parameters

    # two band steps past the fastest band of the next faster PVT code, which the retry takes
    picked, _, _, _ = bench.expected_codes(14.8)
    retry = min(picked + 1, 3)
    fastest = p.ring_frequency_at(retry, 0, p.vmid)
    step = fastest - p.ring_frequency_at(retry, 1, p.vmid)
    ratio = round((fastest + 2 * step) / p.reference_hz, 3)

    status, _ = await lock_up(bench, ratio=ratio)
    checks.check(status.state == FAIL and status.cal_fail, f"no cal_fail at ratio {ratio}: {status}")
    checks.check(not status.locked and not status.lock_fail and not status.feedback_fail, f"wrong flags: {status}")
    checks.check(status.band == 0 and status.pvt == retry,
                 f"band {status.band}, PVT code {status.pvt}, not band 0 of code {retry}")
    codes = searched_codes(bench.cosim.controls)
    checks.check([pvt for pvt, _ in codes].count(picked) > 1 and codes[-1][0] == retry,
                 f"the bank was not searched at code {picked} and then {retry}: {codes}")
    attempts = [time for time, controls in bench.cosim.controls
                if controls["enable"] and (controls["cp_en"] or not controls["force"])]
    checks.check(not attempts, "the pump was released after a failed search")

    # parked and readable
    await bench.settle(50e-6)
    again = await bench.apb.status()
    checks.check(again.word == status.word, f"status moved in the failed state: {again}")
    checks.check(int(dut.cal_force.value) == 1 and int(dut.cp_en.value) == 0 and int(dut.bias_en.value) == 1,
                 "VCTRL not parked at VMID after cal_fail")
    checks.record(ratio=ratio, band=status.band, pvt=status.pvt)


@case
async def feedback_stops_while_locked(bench):
    checks, dut = bench.checks, bench.dut
    status = await lock_manual(bench)
    checks.check(status.locked, f"not locked: {status}")

    bench.cosim.stall()
    stopped = now()
    status = await bench.wait_status(lambda s: s.state == FAIL, 200e-6, poll=1e-6)
    checks.check(status.state == FAIL and status.feedback_fail and status.loss_of_lock and not status.locked,
                 f"a stopped fbclk while locked ended in {status}")
    elapsed = now() - stopped
    checks.check(elapsed < 10e-6, f"{elapsed * 1e6:.1f} us to report the stopped fbclk")
    checks.check(int(dut.cal_force.value) == 1 and int(dut.cp_en.value) == 0, "pump not parked")
    checks.record(report_us=elapsed * 1e6)


@case
async def feedback_stops_during_search(bench):
    checks, dut = bench.checks, bench.dut
    await bench.apb.write(STARTUP, SHORT_START)
    await bench.apb.write(CONTROL, ENABLE)
    checks.check(await bench.wait_state(SEARCH, 50e-6), "band search never started")
    await bench.settle(100e-6)

    bench.cosim.stall()
    stopped = now()
    status = await bench.wait_status(lambda s: s.state == FAIL, 300e-6, poll=1e-6)
    checks.check(status.state == FAIL and status.feedback_fail and not status.cal_fail,
                 f"a stopped fbclk during search ended in {status}")
    elapsed = now() - stopped
    checks.check(elapsed < 5e-6, f"{elapsed * 1e6:.1f} us to report the stopped fbclk")
    attempts = [time for time, controls in bench.cosim.controls if controls["cp_en"]]
    checks.check(not attempts and int(dut.cal_force.value) == 1, "the pump was released without fbclk")
    checks.record(report_us=elapsed * 1e6)


@case
async def registers(bench):
    checks, apb = bench.checks, bench.apb

    # reset values
    for address, value in RESET_VALUES.items():
        word, error = await apb.read(address)
        checks.check(word == value and not error, f"register {address:#04x} reads {word:#010x} after reset")
    status = await apb.status()
    checks.check(status.word == 0x0000_0800, f"status reads {status.word:#010x} after reset")

    # every bit of every register
    for address, mask in WRITABLE.items():
        for pattern in (0xFFFF_FFFF, 0x0000_0000, 0xA5A5_A5A5, 0x5A5A_5A5A, RESET_VALUES[address]):
            error = await apb.write(address, pattern)
            word, read_error = await apb.read(address)
            checks.check(not error and not read_error and word == pattern & mask,
                         f"register {address:#04x} wrote {pattern:#010x}, read {word:#010x}")

    # status is read-only but for its sticky bit
    before = await apb.status()
    error = await apb.write(STATUS, 0xFFFF_FFFF)
    after = await apb.status()
    checks.check(not error and after.word == before.word, f"status moved on a write: {after.word:#010x}")

    # unknown addresses answer with pslverr and change nothing
    for address in (0x18, 0x1C, 0x20, 0x40, 0x80, 0xFC, 0x01, 0x02, 0x07, 0x15):
        word, error = await apb.read(address)
        checks.check(error == 1 and word == 0, f"read of {address:#04x} gave pslverr {error}, data {word:#x}")
        error = await apb.write(address, 0xFFFF_FFFF)
        checks.check(error == 1, f"write to {address:#04x} gave no pslverr")
    for address, value in RESET_VALUES.items():
        word, _ = await apb.read(address)
        checks.check(word == value, f"register {address:#04x} changed to {word:#010x} by a bad write")
    checks.check(int(bench.dut.control.state.value) == OFF, "the register walk left the loop running")


@case
async def off_in_mid_transfer(bench):
    checks, dut = bench.checks, bench.dut
    crossing = dut.crossing

    # manual codes reach release at once, and the relock below runs the search
    pvt, band, _, _ = bench.expected_codes(14.8)
    await bench.apb.write(MANUAL, (pvt << 8) | band)
    await bench.apb.write(STARTUP, SHORT_START)
    await bench.apb.write(CONTROL, ENABLE | MANUAL_MODE)
    checks.check(await bench.wait_state(RELEASE, 50e-6), "release never reached")

    # off while the release's configuration is on its way to fbclk
    busy = []

    async def watch():
        while int(dut.control.state.value) != OFF:
            await RisingEdge(dut.refclk)
            await ReadOnly()
            if int(dut.control.state.value) != OFF:
                busy.append(int(crossing.request.value) != int(crossing.acknowledge_sync.value))

    watcher = cocotb.start_soon(watch())
    await bench.apb.write(CONTROL, 0)
    await watcher
    checks.check(bool(busy) and busy[-1], f"the off did not land in mid-transfer ({busy})")
    await RisingEdge(dut.refclk)
    await ReadOnly()
    checks.check(int(crossing.request.value) == 0 and int(crossing.acknowledge.value) == 0,
                 "the handshake was not cleared on both sides")
    checks.check(int(dut.p.value) == SEARCH_RATIO and int(dut.bias_en.value) == 0
                 and int(dut.cp_en.value) == 0 and int(dut.cal_force.value) == 0,
                 "outputs not off after the off")

    # and back on
    await Timer(1, "step")
    status = await bench.wait_status(lambda s: s.state == OFF, 1e-6)
    checks.check(status.state == OFF, f"not off: {status}")
    await bench.apb.write(CONTROL, ENABLE)
    status = await bench.wait_status(lambda s: s.locked or s.state == FAIL, LOCK_LIMIT)
    checks.check(status.locked, f"no lock after the off: {status}")
    checks.record(busy_cycles_before_off=sum(busy))


@case
async def manual_codes(bench):
    checks, dut = bench.checks, bench.dut
    pvt, band, _, _ = bench.expected_codes(14.8)
    await bench.apb.write(MANUAL, (pvt << 8) | band)
    await bench.apb.write(STARTUP, SHORT_START)
    await bench.apb.write(CONTROL, ENABLE | MANUAL_MODE)
    checks.check(await bench.wait_state(RELEASE, 50e-6), "manual mode did not go straight to release")
    status = await bench.wait_status(lambda s: s.locked or s.state == FAIL, 200e-6)
    checks.check(status.locked and status.band == band and status.pvt == pvt, f"manual lock: {status}")
    check_pins(bench, status)
    checks.check(int(dut.control.state.value) in (LOCKED, ACQUIRE), "left lock")


@case
async def lock_fail_after_searches(bench):
    checks, dut = bench.checks, bench.dut
    p = bench.parameters
    pvt, _, _, _ = bench.expected_codes(14.8)
    band = max(range(16), key=lambda code: abs(p.ring_frequency_at(pvt, code, p.vmid) - 740e6))
    await bench.apb.write(MANUAL, (pvt << 8) | band)
    await bench.apb.write(STARTUP, SHORT_START)
    await bench.apb.write(CONTROL, ENABLE | MANUAL_MODE)

    # every acquire runs out of windows, and the fourth search stops the sequence
    status = await bench.wait_status(lambda s: s.locked or s.state == FAIL, 1.2e-3, poll=10e-6)
    checks.check(status.state == FAIL and status.lock_fail and not status.locked,
                 f"manual band {band} ended in {status}")
    checks.check(not status.cal_fail and not status.feedback_fail, f"wrong failure flags: {status}")
    releases = 0
    previous = 0
    for _, controls in bench.cosim.controls:
        releases += controls["cp_en"] and not previous
        previous = controls["cp_en"]
    checks.check(releases == 4, f"{releases} lock attempts, not 4")
    checks.check(int(dut.cal_force.value) == 1 and int(dut.cp_en.value) == 0, "pump not parked after lock_fail")
    checks.record(attempts=releases, band=band)
