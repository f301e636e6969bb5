# Oscillator measurement tests
import math

import numpy as np
import pytest

from skirl import oscillator, waveform
from skirl.waveform import MeasurementError


def ring_phases(frequency, count, stop, points=40000):
    t = np.linspace(0.0, stop, points)
    phases = [0.25 + 0.25 * np.sin(2 * np.pi * frequency * t - 2 * np.pi * k / count) for k in range(count)]
    return t, phases


def test_phase_frequency_of_eight_phases():
    print("eight phases at 3.2 GHz")
    t, phases = ring_phases(3.2e9, 8, 3e-9)
    f = oscillator.phase_frequency(t, phases, 0.25, 0.5e-9, 2.9e-9)
    assert f == pytest.approx(3.2e9, rel=2e-3)


def test_phase_frequency_counts_phases_given():
    print("four phases at 2.5 GHz")
    t, phases = ring_phases(2.5e9, 4, 3e-9)
    assert oscillator.phase_frequency(t, phases, 0.25, 0.2e-9, 2.8e-9) == pytest.approx(2.5e9, rel=2e-3)


def test_phase_frequency_needs_a_cycle_and_phases():
    print("short window and no phases")
    t, phases = ring_phases(1e9, 8, 3e-9)
    with pytest.raises(MeasurementError):
        oscillator.phase_frequency(t, phases, 0.25, 1.0e-9, 1.5e-9)
    with pytest.raises(MeasurementError):
        oscillator.phase_frequency(t, [], 0.25, 0.0, 3e-9)


def test_band_overlap_worst_pair_last():
    print("worst overlap between the last two bands")
    bands = [(3.0e9, 4.0e9), (2.8e9, 3.3e9), (2.5e9, 2.9e9)]
    assert oscillator.band_overlap(bands) == pytest.approx(100 * 0.1 / 2.8)


def test_band_overlap_worst_pair_first():
    print("worst overlap between the first two bands")
    bands = [(3.0e9, 4.0e9), (2.5e9, 3.05e9), (2.3e9, 2.9e9)]
    assert oscillator.band_overlap(bands) == pytest.approx(100 * 0.05 / 3.0)


def test_band_overlap_gap_is_negative():
    print("a gap between bands")
    assert oscillator.band_overlap([(3.0e9, 4.0e9), (2.0e9, 2.7e9)]) == pytest.approx(-10.0)


@pytest.mark.parametrize("bands", [
    [(3.0e9, 4.0e9)],
    [(2.0e9, 2.7e9), (3.0e9, 4.0e9)],
    [(3.0e9, 4.0e9), (2.8e9, float("nan"))],
    [(3.0e9, 4.0e9), (3.3e9, 2.8e9)],
    [(3.0e9, 4.0e9, 1.0), (2.8e9, 3.3e9, 1.0)],
])
def test_band_overlap_rejects_bad_input(bands):
    print("bad band list", bands)
    with pytest.raises(MeasurementError):
        oscillator.band_overlap(bands)


def second_order(t, t_step, before, after, zeta, omega):
    x = np.clip(t - t_step, 0.0, None)
    wd = omega * math.sqrt(1 - zeta ** 2)
    shape = np.exp(-zeta * omega * x) * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * x))
    return after - (after - before) * shape


@pytest.mark.parametrize("before, after", [(0.44, 0.49), (0.49, 0.44)])
def test_step_response_overshoot_both_directions(before, after):
    print("second-order step from", before, "to", after)
    t = np.linspace(0, 20e-9, 20001)
    v = second_order(t, 1e-9, before, after, 0.5, 2 * np.pi * 300e6)
    overshoot, settling = oscillator.step_response(t, v, 1e-9, 20e-9, before, after)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=1e-2)
    assert 0.5e-9 < settling < 3e-9


@pytest.mark.parametrize("before, after", [(0.44, 0.49), (0.49, 0.44)])
def test_step_response_first_order_settling(before, after):
    print("first-order step from", before, "to", after)
    tau = 0.5e-9
    t = np.linspace(0, 10e-9, 100001)
    v = np.where(t < 1e-9, before, after - (after - before) * np.exp(-(t - 1e-9) / tau))
    overshoot, settling = oscillator.step_response(t, v, 1e-9, 10e-9, before, after)
    assert overshoot == 0
    assert settling == pytest.approx(tau * math.log(20), rel=1e-2)


def test_step_response_unsettled_or_undefined_fails():
    print("step that never settles, and one with undefined samples")
    t = np.linspace(0, 5e-9, 5001)
    v = 0.44 + 0.05 * (1 - np.exp(-t / 5e-9))
    with pytest.raises(MeasurementError):
        oscillator.step_response(t, v, 0.0, 5e-9, 0.44, 0.49)
    v = np.full(t.shape, np.nan)
    with pytest.raises(MeasurementError):
        oscillator.step_response(t, v, 0.0, 5e-9, 0.44, 0.49)


def test_smooth_removes_ring_ripple():
    print("ripple at the ring frequency averaged out")
    t = np.linspace(0, 4e-9, 40001)
    v = 0.45 + 0.01 * np.sin(2 * np.pi * 4e9 * t)
    filtered = oscillator.smooth(t, v, 0.25e-9)
    assert np.all(np.isnan(filtered[t < 0.25e-9]))
    assert np.nanmax(np.abs(filtered - 0.45)) < 1e-5


def test_tone_amplitude_and_rejection():
    print("20 MHz tone beside a 100 MHz tone")
    t = np.linspace(0, 60e-9, 60001)
    v = 0.7 + 5e-3 * np.sin(2 * np.pi * 20e6 * t + 0.3) + 2e-3 * np.sin(2 * np.pi * 100e6 * t)
    assert abs(waveform.tone(t, v, 20e6, 5e-9, 1)) == pytest.approx(5e-3, rel=1e-3)
    assert abs(waveform.tone(t, v, 100e6, 5e-9, 5)) == pytest.approx(2e-3, rel=1e-3)


def test_tone_window_outside_run_fails():
    print("tone window past the end of the run")
    t = np.linspace(0, 30e-9, 3001)
    with pytest.raises(MeasurementError):
        waveform.tone(t, np.zeros(t.shape), 20e6, 5e-9, 1)


def test_bandwidth_of_first_order_response():
    print("first-order response with a 200 MHz corner")
    f = np.array([40e6, 100e6, 200e6, 300e6, 400e6, 600e6, 800e6])
    g = 1 / np.sqrt(1 + (f / 200e6) ** 2)
    assert oscillator.bandwidth(f, g) == pytest.approx(200e6, rel=0.05)
    g = 1 / np.sqrt(1 + (f / 400e6) ** 2)
    assert oscillator.bandwidth(f, g) == pytest.approx(400e6, rel=0.05)


@pytest.mark.parametrize("f, g", [
    ([40e6, 100e6, 200e6], [1.0, 0.95, 0.9]),
    ([40e6, 100e6], [1.0]),
    ([100e6, 40e6], [1.0, 0.5]),
    ([40e6, 100e6], [1.0, -0.5]),
])
def test_bandwidth_rejects_bad_input(f, g):
    print("bad gain list", f, g)
    with pytest.raises(MeasurementError):
        oscillator.bandwidth(f, g)
