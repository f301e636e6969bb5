#!/usr/bin/env python3
# Detector and pump bench
import pathlib
import resource
import string
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from skirl import pump, spice, waveform
from skirl.corner import until_converged

HERE = pathlib.Path(__file__).resolve().parent
SEEDS = spice.DESIGN_SEEDS
JUDGING_SEEDS = spice.JUDGING_SEEDS

# Lock runs: trim 8 (17.6 uA at typical), VCTRL at mid-window, the feedback
# delayed by each offset for a block of reference cycles, the first cycles of
# every block left to settle.
TRIM = 8
MID_WINDOW = 0.665
REFERENCE_HZ = 250e6
OFFSETS = (-20e-12, 0.0, 20e-12)
CYCLE_OFFSETS = (0.0, -20e-12, 0.0, 20e-12)
CYCLE_MEASURED = (False, True, True, True)
FIRST_EDGE = 1.5e-9
RESET_RELEASE = 1e-9
EDGE = 25e-12
LEAD = 1e-9
TICK = 4e-12
RESET_WINDOW = (-40e-12, 150e-12)

# Lay the ticks 4 ps apart only where a measured cycle's charge flows, up to
# 150 ps after the later edge, and keep every second tick of the same grid
# elsewhere. The charge has settled 140 ps after the later edge at ss and
# -40 C. The ticks before the edges stay dense, because sparse ones there
# moved the transfer run's charge at four offsets by up to 3.4 aC. A 16 ps
# spacing in the falling-edge windows left the transfer run at ss and -40 C
# stalled on its time step.
CHARGE_WINDOW = 150e-12
SPARSE = 2

# Keep every fourth tick in the reset window and around the edges of the
# release cycle, whose edge gives no pulse. That takes a tenth of the lock
# run's time points and moves no offset by more than 0.001 ps (seeds 1, 13
# and 15 at ss and -40 C).
QUIET = 4

# Hold ticks for 200 ps after a rising edge, past the end of the detector's
# reset. At ss and -40 C with the wire load doubled the UP pulse lasts 85 to
# 88 ps, and a window that ended at 140 ps left a lock run there stalled on
# its time step with every solver.
RISE_WINDOW = (-40e-12, 200e-12)

# Hold ticks for 60 ps after a falling clock edge, where only the flip-flops'
# master latches switch. A window that ended 30 ps after the edge left a lock
# run at tt and -40 C stalled on its time step.
FALL_WINDOW = (-20e-12, 60e-12)

# Hold the falling-edge ticks 40 ps longer for each 0.15 fF of wire load above
# 0.15 fF, because the detector's master latches set later. At ss and -40 C
# they pass half swing 61 ps after their clock edge with 0.15 fF and 70 ps with
# 0.30 fF, and 98 % at 86 and 100 ps. With 0.30 fF a window that ended at 60 ps
# left the transfer run there stalled on its time step in one cycle's up latch.
NOMINAL_WIRE = 0.15e-15
FALL_PER_WIRE = 40e-12 / 0.15e-15

# Outside the tick windows the solver's own error control sets the step. A
# 200 ps maximum moves no offset and lowers the VREG ripple by up to 1 % at
# 125 C (0.1 dB of spur at ff). A 400 ps one saved only 2 % more time points.
LOCK_STEP = 200e-12
C1 = 70e-12
C2 = 1e-12

# A lock run whose operating point fails is repeated with node shunts, which
# found the point of seed 9 at ss, -40 C with the wire load doubled. Seed 3 of
# the stacked pump at ss, -40 C failed with those too and needs a larger gmin.
LOCK_SOLVERS = (("", "the default solver"), (".options klu rshunt=1e9", "KLU and node shunts"),
                (".options gmin=1e-10 rshunt=1e9", "a gmin of 1e-10 and node shunts"),
                (".options klu rshunt=1e9 reltol=1e-4 abstol=1e-13", "KLU, node shunts and tighter tolerances"))
# A lock or transfer run that stalls on its time step moves on to the next
# solver as well. The transfer run at ss and -40 C stalled with the default
# solver, and with the stacked pump seed 2 at ss and -40 C stalled with the
# first three and ran with KLU at tighter tolerances.
LOCK_FAILURES = ("op failed", "initial timepoint", "timestep too small",
                 "operating point could not be simulated")

