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


def _response(frequencies, response):
    f = np.asarray(frequencies, dtype=float)
    h = np.asarray(response, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.size < 3 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasurementError("frequencies and response must be equal increasing arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise MeasurementError("response holds a non-finite value")
    return f, h


def loop_margin(frequencies, loop):
    """Unity-gain frequency and phase margin in degrees of a loop gain.

    loop is the complex return ratio of a negative-feedback loop, so it is
    positive and real at low frequency.  The margin is read where its
    magnitude first falls through one.
    """
    f, h = _response(frequencies, loop)
    magnitude = np.abs(h)
    phase = np.unwrap(np.angle(h))
    if abs(phase[0]) >= np.pi / 2:
        raise MeasurementError("loop gain is not positive at %g Hz, so the feedback is not negative" % f[0])
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below one at %g Hz" % f[0])
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise MeasurementError("loop gain stays above one up to %g Hz" % f[-1])
    k = below[0]
    x = np.log(f[[k - 1, k]])
    y = np.log(magnitude[[k - 1, k]])
    share = -y[0] / (y[1] - y[0])
    crossing = float(np.exp(x[0] + share * (x[1] - x[0])))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossing, float(180 + np.degrees(angle))


def peaking_db(frequencies, response):
    """Peak of a response above its value at the first frequency, in dB."""
    f, h = _response(frequencies, response)
    magnitude = np.abs(h)
    if magnitude[0] == 0:
        raise MeasurementError("response is zero at %g Hz" % f[0])
    return float(20 * np.log10(magnitude.max() / magnitude[0]))


def magnitude_at(frequencies, response, frequency):
    """Magnitude of a response at one frequency, interpolated on log scales."""
    f, h = _response(frequencies, response)
    if not f[0] <= frequency <= f[-1]:
        raise MeasurementError("%g Hz lies outside the sweep" % frequency)
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise MeasurementError("response has a zero")
    return float(np.exp(np.interp(np.log(frequency), np.log(f), np.log(magnitude))))


def ring_load(low, high):
    """Small-signal model of the ring and buffers between two control levels.

    low and high hold the mean VREG, supply current and frequency at two
    levels.  Returns the mean VREG and current, the incremental resistance
    and the switched capacitance I / (VREG f), which stands for the charge
    that the ring draws in every cycle.
    """
    for row in (low, high):
        if not all(np.isfinite(row[k]) and row[k] > 0 for k in ("vreg", "current", "frequency")):
            raise MeasurementError("load levels need positive vreg, current and frequency")
    dv = high["vreg"] - low["vreg"]
    di = high["current"] - low["current"]
    if dv <= 0 or di <= 0:
        raise MeasurementError("load current does not rise with VREG")
    vreg = 0.5 * (low["vreg"] + high["vreg"])
    current = 0.5 * (low["current"] + high["current"])
    frequency = 0.5 * (low["frequency"] + high["frequency"])
    return dict(vreg=vreg, current=current, resistance=dv / di,
                capacitance=current / (vreg * frequency))


def worst_regulator(results):
    """Lowest margin, unity-gain frequency and bandwidth over a set of runs.

    results maps a run name to a dict with ugf, margin and bandwidth; each
    worst value comes back with the name of the run that gave it.
    """
    if not results:
        raise MeasurementError("no regulator runs")
    worst = {}
    for key in ("ugf", "margin", "bandwidth"):
        values = {name: r[key] for name, r in results.items()}
        if not all(np.isfinite(v) for v in values.values()):
            raise MeasurementError("a run has no %s" % key)
        name = min(values, key=values.get)
        worst[key] = (name, values[name])
    return worst


def open_loop_subckt(netlist, name, output, port="sense"):
    """Copy of a subcircuit whose MOS gates on output go to a new port.

    The copy is named name_open.  A regulator's amplifier inputs sense its
    output with their gates, so moving those gates to the port breaks the
    loop there and leaves every other device where it was.
    """
    lines = netlist.splitlines()
    start = [k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(start) != 1:
        raise MeasurementError("netlist holds %d subcircuits named %s" % (len(start), name))
    ports = lines[start[0]].split()[2:]
    if output not in ports or port in ports:
        raise MeasurementError("subcircuit %s has no port %s or already has %s" % (name, output, port))
    body = []
    moved = 0
    for line in lines[start[0] + 1:]:
        if line.lower().startswith(".ends"):
            break
        code, dollar, comment = line.partition("$")
        parts = code.split()
        if parts and parts[0][0] in "Nn" and len(parts) >= 6 and "mos" in parts[5].lower() \
                and parts[2] == output:
            parts[2] = port
            moved += 1
            line = " ".join(parts) + (" $" + comment if dollar else "")
        body.append(line)
    else:
        raise MeasurementError("subcircuit %s has no .ends" % name)
    if not moved:
        raise MeasurementError("no gate of %s senses %s" % (name, output))
    head = " ".join([".subckt", name + "_open"] + ports + [port])
    return "\n".join([head] + body + [".ends %s_open" % name]) + "\n"
