"""Precharge buffer step response."""

import math

import numpy as np

from skirl import precharge, spice, startup
from skirl.corner import fill, until_converged
from skirl.waveform import MeasurementError, _checked

# The tap steps down from 6 to 2, the largest step of the sequence before
# release, because the buffer's sink sets the slew on the way down.
STEP_TAPS = (6, 2)
STEP_TIME = 20e-9
RUN_AFTER = 300e-9
EDGE = 25e-12

# A 0.2 ns maximum step gives the time constant of a 0.05 ns step within
# 0.001 ns at ss and 125 C, in a third of the CPU.
TIME_STEP = 0.2e-9

# settling band, the final stretch that must stay inside it, and how far the
# step may lie from the ideal ladder step
TOLERANCE = 0.1e-3
SETTLED_WINDOW = 100e-9
STEP_TOLERANCE = 0.1

DATA = "precharge_step.dat"


def code_sources(vdd, taps=STEP_TAPS, start=STEP_TIME, edge=EDGE):
    """Enable, precharge and code inputs through 1 kOhm, the tap stepping at start."""
    before = startup.tap_voltage(1.0, taps[0])
    after = startup.tap_voltage(1.0, taps[1])
    if before == after:
        raise MeasurementError("a step needs two different taps")
    levels = {"enable": (1, 1), "precharge": (1, 1)}
    levels.update({"regcode%d" % k: (taps[0] >> k & 1, taps[1] >> k & 1) for k in range(3)})
    levels.update({"fine%d" % k: (0, 0) for k in range(3)})
    lines = []
    for name, (first, second) in levels.items():
        if first == second:
            value = "%.6g" % (vdd * first)
        else:
            value = "pwl(0 %.6g %.6g %.6g %.6g %.6g)" % (vdd * first, start, vdd * first, start + edge,
                                                        vdd * second)
        lines.append("V%s %s_drive 0 %s" % (name, name, value))
        lines.append("R%s %s_drive %s 1k" % (name, name, name))
    return "\n".join(lines)


def deck(settings, solver=""):
    return fill("model_precharge.sp", preamble=spice.preamble(settings), solver=solver,
                codes=code_sources(settings["vdd"]), step="%.6g" % TIME_STEP,
                stop="%.6g" % (STEP_TIME + RUN_AFTER), max_step="%.6g" % TIME_STEP)


def expected_step(vdd, taps=STEP_TAPS):
    return startup.tap_voltage(vdd, taps[1]) - startup.tap_voltage(vdd, taps[0])


def time_constant(t, v, start, expected, tolerance=TOLERANCE, settled=SETTLED_WINDOW, size=STEP_TOLERANCE):
    """Equivalent first-order time constant of a step at start.

    The settling time runs from start to the last moment that v lies more
    than tolerance from its final value, and the time constant is that time
    over ln(step / tolerance).  v must hold still before the step and for
    the last settled seconds of the run, and the step must lie within size
    of expected, sign included.  Returns time_constant, settling, step,
    initial and final, in seconds and volts.
    """
    t, v = _checked(t, v)
    if not tolerance > 0 or not expected != 0:
        raise MeasurementError("a settling band and an expected step are needed")
    if not t[0] < start < t[-1] - settled:
        raise MeasurementError("the step at %.3g s leaves no settled stretch in a run of %.3g to %.3g s"
                               % (start, t[0], t[-1]))

    # hold before the step
    before = t <= start
    initial = float(np.interp(start, t, v))
    if np.count_nonzero(before) < 2 or np.any(np.abs(v[before] - initial) > tolerance):
        raise MeasurementError("the waveform moves by more than %.3g V before the step" % tolerance)

    # size and sign of the step
    final = float(v[-1])
    step = final - initial
    if abs(step - expected) > size * abs(expected):
        raise MeasurementError("step of %.2f mV, %.2f mV expected" % (step * 1e3, expected * 1e3))

    # last moment outside the band
    after = np.nonzero(t > start)[0]
    outside = after[np.abs(v[after] - final) > tolerance]
    if outside.size == 0:
        raise MeasurementError("the waveform never leaves its settling band after the step")
    k = int(outside[-1])
    if t[k] >= t[-1] - settled:
        raise MeasurementError("the waveform is still %.3g V from its final value %.3g s before the end"
                               % (abs(v[k] - final), t[-1] - t[k]))
    deviation = np.abs(v[k:k + 2] - final)
    crossing = t[k] + (deviation[0] - tolerance) / (deviation[0] - deviation[1]) * (t[k + 1] - t[k])
    settling = float(crossing - start)
    return dict(time_constant=settling / math.log(abs(step) / tolerance), settling=settling, step=step,
                initial=initial, final=final)


def read(path, stop):
    """Time and C1 of a step run that reached stop."""
    table = spice.read_table(path, stop=stop)
    if "time" not in table or "v(vc1)" not in table:
        raise MeasurementError("%s: no time or v(vc1) column" % path)
    return table["time"], table["v(vc1)"]


def measure(settings, folder, name="precharge_step"):
    """Step of the nominal netlist's buffer at this corner; the time_constant result."""
    until_converged(name, precharge.SOLVERS,
                    lambda solver, attempt: spice.run(deck(settings, solver), name, folder))
    t, vc1 = read(folder / DATA, STEP_TIME + RUN_AFTER)
    return time_constant(t, vc1, STEP_TIME, expected_step(settings["vdd"]))
