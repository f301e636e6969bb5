# Logic bench cases, two skirl_logic on one release
import cocotb

import cases
import driver
from cases import RELEASE_CYCLES, RELEASE_TIMEOUT_CYCLES, judged, outside_scale, table, us
from driver import CAL_FAIL, LOCK, READY, RELEASE_TIMEOUT, TREF, now, wait_for, wait_time

# The time-out starts with ready, so only the sequencer's own edge lies between; allow the
# synchroniser's two cycles on top.
TIMEOUT_SLACK = 2

PREFIXES = ("a_", "b_")


class Pair:
    def __init__(self, dut, parameters):
        self.dut = dut
        self.instances = [driver.Instance(dut, p, 14, prefix) for p, prefix in zip(parameters, PREFIXES)]
        self.bench = driver.Bench(dut, self.instances)
        self.apbs = []
        self.status = []

    async def start(self, controls):
        """controls holds (CTRL, manual band and trim or None) for each instance, or None for one left off."""
        for instance in self.instances:
            instance.fcount.value = 0
            instance.fdiv.value = 0
        self.bench.start()
        await cases.reset(self.dut, PREFIXES)
        self.apbs = [driver.Apb(self.dut, prefix) for prefix in PREFIXES]
        for apb, control in zip(self.apbs, controls):
            await apb.write("NSEL", 14)
            if control is not None and control[1] is not None:
                await apb.write("BAND", control[1][0])
                await apb.write("TRIM", control[1][1])
        self.status = [driver.StatusMonitor(apb) for apb in self.apbs]
        self.started = now()
        # start both on one edge, so that only their searches differ
        starts = [cocotb.start_soon(apb.write("CTRL", control[0]))
                  for apb, control in zip(self.apbs, controls) if control is not None]
        for task in starts:
            await task

    def released(self, k):
        return self.instances[k].first("div_rst_n", 1, self.started)

    def ready(self, k):
        return self.instances[k].first("ready", 1, self.started)

    def has(self, k, bit):
        value = self.status[k].last()
        return value is not None and bool(value & bit)

    async def until(self, condition, limit):
        return await wait_for(condition, limit, self.dut.ref_clk)

    def stop(self):
        for monitor in self.status:
            monitor.stop()


@cocotb.test()
@driver.case("two_instances_unequal_search", 18)
async def unequal_searches(dut):
    base = table()
    outcomes, _ = driver.rule(base, 14)
    band, trim, _ = sorted(outcomes)[0]
    pair = Pair(dut, [base, base])
    await pair.start([(0b111, (band, trim)), (0b011, None)])
    both = await pair.until(lambda: pair.has(0, LOCK) and pair.has(1, LOCK), 8e-6)
    pair.stop()
    ready = [pair.ready(k) for k in range(2)]
    releases = [instance.plant.releases for instance in pair.instances]
    released = [pair.released(k) for k in range(2)]
    checks = [("both calibrated", all(r is not None for r in ready)),
              ("searches of unequal length", None not in ready and abs(ready[0] - ready[1]) >= 8 * TREF),
              ("both released", all(releases)),
              ("released on one reference edge", all(releases) and releases[0][0] == releases[1][0]),
              ("released on the third ref edge after the later ready", None not in ready + released
               and round((released[0] - max(ready)) / TREF) == RELEASE_CYCLES),
              ("both locked", both)]
    judged("two_instances_unequal_search", 18, checks, "ready at %s and %s after start, released at %s and %s" % (
        *(us(r - pair.started) if r is not None else "never" for r in ready),
        *(us(r[0] - pair.started) if r else "never" for r in releases)))


@cocotb.test()
@driver.case("two_instances_failed_partner", 18)
async def failed_partner(dut):
    base = table()
    pair = Pair(dut, [base, base.scaled(outside_scale(base))])
    await pair.start([(0b011, None), (0b011, None)])
    timeout = RELEASE_TIMEOUT_CYCLES * TREF
    ended = await pair.until(lambda: pair.has(0, READY) and pair.has(1, READY), 5e-6)
    await wait_time(timeout + 0.5e-6)
    pair.stop()
    a, b = pair.instances
    status = [monitor.last() or 0 for monitor in pair.status]
    ready = [pair.ready(k) for k in range(2)]
    released = pair.released(0)
    cycles = None if None in ready or released is None else round((released - max(ready)) / TREF)
    checks = [("both calibrations ended", ended), ("partner reports cal_fail", status[1] & CAL_FAIL),
              ("partner never released", not b.plant.releases),
              ("instance released", released is not None),
              ("released by sync_in, on the third ref edge after the later ready", cycles == RELEASE_CYCLES),
              ("no release time-out", not status[0] & RELEASE_TIMEOUT)]
    judged("two_instances_failed_partner", 18, checks, "STATUS 0x%02x and 0x%02x, release %s cycles after the "
           "later ready" % (status[0], status[1], cycles))


@cocotb.test()
@driver.case("two_instances_partner_never_ready", 23)
async def partner_never_ready(dut):
    base = table()
    pair = Pair(dut, [base, base])
    await pair.start([(0b011, None), None])
    locked = await pair.until(lambda: pair.has(0, LOCK), 8e-6)
    pair.stop()
    a, b = pair.instances
    status = pair.status[0].last() or 0
    ready, released = pair.ready(0), pair.released(0)
    cycles = None if ready is None or released is None else round((released - ready) / TREF)
    checks = [("partner never raised ready", pair.ready(1) is None),
              ("instance calibrated", ready is not None),
              ("released %d to %d cycles after its ready" % (RELEASE_TIMEOUT_CYCLES,
                                                            RELEASE_TIMEOUT_CYCLES + TIMEOUT_SLACK),
               cycles is not None and RELEASE_TIMEOUT_CYCLES <= cycles <= RELEASE_TIMEOUT_CYCLES + TIMEOUT_SLACK),
              ("release_timeout set", status & RELEASE_TIMEOUT), ("locked after the release", locked)]
    judged("two_instances_partner_never_ready", 23, checks, "release %s cycles after ready, STATUS 0x%02x" % (
        cycles, status))
