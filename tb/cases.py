# Shared steps of the logic bench cases
import os

import numpy as np
from cocotb.triggers import RisingEdge

import driver
from driver import CAL_FAIL, LOCK, READY, TREF, now, record, wait_for, wait_time
from skirl import plant

BAND_PHASE = 20e-12
SETTLED_CYCLES = 40
PAST_LOCK = 1.0e-6
LOCK_BUDGET = 3e-6
OUTSIDE_EVERY_BAND = 1.3

# Start-up timing from the datasheet's table, in reference cycles. The bench never reads
# rtl/skirl_pkg.sv, so that a wrong constant in the logic fails a case.
WAKE_CYCLES = 32
SEARCH_CYCLES = 144
KVCO_CYCLES = 152
LEVEL_CYCLES = 65
RELEASE_CYCLES = 3
RELEASE_TIMEOUT_CYCLES = 256
ACQUIRE_CYCLES = 184
LOCK_WINDOW_CYCLES = 32
LOCK_WINDOWS = 2
WINDOWS_BEFORE_LOSS = 9
CALIBRATIONS_WITHOUT_LOCK = 3
REPORT_CYCLES = 3

# fcount rising edges from the last ref edge to the hold, the later one when that first edge
# falls within the synchroniser's aperture
WATCHDOG_EDGES = (13, 14)

# longest calibration, from begin to ready, and the time that a calibration without lock takes
CALIBRATION_CYCLES = WAKE_CYCLES + SEARCH_CYCLES + KVCO_CYCLES + LEVEL_CYCLES
UNLOCKED_CYCLES = (CALIBRATION_CYCLES + RELEASE_CYCLES + ACQUIRE_CYCLES
                   + WINDOWS_BEFORE_LOSS * LOCK_WINDOW_CYCLES)


# count monitors of the case that runs, judged with it
COUNTING = []


def table():
    path = os.environ.get("SKIRL_TABLE", str(driver.ROOT / "tests" / "cases" / "plant_tt.toml"))
    return plant.PlantParameters.from_toml(path)


async def reset(dut, apb_ports=("",), cycles=4):
    dut.rst_n.value = 0
    for prefix in apb_ports:
        driver.Apb(dut, prefix)
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    for _ in range(cycles):
        await RisingEdge(dut.ref_clk)


class Single:
    """One skirl_logic with its plant, sync_in tied to ready."""

    def __init__(self, dut, parameters, ratio=14):
        self.dut = dut
        COUNTING.clear()
        self.instance = driver.Instance(dut, parameters, ratio)
        self.bench = driver.Bench(dut, [self.instance], tie=[(dut.sync_in, self.instance, "ready")])
        self.plant = self.instance.plant
        self.apb = None
        self.status = None

    async def start(self, ratio=14, manual=None):
        self.dut.sync_in.value = 0
        for name in ("fcount", "fdiv"):
            getattr(self.dut, name).value = 0
        self.bench.start()
        await reset(self.dut)
        COUNTING.clear()
        self.counts = driver.CountMonitor(self.dut, self.instance)
        COUNTING.append(self.counts)
        self.apb = driver.Apb(self.dut)
        await self.apb.write("NSEL", ratio)
        control = 0b011
        if manual is not None:
            band, trim = manual
            await self.apb.write("BAND", band)
            await self.apb.write("TRIM", trim)
            control |= 0b100
        self.status = driver.StatusMonitor(self.apb)
        self.started = now()
        await self.apb.write("CTRL", control)

    async def until(self, condition, limit):
        return await wait_for(condition, limit, self.dut.ref_clk)

    def has(self, bit):
        value = self.status.last()
        return value is not None and bool(value & bit)

    async def calibrated(self, limit=4e-6):
        """Wait for ready; returns False on a time-out."""
        return await self.until(lambda: self.has(READY), limit)

    async def locked(self, limit=6e-6):
        return await self.until(lambda: self.has(LOCK) or self.has(CAL_FAIL), limit) and self.has(LOCK)

    def enable_time(self):
        return self.instance.first("enable", 1, self.started)

    def tripped(self):
        """Whether any STATUS sample shows the watchdog's report."""
        return any(value & driver.REF_LOST for _, value in self.status.samples)


