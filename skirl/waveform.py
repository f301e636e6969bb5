"""Edge and period measurements on simulated waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a non-finite value")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError("edge must be rise, fall or both")
    t, v = _checked(t, v)
    above = v >= level
    k = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[k + 1]
    if edge == "rise":
        k = k[rising]
    elif edge == "fall":
        k = k[~rising]
    dv = v[k + 1] - v[k]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / dv


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("fewer than two edges")
    return np.diff(edges)


def frequency(t, v, level, start=0.0):
    """Mean frequency over the whole rising-edge periods after start."""
    edges = crossings(t, v, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasurementError("fewer than three rising edges after %g s" % start)
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_errors(reference, feedback):
    """Time of each feedback edge minus the nearest reference edge.

    Positive means that the feedback edge comes late, so the reference
    leads and the loop must speed the oscillator up.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasurementError("too few edges to pair")
    k = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
    nearer = np.where(np.abs(feedback - reference[k - 1]) <= np.abs(feedback - reference[k]),
                      k - 1, k)
    return feedback - reference[nearer]


def cycles_between(edges, start, stop):
    """Number of edges in [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def average_power(t, current, supply, start, stop):
    """Mean power drawn from a supply whose source current is given.

    ngspice reports the current of a voltage source flowing into its
    positive node, so a supply that delivers power reads negative.
    """
    t, current = _checked(t, current)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasurementError("power window outside the run")
    grid = (t >= start) & (t <= stop)
    tt = np.concatenate(([start], t[grid], [stop]))
    ii = np.interp(tt, t, current)
    return -supply * np.trapezoid(ii, tt) / (stop - start)


def tone(t, v, frequency, start, cycles):
    """Complex amplitude of v at frequency over whole cycles from start."""
    t, v = _checked(t, v)
    whole = int(round(cycles))
    if frequency <= 0 or whole < 1 or abs(cycles - whole) > 1e-6:
        raise MeasurementError("a tone needs a positive frequency and whole cycles")
    stop = start + whole / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasurementError("tone window outside the run")
    grid = np.linspace(start, stop, 512 * whole + 1)
    samples = np.interp(grid, t, v)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return complex(2 * np.trapezoid(samples * phasor, grid) / (stop - start))
