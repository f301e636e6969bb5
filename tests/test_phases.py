# Phase output measurement tests
import importlib.util
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from skirl import phases, spice
from skirl.spice import SimulationError
from skirl.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FREQUENCY = 3.5e9
PERIOD = 1 / FREQUENCY

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("phases_bench", ROOT / "benches" / "phases.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def square(t, duty, low=0.0, high=0.45, delay=0.0, rise=20e-12, fall=20e-12):
    """Trapezoid clock whose high time at mid-swing is duty times the period."""
    where = np.mod(t - delay, PERIOD)
    high_time = duty * PERIOD
    v = np.full(t.shape, low)
    v = np.where(where < rise, low + (high - low) * where / rise, v)
    v = np.where((where >= rise) & (where < high_time + rise / 2 - fall / 2), high, v)
    falling = (where >= high_time + rise / 2 - fall / 2) & (where < high_time + rise / 2 + fall / 2)
    v = np.where(falling, high - (high - low) * (where - (high_time + rise / 2 - fall / 2)) / fall, v)
    return v


def ring(offsets_deg=(0,) * 8, stop=3e-9, points=60000):
    """Eight 50 % phases, each 45 degrees behind the one before, moved by the given angles."""
    t = np.linspace(0.0, stop, points)
    columns = [square(t, 0.5, delay=PERIOD * (k / 8 + offsets_deg[k] / 360)) for k in range(8)]
    return t, columns


def test_duty_cycle_of_a_40_percent_clock():
    print("40 % clock at 3.5 GHz")
    t = np.linspace(0.0, 3e-9, 60000)
    duty = phases.duty_cycle(t, square(t, 0.4), 0.3e-9, 2.9e-9)
    assert duty == pytest.approx(40.0, abs=0.05)


def test_duty_cycle_is_read_at_the_output_own_mid_swing():
    print("40 % clock between 0.2 and 0.6 V with a slow rise")
    t = np.linspace(0.0, 3e-9, 60000)
    v = square(t, 0.4, low=0.2, high=0.6, rise=60e-12, fall=10e-12)
    assert phases.midlevel(t, v, 0.3e-9, 2.9e-9) == pytest.approx(0.4)
    assert phases.duty_cycle(t, v, 0.3e-9, 2.9e-9) == pytest.approx(40.0, abs=0.05)


def test_edges_are_rises_then_falls():
    print("edges of a 40 % clock")
    t = np.linspace(0.0, 3e-9, 60000)
    rises, falls = phases.edges(t, square(t, 0.4, delay=0.1e-9), 0.3e-9, 2.9e-9)
    assert np.all(np.diff(rises) == pytest.approx(PERIOD, rel=1e-3))
    following = falls[np.searchsorted(falls, rises[0]):][:rises.size - 1]
    assert np.all(following - rises[:following.size] == pytest.approx(0.4 * PERIOD, rel=1e-3))


def test_ideal_ring_spacing():
    print("eight ideal phases")
    t, columns = ring()
    for edge in ("rise", "fall"):
        spacing = phases.spacings(t, columns, 0.3e-9, 2.9e-9, edge)
        assert spacing == pytest.approx(np.full(8, 45.0), abs=0.05)
    assert [phases.duty_cycle(t, v, 0.3e-9, 2.9e-9) for v in columns] == pytest.approx([50.0] * 8, abs=0.05)


def test_one_phase_moved_late():
    print("ph3 moved 6 degrees late")
    t, columns = ring((0, 0, 0, 6, 0, 0, 0, 0))
    spacing = phases.spacings(t, columns, 0.3e-9, 2.9e-9)
    assert spacing[2] == pytest.approx(51.0, abs=0.05)
    assert spacing[3] == pytest.approx(39.0, abs=0.05)
    assert np.delete(spacing, [2, 3]) == pytest.approx(np.full(6, 45.0), abs=0.05)


@pytest.mark.parametrize("offsets, pair", [((0, 0, 0, 6, 0, 0, -2, 0), {2, 3}),
                                           ((0, 0, 0, 2, 0, 0, -6, 0), {5, 6})])
def test_worst_spacing_in_both_orders(offsets, pair):
    print("two phases moved, the larger move at %s" % sorted(pair))
    t, columns = ring(offsets)
    index, error = phases.worst_deviation(phases.spacings(t, columns, 0.3e-9, 2.9e-9, "fall"), 45.0)
    assert error == pytest.approx(6.0, abs=0.05)
    assert index in pair


@pytest.mark.parametrize("values, index", [([49.2, 51.5, 50.1], 1), ([51.5, 49.2, 50.1], 0),
                                           ([50.1, 49.2, 48.6], 2), ([48.6, 50.1, 49.2], 0)])
def test_worst_deviation_in_both_orders(values, index):
    print("worst of %s" % values)
    k, error = phases.worst_deviation(values, 50.0)
    assert k == index
    assert error == pytest.approx(abs(values[index] - 50.0))


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_three_sigma_takes_the_phase_with_the_widest_spread(order):
    # phase 0 holds 51 % on every seed, phase 1 swings 49 to 51 %, phase 2 sits at 50 %
    columns = [[51.0, 51.0, 51.0, 51.0], [49.0, 51.0, 49.0, 51.0], [50.0, 50.0, 50.0, 50.0]]
    rows = np.array([columns[k] for k in order]).T
    print("phases in the order %s" % (order,))
    k, mean, sigma, figure = phases.worst_three_sigma(rows, 50.0)
    assert order[k] == 1
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(np.std([-1.0, 1.0, -1.0, 1.0], ddof=1))
    assert figure == pytest.approx(3 * sigma)


def test_worst_three_sigma_keeps_the_sign_of_the_mean():
    rows = [[47.0, 50.0], [47.5, 50.0], [46.5, 50.0]]
    k, mean, sigma, figure = phases.worst_three_sigma(rows, 50.0)
    assert k == 0
    assert mean == pytest.approx(-3.0)
    assert sigma == pytest.approx(0.5)
    assert figure == pytest.approx(4.5)


@pytest.mark.parametrize("rows", [[[50.0, 51.0]], [], [[50.0, np.nan], [50.0, 51.0]], [50.0, 51.0]])
def test_worst_three_sigma_needs_two_seeds_of_finite_values(rows):
    with pytest.raises(MeasurementError):
        phases.worst_three_sigma(rows, 50.0)


def test_wrong_ring_order_fails():
    print("phases in reverse order")
    t, columns = ring()
    with pytest.raises(MeasurementError, match="ring order"):
        phases.spacings(t, columns[::-1], 0.3e-9, 2.9e-9)


def test_no_edges_fail():
    print("flat signal, one edge and an empty list")
    t = np.linspace(0.0, 3e-9, 3000)
    with pytest.raises(MeasurementError):
        phases.duty_cycle(t, np.full(t.shape, 0.2), 0.3e-9, 2.9e-9)
    with pytest.raises(MeasurementError):
        phases.duty_cycle(t, np.where(t > 1e-9, 0.45, 0.0), 0.3e-9, 2.9e-9)
    flat = [np.full(t.shape, 0.2)] * 8
    with pytest.raises(MeasurementError):
        phases.spacings(t, flat, 0.3e-9, 2.9e-9)
    with pytest.raises(MeasurementError):
        phases.worst_deviation([], 50.0)


def test_short_window_fails():
    print("window of two periods")
    t = np.linspace(0.0, 3e-9, 60000)
    with pytest.raises(MeasurementError, match="rising edges"):
        phases.duty_cycle(t, square(t, 0.4), 0.3e-9, 0.3e-9 + 2 * PERIOD)


def test_garbled_tables_fail():
    print("garbled and incomplete tables")
    with pytest.raises(SimulationError):
        spice.read_table(CASES / "phases_garbled.dat")
    t, columns = ring()
    table = {"time": t, **{"v(ph%d)" % k: v for k, v in enumerate(columns)}}
    del table["v(ph5)"]
    with pytest.raises(MeasurementError, match="ph5"):
        phases.phase_table(table, bench.ORDER)
    table["v(ph5)"] = np.full(t.shape, np.nan)
    with pytest.raises(MeasurementError):
        phases.phase_table(table, bench.ORDER)


def test_bench_fails_without_a_waveform(tmp_path, monkeypatch):
    print("ngspice leaves no table")
    monkeypatch.setattr(bench.spice, "run", lambda deck, name, folder: "")
    settings = dict(vdd=0.7, dir=tmp_path)
    with pytest.raises(SimulationError, match="no data"):
        bench.run_ring(settings, "phases_missing", "", "", 4, 0.48, 3.5e9)


def test_bench_exits_non_zero_outside_signoff():
    print("bench run without its corner settings")
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "phases.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_" in result.stderr


def test_group_mismatch_keeps_the_full_draw(tmp_path):
    print("mismatch in the buffers only")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "phases_cells.sp").read_text())
    settings = dict(netlist=netlist)
    whole = bench.mismatch_library(settings, 3).splitlines()
    buffers = bench.mismatch_library(settings, 3, ["buffers"]).splitlines()
    assert len(whole) == len(buffers)
    inside, kept, dropped = None, 0, 0
    for full, part in zip(whole, buffers):
        words = full.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower()
        if "delvtrand" in full:
            if inside.startswith("phase_buffer"):
                assert part == full
                kept += 1
            else:
                assert "delvtrand" not in part
                dropped += 1
    assert kept == 2 + 8 * 2 and dropped > 8