def release_cycles(instance, after=0.0):
    """Reference cycles from the first rise of ready to the first rise of div_rst_n after a time."""
    ready = instance.first("ready", 1, after)
    released = instance.first("div_rst_n", 1, after)
    if ready is None or released is None:
        return None
    return round((released - ready) / TREF)


def settling(pairs, lock_at):
    """Settled phase error, the largest departure from it from lock_at on, and when it last left 20 ps."""
    times = np.array([t for t, _ in pairs])
    errors = np.array([e for _, e in pairs])
    if errors.size < SETTLED_CYCLES:
        return None, None, None
    settled = float(np.mean(errors[-SETTLED_CYCLES:]))
    after = times >= lock_at
    departure = float(np.max(np.abs(errors[after] - settled))) if np.any(after) else None
    outside = np.nonzero(np.abs(errors - settled) > BAND_PHASE)[0]
    last_out = float(times[outside[-1]] + TREF) if outside.size else float(times[0])
    return settled, departure, last_out


async def cold_start(dut, parameters, ratio):
    """Calibrate and lock from enable, then run on past lock; the figures of the run."""
    single = Single(dut, parameters, ratio)
    await single.start(ratio)
    outcomes, exact = driver.rule(parameters, ratio)
    locked = await single.locked()
    result = dict(ratio=ratio, locked=locked, outcomes=outcomes)
    if not locked:
        result["status"] = single.status.last()
        single.status.stop()
        return single, result
    lock_at, lock_before = single.status.rises(LOCK, single.started)
    await wait_time(PAST_LOCK + 0.2e-6)
    single.status.stop()
    enable_at = single.enable_time()
    release_at = single.plant.releases[-1]
    settled, departure, last_out = settling(single.plant.pairs, lock_before)
    wait = (ACQUIRE_CYCLES + LOCK_WINDOWS * LOCK_WINDOW_CYCLES) * TREF
    result.update(
        band=single.instance.values["band"], trim=single.instance.values["trim"],
        enable_at=enable_at, release_at=release_at, lock_at=lock_at, lock_before=lock_before,
        settled=settled, departure=departure,
        lock_time=None if last_out is None else max(lock_at, last_out) - enable_at,
        settling=None if last_out is None else last_out - release_at,
        flag_time=lock_at - enable_at, acquisition=lock_at - release_at, wait=wait,
        precharge_error=single.plant.release_errors[-1],
        release_cycles=release_cycles(single.instance, single.started),
        tripped=single.tripped(), status=single.status.last())
    return single, result


def ps(seconds):
    return "n/a" if seconds is None else "%.1f ps" % (seconds * 1e12)


def us(seconds):
    return "n/a" if seconds is None else "%.3f us" % (seconds * 1e6)


def judged(name, row, checks, figures):
    """Record a case from its named checks; every failed check is listed.

    A case that started a Single is also judged on every fcount count that
    the logic sampled.
    """
    checks = list(checks)
    for monitor in COUNTING:
        worst = monitor.worst()
        checks.append(("every sampled fcount count within the plant's counts about the edge",
                       worst is not None and worst == 0))
        figures += "; sampled fcount counts %s" % ("no samples" if worst is None else
                                                   "within the plant's" if worst == 0 else "off by up to %d" % worst)
    COUNTING.clear()
    failed = [label for label, ok in checks if not ok]
    text = figures + ("" if not failed else "; failed: " + ", ".join(failed))
    record(name, row, not failed, text)
    assert not failed, "%s: %s" % (name, text)


def outcome_text(outcomes):
    return " or ".join("band %d %s" % (b, "cal_fail" if f else "trim %d" % t) for b, t, f in sorted(
        outcomes, key=lambda o: (o[0], o[2], o[1] or 0)))


def frequency_at(parameters, band, code):
    return plant.Tuning(parameters.bands[band], parameters.vdd).at(plant.tap_level(parameters.vdd, code))[0]


def outside_scale(parameters, ratio=14):
    """Scale that puts the target below band 7 at tap 0, so outside every band."""
    return ratio * plant.FREF / frequency_at(parameters, 7, 0) * OUTSIDE_EVERY_BAND
