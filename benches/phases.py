#!/usr/bin/env python3
# Phase bench
import argparse
import concurrent.futures
import pathlib
import re
import string
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

import numpy as np

from skirl import loop, oscillator, phases, spice, waveform
from skirl.corner import SOLVER_LINE, transient_solvers, until_converged
from vco import taps_bias

SEEDS = spice.DESIGN_SEEDS
JUDGING_SEEDS = spice.JUDGING_SEEDS
WORKERS = 2
FREF = 250e6

# Lock points as divide ratios, the row's 3.5 GHz first
RATIOS = (14, 12)

# The band search follows the calibration's rule at tap 4: bit 2 first, then
# the nearer of the result and the next slower band.  It holds VCTRL at the
# tap's level with cal low, which on the nominal netlist puts VREG within a
# millivolt of where the tap puts it, so that the band's run at tap 4 is
# also the first point of the control search.
SEARCH_TAP = 0.54 + 0.036 * 4
CONTROL_WINDOW = (0.54, 0.79)

# Searches stop when the ring is within TOLERANCE of the target, and fail
# after SEARCH_RUNS runs.
TOLERANCE = 1e-2
SEARCH_RUNS = 8
KVCO_GUESS = 15e9

# When the band's tap-4 run already meets the target, the gain for the
# seeds comes from one more run this much higher.
GAIN_STEP = 5e-3

# Seeds run on an ideal VREG.  With the regulator and bias in the deck a
# seed needs a control search of its own, because their offsets move VREG
# by up to 0.1 V at the same VCTRL, and every repeat then waits for the
# regulator's slow tail, so 16 seeds took about 10 minutes on two cores.  In
# lock the loop takes up that offset, so each seed's VREG is searched
# instead, and the nominal netlist is run both ways to compare.
RING_SIDE = re.compile(r"(xring|xbuffer\d|xshift\d|n\d|ph\d|shift\d)(\.|$)")

# Phase runs: a run from rest starts from its operating point with the ring
# held unbalanced, and settles in about 0.8 ns at tt.  A run from a state
# starts from the end of an earlier run at a nearby level, the ring side
# only on an ideal VREG.  Each measures the last PERIODS periods of the
# target, and a run whose duty cycles over the first and the last 60 % of
# that window differ by more than SETTLED (percentage points) has not
# settled, and fails.
SETTLE_FROM_REST = 1.5e-9
SETTLE_FROM_STATE = 1.0e-9
PERIODS = 8

# A 4 ps maximum step, 71 steps a period at 3.5 GHz, halves the points of a
# run against 2 ps. Over the final run of every seed at both lock points it
# moved no duty cycle by more than 0.012 points and the frequency by 0.03 to
# 0.30 %, and 1 ps moved eight of them by at most 0.002 points against 2 ps
# (tt). At 8 ps the duty cycles moved by up to 0.045 points, but the
# frequency by up to 0.65 %, which the searches would carry into every seed.
STEP = 4e-12
SETTLED = 0.1

# A regulated run that has not settled is repeated from its own end state
# with a longer settling time, up to SETTLE_REPEATS times.  A run from a
# state restarts the regulator's tail, which at ss still moved VREG by 1 mV
# and the duty cycles by 0.4 % over the window after 1 ns.
SETTLE_REPEATS = 2
SETTLE_REGULATED = 4e-9

# A run from a state on an ideal VREG has no regulator tail to wait for.
# The seeds settled within a few periods (drift at most 0.002 % at tt), so
# such runs settle for two periods of the target.
SETTLE_PERIODS_IDEAL = 2

# Phases in ring order.  Each stage drives n(k+1) from n(k) and n(k+4), and
# the last one closes the ring with a crossing (n4, n0), so n(k+1) lags n(k)
# by one stage delay, 45 degrees.  Every buffer inverts, so ph(k+1) lags
# ph(k) by the same amount, and ph0 lags ph7.
ORDER = ["v(ph%d)" % k for k in range(8)]

# Device groups by subcircuit, for runs with mismatch on some groups only
GROUPS = {"ring": ("ring", "ring_stage"), "buffers": ("phase_buffer",), "shifters": ("level_shifter",)}

# spice.mismatch draws one shift for each device line, and a subcircuit is
# written once however often it is placed, so every stage, buffer and
# shifter gets a renamed copy of its own before the draw.
INSTANCES = {"ring_stage": ("Xstage", 4), "phase_buffer": ("Xbuffer", 8), "level_shifter": ("Xshift", 4)}