# Stop the default solver's search after gmin stepping, which then fails with
# the last of the failures above. Every operating point that it found in CI
# came from dynamic gmin stepping, while its source stepping and transient
# operating point only failed, after about 6 s at -40 C. Every run at -40 C
# starts at the default solver, because the 1 GOhm node shunts of the others
# move the zero-charge offset by about +2 ps there. Each seed's line names the
# solver that served it. A change to the pump, bias or regulator must be
# rerun at ss and -40 C to see which seeds still need the shunts.
DEFAULT_SEARCH = "optran 1 1 0 0 1u 0"

# From the nominal operating point an unshunted run goes straight to a
# transient operating point of 100 ps at steps of up to 5 ps. At -40 C Newton
# iteration from there leaves the detector's stacked nodes a fraction of a mV
# from convergence after 100 iterations and gmin stepping fails, while the
# transient settles every node to within 3 uV of one of 2 ns at 1 ps steps
# (seed 1, tt).
SEEDED_SEARCH = "optran 1 0 0 5p 100p 0"

# Solve the nominal netlist once on a lock deck that stops after its first
# steps, and give its operating point to every lock and transfer run as
# .nodeset. The draws move each node by millivolts, so from that guess the
# seeded search below converges at -40 C without shunts on the default
# solver. The filter plates keep their .ic.
START_STOP = 20e-12
HELD = ("vctrl", "vc1")
RUN_KINDS = ("start", "lock", "transfer", "current")

# Start every run at 125 C at KLU without shunts, with the default solver's
# search. The default solver serves every run there, and KLU takes a tenth
# less CPU over the same time points and moves the offset by 0.0002 ps.
KLU = (".options klu", "KLU")
KLU_TEMPERATURES = (125.0,)

# Transfer run: the nominal netlist at the lock point, the feedback delay
# stepped once a reference cycle over the span, one settling cycle first.
TRANSFER_OFFSETS = np.arange(-30, 31) * 1e-12
TRANSFER_NEAR = 5e-12

# Current runs: every design seed at three trims, and the nominal netlist over
# the control window, each on the lock runs' solvers in their order. The
# judging seeds run only the lock runs, which give their offsets.
CURRENT_TRIMS = (8, 0, 15)
WINDOW = (0.54, 0.665, 0.79)

# Oscillator gain run: band 0, the fastest and so the highest gain, at two
# control levels around mid-window.
GAIN_LEVELS = (0.635, 0.695)
GAIN_HOLD = 4e-9
GAIN_MEASURE = 1.2e-9

# Keep the ring load exactly as a 2 ps step gives it. A 4 ps step moved it by
# 0.19 % at tt and -40 C, which was enough to let the default solver find the
# operating point of two lock runs that it had missed, and so moved their
# offsets by -2 ps, the node shunts' share.
GAIN_STEP = 2e-12


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def lock_solvers(corner, temp):
    """Solvers of the lock, transfer and current runs at one corner and temperature, in the order tried."""
    if temp in KLU_TEMPERATURES:
        return (KLU,) + LOCK_SOLVERS
    return LOCK_SOLVERS


def shunted(solver):
    return "rshunt" in solver


def fill(template, **values):
    return string.Template((HERE / template).read_text()).substitute(**values)


def clock(edges, vdd):
    """PWL points of a clock whose rising edges are given, high for half a period."""
    half = 0.5 / REFERENCE_HZ
    points = ["0 0"]
    for edge in edges:
        points.append("%.6g 0 %.6g %.6g" % (edge, edge + EDGE, vdd))
        points.append("%.6g %.6g %.6g 0" % (edge + half, vdd, edge + half + EDGE))
    return " ".join(points)


