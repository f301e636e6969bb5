"""Detector and pump measurement tests"""

import importlib.util
import pathlib

import numpy as np
import pytest

from skirl import pump, spice, waveform
from skirl.waveform import MeasurementError

PERIOD = 4e-9
ROOT = pathlib.Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("pump_bench", ROOT / "benches" / "pump.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def ramps(slopes, vstart=0.45, c1=70e-12, step=1e-12):
    """Filter plates charged by a constant current, a new current each period."""
    t = np.arange(0.0, PERIOD * len(slopes) + step / 2, step)
    current = np.repeat(slopes, int(round(PERIOD / step)))[: t.size - 1]
    vc1 = vstart + np.concatenate(([0.0], np.cumsum(current) * step / c1))
    return t, vc1.copy(), vc1


def test_stored_charge_of_both_plates():
    t = np.array([0.0, 1e-9])
    charge = pump.stored_charge(t, np.array([0.4, 0.5]), np.array([0.3, 0.3]), [1e-9], 70e-12, 1e-12)
    assert charge == pytest.approx([70e-12 * 0.3 + 1e-12 * 0.5])


def test_cycle_charges_follow_each_cycle():
    t, vctrl, vc1 = ramps([0.0, 1e-6, -2e-6])
    edges = 1.5e-9 + PERIOD * np.arange(2)
    charges = pump.cycle_charges(t, vctrl, vc1, edges, 1e-9, PERIOD, 70e-12, 0.0)
    # 1 uA over 0.5 ns, then 1 uA over 3.5 ns and -2 uA over 0.5 ns
    assert charges == pytest.approx([0.5e-15, 2.5e-15], rel=1e-3)


def test_charge_sample_outside_the_run_fails():
    t, vctrl, vc1 = ramps([1e-6])
    with pytest.raises(MeasurementError):
        pump.cycle_charges(t, vctrl, vc1, [2e-9], 1e-9, PERIOD, 70e-12, 1e-12)
    with pytest.raises(MeasurementError):
        pump.stored_charge(t, vctrl, vc1[:-1], [1e-9], 70e-12, 1e-12)


def test_zero_charge_offset_of_a_line():
    offsets = [-20e-12, 0.0, 20e-12]
    slope = 17.6e-6
    charges = [slope * (x - 7e-12) for x in offsets]
    offset, fitted = pump.zero_charge_offset(offsets, charges, (10e-6, 30e-6))
    assert offset == pytest.approx(7e-12, rel=1e-6)
    assert fitted == pytest.approx(slope, rel=1e-6)


def test_zero_charge_offset_keeps_its_sign():
    offsets = [-20e-12, 0.0, 20e-12]
    charges = [17.6e-6 * (x + 4e-12) for x in offsets]
    offset, _ = pump.zero_charge_offset(offsets, charges, (10e-6, 30e-6))
    assert offset == pytest.approx(-4e-12, rel=1e-6)


def test_zero_charge_offset_in_either_order():
    offsets = [20e-12, -20e-12, 0.0]
    charges = [17.6e-6 * (x - 3e-12) for x in offsets]
    offset, _ = pump.zero_charge_offset(offsets, charges, (10e-6, 30e-6))
    assert offset == pytest.approx(3e-12, rel=1e-6)


def test_dead_zone_fails():
    offsets = [-20e-12, 0.0, 20e-12]
    charges = [-0.35e-15, 0.0, 0.0]
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset(offsets, charges, (5e-6, 30e-6))


def test_a_slope_of_half_the_current_fails():
    offsets = [-20e-12, 0.0, 20e-12]
    charges = [8.8e-6 * x for x in offsets]
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset(offsets, charges, (0.75 * 17.6e-6, 1.25 * 17.6e-6))


def test_reversed_pump_fails():
    offsets = [-20e-12, 0.0, 20e-12]
    charges = [-17.6e-6 * x for x in offsets]
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset(offsets, charges, (10e-6, 30e-6))


def test_garbled_charges_fail():
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset([0.0, 1e-12], [1e-16, float("nan")], (10e-6, 30e-6))
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset([0.0], [1e-16], (10e-6, 30e-6))


def test_tone_amplitude_and_phase():
    t = np.linspace(0.0, 20e-9, 20001)
    v = 0.45 + 1e-3 * np.cos(2 * np.pi * 250e6 * t - 0.3) + 2e-3 * np.cos(2 * np.pi * 500e6 * t)
    value = waveform.tone(t, v, 250e6, 4e-9, 2)
    assert abs(value) == pytest.approx(1e-3, rel=1e-3)
    assert np.angle(value) == pytest.approx(-0.3, abs=1e-3)


def test_tone_needs_whole_cycles_inside_the_run():
    t = np.linspace(0.0, 10e-9, 1001)
    v = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        waveform.tone(t, v, 250e6, 4e-9, 2)
    with pytest.raises(MeasurementError):
        waveform.tone(t, v, 250e6, 0.0, 1.5)


def test_interpolation_between_offsets():
    offsets = [-20e-12, 0.0, 20e-12]
    values = [1e-4, 2e-4 + 1e-4j, 4e-4]
    assert pump.interpolate(offsets, values, 10e-12) == pytest.approx(3e-4 + 0.5e-4j)
    assert pump.interpolate(offsets[::-1], values[::-1], -10e-12) == pytest.approx(1.5e-4 + 0.5e-4j)


def test_gain_of_two_points():
    assert pump.gain([3.0e9, 3.6e9], [0.44, 0.49]) == pytest.approx(12e9)
    assert pump.gain([3.6e9, 3.0e9], [0.49, 0.44]) == pytest.approx(12e9)


def test_falling_gain_fails():
    with pytest.raises(MeasurementError):
        pump.gain([3.6e9, 3.0e9], [0.44, 0.49])
    with pytest.raises(MeasurementError):
        pump.gain([3.0e9, 3.6e9], [0.44, 0.44])


def test_spur_of_a_known_ripple():
    # 12 GHz/V and 0.1 mV at 250 MHz: a deviation of 1.2 MHz, beta 0.0048, -52.4 dBc.
    assert pump.spur_dbc(12e9, 1e-4, 250e6) == pytest.approx(-52.40, abs=0.01)
    assert pump.spur_dbc(24e9, 1e-4, 250e6) == pytest.approx(-46.38, abs=0.01)


def test_spur_without_ripple_fails():
    with pytest.raises(MeasurementError):
        pump.spur_dbc(12e9, 0.0, 250e6)
    with pytest.raises(MeasurementError):
        pump.spur_dbc(-12e9, 1e-4, 250e6)


def test_pulse_widths_of_high_pulses_only():
    t = np.arange(0.0, 3e-9, 1e-12)
    v = np.where(((t > 0.5e-9) & (t < 0.6e-9)) | ((t > 1.5e-9) & (t < 1.7e-9)), 0.7, 0.0)
    assert pump.pulse_widths(t, v, 0.35) == pytest.approx([100e-12, 200e-12], abs=2e-12)
    assert pump.pulse_widths(t, 0.7 - v, 0.35) == pytest.approx([900e-12], abs=2e-12)


CASES = pathlib.Path(__file__).resolve().parent / "cases"


def test_currents_read_from_a_run():
    up, dn = pump.read_currents((CASES / "pump_currents_good.log").read_text())
    assert up == pytest.approx(17.523e-6, rel=1e-9)
    assert dn == pytest.approx(17.491e-6, rel=1e-9)


def test_currents_keep_their_names():
    text = "dn_amps = 2.0e-05\nup_amps = 1.0e-05\n"
    assert pump.read_currents(text) == pytest.approx((1.0e-05, 2.0e-05))


def test_garbled_current_fails():
    with pytest.raises(MeasurementError):
        pump.read_currents((CASES / "pump_currents_garbled.log").read_text())


def test_missing_current_fails():
    with pytest.raises(MeasurementError):
        pump.read_currents("up_amps = 1.7e-05\n")
    with pytest.raises(MeasurementError):
        pump.read_currents("")


def test_current_printed_twice_fails():
    with pytest.raises(MeasurementError):
        pump.read_currents("up_amps = 1.7e-05\nup_amps = 1.8e-05\ndn_amps = 1.7e-05\n")


def test_reversed_or_absent_current_fails():
    with pytest.raises(MeasurementError):
        pump.read_currents("up_amps = -1.7e-05\ndn_amps = 1.7e-05\n")
    with pytest.raises(MeasurementError):
        pump.read_currents("up_amps = 1.7e-05\ndn_amps = 0\n")
    with pytest.raises(MeasurementError):
        pump.read_currents("up_amps = nan\ndn_amps = 1.7e-05\n")


def test_spread_of_known_currents():
    # UP mean 20 uA, worst 22 uA (10 %); DN mean 10 uA, worst 9.5 uA (5 %)
    up = [18e-6, 20e-6, 22e-6, 20e-6]
    dn = [10e-6, 10.5e-6, 9.5e-6, 10e-6]
    assert pump.current_spread(up, dn) == pytest.approx(10.0, rel=1e-9)
    assert pump.current_spread(dn, up) == pytest.approx(10.0, rel=1e-9)


def test_spread_picks_the_worst_direction_in_either_order():
    up = [10e-6, 10.2e-6, 9.8e-6]
    dn = [10e-6, 10.6e-6, 9.4e-6]
    assert pump.current_spread(up, dn) == pytest.approx(6.0, rel=1e-9)
    assert pump.current_spread(dn, up) == pytest.approx(6.0, rel=1e-9)
    assert pump.current_spread(up[::-1], dn[::-1]) == pytest.approx(6.0, rel=1e-9)


def test_spread_of_garbled_currents_fails():
    with pytest.raises(MeasurementError):
        pump.current_spread([10e-6], [10e-6])
    with pytest.raises(MeasurementError):
        pump.current_spread([10e-6, 11e-6], [10e-6])
    with pytest.raises(MeasurementError):
        pump.current_spread([10e-6, float("nan")], [10e-6, 11e-6])
    with pytest.raises(MeasurementError):
        pump.current_spread([10e-6, -11e-6], [10e-6, 11e-6])


def test_nominal_current_follows_trim_supply_and_resistor():
    assert pump.nominal_current(8, 0.7, 1.0) == pytest.approx(17.6e-6)
    assert pump.nominal_current(0, 0.7, 1.0) == pytest.approx(8.8e-6)
    assert pump.nominal_current(15, 0.665, 1.2) == pytest.approx(25.3e-6 * 0.95 / 1.2)


def test_seed_currents_refuse_a_bad_trim_or_voltage(tmp_path):
    settings = {"vdd": 0.7, "netlist": str(tmp_path / "none.sp"), "header": str(tmp_path / "h.sp")}
    with pytest.raises(MeasurementError):
        pump.seed_currents(settings, 1, 16, 0.45, tmp_path)
    with pytest.raises(MeasurementError):
        pump.seed_currents(settings, 1, 8, 0.75, tmp_path)


def test_nodes_read_from_a_run():
    nodes = pump.read_nodes((CASES / "pump_nodes_good.log").read_text())
    assert nodes == pytest.approx({"enable": 0.69999999697, "iref_up": 0.24081098068,
                                   "xpump_up.pbias": 0.4538, "xpump_up.sink0_1": 0.12})


def test_garbled_or_missing_nodes_fail():
    with pytest.raises(MeasurementError):
        pump.read_nodes((CASES / "pump_nodes_garbled.log").read_text())
    with pytest.raises(MeasurementError):
        pump.read_nodes((CASES / "pump_currents_good.log").read_text())


def test_nodeset_lines_hold_every_node():
    lines = pump.nodeset_lines({"b": 0.2, "a": 0.1, "c.d": 0.3}, per_line=2).splitlines()
    assert lines == [".nodeset v(a)=0.1 v(b)=0.2", ".nodeset v(c.d)=0.3"]


def test_initial_solution_read_from_a_run():
    nodes = pump.read_initial_solution((CASES / "pump_start_good.log").read_text())
    assert len(nodes) == 14
    assert nodes["vdd"] == 0.7
    assert nodes["trim2"] == pytest.approx(6.88703e-10, rel=1e-9)
    assert nodes["xpump.match"] == pytest.approx(0.47641, rel=1e-9)
    assert nodes["vreg"] == pytest.approx(0.464028, rel=1e-9)
    assert nodes["xpfd.x_pm_invxp33_asap7_75t_l%a.1"] == pytest.approx(0.69999, rel=1e-9)
    assert nodes["tick"] == 0.0
    assert not [name for name in nodes if "#" in name]


def test_garbled_or_missing_initial_solution_fails():
    good = (CASES / "pump_start_good.log").read_text()
    for bad in (good.replace("0.464028", "0.46x028"), good.replace("0.47641", "0.47641 V"),
                good.replace("0.4655\nxpump.rep", "nan\nxpump.rep"), good.replace("Initial Transient", "Initial"),
                good + good, good.replace("Node  ", "Nodes "), good.replace("----   ", "       "),
                good.split("vdd ")[0], good.split("Initial Transient")[0]):
        with pytest.raises(MeasurementError):
            pump.read_initial_solution(bad)
    branches = [line for line in good.splitlines() if "#" in line]
    head = good.split("vdd ")[0]
    with pytest.raises(MeasurementError):
        pump.read_initial_solution(head + "\n".join(branches) + "\n\n")


OFFSETS_PS = np.arange(-30, 31)


def line(current, zero_ps, slope=1.0):
    """Charge per cycle of a detector with the given zero-charge offset and slope."""
    offsets = OFFSETS_PS * 1e-12
    return offsets, slope * current * (offsets - zero_ps * 1e-12)


def test_transfer_of_an_ideal_detector():
    offsets, charges = line(14.4e-6, 3.7)
    figures = pump.transfer(offsets, charges, 14.4e-6)
    assert figures["offset"] == pytest.approx(3.7e-12, abs=1e-15)
    assert figures["slope_near"] == pytest.approx(1.0, rel=1e-6)
    assert figures["slope_span"] == pytest.approx(1.0, rel=1e-6)
    assert figures["departure_pct"] == pytest.approx(0.0, abs=1e-6)


def test_transfer_keeps_the_sign_of_the_offset():
    offsets, charges = line(17.6e-6, -4.3)
    assert pump.transfer(offsets, charges, 17.6e-6)["offset"] == pytest.approx(-4.3e-12, abs=1e-15)


def test_transfer_slope_is_a_fraction_of_the_current():
    offsets, charges = line(17.6e-6, 0.0, slope=0.5)
    figures = pump.transfer(offsets, charges, 17.6e-6)
    assert figures["slope_near"] == pytest.approx(0.5, rel=1e-6)
    assert pump.transfer(offsets, charges, 8.8e-6)["slope_span"] == pytest.approx(1.0, rel=1e-6)


def test_transfer_in_any_order():
    offsets, charges = line(17.6e-6, 2.0)
    order = np.random.default_rng(3).permutation(offsets.size)
    figures = pump.transfer(offsets[order], charges[order], 17.6e-6)
    assert figures["offset"] == pytest.approx(2.0e-12, abs=1e-15)


def test_transfer_of_a_dead_zone():
    # no charge within 3 ps of zero, the full slope outside
    offsets = OFFSETS_PS * 1e-12
    charges = 17.6e-6 * np.sign(offsets) * np.maximum(np.abs(offsets) - 3e-12, 0.0)
    figures = pump.transfer(offsets, charges, 17.6e-6)
    assert figures["offset"] == pytest.approx(0.0, abs=1e-15)
    assert figures["slope_near"] < 0.6
    # least squares over the span: sum of k (k - 3) for k = 4..30 over sum of k squared for 1..30
    assert figures["slope_span"] == pytest.approx(8064 / 9455, rel=1e-6)
    assert figures["departure_pct"] > 50


def test_transfer_near_slope_is_local():
    # half the slope above +10 ps leaves the near slope at 1
    offsets = OFFSETS_PS * 1e-12
    charges = 17.6e-6 * np.where(offsets > 10e-12, 10e-12 + 0.5 * (offsets - 10e-12), offsets)
    figures = pump.transfer(offsets, charges, 17.6e-6)
    assert figures["slope_near"] == pytest.approx(1.0, rel=1e-6)
    assert figures["slope_span"] < 0.95
    assert figures["departure_pct"] > 25


def test_reversed_or_stuck_transfer_fails():
    offsets, charges = line(17.6e-6, 1.0)
    with pytest.raises(MeasurementError):
        pump.transfer(offsets, -charges, 17.6e-6)
    with pytest.raises(MeasurementError):
        pump.transfer(offsets, np.full(offsets.size, 1e-16), 17.6e-6)


def test_garbled_transfer_fails():
    offsets, charges = line(17.6e-6, 1.0)
    with pytest.raises(MeasurementError):
        pump.transfer(offsets, charges[:-1], 17.6e-6)
    bad = charges.copy()
    bad[7] = np.nan
    with pytest.raises(MeasurementError):
        pump.transfer(offsets, bad, 17.6e-6)
    with pytest.raises(MeasurementError):
        pump.transfer(offsets[:6], charges[:6], 17.6e-6)
    with pytest.raises(MeasurementError):
        pump.transfer(offsets, charges, 0.0)
    with pytest.raises(MeasurementError):
        pump.transfer(np.zeros(offsets.size), charges, 17.6e-6)


def tick_times(text):
    """Breakpoint times of a tick train, checking that its level alternates."""
    words = text.split()
    times = np.array([float(word) for word in words[0::2]])
    levels = np.array([float(word) for word in words[1::2]])
    assert np.all(levels[1:] != levels[:-1])
    return times[1:]


def test_ticks_cover_each_window_at_the_tick_spacing():
    edge = 2.5e-9
    times = tick_times(bench.ticks(np.array([edge]), np.array([0.0]), np.array([True])))
    half = 0.5 / bench.REFERENCE_HZ
    expected = []
    for centre, (before, after) in ((bench.RESET_RELEASE, bench.RESET_WINDOW), (edge, bench.RISE_WINDOW),
                                    (edge + half, bench.FALL_WINDOW)):
        grid = np.arange(centre + before, centre + after, bench.TICK)
        dense = (grid >= edge + bench.RISE_WINDOW[0] - 1e-15) & (grid < edge + bench.CHARGE_WINDOW - 1e-15)
        if centre != edge:
            dense[:] = False
        spacing = bench.QUIET if centre == bench.RESET_RELEASE else bench.SPARSE
        expected.append(grid[dense | (np.arange(grid.size) % spacing == 0)])
    assert np.allclose(times, np.concatenate(expected), rtol=0, atol=1e-15)


def test_ticks_are_dense_only_where_a_measured_charge_flows():
    edge = 2.5e-9
    for measured in (True, False):
        times = tick_times(bench.ticks(np.array([edge]), np.array([0.0]), np.array([measured])))
        rise = times[(times > edge - 0.5e-9) & (times < edge + 0.5e-9)]
        steps = np.diff(rise)
        charge = rise[1:] <= edge + bench.CHARGE_WINDOW
        sparse = (bench.SPARSE if measured else bench.QUIET) * bench.TICK
        assert rise[0] == pytest.approx(edge + bench.RISE_WINDOW[0], abs=1e-15)
        assert np.allclose(steps[charge], bench.TICK if measured else sparse, rtol=1e-6, atol=0)
        assert np.allclose(steps[rise[:-1] >= edge + bench.CHARGE_WINDOW], sparse, rtol=1e-6, atol=0)
        assert steps[-1] == pytest.approx(sparse, rel=1e-6)
        fall = times[times > edge + 1e-9]
        assert np.allclose(np.diff(fall), sparse, rtol=1e-6, atol=0)


def test_dense_ticks_keep_the_grid_of_the_window():
    edge = 2.5e-9
    for delay in (-13e-12, 0.0, 17e-12):
        times = tick_times(bench.ticks(np.array([edge]), np.array([delay]), np.array([True])))
        rise = times[(times > edge - 0.5e-9) & (times < edge + 0.5e-9)]
        start = edge + min(delay, 0.0) + bench.RISE_WINDOW[0]
        assert np.allclose(np.round((rise - start) / bench.TICK), (rise - start) / bench.TICK, atol=1e-6)
        assert edge + min(delay, 0.0) == pytest.approx(rise[np.argmin(np.abs(rise - edge - min(delay, 0.0)))],
                                                       abs=1e-15)


def test_ticks_span_both_edges_of_a_late_or_early_feedback():
    edge = 2.5e-9
    for delay in (30e-12, -30e-12):
        times = tick_times(bench.ticks(np.array([edge]), np.array([delay]), np.array([True])))
        rise = times[(times > edge - 0.5e-9) & (times < edge + 0.5e-9)]
        assert rise[0] == pytest.approx(edge + min(delay, 0.0) + bench.RISE_WINDOW[0], abs=1e-15)
        assert rise[-1] > edge + max(delay, 0.0) + bench.RISE_WINDOW[1] - 1.01 * bench.SPARSE * bench.TICK
        dense = rise[rise < edge + max(delay, 0.0) + bench.CHARGE_WINDOW]
        assert np.allclose(np.diff(dense), bench.TICK, rtol=1e-6, atol=0)
        assert dense[-1] > edge + max(delay, 0.0) + bench.CHARGE_WINDOW - 1.01 * bench.TICK


def test_fall_window_grows_with_the_wire_load():
    assert bench.fall_window(0.15e-15) == pytest.approx(bench.FALL_WINDOW, abs=1e-18)
    assert bench.fall_window(0.3e-15) == pytest.approx((-20e-12, 100e-12), abs=1e-18)
    assert bench.fall_window(0.45e-15)[1] == pytest.approx(140e-12, abs=1e-18)
    assert bench.fall_window(0.0) == pytest.approx(bench.FALL_WINDOW, abs=1e-18)
    for bad in (-0.15e-15, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            bench.fall_window(bad)


def test_ticks_hold_the_falling_edge_for_the_given_window():
    edge = 2.5e-9
    fall = edge + 0.5 / bench.REFERENCE_HZ
    for delay in (-23e-12, 0.0, 17e-12):
        late = fall + max(delay, 0.0)
        short = tick_times(bench.ticks(np.array([edge]), np.array([delay]), np.array([True])))
        wide = tick_times(bench.ticks(np.array([edge]), np.array([delay]), np.array([True]),
                                      bench.fall_window(0.3e-15)))
        assert short.max() < late + 60e-12 <= short.max() + bench.SPARSE * bench.TICK + 1e-15
        assert wide.max() < late + 100e-12 <= wide.max() + bench.SPARSE * bench.TICK + 1e-15
        assert np.allclose(wide[wide <= short.max()], short, rtol=0, atol=1e-18)
        assert np.allclose(np.diff(wide[wide > fall - 0.1e-9]), bench.SPARSE * bench.TICK, rtol=1e-6, atol=0)


def fake_lock_run(monkeypatch, tmp_path, failing, corner="tt", temp=-40.0, cwire=0.15e-15, nodes=None,
                  output="", seeded_solves=False):
    """Lock runs in which the solvers at the failing indices find no operating point.

    With seeded_solves those solvers find it from the nominal operating point.
    """
    lines = [solver for solver, _ in bench.lock_solvers(corner, temp)]
    decks = []

    def run(deck, name, workdir):
        body = deck.split("\n")
        index = lines.index(body[body.index(".options method=trap") + 1])
        decks.append((index, deck))
        if index in failing and not (seeded_solves and bench.SEEDED_SEARCH in deck):
            raise spice.SimulationError("%s: Error: The operating point could not be simulated successfully." % name)
        return output

    def read_table(path, stop=None):
        t = np.linspace(0.0, stop, 1001)
        return {"time": t, "v(vctrl)": np.full(t.size, 0.45), "v(vc1)": np.full(t.size, 0.45)}

    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench.spice, "read_table", read_table)
    settings = {"vdd": 0.7, "header": "header.spice", "dir": tmp_path, "cspread": 1.0,
                "corner": corner, "temp": temp, "cwire": cwire, "cpu": {"failed": 0.0}, "served": {},
                "failed_attempts": 0}
    if output:
        settings["netlist"] = "netlist.sp"
        return decks, bench.operating_point(settings, 400.0), settings
    edges, delays, measured = bench.schedule()
    bench.filter_run(settings, "netlist.sp", "pump_lock1", edges, delays, measured, 400.0, nodes)
    return decks


def test_only_the_default_solver_stops_after_gmin_stepping(monkeypatch, tmp_path):
    decks = fake_lock_run(monkeypatch, tmp_path, failing={0, 1})
    assert [index for index, _ in decks] == [0, 1, 2]
    assert [bench.DEFAULT_SEARCH in deck for _, deck in decks] == [True, False, False]
    control = decks[0][1].split(".control")[1]
    assert control.index(bench.DEFAULT_SEARCH) < control.index("\nrun\n")


def test_cold_runs_start_at_the_default_solver_at_every_corner():
    for corner in ("tt", "ss", "ff"):
        assert bench.lock_solvers(corner, -40.0) == bench.LOCK_SOLVERS
        assert bench.lock_solvers(corner, 125.0)[1:] == bench.LOCK_SOLVERS


def test_lock_run_at_ss_and_cold_takes_node_shunts_only_after_the_default_solver(monkeypatch, tmp_path):
    decks = fake_lock_run(monkeypatch, tmp_path, failing={0}, corner="ss", temp=-40.0)
    assert len(decks) == 2
    assert "\n.options method=trap\n\n" in decks[0][1]
    assert ".options klu rshunt=1e9\n" in decks[1][1]
    assert [bench.DEFAULT_SEARCH in deck for _, deck in decks] == [True, False]


def test_hot_lock_run_tries_klu_then_the_default_solver(monkeypatch, tmp_path):
    decks = fake_lock_run(monkeypatch, tmp_path, failing={0, 1}, corner="ff", temp=125.0)
    assert len(decks) == 3
    assert ".options klu\n" in decks[0][1]
    assert "\n.options method=trap\n\n" in decks[1][1]
    assert ".options klu rshunt=1e9\n" in decks[2][1]
    assert [bench.DEFAULT_SEARCH in deck for _, deck in decks] == [True, True, False]


def test_lock_run_fails_when_every_solver_fails(monkeypatch, tmp_path):
    for corner, temp in (("tt", -40.0), ("ss", -40.0), ("tt", 125.0)):
        count = len(bench.lock_solvers(corner, temp))
        with pytest.raises(spice.SimulationError):
            fake_lock_run(monkeypatch, tmp_path, failing=set(range(count)), corner=corner, temp=temp)


def test_lock_deck_ticks_follow_the_wire_load(monkeypatch, tmp_path):
    edges, delays, measured = bench.schedule()
    for cwire, fall in ((0.15e-15, bench.FALL_WINDOW), (0.3e-15, (-20e-12, 100e-12))):
        deck = fake_lock_run(monkeypatch, tmp_path, failing=set(), cwire=cwire)[0][1]
        assert "PWL(%s)" % bench.ticks(edges, delays, measured, fall) in deck
    assert "PWL(%s)" % bench.ticks(edges, delays, measured) not in deck


def test_seeded_lock_run_holds_every_node_but_the_plates(monkeypatch, tmp_path):
    nodes = {"vctrl": 0.46, "vc1": 0.45, "vreg": 0.464, "xpfd.umc": 0.65}
    decks = fake_lock_run(monkeypatch, tmp_path, failing={0}, nodes=nodes)
    for _, deck in decks:
        assert ".nodeset v(vreg)=0.464 v(xpfd.umc)=0.65\n" in deck
        assert "v(vctrl)=0.46 " not in deck and "v(vc1)=0.45 " not in deck
        assert "v(xpump.rep)" not in deck
    assert [bench.SEEDED_SEARCH in deck for _, deck in decks] == [True, False]
    assert not [deck for _, deck in decks if bench.DEFAULT_SEARCH in deck]


def test_unseeded_lock_run_seeds_the_replica_nodes(monkeypatch, tmp_path):
    deck = fake_lock_run(monkeypatch, tmp_path, failing=set())[0][1]
    assert ".nodeset v(xpump.rep)=0.4655 v(xpump.match)=0.4655 v(vreg)=0.4655\n" in deck
    assert bench.DEFAULT_SEARCH in deck and bench.SEEDED_SEARCH not in deck


def test_shunted_operating_point_is_solved_again_without_shunts(monkeypatch, tmp_path):
    good = (CASES / "pump_start_good.log").read_text()
    decks, nodes, settings = fake_lock_run(monkeypatch, tmp_path, failing={0}, output=good, seeded_solves=True)
    assert [index for index, _ in decks] == [0, 1, 0]
    assert [bench.SEEDED_SEARCH in deck for _, deck in decks] == [False, False, True]
    assert ".nodeset v(enable)=0.699979 " in decks[2][1] and "v(enable)" not in decks[1][1]
    assert nodes["xpump.match"] == pytest.approx(0.47641)
    assert settings["served"] == {"KLU and node shunts": {"start": 1}, "the default solver": {"start": 1}}
    assert settings["failed_attempts"] == 1


def test_shunted_operating_point_is_kept_when_no_solver_finds_it_without_shunts(monkeypatch, tmp_path):
    good = (CASES / "pump_start_good.log").read_text()
    decks, nodes, settings = fake_lock_run(monkeypatch, tmp_path, failing={0}, output=good)
    assert [index for index, _ in decks] == [0, 1, 0]
    assert len(nodes) == 14
    assert settings["served"] == {"KLU and node shunts": {"start": 1}}


def test_unshunted_operating_point_is_kept(monkeypatch, tmp_path):
    good = (CASES / "pump_start_good.log").read_text()
    decks, nodes, _ = fake_lock_run(monkeypatch, tmp_path, failing={0}, temp=125.0, output=good)
    assert [index for index, _ in decks] == [0, 1]
    assert len(nodes) == 14


def test_operating_point_that_no_solver_finds_fails(monkeypatch, tmp_path):
    good = (CASES / "pump_start_good.log").read_text()
    with pytest.raises(spice.SimulationError):
        fake_lock_run(monkeypatch, tmp_path, failing=set(range(len(bench.LOCK_SOLVERS))), output=good)


def offsets_of(design, judging):
    table = dict(zip(range(1, 17), design))
    table.update(zip(range(17, 33), judging))
    return table


def test_offset_summary_of_known_offsets():
    # judging seeds alternate +2 and +6 ps: mean 4 ps, sigma 2.0656 ps
    design = [1e-12] * 16
    design[4] = -9e-12
    summary = pump.offset_summary(offsets_of(design, [2e-12, 6e-12] * 8), range(1, 17), range(17, 33))
    assert summary["worst"] == pytest.approx(-9e-12)
    assert summary["worst_seed"] == 5
    assert summary["mean"] == pytest.approx(4e-12)
    assert summary["sigma"] == pytest.approx(2.0655911e-12)
    assert summary["three_sigma"] == pytest.approx(4e-12 + 3 * 2.0655911e-12)


def test_offset_summary_in_both_orders_and_signs():
    design = [0.5e-12] * 16
    design[2], design[11] = 7e-12, -8e-12
    judging = [-2e-12, -6e-12] * 8
    forward = pump.offset_summary(offsets_of(design, judging), range(1, 17), range(17, 33))
    backward = pump.offset_summary(offsets_of(design[::-1], judging[::-1]), range(1, 17), range(17, 33))
    assert (forward["worst"], forward["worst_seed"]) == (-8e-12, 12)
    assert (backward["worst"], backward["worst_seed"]) == (-8e-12, 5)
    assert forward["mean"] == pytest.approx(-4e-12)
    assert forward["three_sigma"] == pytest.approx(backward["three_sigma"])
    assert forward["three_sigma"] == pytest.approx(4e-12 + 3 * 2.0655911e-12)


def test_offset_summary_of_garbled_or_missing_offsets_fails():
    table = offsets_of([1e-12] * 16, [2e-12, 6e-12] * 8)
    del table[23]
    with pytest.raises(MeasurementError, match="23"):
        pump.offset_summary(table, range(1, 17), range(17, 33))
    for bad in (float("nan"), float("inf"), "3e-12", None):
        table = offsets_of([1e-12] * 16, [2e-12, 6e-12] * 8)
        table[20] = bad
        with pytest.raises(MeasurementError):
            pump.offset_summary(table, range(1, 17), range(17, 33))
    with pytest.raises(MeasurementError):
        pump.offset_summary(offsets_of([1e-12] * 16, [2e-12]), range(1, 17), range(17, 18))


def fake_current_runs(monkeypatch, tmp_path, outputs, corner="ss", temp=-40.0):
    """Current runs that print the given output for each solver in turn."""
    solvers = []

    def run(deck, name, workdir):
        solvers.append(deck.split("\n")[3])
        text = outputs[len(solvers) - 1]
        if text is None:
            raise spice.SimulationError("%s: Error: The operating point could not be simulated successfully." % name)
        return text

    monkeypatch.setattr(pump.spice, "run", run)
    (tmp_path / "netlist.sp").write_text("* netlist\n")
    settings = {"vdd": 0.665, "header": "header.spice", "netlist": str(tmp_path / "netlist.sp"), "dir": tmp_path,
                "corner": corner, "temp": temp, "served": {}, "failed_attempts": 0}
    return pump.read_currents(bench.solved_currents(settings, 3, 8, 0.44)), solvers


def test_current_run_of_no_number_takes_the_next_solver(monkeypatch, tmp_path):
    good = (CASES / "pump_currents_good.log").read_text()
    currents, solvers = fake_current_runs(monkeypatch, tmp_path, ["up_amps = nan\ndn_amps = nan\n", good])
    assert currents == pytest.approx((17.523e-6, 17.491e-6))
    assert solvers == [bench.LOCK_SOLVERS[0][0], bench.LOCK_SOLVERS[1][0]]


def test_current_runs_follow_the_lock_solvers_when_hot(monkeypatch, tmp_path):
    good = (CASES / "pump_currents_good.log").read_text()
    _, solvers = fake_current_runs(monkeypatch, tmp_path, [None, good], corner="tt", temp=125.0)
    assert solvers == [bench.KLU[0], bench.LOCK_SOLVERS[0][0]]


def test_current_run_that_no_solver_solves_fails(monkeypatch, tmp_path):
    count = len(bench.LOCK_SOLVERS)
    with pytest.raises(spice.SimulationError):
        fake_current_runs(monkeypatch, tmp_path, ["up_amps = nan\ndn_amps = 1e-05\n"] * (count - 1) + [None])
