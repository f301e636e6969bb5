"""Detector and pump measurements."""

import pathlib
import string

import numpy as np

from skirl import spice
from skirl.waveform import MeasurementError, _checked


def stored_charge(t, vctrl, vc1, times, c1, c2):
    """Charge held on the filter capacitors at the given times."""
    t, vctrl = _checked(t, vctrl)
    _, vc1 = _checked(t, vc1)
    times = np.asarray(times, dtype=float)
    if times.size < 1 or times.min() < t[0] or times.max() > t[-1] * (1 + 1e-12):
        raise MeasurementError("charge sample outside the run")
    if not (c1 > 0 and c2 >= 0):
        raise MeasurementError("filter capacitors must be positive")
    return c1 * np.interp(times, t, vc1) + c2 * np.interp(times, t, vctrl)


def cycle_charges(t, vctrl, vc1, edges, lead, period, c1, c2):
    """Net charge into the filter over each reference cycle, from lead before its edge.

    The charge is read from the plate voltages rather than integrated from a
    probe current, because a probe in series with a large capacitor rings
    under trapezoidal integration.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 1:
        raise MeasurementError("no reference edges")
    if not 0 < lead < period:
        raise MeasurementError("the lead must lie inside the period")
    before = stored_charge(t, vctrl, vc1, edges - lead, c1, c2)
    after = stored_charge(t, vctrl, vc1, edges - lead + period, c1, c2)
    return after - before


def zero_charge_offset(offsets, charges, slope_range, linearity=0.1):
    """Offset at which a straight line through the charges crosses zero.

    offsets are the feedback delays of the runs and charges their net
    charge per cycle.  The fitted slope (charge per second of offset, so
    the pump current) must lie in slope_range, and no point may leave the
    line by more than linearity times the charge of the offset span; a dead
    zone or a stuck pump fails here.  Returns the offset and the slope.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape:
        raise MeasurementError("two or more offsets with one charge each are needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("a charge or offset is not finite")
    if np.ptp(offsets) <= 0:
        raise MeasurementError("the offsets must differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    low, high = slope_range
    if not low <= slope <= high:
        raise MeasurementError("charge slope %.3g A outside %.3g to %.3g A" % (slope, low, high))
    residual = charges - (slope * offsets + intercept)
    if offsets.size > 2 and np.max(np.abs(residual)) > linearity * slope * np.ptp(offsets):
        raise MeasurementError("charge is not linear in the offset (largest residual %.3g C)"
                               % np.max(np.abs(residual)))
    return float(-intercept / slope), float(slope)


def interpolate(offsets, values, offset):
    """Linear interpolation of complex values between the two nearest offsets."""
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=complex)
    if offsets.size < 2 or offsets.shape != values.shape:
        raise MeasurementError("two or more offsets with one value each are needed")
    order = np.argsort(offsets)
    offsets, values = offsets[order], values[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("the offsets must differ")
    k = int(np.clip(np.searchsorted(offsets, offset), 1, offsets.size - 1))
    share = (offset - offsets[k - 1]) / (offsets[k] - offsets[k - 1])
    return complex(values[k - 1] + share * (values[k] - values[k - 1]))


def gain(frequencies, voltages):
    """Oscillator gain in Hz/V from two or more (voltage, frequency) points."""
    frequencies = np.asarray(frequencies, dtype=float)
    voltages = np.asarray(voltages, dtype=float)
    if frequencies.size < 2 or frequencies.shape != voltages.shape:
        raise MeasurementError("two or more points are needed for a gain")
    if np.ptp(voltages) <= 0:
        raise MeasurementError("the control voltages must differ")
    slope = np.polyfit(voltages, frequencies, 1)[0]
    if not slope > 0:
        raise MeasurementError("oscillator gain %.3g Hz/V is not positive" % slope)
    return float(slope)


def spur_dbc(kvco, amplitude, reference):
    """Reference spur of a tone of the given amplitude on the oscillator control."""
    if not (kvco > 0 and reference > 0 and np.isfinite(amplitude)):
        raise MeasurementError("spur needs a positive gain and reference frequency")
    if amplitude <= 0:
        raise MeasurementError("no ripple at the reference frequency")
    return float(20 * np.log10(kvco * amplitude / (2 * reference)))


def pulse_widths(t, v, level):
    """Width of each whole high pulse of v."""
    t, v = _checked(t, v)
    above = v >= level
    k = np.nonzero(above[1:] != above[:-1])[0]
    times = t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    rising = above[k + 1]
    widths = [times[i + 1] - times[i] for i in range(times.size - 1) if rising[i] and not rising[i + 1]]
    return np.array(widths)


def read_currents(text):
    """UP and DN currents from the printed lines of a pump current run."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("up_amps", "dn_amps") and words[1] == "=":
            if words[0] in found:
                raise MeasurementError("%s printed twice" % words[0])
            try:
                found[words[0]] = float(words[2])
            except ValueError:
                raise MeasurementError("unreadable %s: %s" % (words[0], words[2])) from None
    for name in ("up_amps", "dn_amps"):
        if name not in found:
            raise MeasurementError("no %s in the run output" % name)
        if not (np.isfinite(found[name]) and found[name] > 0):
            raise MeasurementError("%s of %g is not a positive current" % (name, found[name]))
    return found["up_amps"], found["dn_amps"]


def read_nodes(text):
    """Node voltages of an operating point from the lines that print all writes."""
    nodes = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) != 3 or words[1] != "=" or "#" in words[0] or words[0].startswith("n."):
            continue
        if words[0] in ("up_amps", "dn_amps"):
            continue
        try:
            nodes[words[0]] = float(words[2])
        except ValueError:
            raise MeasurementError("unreadable voltage of %s: %s" % (words[0], words[2])) from None
    if not nodes:
        raise MeasurementError("no node voltages in the run output")
    return nodes


def read_initial_solution(text):
    """Node voltages of the operating point that a transient run prints before its first step.

    Branch currents and the devices' inner nodes (names with #) are left out.
    """
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip() == "Initial Transient Solution"]
    if len(starts) != 1:
        raise MeasurementError("%d initial transient solutions in the run output, not one" % len(starts))
    rows = iter(lines[starts[0] + 1:])
    for line in rows:
        if line.split() == ["Node", "Voltage"]:
            break
    else:
        raise MeasurementError("no table under the initial transient solution")
    if not next(rows, "").startswith("----"):
        raise MeasurementError("no rule under the head of the initial transient solution")
    nodes = {}
    for line in rows:
        words = line.split()
        if not words:
            break
        if len(words) != 2:
            raise MeasurementError("unparsed line of the initial transient solution: %s" % line[:60])
        try:
            value = float(words[1])
        except ValueError:
            raise MeasurementError("unreadable voltage of %s: %s" % (words[0], words[1])) from None
        if not np.isfinite(value):
            raise MeasurementError("voltage of %s is not a number" % words[0])
        if "#" not in words[0]:
            nodes[words[0].lower()] = value
    if not nodes:
        raise MeasurementError("no node voltages in the initial transient solution")
    return nodes


def nodeset_lines(nodes, per_line=8):
    """.nodeset lines that seed a deck with the given node voltages."""
    names = sorted(nodes)
    lines = []
    for start in range(0, len(names), per_line):
        chosen = names[start:start + per_line]
        lines.append(".nodeset " + " ".join("v(%s)=%.6g" % (name, nodes[name]) for name in chosen))
    return "\n".join(lines)


def currents_run(settings, seed, trim, vctrl, workdir, nodeset=None, solver=""):
    """Output of one pump current run, with nodeset as the operating point's first guess.

    solver is an options line for the deck.  A run that ends with its
    currents not a number found no operating point, and raises as a failed
    operating point does, so that the caller can try the next solver.
    """
    if not (isinstance(trim, (int, np.integer)) and 0 <= trim <= 15):
        raise MeasurementError("trim must be an integer from 0 to 15, not %r" % (trim,))
    if not 0 < vctrl < settings["vdd"]:
        raise MeasurementError("control voltage %g V outside the supply" % vctrl)
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # draw the seed's shifts
    tag = "nominal" if seed is None else "seed%d" % seed
    netlist = workdir / ("pump_currents_%s.sp" % tag)
    if not netlist.exists():
        library = pathlib.Path(settings["netlist"]).read_text()
        netlist.write_text(library if seed is None else spice.mismatch(library, seed))

    # fill and run the deck
    bits = {"trim%d" % k: ("high" if trim >> k & 1 else "0") for k in range(4)}
    template = string.Template((spice.ROOT / "benches" / "pump_currents.sp").read_text())
    deck = template.substitute(preamble=".include %s\n.include %s" % (settings["header"], netlist),
                               vctrl="%.6g" % vctrl, nodeset=nodeset_lines(nodeset) if nodeset else "",
                               solver=solver, **bits)
    name = "pump_currents_%s_trim%d_%dmv" % (tag, trim, round(vctrl * 1e3))
    text = spice.run(deck, name, workdir)
    if unsolved(text):
        raise spice.SimulationError("%s: the operating point could not be simulated (currents not a number)" % name)
    return text


def unsolved(text):
    """Whether a current run printed a current that is not a number."""
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("up_amps", "dn_amps") and words[1] == "=":
            try:
                if not np.isfinite(float(words[2])):
                    return True
            except ValueError:
                return False
    return False


def seed_currents(settings, seed, trim, vctrl, workdir, nodeset=None):
    """UP and DN currents of the bias generator and pump with one seed's mismatch.

    settings are the corner settings of a signoff bench (skirl.spice.corner).
    The seed's threshold shifts are drawn over the whole netlist of the bench,
    as the lock runs draw them, so a seed means the same devices in both.  A
    seed of None runs the netlist without mismatch.  One DC run at VCTRL =
    vctrl volts gives both currents, in amperes.  nodeset, node voltages
    from read_nodes, seeds the operating point search.
    """
    return read_currents(currents_run(settings, seed, trim, vctrl, workdir, nodeset))


def current_spread(up, dn):
    """Worst distance, in percent, of any seed's UP or DN current from its own mean."""
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if up.ndim != 1 or up.size < 2 or up.shape != dn.shape:
        raise MeasurementError("two or more seeds with an UP and a DN current each are needed")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(dn))):
        raise MeasurementError("a current is not finite")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise MeasurementError("a current is not positive")
    return float(100 * max(np.max(np.abs(up / up.mean() - 1)), np.max(np.abs(dn / dn.mean() - 1))))


