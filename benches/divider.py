#!/usr/bin/env python3
# Divider bench
import argparse
import math
import pathlib
import re
import resource
import string
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from skirl import divider, oscillator, spice, waveform

HERE = pathlib.Path(__file__).resolve().parent
CELLS = ["level_shifter", "prescaler", "counter_a", "counter_b", "retimer", "divider"]

# Each instance gets its own threshold draw, so that the skew between the two
# is not zero by construction.
SEEDS = (1, 2)

# Ring run: band 0 with the control above the window, so VREG sits on its clamp.
CLAMP_LEVEL = 0.9
TAP7_LEVEL = 0.792
RING_STOP = 5e-9
RING_MEASURE = 1.5e-9
# Keep 1 ps, because a 2 ps step lowers the ring figure, and with it the
# clock of the 1.1-times run, by 0.17 % at ff (schematic, decks of the CI run
# of bebe725).
RING_STEP = 1e-12

# Divider runs: N = 4 NA + NB with NA = 3, stepped up through every ratio and back.
# The 3.5 GHz run takes its phases at the bottom of the control window, the
# smallest swing that the level shifter can see in lock.
NA = 3
RATIOS = [12, 13, 14, 12]
PARTED_RATIOS = [14, 12, 13, 14]
SLOW_HZ = 3.5e9
LOW_HZ = 3.0e9
MARGIN = 1.1
WINDOW_LEVEL = 0.54
EDGE = 25e-12
SOURCE_OHMS = 500
# Keep 50 steps a cycle, because the reset skew does not converge on coarser
# steps: at 40 and 30 steps a cycle it fell by 0.4 and 0.8 ps at tt.
STEPS_PER_CYCLE = 50
CLOCK_START = 0.1e-9
RESET_RISE = 0.5e-9
RELEASE_NEAR = 3.0e-9
SETTLE = 0.6e-9

# Timing of the divider in oscillator cycles: the load edge comes five cycles
# before the output edge that starts the period it sets, and the first output
# edge comes about six cycles after the reference edge that releases it.  The
# prescaler runs free in reset and is set to a known phase for the two cycles
# after release, so fcount is judged in reset and again after the restart.
LOAD_LATENCY = 5
GUARD = 1.5
LONGEST_CYCLE = 5.5
FIRST_EDGE = 6
CHANGE_AFTER = 2.5
RESTART = 3

# Release sweep at 3.5 GHz, in oscillator cycles.  The two instances are
# released with different NB, so their prescalers and counters part before
# each reset is asserted.  The counter clock stops FROZEN cycles after an
# assertion, and the first hold leaves FCOUNT_WINDOW fcount periods after
# that to judge fcount in reset after a reset asserted while counting.
RELEASES = 8
ASSERT_AFTER = 10.5
HOLD = 6
FROZEN = 5
LONG_HOLD = 15
RISE_AFTER = 3
REF_HIGH = 3
NB_SET = 1
PARTED_NB = [(0, 2), (2, 0)]

# Every window in which fcount is judged holds at least this many of its
# periods, so that at least two edges fall inside whatever phase the
# prescaler powered up in.
FCOUNT_WINDOW = 2.5

# Counter and prescaler nodes read from each instance
STATE_NODES = ["xcounta.a1", "xcounta.a0", "load", "xcountb.b1", "xcountb.b0",
               "mc", "xprescaler.q1", "xprescaler.y2"]
COUNTER_OUTPUTS = STATE_NODES[:6] + ["handb"]

# Search for the highest frequency with exact counts, from the 1.1-times run
# up to twice the ring's maximum.  Its runs release once, a nanosecond
# earlier than the others, which still leaves two fcount periods in reset,
# and count N = 12 and 14 on each instance.  The search is a margin figure
# for the datasheet, so it runs only with --margin (make divider-margin),
# which runs the ring and the 1.1-times run ahead of it and skips the others.
SEARCH_TOP = 2.0
SEARCH_STEPS = 3
SEARCH_RELEASE = 2.0e-9
SEARCH_RATIOS = ([12, 14], [14, 12])

# Release run (--release, the divider_release bench): the 3.5 GHz run cut to
# one output period on each instance and one release after parting, so that a
# fault run judges the reset skew in a short deck. The instance run
# (--instances, the divider_instances bench) releases one instance a seed
# once against the common reference edge. Neither needs a ring run, since
# neither clocks above 3.5 GHz.
RELEASE_RATIOS = ([12], [14])
RELEASE_COUNT = 2
DESIGN_SEEDS = spice.DESIGN_SEEDS
JUDGING_SEEDS = spice.JUDGING_SEEDS
# The first assertion of the two-instance run waits RELEASE_SLACK cycles
# more, so that an instance that left reset up to three cycles late still
# shows its planned edges and its skew is printed for the row to judge.
RELEASE_SLACK = 3

