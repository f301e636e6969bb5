"""Divider measurement tests"""

import pathlib

import numpy as np
import pytest

from skirl import divider
from skirl.waveform import MeasurementError

T = 1 / 3.5e9


def output_edges(ratios, start=3e-9, period=T):
    return start + period * np.concatenate(([0], np.cumsum(ratios)))


def test_counts_follow_the_schedule_at_the_load_edge():
    edges = output_edges([12, 12, 13, 14])
    schedule = [(0.0, 12), (edges[1] + 2.5 * T, 13), (edges[2] + 2.5 * T, 14)]
    counts = divider.scheduled_counts(edges, schedule, 5 * T, 1.5 * T)
    assert list(counts) == [12, 12, 13, 14]


def test_change_after_the_load_edge_waits_a_period():
    edges = output_edges([12, 12, 12])
    schedule = [(0.0, 12), (edges[2] - 4 * T, 13)]
    counts = divider.scheduled_counts(edges, schedule, 5 * T, 0.5 * T)
    assert list(counts) == [12, 12, 12]
    schedule = [(0.0, 12), (edges[2] - 6 * T, 13)]
    counts = divider.scheduled_counts(edges, schedule, 5 * T, 0.5 * T)
    assert list(counts) == [12, 12, 13]


def test_change_at_the_load_edge_is_refused():
    edges = output_edges([12, 12, 12])
    schedule = [(0.0, 12), (edges[2] - 5 * T, 13)]
    with pytest.raises(MeasurementError):
        divider.scheduled_counts(edges, schedule, 5 * T, 1.5 * T)


def test_schedule_must_start_before_the_first_load():
    edges = output_edges([12, 12])
    with pytest.raises(MeasurementError):
        divider.scheduled_counts(edges, [(edges[0], 12)], 5 * T, T)
    with pytest.raises(MeasurementError):
        divider.scheduled_counts(edges, [], 5 * T, T)
    with pytest.raises(MeasurementError):
        divider.scheduled_counts(edges, [(0.0, 12), (5e-9, 13), (4e-9, 14)], 5 * T, T)


def test_period_error_of_exact_and_shifted_edges():
    edges = output_edges([12, 13, 14])
    errors = divider.period_errors(edges, T, [12, 13, 14])
    assert np.max(np.abs(errors)) < 1e-16
    edges[2] += 1.5e-12
    errors = divider.period_errors(edges, T, [12, 13, 14])
    assert errors == pytest.approx([0.0, 1.5e-12, -1.5e-12], abs=1e-16)
    assert divider.worst(errors) == pytest.approx(1.5e-12)
    assert divider.wrong_counts(errors, T) == 0


def test_a_swallowed_cycle_is_a_wrong_count():
    edges = output_edges([12, 12, 13])
    errors = divider.period_errors(edges, T, [12, 13, 13])
    assert divider.wrong_counts(errors, T) == 1
    assert divider.worst(errors) == pytest.approx(T)
    errors = divider.period_errors(output_edges([12, 6, 13]), T, [12, 12, 13])
    assert divider.wrong_counts(errors, T) == 1
    assert divider.worst(errors) == pytest.approx(6 * T)


def test_period_errors_refuse_bad_input():
    edges = output_edges([12, 13])
    with pytest.raises(MeasurementError):
        divider.period_errors(edges, T, [12])
    with pytest.raises(MeasurementError):
        divider.period_errors(edges, 0.0, [12, 13])
    with pytest.raises(MeasurementError):
        divider.period_errors(edges[::-1], T, [12, 13])
    with pytest.raises(MeasurementError):
        divider.period_errors(edges[:1], T, [])
    with pytest.raises(MeasurementError):
        divider.period_errors([0.0, np.nan, 2e-9], T, [12, 13])


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert divider.worst([1e-12, -3e-12, 2e-12]) == pytest.approx(3e-12)
    assert divider.worst([-3e-12, 2e-12, 1e-12][::-1]) == pytest.approx(3e-12)
    with pytest.raises(MeasurementError):
        divider.worst([])
    with pytest.raises(MeasurementError):
        divider.worst([1e-12, np.inf])


def test_reset_skew_pairs_edges_after_release():
    first = np.array([0.2e-9, 3.0e-9, 6.4e-9, 9.8e-9])
    second = np.array([3.002e-9, 6.401e-9, 9.8035e-9])
    assert divider.reset_skew(first, second, 1e-9, 3) == pytest.approx(3.5e-12)
    assert divider.reset_skew(second, first, 1e-9, 3) == pytest.approx(3.5e-12)
    assert divider.reset_skew(first, second, 1e-9, 1) == pytest.approx(2e-12)