def test_every_buffer_has_a_draw_of_its_own(tmp_path):
    print("one buffer copy and one draw for each phase")
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "phases_cells.sp").read_text())
    text = bench.mismatch_library(dict(netlist=netlist), 3)
    shifts = {}
    inside = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1]
        if line.startswith("Nbuffer_p"):
            shifts[inside] = line.split("delvtrand=")[1]
    assert sorted(shifts) == ["phase_buffer"] + ["phase_buffer_%d" % k for k in range(8)]
    assert len(set(shifts.values())) == 9
    placed = bench.per_instance("Xbuffer5 n5 ph5 vreg 0 phase_buffer\nXstage2 n2 n6 n3 n7 sel0 sel1 sel2 vreg vss ring_stage")
    assert placed.split("\n")[:2] == ["Xbuffer5 n5 ph5 vreg 0 phase_buffer_5",
                                      "Xstage2 n2 n6 n3 n7 sel0 sel1 sel2 vreg vss ring_stage_2"]


def fake_ring(monkeypatch, frequency):
    def run(settings, name, preamble, ring, band, level, target, start=None, regulator=True, copies=False, settle=None):
        return dict(frequency=frequency(level), level=level, state=None, regulator=regulator, copies=copies)
    monkeypatch.setattr(bench, "run_ring", run)


