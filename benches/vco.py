#!/usr/bin/env python3
# Oscillator bench
import csv
import pathlib
import re
import string
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from skirl import loop, oscillator, spice, waveform
from skirl.corner import until_converged

HERE = pathlib.Path(__file__).resolve().parent
BANDS = range(8)

# Control levels as fractions of vdd: window bottom, the Kvco pair around
# mid-window and window top.  Band 0 ends on a level above the window, so
# VREG sits on its clamp there.
LEVELS = [0.54, 0.635, 0.695, 0.792]
CLAMP_LEVEL = 0.9
KVCO_PAIR = (1, 2)
FIRST_HOLD = 4.4e-9
HOLD = 4.0e-9
RAMP = 0.1e-9
MEASURE = 1.6e-9
# The slowest band at the window bottom runs near 0.78 GHz at ss, and the
# frequency fit needs nine phase edges, so the first window holds 2 ns.
FIRST_MEASURE = 2.0e-9

# Every band runs at STEPS_PER_CYCLE steps a cycle of its fastest level.
# Band 0 starts on 4.8 ps, which gives that at ff's clamp (8.2 GHz), and a
# band that runs faster than its step allows is repeated at the finer step.
# Every later band is slower than the one before, so its step is set from
# that band's fastest run, up to the ripple run's step.
# 25 steps a cycle take a third off the bench's CPU of 50 steps. They lower
# the frequencies by up to 1.03 % and Kvco by up to 1.7 % (band 0 at ff),
# and f_high at ss, its closest row, by 0.24 % (schematic, this bench on
# acb458e against the CI run of bebe725).
STEP = 4.8e-12
STEPS_PER_CYCLE = 25
MAX_STEP = 10e-12

# Ripple run: 10 mV pk-pk at 20 MHz on vdd and small control tones, all
# whole cycles in one 50 ns window, at mid-window in band 0.
RIPPLE_BAND = 0
RIPPLE_LEVEL = 0.665
RIPPLE_HZ = 20e6
RIPPLE_AMPLITUDE = 5e-3
TONES_HZ = [40e6, 100e6, 200e6, 300e6, 400e6, 600e6, 800e6]
TONE_AMPLITUDE = 1e-3
SETTLE = 4e-9
WINDOW = 50e-9

# The ripple run measures no ring frequency, so it takes a coarser step.
# Its 20 MHz PSR moves by about 1 dB between steps of 2.5, 5 and 10 ps,
# because ring ripple leaks into the one-cycle tone window, while the
# control gains hold within 0.03 dB. At 20 ps they moved by up to 0.12 dB
# (ff, schematic, netlist of the CI run of bebe725), so the run keeps 10 ps.
RIPPLE_STEP = 10e-12

# Small-signal runs: every band at mid-window with the ring and buffers as
# their measured load, and band 0 again at the widened ring's three times
# that load.
LOAD_SCALE = 3.0
OPERATING_TOLERANCE = 0.02

# nets between the bias block and the rest that the small-signal deck copies
BIAS_NETS = ["regcode2", "regcode1", "regcode0", "precharge", "vctrl", "vc1", "iref", "vtap", "vtap7"]