# The instance run releases on the fifth clock cycle. On the third the
# counters of seed 1 were not yet in their reset state at tt, and a release on
# the fourth moved the delays of seeds 1 to 4 by less than 0.01 ps from a
# release on the seventh at tt, ss and ff. The run stops four cycles after the
# first output edge is due, so that an instance leaving reset up to three
# cycles late is still timed.
INSTANCE_RELEASE = 1.6e-9
INSTANCE_STOP = FIRST_EDGE + 4


def taps_bias():
    """Bias block at tap 7 with precharge off and its pump output loaded."""
    return "\n".join([
        "Vregcode regcode_src 0 {vdd}",
        "Rregcode0 regcode_src regcode0 1k",
        "Rregcode1 regcode_src regcode1 1k",
        "Rregcode2 regcode_src regcode2 1k",
        "Rprecharge precharge 0 1k",
        "Cvc1 vc1 0 {70p*cspread}",
        "* the pump reference diode, the bias output's real load",
        "Nrefloadg1 iref iref refload_1 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07",
        "Nrefloadg2 refload_1 iref refload_2 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8",
        "Nrefloadg3 refload_2 iref refload_3 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8",
        "Nrefloadg4 refload_3 iref refload_4 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8",
        "Nrefloadg5 refload_4 iref refload_5 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8",
        "Nrefloadg6 refload_5 iref refload_6 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8",
        "Nrefloadg7 refload_6 iref refload_7 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8",
        "Nrefloadg8 refload_7 iref 0 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8",
        "* vlevel is tied to C1, because precharge stays low here",
        "Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vc1 iref vdd 0 bias",
    ])


def ring_maximum(settings):
    """Highest ring frequency at the corner and the VREG that gives it."""
    vdd = settings["vdd"]
    name = "divider_ring"
    text = string.Template((HERE / "divider_ring.sp").read_text()).substitute(
        preamble=spice.preamble(settings).rstrip(),
        ring=spice.include("ring").rstrip(),
        taps=taps_bias(),
        vctrl="%.6g" % (CLAMP_LEVEL * vdd),
        vreg_start="%.6g" % (TAP7_LEVEL * vdd),
        step="%.3g" % RING_STEP,
        tstop="%.6g" % RING_STOP,
        data=name + ".dat")
    spice.run(text, name, settings["dir"])
    table = spice.read_table(settings["dir"] / (name + ".dat"), stop=RING_STOP)
    t = table["time"]
    start = RING_STOP - RING_MEASURE
    window = t >= start
    vreg = float(np.mean(table["v(vreg)"][window]))
    phases = [table["v(ph%d)" % k] for k in range(8)]
    frequency = oscillator.phase_frequency(t, phases, vreg / 2, start, RING_STOP)
    return frequency, vreg


def renamed_copy(netlist, suffix):
    """The divider's own cells from a netlist, renamed so a second instance has its own draw."""
    names = "|".join(CELLS)
    blocks, keep = [], False
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            keep = words[1].lower() in CELLS
        if keep:
            blocks.append(re.sub(r"\b(%s)\b" % names, r"\1" + suffix, line, flags=re.I))
        if words and words[0].lower() == ".ends":
            keep = False
    text = "\n".join(blocks) + "\n"
    missing = [c for c in CELLS if ".subckt %s%s " % (c, suffix) not in text.lower()]
    if missing:
        raise spice.SimulationError("cells missing from the netlist: %s" % ", ".join(missing))
    return text


def drawn(netlist, seed, blocks=None):
    """A netlist with threshold draws in the named blocks only, or in every block."""
    return spice.mismatch(netlist, seed, keep=None if blocks is None else blocks.__contains__)