def test_reset_skew_sees_a_whole_cycle_slip():
    first = output_edges([12, 12], start=3e-9)
    second = first + T
    assert divider.reset_skew(first, second, 1e-9, 3) == pytest.approx(T)


def test_reset_skew_needs_enough_edges():
    first = np.array([3.0e-9, 6.4e-9])
    with pytest.raises(MeasurementError):
        divider.reset_skew(first, first[:1], 1e-9, 2)
    with pytest.raises(MeasurementError):
        divider.reset_skew(first, first, 5e-9, 2)
    with pytest.raises(MeasurementError):
        divider.reset_skew(first, first, 1e-9, 0)


def test_edge_delay_from_the_last_clock_edge():
    clock = np.arange(20) * T
    output = clock[[5, 12]] + 60e-12
    assert divider.edge_delays(clock, output) == pytest.approx([60e-12, 60e-12])
    assert divider.edge_delays(clock[::-1], output) == pytest.approx([60e-12, 60e-12])
    with pytest.raises(MeasurementError):
        divider.edge_delays(clock + 4e-9, output)
    with pytest.raises(MeasurementError):
        divider.edge_delays([], output)


def test_held_low_passes_a_quiet_output_and_fails_a_pulse():
    t = np.linspace(0, 2e-9, 2001)
    v = np.zeros_like(t)
    assert divider.held_low(t, v, 0.1e-9, 1.9e-9, 0.07) == 0.0
    v[1000:1010] = 0.5
    with pytest.raises(MeasurementError):
        divider.held_low(t, v, 0.1e-9, 1.9e-9, 0.07)
    assert divider.held_low(t, v, 1.5e-9, 1.9e-9, 0.07) == 0.0
    with pytest.raises(MeasurementError):
        divider.held_low(t, v, 3e-9, 4e-9, 0.07)


def test_edge_offset_of_parted_and_aligned_instances():
    first = 1e-9 + 4 * T * np.arange(6)
    second = first + T
    assert divider.edge_offset(first, second, 1e-9, 5e-9) == pytest.approx(T)
    assert divider.edge_offset(second, first, 1e-9, 5e-9) == pytest.approx(T)
    assert divider.edge_offset(first, first + 2e-12, 1e-9, 5e-9) == pytest.approx(2e-12)
    assert divider.edge_offset(first, first + 2 * T, 1e-9, 5e-9) == pytest.approx(2 * T)


def test_edge_offset_takes_the_worst_edge_of_either_set():
    first = 1e-9 + 4 * T * np.arange(6)
    second = first.copy()
    second[3] += 1.5 * T
    assert divider.edge_offset(first, second, 1e-9, 8e-9) == pytest.approx(1.5 * T)
    assert divider.edge_offset(second, first, 1e-9, 8e-9) == pytest.approx(1.5 * T)
    assert divider.edge_offset(first, second[::-1], 1e-9, 8e-9) == pytest.approx(1.5 * T)
    assert divider.edge_offset(first, second, 1e-9, 3e-9) < 1e-15


def test_edge_offset_needs_edges_in_the_window():
    first = 1e-9 + 4 * T * np.arange(6)
    with pytest.raises(MeasurementError):
        divider.edge_offset(first, [], 1e-9, 5e-9)
    with pytest.raises(MeasurementError):
        divider.edge_offset(first, first, 20e-9, 30e-9)
    with pytest.raises(MeasurementError):
        divider.edge_offset(first, first, 5e-9, 1e-9)


def test_logic_level_reads_high_low_and_refuses_the_middle():
    t = np.linspace(0, 1e-9, 101)
    v = np.where(t < 0.5e-9, 0.02, 0.68)
    assert divider.logic_level(t, v, 0.2e-9, 0.7) == 0
    assert divider.logic_level(t, v, 0.8e-9, 0.7) == 1
    assert divider.logic_level(t, 0.7 - v, 0.8e-9, 0.7) == 0
    with pytest.raises(MeasurementError):
        divider.logic_level(t, np.full_like(t, 0.35), 0.5e-9, 0.7)
    with pytest.raises(MeasurementError):
        divider.logic_level(t, v, 2e-9, 0.7)


