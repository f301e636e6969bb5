# Plant driver and APB master for the logic bench
import functools
import json
import math
import os
import pathlib

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, Lock, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from skirl import model, plant

ROOT = pathlib.Path(__file__).resolve().parents[1]

FEMTO = 1e-15
TREF = plant.TREF

# longest interval between plant steps when nothing is due
HORIZON = 2e-9

# ready to sync_in through the AND of every ready, well outside the synchronisers' aperture
TIE_DELAY = 0.2e-9

# either side of a sampling edge, as in the synchroniser model (tb/skirl_synchronizer_stage.sv)
APERTURE = 50e-12

OUTPUTS = ("enable", "cal", "precharge", "regcode", "fine", "band", "trim", "na", "nb", "div_rst_n", "ready")
CONTROLS = set(OUTPUTS) - {"ready"}

# STATUS bits
LOCK, LOSS_OF_LOCK, CAL_FAIL, BUSY, RELEASE_TIMEOUT, READY, REF_LOST, LOCK_FAIL = (1 << k for k in range(8))
ADDRESS = dict(CTRL=0x00, NSEL=0x04, BAND=0x08, TRIM=0x0C, STATUS=0x10, KVCO=0x14, COUNT=0x18)

# KVCO fields
DCOUNT_MASK = 0xFFF
LEVEL_SHIFT, LEVEL_MASK = 16, 0x3F
LOW_PAIR = 1 << 24


def now():
    return get_sim_time("fs") * FEMTO


class Instance:
    """One skirl_logic and its plant, with the names of its ports."""

    def __init__(self, dut, parameters, ratio, prefix=""):
        self.dut = dut
        self.prefix = prefix
        self.plant = plant.Plant(parameters, ratio=ratio)
        self.parameters = parameters
        self.fcount = self.port("fcount")
        self.fdiv = self.port("fdiv")
        self.outputs = {name: self.port(name) for name in OUTPUTS}
        self.values = {name: None for name in OUTPUTS}
        self.changes = {name: [] for name in OUTPUTS}
        self.driven = {"fcount": None, "fdiv": None}
        self.trace = []
        self.fcount_rises = []

    def port(self, name):
        return getattr(self.dut, self.prefix + name)

    def drive(self):
        for name in ("fcount", "fdiv"):
            level = getattr(self.plant, name)
            if level != self.driven[name]:
                getattr(self, name).value = level
                self.driven[name] = level
                if name == "fcount" and level:
                    self.fcount_rises.append(self.plant.t)

    def read(self, t, names=OUTPUTS):
        self.trace.append((t, self.plant.vctrl, self.plant.vc1))
        changed = {}
        for name in names:
            handle = self.outputs[name]
            if not handle.value.is_resolvable:
                raise AssertionError("%s%s is %s at %.1f ns" % (self.prefix, name, handle.value, t * 1e9))
            value = int(handle.value)
            if value != self.values[name]:
                changed[name] = value
                self.values[name] = value
                self.changes[name].append((t, value))
        controls = {name: value for name, value in changed.items() if name in CONTROLS}
        if controls:
            self.plant.control(t, **controls)

    def first(self, name, value, after=0.0):
        """Time at which an output first took a value after a time."""
        for t, v in self.changes[name]:
            if t >= after and v == value:
                return t
        return None


class Bench:
    """Reference clock and plants, stepped from event to event beside the logic."""

    def __init__(self, dut, instances, ref_port="ref_clk", tie=()):
        self.dut = dut
        self.instances = instances
        self.tie = list(tie)
        self.ref = getattr(dut, ref_port)
        self.reference = None
        self.task = None
        self.last_edges = []
        self.scheduled = [None] * len(self.tie)
        self.pending = []

    def start(self):
        t = now()
        self.reference = plant.Reference(start=TREF * (math.floor(t / TREF) + 1))
        for instance in self.instances:
            instance.plant.advance(t)
        self.ref.value = 0
        self.task = cocotb.start_soon(self.run())

    def stop_reference(self):
        self.reference.running = False

    def restart_reference(self):
        t = now()
        self.reference.next = TREF * (math.floor(t / TREF) + 1)
        self.reference.rising = True
        self.reference.running = True

    async def run(self):
        ticks = get_sim_time("fs")
        while True:
            t = ticks * FEMTO
            due = t + 0.5 * FEMTO
            for instance in self.instances:
                instance.plant.fire(due)
            edge = None
            if self.reference.next_time() <= due:
                _, edge = self.reference.take()
                self.ref.value = int(edge)
                self.last_edges.append(t)
                for instance in self.instances:
                    instance.plant.reference(t, edge)
            for instance in self.instances:
                instance.drive()
            await ReadOnly()

            # outputs move on reference edges, and div_rst_n also with the watchdog
            for instance in self.instances:
                instance.read(t, OUTPUTS if edge is not None else ("div_rst_n",))

            # inputs tied to outputs follow after the gate between them
            for k, (handle, instance, name) in enumerate(self.tie):
                value = instance.values[name]
                if value is not None and value != self.scheduled[k]:
                    self.scheduled[k] = value
                    self.pending.append((round((t + TIE_DELAY) / FEMTO), k, value))
            following = min([self.reference.next_time(), t + HORIZON]
                            + [instance.plant.next_event() for instance in self.instances])
            step = max(1, round(following / FEMTO) - ticks)
            if self.pending:
                step = max(1, min(step, min(due for due, _, _ in self.pending) - ticks))
            await Timer(step, unit="fs")
            ticks += step

            # write the tied inputs that are due, which ReadOnly does not allow earlier
            for due, k, value in [entry for entry in self.pending if entry[0] <= ticks]:
                self.tie[k][0].value = value
            self.pending = [entry for entry in self.pending if entry[0] > ticks]


