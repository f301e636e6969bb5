"""Closed-loop figures: settled phase error, cycle counts, correction sign."""

import re

import numpy as np

from skirl.waveform import MeasurementError, edge_errors


def settled_phase_error(reference, feedback, last=10):
    """Largest feedback-to-reference edge error over the last reference cycles."""
    errors = edge_errors(reference, feedback)
    if errors.size < last:
        raise MeasurementError("only %d feedback edges, %d wanted" % (errors.size, last))
    return float(np.max(np.abs(errors[-last:])))


def start_drift(oscillator, start, stop, target, fewest=4):
    """Ring frequency over target, less one, from its edges between two instants.

    The run must hold its start state over the window, so that the figure
    is the drift that the loop starts from.  Fewer than fewest edges, or a
    window that the edges do not span, cannot fix a frequency and fail.
    """
    oscillator = np.asarray(oscillator, dtype=float)
    if not (np.all(np.isfinite(oscillator)) and np.isfinite(target) and target > 0 and stop > start):
        raise MeasurementError("start drift needs finite edges, a positive target and a window")
    inside = oscillator[(oscillator >= start) & (oscillator <= stop)]
    if inside.size < fewest:
        raise MeasurementError("%d ring edges between %.4g s and %.4g s, %d wanted"
                               % (inside.size, start, stop, fewest))
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    return float(frequency / target - 1)


def oscillator_cycles(oscillator, start, stop):
    """Oscillator cycles between two instants, from its interpolated phase.

    The phase is the edge count, interpolated linearly between edges, so an
    edge that lies a few picoseconds either side of an instant does not turn
    a count of N into N - 1 or N + 1.
    """
    oscillator = np.asarray(oscillator, dtype=float)
    if oscillator.size < 2 or start < oscillator[0] or stop > oscillator[-1]:
        raise MeasurementError("oscillator edges do not span %.4g s to %.4g s" % (start, stop))
    index = np.arange(oscillator.size, dtype=float)
    return float(np.interp(stop, oscillator, index) - np.interp(start, oscillator, index))


def count_errors(reference, feedback, oscillator, ratio, cycles):
    """Cycles in which the oscillator does not make ratio cycles, to half a cycle.

    Each of the first `cycles` reference periods is judged twice: oscillator
    cycles between two reference edges, and between the matching two feedback
    edges, so that a slipped ring and a miscounting divider both show.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < cycles + 1 or feedback.size < cycles + 1:
        raise MeasurementError("fewer than %d reference or feedback cycles" % cycles)
    wrong = 0
    for k in range(cycles):
        by_reference = oscillator_cycles(oscillator, reference[k], reference[k + 1])
        by_feedback = oscillator_cycles(oscillator, feedback[k], feedback[k + 1])
        if abs(by_reference - ratio) >= 0.5 or abs(by_feedback - ratio) >= 0.5:
            wrong += 1
    return wrong


def filter_charge(t, vctrl, vc1, c1, c2, instants):
    """Charge held by the filter capacitors at each instant."""
    return c1 * np.interp(instants, t, vc1) + c2 * np.interp(instants, t, vctrl)


def sign_errors(reference, feedback, charge, cycles):
    """Reference cycles whose net pump charge does not oppose the phase error.

    charge[k] is the filter charge just before reference edge k; the pump
    acts on the pair of edges that follows it.  A feedback edge that comes
    late needs positive charge, which raises VCTRL and speeds the ring.  A
    zero charge or a zero error counts as wrong, because it corrects nothing.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if reference.size < cycles + 1 or charge.size < cycles + 1 or feedback.size < cycles:
        raise MeasurementError("fewer than %d cycles to judge" % cycles)
    errors = feedback[:cycles] - reference[:cycles]
    if np.any(np.abs(errors) > 0.5 * np.min(np.diff(reference[:cycles + 1]))):
        raise MeasurementError("feedback edges are not paired with reference edges")
    delivered = np.diff(charge[:cycles + 1])
    return int(np.count_nonzero(delivered * errors <= 0))


