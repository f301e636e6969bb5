#!/usr/bin/env python3
# Start-up bench
import pathlib
import string
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from skirl import precharge, spice, startup, waveform
from skirl.corner import until_converged

HERE = pathlib.Path(__file__).resolve().parent

# Supply ramp, enable after it, the lock level at the end of the sequence (in
# eighths of a tap from tap 0) and the ring stand-in on VREG: about 1 kOhm,
# with the load moved by 40 uA at each band change as the bank switches.
RAMP = 10e-9
ENABLE = 20e-9
LOCK_LEVEL = 29
RING_OHMS = 1000
BAND_LOAD = (0.0, 40e-6, -40e-6, 20e-6)
EDGE = 25e-12

# A 0.2 ns maximum step halves the calibration run's points against 0.1 ns,
# and moves tap_error_mv by 0.001 mV at tt and ss and by 0.023 mV at ff. At
# 0.4 ns the ff figure moved by 0.23 mV, and at 0.8 ns the tt run stalled on
# the supply ramp.
STEP = 0.2e-9

# Mismatch runs: the bias and regulator alone from rest (the supply ramped
# from 0 V, then enable), tap 4 selected,
# VCTRL held at the same tap by a source and 388 Ohm on VREG (the band 3
# ring at tt). cal is high first, so the regulator follows vtap, and then
# low, so it follows vctrl.
SEEDS = spice.DESIGN_SEEDS
SEED_TAP = 4
SEED_OHMS = 388
SEED_ENABLE = 12e-9
CALIBRATION_END = 130e-9

# The closed-loop offset is read at the run's last point, where trap's last
# step shifts it. Runs to 140 ns moved it by up to 0.07 mV against a point at
# 140 ns inside the runs to 180 ns, so any change of CLOSED_END needs the seeds
# rerun against today's.
CLOSED_END = 180e-9
START_LIMIT = 100e-9
START_TOLERANCE = 20e-3

# The seeds keep a 0.5 ns maximum step. At 0.25 ns every seed's offsets move
# by at most 0.02 mV, while at 1 ns the path difference moved by 0.11 mV and
# half the seeds at -40 C stalled on their time step (tt).
SEED_STEP = 0.5e-9

# Seed 3 at tt and -40 C stalled on its time step with the default
# tolerances and ran with these, so a stalled seed run is repeated with them.
TIGHT = " reltol=1e-4 abstol=1e-13"
SEED_SOLVERS = (("", "the default tolerances"), (TIGHT, "tighter tolerances"))

SEED_DECK = """* Bias and regulator from rest, seed ${seed}
${header}
.include ${netlist}
.options method=trap${tolerances}

* supply, controls and the held VCTRL
Vdd vdd 0 PWL(0 0 ${ramp} {vdd})
Venable enable_src 0 PWL(0 0 ${enable} 0 ${enabled} {vdd})
Renable enable_src enable 1k
Cenable enable 0 5f
Vcal cal_src 0 PWL(0 0 ${ramp} {vdd} ${cal_end} {vdd} ${cal_low} 0)
Rcal cal_src cal 1k
Ccal cal 0 5f
Vregcode2 regcode2_src 0 PWL(0 0 ${ramp} {vdd})
Rregcode2 regcode2_src regcode2 1k
Rregcode1 regcode1 0 1k
Rregcode0 regcode0 0 1k
Rprecharge precharge 0 1k
Vctrl vctrl_src 0 PWL(0 0 ${ramp} ${level})
Rctrl vctrl_src vctrl 1k
Cctrl vctrl 0 5f
Rvc1 vc1 vctrl 1g

* the pump reference diode stand-in, and vlevel on C1 while precharge is low
Rrefload iref 0 20k
Rlevel vlevel vc1 1k

Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vlevel iref vdd 0 bias
Xregulator vctrl vtap vtap7 cal enable vreg vdd 0 regulator
Rring vreg 0 ${ohms}

.tran ${step} ${tstop} 0 ${step} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata ${data} v(vtap) v(vctrl) v(vreg)
.endc
.end
"""


def pwl(changes, vdd):
    """PWL points of a logic level that steps at the given (time, level) changes."""
    points = ["0 0"]
    level = 0
    for time, new in changes:
        if new != level:
            points.append("%.6g %.6g %.6g %.6g" % (time, level * vdd, time + EDGE, new * vdd))
            level = new
    return " ".join(points)


def band_load(steps):
    """PWL points of the extra ring current, stepped at every band count."""
    points = ["0 0"]
    level = 0.0
    bands = [s for s in steps if s["name"].startswith("band")]
    for step, current in zip(bands, BAND_LOAD):
        points.append("%.6g %.6g %.6g %.6g" % (step["start"], level, step["start"] + EDGE, current))
        level = current
    return " ".join(points)


