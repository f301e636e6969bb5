"""Edge and period measurement tests"""

import numpy as np
import pytest

from skirl import waveform


def square(frequency, duration, delay=0.0, step=1e-12, high=0.7):
    t = np.arange(0.0, duration, step)
    phase = (t - delay) * frequency
    v = np.where((phase % 1.0) < 0.5, high, 0.0)
    v[t < delay] = 0.0
    return t, v


def test_rising_and_falling_edges_differ():
    t, v = square(1e9, 5e-9, delay=0.1e-9)
    rise = waveform.crossings(t, v, 0.35, "rise")
    fall = waveform.crossings(t, v, 0.35, "fall")
    assert rise[0] == pytest.approx(0.1e-9, abs=1e-12)
    assert fall[0] == pytest.approx(0.6e-9, abs=1e-12)


def test_interpolated_crossing_of_a_ramp():
    t = np.array([0.0, 1e-9])
    v = np.array([0.0, 0.7])
    assert waveform.crossings(t, v, 0.175)[0] == pytest.approx(0.25e-9)
    assert waveform.crossings(t, -v, -0.175, "fall")[0] == pytest.approx(0.25e-9)
    assert waveform.crossings(t, v, 0.175, "fall").size == 0


def test_frequency_of_known_clock():
    t, v = square(3.5e9, 10e-9, delay=0.05e-9, step=0.5e-12)
    assert waveform.frequency(t, v, 0.35) == pytest.approx(3.5e9, rel=1e-3)
    assert waveform.frequency(t, v, 0.35, start=5e-9) == pytest.approx(3.5e9, rel=1e-3)


def test_periods_and_counts():
    edges = np.array([0.0, 1.0, 3.0, 6.0])
    assert list(waveform.periods(edges)) == [1.0, 2.0, 3.0]
    assert waveform.cycles_between(edges, 1.0, 6.0) == 2
    with pytest.raises(waveform.MeasurementError):
        waveform.periods([1.0])


def test_edge_error_sign_and_pairing():
    reference = np.arange(10) * 4e-9
    late = reference[2:5] + 30e-12
    early = reference[2:5] - 30e-12
    assert np.allclose(waveform.edge_errors(reference, late), 30e-12)
    assert np.allclose(waveform.edge_errors(reference, early), -30e-12)


def test_power_of_a_known_current():
    t = np.linspace(0.0, 10e-9, 101)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert waveform.average_power(t, current, 0.7, 0.0, 10e-9) == pytest.approx(1.4e-3, rel=1e-2)
    assert waveform.average_power(t, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-6)


def test_garbled_waveforms_fail():
    with pytest.raises(waveform.MeasurementError):
        waveform.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(waveform.MeasurementError):
        waveform.crossings([0.0, 1.0, 0.5], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(waveform.MeasurementError):
        waveform.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(waveform.MeasurementError):
        waveform.frequency([0.0, 1.0], [0.0, 1.0], 0.5)
    with pytest.raises(waveform.MeasurementError):
        waveform.average_power([0.0, 1.0], [1.0, 1.0], 0.7, 0.5, 2.0)
