# Logic bench cases, one skirl_logic
import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

import cases
import driver
from cases import (CALIBRATION_CYCLES, CALIBRATIONS_WITHOUT_LOCK, LOCK_BUDGET, LOCK_WINDOW_CYCLES,
                   RELEASE_CYCLES, REPORT_CYCLES, UNLOCKED_CYCLES, WAKE_CYCLES, WATCHDOG_EDGES, Single,
                   cold_start, frequency_at, judged, outcome_text, outside_scale, ps, table, us)
from driver import BUSY, CAL_FAIL, LOCK, LOCK_FAIL, LOSS_OF_LOCK, READY, REF_LOST, TREF, now, wait_time
from skirl import plant

HALF_TAP = 0.018
SMALL_OFFSET = 3e-3
EDGE_MARGIN = 0.03
FREQUENCY_JUMP = 1.2
FORCED_OFFSETS = (-50e-12, -25e-12, 0.0, 25e-12, 50e-12)
FORCED_WINDOWS = 4

# The filter's own charge sharing after the last pump pulse takes about
# 20 R C2 to fall below 1 uV, so its drift is judged from then on.
HOLD_SETTLE = 60e-9

# VCTRL from the last ref edge to the hold, and its drift once held
HOLD_MOVEMENT = 5e-3
HOLD_DRIFT = 1e-3

# the watchdog must hold at the fastest fcount of the counts
FAST_FCOUNT = 2.6e9
FCOUNT_LIMIT = 2.5e9

# time that the logic is watched after it has settled in a failure
SETTLED_WATCH = 2e-6


def lock_checks(result, ratio):
    checks = [("lock", result["locked"])]
    if not result["locked"]:
        return checks, "no lock (STATUS 0x%02x), rule %s" % (result.get("status") or 0,
                                                              outcome_text(result["outcomes"]))
    chosen = (result["band"], result["trim"], False)
    checks += [("band and trim of the rule", chosen in result["outcomes"]),
               ("lock after the acquisition wait", result["acquisition"] >= result["wait"]),
               ("settled value found", result["departure"] is not None),
               ("phase error within 20 ps of settled from the lock flag on",
                result["departure"] is not None and result["departure"] <= cases.BAND_PHASE),
               ("no loss of lock", not result["status"] & LOSS_OF_LOCK),
               ("released on the third ref edge after ready", result["release_cycles"] == RELEASE_CYCLES),
               ("no watchdog trip", not result["tripped"])]
    figures = ("N = %d, band %d, trim %d (rule %s), lock flag %s from enable, %s after release "
               "(wait %s), settled %s, largest departure from the flag on %s, lock time %s, "
               "precharge %.2f mV from the lock point, released %s cycles after ready" % (
                   ratio, result["band"], result["trim"], outcome_text(result["outcomes"]),
                   us(result["flag_time"]), us(result["acquisition"]), us(result["wait"]),
                   ps(result["settled"]), ps(result["departure"]), us(result["lock_time"]),
                   1e3 * (result["precharge_error"] or 0.0), result["release_cycles"]))
    return checks, figures


async def run_cold(dut, ratio):
    _, result = await cold_start(dut, table(), ratio)
    checks, figures = lock_checks(result, ratio)
    judged("cold_start_n%d" % ratio, 7, checks, figures)


@cocotb.test()
@driver.case("cold_start_n12", 7)
async def cold_start_n12(dut):
    await run_cold(dut, 12)


@cocotb.test()
@driver.case("cold_start_n13", 7)
async def cold_start_n13(dut):
    await run_cold(dut, 13)


@cocotb.test()
@driver.case("cold_start_n14", 7)
async def cold_start_n14(dut):
    await run_cold(dut, 14)


# lock point below tap 2, on the plant of the model bench at ff

FF_TABLE = driver.ROOT / "tests" / "cases" / "plant_ff_n12.toml"