def held_node(levels, cycle=4 * T, settle=T, steps=400):
    """A counter output over cycles of the counter clock, low or high in each, with a creep to `peak`."""
    t, v, cycles = [], [], []
    for k, (high, peak) in enumerate(levels):
        start = 1e-9 + k * cycle
        x = np.linspace(start, start + cycle, steps, endpoint=False)
        level = 0.7 if high else peak * (x - start) / cycle
        t.append(x)
        v.append(np.full_like(x, level) if high else level)
        cycles.append((start, start + cycle))
    t.append([cycles[-1][1]])
    v.append([v[-1][-1]])
    return np.concatenate(t), np.concatenate(v), cycles


def test_low_rise_takes_the_creep_of_a_low_cycle():
    t, v, cycles = held_node([(False, 0.2), (True, 0), (False, 0.05)])
    assert divider.low_rise(t, v, cycles, T, 0.7) == pytest.approx(0.2, abs=2e-3)


@pytest.mark.parametrize("order", [[0.05, 0.3], [0.3, 0.05]])
def test_low_rise_is_the_worst_cycle_in_either_order(order):
    t, v, cycles = held_node([(False, order[0]), (False, order[1])])
    assert divider.low_rise(t, v, cycles, T, 0.7) == pytest.approx(0.3, abs=2e-3)


def test_low_rise_leaves_the_falling_edge_out():
    t, v, cycles = held_node([(False, 0.04)])
    v = np.where(t < cycles[0][0] + 0.5 * T, 0.7, v)
    assert divider.low_rise(t, v, cycles, T, 0.7) == pytest.approx(0.04, abs=2e-3)
    with pytest.raises(MeasurementError):
        divider.low_rise(t, v, cycles, 0.25 * T, 0.7)


def test_low_rise_refuses_bad_input():
    t, v, cycles = held_node([(True, 0), (True, 0)])
    with pytest.raises(MeasurementError):
        divider.low_rise(t, v, cycles, T, 0.7)
    t, v, cycles = held_node([(False, 0.1)])
    with pytest.raises(MeasurementError):
        divider.low_rise(t, v, [(cycles[0][0], cycles[0][1] + 1e-9)], T, 0.7)
    with pytest.raises(MeasurementError):
        divider.low_rise(t[:1], v[:1], cycles, T, 0.7)
    with pytest.raises(MeasurementError):
        divider.low_rise(t, v, cycles, 0.0, 0.7)


def test_counting_cycles_drop_the_stopped_clock_and_other_intervals():
    edges = np.concatenate((1e-9 + 4 * T * np.arange(4), 8e-9 + 5 * T * np.arange(3)))
    cycles = divider.counting_cycles(edges, [(0, 12e-9)], 5.5 * T)
    assert len(cycles) == 5
    assert all(b - a <= 5.5 * T for a, b in cycles)
    cycles = divider.counting_cycles(edges[::-1], [(0, 4e-9)], 5.5 * T)
    assert cycles == [(pytest.approx(a), pytest.approx(b)) for a, b in zip(edges[:2], edges[1:3])]
    with pytest.raises(MeasurementError):
        divider.counting_cycles(edges, [(20e-9, 30e-9)], 5.5 * T)


P = 100e-12


def test_setup_margin_to_the_edge_after_the_launching_one():
    clock = 1e-9 + P * np.arange(40)
    launch = clock[[4, 8, 12]] + 30e-12
    inputs = launch + 40e-12
    assert divider.setup_margins(inputs, launch, clock) == pytest.approx([30e-12] * 3, abs=1e-16)
    assert divider.setup_margins(inputs[::-1], launch[::-1], clock[::-1]) == pytest.approx([30e-12] * 3,
                                                                                         abs=1e-16)


def test_a_late_input_has_a_negative_margin_and_the_worst_is_found():
    clock = 1e-9 + P * np.arange(40)
    launch = clock[[4, 8]] + 30e-12
    inputs = np.array([launch[0] + 20e-12, launch[1] + 100e-12])
    margins = divider.setup_margins(inputs, launch, clock)
    assert margins == pytest.approx([50e-12, -30e-12], abs=1e-16)
    assert np.min(divider.setup_margins(inputs[::-1], launch, clock)) == pytest.approx(-30e-12, abs=1e-16)


def test_setup_margin_refuses_missing_edges():
    clock = 1e-9 + P * np.arange(40)
    launch = clock[[4, 8]] + 30e-12
    with pytest.raises(MeasurementError):
        divider.setup_margins([], launch, clock)
    with pytest.raises(MeasurementError):
        divider.setup_margins([0.5e-9], launch, clock)
    with pytest.raises(MeasurementError):
        divider.setup_margins([launch[1] + 10e-12], launch, clock[:9])


