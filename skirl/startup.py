"""Start-up sequence and tap error measurements."""

import numpy as np

from skirl.waveform import MeasurementError, _checked

REFERENCE_HZ = 250e6
WAKE = 200e-9
SETTLE = 40e-9
BAND_CYCLES = 32
BAND_STEPS = 4
KVCO_CYCLES = 64
KVCO_TAPS = (2, 6)
SEARCH_TAP = 4


def tap_voltage(vdd, code):
    """Ideal ladder tap."""
    if not 0 <= code <= 7 or int(code) != code:
        raise MeasurementError("tap code %r outside 0 to 7" % (code,))
    return vdd * (0.54 + 0.036 * code)


def sequence(start, lock_tap, lock_hold=50e-9):
    """Steps of the calibration from enable at start.

    Each step is a dict with name, start, stop, tap and window, where window
    is the (start, stop) of its count, or None for a step that counts nothing.
    """
    if not 0 <= lock_tap <= 7:
        raise MeasurementError("lock tap outside 0 to 7")
    period = 1 / REFERENCE_HZ
    steps = [dict(name="wake", start=start, stop=start + WAKE, tap=SEARCH_TAP, window=None)]
    now = start + WAKE
    plan = [("band%d" % k, SEARCH_TAP, BAND_CYCLES) for k in range(BAND_STEPS)]
    plan += [("kvco_tap%d" % tap, tap, KVCO_CYCLES) for tap in KVCO_TAPS]
    for name, tap, cycles in plan:
        stop = now + SETTLE + cycles * period
        steps.append(dict(name=name, start=now, stop=stop, tap=tap, window=(now + SETTLE, stop)))
        now = stop
    steps.append(dict(name="lock_tap", start=now, stop=now + lock_hold, tap=lock_tap, window=None))
    return steps


def code_changes(steps):
    """(time, code) at which the tap code must change, the first at the first step."""
    changes = []
    for step in steps:
        if not changes or changes[-1][1] != step["tap"]:
            changes.append((step["start"], step["tap"]))
    return changes


def window_error(t, v, ideal, start, stop):
    """Largest distance of v from ideal within [start, stop]."""
    t, v = _checked(t, v)
    if not start < stop or start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasurementError("window outside the run")
    inside = (t >= start) & (t <= stop)
    samples = np.concatenate((np.interp([start, stop], t, v), v[inside]))
    return float(np.max(np.abs(samples - ideal)))


def tap_errors(t, signals, steps, vdd):
    """Largest error of every signal in every count window.

    signals maps a name to its waveform.  Returns a list of
    (step name, signal name, error in volts), in step order.
    """
    if not signals:
        raise MeasurementError("no signals to check")
    rows = []
    for step in steps:
        if step["window"] is None:
            continue
        ideal = tap_voltage(vdd, step["tap"])
        for name, v in signals.items():
            rows.append((step["name"], name, window_error(t, v, ideal, *step["window"])))
    if not rows:
        raise MeasurementError("no count window in the sequence")
    return rows


def worst(rows):
    """The row with the largest error."""
    if not rows:
        raise MeasurementError("no errors to compare")
    return max(rows, key=lambda row: row[2])