@cocotb.test()
@driver.case("lock_point_below_tap2", 7)
async def lock_point_below_tap2(dut):
    parameters = plant.PlantParameters.from_toml(FF_TABLE)
    ratio = 12
    single, result = await cold_start(dut, parameters, ratio)
    checks, figures = lock_checks(result, ratio)
    outcomes, exact = driver.rule(parameters, ratio)
    band = sorted(outcomes)[0][0]
    kvco = await single.apb.read("KVCO")
    c0, c2 = exact[(band, 0, 64)], exact[(band, 2, 64)]
    dcount = 2 * exact[(band, 4, 32)] - c0
    expected_level = 16 * (16 * ratio - c0) / (c2 - c0)
    level = (kvco >> driver.LEVEL_SHIFT) & driver.LEVEL_MASK
    checks = [("case sets up a lock point below tap 2",
               all(16 * ratio < exact[(b, 2, 64)] for b, _, _ in outcomes))] + checks
    checks += [("KVCO low pair set", kvco & driver.LOW_PAIR),
               ("KVCO dcount within 2 of the plant's 2 c4 - c0", abs((kvco & driver.DCOUNT_MASK) - dcount) <= 2),
               ("KVCO precharge level within 1 of the plant's", abs(level - expected_level) <= 1)]
    judged("lock_point_below_tap2", 7, checks, "%s; KVCO 0x%07x, dcount %d (%.1f expected), level %d (%.1f "
           "expected)" % (figures, kvco, kvco & driver.DCOUNT_MASK, dcount, level, expected_level))


# precharge away from the lock point

def expected_level_error(parameters, ratio):
    """Precharge level of the calibration's rule less the lock point, from the exact counts."""
    outcomes, exact = driver.rule(parameters, ratio)
    band = sorted(outcomes)[0][0]
    c0, c2, c4, c6 = (exact[(band, 0, 64)], exact[(band, 2, 64)], 2 * exact[(band, 4, 32)],
                      exact[(band, 6, 64)])
    target = 16 * ratio
    floor, ceiling = 16, 48
    if target < c2:
        level, floor, ceiling = 16 * (target - c0) / (c2 - c0), 0, 16
    elif c2 < c4 < c6 and target <= c4:
        level = 16 + 16 * (target - c2) / (c4 - c2)
    elif c2 < c4 < c6:
        level = 32 + 16 * (target - c4) / (c6 - c4)
    else:
        level = 16 + 32 * (target - c2) / (c6 - c2)
    level = min(max(round(level), floor), ceiling)
    voltage = parameters.vdd * (0.54 + 0.036 * level / 8)
    lock = plant.Plant(parameters, ratio).lock_vctrl(band, ratio)
    return voltage - lock


async def run_offset(dut, name, offset):
    base = table()
    ratio = 14
    extra = max(0.0, offset - abs(expected_level_error(base, ratio)))
    _, result = await cold_start(dut, base.replace(precharge_error=extra), ratio)
    checks, figures = lock_checks(result, ratio)
    checks = [c for c in checks if c[0] != "band and trim of the rule"]
    if result["locked"]:
        checks.append(("lock within 3 us of enable", result["lock_time"] is not None
                       and result["lock_time"] <= LOCK_BUDGET))
    judged(name, 14, checks, "offset asked %.2f mV; " % (offset * 1e3) + figures)


@cocotb.test()
@driver.case("precharge_half_tap", 14)
async def precharge_half_tap(dut):
    await run_offset(dut, "precharge_half_tap", HALF_TAP * table().vdd)


@cocotb.test()
@driver.case("precharge_3mv", 14)
async def precharge_3mv(dut):
    await run_offset(dut, "precharge_3mv", SMALL_OFFSET)


# band edges

def edge_scale(parameters, band, inside, ratio=14):
    """Scale that puts the target just inside or just outside band 0 (tap 6) or band 7 (tap 0)."""
    target = ratio * plant.FREF
    if band == 0:
        edge = frequency_at(parameters, 0, 6)
        return target / edge * (1 + EDGE_MARGIN if inside else 1 - EDGE_MARGIN)
    edge = frequency_at(parameters, 7, 0)
    return target / edge * (1 - EDGE_MARGIN if inside else 1 + EDGE_MARGIN)


async def calibrate_only(dut, parameters, ratio, limit=4e-6):
    single = Single(dut, parameters, ratio)
    await single.start(ratio)
    ended = await single.calibrated(limit)
    await wait_time(1e-6)
    single.status.stop()
    return single, ended


