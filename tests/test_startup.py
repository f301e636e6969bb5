"""Start-up sequence and tap error tests"""

import numpy as np
import pytest

from skirl import startup
from skirl.waveform import MeasurementError


def test_tap_voltages():
    assert startup.tap_voltage(0.7, 0) == pytest.approx(0.378)
    assert startup.tap_voltage(0.7, 7) == pytest.approx(0.5544)
    assert startup.tap_voltage(0.665, 4) == pytest.approx(0.45486)
    with pytest.raises(MeasurementError):
        startup.tap_voltage(0.7, 8)


def test_sequence_timing():
    steps = startup.sequence(20e-9, 3)
    names = [s["name"] for s in steps]
    assert names == ["wake", "band0", "band1", "band2", "band3", "kvco_tap2", "kvco_tap6",
                     "lock_tap"]
    assert steps[1]["start"] == pytest.approx(220e-9)
    assert steps[1]["window"] == pytest.approx((260e-9, 388e-9))
    assert steps[5]["window"][1] - steps[5]["window"][0] == pytest.approx(256e-9)
    assert steps[6]["start"] == pytest.approx(220e-9 + 4 * 168e-9 + 296e-9)
    assert [s["tap"] for s in steps] == [4, 4, 4, 4, 4, 2, 6, 3]
    assert steps[0]["window"] is None and steps[-1]["window"] is None


def test_code_changes_only_when_the_tap_moves():
    steps = startup.sequence(0.0, 6)
    changes = startup.code_changes(steps)
    assert [c for _, c in changes] == [4, 2, 6]
    assert changes[1][0] == pytest.approx(200e-9 + 4 * 168e-9)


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


def test_worst_error_in_either_order():
    steps = startup.sequence(0.0, 3)
    stop = steps[-1]["stop"]
    t = np.unique(np.concatenate((np.linspace(0.0, stop, 20001), [s["start"] for s in steps])))
    ideal = np.zeros_like(t)
    for step in steps:
        ideal[t > step["start"]] = startup.tap_voltage(0.7, step["tap"])
    late = ideal + np.where((t > 1.2e-6) & (t < 1.25e-6), 1.5e-3, 0.0)
    early = ideal + np.where((t > 0.3e-6) & (t < 0.31e-6), -0.8e-3, 0.0)
    for signals in ({"vtap": late, "vc1": early}, {"vc1": early, "vtap": late}):
        rows = startup.tap_errors(t, signals, steps, 0.7)
        name, signal, error = startup.worst(rows)
        assert (name, signal) == ("kvco_tap6", "vtap")
        assert error == pytest.approx(1.5e-3, rel=1e-6)


def test_no_signals_fails():
    steps = startup.sequence(0.0, 3)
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