def test_bisection_steps_to_the_threshold():
    calls = []

    def passes(x):
        calls.append(x)
        return x <= 7.3

    assert divider.bisect(passes, 5.0, 9.0, 4) == (7.25, 7.5)
    assert calls == [9.0, 7.0, 8.0, 7.5, 7.25]


def test_bisection_without_a_failing_top_or_range_fails():
    with pytest.raises(divider.AboveSearch):
        divider.bisect(lambda x: True, 5.0, 9.0, 4)
    with pytest.raises(MeasurementError) as empty:
        divider.bisect(lambda x: False, 5.0, 5.0, 4)
    assert not isinstance(empty.value, divider.AboveSearch)
    with pytest.raises(MeasurementError):
        divider.bisect(lambda x: False, 9.0, 5.0, 4)
    with pytest.raises(MeasurementError):
        divider.bisect(lambda x: False, 5.0, 9.0, 0)


CASES = pathlib.Path(__file__).resolve().parent / "cases"


def release_delays(name):
    table = np.loadtxt(CASES / name, delimiter=",", ndmin=2)
    return {int(seed): delay * 1e-12 for seed, delay in table}


def test_pair_skews_of_the_design_seeds():
    print("pair skews of the design seeds from a table with pair 7/8 6 ps apart")
    delays = release_delays("divider_delays.csv")
    skews = divider.pair_skews(delays, range(1, 17))
    assert skews * 1e12 == pytest.approx([1.5, 3.0, 0.5, 6.0, 0.0, 2.0, 2.0, 0.5])
    assert int(np.argmax(skews)) == 3


def test_pair_skews_in_both_orders():
    print("pair skews with the late instance first and second, and the worst pair first and last")
    early, late = {1: 1.0e-9, 2: 1.004e-9, 3: 1.0e-9, 4: 1.001e-9}, {1: 1.004e-9, 2: 1.0e-9, 3: 1.001e-9, 4: 1.0e-9}
    for delays in (early, late):
        assert divider.pair_skews(delays, [1, 2, 3, 4]) * 1e12 == pytest.approx([4.0, 1.0])
    swapped = {1: 1.0e-9, 2: 1.001e-9, 3: 1.0e-9, 4: 1.004e-9}
    assert np.max(divider.pair_skews(swapped, [1, 2, 3, 4])) == pytest.approx(4e-12)


def test_pair_skews_refuse_bad_input():
    print("pair skews with a missing seed, a broken pair and a garbled delay")
    delays = release_delays("divider_delays.csv")
    with pytest.raises(MeasurementError):
        divider.pair_skews({k: v for k, v in delays.items() if k != 6}, range(1, 17))
    for seeds in ([1, 2, 3], [2, 3], [1, 3], []):
        with pytest.raises(MeasurementError):
            divider.pair_skews(delays, seeds)
    with pytest.raises(MeasurementError):
        divider.pair_skews(release_delays("divider_delays_garbled.csv"), [1, 2, 3, 4])


def test_skew_sigma_of_the_judging_seeds():
    print("judging seeds 1 ps either side of their mean: sigma sqrt(16/15) ps, 3 sqrt(2) sigma 4.38 ps")
    delays = release_delays("divider_delays.csv")
    sigma, figure = divider.skew_sigma([delays[seed] for seed in range(17, 33)])
    assert sigma * 1e12 == pytest.approx(np.sqrt(16 / 15))
    assert figure * 1e12 == pytest.approx(4.382, abs=1e-3)


def test_skew_sigma_ignores_the_mean_and_follows_the_spread():
    print("sigma of shifted, reversed and doubled delays")
    values = np.array([1.0, 3.0, 2.0, 6.0]) * 1e-12
    sigma = divider.skew_sigma(values)[0]
    assert divider.skew_sigma(values + 1e-9)[0] == pytest.approx(sigma)
    assert divider.skew_sigma(values[::-1])[0] == pytest.approx(sigma)
    assert divider.skew_sigma(2 * values)[0] == pytest.approx(2 * sigma)
    assert divider.skew_sigma([0.0, 2e-12])[1] == pytest.approx(6e-12)


def test_skew_sigma_refuses_bad_input():
    print("sigma of one delay, no delays, a garbled table and a nested list")
    for values in ([1e-9], [], [[1e-9, 2e-9]]):
        with pytest.raises(MeasurementError):
            divider.skew_sigma(values)
    with pytest.raises(MeasurementError):
        divider.skew_sigma(list(release_delays("divider_delays_garbled.csv").values()))