async def run_edge(dut, band, inside):
    base = table()
    ratio = 14
    scale = edge_scale(base, band, inside)
    scaled = base.scaled(scale)
    outcomes, _ = driver.rule(scaled, ratio)
    single, ended = await calibrate_only(dut, scaled, ratio)
    status = single.status.last() or 0
    chosen_band = single.instance.values["band"]
    failed = bool(status & CAL_FAIL)
    wanted = [(o[0], o[2]) for o in outcomes]
    checks = [("case sets up the intended edge", all(b == band and f == (not inside) for b, f in wanted)),
              ("calibration ended", ended), ("no watchdog trip", not single.tripped()),
              ("band or cal_fail of the rule", (chosen_band, failed) in wanted
               and (failed or (chosen_band, single.instance.values["trim"], False) in outcomes))]
    if failed:
        checks.append(("loop left open", not single.plant.releases))
    name = "band%d_%s" % (band, "inside" if inside else "outside")
    judged(name, 7, checks, "frequencies x %.4f, band %d, %s, rule %s" % (
        scale, chosen_band, "cal_fail" if failed else "trim %d" % single.instance.values["trim"],
        outcome_text(outcomes)))


@cocotb.test()
@driver.case("band0_inside", 7)
async def band0_inside(dut):
    await run_edge(dut, 0, True)


@cocotb.test()
@driver.case("band0_outside", 7)
async def band0_outside(dut):
    await run_edge(dut, 0, False)


@cocotb.test()
@driver.case("band7_inside", 7)
async def band7_inside(dut):
    await run_edge(dut, 7, True)


@cocotb.test()
@driver.case("band7_outside", 7)
async def band7_outside(dut):
    await run_edge(dut, 7, False)


@cocotb.test()
@driver.case("outside_every_band", 7)
async def outside_every_band(dut):
    base = table()
    ratio = 14
    scale = outside_scale(base, ratio)
    single, ended = await calibrate_only(dut, base.scaled(scale), ratio)
    await wait_time(1e-6)
    status = single.status.last() or 0
    checks = [("calibration ended", ended), ("cal_fail", status & CAL_FAIL),
              ("loop left open", not single.plant.releases), ("no lock", not status & LOCK),
              ("not busy", not status & BUSY), ("no watchdog trip", not single.tripped())]
    judged("outside_every_band", 7, checks, "frequencies x %.3f, STATUS 0x%02x" % (scale, status))


# stopped clocks

@cocotb.test()
@driver.case("fcount_stopped_in_search", 8)
async def fcount_stopped_in_search(dut):
    single = Single(dut, table(), 14)
    await single.start(14)
    await wait_time((WAKE_CYCLES + 20) * TREF)
    single.plant.fcount_stopped = True
    stopped_at = now()
    ended = await single.calibrated(4e-6)
    status = single.status.last() or 0
    single.status.stop()
    single.plant.fcount_stopped = False
    checks = [("calibration ended", ended), ("cal_fail", status & CAL_FAIL),
              ("loop left open", not single.plant.releases)]
    judged("fcount_stopped_in_search", 8, checks, "fcount stopped %.0f ns after start, ready %s later, "
           "STATUS 0x%02x" % ((stopped_at - single.started) * 1e9,
                              us(single.status.rises(READY, stopped_at)[0] - stopped_at if ended else None),
                              status))


@cocotb.test()
@driver.case("fdiv_stopped_in_lock", 8)
async def fdiv_stopped_in_lock(dut):
    single = Single(dut, table(), 14)
    await single.start(14)
    locked = await single.locked()
    checks = [("lock before the stop", locked)]
    figures = "no lock"
    if locked:
        await wait_time(0.2e-6)
        single.plant.fdiv_stopped = True
        stopped_at = now()
        limit = 3 * LOCK_WINDOW_CYCLES * TREF
        seen = await single.until(lambda: single.has(LOSS_OF_LOCK) and not single.has(LOCK), limit + 0.1e-6)
        dropped, _ = single.status.rises(LOSS_OF_LOCK, stopped_at)
        checks += [("loss of lock and lock cleared", seen),
                   ("within three windows", seen and dropped is not None and dropped - stopped_at <= limit + 8 * TREF)]
        figures = "loss of lock %s after fdiv stopped" % (us(dropped - stopped_at) if dropped else "never")
    single.status.stop()
    judged("fdiv_stopped_in_lock", 8, checks, figures)


