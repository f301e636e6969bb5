"""Closed-loop measurement tests"""

import pathlib

import numpy as np
import pytest

from skirl import loop
from skirl.waveform import MeasurementError

TREF = 4e-9


def test_settled_error_takes_the_last_cycles():
    reference = np.arange(40) * TREF
    errors = 150e-12 * np.exp(-np.arange(40) / 8.0)
    errors[-3] = -12e-12
    assert loop.settled_phase_error(reference, reference + errors, last=10) == pytest.approx(12e-12)
    assert loop.settled_phase_error(reference, reference + errors, last=40) == pytest.approx(150e-12)
    errors[-3] = -errors[-10] / 2
    assert loop.settled_phase_error(reference, reference + errors, last=10) == pytest.approx(errors[-10])


def test_settled_error_needs_enough_edges():
    with pytest.raises(MeasurementError):
        loop.settled_phase_error(np.arange(5) * TREF, np.arange(5) * TREF, last=10)


def test_exact_counts_give_no_error():
    reference = np.arange(12) * TREF - 30e-12
    feedback = np.arange(12) * TREF
    oscillator = np.arange(-2, 12 * 14 + 2) * TREF / 14 + 5e-12
    assert loop.count_errors(reference, feedback, oscillator, 14, 10) == 0
    assert loop.count_errors(reference, feedback, oscillator, 13, 10) == 10
    assert loop.count_errors(reference, feedback, oscillator, 15, 10) == 10


def test_a_dropped_oscillator_edge_is_one_error():
    reference = np.arange(12) * TREF - 30e-12
    feedback = np.arange(12) * TREF
    oscillator = np.delete(np.arange(-2, 12 * 14 + 2) * TREF / 14 + 5e-12, 14 * 3 + 7)
    assert loop.count_errors(reference, feedback, oscillator, 14, 10) == 1


def test_a_miscounting_divider_is_caught():
    reference = np.arange(12) * TREF
    oscillator = np.arange(-2, 12 * 14 + 2) * TREF / 14 + 5e-12
    feedback = np.arange(12) * TREF + 10e-12
    feedback[4:] += TREF / 14
    assert loop.count_errors(reference, feedback, oscillator, 14, 10) == 1


def test_sign_follows_the_error():
    reference = np.arange(11) * TREF
    late = reference[:10] + 30e-12
    rising = np.arange(11) * 1e-15
    assert loop.sign_errors(reference, late, rising, 10) == 0
    assert loop.sign_errors(reference, late, -rising, 10) == 10
    early = reference[:10] - 30e-12
    assert loop.sign_errors(reference, early, -rising, 10) == 0
    assert loop.sign_errors(reference, early, rising, 10) == 10


def test_one_wrong_cycle_is_counted_once():
    reference = np.arange(11) * TREF
    late = reference[:10] + 30e-12
    charge = np.arange(11) * 1e-15
    charge[6:] -= 2e-15
    assert loop.sign_errors(reference, late, charge, 10) == 1


def test_unpaired_edges_fail():
    reference = np.arange(11) * TREF
    with pytest.raises(MeasurementError):
        loop.sign_errors(reference, reference[:10] + 0.6 * TREF, np.arange(11.0), 10)
    with pytest.raises(MeasurementError):
        loop.sign_errors(reference, reference[:5], np.arange(11.0), 10)


def test_filter_charge_weights_both_capacitors():
    t = np.array([0.0, 1.0])
    q = loop.filter_charge(t, np.array([0.4, 0.5]), np.array([0.4, 0.45]), 70e-12, 1e-12, [0.0, 1.0])
    assert q[1] - q[0] == pytest.approx(70e-12 * 0.05 + 1e-12 * 0.1)


def test_an_edge_beside_a_reference_edge_still_counts_right():
    reference = np.arange(12) * TREF
    feedback = reference + 52e-12
    oscillator = np.arange(-2, 12 * 14 + 2) * TREF / 14 + 1e-12
    oscillator[14 * 5] -= 2e-12
    assert loop.count_errors(reference, feedback, oscillator, 14, 10) == 0