class Apb:
    """APB master on ref_clk, shared by the case and its lock monitor."""

    def __init__(self, dut, prefix=""):
        self.dut = dut
        self.prefix = prefix
        self.clock = dut.ref_clk
        self.lock = Lock()
        for name, value in (("psel", 0), ("penable", 0), ("pwrite", 0), ("paddr", 0), ("pwdata", 0)):
            self.port(name).value = value

    def port(self, name):
        return getattr(self.dut, self.prefix + name)

    async def transfer(self, address, write, data=0):
        async with self.lock:
            await RisingEdge(self.clock)
            self.port("psel").value = 1
            self.port("penable").value = 0
            self.port("pwrite").value = int(write)
            self.port("paddr").value = address
            self.port("pwdata").value = data
            await RisingEdge(self.clock)
            self.port("penable").value = 1
            await FallingEdge(self.clock)
            if not self.port("pready").value.is_resolvable or int(self.port("pready").value) != 1:
                raise AssertionError("pready is %s" % self.port("pready").value)
            value = self.port("prdata").value
            error = int(self.port("pslverr").value)
            await RisingEdge(self.clock)
            self.port("psel").value = 0
            self.port("penable").value = 0
        if not value.is_resolvable:
            raise AssertionError("prdata is %s reading 0x%02x" % (value, address))
        return int(value), error

    async def read(self, name):
        value, error = await self.transfer(ADDRESS[name], False)
        if error:
            raise AssertionError("pslverr reading %s" % name)
        return value

    async def write(self, name, data):
        _, error = await self.transfer(ADDRESS[name], True, data)
        if error:
            raise AssertionError("pslverr writing %s" % name)


class StatusMonitor:
    """STATUS read every few reference cycles, with the time each bit changed."""

    def __init__(self, apb, gap=2):
        self.apb = apb
        self.gap = gap
        self.samples = []
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        while True:
            value = await self.apb.read("STATUS")
            self.samples.append((now(), value))
            for _ in range(self.gap):
                await RisingEdge(self.apb.clock)

    def rises(self, bit, after=0.0):
        """Time of the first sample with the bit set after a time, and of the sample before it."""
        previous = after
        for t, value in self.samples:
            if t < after:
                continue
            if value & bit:
                return t, previous
            previous = t
        return None, None

    def falls(self, bit, after=0.0):
        for t, value in self.samples:
            if t >= after and not value & bit:
                return t
        return None

    def last(self):
        return self.samples[-1][1] if self.samples else None

    def stop(self):
        self.task.cancel()


class WindowMonitor:
    """Edge count of every window that the lock detector judges, read at the window's last edge."""

    def __init__(self, dut):
        self.clock = dut.ref_clk
        self.detector = dut.sequencer.lock_detector
        self.counts = []
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await RisingEdge(self.clock)
            judged = (self.detector.run.value, self.detector.window_end.value, self.detector.window_edges.value)
            if all(value.is_resolvable for value in judged) and int(judged[0]) and int(judged[1]):
                self.counts.append((now(), int(judged[2])))

    def stop(self):
        self.task.cancel()


class CountMonitor:
    """The fcount count that the logic has sampled, at every reference rising edge.

    The count read at edge k is the Gray code that the first stage took at
    edge k - 2.  It must lie between the plant's count of fcount edges up to
    APERTURE before that edge and up to APERTURE after it, less the one edge
    by which the Gray register lags, whatever the model drew.
    """

    def __init__(self, dut, instance):
        self.clock = dut.ref_clk
        self.value = dut.frequency_counter.value
        self.instance = instance
        self.samples = []
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await RisingEdge(self.clock)
            if self.value.value.is_resolvable:
                self.samples.append((now(), int(self.value.value)))

    def worst(self):
        """Largest distance of a sampled count outside its interval, or None before any fcount edge."""
        rises = np.array(self.instance.fcount_rises)
        if rises.size < 2 or len(self.samples) < 3:
            return None
        modulus = 1 << len(self.value)
        worst = 0
        for k in range(2, len(self.samples)):
            taken = self.samples[k - 2][0]
            low = int(np.searchsorted(rises, taken - APERTURE, side="right")) - 1
            high = int(np.searchsorted(rises, taken + APERTURE, side="right")) - 1
            if high < 1:
                continue
            value = self.samples[k][1]
            below = (low - value) % modulus
            above = (value - high) % modulus
            if (value - low) % modulus <= high - low:
                continue
            worst = max(worst, min(below, above))
        return worst

    def stop(self):
        self.task.cancel()


