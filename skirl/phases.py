"""Duty cycle and spacing of a ring's phase outputs."""

import numpy as np

from skirl import spice, waveform
from skirl.waveform import MeasurementError

# Whole periods that a duty cycle or a spacing is averaged over, at the least
LEAST_PERIODS = 3


def midlevel(t, v, start, stop):
    """Half-way level between the lowest and highest value in [start, stop]."""
    t, v = waveform._checked(t, v)
    window = (t >= start) & (t <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no samples between %g and %g s" % (start, stop))
    low, high = v[window].min(), v[window].max()
    if not high > low:
        raise MeasurementError("signal is flat between %g and %g s" % (start, stop))
    return 0.5 * (low + high)


def edges(t, v, start, stop):
    """Rising and falling crossings of the output's own mid-swing in [start, stop]."""
    level = midlevel(t, v, start, stop)
    rises = waveform.crossings(t, v, level, "rise")
    falls = waveform.crossings(t, v, level, "fall")
    return (rises[(rises >= start) & (rises <= stop)],
            falls[(falls >= start) & (falls <= stop)])


def duty_cycle(t, v, start, stop):
    """High time over period in percent, from the whole periods in [start, stop].

    Each period runs from one rising edge to the next and must hold exactly
    one falling edge.
    """
    rises, falls = edges(t, v, start, stop)
    if rises.size < LEAST_PERIODS + 1:
        raise MeasurementError("%d rising edges between %g and %g s, %d needed"
                               % (rises.size, start, stop, LEAST_PERIODS + 1))
    inside = np.searchsorted(falls, rises[1:]) - np.searchsorted(falls, rises[:-1])
    if np.any(inside != 1):
        raise MeasurementError("a period does not hold exactly one falling edge")
    high = falls[(falls >= rises[0]) & (falls < rises[-1])] - rises[:-1]
    return float(100 * high.sum() / (rises[-1] - rises[0]))


def spacings(t, phases, start, stop, edge="rise"):
    """Delay in degrees from each phase to the next, the last wrapping to the first.

    phases are given in ring order, each lagging the one before.  Every edge
    of a phase in [start, stop] is paired with the next edge of the same
    kind on the following phase, and the mean delay is scaled by the mean
    period of the leading phase.  The spacings of a ring in order add up to
    one period, so a sum far from 360 degrees means a wrong order.
    """
    if len(phases) < 2:
        raise MeasurementError("spacing needs two or more phases")
    if edge not in ("rise", "fall"):
        raise MeasurementError("edge must be rise or fall")
    chosen = [edges(t, v, start, stop)[0 if edge == "rise" else 1] for v in phases]
    result = []
    for k, leading in enumerate(chosen):
        lagging = chosen[(k + 1) % len(chosen)]
        if leading.size < LEAST_PERIODS + 1:
            raise MeasurementError("phase %d has %d edges between %g and %g s, %d needed"
                                   % (k, leading.size, start, stop, LEAST_PERIODS + 1))
        period = (leading[-1] - leading[0]) / (leading.size - 1)
        following = np.searchsorted(lagging, leading, side="right")
        paired = following < lagging.size
        if np.count_nonzero(paired) < LEAST_PERIODS:
            raise MeasurementError("phase %d has too few edges after those of phase %d" % ((k + 1) % len(chosen), k))
        delay = lagging[following[paired]] - leading[paired]
        result.append(360 * float(np.mean(delay)) / period)
    result = np.array(result)
    if abs(result.sum() - 360) > 360 / len(phases) / 2:
        raise MeasurementError("spacings add up to %.1f degrees, so the phases are not in ring order"
                               % result.sum())
    return result


def worst_deviation(values, target):
    """Index and size of the value farthest from target."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("worst deviation needs a non-empty list of finite values")
    k = int(np.argmax(np.abs(values - target)))
    return k, float(abs(values[k] - target))


def worst_three_sigma(rows, target):
    """Phase, mean, sigma and three-sigma figure of the phase with the largest abs(mean) + 3 sigma.

    rows holds one list of phase values for each seed, and each phase is
    taken as its own figure against target over the seeds.
    """
    values = np.asarray(rows, dtype=float)
    if values.ndim != 2:
        raise MeasurementError("a three-sigma figure needs one list of phase values a seed")
    return spice.worst_three_sigma(values - target)


def phase_table(table, names):
    """Time and the named phase columns of a simulated table."""
    missing = [n for n in ["time"] + list(names) if n not in table]
    if missing:
        raise MeasurementError("table lacks %s" % ", ".join(missing))
    t = np.asarray(table["time"], dtype=float)
    columns = [np.asarray(table[n], dtype=float) for n in names]
    for name, column in zip(names, columns):
        waveform._checked(t, column)
    return t, columns