def test_control_search_reaches_the_target(monkeypatch):
    print("control search on a curved ring 60 mV off")
    fake_ring(monkeypatch, lambda v: 3.5e9 + 18e9 * (v - 0.54) + 40e9 * (v - 0.54) ** 2)
    settings = dict(vdd=0.7)
    first = bench.run_ring(settings, "first", "", "", 4, 0.48, 3.5e9)
    run, runs = bench.search(settings, "seed", "", "", 4, 3.5e9, first, 15e9)
    assert run["frequency"] == pytest.approx(3.5e9, rel=bench.TOLERANCE)
    assert run["level"] == pytest.approx(0.54, abs=1e-3)
    assert 2 <= len(runs) <= bench.SEARCH_RUNS


def test_control_search_keeps_its_gain_over_a_short_step(monkeypatch):
    print("control search whose second run reads 50 MHz low after a 3 mV step")
    errors = iter([0.0, -50e6] + [0.0] * 8)
    fake_ring(monkeypatch, lambda v: 3.5e9 + 15e9 * (v - 0.49) + next(errors))
    settings = dict(vdd=0.7)
    first = bench.run_ring(settings, "first", "", "", 4, 0.487, 3.5e9)
    run, runs = bench.search(settings, "seed", "", "", 4, 3.5e9, first, 15e9)
    assert run["frequency"] == pytest.approx(3.5e9, rel=bench.TOLERANCE)
    assert len(runs) <= bench.SEARCH_RUNS