def taps_bias(suffix="", supply="vdd"):
    """Bias block with tap 4 selected, precharge off and its pump output loaded."""
    return "\n".join(line.replace("@", suffix) for line in [
        "Vregcode2@ regcode2_src@ 0 {vdd}",
        "Rregcode2@ regcode2_src@ regcode2@ 1k",
        "Rregcode1@ regcode1@ 0 1k",
        "Rregcode0@ regcode0@ 0 1k",
        "Rprecharge@ precharge@ 0 1k",
        "Cvc1@ vc1@ 0 {70p*cspread}",
        "* the pump reference diode, the bias output's real load",
        "Nrefload@g1 iref@ iref@ refload@_1 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07",
        "Nrefload@g2 refload@_1 iref@ refload@_2 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 2 of 8",
        "Nrefload@g3 refload@_2 iref@ refload@_3 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 3 of 8",
        "Nrefload@g4 refload@_3 iref@ refload@_4 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 4 of 8",
        "Nrefload@g5 refload@_4 iref@ refload@_5 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 5 of 8",
        "Nrefload@g6 refload@_5 iref@ refload@_6 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 6 of 8",
        "Nrefload@g7 refload@_6 iref@ refload@_7 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 7 of 8",
        "Nrefload@g8 refload@_7 iref@ 0 0 nmos_lvt nfin=1 l=20n m=256 asej=1.35e-15 adej=1.35e-15 psej=1.54e-07 pdej=1.54e-07 $ gate 8 of 8",
        "* vlevel is tied to C1, because precharge stays low here",
        "Xbias@ enable regcode0@ regcode1@ regcode2@ precharge@ vctrl@ vc1@ vtap@ vtap7@ vc1@ iref@ %s 0 bias"
        % supply,
    ])


def staircase(vdd, band):
    """Control levels, PWL points, the (start, stop) of every hold and the stop time."""
    levels = LEVELS + ([CLAMP_LEVEL] if band == 0 else [])
    points = [(0.0, levels[0] * vdd)]
    holds = []
    now = 0.0
    for k, level in enumerate(levels):
        if k:
            now += RAMP
            points.append((now, level * vdd))
        hold = FIRST_HOLD if k == 0 else HOLD
        holds.append((now, now + hold))
        now += hold
        points.append((now, level * vdd))
    return levels, points, holds, now


def deck(settings, name, band, taps, vdd_source, vctrl_source, start, tstop, step=STEP):
    vdd = settings["vdd"]
    template = string.Template((HERE / "vco_ring.sp").read_text())
    return template.substitute(
        preamble=spice.preamble(settings).rstrip(),
        ring=spice.include("ring").rstrip(),
        vdd_source=vdd_source,
        vctrl_source=vctrl_source,
        band0="%.6g" % (vdd * (band & 1)),
        band1="%.6g" % (vdd * (band >> 1 & 1)),
        band2="%.6g" % (vdd * (band >> 2 & 1)),
        taps=taps,
        vreg_start="%.6g" % start,
        gate_start="%.6g" % (vdd - 0.25),
        step="%.3g" % step,
        tstop="%.6g" % tstop,
        data=name + ".dat",
        state=name + ".ic",
    )


def mean_current(t, current, start, stop):
    """Mean current into a probe source over a window."""
    return -waveform.average_power(t, current, 1.0, start, stop)


def cycle_step(rows):
    """Time step that gives STEPS_PER_CYCLE steps a cycle of the fastest run."""
    frequencies = [row["frequency"] for row in rows]
    if not frequencies or not all(np.isfinite(f) and f > 0 for f in frequencies):
        raise waveform.MeasurementError("no ring frequency to set the next band's step")
    return 1 / (STEPS_PER_CYCLE * max(frequencies))


def band_step(rows):
    """Maximum time step for the next band from the fastest run of this one."""
    return min(MAX_STEP, max(STEP, cycle_step(rows)))


def run_band(settings, band, taps, step=STEP):
    vdd = settings["vdd"]
    levels, points, holds, tstop = staircase(vdd, band)
    name = "vco_band%d" % band
    text = deck(settings, name, band, taps, "Vdd vdd 0 {vdd}",
                "Vctrl vctrl_src 0 PWL(%s)" % " ".join("%.6g %.6g" % p for p in points),
                levels[0] * vdd, tstop, step)
    spice.run(text, name, settings["dir"])
    table = spice.read_table(settings["dir"] / (name + ".dat"), stop=tstop)
    t = table["time"]
    phases = [table["v(ph%d)" % k] for k in range(8)]
    rows = []
    for k, (level, (start, stop)) in enumerate(zip(levels, holds)):
        stop = min(stop, t[-1])
        begin = stop - (FIRST_MEASURE if k == 0 else MEASURE)
        window = (t >= begin) & (t <= stop)
        vreg = float(np.mean(table["v(vreg)"][window]))
        rows.append(dict(
            level=level, vctrl=level * vdd, vreg=vreg,
            vtap7=float(np.mean(table["v(vtap7)"][window])),
            frequency=oscillator.phase_frequency(t, phases, vreg / 2, begin, stop),
            ring_current=mean_current(t, table["i(vring_probe)"], begin, stop),
            buffer_current=mean_current(t, table["i(vbuffer_probe)"], begin, stop)))
    return rows, table, holds