async def wait_for(condition, limit, clock, step=4):
    """Wait in reference cycles until condition() holds, at most limit seconds of simulation."""
    end = now() + limit
    while not condition():
        if now() > end:
            return False
        for _ in range(step):
            await RisingEdge(clock)
    return True


async def wait_time(seconds):
    await Timer(round(seconds / FEMTO), unit="fs")


# calibration rule on the plant's own counts

def count(p, band, code, cycles, scale=1.0):
    """fcount cycles over a window at a tap, with the regulator following the tap."""
    tuning = plant.Tuning(p.bands[band], p.vdd)
    frequency, _ = tuning.at(plant.tap_level(p.vdd, code))
    return scale * frequency * cycles * TREF / 4


class Unrounded(Exception):
    """A count that decide() read before its rounding was chosen."""


class RoundedCounts:
    """Counts with a chosen rounding each, raising Unrounded for any other."""

    def __init__(self, chosen):
        self.chosen = chosen

    def __getitem__(self, key):
        if key not in self.chosen:
            raise Unrounded(key)
        return self.chosen[key]


def rule(p, ratio, manual_band=None):
    """Band, trim and cal_fail that the calibration must choose, with every count rounding.

    Each window count may come out at its value rounded either way, whatever
    the others do, so the answer is the set of outcomes over every rounding of
    the counts that the decision reads.
    """
    outcomes = set()
    exact = {(b, c, n): count(p, b, c, n) for b in range(8) for c in (0, 2, 4, 6) for n in (32, 64)}
    pending = [{}]
    while pending:
        chosen = pending.pop()
        try:
            outcomes.add(decide(RoundedCounts(chosen), ratio, manual_band))
        except Unrounded as read:
            key = read.args[0]
            for value in {math.floor(exact[key]), math.ceil(exact[key])}:
                pending.append({**chosen, key: value})
    return outcomes, exact


def decide(counts, ratio, manual_band=None):
    target = 8 * ratio
    if manual_band is None:
        code = 0
        for bit in (4, 2, 1):
            if counts[(code | bit, 4, 32)] > target:
                code |= bit
        candidates = [code] + ([code + 1] if code < 7 else [])
        band = min(candidates, key=lambda b: (abs(counts[(b, 4, 32)] - target), b))
    else:
        band = manual_band
    _, dcount, inside = kvco_chord(counts, band, ratio)
    failed = not inside or dcount <= 0
    trim = None if failed else model.trim_code(ratio, dcount)
    return band, trim, failed


def kvco_chord(counts, band, ratio):
    """Low pair, dcount and whether 16 N lies on the chord, from one band's counts.

    The chord runs from tap 2 to tap 6, or from tap 0 to tap 4 (2 c4 - c0)
    when the tap-2 count already lies at or above 16 N.
    """
    target = 16 * ratio
    c2 = counts[(band, 2, 64)]
    if target <= c2:
        c0, c4 = counts[(band, 0, 64)], 2 * counts[(band, 4, 32)]
        return True, c4 - c0, c0 < target
    c6 = counts[(band, 6, 64)]
    return False, c6 - c2, c2 < target < c6


# results

RECORDED = set()


def record(name, row, passed, figures, crashed=False):
    RECORDED.add(name)
    path = os.environ.get("SKIRL_RESULTS")
    line = json.dumps(dict(name=name, row=row, passed=bool(passed), figures=figures, crashed=crashed))
    if path:
        with open(path, "a") as handle:
            handle.write(line + "\n")
    cocotb.log.info("%s (row %s): %s, %s", name, row, "pass" if passed else "FAIL", figures)


def case(name, row):
    """Run a case so that it always leaves a record.

    A failed assertion before the case's own checks is a failed check, for
    example an unknown output; any other exception is a crash of the bench.
    """
    def wrap(function):
        @functools.wraps(function)
        async def guarded(dut):
            try:
                await function(dut)
            except AssertionError as error:
                if name not in RECORDED:
                    record(name, row, False, "stopped: %s" % error)
                raise
            except Exception as error:
                record(name, row, False, "crashed: %s: %s" % (type(error).__name__, error), crashed=True)
                raise
        return guarded
    return wrap
