"""Divider measurements: counts, period error, reset skew and delay."""

import numpy as np

from skirl.waveform import MeasurementError


class AboveSearch(MeasurementError):
    """The top of a search passes, so the answer lies above its range."""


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


def low_rise(t, v, cycles, settle, vdd):
    """Highest level of a node over the counter clock cycles in which it must hold low.

    Each cycle runs from one rising clock edge to the next, given as
    (start, stop), and the node must hold low in it when it reads below
    vdd / 2 `settle` after the start.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise MeasurementError("no waveform")
    if not settle > 0:
        raise MeasurementError("settle time must be positive")
    peaks = []
    for start, stop in cycles:
        if not start + settle < stop or start < t[0] or stop > t[-1]:
            raise MeasurementError("cycle from %.4g to %.4g s is shorter than the settle time "
                                   "or outside the run" % (start, stop))
        if np.interp(start + settle, t, v) >= vdd / 2:
            continue
        window = (t >= start + settle) & (t < stop)
        if np.count_nonzero(window) < 2:
            raise MeasurementError("no samples in the cycle at %.4g s" % start)
        peaks.append(float(np.max(v[window])))
    if not peaks:
        raise MeasurementError("no clock cycle in which the node holds low")
    return max(peaks)


def counting_cycles(edges, intervals, longest):
    """Pairs of successive clock edges inside the counting intervals, no longer than `longest`."""
    edges = np.sort(np.asarray(edges, dtype=float))
    cycles = []
    for start, stop in intervals:
        inside = edges[(edges >= start) & (edges <= stop)]
        cycles += [(a, b) for a, b in zip(inside[:-1], inside[1:]) if b - a <= longest]
    if not cycles:
        raise MeasurementError("no whole clock cycle while counting")
    return cycles


def setup_margins(inputs, launch_edges, clock_edges):
    """Time from each retimer input transition to the oscillator edge meant to capture it.

    The input changes after a rising edge of the counter clock, which the
    prescaler launches from the last oscillator edge before it. The hand-off
    is a one-cycle path, so the next oscillator edge after that one captures
    the input. A negative margin is an input that came after that edge.
    """
    inputs = np.asarray(inputs, dtype=float)
    launch = np.sort(np.asarray(launch_edges, dtype=float))
    clock = np.sort(np.asarray(clock_edges, dtype=float))
    if inputs.size == 0:
        raise MeasurementError("no input transitions")
    margins = []
    for crossing in inputs:
        k = np.searchsorted(launch, crossing) - 1
        if k < 0:
            raise MeasurementError("input transition at %.4g s before any counter clock edge" % crossing)
        j = np.searchsorted(clock, launch[k]) - 1
        if j < 0 or j + 1 >= clock.size:
            raise MeasurementError("no oscillator edges around the counter clock edge at %.4g s" % launch[k])
        margins.append(clock[j + 1] - crossing)
    return np.array(margins)


def bisect(passes, low, high, steps):
    """Highest value that passes, from a fixed number of halvings of [low, high].

    The low end is taken to pass, and the high end must fail, or the search
    has no answer within its range (AboveSearch).
    """
    if not low < high or steps < 1:
        raise MeasurementError("empty search from %g to %g" % (low, high))
    if passes(high):
        raise AboveSearch("passes at the top of the search, %g" % high)
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low, high


def pair_skews(delays, seeds):
    """Skew of each pair of instances, seeds K and K + 1 for every odd K, from their release delays.

    `delays` maps each seed to its instance's delay from the common reference
    edge, so a pair's skew is the difference of its two delays.
    """
    seeds = list(seeds)
    if not seeds or len(seeds) % 2 or any(b != a + 1 or a % 2 == 0 for a, b in zip(seeds[::2], seeds[1::2])):
        raise MeasurementError("pairs need seeds K and K + 1 with K odd, got %s" % seeds)
    missing = [seed for seed in seeds if seed not in delays]
    if missing:
        raise MeasurementError("no release delay for seeds %s" % missing)
    values = np.array([delays[seed] for seed in seeds], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("non-finite release delay")
    return np.abs(values[0::2] - values[1::2])


def skew_sigma(delays):
    """Sample sigma of the instances' release delays and the pair skew's 3 sqrt(2) sigma.

    The two instances of a pair draw alike and apart, so their difference has
    no mean and sqrt(2) times the instances' sigma.
    """
    values = np.asarray(delays, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("a sigma needs two or more finite release delays")
    sigma = float(values.std(ddof=1))
    return sigma, 3 * np.sqrt(2) * sigma