def test_a_slow_drift_is_not_a_miscount():
    reference = np.arange(12) * TREF
    period = TREF / 14 * (1 + 2e-3)
    oscillator = np.arange(-2, 12 * 14 + 2) * period
    feedback = oscillator[::14][:12] + 52e-12
    assert loop.count_errors(reference, feedback, oscillator, 14, 10) == 0


def test_oscillator_cycles_known_answer_and_span():
    oscillator = np.arange(100) * 1e-9
    assert loop.oscillator_cycles(oscillator, 10.5e-9, 24.25e-9) == pytest.approx(13.75)
    with pytest.raises(MeasurementError):
        loop.oscillator_cycles(oscillator, -1e-9, 5e-9)
    with pytest.raises(MeasurementError):
        loop.oscillator_cycles(oscillator, 5e-9, 200e-9)


@pytest.mark.parametrize("period, drift", [(285.880e-12, -0.0571e-2), (285.551e-12, 0.0579e-2)])
def test_start_drift_of_a_known_ring(period, drift):
    print("a ring with a %.3f ps period against 3.5 GHz" % (period * 1e12))
    oscillator = 0.1e-9 + np.arange(20) * period
    found = loop.start_drift(oscillator, 1.3e-9, 3.3e-9, 3.5e9)
    assert found == pytest.approx(1 / (period * 3.5e9) - 1, rel=1e-9)
    assert found == pytest.approx(drift, abs=0.002e-2)


def test_start_drift_keeps_to_its_window():
    print("a ring that speeds up after the window")
    slow = 0.1e-9 + np.arange(12) * 286e-12
    fast = slow[-1] + np.arange(1, 12) * 285e-12
    found = loop.start_drift(np.concatenate([slow, fast]), 0.2e-9, slow[-1] + 1e-12, 3.5e9)
    assert found == pytest.approx(1 / (286e-12 * 3.5e9) - 1, rel=1e-9)


@pytest.mark.parametrize("edges, start, stop, target", [
    (np.arange(3) * 286e-12, 0.0, 1e-9, 3.5e9),
    (np.arange(20) * 286e-12, 2e-9, 1e-9, 3.5e9),
    (np.arange(20) * 286e-12, 0.0, 3e-9, 0.0),
    (np.array([0.0, np.nan, 572e-12, 858e-12, 1144e-12]), 0.0, 2e-9, 3.5e9)])
def test_start_drift_refuses_too_few_or_garbled_edges(edges, start, stop, target):
    with pytest.raises(MeasurementError):
        loop.start_drift(edges, start, stop, target)


CASES = pathlib.Path(__file__).parent / "cases"
OWNERS = {"xpfd": "pfd", "up": "pfd", "xpump": "pump", "vctrl": "filter", "vc1": "filter",
          "xbias": "bias", "iref": "bias", "xregulator": "regulator", "vreg": "regulator"}


def test_node_state_is_read_from_wrnodev_lines():
    state = loop.read_state((CASES / "node_state.ic").read_text())
    print("read %d node voltages" % len(state))
    assert len(state) == 12
    assert state["vctrl"] == pytest.approx(0.452113)
    assert state["xpump.xtrim0.net1"] == pytest.approx(0.35)
    assert state["ref"] == 0.0


@pytest.mark.parametrize("text", ["", "* header only\n", ".ic v(vctrl) = 0.45\nvctrl 0.45\n",
                                  ".ic v(vctrl) = fast\n", ".ic v(vctrl = 0.45\n"])
def test_a_garbled_node_state_fails(text):
    with pytest.raises(MeasurementError):
        loop.read_state(text)


def test_carried_state_keeps_the_owned_nodes_one_level_down():
    state = loop.read_state((CASES / "node_state.ic").read_text())
    carried = loop.carried_state(state, OWNERS, "xskirl.")
    assert carried["xskirl.xpump.xtrim0.net1"] == pytest.approx(0.35)
    assert carried["xskirl.vreg"] == pytest.approx(0.431007)
    assert "xskirl.ref" not in carried and "xskirl.xring.phase" not in carried
    assert "xskirl.vtap" not in carried
    assert len(carried) == 10


