"""Closed-loop figures: settled phase error, cycle counts, correction sign."""

import numpy as np

from skirl.waveform import MeasurementError, cycles_between, edge_errors


def settled_phase_error(reference, feedback, last=10):
    """Largest feedback-to-reference edge error over the last reference cycles."""
    errors = edge_errors(reference, feedback)
    if errors.size < last:
        raise MeasurementError("only %d feedback edges, %d wanted" % (errors.size, last))
    return float(np.max(np.abs(errors[-last:])))


def count_errors(reference, feedback, oscillator, ratio, cycles):
    """Cycles in which the oscillator does not make exactly ratio cycles.

    Each of the first `cycles` reference periods is judged twice: oscillator
    edges between two reference edges, and between the matching two feedback
    edges, so that a slipped ring and a miscounting divider both show.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < cycles + 1 or feedback.size < cycles + 1:
        raise MeasurementError("fewer than %d reference or feedback cycles" % cycles)
    wrong = 0
    for k in range(cycles):
        by_reference = cycles_between(oscillator, reference[k], reference[k + 1])
        by_feedback = cycles_between(oscillator, feedback[k], feedback[k + 1])
        if by_reference != ratio or by_feedback != ratio:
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
