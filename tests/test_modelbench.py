"""Model bench measurement tests"""

import numpy as np
import pytest

from skirl import model, modelbench
from skirl.waveform import MeasurementError


F_FILTER = np.logspace(4, 10, 121)
F_REGULATOR = np.logspace(6, 10, 81)


def test_filter_fit_of_the_nominal_network():
    print("fitting the nominal filter")
    admittance = modelbench.filter_admittance(F_FILTER, 2.8e3, 70e-12, 1e-12)
    r, c1, c2 = modelbench.fit_filter(F_FILTER, admittance)
    assert r == pytest.approx(2.8e3, rel=1e-4)
    assert c1 == pytest.approx(70e-12, rel=1e-4)
    assert c2 == pytest.approx(1e-12, rel=1e-4)


def test_filter_fit_tells_c1_from_c2():
    print("fitting a filter with a small C1 and a large C2")
    admittance = modelbench.filter_admittance(F_FILTER, 3.36e3, 7e-12, 2.4e-12)
    r, c1, c2 = modelbench.fit_filter(F_FILTER, admittance)
    assert (r, c1, c2) == pytest.approx((3.36e3, 7e-12, 2.4e-12), rel=1e-4)


def test_filter_fit_refuses_other_networks():
    print("fitting networks that are not the filter")
    with pytest.raises(MeasurementError):
        modelbench.fit_filter(F_FILTER, np.full(F_FILTER.size, 1 / 2.8e3, dtype=complex))
    # a series RC, with no C2, has no capacitive admittance at the top
    s = 2j * np.pi * F_FILTER
    with pytest.raises(MeasurementError):
        modelbench.fit_filter(F_FILTER, s * 70e-12 / (1 + s * 2.8e3 * 70e-12))
    # a parallel RC beside the network leaves a misfit
    with pytest.raises(MeasurementError):
        modelbench.fit_filter(F_FILTER, modelbench.filter_admittance(F_FILTER, 2.8e3, 70e-12, 1e-12)
                              + 1 / 50e3 / (1 + s * 50e3 * 1e-12))


def test_filter_fit_refuses_garbled_data():
    print("fitting garbled filter data")
    admittance = modelbench.filter_admittance(F_FILTER, 2.8e3, 70e-12, 1e-12)
    bad = admittance.copy()
    bad[10] = np.nan
    with pytest.raises(MeasurementError):
        modelbench.fit_filter(F_FILTER, bad)
    with pytest.raises(MeasurementError):
        modelbench.fit_filter(F_FILTER[::-1], admittance)
    with pytest.raises(MeasurementError):
        modelbench.fit_filter(F_FILTER, admittance[:-1])
    with pytest.raises(MeasurementError):
        modelbench.fit_filter(F_FILTER[:4], admittance[:4])


def test_pole_pair_fit_of_a_known_response():
    print("fitting a 300 MHz pole pair")
    response = modelbench.pole_pair(F_REGULATOR, 0.98, 300e6, 0.6)
    k, f0, q, worst = modelbench.fit_pole_pair(F_REGULATOR, response)
    assert k == pytest.approx(0.98, rel=1e-4)
    assert f0 == pytest.approx(300e6, rel=1e-4)
    assert q == pytest.approx(0.6, rel=1e-4)
    assert worst < 1e-6


def test_pole_pair_fit_of_a_peaked_response():
    print("fitting a peaked 150 MHz pole pair")
    response = modelbench.pole_pair(F_REGULATOR, 1.02, 150e6, 1.5)
    k, f0, q, _ = modelbench.fit_pole_pair(F_REGULATOR, response)
    assert (k, f0, q) == pytest.approx((1.02, 150e6, 1.5), rel=1e-4)


def test_pole_pair_polynomials_give_the_same_response():
    print("comparing the polynomials with the pole pair")
    numerator, denominator = modelbench.pole_pair_polynomials(0.97, 250e6, 0.8)
    s = 2j * np.pi * F_REGULATOR
    direct = np.polyval(numerator, s) / np.polyval(denominator, s)
    assert np.allclose(direct, modelbench.pole_pair(F_REGULATOR, 0.97, 250e6, 0.8), rtol=1e-9)