def test_carried_state_fails_on_a_block_with_no_nodes():
    state = loop.read_state((CASES / "node_state.ic").read_text())
    del state["xbias.pbias"]
    with pytest.raises(MeasurementError, match="xbias"):
        loop.carried_state(state, OWNERS, "xskirl.")
    with pytest.raises(MeasurementError, match="vtap"):
        loop.carried_state(state, dict(OWNERS, vtap="bias"), "xskirl.")


def test_departures_pick_the_worst_node_of_each_block():
    expected = {"xskirl.xpump.a": 0.40, "xskirl.xpump.b": 0.30, "xskirl.vctrl": 0.45,
                "xskirl.vc1": 0.45, "xskirl.xpfd.q": 0.0, "xskirl.xbias.n": 0.3,
                "xskirl.xregulator.g": 0.2}
    found = dict(expected)
    found["xskirl.xpump.a"] = 0.41
    found["xskirl.xpump.b"] = 0.27
    found["xskirl.vc1"] = 0.449
    worst = loop.departures(expected, found, OWNERS, "xskirl.")
    assert worst["pump"][0] == pytest.approx(0.03)
    assert worst["pump"][1] == "xskirl.xpump.b"
    assert worst["filter"] == (pytest.approx(0.001), "xskirl.vc1")
    assert worst["pfd"][0] == 0.0
    found["xskirl.xpump.a"] = 0.35
    worst = loop.departures(expected, found, OWNERS, "xskirl.")
    assert worst["pump"] == (pytest.approx(0.05), "xskirl.xpump.a")


def test_departures_fail_on_a_missing_node_or_block():
    expected = {"xskirl.xpump.a": 0.4, "xskirl.vctrl": 0.45}
    with pytest.raises(MeasurementError, match="xpump.a"):
        loop.departures(expected, {"xskirl.vctrl": 0.45}, {"xpump": "pump", "vctrl": "filter"},
                        "xskirl.")
    with pytest.raises(MeasurementError, match="bias"):
        loop.departures(expected, dict(expected), {"xpump": "pump", "vctrl": "filter",
                                                   "xbias": "bias"}, "xskirl.")


def test_measures_are_read_from_the_log():
    text = ("Doing analysis at TEMP = -40\n"
            "state0              =  5.199493e-01\nstate1              =  -2.5e-03\n"
            "state10             =  7.000000e-01\n")
    found = loop.read_measures(text, ["state0", "state1", "state10"])
    assert found == {"state0": pytest.approx(0.5199493), "state1": pytest.approx(-2.5e-3),
                     "state10": pytest.approx(0.7)}


def test_a_missing_or_garbled_measure_fails():
    with pytest.raises(MeasurementError, match="state2"):
        loop.read_measures("state0 = 0.5\nstate1 = 0.4\n", ["state0", "state1", "state2"])
    with pytest.raises(MeasurementError):
        loop.read_measures("state0 = failed\n", ["state0"])


def test_renamed_state_moves_instances_and_nets():
    state = {"xring.xstage0.a": 0.2, "n0": 0.0, "n4": 0.48, "ph0": 0.01, "xshift0.ga": 0.36,
             "shift0": 0.7, "vdd": 0.735, "xbias.pbias": 0.3}
    names = {"xring": "xskirl.xring", "n0": "xskirl.n0", "n4": "xskirl.n4", "ph0": "ph0",
             "xshift0": "xskirl.xdivider.xshift", "shift0": "xskirl.xdivider.clk"}
    renamed = loop.renamed_state(state, names)
    assert renamed == {"xskirl.xring.xstage0.a": 0.2, "xskirl.n0": 0.0, "xskirl.n4": 0.48,
                       "ph0": 0.01, "xskirl.xdivider.xshift.ga": 0.36, "xskirl.xdivider.clk": 0.7}
    with pytest.raises(MeasurementError, match="xbuffer0"):
        loop.renamed_state(state, dict(names, xbuffer0="xskirl.xbuffer0"))


# ring run solver repeats

def ring_corner(failures):
    from skirl import corner as corners, spice
    corner = corners.Corner.__new__(corners.Corner)
    decks = []

    def timed(name, deck, data, stop):
        decks.append(deck)
        if len(decks) <= failures:
            raise spice.SimulationError("%s: Error: Transient op failed, timestep too small" % name)
        return "table"

    corner.timed = timed
    return corner, decks