def seed_run(settings, library, seed, folder):
    """VREG less its input at the end of both windows, and when it settled."""
    vdd = settings["vdd"]
    name = "startup_seed%d" % seed
    netlist = folder / ("netlist_seed%d.sp" % seed)
    netlist.write_text(spice.mismatch(library, seed))
    fields = dict(
        seed=seed, header=".include %s" % settings["header"], netlist=netlist.name,
        ramp="%.6g" % RAMP,
        enable="%.6g" % SEED_ENABLE, enabled="%.6g" % (SEED_ENABLE + EDGE),
        cal_end="%.6g" % CALIBRATION_END, cal_low="%.6g" % (CALIBRATION_END + EDGE),
        level="%.6g" % startup.tap_voltage(vdd, SEED_TAP), ohms="%g" % SEED_OHMS,
        step="%.3g" % SEED_STEP, tstop="%.6g" % CLOSED_END, data=name + ".dat")
    until_converged(name, SEED_SOLVERS, lambda tolerances, attempt: spice.run(
        string.Template(SEED_DECK).substitute(tolerances=tolerances, **fields), name, folder),
        failures=("timestep too small",))
    table = spice.read_table(folder / (name + ".dat"), stop=CLOSED_END)
    t, vreg = table["time"], table["v(vreg)"]
    settle = startup.settle_time(t, vreg, table["v(vtap)"], SEED_ENABLE, CALIBRATION_END,
                                 START_TOLERANCE)
    return dict(settle=None if settle is None else settle - SEED_ENABLE,
                calibration=startup.offset_at(t, vreg, table["v(vtap)"], CALIBRATION_END),
                closed=startup.offset_at(t, vreg, table["v(vctrl)"], CLOSED_END))


def seed_runs(settings, folder):
    """Every seed from rest; prints each seed and the summary figures."""
    library = pathlib.Path(settings["netlist"]).read_text()
    results = {}
    for seed in list(SEEDS) + list(spice.JUDGING_SEEDS):
        result = seed_run(settings, library, seed, folder)
        results[seed] = result
        settled = "never" if result["settle"] is None else "%.1f ns" % (result["settle"] * 1e9)
        print("seed %d: VREG within %.0f mV of vtap after %s, %+.2f mV on vtap, %+.2f mV on vctrl"
              % (seed, START_TOLERANCE * 1e3, settled, result["calibration"] * 1e3,
                 result["closed"] * 1e3), flush=True)

    # design seeds: the locked rows
    summary = startup.seed_summary({seed: results[seed] for seed in SEEDS}, START_LIMIT)
    print("seeds not started within %.0f ns: %s" % (START_LIMIT * 1e9,
                                                    ", ".join(map(str, summary["failed"])) or "none"))
    print("largest VREG error on seed %d, largest path difference on seed %d"
          % (summary["error_seed"], summary["path_seed"]))
    print("seeds_not_started = %d" % len(summary["failed"]))
    print("vreg_error_mv = %.3f" % (summary["error"] * 1e3))
    print("path_difference_mv = %.3f" % (summary["path"] * 1e3), flush=True)

    # judging seeds: the three-sigma figures
    spread = startup.seed_spread(results, spice.JUDGING_SEEDS, START_LIMIT)
    first, last = spice.JUDGING_SEEDS[0], spice.JUDGING_SEEDS[-1]
    print("seeds %d to %d not started within %.0f ns: %s" % (first, last, START_LIMIT * 1e9,
                                                             ", ".join(map(str, spread["failed"])) or "none"))
    for name, what in (("error", "VREG less vtap"), ("path", "path difference")):
        print("seeds %d to %d: %s mean %+.3f mV, sigma %.3f mV, abs(mean) + 3 sigma %.3f mV"
              % (first, last, what, spread[name + "_mean"] * 1e3, spread[name + "_sigma"] * 1e3,
                 spread[name + "_three_sigma"] * 1e3))
    print("judging_seeds_not_started = %d" % len(spread["failed"]))
    print("vreg_error_3sigma_mv = %.3f" % (spread["error_three_sigma"] * 1e3))
    print("path_difference_3sigma_mv = %.3f" % (spread["path_three_sigma"] * 1e3), flush=True)


def precharge_runs(settings, folder):
    """The precharge buffer with precharge high over every seed; prints its figures."""
    library = pathlib.Path(settings["netlist"]).read_text()
    levels = ["tap %d" % tap + (" and %d eighths" % fine if fine else "") for tap, fine in precharge.LEVELS]
    nominal, states = precharge.nominal_states(settings, library, folder)
    print("nominal netlist: C1 less vlevel %s" % ", ".join("%+.3f mV at %s" % (e * 1e3, level)
                                                          for e, level in zip(nominal, levels)), flush=True)
    errors = {}
    for seed in list(precharge.DESIGN_SEEDS) + list(precharge.JUDGING_SEEDS):
        errors[seed] = precharge.seed_errors(settings, library, seed, folder, states=states)
        print("seed %d: C1 less vlevel %s mV" % (seed, ", ".join("%+.3f" % (e * 1e3) for e in errors[seed])),
              flush=True)
    rows = precharge.summary(errors)
    for row, level in zip(rows, levels):
        print("%s: worst of seeds %d to %d %+.3f mV (seed %d); seeds %d to %d mean %+.3f mV, sigma %.3f mV, "
              "abs(mean) + 3 sigma %.3f mV" % (level, precharge.DESIGN_SEEDS[0], precharge.DESIGN_SEEDS[-1],
                                             row["worst"] * 1e3, row["worst_seed"], precharge.JUDGING_SEEDS[0],
                                             precharge.JUDGING_SEEDS[-1], row["mean"] * 1e3, row["sigma"] * 1e3,
                                             row["three_sigma"] * 1e3))
    for row in rows:
        print("precharge_error_mv = %.3f" % (abs(row["worst"]) * 1e3))
    for row in rows:
        print("precharge_error_3sigma_mv = %.3f" % (row["three_sigma"] * 1e3), flush=True)