def test_pole_pair_fit_refuses_a_response_it_does_not_fit():
    print("fitting a single pole with a zero, and an inverted response")
    s = 2j * np.pi * F_REGULATOR
    # a pole pair with a zero at the pole frequency behaves as one pole
    w = 2 * np.pi * 100e6
    with pytest.raises(MeasurementError):
        modelbench.fit_pole_pair(F_REGULATOR, (1 + s / (0.2 * w)) / (1 + s / w) ** 2)
    with pytest.raises(MeasurementError):
        modelbench.fit_pole_pair(F_REGULATOR, -modelbench.pole_pair(F_REGULATOR, 1.0, 300e6, 0.7))


def test_pole_pair_fit_refuses_garbled_data():
    print("fitting garbled regulator data")
    response = modelbench.pole_pair(F_REGULATOR, 0.98, 300e6, 0.6)
    bad = response.copy()
    bad[3] = np.inf
    with pytest.raises(MeasurementError):
        modelbench.fit_pole_pair(F_REGULATOR, bad)
    with pytest.raises(MeasurementError):
        modelbench.fit_pole_pair(F_REGULATOR, response[:10])
    with pytest.raises(MeasurementError):
        modelbench.fit_pole_pair(F_REGULATOR[F_REGULATOR > 2e9], response[F_REGULATOR > 2e9])


