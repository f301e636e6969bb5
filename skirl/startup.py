"""Start-up sequence and tap error measurements."""

import pathlib
import re

import numpy as np

from skirl import spice
from skirl.waveform import MeasurementError, _checked

PACKAGE = pathlib.Path(__file__).resolve().parents[1] / "rtl" / "skirl_pkg.sv"
REFERENCE_HZ = 250e6
BAND_STEPS = 4
KVCO_TAPS = (2, 6)
SEARCH_TAP = 4
FINE_STEPS = 8

# constants of the logic that the sequence is built from
TIMING = ("WAKE_CYCLES", "BAND_SETTLE_CYCLES", "BAND_WINDOW_CYCLES", "KVCO_SETTLE_CYCLES",
          "KVCO_STEP_SETTLE_CYCLES", "KVCO_WINDOW_CYCLES", "PRECHARGE_CYCLES")

CONSTANT = re.compile(r"^\s*localparam\s+int\s+([A-Z][A-Z0-9_]*)\s*=\s*([0-9]+)\s*;\s*(//.*)?$")


def constants(path=PACKAGE, needed=TIMING):
    """The logic's localparam int constants, read from its package file.

    Every constant in needed must be there and be positive.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError("%s: %s" % (path.name, error)) from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if "localparam" not in line:
            continue
        match = CONSTANT.match(line)
        if not match:
            raise MeasurementError("%s line %d: unparsed constant %r" % (path.name, number, line.strip()))
        name, value = match.group(1), int(match.group(2))
        if name in values:
            raise MeasurementError("%s line %d: %s given twice" % (path.name, number, name))
        values[name] = value
    missing = [name for name in needed if name not in values]
    if missing:
        raise MeasurementError("%s: no %s" % (path.name, ", ".join(missing)))
    zero = [name for name in needed if values[name] <= 0]
    if zero:
        raise MeasurementError("%s: %s must be positive" % (path.name, ", ".join(zero)))
    return values


def level_voltage(vdd, code, fine=0):
    """Ladder tap, or the precharge level fine eighths of a tap above it."""
    if not 0 <= code <= 7 or int(code) != code:
        raise MeasurementError("tap code %r outside 0 to 7" % (code,))
    if not 0 <= fine < FINE_STEPS or int(fine) != fine:
        raise MeasurementError("fine code %r outside 0 to 7" % (fine,))
    return vdd * (0.54 + 0.036 * (code + fine / FINE_STEPS))


def tap_voltage(vdd, code):
    """Ideal ladder tap."""
    return level_voltage(vdd, code)


def sequence(start, lock_level, timing=None):
    """Steps of the calibration from enable at start, timed by the logic's constants.

    lock_level is the precharge level in eighths of a tap from tap 0.  Each
    step is a dict with name, start, stop, tap, fine and window, where window
    is the (start, stop) of its count, or None for a step that counts nothing.
    """
    if timing is None:
        timing = constants()
    if not 0 <= lock_level <= 7 * FINE_STEPS or int(lock_level) != lock_level:
        raise MeasurementError("lock level %r outside tap 0 to tap 7" % (lock_level,))
    missing = [name for name in TIMING if name not in timing]
    if missing:
        raise MeasurementError("no %s" % ", ".join(missing))
    period = 1 / REFERENCE_HZ

    # wake at the search tap
    wake = timing["WAKE_CYCLES"] * period
    steps = [dict(name="wake", start=start, stop=start + wake, tap=SEARCH_TAP, fine=0, window=None)]
    now = start + wake

    # band search, then the two Kvco taps, the second after the four-tap step
    plan = [("band%d" % k, SEARCH_TAP, timing["BAND_SETTLE_CYCLES"], timing["BAND_WINDOW_CYCLES"])
            for k in range(BAND_STEPS)]
    plan.append(("kvco_tap%d" % KVCO_TAPS[0], KVCO_TAPS[0], timing["KVCO_SETTLE_CYCLES"],
                 timing["KVCO_WINDOW_CYCLES"]))
    plan.append(("kvco_tap%d" % KVCO_TAPS[1], KVCO_TAPS[1], timing["KVCO_STEP_SETTLE_CYCLES"],
                 timing["KVCO_WINDOW_CYCLES"]))
    for name, tap, settle, cycles in plan:
        opens = now + settle * period
        stop = opens + cycles * period
        steps.append(dict(name=name, start=now, stop=stop, tap=tap, fine=0, window=(opens, stop)))
        now = stop

    # precharge to the lock level
    tap, fine = divmod(int(lock_level), FINE_STEPS)
    if tap == 7 and fine:
        raise MeasurementError("lock level above tap 7")
    steps.append(dict(name="lock_level", start=now, stop=now + timing["PRECHARGE_CYCLES"] * period,
                      tap=tap, fine=fine, window=None))
    return steps


def code_changes(steps, field="tap"):
    """(time, code) at which a code (tap or fine) must change, the first at the first step."""
    changes = []
    for step in steps:
        if not changes or changes[-1][1] != step[field]:
            changes.append((step["start"], step[field]))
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
        ideal = level_voltage(vdd, step["tap"], step["fine"])
        for name, v in signals.items():
            rows.append((step["name"], name, window_error(t, v, ideal, *step["window"])))
    if not rows:
        raise MeasurementError("no count window in the sequence")
    return rows


def level_error(t, v, step, vdd):
    """Signed error of v from the step's level at the end of the step."""
    t, v = _checked(t, v)
    if not t[0] <= step["stop"] <= t[-1] * (1 + 1e-12):
        raise MeasurementError("step end outside the run")
    return float(np.interp(step["stop"], t, v)) - level_voltage(vdd, step["tap"], step["fine"])