def ring_run(settings):
    """Oscillator gain against VREG and the ring's mean load on the regulator."""
    vdd = settings["vdd"]
    library = pathlib.Path(settings["netlist"]).read_text().lower()
    missing = [c for c in ("ring_stage", "phase_buffer", "regulator", "bias")
               if ".subckt %s " % c not in library]
    if missing:
        raise spice.SimulationError("cells missing from the netlist: %s" % ", ".join(missing))
    points, holds, now = [], [], 0.0
    for k, level in enumerate(GAIN_LEVELS):
        points.append("%.6g %.6g" % (now + (0.1e-9 if k else 0.0), level * vdd))
        now += GAIN_HOLD
        holds.append((now - GAIN_MEASURE, now))
        points.append("%.6g %.6g" % (now, level * vdd))
    name = "pump_ring"
    deck = fill("pump_ring.sp", preamble=spice.preamble(settings).rstrip(),
                ring=spice.include("ring").rstrip(), control=" ".join(points),
                vstart="%.6g" % (GAIN_LEVELS[0] * vdd), gate_start="%.6g" % (vdd - 0.25),
                step="%.3g" % GAIN_STEP,
                tstop="%.6g" % now, data=name + ".dat")
    spice.run(deck, name, settings["dir"])
    table = spice.read_table(settings["dir"] / (name + ".dat"), stop=now)
    t = table["time"]
    frequencies, vregs, currents = [], [], []
    for start, stop in holds:
        window = (t >= start) & (t <= stop)
        vreg = float(np.mean(table["v(vreg)"][window]))
        edges = waveform.crossings(t, table["v(ph0)"], vreg / 2, "rise")
        edges = edges[(edges >= start) & (edges <= stop)]
        frequencies.append(float((edges.size - 1) / (edges[-1] - edges[0])))
        vregs.append(vreg)
        currents.append(-waveform.average_power(t, table["i(vring_probe)"], 1.0, start, stop))
    kvco = pump.gain(frequencies, vregs)
    ohms = float(np.mean(vregs) / np.mean(currents))
    if not ohms > 0:
        raise waveform.MeasurementError("ring draws no current from VREG")
    print("ring at %.3f and %.3f GHz, VREG %.1f and %.1f mV, Kvco %.2f GHz/V, load %.0f ohm"
          % (frequencies[0] / 1e9, frequencies[1] / 1e9, vregs[0] * 1e3, vregs[1] * 1e3,
             kvco / 1e9, ohms), flush=True)
    return kvco, ohms


def schedule():
    """Reference edges, the feedback delay of each cycle and whether it is measured."""
    period = 1 / REFERENCE_HZ
    edges = FIRST_EDGE + period * np.arange(len(CYCLE_OFFSETS))
    return edges, np.array(CYCLE_OFFSETS), np.array(CYCLE_MEASURED)


def fall_window(cwire):
    """Tick window around a falling clock edge at a wire load of cwire farads."""
    if not (np.isfinite(cwire) and cwire >= 0):
        raise ValueError("wire load %r is not a capacitance" % (cwire,))
    return FALL_WINDOW[0], FALL_WINDOW[1] + max(cwire - NOMINAL_WIRE, 0.0) * FALL_PER_WIRE


def ticks(edges, delays, measured, fall=FALL_WINDOW):
    """PWL points of a breakpoint train around the reset release and every clock edge.

    Each window runs from before the earlier to after the later of the two
    inputs' edges, because the detector resets and the switches settle
    after the later one. fall is the window around the falling edges. The
    ticks are dense where a measured cycle's charge flows, every SPARSE-th
    elsewhere around its edges and every QUIET-th in the reset window and
    around the edges of a cycle that is not measured.
    """
    half = 0.5 / REFERENCE_HZ
    windows = [(RESET_RELEASE, RESET_RELEASE, RESET_WINDOW, None, QUIET)]
    for edge, delay, dense in zip(edges, delays, measured):
        first, last = edge + min(delay, 0.0), edge + max(delay, 0.0)
        charge = (first + RISE_WINDOW[0], last + CHARGE_WINDOW) if dense else None
        spacing = SPARSE if dense else QUIET
        windows += [(first, last, RISE_WINDOW, charge, spacing), (first + half, last + half, fall, None, spacing)]
    points, level = ["0 0"], 0.0
    for first, last, (before, after), charge, spacing in windows:
        for index, time in enumerate(np.arange(first + before, last + after, TICK)):
            inside = charge is not None and charge[0] - 1e-15 <= time < charge[1] - 1e-15
            if inside or index % spacing == 0:
                level = 1e-6 - level
                points.append("%.6g %g" % (time, level))
    return " ".join(points)


def lock_fields(settings, netlist, edges, delays, measured, ohms, tstop, data, nodes=None):
    """Fields of the lock deck; nodes, node voltages of the nominal operating point, seed its search."""
    vdd = settings["vdd"]
    if nodes is None:
        guess = "v(xpump.rep)=%s v(xpump.match)=%s v(vreg)=%s" % ((("%.6g" % (MID_WINDOW * vdd)),) * 3)
        nodeset = ".nodeset " + guess
    else:
        nodeset = pump.nodeset_lines({name: value for name, value in nodes.items() if name not in HELD})
    return dict(preamble=".include %s\n.include %s" % (settings["header"], netlist),
                ref=clock(edges, vdd), fdiv=clock(edges + delays, vdd),
                reset="0 0 %.6g 0 %.6g %.6g" % (RESET_RELEASE, RESET_RELEASE + EDGE, vdd),
                ticks=ticks(edges, delays, measured, fall_window(settings["cwire"])),
                ring_ohms="%.6g" % ohms, vstart="%.6g" % (MID_WINDOW * vdd), nodeset=nodeset,
                step="%.3g" % min(LOCK_STEP, tstop), tstop="%.6g" % tstop, data=data)


