"""Start-up sequence and tap error tests"""

import pathlib

import numpy as np
import pytest

from skirl import startup
from skirl.waveform import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def timing():
    return startup.constants(CASES / "startup_constants.sv")


def test_tap_and_level_voltages():
    assert startup.tap_voltage(0.7, 0) == pytest.approx(0.378)
    assert startup.tap_voltage(0.7, 7) == pytest.approx(0.5544)
    assert startup.tap_voltage(0.665, 4) == pytest.approx(0.45486)
    assert startup.level_voltage(0.7, 3, 5) == pytest.approx(0.7 * (0.54 + 0.036 * 3.625))
    assert startup.level_voltage(0.7, 3, 5) - startup.level_voltage(0.7, 3, 4) == pytest.approx(3.15e-3)
    with pytest.raises(MeasurementError):
        startup.tap_voltage(0.7, 8)
    with pytest.raises(MeasurementError):
        startup.level_voltage(0.7, 3, 8)


def test_constants_of_a_known_file():
    values = timing()
    assert values["WAKE_CYCLES"] == 25
    assert values["KVCO_STEP_SETTLE_CYCLES"] == 30
    assert values["KVCO_WINDOW_CYCLES"] == 40
    assert values["LOCK_WINDOWS"] == 2


def test_project_constants_hold_the_sequence():
    values = startup.constants()
    assert all(values[name] > 0 for name in startup.TIMING)


def test_garbled_constant_fails():
    with pytest.raises(MeasurementError, match="unparsed"):
        startup.constants(CASES / "startup_constants_garbled.sv")


def test_missing_constant_fails():
    with pytest.raises(MeasurementError, match="PRECHARGE_CYCLES"):
        startup.constants(CASES / "startup_constants_missing.sv")
    with pytest.raises(MeasurementError):
        startup.constants(CASES / "no_such_package.sv")


def test_repeated_or_zero_constant_fails(tmp_path):
    text = (CASES / "startup_constants.sv").read_text()
    twice = tmp_path / "twice.sv"
    twice.write_text(text.replace("endpackage", "  localparam int WAKE_CYCLES = 26;\nendpackage"))
    with pytest.raises(MeasurementError, match="twice"):
        startup.constants(twice)
    zero = tmp_path / "zero.sv"
    zero.write_text(text.replace("BAND_SETTLE_CYCLES = 5;", "BAND_SETTLE_CYCLES = 0;"))
    with pytest.raises(MeasurementError, match="positive"):
        startup.constants(zero)


def test_sequence_timing():
    steps = startup.sequence(20e-9, 29, timing())
    names = [s["name"] for s in steps]
    assert names == ["wake", "band0", "band1", "band2", "band3", "kvco_tap2", "kvco_tap6",
                     "lock_level"]

    # wake 25 cycles, band steps 5 + 16 cycles
    assert steps[0]["stop"] == pytest.approx(120e-9)
    assert steps[1]["window"] == pytest.approx((140e-9, 204e-9))
    assert steps[4]["window"] == pytest.approx((392e-9, 456e-9))

    # tap 2 after 7 cycles, tap 6 after 30, both counted over 40
    assert steps[5]["window"] == pytest.approx((484e-9, 644e-9))
    assert steps[6]["start"] == pytest.approx(644e-9)
    assert steps[6]["window"] == pytest.approx((764e-9, 924e-9))

    # lock level for 20 cycles
    assert (steps[7]["start"], steps[7]["stop"]) == pytest.approx((924e-9, 1004e-9))
    assert [s["tap"] for s in steps] == [4, 4, 4, 4, 4, 2, 6, 3]
    assert [s["fine"] for s in steps] == [0, 0, 0, 0, 0, 0, 0, 5]
    assert steps[0]["window"] is None and steps[-1]["window"] is None


def test_sequence_without_a_constant_fails():
    values = timing()
    del values["KVCO_STEP_SETTLE_CYCLES"]
    with pytest.raises(MeasurementError):
        startup.sequence(0.0, 24, values)


def test_lock_level_outside_the_ladder_fails():
    for level in (-1, 57, 64, 24.5):
        with pytest.raises(MeasurementError):
            startup.sequence(0.0, level, timing())


def test_code_changes_only_when_the_code_moves():
    steps = startup.sequence(0.0, 45, timing())
    changes = startup.code_changes(steps)
    assert [c for _, c in changes] == [4, 2, 6, 5]
    assert changes[1][0] == pytest.approx(100e-9 + 4 * 84e-9)
    assert [c for _, c in startup.code_changes(startup.sequence(0.0, 48, timing()))] == [4, 2, 6]
    fine = startup.code_changes(steps, "fine")
    assert fine == [(0.0, 0), (pytest.approx(904e-9), 5)]


def test_window_error_of_a_step():
    t = np.linspace(0.0, 100e-9, 1001)
    v = np.where(t < 50e-9, 0.40, 0.45)
    assert startup.window_error(t, v, 0.45, 60e-9, 90e-9) == pytest.approx(0.0, abs=1e-12)
    assert startup.window_error(t, v, 0.45, 40e-9, 90e-9) == pytest.approx(0.05)
    assert startup.window_error(t, v, 0.451, 60e-9, 90e-9) == pytest.approx(0.001)