def run_ripple(settings, taps):
    vdd = settings["vdd"]
    level = RIPPLE_LEVEL * vdd
    tstop = SETTLE + WINDOW
    chain = ["vctrl_src"] + ["vctrl_tone%d" % k for k in range(len(TONES_HZ) - 1)] + ["0"]
    sources = []
    for k, tone in enumerate(TONES_HZ):
        offset = level if k == len(TONES_HZ) - 1 else 0.0
        sources.append("Vctrl_tone%d %s %s SIN(%.6g %.6g %.6g)"
                       % (k, chain[k], chain[k + 1], offset, TONE_AMPLITUDE, tone))
    name = "vco_ripple"
    text = deck(settings, name, RIPPLE_BAND, taps,
                "Vdd vdd 0 SIN({vdd} %.6g %.6g)" % (RIPPLE_AMPLITUDE, RIPPLE_HZ),
                "\n".join(sources), level, tstop, RIPPLE_STEP)
    spice.run(text, name, settings["dir"])
    table = spice.read_table(settings["dir"] / (name + ".dat"), stop=tstop)
    t = table["time"]
    supply = waveform.tone(t, table["v(vdd)"], RIPPLE_HZ, SETTLE, RIPPLE_HZ * WINDOW)
    output = waveform.tone(t, table["v(vreg)"], RIPPLE_HZ, SETTLE, RIPPLE_HZ * WINDOW)
    psr = 20 * np.log10(abs(output) / abs(supply))
    gains = []
    for tone in TONES_HZ:
        cycles = round(tone * WINDOW)
        gains.append(abs(waveform.tone(t, table["v(vreg)"], tone, SETTLE, cycles))
                     / abs(waveform.tone(t, table["v(vctrl)"], tone, SETTLE, cycles)))
    regulator = (-mean_current(t, table["i(vdd)"], SETTLE, tstop)
                 - mean_current(t, table["i(vring_probe)"], SETTLE, tstop)
                 - mean_current(t, table["i(vbuffer_probe)"], SETTLE, tstop))
    return psr, gains, regulator


def regulator_copies(tag, load):
    """Closed and open copies of the regulator on one ring load model."""
    lines = []
    for copy, supply, port, subckt in (("closed", "vdd_ripple", "", "regulator"),
                                       ("open", "vdd", " sense_%s" % tag, "regulator_open")):
        s = "_%s_%s" % (copy, tag)
        taps = "_" + copy
        lines += [
            "Rctrl%s vctrl_test vctrl%s 1k" % (s, s),
            "Cctrl%s vctrl%s 0 5f" % (s, s),
            "Xregulator%s vctrl%s vtap%s vtap7%s cal enable vreg%s %s 0%s %s"
            % (s, s, taps, taps, s, supply, port, subckt),
            "Rload%s vreg%s load%s %.6g" % (s, s, s, load["resistance"]),
            "Vload%s load%s 0 %.6g" % (s, s, load["vreg"] - load["current"] * load["resistance"]),
            "Cload%s vreg%s 0 %.6g" % (s, s, load["capacitance"]),
        ]
    lines.append("Vinject_%s sense_%s vreg_open_%s dc 0 ac 1" % (tag, tag, tag))
    return "\n".join(lines)


