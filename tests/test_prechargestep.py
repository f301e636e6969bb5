"""Precharge step response tests"""

import math
import pathlib

import numpy as np
import pytest

from skirl import prechargestep, spice
from skirl.waveform import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
START = prechargestep.STEP_TIME
STOP = START + prechargestep.RUN_AFTER
TOLERANCE = prechargestep.TOLERANCE


def grid(step=0.1e-9):
    return np.arange(0.0, STOP + step / 2, step)


def exponential(t, initial, step, tau, start=START):
    age = np.maximum(t - start, 0.0)
    return initial + step * (1 - np.exp(-age / tau))


def slew_then_exponential(t, initial, step, rate, remaining, tau, start=START):
    """A slew at rate (V/s) until remaining is left, then an exponential."""
    slew = (abs(step) - remaining) / rate
    age = np.maximum(t - start, 0.0)
    left = np.where(age < slew, abs(step) - rate * age, remaining * np.exp(-(age - slew) / tau))
    return initial + math.copysign(1.0, step) * (abs(step) - left), slew


def test_time_constant_of_a_known_exponential():
    print("an 11 ns exponential, 100 mV down")
    t = grid()
    found = prechargestep.time_constant(t, exponential(t, 0.5, -0.1, 11e-9), START, -0.1)
    assert found["time_constant"] == pytest.approx(11e-9, rel=2e-3)
    assert found["settling"] == pytest.approx(11e-9 * math.log(1000), rel=2e-3)
    assert found["step"] == pytest.approx(-0.1, abs=1e-6)
    assert found["initial"] == pytest.approx(0.5)


def test_time_constant_of_a_rising_step():
    print("a 22 ns exponential, 100 mV up")
    t = grid()
    found = prechargestep.time_constant(t, exponential(t, 0.4, 0.1, 22e-9), START, 0.1)
    assert found["time_constant"] == pytest.approx(22e-9, rel=2e-3)


def test_time_constant_of_a_slew_and_an_exponential():
    print("a 3 mV/ns slew to 10 mV from the end, then 5 ns")
    t = grid(0.05e-9)
    v, slew = slew_then_exponential(t, 0.5, -0.1, 3e6, 10e-3, 5e-9)
    found = prechargestep.time_constant(t, v, START, -0.1)
    settling = slew + 5e-9 * math.log(10e-3 / TOLERANCE)
    assert found["settling"] == pytest.approx(settling, rel=2e-3)
    assert found["time_constant"] == pytest.approx(settling / math.log(0.1 / TOLERANCE), rel=2e-3)


def test_waveform_that_never_settles_fails():
    print("a 200 ns exponential and an undamped ring in a 300 ns run")
    t = grid()
    with pytest.raises(MeasurementError, match="still"):
        prechargestep.time_constant(t, exponential(t, 0.5, -0.1, 200e-9), START, -0.1, size=0.5)
    ringing = exponential(t, 0.5, -0.1, 11e-9) + 1e-3 * np.sin(2 * np.pi * 50e6 * t) * (t > START)
    ringing[-1] = ringing[-2]
    with pytest.raises(MeasurementError, match="still"):
        prechargestep.time_constant(t, ringing, START, -0.1)


def test_step_of_the_wrong_size_or_sign_fails():
    print("a 100 mV fall against a 50 mV fall and a 100 mV rise")
    t = grid()
    v = exponential(t, 0.5, -0.1, 11e-9)
    with pytest.raises(MeasurementError, match="expected"):
        prechargestep.time_constant(t, v, START, -0.05)
    with pytest.raises(MeasurementError, match="expected"):
        prechargestep.time_constant(t, v, START, 0.1)


def test_waveform_moving_before_the_step_fails():
    print("a waveform still moving before the step")
    t = grid()
    v = exponential(t, 0.5, -0.1, 11e-9) + 5e-3 * np.exp(-t / 5e-9)
    with pytest.raises(MeasurementError, match="before"):
        prechargestep.time_constant(t, v, START, -0.1)


def test_garbled_waveform_fails():
    print("waveforms with a gap, a short run and a step outside the run")
    t = grid()
    v = exponential(t, 0.5, -0.1, 11e-9)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError):
        prechargestep.time_constant(t, bad, START, -0.1)
    with pytest.raises(MeasurementError):
        prechargestep.time_constant(t[:-1], v, START, -0.1)
    with pytest.raises(MeasurementError, match="settled stretch"):
        prechargestep.time_constant(t, v, STOP - 50e-9, -0.1)


def write_run(path, t, v):
    rows = np.column_stack([t, v, v, np.full(t.size, 0.5)])
    header = " time v(vc1) v(vctrl) v(vlevel)\n"
    path.write_text(header + "\n".join(" ".join("%.10e" % x for x in row) for row in rows) + "\n")


def test_run_file_reads_back(tmp_path):
    print("reading a written step run")
    t = grid()
    write_run(tmp_path / "run.dat", t, exponential(t, 0.5, -0.1, 11e-9))
    times, vc1 = prechargestep.read(tmp_path / "run.dat", STOP)
    found = prechargestep.time_constant(times, vc1, START, -0.1)
    assert found["time_constant"] == pytest.approx(11e-9, rel=2e-3)


def test_missing_garbled_or_short_file_fails(tmp_path):
    print("reading a missing, a garbled and a short step run")
    with pytest.raises(spice.SimulationError, match="no data"):
        prechargestep.read(tmp_path / "missing.dat", STOP)
    with pytest.raises(spice.SimulationError, match="garbled"):
        prechargestep.read(CASES / "precharge_step_garbled.dat", STOP)
    t = grid()
    write_run(tmp_path / "short.dat", t[t < 200e-9], exponential(t[t < 200e-9], 0.5, -0.1, 11e-9))
    with pytest.raises(spice.SimulationError, match="short"):
        prechargestep.read(tmp_path / "short.dat", STOP)
    (tmp_path / "other.dat").write_text(" time v(vreg)\n 0 0.5\n 3.2e-7 0.5\n")
    with pytest.raises(MeasurementError, match="vc1"):
        prechargestep.read(tmp_path / "other.dat", STOP)


def test_deck_steps_the_tap_from_6_to_2():
    print("filling the step deck")
    text = prechargestep.deck(dict(vdd=0.7, header="header.spice", netlist="cells.spice"))
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert "Vregcode2 regcode2_drive 0 pwl(0 0.7 2e-08 0.7 2.0025e-08 0)" in text
    assert "Vregcode1 regcode1_drive 0 0.7" in text
    assert "Vregcode0 regcode0_drive 0 0" in text
    assert "Vprecharge precharge_drive 0 0.7" in text
    assert "Rregcode2 regcode2_drive regcode2 1k" in text
    assert ".tran 2e-10 3.2e-07 0 2e-10" in text
    assert prechargestep.expected_step(0.7) == pytest.approx(-0.144 * 0.7)
    with pytest.raises(MeasurementError):
        prechargestep.code_sources(0.7, taps=(4, 4))