def test_window_outside_the_run_fails():
    t = np.linspace(0.0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        startup.window_error(t, np.zeros_like(t), 0.0, 50e-9, 150e-9)


def ideal_run(steps, vdd):
    stop = steps[-1]["stop"]
    t = np.unique(np.concatenate((np.linspace(0.0, stop, 20001), [s["start"] for s in steps])))
    ideal = np.zeros_like(t)
    for step in steps:
        ideal[t > step["start"]] = startup.level_voltage(vdd, step["tap"], step["fine"])
    return t, ideal


def test_worst_error_in_either_order():
    steps = startup.sequence(0.0, 24, timing())
    t, ideal = ideal_run(steps, 0.7)
    tap6 = steps[6]["window"]
    band1 = steps[2]["window"]
    late = ideal + np.where((t > tap6[0] + 20e-9) & (t < tap6[0] + 70e-9), 1.5e-3, 0.0)
    early = ideal + np.where((t > band1[0] + 10e-9) & (t < band1[0] + 20e-9), -0.8e-3, 0.0)
    for signals in ({"vtap": late, "vc1": early}, {"vc1": early, "vtap": late}):
        rows = startup.tap_errors(t, signals, steps, 0.7)
        name, signal, error = startup.worst(rows)
        assert (name, signal) == ("kvco_tap6", "vtap")
        assert error == pytest.approx(1.5e-3, rel=1e-6)


def test_settle_time_is_not_judged():
    steps = startup.sequence(0.0, 24, timing())
    t, ideal = ideal_run(steps, 0.7)
    tap6 = steps[6]
    settling = ideal + np.where((t > tap6["start"]) & (t < tap6["window"][0] - 1e-9), 20e-3, 0.0)
    rows = startup.tap_errors(t, {"vc1": settling}, steps, 0.7)
    assert startup.worst(rows)[2] == pytest.approx(0.0, abs=1e-9)


def test_lock_level_error_at_the_end_of_its_step():
    steps = startup.sequence(0.0, 29, timing())
    t, ideal = ideal_run(steps, 0.7)
    lock = steps[-1]
    assert startup.level_error(t, ideal, lock, 0.7) == pytest.approx(0.0, abs=1e-12)

    # a plain tap 3 is five eighths low, a level one eighth up is high
    plain = np.where(t > lock["start"], startup.tap_voltage(0.7, 3), ideal)
    assert startup.level_error(t, plain, lock, 0.7) == pytest.approx(-5 * 3.15e-3)
    assert startup.level_error(t, ideal + 3.15e-3, lock, 0.7) == pytest.approx(3.15e-3)
    with pytest.raises(MeasurementError):
        startup.level_error(t[t < lock["start"]], ideal[t < lock["start"]], lock, 0.7)


def test_no_signals_fails():
    steps = startup.sequence(0.0, 24, timing())
    t = np.linspace(0.0, steps[-1]["stop"], 101)
    with pytest.raises(MeasurementError):
        startup.tap_errors(t, {}, steps, 0.7)
    with pytest.raises(MeasurementError):
        startup.worst([])


def test_garbled_waveform_fails():
    t = np.linspace(0.0, 100e-9, 101)
    v = np.zeros_like(t)
    v[5] = np.nan
    with pytest.raises(MeasurementError):
        startup.window_error(t, v, 0.0, 10e-9, 90e-9)


def test_settle_time_of_a_late_start():
    t = np.linspace(0.0, 200e-9, 2001)
    target = np.full_like(t, 0.45)
    vreg = np.where(t < 60e-9, 0.0, 0.45)
    assert startup.settle_time(t, vreg, target, 10e-9, 150e-9, 20e-3) == pytest.approx(60e-9, abs=0.2e-9)

    # a ring that leaves the band late restarts the count
    ringing = vreg + np.where((t > 90e-9) & (t < 100e-9), 0.03, 0.0)
    assert startup.settle_time(t, ringing, target, 10e-9, 150e-9, 20e-3) == pytest.approx(100e-9, abs=0.2e-9)

    # already inside at the window start
    assert startup.settle_time(t, target, target, 10e-9, 150e-9, 20e-3) == pytest.approx(10e-9, abs=0.2e-9)


def test_settle_time_of_a_regulator_that_never_starts():
    t = np.linspace(0.0, 200e-9, 2001)
    target = np.full_like(t, 0.45)
    assert startup.settle_time(t, np.zeros_like(t), target, 10e-9, 150e-9, 20e-3) is None
    low = np.full_like(t, 0.45 - 25e-3)
    assert startup.settle_time(t, low, target, 10e-9, 150e-9, 20e-3) is None


def test_settle_time_with_bad_input_fails():
    t = np.linspace(0.0, 200e-9, 2001)
    v = np.zeros_like(t)
    with pytest.raises(MeasurementError):
        startup.settle_time(t, v, v, 10e-9, 300e-9, 20e-3)
    with pytest.raises(MeasurementError):
        startup.settle_time(t, v, v, 10e-9, 150e-9, 0.0)
    with pytest.raises(MeasurementError):
        startup.settle_time(t, v, v[:-1], 10e-9, 150e-9, 20e-3)
    v[7] = np.nan
    with pytest.raises(MeasurementError):
        startup.settle_time(t, v, np.zeros_like(t), 10e-9, 150e-9, 20e-3)


def test_offset_at_has_its_sign():
    t = np.linspace(0.0, 100e-9, 101)
    vin = np.full_like(t, 0.45)
    assert startup.offset_at(t, vin + 3e-3, vin, 50e-9) == pytest.approx(3e-3)
    assert startup.offset_at(t, vin - 3e-3, vin, 50e-9) == pytest.approx(-3e-3)
    with pytest.raises(MeasurementError):
        startup.offset_at(t, vin, vin, 150e-9)


def seed_results():
    return {1: dict(settle=5e-9, calibration=2e-3, closed=1e-3),
            2: dict(settle=None, calibration=-0.45, closed=-0.45),
            3: dict(settle=8e-9, calibration=-4e-3, closed=3e-3),
            4: dict(settle=120e-9, calibration=1e-3, closed=1e-3)}


@pytest.mark.parametrize("order", [(1, 2, 3, 4), (4, 3, 2, 1)])
def test_seed_summary_in_either_order(order):
    results = seed_results()
    summary = startup.seed_summary({seed: results[seed] for seed in order}, 100e-9)
    assert summary["failed"] == [2, 4]
    assert (summary["error"], summary["error_seed"]) == (pytest.approx(0.45), 2)
    assert (summary["path"], summary["path_seed"]) == (pytest.approx(7e-3), 3)


def test_seed_summary_of_every_seed_started():
    results = seed_results()
    del results[2], results[4]
    summary = startup.seed_summary(results, 100e-9)
    assert summary["failed"] == []
    assert summary["error"] == pytest.approx(4e-3)
    with pytest.raises(MeasurementError):
        startup.seed_summary({}, 100e-9)


def test_seed_spread_of_signed_errors():
    results = {1: dict(settle=5e-9, calibration=1e-3, closed=0.0),
               2: dict(settle=6e-9, calibration=3e-3, closed=0.0),
               3: dict(settle=None, calibration=-1e-3, closed=-2e-3),
               4: dict(settle=7e-9, calibration=5e-3, closed=1e-3)}
    spread = startup.seed_spread(results, (1, 2, 3, 4), 100e-9)
    assert spread["failed"] == [3]

    # errors 1, 3, -1, 5 mV and paths 1, 3, 1, 4 mV
    assert spread["error_mean"] == pytest.approx(2e-3)
    assert spread["error_sigma"] == pytest.approx(2.5819889e-3)
    assert spread["error_three_sigma"] == pytest.approx(2e-3 + 3 * 2.5819889e-3)
    assert spread["path_mean"] == pytest.approx(2.25e-3)
    assert spread["path_three_sigma"] == pytest.approx(2.25e-3 + 3 * 1.5e-3)

    # a swapped sign of every path gives the same figure
    swapped = {seed: dict(r, calibration=r["closed"], closed=r["calibration"]) for seed, r in results.items()}
    assert startup.seed_spread(swapped, (4, 3, 2, 1), 100e-9)["path_three_sigma"] == \
        pytest.approx(spread["path_three_sigma"])


def test_seed_spread_needs_every_seed():
    results = {1: dict(settle=5e-9, calibration=1e-3, closed=0.0)}
    with pytest.raises(MeasurementError):
        startup.seed_spread(results, (1, 2), 100e-9)
    with pytest.raises(MeasurementError):
        startup.seed_spread(results, (1,), 100e-9)
    results[2] = dict(settle=5e-9, calibration=float("nan"), closed=0.0)
    with pytest.raises(MeasurementError):
        startup.seed_spread(results, (1, 2), 100e-9)


def seed_bench():
    import importlib.util

    path = pathlib.Path(__file__).resolve().parents[1] / "benches" / "startup.py"
    spec = importlib.util.spec_from_file_location("startup_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


class Stop(Exception):
    pass


@pytest.mark.parametrize("message, decks", [("doAnalyses: TRAN:  Timestep too small; time = 1.6e-08", 2),
                                            ("Error: unknown subckt", 1)])
def test_seed_run_repeats_a_stall_only(tmp_path, monkeypatch, message, decks):
    bench = seed_bench()
    written = []

    def run(deck, name, folder):
        written.append(deck)
        if len(written) == 1:
            raise bench.spice.SimulationError("%s: %s" % (name, message))
        raise Stop()

    monkeypatch.setattr(bench.spice, "run", run)
    with pytest.raises((Stop, bench.spice.SimulationError)):
        bench.seed_run(dict(vdd=0.7, header="header.spice"), "* no devices\n", 3, tmp_path)
    assert len(written) == decks
    assert ".options method=trap\n" in written[0]
    if decks == 2:
        assert ".options method=trap%s\n" % bench.TIGHT in written[1]