def regulated(settings, vctrl):
    """Bias, taps and regulator following VCTRL, as the vco bench runs them."""
    return "\n".join([
        "Ven enable_src 0 {vdd}",
        "Ren enable_src enable 1k",
        "Rcal cal 0 1k",
        "Ccal cal 0 2f",
        taps_bias(),
        "Vctrl vctrl_src 0 %.6g" % vctrl,
        "Rctrl vctrl_src vctrl 1k",
        "Cctrl vctrl 0 5f",
        "Xregulator vctrl vtap vtap7 cal enable vreg vdd 0 regulator",
    ])


def ideal(vreg):
    return "Vreg vreg 0 %.6g" % vreg


def deck(settings, name, preamble, ring, band, supply, start, tstop):
    vdd = settings["vdd"]
    template = string.Template((HERE / "phases_ring.sp").read_text())
    return template.substitute(
        preamble=preamble.rstrip(),
        ring=ring.rstrip(),
        band0="%.6g" % (vdd * (band & 1)),
        band1="%.6g" % (vdd * (band >> 1 & 1)),
        band2="%.6g" % (vdd * (band >> 2 & 1)),
        supply=supply,
        start=start,
        uic="" if start.startswith(".ic") else " uic",
        step="%.3g" % STEP,
        tstop="%.6g" % tstop,
        state=name + ".ic",
        data=name + ".dat")


def settle_time(start, regulator, target):
    """Time a run settles before its measured window."""
    if not target > 0:
        raise waveform.MeasurementError("no target frequency to settle for")
    if start is None:
        return SETTLE_FROM_REST
    if regulator:
        return SETTLE_FROM_STATE
    return SETTLE_PERIODS_IDEAL / target


def run_ring(settings, name, preamble, ring, band, level, target, start=None, regulator=True, copies=False,
             settle=None):
    """One run at a VCTRL (regulator) or VREG (ideal supply) level.

    Without a start state the run begins from its operating point with the
    ring held unbalanced; with one, from that state file.  Returns the
    phases, the measured window, the mean VREG and the ring frequency.
    """
    text = ".ic v(n0)=0 v(n4)=%.6g" % level if start is None else ".include %s" % start
    settle = settle or settle_time(start, regulator, target)
    window = PERIODS / target
    tstop = settle + window
    supply = regulated(settings, level) if regulator else ideal(level)
    text = deck(settings, name, preamble, ring, band, supply, text, tstop)
    if copies:
        text = per_instance(text)
    if SOLVER_LINE not in text:
        raise spice.SimulationError("%s: no solver line to vary" % name)
    until_converged(name, transient_solvers(level), lambda solver, _: spice.run(
        text.replace(SOLVER_LINE, solver), name, settings["dir"]))

    table = spice.read_table(settings["dir"] / (name + ".dat"), stop=tstop)
    t, columns = phases.phase_table(table, ORDER)
    begin = t[-1] - window
    vreg = float(np.mean(table["v(vreg)"][t >= begin]))
    frequency = oscillator.phase_frequency(t, columns, vreg / 2, begin, t[-1])
    state = settings["dir"] / (name + ".ic")
    if not state.exists():
        raise spice.SimulationError("%s: no node state written" % name)
    return dict(t=t, phases=columns, start=begin, stop=t[-1], vreg=vreg, level=level,
                frequency=frequency, state=state, regulator=regulator, copies=copies)