@cocotb.test()
@driver.case("fdiv_near_reference", 8)
async def fdiv_near_reference(dut):
    single = Single(dut, table(), 14)
    await single.start(14)
    locked = await single.locked()
    checks = [("lock before forcing fdiv", locked)]
    held = []
    if locked:
        await wait_time(0.2e-6)
        for offset in FORCED_OFFSETS:
            await FallingEdge(dut.ref_clk)
            single.plant.force_fdiv(offset)
            begun = now()
            await wait_time(FORCED_WINDOWS * LOCK_WINDOW_CYCLES * TREF)
            lost, _ = single.status.rises(LOSS_OF_LOCK, begun)
            held.append((offset, lost is None and single.has(LOCK)))
            if not held[-1][1]:
                break
        single.plant.force_fdiv(None)
    single.status.stop()
    for k, offset in enumerate(FORCED_OFFSETS):
        ok = k < len(held) and held[k][1]
        checks.append(("fdiv %+.0f ps keeps 32 edges a window%s" % (
            offset * 1e12, "" if k < len(held) else " (not reached)"), ok))
    judged("fdiv_near_reference", 8, checks, "offsets %s ps, %d windows each" % (
        ", ".join("%+.0f" % (o * 1e12) for o in FORCED_OFFSETS), FORCED_WINDOWS))


async def run_miscount(dut, name, change):
    """In lock, fdiv with one edge too few or too many in every window must lose lock."""
    single = Single(dut, table(), 14)
    await single.start(14)
    locked = await single.locked()
    checks = [("lock before forcing fdiv", locked)]
    figures = "no lock"
    if locked:
        await wait_time(0.2e-6)
        await FallingEdge(dut.ref_clk)
        windows = driver.WindowMonitor(dut)
        single.plant.force_fdiv(0.0, every=LOCK_WINDOW_CYCLES, change=change)
        begun = now()
        limit = 3 * LOCK_WINDOW_CYCLES * TREF
        seen = await single.until(lambda: single.has(LOSS_OF_LOCK) and not single.has(LOCK), limit + 0.1e-6)
        dropped, _ = single.status.rises(LOSS_OF_LOCK, begun)
        single.plant.force_fdiv(None)
        windows.stop()
        wanted = LOCK_WINDOW_CYCLES + change
        read = [count for t, count in windows.counts if t > begun]
        checks += [("the detector reads %d edges in a window" % wanted, wanted in read),
                   ("loss of lock and lock cleared", seen),
                   ("within three windows", seen and dropped is not None and dropped - begun <= limit + 8 * TREF)]
        figures = "%d edges forced a window, the detector read %s, loss of lock %s after" % (
            wanted, ", ".join(str(count) for count in read) or "none", us(dropped - begun) if dropped else "never")
    single.status.stop()
    judged(name, 8, checks, figures)


@cocotb.test()
@driver.case("fdiv_one_edge_short", 8)
async def fdiv_one_edge_short(dut):
    await run_miscount(dut, "fdiv_one_edge_short", -1)


@cocotb.test()
@driver.case("fdiv_one_edge_over", 8)
async def fdiv_one_edge_over(dut):
    await run_miscount(dut, "fdiv_one_edge_over", 1)


# changes in lock

@cocotb.test()
@driver.case("frequency_jump", 2)
async def frequency_jump(dut):
    base = table()
    ratio = 14
    single = Single(dut, base, ratio)
    await single.start(ratio)
    locked = await single.locked()
    checks = [("lock before the jump", locked)]
    figures = "no first lock"
    if locked:
        await wait_time(0.2e-6)
        single.plant.scale = FREQUENCY_JUMP
        jumped = now()
        lost = await single.until(lambda: single.has(LOSS_OF_LOCK), 2e-6)
        relocked = lost and await single.until(lambda: single.has(LOCK), 6e-6)
        outcomes, _ = driver.rule(base.scaled(FREQUENCY_JUMP), ratio)
        chosen = (single.instance.values["band"], single.instance.values["trim"], False)
        sticky = single.has(LOSS_OF_LOCK)
        await single.apb.write("STATUS", LOSS_OF_LOCK)
        await wait_time(4 * 3 * TREF)
        cleared = not single.has(LOSS_OF_LOCK)
        checks += [("loss of lock", lost), ("recalibrated and locked again", relocked),
                   ("no watchdog trip", not single.tripped()),
                   ("band and trim of the rule for the new plant", relocked and chosen in outcomes),
                   ("loss of lock still set after relock", sticky), ("loss of lock cleared by writing 1", cleared)]
        lost_at, _ = single.status.rises(LOSS_OF_LOCK, jumped)
        relock_at, _ = single.status.rises(LOCK, lost_at) if lost_at else (None, None)
        figures = ("frequencies x %.2f, loss of lock %s after the jump, relock %s after it, band %d, trim %d "
                   "(rule %s)" % (FREQUENCY_JUMP, us(lost_at - jumped if lost_at else None),
                                  us(relock_at - jumped if relock_at else None), chosen[0], chosen[1],
                                  outcome_text(outcomes)))
    single.status.stop()
    judged("frequency_jump", 2, checks, figures)