def calibration_run(settings, folder):
    """The calibration sequence from the supply ramp; prints its tap errors."""
    vdd = settings["vdd"]
    timing = startup.constants()
    print("sequence from %s: %s" % (startup.PACKAGE.name,
                                    ", ".join("%s %d" % (k, timing[k]) for k in startup.TIMING)))
    steps = startup.sequence(ENABLE, LOCK_LEVEL, timing)
    tstop = steps[-1]["stop"]
    changes = startup.code_changes(steps)
    bits = {k: pwl([(t, code >> k & 1) for t, code in changes], vdd) for k in range(3)}
    fine_changes = startup.code_changes(steps, "fine")
    fine = {k: pwl([(t, code >> k & 1) for t, code in fine_changes], vdd) for k in range(3)}
    last = steps[-1]["start"]
    name = "startup_sequence"
    deck = string.Template((HERE / "startup_sequence.sp").read_text()).substitute(
        preamble=spice.preamble(settings).rstrip(),
        ramp="%.6g" % RAMP,
        enable=pwl([(ENABLE, 1)], vdd),
        precharge=pwl([(ENABLE, 1)], vdd),
        regcode0=bits[0], regcode1=bits[1], regcode2=bits[2],
        fine0=fine[0], fine1=fine[1], fine2=fine[2],
        ring_ohms="%.6g" % RING_OHMS,
        band_load=band_load(steps),
        step="%.3g" % STEP, tstop="%.6g" % tstop, data=name + ".dat")
    spice.run(deck, name, folder)
    table = spice.read_table(folder / (name + ".dat"), stop=tstop)
    t = table["time"]

    if np.any(table["v(up)"][t > ENABLE] > vdd / 2) or np.any(table["v(dn)"][t > ENABLE] > vdd / 2):
        raise waveform.MeasurementError("the detector left reset during calibration")
    rows = startup.tap_errors(t, {"vtap": table["v(vtap)"], "vc1": table["v(vc1)"]}, steps, vdd)
    for step_name, signal, error in rows:
        print("%s %s within %.3f mV of its tap" % (step_name, signal, error * 1e3))
    lock = steps[-1]
    level = startup.level_voltage(vdd, lock["tap"], lock["fine"])
    lock_error = startup.level_error(t, table["v(vc1)"], lock, vdd)
    print("vc1 at %.2f mV at the end of the lock level step, tap %d and %d eighths is %.2f mV"
          % ((level + lock_error) * 1e3, lock["tap"], lock["fine"], level * 1e3))
    print("vlevel %+.2f mV from the level at the end of that step"
          % (startup.level_error(t, table["v(vlevel)"], lock, vdd) * 1e3))
    print("supply current %.1f uA while counting"
          % (waveform.average_power(t, table["i(vdd)"], 1.0, steps[1]["start"], last) * 1e6))
    step_name, signal, error = startup.worst(rows)
    print("largest error on %s in %s" % (signal, step_name))
    print("tap_error_mv = %.3f" % (error * 1e3))
    print("lock_level_error_mv = %.3f" % (abs(lock_error) * 1e3), flush=True)


def main(argv):
    if argv not in ([], ["--seeds"]):
        raise ValueError("usage: startup.py [--seeds]")
    settings = spice.corner()
    folder = settings["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    print("startup bench at %s, %.3f V, %g C" % (settings["corner"], settings["vdd"], settings["temp"]),
          flush=True)

    # The seed runs are a bench of their own, because their rows are held at
    # both temperature ends and the calibration rows at the corners alone.
    if argv:
        print("bias and regulator from rest over seeds %d to %d" % (SEEDS[0], spice.JUDGING_SEEDS[-1]), flush=True)
        seed_runs(settings, folder)
        print("precharge buffer with precharge high over seeds %d to %d" % (precharge.DESIGN_SEEDS[0],
                                                                          precharge.JUDGING_SEEDS[-1]), flush=True)
        precharge_runs(settings, folder)
    else:
        calibration_run(settings, folder)

    spice.print_cpu_total()


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (spice.SimulationError, waveform.MeasurementError, OSError, ValueError) as error:
        print("startup bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