def count_served(settings, kind, solver):
    served = settings["served"].setdefault(solver, {})
    served[kind] = served.get(kind, 0) + 1


def search(solver, seeded):
    """Operating point search of a lock deck, from the nominal operating point if seeded."""
    if shunted(solver):
        return ""
    return SEEDED_SEARCH if seeded else DEFAULT_SEARCH


def solved_lock(settings, name, fields, solvers, kind, seeded):
    """Output of a lock deck from the first solver that runs it through, and that solver's name."""
    # count the CPU of attempts that fail
    def attempt(solver, _):
        start = cpu_seconds()
        try:
            return spice.run(fill("pump_lock.sp", solver=solver, search=search(solver, seeded), **fields),
                             name, settings["dir"])
        except spice.SimulationError:
            settings["cpu"]["failed"] += cpu_seconds() - start
            settings["failed_attempts"] += 1
            raise

    served = []

    def attempt_served(solver, index):
        text = attempt(solver, index)
        served.append(index)
        return text

    text = until_converged(name, solvers, attempt_served, failures=LOCK_FAILURES)
    solver = solvers[served[0]][1]
    count_served(settings, kind, solver)
    return text, solver


def operating_point(settings, ohms):
    """Node voltages of the nominal netlist at the start of a lock run.

    A solution found only with node shunts is solved again without them,
    starting from it, because the shunts move the offsets.
    """
    edges, delays, measured = schedule()
    name = "pump_start"
    fields = lock_fields(settings, settings["netlist"], edges, delays, measured, ohms, START_STOP, name + ".dat")
    solvers = lock_solvers(settings["corner"], settings["temp"])
    text, solver = solved_lock(settings, name, fields, solvers, "start", False)
    spice.read_table(settings["dir"] / (name + ".dat"), stop=START_STOP)
    nodes = pump.read_initial_solution(text)
    if any(solver == description and shunted(line) for line, description in solvers):
        fields = lock_fields(settings, settings["netlist"], edges, delays, measured, ohms, START_STOP,
                             name + ".dat", nodes)
        unshunted = [entry for entry in solvers if not shunted(entry[0])]
        try:
            text, solver = solved_lock(settings, name + "_unshunted", fields, unshunted, "start", True)
        except spice.SimulationError as error:
            print("%s, so the lock runs start from the solution on %s" % (error, solver), flush=True)
        else:
            spice.read_table(settings["dir"] / (name + ".dat"), stop=START_STOP)
            nodes = pump.read_initial_solution(text)
    print("nominal operating point on %s, %d nodes" % (solver, len(nodes)), flush=True)
    return nodes


def filter_run(settings, netlist, name, edges, delays, measured, ohms, nodes=None, kind="lock"):
    """One run of the lock deck; returns the table and the net charge of every cycle."""
    period = 1 / REFERENCE_HZ
    tstop = edges[-1] + period - LEAD + 0.1e-9
    fields = lock_fields(settings, netlist, edges, delays, measured, ohms, tstop, name + ".dat", nodes)
    _, solver = solved_lock(settings, name, fields, lock_solvers(settings["corner"], settings["temp"]), kind,
                            nodes is not None)
    table = spice.read_table(settings["dir"] / (name + ".dat"), stop=tstop)
    charges = pump.cycle_charges(table["time"], table["v(vctrl)"], table["v(vc1)"], edges, LEAD,
                                 period, C1 * settings["cspread"], C2 * settings["cspread"])
    return table, charges, solver


def lock_run(settings, netlist, seed, ohms, nodes):
    """Net charge per cycle and VREG ripple at each offset for one draw."""
    edges, delays, measured = schedule()
    table, charges, solver = filter_run(settings, netlist, "pump_lock%d" % seed, edges, delays, measured, ohms,
                                        nodes)
    t = table["time"]
    mean_charges, tones = [], []
    for offset in OFFSETS:
        chosen = measured & (delays == offset)
        mean_charges.append(float(np.mean(charges[chosen])))
        start = edges[chosen][0] - LEAD
        tones.append(waveform.tone(t, table["v(vreg)"], REFERENCE_HZ, start, 1))
    widths = pump.pulse_widths(t, table["v(up)"], settings["vdd"] / 2)
    return mean_charges, tones, widths, solver


