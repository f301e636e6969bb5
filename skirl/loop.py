"""Closed-loop figures: settled phase error, cycle counts, correction sign."""

import numpy as np

from skirl.waveform import MeasurementError, edge_errors


def settled_phase_error(reference, feedback, last=10):
    """Largest feedback-to-reference edge error over the last reference cycles."""
    errors = edge_errors(reference, feedback)
    if errors.size < last:
        raise MeasurementError("only %d feedback edges, %d wanted" % (errors.size, last))
    return float(np.max(np.abs(errors[-last:])))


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
