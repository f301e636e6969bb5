"""Oscillator measurements: phase frequency, band overlap, step and ripple response."""

import numpy as np

from skirl import waveform
from skirl.waveform import MeasurementError


def phase_frequency(t, phases, level, start, stop):
    """Frequency from the rising edges of every phase of a ring in [start, stop].

    The phases of a symmetric ring are evenly spaced, so the rising edges of
    all of them together come at eight times the oscillation frequency.
    """
    if not phases:
        raise MeasurementError("no phases given")
    edges = np.sort(np.concatenate([waveform.crossings(t, v, level, "rise") for v in phases]))
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < len(phases) + 1:
        raise MeasurementError("less than one cycle between %g and %g s" % (start, stop))
    return (edges.size - 1) / (edges[-1] - edges[0]) / len(phases)


def band_overlap(bands):
    """Worst overlap in percent between adjacent bands.

    bands holds (f_min, f_max) for band 0, 1, ... in order, each band slower
    than the one before.  The overlap of bands k and k + 1 is
    100 (f_max(k + 1) - f_min(k)) / f_min(k).
    """
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or bands.shape[0] < 2:
        raise MeasurementError("need (f_min, f_max) for two or more bands")
    if not np.all(np.isfinite(bands)) or np.any(bands <= 0):
        raise MeasurementError("band frequencies must be positive")
    if np.any(bands[:, 1] < bands[:, 0]):
        raise MeasurementError("a band has f_max below f_min")
    if np.any(np.diff(bands[:, 1]) >= 0):
        raise MeasurementError("bands are not ordered fastest first")
    overlaps = 100 * (bands[1:, 1] - bands[:-1, 0]) / bands[:-1, 0]
    return float(overlaps.min())


def smooth(t, v, width):
    """Mean of v over the window of the given width that ends at each sample."""
    t, v = waveform._checked(t, v)
    if width <= 0:
        raise MeasurementError("smoothing width must be positive")
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    early = t - width
    valid = early >= t[0]
    out = np.full(v.shape, np.nan)
    out[valid] = (area[valid] - np.interp(early[valid], t, area)) / width
    return out


def step_response(t, v, t_step, stop, before, after, band=0.05):
    """Overshoot in percent and settling time of a step from before to after.

    The settling time runs from t_step to the last time v lies outside
    band times the step size around after.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value must be equal 1-D arrays")
    size = after - before
    if size == 0:
        raise MeasurementError("step of zero size")
    window = (t >= t_step) & (t <= stop)
    if np.count_nonzero(window) < 3 or t[-1] < stop * (1 - 1e-6):
        raise MeasurementError("no samples after the step")
    tw, vw = t[window], v[window]
    if not np.all(np.isfinite(vw)):
        raise MeasurementError("step response holds undefined samples")
    overshoot = max(0.0, 100 * np.max((vw - after) / size))
    outside = np.nonzero(np.abs(vw - after) > band * abs(size))[0]
    if outside.size and outside[-1] == vw.size - 1:
        raise MeasurementError("response has not settled by %g s" % stop)
    settling = 0.0 if not outside.size else tw[outside[-1] + 1] - t_step
    return overshoot, settling


def bandwidth(frequencies, gains):
    """Frequency at which a gain falls 3 dB below its value at the first frequency."""
    f = np.asarray(frequencies, dtype=float)
    g = np.asarray(gains, dtype=float)
    if f.ndim != 1 or f.shape != g.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise MeasurementError("frequencies and gains must be equal increasing arrays")
    if not np.all(np.isfinite(g)) or np.any(g <= 0):
        raise MeasurementError("gains must be positive")
    level = g[0] / np.sqrt(2)
    below = np.nonzero(g < level)[0]
    if not below.size:
        raise MeasurementError("gain stays within 3 dB up to %g Hz" % f[-1])
    k = below[0]
    x = np.log(f[[k - 1, k]])
    y = np.log(g[[k - 1, k]])
    return float(np.exp(x[0] + (np.log(level) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))
