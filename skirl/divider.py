"""Divider measurements: counts, period error, reset skew and delay."""

import numpy as np

from skirl.waveform import MeasurementError


def scheduled_counts(edges, schedule, latency, guard):
    """Division ratio that governs each output period.

    The counters take a new ratio on their load edge, which comes `latency`
    before the output edge that starts the period it sets.  A change within
    `guard` of that load edge could fall either way, so it is refused.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise MeasurementError("fewer than two output edges")
    if not schedule:
        raise MeasurementError("empty ratio schedule")
    times = [float(t) for t, _ in schedule]
    if times != sorted(times):
        raise MeasurementError("ratio schedule out of time order")
    if latency < 0 or guard <= 0:
        raise MeasurementError("latency and guard must be positive")
    counts = []
    for start in edges[:-1]:
        load = start - latency
        if any(abs(t - load) < guard for t in times[1:]):
            raise MeasurementError("ratio change within %.3g s of the load edge at %.4g s"
                                   % (guard, load))
        in_force = [count for t, count in schedule if t <= load]
        if not in_force:
            raise MeasurementError("no ratio set before the load edge at %.4g s" % load)
        counts.append(int(in_force[-1]))
    return np.array(counts)


def period_errors(edges, clock_period, counts):
    """Each output period less its expected number of input periods."""
    edges = np.asarray(edges, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if not clock_period > 0:
        raise MeasurementError("input period must be positive")
    if edges.ndim != 1 or edges.size < 2:
        raise MeasurementError("fewer than two output edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("output edges are not increasing")
    if counts.shape != (edges.size - 1,):
        raise MeasurementError("%d periods but %d counts" % (edges.size - 1, counts.size))
    return np.diff(edges) - counts * clock_period


def wrong_counts(errors, clock_period):
    """Periods that hold another whole number of input periods than they should."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasurementError("no periods to judge")
    return int(np.count_nonzero(np.abs(errors) > clock_period / 2))


def worst(values):
    """Largest magnitude of a set of errors."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasurementError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite value")
    return float(np.max(np.abs(values)))


def reset_skew(first, second, release, count):
    """Largest skew between the first `count` output edges of two instances after release."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    first = first[first > release]
    second = second[second > release]
    if count < 1:
        raise MeasurementError("count must be at least one")
    if first.size < count or second.size < count:
        raise MeasurementError("%d and %d edges after release, %d needed"
                               % (first.size, second.size, count))
    return float(np.max(np.abs(first[:count] - second[:count])))


def edge_delays(clock_edges, output_edges):
    """Delay of each output edge from the last clock edge before it."""
    clock = np.sort(np.asarray(clock_edges, dtype=float))
    output = np.asarray(output_edges, dtype=float)
    if clock.size == 0 or output.size == 0:
        raise MeasurementError("no edges")
    k = np.searchsorted(clock, output) - 1
    if np.any(k < 0):
        raise MeasurementError("an output edge comes before the first clock edge")
    return output - clock[k]


def held_low(t, v, start, stop, level):
    """Check that v stays below level over [start, stop]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    window = (t >= start) & (t <= stop)
    if not start < stop or np.count_nonzero(window) < 2:
        raise MeasurementError("no samples between %g and %g s" % (start, stop))
    peak = float(np.max(v[window]))
    if peak >= level:
        raise MeasurementError("output reached %.3f V while held, limit %.3f V" % (peak, level))
    return peak


def edge_offset(first, second, start, stop):
    """Largest distance from an edge of either set in [start, stop] to the nearest edge of the other.

    Two instances in the same state give a few picoseconds of mismatch; a
    whole input cycle or more means that they hold different states.
    """
    first = np.sort(np.asarray(first, dtype=float))
    second = np.sort(np.asarray(second, dtype=float))
    if not start < stop:
        raise MeasurementError("empty window from %g to %g s" % (start, stop))
    worst = 0.0
    for edges, other in ((first, second), (second, first)):
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size == 0 or other.size == 0:
            raise MeasurementError("no edge between %g and %g s" % (start, stop))
        k = np.searchsorted(other, inside)
        below = other[np.clip(k - 1, 0, other.size - 1)]
        above = other[np.clip(k, 0, other.size - 1)]
        nearest = np.minimum(np.abs(inside - below), np.abs(inside - above))
        worst = max(worst, float(np.max(nearest)))
    return worst


def logic_level(t, v, at, vdd):
    """Logic value of a node at one time, refused when it sits between the rails."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or not t[0] <= at <= t[-1]:
        raise MeasurementError("no sample at %g s" % at)
    level = float(np.interp(at, t, v))
    if 0.3 * vdd < level < 0.7 * vdd:
        raise MeasurementError("node at %.3f V at %g s, neither high nor low" % (level, at))
    return int(level > vdd / 2)