def netlists(settings, seeds=SEEDS, blocks=None):
    """Two netlists with their own threshold draws, the second renamed, by instance."""
    folder = settings["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    library = pathlib.Path(settings["netlist"]).read_text()
    parent = (spice.ROOT / "circuits" / "divider.sp").read_text()
    first = folder / "netlist_a.sp"
    first.write_text(drawn(library + "\n" + parent, seeds[0], blocks))
    second = folder / "netlist_b.sp"
    second.write_text(renamed_copy(drawn(library + "\n" + parent, seeds[1], blocks), "_b"))
    return {"a": first, "b": second}


def loads(suffixes=("a", "b")):
    """Two gate loads on each fdiv (detector and logic) and one on each fcount."""
    lines = []
    nets = [("fdiv_" + suffix, 2) for suffix in suffixes] + [("fcount_" + suffix, 1) for suffix in suffixes]
    for net, count in nets:
        for k in range(count):
            out = "%s_load%d" % (net, k)
            lines.append("Nl%sp%d %s %s vdd vdd pmos_lvt nfin=3 l=20n asej=4.05e-15 adej=4.05e-15 "
                         "psej=2.62e-07 pdej=2.62e-07" % (net, k, out, net))
            lines.append("Nl%sn%d %s %s 0 0 nmos_lvt nfin=3 l=20n asej=4.05e-15 adej=4.05e-15 "
                         "psej=2.62e-07 pdej=2.62e-07" % (net, k, out, net))
            lines.append("Cl%s%d %s 0 {cwire}" % (net, k, out))
        lines.append("Cw%s %s 0 {1f*cspread}" % (net, net))
    return "\n".join(lines)


def plan(frequency, releases, ratios=(RATIOS, PARTED_RATIOS), release_near=RELEASE_NEAR, slack=0):
    """Release, assertion and ratio timing for one run, with the predicted output edges.

    The first release comes after power-up, where both instances start alike,
    and the ratios are then stepped on each instance in its own order.  Each
    later release comes a further eighth of a cycle from the clock.
    """
    period = 1.0 / frequency
    first_crossing = CLOCK_START + EDGE / 2
    cycle = round((release_near - first_crossing) / period)
    cycle = max(cycle, math.ceil((SETTLE + 4 * FCOUNT_WINDOW * period - first_crossing) / period - 0.5))
    times = [first_crossing + (cycle + 0.5) * period]

    # ratios stepped after the first release, in another order on the second instance
    first = times[0] + (FIRST_EDGE - 0.5) * period
    edges, schedules = [], []
    for sequence in ratios:
        side = first + period * np.concatenate(([0], np.cumsum(sequence)))
        schedule = [(0.0, sequence[0])]
        for k in range(1, len(sequence)):
            if sequence[k] != sequence[k - 1]:
                schedule.append((side[k - 1] + CHANGE_AFTER * period, sequence[k]))
        edges.append(side)
        schedules.append(schedule)
    tstop = max(side[-1] for side in edges) + 2 * period

    # sweep releases, the first after a long hold
    asserts = []
    pairs = [(ratios[0][0] - 4 * NA, ratios[1][0] - 4 * NA)]
    for j in range(1, releases):
        asserts.append(tstop + (slack - 1) * period if j == 1 else times[-1] + ASSERT_AFTER * period)
        hold = LONG_HOLD if j == 1 else HOLD
        cycle = math.ceil((asserts[-1] - first_crossing) / period + hold - 0.5 - (j - 1) / (releases - 1))
        times.append(first_crossing + (cycle + 0.5 + (j - 1) / (releases - 1)) * period)
        pairs.append(PARTED_NB[j % 2])
        tstop = times[-1] + (FIRST_EDGE + 2) * period

    # NB of each instance, set while the reset before each release is held
    sources = []
    for side in (0, 1):
        source = list(schedules[side])
        for j, asserted in enumerate(asserts):
            source.append((asserted + NB_SET * period, 4 * NA + pairs[j + 1][side]))
        sources.append(source)
    return dict(period=period, releases=times, asserts=asserts, pairs=pairs, schedules=schedules,
                edges=edges, sources=sources, tstop=tstop)


def bit_source(schedule, bit, vdd):
    points = ["0 %.6g" % (vdd * ((schedule[0][1] - 4 * NA) >> bit & 1))]
    for t, ratio in schedule[1:]:
        level = vdd * ((ratio - 4 * NA) >> bit & 1)
        points.append("%.6g %s %.6g %.6g" % (t, points[-1].split()[-1], t + EDGE, level))
    return " ".join(points)


def run_fields(settings, timing, swing, period, tstop):
    """Template fields that every divider deck shares: header, clock, reference, reset and step."""
    vdd = settings["vdd"]
    return dict(header=settings["header"], swing="%.6g" % swing, delay="%.6g" % CLOCK_START,
                edge="%.3g" % EDGE, width="%.6g" % (period / 2 - EDGE), period="%.6g" % period,
                vdd="%.6g" % vdd, ref=reference_source(timing, vdd), rst=reset_source(timing, vdd),
                step="%.3g" % (period / STEPS_PER_CYCLE), tstop="%.6g" % tstop)

def reference_source(timing, vdd):
    """One reference edge for each release, low again well before the next rst_n rise."""
    points = ["0 0"]
    for t in timing["releases"]:
        fall = t + REF_HIGH * timing["period"]
        points.append("%.6g 0 %.6g %.6g %.6g %.6g %.6g 0"
                      % (t - EDGE / 2, t + EDGE / 2, vdd, fall - EDGE / 2, vdd, fall + EDGE / 2))
    return " ".join(points)


def reset_source(timing, vdd):
    points = ["0 0 %.6g 0 %.6g %.6g" % (RESET_RISE, RESET_RISE + EDGE, vdd)]
    for t in timing["asserts"]:
        rise = t + RISE_AFTER * timing["period"]
        points.append("%.6g %.6g %.6g 0 %.6g 0 %.6g %.6g"
                      % (t - EDGE / 2, vdd, t + EDGE / 2, rise - EDGE / 2, rise + EDGE / 2, vdd))
    return " ".join(points)


def states(table, instance, at, vdd):
    """Bits of the counter and prescaler nodes at one time, as a string, read loosely."""
    return "".join("1" if np.interp(at, table["time"], table["v(%s.%s)" % (instance, node)]) > vdd / 2
                   else "0" for node in STATE_NODES)


def reset_state(table, instance, at, vdd, nb):
    """Check that the counters of one instance sit in their reset state."""
    t = table["time"]
    bits = {node: divider.logic_level(t, table["v(%s.%s)" % (instance, node)], at, vdd)
            for node in STATE_NODES[:6]}
    want = {"xcounta.a1": 1, "xcounta.a0": 1, "load": 0, "xcountb.b1": nb >> 1 & 1,
            "xcountb.b0": nb & 1, "mc": 0}
    wrong = [node for node in want if bits[node] != want[node]]
    if wrong:
        raise waveform.MeasurementError("%s not in its reset state at %.4g s: %s"
                                        % (instance, at, ", ".join(wrong)))


def divider_run(settings, name, frequency, swing, files, releases, ratios=(RATIOS, PARTED_RATIOS),
                release_near=RELEASE_NEAR, slack=0):
    vdd = settings["vdd"]
    timing = plan(frequency, releases, ratios, release_near, slack)
    period = timing["period"]
    tstop = timing["tstop"]

    # Run each instance in its own deck on the same sources, because one
    # deck of both took about a third more CPU than the two apart.
    tables = {}
    for side, source in zip("ab", timing["sources"]):
        vectors = ["v(ph0)", "v(ref)", "v(fdiv_%s)" % side, "v(fcount_%s)" % side, "i(vdd%s)" % side]
        vectors += ["v(x%s.%s)" % (side, node) for node in STATE_NODES + ["handb", "fps", "clk"]]
        deck = "%s_%s" % (name, side)
        text = string.Template((HERE / "divider_run.sp").read_text()).substitute(
            netlist=files[side],
            side=side,
            subckt="divider" if side == "a" else "divider_" + side,
            rsource="%g" % SOURCE_OHMS,
            nb0=bit_source(source, 0, vdd),
            nb1=bit_source(source, 1, vdd),
            loads=loads([side]),
            vectors=" ".join(vectors),
            data=deck + ".dat",
            **run_fields(settings, timing, swing, period, tstop))
        spice.run(text, deck, settings["dir"])
        tables["x" + side] = spice.read_table(settings["dir"] / (deck + ".dat"), stop=tstop)

    # input period from the phases themselves, at the first instance
    first_table = tables["xa"]
    clock = waveform.crossings(first_table["time"], first_table["v(ph0)"], swing / 2, "rise")
    clock_period = float(np.mean(waveform.periods(clock[clock > CLOCK_START + period])))

    # one reference edge for each planned release, in each deck
    for x, table in tables.items():
        ref_edges = waveform.crossings(table["time"], table["v(ref)"], vdd / 2, "rise")
        if ref_edges.size != releases or np.any(np.abs(ref_edges - timing["releases"]) > period / 4):
            raise waveform.MeasurementError("%s: %d reference edges, %d releases planned"
                                            % (x, ref_edges.size, releases))
    ref_edges = waveform.crossings(first_table["time"], first_table["v(ref)"], vdd / 2, "rise")
    outputs = [waveform.crossings(tables["x" + side]["time"], tables["x" + side]["v(fdiv_%s)" % side],
                                  vdd / 2, "rise") for side in "ab"]
    fcount = [waveform.crossings(tables["x" + side]["time"], tables["x" + side]["v(fcount_%s)" % side],
                                 vdd / 2, "rise") for side in "ab"]

    # every period of both instances after the first release against its ratio
    release = ref_edges[0]
    stop = timing["asserts"][0] if releases > 1 else tstop
    errors, first, wrong_total = [], [], 0
    for edges, schedule, sequence in zip(outputs, timing["schedules"], ratios):
        edges = edges[(edges > release) & (edges < stop)]
        if edges.size != len(sequence) + 1:
            raise waveform.MeasurementError("%s: %d output edges after the first release, %d planned"
                                            % (name, edges.size, len(sequence) + 1))
        counts = divider.scheduled_counts(edges, schedule, LOAD_LATENCY * clock_period,
                                          GUARD * clock_period)
        if list(counts) != list(sequence):
            raise waveform.MeasurementError("periods governed by %s, planned %s"
                                            % (list(counts), list(sequence)))
        period_error = divider.period_errors(edges, clock_period, counts)
        wrong = divider.wrong_counts(period_error, clock_period)
        if wrong:
            # A period of the wrong count is a measured failure, so it is
            # printed within the period error rather than stopping the bench.
            print("%s: %d periods with the wrong count, %s cycles"
                  % (name, wrong, np.round(np.diff(edges) / clock_period, 3)), flush=True)
        wrong_total += wrong
        errors.append(period_error)
        first.append(edges)

    # counter outputs while they hold low, and the retimer input against its
    # capturing edge, on both instances from each release to the next assertion
    ends = list(timing["asserts"][:releases - 1]) + [tstop]
    intervals = list(zip(ref_edges, ends))
    rises, margins = [], []
    for x, table in tables.items():
        t = table["time"]
        fps = waveform.crossings(t, table["v(%s.fps)" % x], vdd / 2, "rise")
        cycles = divider.counting_cycles(fps, intervals, LONGEST_CYCLE * clock_period)
        for node in COUNTER_OUTPUTS:
            rises.append(divider.low_rise(t, table["v(%s.%s)" % (x, node)], cycles, clock_period, vdd))
        osc = waveform.crossings(t, table["v(%s.clk)" % x], vdd / 2, "rise")
        transitions = np.concatenate([waveform.crossings(t, table["v(%s.handb)" % x], vdd / 2, sense)
                                      for sense in ("rise", "fall")])
        for start, end in intervals:
            handb = transitions[(transitions > start) & (transitions < end)]
            if handb.size:
                margins.append(divider.setup_margins(handb, fps, osc))
    if not margins:
        raise waveform.MeasurementError("%s: the retimer input never changed while counting" % name)

    # every release: the fdiv outputs held, the counters in their reset state,
    # the instances parted before, and the skew of the first edges after
    skews, offsets = [], []
    held = [(CLOCK_START, ref_edges[0])] + [(a + FROZEN * period, r) for a, r in
                                            zip(timing["asserts"], ref_edges[1:])]
    for j, release in enumerate(ref_edges):
        for side, nb in zip("ab", timing["pairs"][j]):
            table = tables["x" + side]
            divider.held_low(table["time"], table["v(fdiv_%s)" % side], held[j][0], release, 0.1 * vdd)
            reset_state(table, "x" + side, release - period / 4, vdd, nb)
        stop = timing["asserts"][j] if j < releases - 1 else tstop
        skew = divider.reset_skew(*[edges[edges < stop] for edges in outputs], release, 1)
        phase = ((release - clock[0]) / clock_period) % 1
        if j == 0:
            print("release after power-up, %.3f cycle after the clock: NB %d and %d, skew %.3f ps"
                  % (phase, timing["pairs"][j][0], timing["pairs"][j][1], skew * 1e12), flush=True)
            first_skew = skew
            continue
        asserted = timing["asserts"][j - 1]
        offset = divider.edge_offset(fcount[0], fcount[1], ref_edges[j - 1] + RESTART * period, release)
        in_reset = divider.edge_offset(fcount[0], fcount[1], asserted + period, release)
        before = [states(table, x, asserted - period / 4, vdd) for x, table in tables.items()]
        print("release %d, %.3f cycle after the clock: NB %d and %d, fcount up to %.2f cycles apart "
              "since the last release and %.2f in reset, states %s and %s when it was asserted, "
              "skew %.3f ps" % (j, phase, timing["pairs"][j][0], timing["pairs"][j][1],
                                offset / clock_period, in_reset / clock_period, before[0], before[1],
                                skew * 1e12), flush=True)
        if offset < clock_period / 2:
            raise waveform.MeasurementError("release %d: fcount of the two instances never more than "
                                            "%.1f ps apart, so they were not parted" % (j, offset * 1e12))
        offsets.append(offset)
        skews.append(skew)

    # prescaler outputs in reset whatever NB holds, and after the first restart while NB = 0
    second_load = first[0][1] - LOAD_LATENCY * period
    windows = [[(SETTLE, ref_edges[0]), (ref_edges[0] + RESTART * period, second_load + 3.5 * period)],
               [(SETTLE, ref_edges[0])]]
    if releases > 1:
        for side in windows:
            side.append((timing["asserts"][0] + FROZEN * period, ref_edges[1]))
    fcount_error = []
    for edges, side in zip(fcount, windows):
        for start, stop in side:
            if stop - start < 4 * FCOUNT_WINDOW * clock_period:
                raise waveform.MeasurementError("%s: fcount window from %.4g to %.4g s holds fewer than %.1f "
                                                "of its periods" % (name, start, stop, FCOUNT_WINDOW))
            inside = edges[(edges > start) & (edges < stop)]
            fcount_error.append(divider.period_errors(inside, clock_period, [4] * (inside.size - 1)))
    fcount_error = np.concatenate(fcount_error)
    if divider.wrong_counts(fcount_error, clock_period):
        raise waveform.MeasurementError("%s: fcount is not a quarter of the clock" % name)

    # delay from the ph0 edge, and supply current over whole output periods
    delay = float(np.mean(divider.edge_delays(clock, first[0])))
    current = waveform.average_power(first_table["time"], first_table["i(vdda)"], 1.0,
                                     first[0][0], first[0][-1])
    return dict(period_error=divider.worst(np.concatenate(errors)), skews=skews or [first_skew],
                offsets=offsets, fcount_error=divider.worst(fcount_error), delay=delay,
                current=current, latency=float(first[0][0] - ref_edges[0]), wrong=wrong_total,
                low_rise=max(rises), setup=float(np.min(np.concatenate(margins))))


def instance_deck(seed):
    """One instance with its own source impedances, NB = 0 and its loads."""
    suffix = "s%d" % seed
    lines = ["* seed %d" % seed]
    for net, source, value in (("ph0", "ph0_src", "{%d*rspread}" % SOURCE_OHMS),
                               ("ph4", "ph4_src", "{%d*rspread}" % SOURCE_OHMS),
                               ("ref", "ref_src", "1k"), ("rst_n", "rst_src", "1k"),
                               ("na0", "na_src", "1k"), ("na1", "na_src", "1k"),
                               ("nb0", "0", "1k"), ("nb1", "0", "1k")):
        lines.append("R%s_%s %s %s_%s %s" % (net, suffix, source, net, suffix, value))
        load = "{20f*cspread}" if net.startswith("ph") else "1f"
        lines.append("C%s_%s %s_%s 0 %s" % (net, suffix, net, suffix, load))
    ports = " ".join("%s_%s" % (net, suffix) for net in ("ph0", "ph4", "ref", "na0", "na1", "nb0", "nb1",
                                                          "rst_n", "fdiv", "fcount"))
    lines.append("X%s %s vdd 0 divider_%s" % (suffix, ports, suffix))
    lines.append(loads([suffix]))
    return "\n".join(lines)


def instance_delays(settings, seeds, blocks):
    """Release delay of one instance a seed from one common reference edge."""
    vdd = settings["vdd"]
    folder = settings["dir"]
    library = pathlib.Path(settings["netlist"]).read_text()
    parent = (spice.ROOT / "circuits" / "divider.sp").read_text()

    # one release, and a stop before the second output edge
    period = 1.0 / SLOW_HZ
    first_crossing = CLOCK_START + EDGE / 2
    release = first_crossing + (round((INSTANCE_RELEASE - first_crossing) / period) + 0.5) * period
    timing = dict(period=period, releases=[release], asserts=[])
    tstop = release + INSTANCE_STOP * period
    swing = WINDOW_LEVEL * vdd

    # Run each seed in its own deck, because the instances share only ideal
    # sources, and one deck of all 32 took four times their CPU run apart.
    delays = {}
    for seed in seeds:
        path = folder / ("netlist_s%d.sp" % seed)
        path.write_text(renamed_copy(drawn(library + "\n" + parent, seed, blocks), "_s%d" % seed))
        vectors = ["v(ref_src)", "v(fdiv_s%d)" % seed]
        vectors += ["v(xs%d.%s)" % (seed, node) for node in STATE_NODES[:6]]
        name = "divider_instance_s%d" % seed
        text = string.Template((HERE / "divider_instances.sp").read_text()).substitute(
            netlists=".include %s" % path,
            instances=instance_deck(seed),
            vectors=" ".join(vectors),
            data=name + ".dat",
            **run_fields(settings, timing, swing, period, tstop))
        spice.run(text, name, folder)
        table = spice.read_table(folder / (name + ".dat"), stop=tstop)
        t = table["time"]

        # the instance held and in reset up to the edge, then one output edge
        reference = waveform.crossings(t, table["v(ref_src)"], vdd / 2, "rise")
        if reference.size != 1 or abs(reference[0] - release) > period / 4:
            raise waveform.MeasurementError("seed %d: %d reference edges, one release planned"
                                            % (seed, reference.size))
        output = table["v(fdiv_s%d)" % seed]
        divider.held_low(t, output, CLOCK_START, reference[0], 0.1 * vdd)
        reset_state(table, "xs%d" % seed, reference[0] - period / 4, vdd, 0)
        edges = waveform.crossings(t, output, vdd / 2, "rise")
        edges = edges[edges > reference[0]]
        if edges.size != 1:
            raise waveform.MeasurementError("seed %d: %d output edges after the release, one expected"
                                            % (seed, edges.size))
        delays[seed] = float(edges[0] - reference[0])
        print("seed %d: release delay %.3f ps, %.0f s of cpu so far"
              % (seed, delays[seed] * 1e12, cpu()), flush=True)
    return delays


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def release_only(settings, seeds, blocks):
    vdd = settings["vdd"]
    files = netlists(settings, seeds, blocks)
    print("seeds %d and %d, drawn in %s" % (seeds + (", ".join(blocks) if blocks else "every block",)),
          flush=True)
    print("two instances at %.3f GHz, phases of %.3f V, one period of N = %d and %d, %d releases"
          % (SLOW_HZ / 1e9, WINDOW_LEVEL * vdd, RELEASE_RATIOS[0][0], RELEASE_RATIOS[1][0],
             RELEASE_COUNT), flush=True)
    result = divider_run(settings, "divider_release", SLOW_HZ, WINDOW_LEVEL * vdd, files,
                         RELEASE_COUNT, RELEASE_RATIOS, SEARCH_RELEASE, RELEASE_SLACK)
    for skew in result["skews"]:
        print("reset_skew_ps = %.3f" % (1e12 * skew))
    print("parted_release_cycles = %.2f" % (min(result["offsets"]) * SLOW_HZ))
    print("period_error_release_ps = %.3f" % (1e12 * result["period_error"]))
    print("release run done, %.0f s of cpu" % cpu(), flush=True)


def instances_only(settings, blocks):
    print("drawn in %s" % (", ".join(blocks) if blocks else "every block"), flush=True)
    print("one instance a seed, seeds %d to %d, released once at %.3f GHz"
          % (DESIGN_SEEDS[0], JUDGING_SEEDS[-1], SLOW_HZ / 1e9), flush=True)
    delays = instance_delays(settings, list(DESIGN_SEEDS) + list(JUDGING_SEEDS), blocks)

    # design pairs as skews, judging seeds as the spread of one instance
    skews = divider.pair_skews(delays, DESIGN_SEEDS)
    for k, skew in enumerate(skews):
        print("pair %d/%d: skew %.3f ps" % (DESIGN_SEEDS[2 * k], DESIGN_SEEDS[2 * k + 1], skew * 1e12))
    for skew in skews:
        print("design_pair_skew_ps = %.3f" % (1e12 * skew))
    design_sigma = divider.skew_sigma([delays[seed] for seed in DESIGN_SEEDS])
    sigma, figure = divider.skew_sigma([delays[seed] for seed in JUDGING_SEEDS])
    print("seeds %d to %d: instance delay sigma %.3f ps, 3 sqrt(2) sigma %.3f ps"
          % (DESIGN_SEEDS[0], DESIGN_SEEDS[-1], design_sigma[0] * 1e12, design_sigma[1] * 1e12))
    print("worst design pair %.3f ps" % (1e12 * np.max(skews)))
    print("instance_delay_sigma_ps = %.3f" % (1e12 * sigma))
    print("reset_skew_3sigma_ps = %.3f" % (1e12 * figure))
    print("instance run done, %.0f s of cpu" % cpu(), flush=True)


def main(margin, release, instances, seeds, blocks):
    settings = spice.corner()
    vdd = settings["vdd"]
    mode = (", margin search" if margin else ", release run" if release
            else ", instance run" if instances else "")
    print("divider bench at corner %s, vdd %.3f V%s" % (settings["corner"], vdd, mode), flush=True)
    if release:
        release_only(settings, seeds, blocks)
        return
    if instances:
        instances_only(settings, blocks)
        return

    print("ring in band 0 with VREG on its clamp", flush=True)
    ring, vreg = ring_maximum(settings)
    print("ring_max_ghz = %.4f" % (ring / 1e9))
    print("ring_clamp_vreg_v = %.4f" % vreg)
    print("ring run took %.0f s of cpu" % cpu(), flush=True)

    files = netlists(settings)
    cases = [("slow", SLOW_HZ, WINDOW_LEVEL * vdd, RELEASES + 1), ("low", LOW_HZ, WINDOW_LEVEL * vdd, 1),
             ("fast", MARGIN * ring, vreg, 1)]
    if margin:
        cases = cases[-1:]
    for tag, frequency, swing, releases in cases:
        print("two instances at %.3f GHz, phases of %.3f V, ratios %s and %s, %d releases"
              % (frequency / 1e9, swing, " ".join(str(r) for r in RATIOS),
                 " ".join(str(r) for r in PARTED_RATIOS), releases), flush=True)
        result = divider_run(settings, "divider_" + tag, frequency, swing, files, releases)
        print("period_error_ps = %.3f" % (1e12 * result["period_error"]))
        for skew in result["skews"]:
            print("reset_skew_ps = %.3f" % (1e12 * skew))
        if result["offsets"]:
            print("parted_%s_cycles = %.2f" % (tag, min(result["offsets"]) * frequency))
        print("fcount_error_%s_ps = %.3f" % (tag, 1e12 * result["fcount_error"]))
        print("delay_%s_ps = %.2f" % (tag, 1e12 * result["delay"]))
        print("first_edge_%s_ns = %.4f" % (tag, 1e9 * result["latency"]))
        print("current_%s_ua = %.2f" % (tag, 1e6 * result["current"]))
        print("clock_%s_ghz = %.4f" % (tag, frequency / 1e9))
        print("low_rise_%s_mv = %.2f" % (tag, 1e3 * result["low_rise"]))
        print("retimer_setup_%s_ps = %.2f" % (tag, 1e12 * result["setup"]))
        print("%s run done, %.0f s of cpu so far" % (tag, cpu()), flush=True)
        # A miscount in the default run stands as its period error, which the row judges, so only the
        # search, which needs a passing lower end, stops on it.
        if margin and tag == "fast" and result["wrong"]:
            raise waveform.MeasurementError("the 1.1-times run miscounts, so the search has no passing end")

    if not margin:
        print("the search for the highest frequency with exact counts was not run "
              "(make divider-margin runs it)", flush=True)
        return

    step = 0

    def exact(frequency):
        nonlocal step
        step += 1
        try:
            result = divider_run(settings, "divider_search%d" % step, frequency, vreg, files, 1,
                                 SEARCH_RATIOS, SEARCH_RELEASE)
            wrong = result["wrong"]
        except waveform.MeasurementError as error:
            print("search at %.3f GHz: %s" % (frequency / 1e9, error), flush=True)
            return False
        print("search at %.3f GHz: %s, %.0f s of cpu so far"
              % (frequency / 1e9, "%d periods miscounted" % wrong if wrong else "exact counts", cpu()),
              flush=True)
        return wrong == 0

    print("highest frequency with exact counts, %d halvings from %.3f to %.3f GHz"
          % (SEARCH_STEPS, MARGIN * ring / 1e9, SEARCH_TOP * ring / 1e9), flush=True)
    # A divider that still counts at the top of the search leaves the figure
    # unknown, so it is not printed, and the judged rows above stand.
    try:
        low, high = divider.bisect(exact, MARGIN * ring, SEARCH_TOP * ring, SEARCH_STEPS)
    except divider.AboveSearch:
        print("exact counts at the top of the search, %.3f GHz, so the highest frequency with "
              "exact counts lies above it and is not printed" % (SEARCH_TOP * ring / 1e9), flush=True)
        return
    print("exact_count_max_ghz = %.3f" % (low / 1e9))
    print("search resolution %.3f GHz" % ((high - low) / 1e9), flush=True)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Divider bench")
    parser.add_argument("--margin", action="store_true",
                        help="search for the highest frequency with exact counts")
    parser.add_argument("--release", action="store_true",
                        help="judge only the reset skew, in one short run at 3.5 GHz")
    parser.add_argument("--instances", action="store_true",
                        help="judge the spread of the release delay, one instance a seed for seeds 1 to 32")
    parser.add_argument("--seeds", type=int, nargs=2, default=SEEDS, metavar="SEED",
                        help="threshold draws of the two instances in the release run")
    parser.add_argument("--draw", nargs="+", choices=CELLS[:-1], metavar="BLOCK",
                        help="draw thresholds in these blocks only, in the release or instance run")
    arguments = parser.parse_args()
    if arguments.margin + arguments.release + arguments.instances > 1:
        parser.error("--margin, --release and --instances are separate runs")
    if tuple(arguments.seeds) != SEEDS and not arguments.release:
        parser.error("--seeds applies to the release run only")
    if arguments.draw and not (arguments.release or arguments.instances):
        parser.error("--draw applies to the release and instance runs only")
    try:
        main(arguments.margin, arguments.release, arguments.instances, tuple(arguments.seeds),
             arguments.draw)
        spice.print_cpu_total()
    except (spice.SimulationError, waveform.MeasurementError) as error:
        print("divider bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