def nominal_current(trim, vdd, rspread):
    """Pump current that the bias sets without mismatch, (8 + trim) x 1.1 uA at 0.7 V."""
    return (8 + trim) * 1.1e-6 * (vdd / 0.7) / rspread


def local_slopes(offsets, charges, points=5):
    """Least-squares slope of each run of consecutive points, centred on its middle offset."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if points < 2 or offsets.size < points:
        raise MeasurementError("%d or more offsets are needed for a local slope" % points)
    centres, slopes = [], []
    for start in range(offsets.size - points + 1):
        chosen = slice(start, start + points)
        slopes.append(np.polyfit(offsets[chosen], charges[chosen], 1)[0])
        centres.append(np.mean(offsets[chosen]))
    return np.array(centres), np.array(slopes)


def transfer(offsets, charges, current, near=5e-12, points=5):
    """Zero-charge offset and slopes of the detector and pump's charge against edge offset.

    offsets are the feedback delays of the cycles and charges their net
    charge into the filter.  Slopes are returned as fractions of current,
    the pump current, so that 1.0 is an ideal detector.  The near slope is
    fitted over the points within near of the zero-charge offset, the span
    slope over every point, and the departure is the largest distance of a
    local slope (points consecutive offsets) from their mean, in percent.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape:
        raise MeasurementError("one charge for each offset is needed")
    if offsets.size < 2 * points:
        raise MeasurementError("%d offsets are too few for a transfer" % offsets.size)
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("a charge or offset is not finite")
    if not (np.isfinite(current) and current > 0):
        raise MeasurementError("the pump current must be positive")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("the offsets must differ")

    # start from the line through the whole span
    if not (charges[0] < 0 < charges[-1]):
        raise MeasurementError("the charge does not rise through zero over the offsets")
    slope_span, intercept = np.polyfit(offsets, charges, 1)
    if not slope_span > 0:
        raise MeasurementError("the charge falls with the offset")
    first = -intercept / slope_span

    # fit the line near the crossing twice, the second time around its own zero
    zero = first
    for _ in range(2):
        close = np.abs(offsets - zero) <= near * (1 + 1e-9)
        if np.count_nonzero(close) < 3:
            raise MeasurementError("fewer than three offsets within %.3g s of zero charge" % near)
        slope_near, intercept = np.polyfit(offsets[close], charges[close], 1)
        if not slope_near > 0:
            raise MeasurementError("the charge falls with the offset near zero")
        zero = -intercept / slope_near

    _, slopes = local_slopes(offsets, charges, points)
    mean = np.mean(slopes)
    if not mean > 0:
        raise MeasurementError("the mean local slope is not positive")
    departure = 100 * np.max(np.abs(slopes / mean - 1))
    return {"offset": float(zero), "slope_near": float(slope_near / current),
            "slope_span": float(slope_span / current), "departure_pct": float(departure)}


def offset_summary(offsets, design, judging):
    """Worst design seed and the judging seeds' abs(mean) + 3 sigma of zero-charge offsets.

    offsets maps a seed to its offset.  Returns worst (signed), worst_seed,
    mean, sigma and three_sigma, the last three over the judging seeds.
    """
    missing = [seed for seed in list(design) + list(judging) if seed not in offsets]
    if missing:
        raise MeasurementError("no zero-charge offset for seed %s" % ", ".join(map(str, missing)))
    values = [offsets[seed] for seed in list(design) + list(judging)]
    if not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value) for value in values):
        raise MeasurementError("a zero-charge offset is not a finite number")
    return spice.seed_figures(offsets, design, judging)