@cocotb.test()
@driver.case("nsel_while_running", 13)
async def nsel_while_running(dut):
    base = table()
    single = Single(dut, base, 14)
    await single.start(14)
    locked = await single.locked()
    checks = [("lock at N = 14", locked)]
    figures = "no first lock"
    if locked:
        await wait_time(0.2e-6)
        single.plant.ratio = 12
        written = now()
        await single.apb.write("NSEL", 12)
        restarted = await single.until(lambda: single.has(BUSY) and not single.has(LOCK), 0.2e-6)
        unlocked = now()
        relocked = await single.until(lambda: single.has(LOCK), 6e-6)
        outcomes, _ = driver.rule(base, 12)
        values = single.instance.values
        chosen = (values["band"], values["trim"], False)
        checks += [("recalibration started", restarted), ("locked at N = 12", relocked),
                   ("no watchdog trip", not single.tripped()),
                   ("divider port N = 12", 4 * values["na"] + values["nb"] == 12),
                   ("band and trim of the rule for N = 12", chosen in outcomes)]
        relock_at, _ = single.status.rises(LOCK, unlocked)
        figures = "relock %s after the write, band %d, trim %d (rule %s), na %d, nb %d" % (
            us(relock_at - written if relock_at else None), chosen[0], chosen[1], outcome_text(outcomes),
            values["na"], values["nb"])
    single.status.stop()
    judged("nsel_while_running", 13, checks, figures)


def charge_voltage(instance, t):
    """VCTRL once C1 and C2 have shared their charge, from the plant state at or before t."""
    p = instance.parameters
    entries = [entry for entry in instance.trace if entry[0] <= t]
    if not entries:
        return None
    _, vctrl, vc1 = entries[-1]
    return (p.c1 * vc1 + p.c2 * vctrl) / (p.c1 + p.c2)


async def run_reference_stop(dut, name, parameters, ratio):
    single = Single(dut, parameters, ratio)
    await single.start(ratio)
    locked = await single.locked()
    checks = [("lock before the stop", locked)]
    figures = "no lock"
    if locked:
        await wait_time(0.2e-6)
        single.status.stop()
        tripped_before = single.tripped()
        single.bench.stop_reference()
        stopped = now()
        await wait_time(1e-6)
        instance = single.instance
        held_at = instance.first("div_rst_n", 0, stopped)
        last_change = max(t for t in single.bench.last_edges if t <= stopped)
        moved = None
        if held_at is not None:
            moved = charge_voltage(instance, held_at) - charge_voltage(instance, last_change)
        samples = [v for t, v, _ in instance.trace if held_at is not None and t >= held_at + HOLD_SETTLE]
        drift = max(abs(v - samples[0]) for v in samples) if samples else None
        counted = None if held_at is None else sum(1 for t in instance.fcount_rises if last_change < t <= held_at)
        single.bench.restart_reference()
        for _ in range(4):
            await RisingEdge(dut.ref_clk)
        status = await single.apb.read("STATUS")
        checks += [("no watchdog trip while ref ran", not tripped_before),
                   ("detector held in reset", held_at is not None),
                   ("held on fcount edge %d or %d after the last ref edge" % WATCHDOG_EDGES,
                    counted in WATCHDOG_EDGES),
                   ("VCTRL moved at most %.0f mV from the last ref edge to the hold" % (HOLD_MOVEMENT * 1e3),
                    moved is not None and abs(moved) <= HOLD_MOVEMENT),
                   ("VCTRL holds within %.0f mV once held" % (HOLD_DRIFT * 1e3),
                    drift is not None and drift <= HOLD_DRIFT),
                   ("lock cleared", not status & LOCK), ("loss of lock set", status & LOSS_OF_LOCK),
                   ("ref_lost set", status & REF_LOST)]
        single.status = driver.StatusMonitor(single.apb)
        relocked = await single.until(lambda: single.has(LOCK), 6e-6)
        checks.append(("locked again after ref returns", relocked))
        single.status.stop()
        figures = ("N = %d, trim %d, div_rst_n low %s after the last ref edge (fcount edge %s), VCTRL moved %s "
                   "from the last ref edge to the hold and drifted %s from %.0f ns after it on, STATUS 0x%02x" % (
                       ratio, instance.values["trim"],
                       "never" if held_at is None else "%.1f ns" % ((held_at - last_change) * 1e9), counted,
                       "n/a" if moved is None else "%.2f mV" % (moved * 1e3),
                       "n/a" if drift is None else "%.3f mV" % (drift * 1e3), HOLD_SETTLE * 1e9, status))
    judged(name, 21, checks, figures)