def test_ring_run_repeats_with_vreg_seeded():
    from skirl import corner as corners
    corner, decks = ring_corner(1)
    deck = "* ring\n%s\n.tran 1p 3n\n" % corners.SOLVER_LINE
    assert corner.ring_converged("ring_b7_t6", deck, 0.555, 3e-9) == "table"
    assert len(decks) == 2
    assert ".nodeset v(vreg)=0.555" in decks[1] and ".nodeset" not in decks[0]


def test_ring_run_fails_after_every_solver():
    from skirl import corner as corners, spice
    corner, decks = ring_corner(10)
    with pytest.raises(spice.SimulationError):
        corner.ring_converged("ring_b7_t6", "* ring\n%s\n" % corners.SOLVER_LINE, 0.555, 3e-9)
    assert len(decks) == 4


def test_ring_run_without_solver_line_fails():
    from skirl import spice
    corner, decks = ring_corner(0)
    with pytest.raises(spice.SimulationError):
        corner.ring_converged("ring_b7_t6", "* ring\n.tran 1p 3n\n", 0.555, 3e-9)
    assert decks == []


def test_a_failure_other_than_the_operating_point_is_not_repeated():
    from skirl import corner as corners, spice
    tried = []

    def attempt(solver, _):
        tried.append(solver)
        raise spice.SimulationError("settle_0: Error: no such vector v(ref)")

    with pytest.raises(spice.SimulationError, match="no such vector"):
        corners.until_converged("settle", corners.transient_solvers(0.48), attempt)
    assert len(tried) == 1


def test_settling_run_repeats_its_deck_with_vreg_seeded(tmp_path):
    from skirl import corner as corners, spice
    corner = corners.Corner.__new__(corners.Corner)
    decks = []

    def timed(name, deck, data, stop):
        decks.append((name, deck))
        if len(decks) == 1:
            raise spice.SimulationError("%s: doAnalyses: TRAN: Timestep too small; initial timepoint" % name)
        return "table"

    corner.timed = timed
    template = tmp_path / "settle.sp"
    template.write_text("* settle\n%s\n.tran 1p 10n\n.options maxstep=@max_step@\n" % corners.SOLVER_LINE)
    table = corners.until_converged("settle", corners.transient_solvers(0.48), lambda solver, _: corner.stepped(
        "settle", str(template), {}, "settle.dat", 10e-9, ("10p", "6p"), solver=solver))
    assert table == "table" and len(decks) == 2
    assert ".nodeset v(vreg)=0.48" in decks[1][1] and ".nodeset" not in decks[0][1]
    assert "maxstep=10p" in decks[1][1]


def synthetic_cycles(slope, offset, errors, lead=1e-9, c1=70e-12, c2=1e-12):
    """A run whose filter charge steps by slope x (error - offset) just after each feedback edge."""
    reference = 1e-9 + np.arange(errors.size + 1) * TREF
    feedback = reference[:-1] + errors
    steps = slope * (errors - offset)
    t = np.sort(np.concatenate([reference - lead, reference - lead + 1e-12, feedback + 50e-12,
                                feedback + 51e-12, [0.0, reference[-1] + TREF]]))
    charge = np.zeros_like(t)
    for edge, step in zip(feedback, steps):
        charge += np.where(t >= edge + 51e-12, step, 0.0)
    # put a fifth of the charge on C2 and the rest on C1
    vctrl = 0.45 + 0.2 * charge / c2
    vc1 = 0.45 + 0.8 * charge / c1
    return t, vctrl, vc1, c1, c2, reference, feedback