@pytest.mark.parametrize("order", [1, -1])
def test_current_range_picks_the_ends_in_either_order(order):
    print("picking the lowest and highest pump current")
    currents = {1: (13.0e-6, 13.4e-6), 2: (12.1e-6, 14.2e-6), 3: (13.9e-6, 12.8e-6), 4: (13.1e-6, 13.3e-6)}
    currents = dict(list(currents.items())[::order])
    low, high = modelbench.current_range(currents)
    assert low == (2, 12.1e-6)
    assert high == (2, 14.2e-6)
    currents[3] = (11.0e-6, 14.5e-6)[::order]
    low, high = modelbench.current_range(currents)
    assert low == (3, 11.0e-6)
    assert high == (3, 14.5e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_current_three_sigma_takes_the_wider_direction(swap):
    # UP sits 2 % high on every seed, DN swings 1 % either side of nominal
    nominal = (10e-6, 20e-6)
    currents = {17: (10.2e-6, 19.8e-6), 18: (10.2e-6, 20.2e-6), 19: (10.2e-6, 19.8e-6), 20: (10.2e-6, 20.2e-6)}
    if swap:
        nominal = nominal[::-1]
        currents = {seed: pair[::-1] for seed, pair in currents.items()}
    direction, mean, sigma, figure = modelbench.current_three_sigma(nominal, currents)
    assert direction == ("UP" if swap else "DN")
    assert mean == pytest.approx(0.0, abs=1e-9)
    assert sigma == pytest.approx(np.std([-1.0, 1.0, -1.0, 1.0], ddof=1))
    assert figure == pytest.approx(3 * sigma)


def test_current_three_sigma_of_a_low_current():
    direction, mean, sigma, figure = modelbench.current_three_sigma(
        (10e-6, 10e-6), {17: (9.6e-6, 10e-6), 18: (9.4e-6, 10e-6), 19: (9.5e-6, 10e-6)})
    assert direction == "UP"
    assert mean == pytest.approx(-5.0)
    assert sigma == pytest.approx(1.0)
    assert figure == pytest.approx(8.0)


@pytest.mark.parametrize("nominal, currents", [((10e-6, 10e-6), {17: (10e-6, 10e-6)}),
                                               ((0.0, 10e-6), {17: (10e-6, 10e-6), 18: (10e-6, 10e-6)}),
                                               ((10e-6,), {17: (10e-6, 10e-6), 18: (10e-6, 10e-6)}),
                                               ((10e-6, 10e-6), {17: (10e-6,), 18: (10e-6,)}),
                                               ((10e-6, 10e-6), {17: (np.nan, 10e-6), 18: (10e-6, 10e-6)})])
def test_current_three_sigma_refuses_bad_currents(nominal, currents):
    with pytest.raises(MeasurementError):
        modelbench.current_three_sigma(nominal, currents)


def test_current_range_refuses_bad_currents():
    print("picking from missing and garbled currents")
    with pytest.raises(MeasurementError):
        modelbench.current_range({})
    with pytest.raises(MeasurementError):
        modelbench.current_range({1: (13e-6, np.nan)})
    with pytest.raises(MeasurementError):
        modelbench.current_range({1: (13e-6, -13e-6)})
    with pytest.raises(MeasurementError):
        modelbench.current_range({1: (13e-6,)})


def test_trajectory_error_of_a_known_offset():
    print("comparing trajectories that differ by 9 ps")
    t = np.arange(100) * 4e-9
    errors = 150e-12 * np.exp(-t / 100e-9)
    assert modelbench.trajectory_error(t, errors + 9e-12, errors, 150e-12) == pytest.approx(6.0, rel=1e-9)
    assert modelbench.trajectory_error(t, errors - 9e-12, errors, 150e-12) == pytest.approx(6.0, rel=1e-9)
    # the largest difference counts, wherever it lies and whichever way
    bump = errors.copy()
    bump[40] += 30e-12
    bump[60] -= 12e-12
    assert modelbench.trajectory_error(t, bump, errors, 150e-12) == pytest.approx(20.0, rel=1e-9)
    assert modelbench.trajectory_error(t, errors, bump, -150e-12) == pytest.approx(20.0, rel=1e-9)


def test_trajectory_error_refuses_bad_input():
    print("comparing garbled trajectories")
    t = np.arange(20) * 4e-9
    errors = np.zeros(20)
    with pytest.raises(MeasurementError):
        modelbench.trajectory_error(t, errors, errors[:-1], 150e-12)
    bad = errors.copy()
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        modelbench.trajectory_error(t, bad, errors, 150e-12)
    with pytest.raises(MeasurementError):
        modelbench.trajectory_error(t[::-1], errors, errors, 150e-12)
    with pytest.raises(MeasurementError):
        modelbench.trajectory_error(t, errors, errors, 0.0)
    with pytest.raises(MeasurementError):
        modelbench.trajectory_error(t[:5], errors[:5], errors[:5], 150e-12)


def plan_loop():
    pole = 2 * np.pi * 300e6
    return model.Loop(13.2e-6, 16.5e9, 14, regulator=((pole ** 2,), (1.0, pole / 0.7, pole ** 2)),
                      delay=52e-12)


def test_compare_settling_matches_the_model_itself():
    print("comparing the model with its own trajectory")
    loop = plan_loop()
    feedback = 1.8e-9 + np.arange(160) * 4e-9
    errors = loop.cycle_errors(feedback.size, 148e-12)
    percent, expected = modelbench.compare_settling(loop, feedback, errors)
    assert percent < 0.05
    assert np.allclose(expected, errors, atol=0.05e-12)


def test_compare_settling_sees_a_slower_loop():
    print("comparing the model with a loop of half the pump current")
    loop = plan_loop()
    slow = model.Loop(loop.icp / 2, loop.kvco, loop.ratio, regulator=loop.regulator, delay=loop.delay)
    feedback = 1.8e-9 + np.arange(160) * 4e-9
    errors = slow.cycle_errors(feedback.size, 150e-12)
    percent, _ = modelbench.compare_settling(loop, feedback, errors)
    assert percent > 10
    # and the other way round
    reverse, _ = modelbench.compare_settling(slow, feedback, loop.cycle_errors(feedback.size, 150e-12))
    assert reverse > 10


def test_compare_settling_sees_a_static_offset():
    print("comparing a run that settles 6 ps off")
    loop = plan_loop()
    feedback = 1.8e-9 + np.arange(160) * 4e-9
    errors = loop.cycle_errors(feedback.size, 150e-12)
    errors[1:] += 6e-12
    percent, _ = modelbench.compare_settling(loop, feedback, errors)
    assert percent == pytest.approx(4.0, abs=0.05)


def test_compare_settling_follows_the_model_offset():
    print("comparing a run that settles 4 ps off with a model offset by 4 ps")
    loop = plan_loop()
    feedback = 1.8e-9 + np.arange(160) * 4e-9
    shifted = model.Loop(loop.icp, loop.kvco, loop.ratio, regulator=loop.regulator, delay=loop.delay,
                         offset=4e-12)
    errors = shifted.cycle_errors(feedback.size, 150e-12)
    assert errors[-1] == pytest.approx(4e-12, abs=1e-12)
    percent, _ = modelbench.compare_settling(shifted, feedback, errors)
    assert percent < 0.05
    wrong, _ = modelbench.compare_settling(loop, feedback, errors)
    assert wrong > 2


def test_compare_settling_refuses_a_missing_edge():
    print("comparing a run that lost a feedback edge")
    loop = plan_loop()
    feedback = 1.8e-9 + np.arange(160) * 4e-9
    errors = loop.cycle_errors(feedback.size, 150e-12)
    with pytest.raises(MeasurementError):
        modelbench.compare_settling(loop, np.delete(feedback, 40), np.delete(errors, 40))


def test_path_shifts_of_a_known_offset():
    print("referring a 6 mV path difference through a gain of 0.8")
    vinput = np.linspace(0.46, 0.50, 21)
    lock = 0.8 * (vinput - 0.48) + 0.47
    shifts = modelbench.path_shifts(vinput, lock + 6e-3, lock, [0.465, 0.483])
    assert np.allclose(shifts, 7.5e-3, rtol=1e-9)
    shifts = modelbench.path_shifts(vinput, lock - 4e-3, lock, [0.47])
    assert shifts[0] == pytest.approx(-5e-3, rel=1e-9)


def test_path_shifts_refuse_garbled_sweeps():
    print("referring path differences from missing and garbled sweeps")
    vinput = np.linspace(0.46, 0.50, 21)
    lock = 0.8 * vinput
    with pytest.raises(MeasurementError):
        modelbench.path_shifts(vinput[:2], lock[:2], lock[:2], [0.47])
    with pytest.raises(MeasurementError):
        modelbench.path_shifts(vinput, np.append(lock[:-1], np.nan), lock, [0.47])
    with pytest.raises(MeasurementError):
        modelbench.path_shifts(vinput, lock, lock[:-1], [0.47])
    with pytest.raises(MeasurementError):
        modelbench.path_shifts(vinput, lock, lock, [0.52])
    with pytest.raises(MeasurementError):
        modelbench.path_shifts(vinput, lock, 0.5 - lock, [0.47])


@pytest.mark.parametrize("stuck", ["calibration", "lock"])
def test_path_shifts_refuse_a_path_that_does_not_regulate(stuck):
    print("referring a path difference with the %s path pinned" % stuck)
    vinput = np.linspace(0.46, 0.50, 21)
    following = 0.98 * vinput
    pinned = 0.568 + 0.01 * (vinput - 0.48)
    tap, lock = (pinned, following) if stuck == "calibration" else (following, pinned)
    with pytest.raises(modelbench.Unregulated, match=stuck):
        modelbench.path_shifts(vinput, tap, lock, [0.47, 0.48])
    assert modelbench.path_shifts(vinput, following, following, [0.47])[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_shift_picks_the_farthest_from_zero(order):
    print("picking the worst seed's path shift")
    seeds = dict(list({1: 2e-3, 2: -9e-3, 3: 6e-3, 4: 1e-3}.items())[::order])
    assert modelbench.worst_shift(1e-3, 0.5e-3, seeds) == ("seed 2", pytest.approx(-8.5e-3))
    seeds[3] = 12e-3
    assert modelbench.worst_shift(1e-3, 0.5e-3, seeds) == ("seed 3", pytest.approx(12.5e-3))
    assert modelbench.worst_shift(20e-3, 0.5e-3, seeds) == ("seed 3", pytest.approx(31.5e-3))
    assert modelbench.worst_shift(-20e-3, 0.0, {1: 1e-3}) == ("nominal", pytest.approx(-20e-3))


def test_worst_shift_refuses_missing_or_garbled_seeds():
    with pytest.raises(MeasurementError):
        modelbench.worst_shift(1e-3, 0.0, {})
    with pytest.raises(MeasurementError):
        modelbench.worst_shift(1e-3, 0.0, {1: np.nan})


@pytest.mark.parametrize("sign", [1, -1])
def test_precharge_budget_adds_the_buffer_and_the_path_shift(sign):
    print("precharge budget of a 1.5 mV buffer and a %+.1f mV shift" % (sign * 0.8))
    assert modelbench.precharge_budget(1.5e-3, sign * 0.8e-3) == pytest.approx(2.3e-3)
    assert modelbench.precharge_budget(0.0, sign * 4e-3) == pytest.approx(4e-3)


def test_precharge_budget_refuses_garbled_parts():
    for buffer, shift in ((-1e-3, 1e-3), (np.nan, 1e-3), (1e-3, np.inf)):
        with pytest.raises(MeasurementError):
            modelbench.precharge_budget(buffer, shift)


def test_lock_flag_delay_of_known_constants():
    print("lock flag after the acquisition wait and the lock windows")
    timing = dict(ACQUIRE_CYCLES=160, LOCK_WINDOW_CYCLES=32, LOCK_WINDOWS=2)
    assert modelbench.lock_flag_delay(timing) == pytest.approx(0.896e-6)
    timing["LOCK_WINDOWS"] = 3
    assert modelbench.lock_flag_delay(timing) == pytest.approx(1.024e-6)


def test_compare_settling_refuses_a_wrong_start():
    print("comparing a run that starts with the wrong sign")
    loop = plan_loop()
    feedback = 1.8e-9 + np.arange(160) * 4e-9
    with pytest.raises(MeasurementError):
        modelbench.compare_settling(loop, feedback, loop.cycle_errors(feedback.size, -150e-12))
    with pytest.raises(MeasurementError):
        modelbench.compare_settling(loop, feedback[:5], loop.cycle_errors(5, 150e-12))


def test_lock_kvco_is_the_slope_at_the_lock_point():
    print("taking Kvco at the lock point")
    fit = dict(f=np.array([-4e9, 16e9, 3.2e9]), v0=0.48, vreg_lock=0.5)
    assert modelbench.lock_kvco(fit) == pytest.approx(16e9 - 2 * 4e9 * 0.02)
    with pytest.raises(MeasurementError):
        modelbench.lock_kvco(dict(f=np.array([0.0, -1e9, 3e9]), v0=0.48, vreg_lock=0.5))


class RingRuns:
    """Ring runs of a corner, band b at tap c running at (1 + c / 8) GHz / (1.1 ** b)."""

    vdd = 0.7

    def __init__(self, runs):
        self.ring_cache = {}
        for band, code in runs:
            self.ring(band, code)

    def tap(self, code):
        return self.vdd * (0.54 + 0.036 * code)

    def ring(self, band, code):
        key = (band, code)
        if key not in self.ring_cache:
            self.ring_cache[key] = ((1 + code / 8) * 1e9 / 1.1 ** band, 1e-3, 0.4 + 0.05 * code)
        return self.ring_cache[key]


def test_plant_bands_use_every_run_of_a_chosen_band():
    corner = RingRuns([(4, 0), (4, 2), (4, 4), (4, 6)])
    bands = modelbench.plant_bands(corner, {4})
    assert list(bands[4].frequency) == pytest.approx([1e9 / 1.1 ** 4 * (1 + c / 8) for c in (0, 2, 4, 6)])
    assert list(bands[4].regulator_input) == pytest.approx([corner.tap(c) for c in (0, 2, 4, 6)])


@pytest.mark.parametrize("chosen, other", [({2}, 3), ({5}, 3)])
def test_plant_bands_scale_the_nearest_chosen_band_onto_a_tap4_run(chosen, other):
    corner = RingRuns([(other, 4)])
    bands = modelbench.plant_bands(corner, chosen)
    source = next(iter(chosen))
    # the scaled band passes through its own tap-4 run and keeps the chosen band's shape
    f4 = corner.ring(other, 4)[0]
    assert np.interp(0.6, bands[other].vreg, bands[other].frequency) == pytest.approx(f4)
    ratio = bands[other].frequency / bands[source].frequency
    assert ratio == pytest.approx(np.full(3, 1.1 ** (source - other)))


def test_plant_bands_copy_the_nearest_chosen_band_without_a_tap4_run():
    corner = RingRuns([(3, 4)])
    bands = modelbench.plant_bands(corner, {5})
    assert list(bands[7].frequency) == pytest.approx(list(bands[5].frequency))
    assert list(bands[0].vreg) == pytest.approx(list(bands[5].vreg))
    # no run was made for the copied bands, and band 3 keeps its own run
    assert sorted(corner.ring_cache) == [(3, 4), (5, 2), (5, 4), (5, 6)]
    assert np.interp(0.6, bands[3].vreg, bands[3].frequency) == pytest.approx(corner.ring(3, 4)[0])


def test_unmeasured_bands_are_those_without_a_tap4_run():
    cache = {(2, 4): None, (3, 4): None, (5, 2): None, (5, 6): None}
    assert modelbench.unmeasured_bands([3, 2], cache) == []
    assert modelbench.unmeasured_bands([3, 5, 2, 5], cache) == [5]
    assert modelbench.unmeasured_bands([7, 3, 0], cache) == [0, 7]


@pytest.mark.parametrize("ran", [[], [3, 8], [-1], [3, "4"], None])
def test_unmeasured_bands_refuse_missing_or_garbled_codes(ran):
    with pytest.raises((modelbench.waveform.MeasurementError, TypeError)):
        modelbench.unmeasured_bands(ran, {(3, 4): None})


class SolverCorner:
    """Corner stand-in whose runs fail under the given solver lines."""

    def __init__(self, failing):
        self.failing = failing
        self.tried = []

    def timed(self, name, deck, data, stop):
        self.tried.append((name, deck))
        if deck in self.failing:
            raise modelbench.spice.SimulationError("%s: Error: Transient op failed, timestep too small" % name)
        return {"deck": deck}


def solver_attempts(monkeypatch, failing):
    from skirl import corner as corners
    stand_in = SolverCorner(failing)
    corner = object.__new__(corners.Corner)
    corner.timed = stand_in.timed
    blocks = object.__new__(modelbench.Blocks)
    blocks.corner = corner
    monkeypatch.setattr(corners, "fill", lambda template, solver, **fields: solver)
    blocks.converged("regulator_dc", "model_regulator_dc.sp", {}, "regulator.dat", 0.5)
    return [(name, deck.splitlines()[-1]) for name, deck in stand_in.tried]


def test_regulator_solvers_in_turn(monkeypatch):
    failing = {".options klu", ".options klu\n.nodeset v(vreg)=0.5", ".nodeset v(vreg)=0.5"}
    assert solver_attempts(monkeypatch, failing) == [
        ("regulator_dc_0", ".options klu"), ("regulator_dc_1", ".nodeset v(vreg)=0.5"),
        ("regulator_dc_2", ".nodeset v(vreg)=0.5"), ("regulator_dc_3", ".options klu rshunt=1e9")]
    assert solver_attempts(monkeypatch, set()) == [("regulator_dc_0", ".options klu")]


def test_regulator_run_fails_when_every_solver_fails(monkeypatch):
    failing = {".options klu", ".options klu\n.nodeset v(vreg)=0.5", ".nodeset v(vreg)=0.5",
               ".options klu rshunt=1e9"}
    with pytest.raises(modelbench.spice.SimulationError):
        solver_attempts(monkeypatch, failing)


def test_seed_pump_runs_start_from_the_nominal_operating_point(monkeypatch):
    calls = []

    def nominal_run(settings, seed, trim, vctrl, workdir):
        calls.append(("nominal", trim, vctrl, None))
        return "v(a) = %g\nup_amps = 1e-05\ndn_amps = 2e-05\n" % (trim + vctrl)

    def seed_run(settings, seed, trim, vctrl, workdir, nodeset=None):
        calls.append((seed, trim, vctrl, nodeset))
        return 3e-05, 4e-05

    monkeypatch.setattr(modelbench.pump, "currents_run", nominal_run)
    monkeypatch.setattr(modelbench.pump, "read_nodes", lambda text: {"a": float(text.split()[2])})
    monkeypatch.setattr(modelbench.pump, "seed_currents", seed_run)
    blocks = object.__new__(modelbench.Blocks)
    blocks.settings, blocks.workdir, blocks.pump_nodes = {}, None, {}
    blocks.corner = type("Corner", (), {"cpu": {}})()
    points = [(5, 0.49), (6, 0.51)]
    assert blocks.pump_currents(points) == [(1e-05, 2e-05), (1e-05, 2e-05)]
    assert blocks.pump_currents(points, seed=8) == [(3e-05, 4e-05), (3e-05, 4e-05)]
    assert calls[2] == (8, 5, 0.49, {"a": 5.49}) and calls[3] == (8, 6, 0.51, {"a": 6.51})