def search(settings, name, preamble, ring, band, target, first, gain, carried=None):
    """Runs on the level of the first run until the ring is within TOLERANCE of the target.

    The second level comes from the given gain, every later one from the
    last two runs.  Each repeat starts from the run before, or from carried
    (a function of a state file) where the supply is ideal.
    """
    if not gain > 0:
        raise waveform.MeasurementError("%s: ring frequency does not rise with its supply" % name)
    runs, given = [first], gain
    for attempt in range(1, SEARCH_RUNS + 1):
        last = runs[-1]
        if abs(last["frequency"] / target - 1) <= TOLERANCE:
            return last, runs
        if attempt == SEARCH_RUNS:
            break
        # Take the secant gain only within a factor of three of the given one, because the frequency
        # of a short window moves by about as much as a step of a few mV gives (seed 11 at tt with
        # 0.30 fF read lower at 489.1 mV than at 487.1 mV, and seed 15 at ss then jumped to 379 mV).
        if len(runs) > 1:
            step = last["level"] - runs[-2]["level"]
            secant = (last["frequency"] - runs[-2]["frequency"]) / step
            if secant <= 0 and abs(step) >= GAIN_STEP:
                raise waveform.MeasurementError("%s: ring frequency does not rise with its supply" % name)
            if given / 3 < secant < 3 * given:
                gain = secant
        level = last["level"] + (target - last["frequency"]) / gain
        if not 0 < level < settings["vdd"]:
            raise waveform.MeasurementError("%s: no supply level gives %.3f GHz" % (name, target / 1e9))
        start = last["state"] if carried is None else carried(last["state"])
        runs.append(run_ring(settings, "%s_%d" % (name, attempt), preamble, ring, band, level, target,
                             start=start, regulator=first["regulator"], copies=first["copies"]))
    raise waveform.MeasurementError("%s: search for %.3f GHz did not converge in %d runs"
                                    % (name, target / 1e9, SEARCH_RUNS))


def nominal(settings):
    return spice.preamble(settings), spice.include("ring")


def pick_band(settings, target, cache):
    """Band whose frequency at tap 4 lies nearest the target, as the calibration picks it."""
    preamble, ring = nominal(settings)

    def frequency(band):
        if band not in cache:
            cache[band] = run_ring(settings, "phases_band%d_tap4" % band, preamble, ring, band,
                                   SEARCH_TAP * settings["vdd"], target)
            print("band %d at tap 4 runs at %.4f GHz" % (band, cache[band]["frequency"] / 1e9), flush=True)
        return cache[band]["frequency"]

    code = 0
    for bit in (4, 2, 1):
        if frequency(code | bit) > target:
            code |= bit
    candidates = [code, min(code + 1, 7)]
    errors = [abs(frequency(c) - target) for c in candidates]
    return candidates[int(np.argmin(errors))]


def lock_point(settings, ratio, cache):
    """Band and regulated nominal run at the target, and the ring's gain against VREG there."""
    target = ratio * FREF
    band = pick_band(settings, target, cache)
    preamble, ring = nominal(settings)
    run, runs = search(settings, "phases_n%d_nominal" % ratio, preamble, ring, band, target,
                       cache[band], KVCO_GUESS)
    if len(runs) < 2:
        runs.append(run_ring(settings, "phases_n%d_gain" % ratio, preamble, ring, band, run["level"] + GAIN_STEP,
                             target, start=run["state"]))
    for r in runs:
        print("divide by %d, band %d, VCTRL %.2f mV: VREG %.2f mV, %.4f GHz"
              % (ratio, band, r["level"] * 1e3, r["vreg"] * 1e3, r["frequency"] / 1e9), flush=True)
    gain = (runs[-1]["frequency"] - runs[-2]["frequency"]) / (runs[-1]["vreg"] - runs[-2]["vreg"])
    if not gain > 0:
        raise waveform.MeasurementError("divide by %d: ring frequency does not rise with VREG" % ratio)
    return band, run, gain


def ring_side(path):
    """A state file cut down to the ring, buffer and shifter nodes, for a deck on an ideal VREG."""
    state = loop.read_state(pathlib.Path(path).read_text(errors="replace"))
    kept = {node: value for node, value in state.items() if RING_SIDE.match(node)}
    if not any(node.startswith("xring.") for node in kept):
        raise waveform.MeasurementError("%s holds no ring nodes" % pathlib.Path(path).name)
    out = pathlib.Path(path).with_suffix(".ring.ic")
    out.write_text("".join(".ic v(%s) = %.9g\n" % item for item in kept.items()))
    return out


def per_instance(text):
    """Deck or parent lines with every stage, buffer and shifter placed as its own copy."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        for cell, (prefix, _) in INSTANCES.items():
            if words and words[-1].lower() == cell and re.fullmatch(prefix + r"\d", words[0], re.I):
                line = "%s_%s" % (line.rstrip(), words[0][len(prefix):])
        lines.append(line)
    return "\n".join(lines) + "\n"


def instance_copies(library):
    """Renamed copies of each placed cell's subcircuit, one for every instance."""
    copies = []
    for cell, (_, count) in INSTANCES.items():
        block, inside = [], False
        for line in library.splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                inside = words[1].lower() == cell
            if inside:
                block.append(line)
            if inside and words and words[0].lower() == ".ends":
                inside = False
        if not block:
            raise spice.SimulationError("cell %s missing from the netlist" % cell)
        for k in range(count):
            copies += [re.sub(r"^(\.subckt|\.ends)(\s+)%s\b" % cell, r"\1\2%s_%d" % (cell, k), line, flags=re.I)
                       for line in block]
    return "\n".join(copies) + "\n"