@pytest.mark.parametrize("slope, offset", [(14.4e-6, 3.7e-12), (14.4e-6, -2.5e-12), (-7e-6, 1.0e-12)])
def test_charge_slope_of_a_known_line(slope, offset):
    print("checking a slope of %.1f uA with no charge at %.1f ps" % (slope * 1e6, offset * 1e12))
    errors = np.linspace(-12e-12, 14e-12, 40)
    t, vctrl, vc1, c1, c2, reference, feedback = synthetic_cycles(slope, offset, errors)
    found, charges = loop.cycle_charges(t, vctrl, vc1, c1, c2, reference, feedback)
    assert np.allclose(found, errors, atol=1e-16)
    assert np.allclose(charges, slope * (errors - offset), rtol=1e-6, atol=1e-22)
    fitted, zero, count = loop.charge_slope(found, charges, offset, window=5e-12)
    assert fitted == pytest.approx(slope, rel=1e-6)
    assert zero == pytest.approx(offset, abs=1e-15)
    assert count == np.count_nonzero(np.abs(found - offset) <= 5e-12) > 10


def test_charge_slope_keeps_to_its_window():
    print("checking that a flat band outside the window is left out")
    errors = np.linspace(-20e-12, 20e-12, 81)
    charges = 14.4e-6 * (errors - 4e-12)
    charges[np.abs(errors - 4e-12) > 5e-12] = -0.05e-15
    slope, zero, _ = loop.charge_slope(errors, charges, 4e-12, window=5e-12)
    assert slope == pytest.approx(14.4e-6, rel=1e-6) and zero == pytest.approx(4e-12, abs=1e-15)
    flat, _, _ = loop.charge_slope(errors, charges, -14e-12, window=5e-12)
    assert abs(flat) < 1e-9


def test_a_late_feedback_edge_gives_a_positive_error():
    print("checking the sign of a cycle's error and charge")
    errors = np.full(12, 6e-12)
    errors[::2] = -6e-12
    t, vctrl, vc1, c1, c2, reference, feedback = synthetic_cycles(14e-6, 0.0, errors)
    found, charges = loop.cycle_charges(t, vctrl, vc1, c1, c2, reference, feedback)
    assert np.all(found[1::2] > 0) and np.all(charges[1::2] > 0)
    assert np.all(found[::2] < 0) and np.all(charges[::2] < 0)


def test_charge_slope_needs_enough_spread_cycles():
    print("checking that too few or too close cycles fail")
    errors = np.linspace(-4e-12, 4e-12, 7)
    with pytest.raises(MeasurementError, match="7 cycles"):
        loop.charge_slope(errors, 14e-6 * errors, 0.0)
    with pytest.raises(MeasurementError, match="span"):
        loop.charge_slope(np.full(12, 1e-12) + np.arange(12) * 1e-14, np.zeros(12), 1e-12)


@pytest.mark.parametrize("errors, charges", [
    (np.linspace(-4e-12, 4e-12, 10), np.zeros(9)),
    (np.append(np.linspace(-4e-12, 4e-12, 9), np.nan), np.zeros(10)),
    (np.linspace(-4e-12, 4e-12, 10), np.full(10, np.inf)),
])
def test_charge_slope_refuses_garbled_input(errors, charges):
    with pytest.raises(MeasurementError):
        loop.charge_slope(errors, charges, 0.0)


def test_cycle_charges_refuse_garbled_edges():
    errors = np.linspace(-4e-12, 4e-12, 10)
    t, vctrl, vc1, c1, c2, reference, feedback = synthetic_cycles(14e-6, 0.0, errors)
    with pytest.raises(MeasurementError, match="share"):
        loop.cycle_charges(t, vctrl, vc1, c1, c2, reference, np.sort(np.append(feedback, feedback[3] + 1e-12)))
    with pytest.raises(MeasurementError):
        loop.cycle_charges(t, vctrl, vc1, c1, c2, reference[:1], feedback)
    with pytest.raises(MeasurementError, match="finite"):
        loop.cycle_charges(t, vctrl, vc1, c1, c2, reference, np.append(feedback[:-1], np.nan))
    with pytest.raises(MeasurementError, match="lead"):
        loop.cycle_charges(t, vctrl, vc1, c1, c2, reference, feedback, lead=5e-9)
    with pytest.raises(MeasurementError, match="no whole"):
        loop.cycle_charges(t[:3], vctrl[:3], vc1[:3], c1, c2, reference, feedback)


# settling-run breakpoints