IC_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def read_state(text):
    """Node voltages from the .ic lines that ngspice's wrnodev writes."""
    state = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = IC_LINE.match(line)
        if match is None:
            raise MeasurementError("unparsed node state line: %s" % line[:60])
        try:
            state[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            raise MeasurementError("unparsed node voltage: %s" % line[:60]) from None
    if not state:
        raise MeasurementError("no node voltages in the state")
    return state


def carried_state(state, owners, prefix):
    """Node voltages of some blocks, renamed for the same nodes one level down.

    owners maps each instance (xpump) or net between instances (vctrl) of the
    run that wrote the state to the block it belongs to.  Every owner must
    appear in the state, so that no block starts from nothing unnoticed.
    """
    carried = {}
    for name, value in state.items():
        if name in owners or name.split(".")[0] in owners:
            carried[prefix + name] = value
    missing = [owner for owner in owners
               if owner not in state and not any(name.startswith(owner + ".") for name in state)]
    if missing:
        raise MeasurementError("no node state for %s" % ", ".join(sorted(missing)))
    return carried


def renamed_state(state, names):
    """Node voltages of the named instances and nets under new names.

    names maps an instance or net of the run that wrote the state (xbuffer3,
    ph3) to its name in the deck that starts from it (xskirl.xbuffer3, ph3).
    """
    renamed = {}
    for name, value in state.items():
        head, dot, rest = name.partition(".")
        if head in names:
            renamed[names[head] + dot + rest] = value
    missing = [head for head in names
               if head not in state and not any(name.startswith(head + ".") for name in state)]
    if missing:
        raise MeasurementError("no node state for %s" % ", ".join(sorted(missing)))
    return renamed


def departures(expected, found, owners, prefix):
    """Largest departure of any node of each block from its expected voltage.

    Returns block, then (departure, node), for the blocks that owners names.
    """
    worst = {}
    for name, value in expected.items():
        if name not in found:
            raise MeasurementError("no voltage found for node %s" % name)
        local = name[len(prefix):] if name.startswith(prefix) else name
        owner = owners.get(local, owners.get(local.split(".")[0]))
        if owner is None:
            continue
        departure = abs(found[name] - value)
        if owner not in worst or departure > worst[owner][0]:
            worst[owner] = (departure, name)
    absent = sorted(set(owners.values()) - set(worst))
    if absent:
        raise MeasurementError("no node of %s to compare" % ", ".join(absent))
    return worst


def read_measures(text, names):
    """Values of the named .meas results in an ngspice log."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0].lower() in names:
            try:
                found[words[0].lower()] = float(words[2])
            except ValueError:
                raise MeasurementError("unparsed measure line: %s" % line.strip()[:60]) from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError("measures missing from the log: %s" % ", ".join(missing[:4]))
    return found


def cycle_charges(t, vctrl, vc1, c1, c2, reference, feedback, lead=1e-9):
    """Phase error and net filter charge of each reference cycle.

    Cycle k runs from lead before reference edge k to lead before edge k + 1,
    so it holds the pump's whole response to the feedback edge paired with
    edge k.  Returns the errors (s) and charges (C) of the cycles that lie
    inside the run.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    t = np.asarray(t, dtype=float)
    if reference.size < 2 or feedback.size < 1 or t.size < 2:
        raise MeasurementError("too few edges or samples for cycle charges")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise MeasurementError("an edge time is not finite")
    if not 0 < lead < np.min(np.diff(reference)):
        raise MeasurementError("the lead must lie inside a reference cycle")

    # pair each feedback edge with its nearest reference edge
    k = np.clip(np.searchsorted(reference, feedback), 1, reference.size - 1)
    nearest = np.where(np.abs(feedback - reference[k - 1]) <= np.abs(feedback - reference[k]), k - 1, k)
    if np.any(np.diff(nearest) <= 0):
        raise MeasurementError("two feedback edges share a reference edge")

    # keep the cycles whose both samples lie inside the run
    whole = (nearest + 1 < reference.size) & (reference[nearest] - lead >= t[0])
    whole &= reference[np.minimum(nearest + 1, reference.size - 1)] - lead <= t[-1]
    nearest, feedback = nearest[whole], feedback[whole]
    if nearest.size < 1:
        raise MeasurementError("no whole reference cycle inside the run")

    before = filter_charge(t, vctrl, vc1, c1, c2, reference[nearest] - lead)
    after = filter_charge(t, vctrl, vc1, c1, c2, reference[nearest + 1] - lead)
    return feedback - reference[nearest], after - before


def charge_slope(errors, charges, centre, window=5e-12, fewest=8, narrowest=2e-12):
    """Straight line of cycle charge against phase error within window of centre.

    Returns the slope (C per s of error, so a current), the error at which the
    line gives no charge, and the number of cycles fitted.  A window with
    fewer than fewest cycles, or whose errors span less than narrowest,
    cannot fix a slope and fails.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape:
        raise MeasurementError("each cycle needs one phase error and one charge")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges)) and np.isfinite(centre)):
        raise MeasurementError("a phase error or charge is not finite")
    near = np.abs(errors - centre) <= window
    if np.count_nonzero(near) < fewest:
        raise MeasurementError("%d cycles within %.1f ps of %.1f ps, %d wanted"
                               % (np.count_nonzero(near), window * 1e12, centre * 1e12, fewest))
    if np.ptp(errors[near]) < narrowest:
        raise MeasurementError("cycles near %.1f ps span only %.2f ps of phase error"
                               % (centre * 1e12, np.ptp(errors[near]) * 1e12))
    slope, intercept = np.polyfit(errors[near], charges[near], 1)
    if slope == 0:
        raise MeasurementError("cycle charge does not change with the phase error")
    return float(slope), float(-intercept / slope), int(np.count_nonzero(near))
