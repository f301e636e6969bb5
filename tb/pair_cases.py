# Logic bench cases, two skirl_logic on one release
import cocotb

import cases
import driver
from cases import judged, outside_scale, table, us
from driver import CAL_FAIL, LOCK, READY, RELEASE_TIMEOUT, TREF, now, wait_for, wait_time

PREFIXES = ("a_", "b_")


class Pair:
    def __init__(self, dut, parameters):
        self.dut = dut
        self.constants = driver.constants()
        self.instances = [driver.Instance(dut, p, 14, prefix) for p, prefix in zip(parameters, PREFIXES)]
        self.bench = driver.Bench(dut, self.instances)
        self.apbs = []
        self.status = []

    async def start(self, controls):
        for instance in self.instances:
            instance.fcount.value = 0
            instance.fdiv.value = 0
        self.bench.start()
        await cases.reset(self.dut, PREFIXES)
        self.apbs = [driver.Apb(self.dut, prefix) for prefix in PREFIXES]
        for apb, (control, manual) in zip(self.apbs, controls):
            await apb.write("NSEL", 14)
            if manual is not None:
                await apb.write("BAND", manual[0])
                await apb.write("TRIM", manual[1])
        self.status = [driver.StatusMonitor(apb) for apb in self.apbs]
        self.started = now()
        # start both on one edge, so that only their searches differ
        starts = [cocotb.start_soon(apb.write("CTRL", control)) for apb, (control, _) in zip(self.apbs, controls)]
        for task in starts:
            await task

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
    ready = [pair.instances[k].first("ready", 1, pair.started) for k in range(2)]
    releases = [instance.plant.releases for instance in pair.instances]
    checks = [("both calibrated", all(r is not None for r in ready)),
              ("searches of unequal length", None not in ready and abs(ready[0] - ready[1]) >= 8 * TREF),
              ("both released", all(releases)),
              ("released on one reference edge", all(releases) and releases[0][0] == releases[1][0]),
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
    timeout = pair.constants["RELEASE_TIMEOUT_CYCLES"] * TREF
    ended = await pair.until(lambda: pair.has(0, READY) and pair.has(1, READY), 5e-6)
    await wait_time(timeout + 0.5e-6)
    pair.stop()
    a, b = pair.instances
    status = [monitor.last() or 0 for monitor in pair.status]
    a_ready = a.first("ready", 1, pair.started)
    released = a.plant.releases[0] if a.plant.releases else None
    checks = [("both calibrations ended", ended), ("partner reports cal_fail", status[1] & CAL_FAIL),
              ("partner never released", not b.plant.releases),
              ("instance released", released is not None),
              ("released within the time-out", released is not None and a_ready is not None
               and released - a_ready <= timeout + 8 * TREF)]
    judged("two_instances_failed_partner", 18, checks, "STATUS 0x%02x and 0x%02x, release %s after ready%s" % (
        status[0], status[1], us(released - a_ready) if released is not None and a_ready else "never",
        ", by time-out" if status[0] & RELEASE_TIMEOUT else ""))