def tick_times(text):
    words = text.replace("\n+ ", " ").split()
    return np.array([float(w) for w in words[0::2]]), np.array([float(w) for w in words[1::2]])


def test_ticks_fill_each_window_of_every_edge():
    from skirl import corner as corners
    windows = (((-4e-12, 4e-12), 2e-12), ((10e-12, 30e-12), 10e-12))
    times, values = tick_times(corners.edge_ticks(1e-9, 4e-9, 9e-9, windows=windows))
    offsets = [-4, -2, 0, 2, 4, 10, 20, 30]
    expected = [0.0] + [edge + k * 1e-12 for edge in (1e-9, 5e-9) for k in offsets] + [8.996e-9, 8.998e-9]
    assert times == pytest.approx(expected, rel=0, abs=1e-18)
    assert list(values) == [0.0] + [1e-6 * (k % 2 == 0) for k in range(times.size - 1)]


def test_overlapping_tick_windows_give_each_time_once():
    from skirl import corner as corners
    windows = (((0.0, 20e-12), 2e-12), ((10e-12, 40e-12), 10e-12))
    times, _ = tick_times(corners.edge_ticks(1e-9, 4e-9, 4e-9, windows=windows))
    assert np.all(np.diff(times) > 0)
    assert times.size == 1 + 11 + 2


def test_settling_ticks_keep_the_rising_window_for_the_first_edges():
    from skirl import corner as corners
    times, _ = tick_times(corners.edge_ticks(1e-9, corners.TREF, 100e-9))
    last = 1e-9 + (corners.TICKED_EDGES - 1) * corners.TREF
    rising = times[(times > last - 31e-12) & (times < last + 201e-12)]
    print("%d ticks at the last ticked rising edge, %.0f ns" % (rising.size, last * 1e9))
    assert rising.size == 116 and np.diff(rising) == pytest.approx(2e-12, abs=1e-18)
    assert not np.any((times > last + corners.TREF - 31e-12) & (times < last + corners.TREF + 201e-12))
    assert np.count_nonzero(times < last + 1e-9) == 1 + 116 * corners.TICKED_EDGES + 5 * (corners.TICKED_EDGES - 1)


def test_settling_ticks_follow_every_falling_edge():
    from skirl import corner as corners
    times, _ = tick_times(corners.edge_ticks(1e-9, corners.TREF, 100e-9))
    for edge in (1e-9 + 0.5 * corners.TREF, 1e-9 + 21.5 * corners.TREF, 1e-9 + 24.5 * corners.TREF):
        falling = times[(times > edge) & (times < edge + 100e-12)]
        assert falling - edge == pytest.approx([25e-12, 35e-12, 45e-12, 55e-12, 65e-12], abs=1e-18)


def test_tick_window_can_stop_after_some_edges():
    from skirl import corner as corners
    windows = (((0.0, 4e-12), 2e-12, 2), ((10e-12, 10e-12), 1e-12))
    times, _ = tick_times(corners.edge_ticks(1e-9, 4e-9, 13e-9, windows=windows))
    offsets = [edge + k * 1e-12 for edge in (1e-9, 5e-9) for k in (0, 2, 4, 10)] + [9.01e-9]
    assert times == pytest.approx([0.0] + offsets, rel=0, abs=1e-18)


@pytest.mark.parametrize("windows", [(((0.0, 20e-12), 0.0),), (((20e-12, 0.0), 2e-12),),
                                     (((0.0, 20e-12), 2e-12, 0),)])
def test_garbled_tick_windows_fail(windows):
    from skirl import corner as corners
    with pytest.raises(ValueError):
        corners.edge_ticks(1e-9, 4e-9, 9e-9, windows=windows)


def test_probe_run_needs_the_divider_runs_first_edge():
    from skirl import corner as corners, spice
    corner = corners.Corner.__new__(corners.Corner)
    corner.first_edge = None
    corner.transistor_run = lambda *args: pytest.fail("the probe ran without an end")
    with pytest.raises(spice.SimulationError, match="first divider edge"):
        corner.lock_from(2, 7, {"v(vreg)": 0.48}, {}, corners.WARMUP, 30e-12, 10)