@cocotb.test()
@driver.case("reference_stopped", 21)
async def reference_stopped(dut):
    await run_reference_stop(dut, "reference_stopped", table(), 14)


# The pump current over C1 and C2 at N = 14, with the trim of its lock, is the highest of the three N
# at each corner's plant.
STOP_TABLES = {corner: driver.ROOT / "tests" / "cases" / ("plant_%s_n14.toml" % corner) for corner in ("ss", "ff")}


@cocotb.test()
@driver.case("reference_stopped_ss", 21)
async def reference_stopped_ss(dut):
    await run_reference_stop(dut, "reference_stopped_ss", plant.PlantParameters.from_toml(STOP_TABLES["ss"]), 14)


@cocotb.test()
@driver.case("reference_stopped_ff", 21)
async def reference_stopped_ff(dut):
    await run_reference_stop(dut, "reference_stopped_ff", plant.PlantParameters.from_toml(STOP_TABLES["ff"]), 14)


def fastest_fcount(rises, span=10):
    """Highest fcount frequency over span consecutive cycles."""
    if len(rises) <= span:
        return 0.0
    return max(span / (rises[k + span] - rises[k]) for k in range(len(rises) - span))


@cocotb.test()
@driver.case("fcount_fast", 21)
async def fcount_fast(dut):
    base = table()
    scale = 4 * FAST_FCOUNT / frequency_at(base, 0, 4)
    single = Single(dut, base.scaled(scale), 14)
    await single.start(14, manual=(0, 8))
    ended = await single.calibrated(4e-6)
    await wait_time(0.2e-6)
    single.status.stop()
    status = single.status.last() or 0
    fastest = fastest_fcount(single.instance.fcount_rises)
    checks = [("calibration ended", ended), ("fcount reached %.1f GHz" % (FCOUNT_LIMIT / 1e9), fastest >= FCOUNT_LIMIT),
              ("no watchdog trip", not single.tripped()), ("no loss of lock", not status & LOSS_OF_LOCK)]
    judged("fcount_fast", 21, checks, "band 0 at frequencies x %.2f, fcount up to %.2f GHz, STATUS 0x%02x" % (
        scale, fastest / 1e9, status))