def ring_state(path):
    """Node voltages that a ring run wrote with wrnodev at its last time point."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SimulationError("%s: no node state written" % path.name)
    return loop.read_state(path.read_text(errors="replace"))


def small_signal_seeds(bias_state, band_states, loads):
    """Node voltages for the small-signal deck from ring runs at the same codes.

    Both bias copies take the nodes of bias_state, and the regulator copies
    of every load take those of band_states[tag], except VREG, which takes
    the load's own mean VREG.
    """
    seeds = {}
    for copy in ("closed", "open"):
        seeds.update(loop.renamed_state(bias_state, dict(
            {net: net + "_" + copy for net in BIAS_NETS}, xbias="xbias_" + copy)))
        # The ring runs start from rest, and C1 on its 1 GOhm tie is still at 0 V when they end.
        # Seed it at VCTRL, where the deck holds it, so that the precharge buffer's input pair
        # starts balanced: from 0 V its idle stacks leave no operating point at ff.
        seeds["vc1_" + copy] = seeds["vctrl_" + copy]
    for tag, load in loads.items():
        if tag not in band_states:
            raise waveform.MeasurementError("no ring run state for the %s load" % tag)
        for copy in ("closed", "open"):
            s = "_%s_%s" % (copy, tag)
            seeds.update(loop.renamed_state(band_states[tag], dict(
                xregulator="xregulator" + s, vctrl="vctrl" + s)))
            seeds["vreg" + s] = load["vreg"]
        seeds["sense_" + tag] = load["vreg"]
    return seeds


def nodeset_lines(seeds):
    """One .nodeset line for each node voltage."""
    if not seeds:
        raise waveform.MeasurementError("no node voltages to seed")
    lines = []
    for node, value in seeds.items():
        if not np.isfinite(value) or not re.fullmatch(r"[^()\s=]+", node):
            raise waveform.MeasurementError("cannot seed node %r with %r" % (node, value))
        lines.append(".nodeset v(%s)=%.6g" % (node, value))
    return "\n".join(lines)


def operating_point_steps(log):
    """How ngspice reached each operating point of a log, in order.

    Each analysis gives "direct" when Newton converged at once, else the
    stepping that completed, or "transient" when it fell back to a transient
    operating point.
    """
    steps = []
    for block in log.split("Doing analysis at TEMP")[1:]:
        notes = [line.strip().lower() for line in block.splitlines()
                 if line.strip().lower().startswith(("note:", "warning:"))]
        started = [n for n in notes if n.startswith("note: starting") or n == "note: transient op started"]
        if "note: transient op started" in notes:
            steps.append("transient")
        elif not started:
            steps.append("direct")
        else:
            done = [n[len("note: "):-len(" completed")] for n in notes if n.endswith(" completed")]
            if not done:
                raise waveform.MeasurementError("operating point steps started and none completed")
            steps.append(done[-1])
    if not steps:
        raise waveform.MeasurementError("no analysis in the log")
    return steps


def operating_point_seeds(state, source, tag, load):
    """Node voltages for one load's deck from the operating point of another load's deck.

    The bias copies keep their nodes, the regulator copies of source are
    renamed to tag, and VREG takes the load's own mean VREG.
    """
    names = {}
    for copy in ("closed", "open"):
        names.update({net + "_" + copy: net + "_" + copy for net in BIAS_NETS})
        names["xbias_" + copy] = "xbias_" + copy
        for prefix in ("xregulator", "vctrl"):
            names["%s_%s_%s" % (prefix, copy, source)] = "%s_%s_%s" % (prefix, copy, tag)
    seeds = loop.renamed_state(state, names)
    for copy in ("closed", "open"):
        seeds["vreg_%s_%s" % (copy, tag)] = load["vreg"]
    seeds["sense_" + tag] = load["vreg"]
    return seeds


def run_small_signal(settings, loads, bias_state, state):
    """Supply rejection, control response and loop gain at every load.

    Each load has a deck of its own. With every copy in one deck the
    operating point of the 20 nm regulator failed at every corner, while a
    deck of one load converges by gmin stepping. The first load starts from
    the ripple run's node voltages, which sit at the same VCTRL.
    """
    results, first = {}, None
    for tag, load in loads.items():
        print("regulator small-signal run on the %s load" % tag, flush=True)
        ring_seeds = small_signal_seeds(bias_state, {tag: state}, {tag: load})
        solvers = [(ring_seeds, "ring run seeds")]
        # Seed every load from the first load's operating point, found once by
        # gmin stepping in a deck that stops there, so that each deck's three
        # analyses converge at once instead of by gmin stepping each. The
        # later decks differ from the first only in the load.
        if first is None:
            run_small_signal_load(settings, {tag: load}, solvers, "vco_small_signal_%s_op" % tag, analyses=False)
        source = first or tag
        seeds = operating_point_seeds(ring_state(settings["dir"] / ("vco_small_signal_%s_op.ic" % source)),
                                      source, tag, load)
        name = "its own operating point" if source == tag else "the %s operating point" % source
        solvers.insert(0, (seeds, name))
        results.update(run_small_signal_load(settings, {tag: load}, solvers, "vco_small_signal_%s" % tag))
        first = first or tag
    return results


def operating_point_deck(text, deck):
    """The small-signal deck cut after its operating point and node state."""
    head, found, _ = text.partition("\nac dec")
    if not found or "\nwrnodev " not in head or "\n.control" not in head:
        raise spice.SimulationError("%s: no operating point and AC analysis to part" % deck)
    return head + "\n.endc\n.end\n"


def run_small_signal_load(settings, loads, seed_sets, deck, analyses=True):
    """Supply rejection, control response and loop gain of the loads of one deck.

    seed_sets holds (node voltages, name) pairs, tried in turn.  Without
    analyses the deck stops after its operating point and node state, and
    only the operating point is checked.
    """
    level = RIPPLE_LEVEL * settings["vdd"]
    netlist = pathlib.Path(settings["netlist"]).read_text()

    # supply sweep (ac1) and control sweep (ac2) of every copy
    vectors, names = [], []
    for tag in loads:
        for key, expression in (("psr", "ac1.v(vreg_closed_%s)" % tag),
                                ("control", "ac2.v(vreg_closed_%s)/ac2.v(vctrl_closed_%s)" % (tag, tag)),
                                ("loop", "-ac1.v(vreg_open_%s)/ac1.v(sense_%s)" % (tag, tag))):
            for part in ("real", "imag"):
                vector = "%s_%s_%s" % (key, part, tag)
                vectors.append("let %s = %s(%s)" % (vector, part, expression))
                names.append(vector)
    template = string.Template((HERE / "vco_regulator.sp").read_text())
    text = template.substitute(
        preamble=spice.preamble(settings).rstrip(),
        opened=oscillator.open_loop_subckt(netlist, "regulator", "vreg").rstrip(),
        taps="\n".join(taps_bias("_" + copy, supply) for copy, supply in (("closed", "vdd_ripple"),
                                                                           ("open", "vdd"))),
        level="%.6g" % level,
        copies="\n\n".join(regulator_copies(tag, load) for tag, load in loads.items()),
        operating=" ".join("v(vreg_%s_%s)" % (copy, tag) for tag in loads for copy in ("closed", "open")),
        vectors="\n".join(vectors),
        names=" ".join(names),
        data=deck + ".dat",
        state=deck + ".ic",
    )
    if not analyses:
        text = operating_point_deck(text, deck)
    # Start from the first seeds that converge, and repeat a failed operating
    # point from the ring runs' seeds with 1 GOhm on every node.
    options = ".options itl1=1000 vntol=1e-5"
    if options not in text:
        raise spice.SimulationError("%s: no options line to vary" % deck)
    solvers = [(options + "\n" + nodeset_lines(values), name) for values, name in seed_sets]
    solvers.append((solvers[-1][0] + "\n.options rshunt=1e9", "%s and node shunts" % seed_sets[-1][1]))
    log = until_converged(deck, solvers, lambda solver, _: spice.run(text.replace(options, solver), deck,
                                                                       settings["dir"]))

    print("small-signal operating points: %s" % ", ".join(operating_point_steps(log)), flush=True)

    # check that every copy sits at its band's measured VREG
    for tag, load in loads.items():
        for copy in ("closed", "open"):
            found = re.findall(r"v\(vreg_%s_%s\)\s*=\s*(\S+)" % (copy, tag), log)
            if len(found) != 1:
                raise waveform.MeasurementError("no operating point of the %s copy at %s" % (copy, tag))
            if abs(float(found[0]) - load["vreg"]) > OPERATING_TOLERANCE:
                raise waveform.MeasurementError("%s copy at %s sits at %.4f V, the band ran at %.4f V"
                                                % (copy, tag, float(found[0]), load["vreg"]))
    if not analyses:
        return {}

    table = spice.read_table(settings["dir"] / (deck + ".dat"))
    f = table["frequency"]
    results = {}
    for tag in loads:
        response = {key: table["%s_real_%s" % (key, tag)] + 1j * table["%s_imag_%s" % (key, tag)]
                    for key in ("psr", "control", "loop")}
        ugf, margin = oscillator.loop_margin(f, response["loop"])
        results[tag] = dict(
            ugf=ugf, margin=margin,
            bandwidth=oscillator.bandwidth(f, np.abs(response["control"])),
            peaking=oscillator.peaking_db(f, response["control"]),
            psr=20 * np.log10(oscillator.magnitude_at(f, response["psr"], RIPPLE_HZ)))
    return results


def band_load(rows):
    """Ring and buffer load of a band between the Kvco pair of levels."""
    low, high = (dict(vreg=rows[k]["vreg"], frequency=rows[k]["frequency"],
                      current=rows[k]["ring_current"] + rows[k]["buffer_current"])
                 for k in KVCO_PAIR)
    return oscillator.ring_load(low, high)


def main():
    settings = spice.corner()
    vdd = settings["vdd"]
    taps = taps_bias()
    print("oscillator bench at corner %s, vdd %.3f V" % (settings["corner"], vdd), flush=True)

    results, step = {}, STEP
    for band in BANDS:
        print("band %d over the control window, %.2f ps step" % (band, step * 1e12), flush=True)
        results[band] = run_band(settings, band, taps, step)
        if cycle_step(results[band][0]) < step:
            step = cycle_step(results[band][0])
            print("band %d ran faster than its step allows, repeating it on %.2f ps" % (band, step * 1e12),
                  flush=True)
            results[band] = run_band(settings, band, taps, step)
        step = band_step(results[band][0])
    print("ripple and control tones in band %d" % RIPPLE_BAND, flush=True)
    psr, gains, regulator = run_ripple(settings, taps)

    loads = {"band%d" % band: band_load(results[band][0]) for band in BANDS}
    heavy = dict(loads["band0"])
    heavy.update(current=LOAD_SCALE * heavy["current"], resistance=heavy["resistance"] / LOAD_SCALE,
                 capacitance=LOAD_SCALE * heavy["capacitance"])
    print("regulator small-signal runs on every band's load and on three times band 0", flush=True)
    small_loads = dict(loads, widened=heavy)
    small = run_small_signal(settings, small_loads, ring_state(settings["dir"] / "vco_band0.ic"),
                             ring_state(settings["dir"] / "vco_ripple.ic"))
    widened = small.pop("widened")

    # write the tuning table
    with open(settings["dir"] / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "vreg_v", "frequency_ghz", "ring_ma", "buffer_ma"])
        for band in BANDS:
            for row in results[band][0]:
                writer.writerow([band, "%.4f" % row["vctrl"], "%.4f" % row["vreg"],
                                 "%.4f" % (row["frequency"] / 1e9),
                                 "%.4f" % (row["ring_current"] * 1e3),
                                 "%.4f" % (row["buffer_current"] * 1e3)])

    # range and overlap over the window
    window = {band: [r for r in results[band][0] if r["level"] in LEVELS] for band in BANDS}
    spans = [(min(r["frequency"] for r in window[b]), max(r["frequency"] for r in window[b]))
             for b in BANDS]
    print("f_low_ghz = %.4f" % (min(s[0] for s in spans) / 1e9))
    print("f_high_ghz = %.4f" % (max(s[1] for s in spans) / 1e9))
    print("band_overlap_pct = %.2f" % oscillator.band_overlap(spans))

    # gain and current of every band
    for band in BANDS:
        low, high = (window[band][k] for k in KVCO_PAIR)
        kvco = (high["frequency"] - low["frequency"]) / (high["vctrl"] - low["vctrl"])
        print("kvco_band%d_ghz_per_v = %.3f" % (band, kvco / 1e9))
        print("span_band%d_pct = %.1f" % (band, 100 * (spans[band][1] / spans[band][0] - 1)))
    for band in (0, 7):
        for row in window[band]:
            tag = "band%d_%03d" % (band, round(1000 * row["level"]))
            print("ring_current_%s_ma = %.4f" % (tag, 1e3 * row["ring_current"]))
            print("buffer_current_%s_ma = %.4f" % (tag, 1e3 * row["buffer_current"]))

    # clamp and highest frequency
    clamp = results[0][0][-1]
    print("f_clamp_ghz = %.4f" % (clamp["frequency"] / 1e9))
    print("regulator_clamp_mv = %.2f" % (1e3 * (clamp["vreg"] - clamp["vtap7"])))

    # step response on the Kvco pair, filtered over one ring period
    overshoot, settling = [], []
    for band in BANDS:
        rows, table, holds = results[band]
        low, high = rows[KVCO_PAIR[0]], rows[KVCO_PAIR[1]]
        t = table["time"]
        filtered = oscillator.smooth(t, table["v(vreg)"], 1 / low["frequency"])
        start, stop = holds[KVCO_PAIR[1]]
        o, s = oscillator.step_response(t, filtered, start - RAMP, min(stop, t[-1]),
                                        low["vreg"], high["vreg"])
        overshoot.append(o)
        settling.append(s)
    print("regulator_overshoot_pct = %.2f" % max(overshoot))
    print("regulator_settling_ns = %.3f" % (1e9 * max(settling)))

    # ripple run
    print("psr_20mhz_db = %.2f" % psr)
    for tone, gain in zip(TONES_HZ, gains):
        print("regulator_gain_%dmhz_db = %.2f" % (round(tone / 1e6), 20 * np.log10(gain)))

    # small-signal runs, worst band
    worst = oscillator.worst_regulator(small)
    print("regulator_phase_margin_deg = %.1f" % worst["margin"][1])
    print("regulator_ugf_mhz = %.1f" % (worst["ugf"][1] / 1e6))
    print("regulator_bandwidth_mhz = %.1f" % (worst["bandwidth"][1] / 1e6))
    print("regulator_bandwidth_max_mhz = %.1f" % (max(r["bandwidth"] for r in small.values()) / 1e6))
    print("regulator_peaking_db = %.2f" % max(r["peaking"] for r in small.values()))
    print("regulator_psr_ac_worst_db = %.2f" % max(r["psr"] for r in small.values()))
    for name in loads:
        r = small[name]
        print("regulator_margin_%s_deg = %.1f" % (name, r["margin"]))
        print("regulator_ugf_%s_mhz = %.1f" % (name, r["ugf"] / 1e6))
        print("regulator_psr_ac_%s_db = %.2f" % (name, r["psr"]))
        print("ring_load_%s_ohm = %.1f" % (name, loads[name]["resistance"]))
    print("regulator_margin_widened_deg = %.1f" % widened["margin"])
    print("regulator_ugf_widened_mhz = %.1f" % (widened["ugf"] / 1e6))
    print("regulator_bandwidth_widened_mhz = %.1f" % (widened["bandwidth"] / 1e6))
    print("regulator_psr_ac_widened_db = %.2f" % widened["psr"])
    print("regulator_bias_current_ma = %.4f" % (1e3 * regulator))

    spice.print_cpu_total()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasurementError) as error:
        print("vco bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