def mismatch_library(settings, seed, groups=None):
    """The bench's netlist and the ring parent with one seed's threshold shifts.

    With groups given, every shift is drawn as for the whole netlist and
    then kept only in the subcircuits of those groups, so that a device has
    the same shift in every such run.
    """
    library = pathlib.Path(settings["netlist"]).read_text()
    ring = per_instance((spice.ROOT / "circuits" / "ring.sp").read_text())
    keep = None
    if groups is not None:
        kept = {cell for group in groups for cell in GROUPS[group]}
        keep = lambda block: re.sub(r"_\d+$", "", block) in kept
    return spice.mismatch(library + "\n" + instance_copies(library) + ring, seed, keep=keep)


def measure(run):
    """Duty cycle of every phase, spacing of every adjacent pair on both edges, and the drift."""
    t, columns, start, stop = run["t"], run["phases"], run["start"], run["stop"]
    duties = np.array([phases.duty_cycle(t, v, start, stop) for v in columns])
    spacing = {edge: phases.spacings(t, columns, start, stop, edge) for edge in ("rise", "fall")}

    # compare the start and the end of the window to judge that the run has settled
    part = 0.6 * (stop - start)
    early = np.array([phases.duty_cycle(t, v, start, start + part) for v in columns])
    late = np.array([phases.duty_cycle(t, v, stop - part, stop) for v in columns])
    drift = float(np.max(np.abs(early - late)))
    if drift > SETTLED:
        raise waveform.MeasurementError("duty cycles at the start and the end of the window differ by %.3f %%, "
                                        "so the run has not settled" % drift)
    return duties, spacing, drift


def settled(settings, name, run, band, target):
    """The nominal run, continued from its own end state while its duty cycles still drift."""
    preamble, ring = nominal(settings)
    for repeat in range(SETTLE_REPEATS):
        try:
            measure(run)
            return run
        except waveform.MeasurementError as error:
            if "not settled" not in str(error):
                raise
            print("%s: %s, continuing it" % (name, error), flush=True)
        run = run_ring(settings, "%s_settle%d" % (name, repeat + 1), preamble, ring, band, run["level"], target,
                       start=run["state"], settle=SETTLE_REGULATED)
    measure(run)
    return run


def summary(duties, spacing):
    phase, duty = phases.worst_deviation(duties, 50.0)
    worst = [phases.worst_deviation(spacing[edge], 45.0) for edge in ("rise", "fall")]
    edge = int(np.argmax([w[1] for w in worst]))
    return dict(duty=duty, phase=phase, spacing=worst[edge][1], pair=worst[edge][0],
                edge=("rise", "fall")[edge])


def describe(result):
    return ("duty error %.3f %% (ph%d), spacing error %.3f deg (ph%d to ph%d, %s)"
            % (result["duty"], result["phase"], result["spacing"], result["pair"],
               (result["pair"] + 1) % 8, result["edge"]))


def seed_run(settings, ratio, band, start, gain, seed, groups):
    """One seed on an ideal VREG at its own lock point, from the nominal run's ring state."""
    tag = "" if groups is None else "_" + "_".join(groups)
    netlist = settings["dir"] / ("netlist_seed%d%s.sp" % (seed, tag))
    netlist.write_text(mismatch_library(settings, seed, groups))
    preamble = ".include %s\n.include %s" % (settings["header"], netlist)
    name = "phases_n%d_seed%d%s" % (ratio, seed, tag)
    target = ratio * FREF
    first = run_ring(settings, name, preamble, "", band, start["vreg"], target,
                     start=ring_side(start["state"]), regulator=False, copies=True)
    run, runs = search(settings, name, preamble, "", band, target, first, gain, carried=ring_side)
    return run, len(runs), measure(run)