@cocotb.test()
@driver.case("reference_and_fcount_stopped", 22)
async def reference_and_fcount_stopped(dut):
    single = Single(dut, table(), 14)
    await single.start(14)
    locked = await single.locked()
    checks = [("lock before the stop", locked)]
    figures = "no lock"
    if locked:
        await wait_time(0.2e-6)
        single.status.stop()
        single.bench.stop_reference()
        stopped = now()
        await wait_time(0.5e-6)
        held = single.instance.first("div_rst_n", 0, stopped) is not None
        single.plant.fcount_stopped = single.plant.fdiv_stopped = True
        await wait_time(0.5e-6)
        releases = len(single.plant.releases)
        single.bench.restart_reference()
        returned = now()
        bound = (REPORT_CYCLES + CALIBRATION_CYCLES) * TREF
        single.status = driver.StatusMonitor(single.apb)
        await wait_time(bound + SETTLED_WATCH)
        single.status.stop()
        status = single.status.last() or 0
        instance = single.instance
        ready_at = instance.first("ready", 1, returned)
        falls = [t for t, v in instance.changes["ready"] if t >= returned and v == 0]
        checks += [("detector held before fcount stopped", held),
                   ("ready within %.2f us of the return" % (bound * 1e6),
                    ready_at is not None and ready_at - returned <= bound),
                   ("one calibration after the return", len(falls) == 1),
                   ("ready held from then on", instance.values["ready"] == 1
                    and (ready_at is not None and all(t < ready_at for t in falls))),
                   ("cal_fail", status & CAL_FAIL), ("ref_lost set", status & REF_LOST),
                   ("not busy", not status & BUSY), ("no lock", not status & LOCK),
                   ("loop left open", len(single.plant.releases) == releases)]
        figures = "ready %s after ref returned, %d calibration(s), STATUS 0x%02x" % (
            us(ready_at - returned if ready_at is not None else None), len(falls), status)
    judged("reference_and_fcount_stopped", 22, checks, figures)


@cocotb.test()
@driver.case("fdiv_dead_from_start", 23)
async def fdiv_dead_from_start(dut):
    single = Single(dut, table(), 14)
    single.plant.fdiv_stopped = True
    await single.start(14)
    bound = CALIBRATIONS_WITHOUT_LOCK * UNLOCKED_CYCLES * TREF
    ended = await single.until(lambda: single.has(LOCK_FAIL), bound + 0.2e-6)
    await wait_time(SETTLED_WATCH)
    single.status.stop()
    status = single.status.last() or 0
    instance = single.instance
    enable_at = single.enable_time()
    failed_at, _ = single.status.rises(LOCK_FAIL, single.started)
    rises = [t for t, v in instance.changes["ready"] if t > single.started and v == 1]
    falls = [t for t, v in instance.changes["ready"] if rises and t > rises[-1] and v == 0]
    checks = [("lock_fail set", ended),
              ("lock_fail within %.2f us of enable" % (bound * 1e6),
               failed_at is not None and enable_at is not None and failed_at - enable_at <= bound),
              ("ready rose %d times" % CALIBRATIONS_WITHOUT_LOCK, len(rises) == CALIBRATIONS_WITHOUT_LOCK),
              ("ready held high after", not falls and instance.values["ready"] == 1),
              ("ready, not busy, no cal_fail, no lock",
               status & READY and not status & (BUSY | CAL_FAIL | LOCK)),
              ("loop open", instance.values["div_rst_n"] == 0), ("no watchdog trip", not single.tripped())]
    judged("fdiv_dead_from_start", 23, checks, "ready rose at %s us, lock_fail %s after enable, STATUS 0x%02x" % (
        ", ".join("%.2f" % ((t - enable_at) * 1e6) for t in rises) if enable_at is not None else "n/a",
        us(failed_at - enable_at if failed_at is not None and enable_at is not None else None), status))


# registers