def transfer_run(settings, ohms, current, nodes):
    """Charge per cycle against edge offset for the nominal netlist, written to transfer.csv."""
    delays = np.concatenate(([0.0], TRANSFER_OFFSETS))
    edges = FIRST_EDGE + np.arange(delays.size) / REFERENCE_HZ
    measured = np.arange(delays.size) > 0
    _, charges, solver = filter_run(settings, settings["netlist"], "pump_transfer", edges, delays, measured, ohms,
                                    nodes, "transfer")
    print("transfer run on %s" % solver, flush=True)
    offsets, charges = delays[1:], charges[1:]
    with (settings["dir"] / "transfer.csv").open("w") as handle:
        handle.write("offset_ps,charge_fc\n")
        for offset, charge in zip(offsets, charges):
            handle.write("%.1f,%.6g\n" % (offset * 1e12, charge * 1e15))
    figures = pump.transfer(offsets, charges, current, TRANSFER_NEAR)
    print("transfer: zero charge at %+.2f ps, slope %.3f of Icp near it and %.3f over the span"
          % (figures["offset"] * 1e12, figures["slope_near"], figures["slope_span"]), flush=True)
    print("transfer_offset_ps = %.3f" % (figures["offset"] * 1e12))
    print("transfer_slope_near = %.4f" % figures["slope_near"])
    print("transfer_slope_span = %.4f" % figures["slope_span"])
    print("transfer_slope_departure_pct = %.2f" % figures["departure_pct"], flush=True)


def solved_currents(settings, seed, trim, vctrl, nodeset=None):
    """Output of a current run from the first of the lock runs' solvers that finds its operating point."""
    solvers = lock_solvers(settings["corner"], settings["temp"])

    def attempt(solver, index):
        try:
            text = pump.currents_run(settings, seed, trim, vctrl, settings["dir"], nodeset, solver)
        except spice.SimulationError:
            settings["failed_attempts"] += 1
            raise
        count_served(settings, "current", solvers[index][1])
        return text

    name = "pump_currents_%s_trim%d" % ("nominal" if seed is None else "seed%d" % seed, trim)
    return until_converged(name, solvers, attempt, failures=LOCK_FAILURES)


def current_runs(settings):
    """UP and DN currents of every seed at mid-window, and the nominal ones over the window.

    Returns the nominal pump current at the lock trim and mid-window.
    """
    vdd = settings["vdd"]

    # Every run starts its search from the nominal operating point, because
    # the stacked mirrors leave the default search in gmin stepping for
    # seconds and some draws at -40 C without a solution.
    nodes, middle = {}, {}
    for trim in CURRENT_TRIMS:
        text = solved_currents(settings, None, trim, MID_WINDOW * vdd)
        nodes[trim] = pump.read_nodes(text)
        middle[trim] = pump.read_currents(text)

    spreads = {}
    for trim in CURRENT_TRIMS:
        ups, dns = [], []
        for seed in SEEDS:
            up, dn = pump.read_currents(solved_currents(settings, seed, trim, MID_WINDOW * vdd, nodes[trim]))
            ups.append(up)
            dns.append(dn)
            label = "seed %d" % seed if trim == TRIM else "seed %d trim %d" % (seed, trim)
            print("%s up %.2f uA dn %.2f uA" % (label, up * 1e6, dn * 1e6), flush=True)
        spreads[trim] = pump.current_spread(ups, dns)
        print("trim %d: mean up %.2f uA dn %.2f uA, spread %.2f %%"
              % (trim, np.mean(ups) * 1e6, np.mean(dns) * 1e6, spreads[trim]), flush=True)

    errors = {}
    for trim in CURRENT_TRIMS:
        nominal = pump.nominal_current(trim, vdd, settings["rspread"])
        worst = 0.0
        for share in WINDOW:
            if share == MID_WINDOW:
                up, dn = middle[trim]
            else:
                up, dn = pump.read_currents(solved_currents(settings, None, trim, share * vdd, nodes[trim]))
            worst = max(worst, abs(up / nominal - 1), abs(dn / nominal - 1))
            print("nominal trim %d at %.3f V: up %.2f uA dn %.2f uA against %.2f uA"
                  % (trim, share * vdd, up * 1e6, dn * 1e6, nominal * 1e6), flush=True)
        errors[trim] = 100 * worst
    print("current_spread_pct = %.2f" % spreads[TRIM])
    print("current_spread_trim0_pct = %.2f" % spreads[0])
    print("current_spread_trim15_pct = %.2f" % spreads[15])
    print("window_error_pct = %.2f" % errors[TRIM])
    print("window_error_trims_pct = %.2f" % max(errors.values()), flush=True)
    return float(np.mean(middle[TRIM]))