def worst(rows):
    """The row with the largest error."""
    if not rows:
        raise MeasurementError("no errors to compare")
    return max(rows, key=lambda row: row[2])


def settle_time(t, v, target, start, stop, tolerance):
    """First time in [start, stop] after which v stays within tolerance of target.

    target is a waveform of the same length as v.  Returns None when v is
    still outside the band at stop.
    """
    t, v = _checked(t, v)
    t, target = _checked(t, target)
    if not start < stop or start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasurementError("window outside the run")
    if not tolerance > 0:
        raise MeasurementError("tolerance must be positive")
    inside = (t >= start) & (t <= stop)
    times = t[inside]
    away = np.abs(v[inside] - target[inside]) > tolerance
    if away[-1]:
        return None
    if not away.any():
        return float(times[0])
    return float(times[np.nonzero(away)[0][-1] + 1])


def offset_at(t, v, reference, time):
    """Signed distance of v from reference at one time of the run."""
    t, v = _checked(t, v)
    t, reference = _checked(t, reference)
    if not t[0] <= time <= t[-1] * (1 + 1e-12):
        raise MeasurementError("time outside the run")
    return float(np.interp(time, t, v) - np.interp(time, t, reference))


def seed_spread(results, seeds, limit):
    """Seeds that did not start, and the spread of the regulator's errors over seeds.

    The regulator's error is VREG less vtap at the end of calibration, and its
    path difference that error less VREG less VCTRL with cal low, both signed.
    Returns failed, then mean, sigma and three_sigma of each as error_* and
    path_*.
    """
    missing = [seed for seed in seeds if seed not in results]
    if missing:
        raise MeasurementError("no start-up results for seed %s" % ", ".join(map(str, missing)))
    failed = sorted(seed for seed in seeds
                    if results[seed]["settle"] is None or results[seed]["settle"] > limit)
    spread = dict(failed=failed)
    figures = dict(error=[results[seed]["calibration"] for seed in seeds],
                   path=[results[seed]["calibration"] - results[seed]["closed"] for seed in seeds])
    for name, values in figures.items():
        mean, sigma, figure = spice.three_sigma(values)
        spread.update({name + "_mean": mean, name + "_sigma": sigma, name + "_three_sigma": figure})
    return spread


def seed_summary(results, limit):
    """Seeds that did not start, the worst VREG error and the worst path difference.

    results maps a seed to a dict with settle (seconds from enable, or None),
    calibration and closed (VREG less its input, in volts).  A seed that did
    not start within limit still counts in the errors.
    """
    if not results:
        raise MeasurementError("no seed results")
    failed = sorted(seed for seed, r in results.items()
                    if r["settle"] is None or r["settle"] > limit)
    errors = {seed: max(abs(r["calibration"]), abs(r["closed"])) for seed, r in results.items()}
    paths = {seed: abs(r["calibration"] - r["closed"]) for seed, r in results.items()}
    error_seed = max(errors, key=errors.get)
    path_seed = max(paths, key=paths.get)
    return dict(failed=failed, error=errors[error_seed], error_seed=error_seed,
                path=paths[path_seed], path_seed=path_seed)
