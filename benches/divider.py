#!/usr/bin/env python3
# Divider bench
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
RING_STEP = 1e-12

# Divider runs: N = 4 NA + NB with NA = 3, stepped up through every ratio and back.
# The 3.5 GHz run takes its phases at the bottom of the control window, the
# smallest swing that the level shifter can see in lock.
NA = 3
RATIOS = [12, 13, 14, 12]
SLOW_HZ = 3.5e9
MARGIN = 1.1
WINDOW_LEVEL = 0.54
EDGE = 25e-12
SOURCE_OHMS = 500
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
FIRST_EDGE = 6
CHANGE_AFTER = 2.5
RESTART = 3


def taps_bias():
    """Bias block at tap 7 with precharge off and its pump output loaded."""
    return "\n".join([
        "Vregcode regcode_src 0 {vdd}",
        "Rregcode0 regcode_src regcode0 1k",
        "Rregcode1 regcode_src regcode1 1k",
        "Rregcode2 regcode_src regcode2 1k",
        "Rprecharge precharge 0 1k",
        "Cvc1 vc1 0 {70p*cspread}",
        "Riref iref 0 {100k*rspread}",
        "Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 iref vdd 0 bias",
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


def netlists(settings):
    """Two netlists with their own threshold draws, the second renamed."""
    folder = settings["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    library = pathlib.Path(settings["netlist"]).read_text()
    parent = (spice.ROOT / "circuits" / "divider.sp").read_text()
    first = folder / "netlist_a.sp"
    first.write_text(spice.mismatch(library + "\n" + parent, SEEDS[0]))
    second = folder / "netlist_b.sp"
    second.write_text(renamed_copy(spice.mismatch(library + "\n" + parent, SEEDS[1]), "_b"))
    return ".include %s\n.include %s" % (first, second)


def loads():
    """Two gate loads on each fdiv (detector and logic) and one on each fcount."""
    lines = []
    for net, count in (("fdiv_a", 2), ("fdiv_b", 2), ("fcount_a", 1), ("fcount_b", 1)):
        for k in range(count):
            out = "%s_load%d" % (net, k)
            lines.append("Nl%sp%d %s %s vdd vdd pmos_lvt nfin=3 l=20n asej=4.05e-15 adej=4.05e-15 "
                         "psej=2.62e-07 pdej=2.62e-07" % (net, k, out, net))
            lines.append("Nl%sn%d %s %s 0 0 nmos_lvt nfin=3 l=20n asej=4.05e-15 adej=4.05e-15 "
                         "psej=2.62e-07 pdej=2.62e-07" % (net, k, out, net))
            lines.append("Cl%s%d %s 0 {cwire}" % (net, k, out))
        lines.append("Cw%s %s 0 {1f*cspread}" % (net, net))
    return "\n".join(lines)


def plan(frequency):
    """Source timing, ratio schedule and predicted output edges for one run."""
    period = 1.0 / frequency
    first_crossing = CLOCK_START + EDGE / 2
    # put the reference edge half a cycle from the clock, near RELEASE_NEAR
    m = round((RELEASE_NEAR - first_crossing) / period)
    release = first_crossing + (m + 0.5) * period
    first = first_crossing + (m + FIRST_EDGE) * period
    edges = first + period * np.concatenate(([0], np.cumsum(RATIOS)))
    schedule = [(0.0, RATIOS[0])]
    for k in range(1, len(RATIOS)):
        if RATIOS[k] != RATIOS[k - 1]:
            schedule.append((edges[k - 1] + CHANGE_AFTER * period, RATIOS[k]))
    return period, release, schedule, edges


def bit_source(schedule, bit, vdd):
    points = ["0 %.6g" % (vdd * ((schedule[0][1] - 4 * NA) >> bit & 1))]
    for t, ratio in schedule[1:]:
        level = vdd * ((ratio - 4 * NA) >> bit & 1)
        points.append("%.6g %s %.6g %.6g" % (t, points[-1].split()[-1], t + EDGE, level))
    return " ".join(points)


def divider_run(settings, name, frequency, swing, files):
    vdd = settings["vdd"]
    period, release, schedule, predicted = plan(frequency)
    tstop = predicted[-1] + 2 * period
    text = string.Template((HERE / "divider_run.sp").read_text()).substitute(
        header=settings["header"],
        netlists=files,
        swing="%.6g" % swing,
        delay="%.6g" % CLOCK_START,
        edge="%.3g" % EDGE,
        width="%.6g" % (period / 2 - EDGE),
        period="%.6g" % period,
        rsource="%g" % SOURCE_OHMS,
        vdd="%.6g" % vdd,
        ref_delay="%.6g" % (release - EDGE / 2),
        rst_rise="%.6g" % RESET_RISE,
        rst_high="%.6g" % (RESET_RISE + EDGE),
        nb0=bit_source(schedule, 0, vdd),
        nb1=bit_source(schedule, 1, vdd),
        loads=loads(),
        step="%.3g" % (period / STEPS_PER_CYCLE),
        tstop="%.6g" % tstop,
        data=name + ".dat")
    spice.run(text, name, settings["dir"])
    table = spice.read_table(settings["dir"] / (name + ".dat"), stop=tstop)
    t = table["time"]

    # input period from the phases themselves
    clock = waveform.crossings(t, table["v(ph0)"], swing / 2, "rise")
    clock_period = float(np.mean(waveform.periods(clock[clock > CLOCK_START + period])))

    # held low in reset, then both instances released on one reference edge
    ref_edge = waveform.crossings(t, table["v(ref)"], vdd / 2, "rise")
    ref_edge = float(ref_edge[ref_edge > RESET_RISE][0])
    for net in ("fdiv_a", "fdiv_b"):
        divider.held_low(t, table["v(%s)" % net], CLOCK_START, ref_edge, 0.1 * vdd)
    first = waveform.crossings(t, table["v(fdiv_a)"], vdd / 2, "rise")
    second = waveform.crossings(t, table["v(fdiv_b)"], vdd / 2, "rise")
    skew = divider.reset_skew(first, second, ref_edge, len(RATIOS) + 1)

    # every period of both instances against its ratio
    errors = []
    for edges in (first, second):
        edges = edges[edges > ref_edge][:len(RATIOS) + 1]
        counts = divider.scheduled_counts(edges, schedule, LOAD_LATENCY * clock_period,
                                          GUARD * clock_period)
        if list(counts) != RATIOS:
            raise waveform.MeasurementError("periods governed by %s, planned %s"
                                            % (list(counts), RATIOS))
        period_error = divider.period_errors(edges, clock_period, counts)
        wrong = divider.wrong_counts(period_error, clock_period)
        if wrong:
            raise waveform.MeasurementError("%s: %d periods with the wrong count, %s cycles"
                                            % (name, wrong, np.round(np.diff(edges) / clock_period, 3)))
        errors.append(period_error)

    # prescaler output while NB = 0, in reset and after the restart
    fcount = waveform.crossings(t, table["v(fcount_a)"], vdd / 2, "rise")
    fcount_error = []
    second_load = first[first > ref_edge][1] - LOAD_LATENCY * period
    for start, stop in ((SETTLE, ref_edge),
                        (ref_edge + RESTART * period, second_load + 3.5 * period)):
        edges = fcount[(fcount > start) & (fcount < stop)]
        fcount_error.append(divider.period_errors(edges, clock_period, [4] * (edges.size - 1)))
    fcount_error = np.concatenate(fcount_error)
    if divider.wrong_counts(fcount_error, clock_period):
        raise waveform.MeasurementError("%s: fcount is not a quarter of the clock" % name)

    # delay from the ph0 edge, and supply current over whole output periods
    edges = first[first > ref_edge][:len(RATIOS) + 1]
    delay = float(np.mean(divider.edge_delays(clock, edges)))
    current = waveform.average_power(t, table["i(vdda)"], 1.0, edges[0], edges[-1])
    return dict(period_error=divider.worst(np.concatenate(errors)), skew=skew,
                fcount_error=divider.worst(fcount_error), delay=delay, current=current,
                latency=float(first[first > ref_edge][0] - ref_edge))


def cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    settings = spice.corner()
    vdd = settings["vdd"]
    print("divider bench at corner %s, vdd %.3f V" % (settings["corner"], vdd), flush=True)

    print("ring in band 0 with VREG on its clamp", flush=True)
    ring, vreg = ring_maximum(settings)
    print("ring_max_ghz = %.4f" % (ring / 1e9))
    print("ring_clamp_vreg_v = %.4f" % vreg)
    print("ring run took %.0f s of cpu" % cpu(), flush=True)

    files = netlists(settings)
    cases = [("slow", SLOW_HZ, WINDOW_LEVEL * vdd), ("fast", MARGIN * ring, vreg)]
    for tag, frequency, swing in cases:
        print("two instances at %.3f GHz, phases of %.3f V, ratios %s"
              % (frequency / 1e9, swing, " ".join(str(r) for r in RATIOS)), flush=True)
        result = divider_run(settings, "divider_" + tag, frequency, swing, files)
        print("period_error_ps = %.3f" % (1e12 * result["period_error"]))
        print("reset_skew_ps = %.3f" % (1e12 * result["skew"]))
        print("fcount_error_%s_ps = %.3f" % (tag, 1e12 * result["fcount_error"]))
        print("delay_%s_ps = %.2f" % (tag, 1e12 * result["delay"]))
        print("first_edge_%s_ns = %.4f" % (tag, 1e9 * result["latency"]))
        print("current_%s_ua = %.2f" % (tag, 1e6 * result["current"]))
        print("clock_%s_ghz = %.4f" % (tag, frequency / 1e9))
        print("%s run done, %.0f s of cpu so far" % (tag, cpu()), flush=True)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasurementError) as error:
        print("divider bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