@cocotb.test()
@driver.case("registers", 13)
async def registers(dut):
    base = table()
    single = Single(dut, base, 14)
    for name in ("fcount", "fdiv"):
        getattr(dut, name).value = 0
    dut.sync_in.value = 0
    single.bench.start()
    await cases.reset(dut)
    apb = single.apb = driver.Apb(dut)
    checks = []
    expected = dict(CTRL=0, NSEL=14, BAND=3, TRIM=8, STATUS=0, KVCO=0, COUNT=0)
    read = {}
    for name, value in expected.items():
        read[name] = await apb.read(name)
        checks.append(("%s resets to 0x%x" % (name, value), read[name] == value))

    # NSEL takes 12 to 14 only
    for value, wanted in ((12, 12), (13, 13), (11, 13), (15, 13), (14, 14)):
        await apb.write("NSEL", value)
        checks.append(("NSEL write %d reads %d" % (value, wanted), await apb.read("NSEL") == wanted))

    # CTRL keeps manual, start reads 0
    await apb.write("CTRL", 0b100)
    checks.append(("CTRL manual reads back", await apb.read("CTRL") == 0b100))
    await apb.write("CTRL", 0)
    _, error = await apb.transfer(0x1C, False)
    checks.append(("pslverr outside the map", error == 1))

    # manual band and trim through a calibration
    outcomes, _ = driver.rule(base, 14)
    band = sorted(outcomes)[0][0]
    trim = 10
    await apb.write("BAND", band)
    await apb.write("TRIM", trim)
    single.status = driver.StatusMonitor(apb)
    started = now()
    await apb.write("CTRL", 0b111)
    control = await apb.read("CTRL")
    checks.append(("start reads 0", control == 0b101))
    ended = await single.calibrated(4e-6)
    bands = {v for t, v in single.instance.changes["band"] if t > started + 2 * TREF}
    trims = {v for t, v in single.instance.changes["trim"] if t > started + 2 * TREF}
    checks += [("calibration ended", ended),
               ("band output only the manual band", bands <= {band} and single.instance.values["band"] == band),
               ("trim output only the manual trim", trims <= {trim} and single.instance.values["trim"] == trim)]
    single.status.stop()
    checks.append(("BAND reads the band in use", await apb.read("BAND") == band))
    checks.append(("TRIM reads the trim in use", await apb.read("TRIM") == trim))
    kvco = await apb.read("KVCO")
    _, exact = driver.rule(base, 14)
    dcount = exact[(band, 6, 64)] - exact[(band, 2, 64)]
    checks.append(("KVCO dcount within 2 of the plant's", abs((kvco & driver.DCOUNT_MASK) - dcount) <= 2))
    checks.append(("KVCO precharge level 16 to 48",
                   16 <= (kvco >> driver.LEVEL_SHIFT) & driver.LEVEL_MASK <= 48))
    checks.append(("KVCO low pair clear", not kvco & driver.LOW_PAIR))

    # KVCO and COUNT are read only
    for name in ("KVCO", "COUNT"):
        await apb.transfer(driver.ADDRESS[name], True, 0xFFFFFFFF)
    checks.append(("KVCO ignores a write", await apb.read("KVCO") == kvco))
    checks.append(("COUNT ignores a write", await apb.read("COUNT") != 0xFFF))
    await apb.write("CTRL", 0)
    await wait_time(4 * TREF)
    idle = await apb.read("STATUS")
    checks.append(("enable cleared returns to idle", not idle & BUSY and single.instance.values["enable"] == 0
                   and single.instance.values["div_rst_n"] == 0))
    judged("registers", 13, checks, "reset reads %s, manual band %d trim %d, KVCO 0x%06x (dcount %.1f expected)"
           % (", ".join("%s 0x%x" % item for item in read.items()), band, trim, kvco, dcount))


# synchroniser model

MODELLED = ("reset_synchronizer", "sync_synchronizer", "frequency_counter.gray_synchronizer",
            "edge_synchronizer.gray_synchronizer", "reference_watchdog.ref_synchronizer",
            "reference_watchdog.toggle_synchronizer", "reference_watchdog.level_synchronizer")
TALLIES = ("near_samples", "old_taken", "new_taken", "reset_kept")


@cocotb.test()
@driver.case("synchronizer_model", 24)
async def synchronizer_model(dut):
    """The bench's first-stage model samples every crossing (a synchroniser's first stage, or the
    stage itself), and drew both values over the cases."""
    found = {}
    for path in MODELLED:
        found[path] = None
        for parts in (path.split(".") + ["first"], path.split(".")):
            handle = dut
            try:
                for part in parts:
                    handle = getattr(handle, part)
                found[path] = {name: int(getattr(handle, name).value) for name in TALLIES}
                break
            except AttributeError:
                continue
    checks = [("model in %s" % path, found[path] is not None) for path in MODELLED]
    modelled = [tally for tally in found.values() if tally]
    checks += [("old value taken", sum(t["old_taken"] for t in modelled) > 0),
               ("new value taken", sum(t["new_taken"] for t in modelled) > 0)]
    judged("synchronizer_model", 24, checks, "; ".join(
        "%s %s" % (path, "not modelled" if tally is None else "%d near the edge, %d old, %d new, %d kept in reset"
                   % tuple(tally[name] for name in TALLIES)) for path, tally in found.items()))
