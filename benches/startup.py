#!/usr/bin/env python3
# Start-up bench
import pathlib
import resource
import string
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from skirl import spice, startup, waveform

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
STEP = 0.1e-9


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


def main():
    settings = spice.corner()
    vdd = settings["vdd"]
    folder = settings["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    print("startup bench at %s, %.3f V, %g C" % (settings["corner"], vdd, settings["temp"]),
          flush=True)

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
    print("lock_level_error_mv = %.3f" % (abs(lock_error) * 1e3))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("simulation CPU %.0f s" % (used.ru_utime + used.ru_stime))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, waveform.MeasurementError, OSError) as error:
        print("startup bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