def test_probe_run_ends_past_the_first_divider_edge():
    from skirl import corner as corners, waveform
    corner = corners.Corner.__new__(corners.Corner)
    corner.first_edge = 1.585e-9
    stops = []

    def transistor_run(name, band, trim, start, carried, reference, release, stop):
        stops.append(stop)
        return None, {"feedback": np.array([])}, {}

    corner.transistor_run = transistor_run
    with pytest.raises(waveform.MeasurementError, match="no edge after release"):
        corner.lock_from(2, 7, {"v(vreg)": 0.48}, {}, corners.WARMUP, 30e-12, 10)
    assert stops == [pytest.approx(corners.WARMUP + 0.8e-9 + 1.585e-9 + corners.PROBE_MARGIN)]


def stub_lock_corner(period, vctrl_step_at=None):
    """A corner whose transistor runs return a steady loop with its ring at period."""
    from skirl import corner as corners
    corner = corners.Corner.__new__(corners.Corner)
    corner.first_edge = 1.585e-9
    corner.ratio = 14
    corner.target = 14 * corners.FREF
    corner.vdd = 0.7
    corner.settings = {"cspread": 1.0}
    state = {"xskirl.up": 0.0, "xskirl.xpump.vba": 0.3, "xskirl.vctrl": 0.486, "xskirl.iref": 0.3,
             "xskirl.vreg": 0.4845}
    corner.watched = lambda: dict(state)
    tref = corners.TREF

    def transistor_run(name, band, trim, start, carried, reference, release, stop):
        feedback = np.array(reference[1:]) + 30e-12 if name == "lock" else np.array([3.385e-9])
        if name != "lock":
            return None, {"feedback": feedback}, {}
        t = np.linspace(0.0, stop, 20001)
        vctrl = np.full(t.size, 0.486)
        if vctrl_step_at is not None:
            vctrl[t > vctrl_step_at] += 0.5e-3
        table = {"time": t, "v(xskirl.vctrl)": vctrl, "v(xskirl.vc1)": vctrl.copy(), "i(Vdd)": np.full(t.size, -3e-3)}
        edges = {"reference": np.array(reference), "feedback": feedback,
                 "oscillator": np.arange(0.1e-9, stop, period)}
        return table, edges, dict(state)

    corner.transistor_run = transistor_run
    return corner, tref


def test_transistor_run_reads_its_start_drift():
    from skirl import corner as corners
    corner, tref = stub_lock_corner(285.880e-12)
    _, _, _, _, (_, errors, drift) = corner.lock_from(2, 7, {"v(vreg)": 0.4845}, {}, corners.WARMUP, 30e-12, 10)
    assert drift == pytest.approx(1 / (285.880e-12 * 14 / tref) - 1, rel=1e-6)
    assert drift == pytest.approx(-0.0571e-2, abs=0.002e-2)
    assert errors == pytest.approx(np.full(10, 30e-12))


def test_transistor_run_drift_needs_a_held_vctrl():
    from skirl import corner as corners, waveform
    corner, _ = stub_lock_corner(285.880e-12, vctrl_step_at=2.5e-9)
    with pytest.raises(waveform.MeasurementError, match="VCTRL moved"):
        corner.lock_from(2, 7, {"v(vreg)": 0.4845}, {}, corners.WARMUP, 30e-12, 10)


def test_failure_names_tell_a_stall_from_an_operating_point():
    from skirl import corner as corners
    assert corners.failure_name("error: transient op failed, timestep too small") == "found no operating point"
    assert corners.failure_name("warning: initial timepoint not converged") == "found no operating point"
    assert corners.failure_name("error: timestep too small; time = 3.5573e-08") == "stalled on its time step"
    assert corners.failure_name("no such vector") == "failed"


def test_repeats_say_why_the_run_stopped(capsys):
    from skirl import corner as corners, spice

    def attempt(solver, k):
        if k == 0:
            raise spice.SimulationError("transfer: Error: timestep too small")
        return solver

    solvers = [("a", "first"), ("b", "second")]
    assert corners.until_converged("transfer", solvers, attempt, failures=("timestep too small",)) == "b"
    assert "transfer stalled on its time step, repeating with second" in capsys.readouterr().out