def print_served(settings):
    """One line of the runs that each solver served at this point, every solver named."""
    solvers = [description for _, description in lock_solvers(settings["corner"], settings["temp"])]
    unknown = set(settings["served"]) - set(solvers)
    if unknown:
        raise spice.SimulationError("runs served by solvers outside the list: %s" % ", ".join(sorted(unknown)))
    parts = []
    for solver in solvers:
        served = settings["served"].get(solver, {})
        parts.append("%s %d (%s)" % (solver, sum(served.values()),
                                     " ".join("%s %d" % (kind, served.get(kind, 0)) for kind in RUN_KINDS)))
    print("runs served at %s and %g C: %s; %d failed attempts"
          % (settings["corner"], settings["temp"], "; ".join(parts), settings["failed_attempts"]), flush=True)


def main():
    settings = spice.corner()
    settings["cpu"] = dict(failed=0.0)
    settings["served"] = {}
    settings["failed_attempts"] = 0
    folder = settings["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    print("pump bench at %s, %.3f V, %g C" % (settings["corner"], settings["vdd"],
                                              settings["temp"]), flush=True)
    current = current_runs(settings)
    settings["cpu"]["currents"] = cpu_seconds()
    kvco, ohms = ring_run(settings)
    settings["cpu"]["ring"] = cpu_seconds() - settings["cpu"]["currents"]

    start = cpu_seconds()
    nodes = operating_point(settings, ohms)
    settings["cpu"]["start"] = cpu_seconds() - start

    start = cpu_seconds()
    nominal = (8 + TRIM) * 1.1e-6 / settings["rspread"]
    library = pathlib.Path(settings["netlist"]).read_text()
    offsets = {}
    for seed in list(SEEDS) + list(JUDGING_SEEDS):
        netlist = folder / ("netlist_seed%d.sp" % seed)
        netlist.write_text(spice.mismatch(library, seed))
        charges, tones, widths, solver = lock_run(settings, netlist, seed, ohms, nodes)
        offset, slope = pump.zero_charge_offset(OFFSETS, charges, (0.25 * nominal, 4 * nominal))
        offsets[seed] = offset
        ripple = abs(pump.interpolate(OFFSETS, tones, offset))
        print("seed %d on %s: zero charge at %+.2f ps, slope %.2f uA, up pulse %.1f ps, VREG ripple %.3g V"
              % (seed, solver, offset * 1e12, slope * 1e6, np.median(widths) * 1e12, ripple), flush=True)

        # judging seeds give only their offsets
        if seed in SEEDS:
            print("static_phase_error_ps = %.3f" % abs(offset * 1e12))
            print("ref_spur_dbc = %.2f" % pump.spur_dbc(kvco, ripple, REFERENCE_HZ), flush=True)
    settings["cpu"]["lock"] = cpu_seconds() - start
    summary = pump.offset_summary(offsets, SEEDS, JUDGING_SEEDS)
    print("zero charge: worst of seeds %d to %d %+.2f ps (seed %d); seeds %d to %d mean %+.2f ps, sigma %.2f ps, "
          "abs(mean) + 3 sigma %.2f ps" % (SEEDS[0], SEEDS[-1], summary["worst"] * 1e12, summary["worst_seed"],
                                           JUDGING_SEEDS[0], JUDGING_SEEDS[-1], summary["mean"] * 1e12,
                                           summary["sigma"] * 1e12, summary["three_sigma"] * 1e12))
    print("static_phase_error_3sigma_ps = %.3f" % (summary["three_sigma"] * 1e12), flush=True)

    start = cpu_seconds()
    transfer_run(settings, ohms, current, nodes)
    settings["cpu"]["transfer"] = cpu_seconds() - start

    print_served(settings)

    # print the simulation CPU by group, failed solver attempts included in theirs
    for group in ("currents", "ring", "start", "lock", "transfer", "failed"):
        print("cpu_%s_s = %.1f" % (group, settings["cpu"][group]))
    spice.print_cpu_total()


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasurementError, OSError) as error:
        print("pump bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