def test_nominal_run_is_continued_until_it_settles(monkeypatch):
    print("a regulated run that drifts twice, and one that never settles")
    fake_ring(monkeypatch, lambda v: 3.5e9)
    monkeypatch.setattr(bench, "nominal", lambda settings: ("", ""))
    drifts = iter([0.37, 0.2, 0.05])

    def measure(run):
        drift = next(drifts)
        if drift > bench.SETTLED:
            raise MeasurementError("differ by %.3f %%, so the run has not settled" % drift)
        return None, None, drift

    monkeypatch.setattr(bench, "measure", measure)
    first = bench.run_ring(dict(vdd=0.7), "first", "", "", 2, 0.48, 3.5e9)
    assert bench.settled(dict(vdd=0.7), "nominal", first, 2, 3.5e9)["level"] == 0.48
    drifts = iter([0.37] * (bench.SETTLE_REPEATS + 1))
    with pytest.raises(MeasurementError, match="not settled"):
        bench.settled(dict(vdd=0.7), "nominal", first, 2, 3.5e9)


def test_control_search_fails_on_a_dead_or_falling_ring(monkeypatch):
    print("control search on a ring that never reaches the target, and on a falling one")
    settings = dict(vdd=0.7)
    fake_ring(monkeypatch, lambda v: 3.0e9 + 1e9 * np.tanh(v - 0.48))
    first = bench.run_ring(settings, "first", "", "", 4, 0.48, 3.5e9)
    with pytest.raises(MeasurementError):
        bench.search(settings, "seed", "", "", 4, 3.5e9, first, 15e9)
    fake_ring(monkeypatch, lambda v: 3.5e9 - 16e9 * (v - 0.50))
    first = bench.run_ring(settings, "first", "", "", 4, 0.48, 3.5e9)
    with pytest.raises(MeasurementError, match="does not rise"):
        bench.search(settings, "seed", "", "", 4, 3.5e9, first, 15e9)


def test_ring_side_state_keeps_the_ring_buffers_and_shifters(tmp_path):
    print("cutting a state down to the ring side")
    state = tmp_path / "run.ic"
    state.write_text((CASES / "phases_state.ic").read_text())
    kept = bench.ring_side(state).read_text().splitlines()
    names = [line.split("(")[1].split(")")[0] for line in kept]
    assert names == ["xring.sel0", "xring.xstage0.outp_plate0", "n0", "n4", "ph0", "xbuffer0.out",
                     "xshift0.ga", "shift0"]
    assert kept[1] == ".ic v(xring.xstage0.outp_plate0) = 0.012"


def test_state_without_a_ring_fails(tmp_path):
    print("state of the regulator and bias alone")
    state = tmp_path / "run.ic"
    state.write_text((CASES / "phases_state_no_ring.ic").read_text())
    with pytest.raises(MeasurementError, match="no ring nodes"):
        bench.ring_side(state)


def test_settle_time_by_start_and_supply():
    print("settling times from rest, from a regulated state and from an ideal-supply state")
    assert bench.settle_time(None, True, 3.5e9) == pytest.approx(1.5e-9)
    assert bench.settle_time("state.ic", True, 3.5e9) == pytest.approx(1.0e-9)
    assert bench.settle_time("state.ic", False, 3.5e9) == pytest.approx(2 / 3.5e9)
    assert bench.settle_time("state.ic", False, 3.0e9) == pytest.approx(2 / 3.0e9)


def test_settle_time_without_a_target_fails():
    print("settling for a zero and an undefined target")
    with pytest.raises(MeasurementError):
        bench.settle_time("state.ic", False, 0.0)
    with pytest.raises(MeasurementError):
        bench.settle_time("state.ic", False, float("nan"))