def main(argv):
    parser = argparse.ArgumentParser(description="Duty cycle and spacing of the eight phases")
    parser.add_argument("--groups", nargs="+", choices=sorted(GROUPS),
                        help="draw mismatch in these device groups only")
    parser.add_argument("--ratios", nargs="+", type=int, choices=RATIOS, default=list(RATIOS),
                        help="lock points to run, as divide ratios")
    args = parser.parse_args(argv)

    settings = spice.corner()
    settings["dir"].mkdir(parents=True, exist_ok=True)
    print("phase bench at %s, %.3f V, %g C, cwire %g F" % (settings["corner"], settings["vdd"],
                                                           settings["temp"], settings["cwire"]), flush=True)
    if args.groups:
        print("mismatch in %s only" % ", ".join(args.groups), flush=True)

    cache, worst, judged_worst = {}, {}, {}
    for ratio in args.ratios:
        target = ratio * FREF
        band, run, gain = lock_point(settings, ratio, cache)
        run = settled(settings, "phases_n%d_nominal" % ratio, run, band, target)
        result = summary(*measure(run)[:2])
        print("nominal, divide by %d, on the regulator: %s" % (ratio, describe(result)), flush=True)
        print("f_nominal_n%d_ghz = %.4f" % (ratio, run["frequency"] / 1e9))
        print("band_n%d = %d" % (ratio, band))
        print("vctrl_n%d_mv = %.2f" % (ratio, run["level"] * 1e3))
        print("vreg_n%d_mv = %.2f" % (ratio, run["vreg"] * 1e3), flush=True)

        # nominal netlist again on an ideal VREG at the regulated run's mean
        preamble, ring = nominal(settings)
        check = run_ring(settings, "phases_n%d_ideal" % ratio, preamble, ring, band, run["vreg"], target,
                         start=ring_side(run["state"]), regulator=False)
        ideal_result = summary(*measure(check)[:2])
        print("nominal, divide by %d, on an ideal VREG: %.4f GHz, %s"
              % (ratio, check["frequency"] / 1e9, describe(ideal_result)), flush=True)
        print("ideal_supply_duty_shift_n%d_pct = %.3f" % (ratio, ideal_result["duty"] - result["duty"]))
        print("ideal_supply_frequency_shift_n%d_pct = %.3f"
              % (ratio, 100 * (check["frequency"] / run["frequency"] - 1)), flush=True)

        # every seed at its own lock point, two runs at a time
        seeds = list(SEEDS) + ([] if args.groups else list(JUDGING_SEEDS))
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(seed_run, settings, ratio, band, run, gain, seed, args.groups) for seed in seeds]
            results, judged = [], []
            for seed, job in zip(seeds, jobs):
                found, count, (duties, spacing, drift) = job.result()
                result = summary(duties, spacing)
                if seed in SEEDS:
                    results.append(result)
                else:
                    judged.append(duties)
                print("seed %d, divide by %d: %.4f GHz at VREG %.2f mV after %d runs, %s, drift %.3f %%"
                      % (seed, ratio, found["frequency"] / 1e9, found["level"] * 1e3, count,
                         describe(result), drift), flush=True)
                print("seed %d duty cycles, ph0 to ph7: %s %%" % (seed, " ".join("%.2f" % d for d in duties)),
                      flush=True)
        worst[ratio] = (max(r["duty"] for r in results), max(r["spacing"] for r in results))
        print("duty_error_n%d_pct = %.3f" % (ratio, worst[ratio][0]))
        print("spacing_error_n%d_deg = %.3f" % (ratio, worst[ratio][1]), flush=True)

        # judging seeds, each phase's duty as its own figure
        if judged:
            phase, mean, sigma, figure = phases.worst_three_sigma(judged, 50.0)
            print("seeds %d to %d, divide by %d: ph%d duty %+.3f %% from 50 %% on the mean, sigma %.3f %%"
                  % (JUDGING_SEEDS[0], JUDGING_SEEDS[-1], ratio, phase, mean, sigma), flush=True)
            print("duty_error_3sigma_n%d_pct = %.3f" % (ratio, figure))
            judged_worst[ratio] = figure

    print("duty_error_pct = %.3f" % max(w[0] for w in worst.values()))
    print("spacing_error_deg = %.3f" % max(w[1] for w in worst.values()))
    if judged_worst:
        print("duty_error_3sigma_pct = %.3f" % max(judged_worst.values()))
    spice.print_cpu_total()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, waveform.MeasurementError, OSError) as error:
        print("phases bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
