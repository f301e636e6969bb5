# Oscillator measurement tests
import math
import pathlib

import numpy as np
import pytest
from scipy import optimize

from skirl import oscillator, waveform
from skirl.waveform import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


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


def two_pole_loop(f, gain, first, second):
    s = 2j * np.pi * np.asarray(f)
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def exact_margin(gain, first, second):
    magnitude = lambda x: abs(two_pole_loop(x, gain, first, second)) - 1
    crossing = optimize.brentq(magnitude, first, 100 * second)
    phase = np.degrees(np.angle(two_pole_loop(crossing, gain, first, second)))
    return crossing, 180 + phase


@pytest.mark.parametrize("gain, first, second", [(1000, 0.3e6, 500e6), (300, 1e6, 200e6)])
def test_loop_margin_of_two_pole_loop(gain, first, second):
    print("two-pole loop, gain", gain, "poles", first, second)
    f = np.logspace(6, 10, 101)
    ugf, margin = oscillator.loop_margin(f, two_pole_loop(f, gain, first, second))
    expected_ugf, expected_margin = exact_margin(gain, first, second)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_loop_margin_of_third_pole():
    print("third pole takes phase at crossover")
    f = np.logspace(6, 10, 401)
    s = 2j * np.pi * f
    loop = two_pole_loop(f, 1000, 0.3e6, 2e9) / (1 + s / (2 * np.pi * 600e6))
    ugf, margin = oscillator.loop_margin(f, loop)
    crossing = optimize.brentq(lambda x: abs(1000 / ((1 + 1j * x / 0.3e6) * (1 + 1j * x / 2e9)
                                                    * (1 + 1j * x / 600e6))) - 1, 1e6, 1e10)
    expected = 90 - sum(np.degrees(np.arctan(crossing / p)) for p in (2e9, 600e6)) \
        + np.degrees(np.arctan(0.3e6 / crossing))
    assert ugf == pytest.approx(crossing, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_loop_margin_rejects_positive_feedback_and_bad_input():
    print("inverted loop, loop below one, loop never crossing, garbled arrays")
    f = np.logspace(6, 10, 101)
    loop = two_pole_loop(f, 1000, 0.3e6, 500e6)
    for bad in (-loop, loop / 1e4, loop * 1e6):
        with pytest.raises(MeasurementError):
            oscillator.loop_margin(f, bad)
    with pytest.raises(MeasurementError):
        oscillator.loop_margin(f[:-1], loop)
    with pytest.raises(MeasurementError):
        oscillator.loop_margin(f, np.where(f > 1e8, np.nan, loop))
    with pytest.raises(MeasurementError):
        oscillator.loop_margin(f[::-1], loop)


def test_peaking_of_second_order_response():
    print("second-order response, damping 0.3")
    zeta = 0.3
    f = np.logspace(6, 10, 4001)
    x = f / 300e6
    response = 1 / (1 - x ** 2 + 2j * zeta * x)
    expected = 20 * np.log10(1 / (2 * zeta * np.sqrt(1 - zeta ** 2)))
    assert oscillator.peaking_db(f, response) == pytest.approx(expected, abs=0.05)
    assert oscillator.peaking_db(f, 1 / (1 + 1j * x)) == pytest.approx(0, abs=1e-9)


def test_magnitude_at_first_order_corner():
    print("first-order response read at 20 MHz")
    f = np.logspace(6, 10, 101)
    response = 0.01 / (1 + 1j * f / 40e6)
    assert oscillator.magnitude_at(f, response, 20e6) == pytest.approx(0.01 / np.sqrt(1.25), rel=2e-3)
    with pytest.raises(MeasurementError):
        oscillator.magnitude_at(f, response, 20e10)


def test_ring_load_from_two_levels():
    print("ring load between two control levels")
    low = dict(vreg=0.44, current=0.4e-3, frequency=4e9)
    high = dict(vreg=0.48, current=0.52e-3, frequency=4.6e9)
    load = oscillator.ring_load(low, high)
    assert load["resistance"] == pytest.approx(0.04 / 0.12e-3)
    assert load["current"] == pytest.approx(0.46e-3)
    assert load["capacitance"] == pytest.approx(0.46e-3 / (0.46 * 4.3e9))
    with pytest.raises(MeasurementError):
        oscillator.ring_load(high, low)
    with pytest.raises(MeasurementError):
        oscillator.ring_load(low, dict(high, frequency=float("nan")))


@pytest.mark.parametrize("order", [("band0", "band7"), ("band7", "band0")])
def test_worst_regulator_in_both_orders(order):
    print("worst band picked with the bands in order", order)
    runs = {"band0": dict(ugf=210e6, margin=72.0, bandwidth=330e6),
            "band7": dict(ugf=230e6, margin=64.0, bandwidth=310e6)}
    worst = oscillator.worst_regulator({name: runs[name] for name in order})
    assert worst["ugf"] == ("band0", 210e6)
    assert worst["margin"] == ("band7", 64.0)
    assert worst["bandwidth"] == ("band7", 310e6)


def test_worst_regulator_needs_runs():
    print("no runs, and a run without a margin")
    with pytest.raises(MeasurementError):
        oscillator.worst_regulator({})
    with pytest.raises(MeasurementError):
        oscillator.worst_regulator({"band0": dict(ugf=1e8, margin=float("nan"), bandwidth=1e8)})


def test_open_loop_subckt_moves_feedback_gates():
    print("regulator copy with its feedback gate on a new port")
    netlist = (CASES / "regulator_netlist.sp").read_text()
    opened = oscillator.open_loop_subckt(netlist, "regulator", "vreg")
    lines = opened.splitlines()
    assert lines[0] == ".subckt regulator_open vctrl vtap vtap7 cal enable vreg vdd vss sense"
    assert "Nin_fb mirror sense tail vss nmos_lvt nfin=32 l=60n $ feedback input" in lines
    assert "Npass vreg gate vdd vdd pmos_lvt nfin=1400 l=60n" in lines
    assert "Nbleed vreg vbn vss vss nmos_lvt nfin=16 l=60n" in lines
    assert "Ccomp gate vreg 0.3p" in lines
    assert lines[-1] == ".ends regulator_open"
    assert "Nx" not in opened


def test_open_loop_subckt_rejects_missing_parts():
    print("missing subcircuit, missing port, no feedback gate, no .ends")
    netlist = (CASES / "regulator_netlist.sp").read_text()
    with pytest.raises(MeasurementError):
        oscillator.open_loop_subckt(netlist, "nokit_regulator", "vreg")
    with pytest.raises(MeasurementError):
        oscillator.open_loop_subckt(netlist, "regulator", "vout")
    with pytest.raises(MeasurementError):
        oscillator.open_loop_subckt(netlist.replace("Nin_fb mirror vreg", "Nin_fb mirror vtap"), "regulator", "vreg")
    with pytest.raises(MeasurementError):
        oscillator.open_loop_subckt(netlist.replace(".ends regulator", ""), "regulator", "vreg")
