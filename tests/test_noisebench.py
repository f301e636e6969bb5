"""Noise bench measurement tests"""

import pathlib

import numpy as np
import pytest

from skirl import model, noisebench
from skirl.waveform import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F0 = 3.5e9
PERIOD = 1 / F0
QMAX = 4e-15


def sine_ring_edges(kicks, charge, stop, isf, nodes=8):
    """Rising and falling zero crossings of an eight-phase ring kicked at the given times.

    The excess phase steps by isf(theta) charge / QMAX at each kick, where
    theta is the phase of node 0, v0 = cos(theta).
    """
    steps = []
    excess = 0.0
    for t in kicks:
        theta = 2 * np.pi * F0 * t + excess
        step = isf(theta) * charge / QMAX
        steps.append((t, step))
        excess += step
    rising, falling = [], []
    for node in range(nodes):
        lag = 2 * np.pi * node / nodes
        for target, out in ((-np.pi / 2, rising), (np.pi / 2, falling)):
            edges = []
            m = 0
            while True:
                goal = target + lag + 2 * np.pi * m
                t = goal / (2 * np.pi * F0)
                for kick, step in steps:
                    if t > kick:
                        t -= step / (2 * np.pi * F0)
                if t > stop:
                    break
                if t > 0:
                    edges.append(t)
                m += 1
            out.append(np.array(edges))
    return rising, falling


def test_isf_of_a_sine_oscillator():
    print("kicking an ideal sine ring at 24 phases")
    kicks = 1.5e-9 + np.arange(24) * (2 + 1 / 24) * PERIOD
    charge = 0.05e-15
    stop = kicks[-1] + 5 * PERIOD
    rising, falling = sine_ring_edges(kicks, charge, stop, lambda theta: -np.sin(theta))
    still_rising, still_falling = sine_ring_edges(kicks, 0.0, stop, lambda theta: -np.sin(theta))
    phase, sensitivity = noisebench.impulse_sensitivity(rising[0], rising + falling,
                                                        still_rising + still_falling, kicks, charge, PERIOD)
    # from the rising crossing of node 0 (theta = -pi/2) the ISF is cos(2 pi x)
    expected = np.cos(2 * np.pi * phase) / QMAX
    assert np.max(np.abs(sensitivity - expected)) < 0.02 / QMAX
    assert sensitivity[np.argmin(np.abs(phase - 0.0))] > 0.9 / QMAX
    assert sensitivity[np.argmin(np.abs(phase - 0.5))] < -0.9 / QMAX


def test_isf_ignores_a_drift_common_to_both_runs():
    kicks = 1.5e-9 + np.arange(24) * (2 + 1 / 24) * PERIOD
    stop = kicks[-1] + 5 * PERIOD
    rising, falling = sine_ring_edges(kicks, 0.05e-15, stop, lambda theta: 0.5 - np.sin(theta))
    still_rising, still_falling = sine_ring_edges(kicks, 0.0, stop, lambda theta: 0.0)

    def drift(sets):
        return [e + 1e-5 * (e - 1e-9) ** 2 / 1e-9 for e in sets]

    phase, sensitivity = noisebench.impulse_sensitivity(
        rising[0], drift(rising + falling), drift(still_rising + still_falling), kicks, 0.05e-15, PERIOD)
    assert np.max(np.abs(sensitivity - (0.5 + np.cos(2 * np.pi * phase)) / QMAX)) < 0.02 / QMAX


def test_isf_needs_edges_around_every_kick():
    kicks = 1.5e-9 + np.arange(24) * (2 + 1 / 24) * PERIOD
    stop = kicks[-1] - 3 * PERIOD
    rising, falling = sine_ring_edges(kicks, 0.05e-15, stop, lambda theta: -np.sin(theta))
    still_rising, still_falling = sine_ring_edges(kicks, 0.0, stop, lambda theta: 0.0)
    with pytest.raises(MeasurementError):
        noisebench.impulse_sensitivity(still_rising[0], rising + falling, still_rising + still_falling,
                                       kicks, 0.05e-15, PERIOD)
    with pytest.raises(MeasurementError):
        noisebench.impulse_sensitivity(still_rising[0], rising + falling, still_rising + still_falling,
                                       kicks, 0.0, PERIOD)
    with pytest.raises(MeasurementError):
        noisebench.impulse_sensitivity(still_rising[0], rising + falling, still_rising[:-1] + still_falling,
                                       kicks, 0.05e-15, PERIOD)


def test_white_ring_noise_integrates_to_the_known_jitter():
    print("integrating a ring spectrum from a flat ISF and white noise")
    f = np.logspace(3, 9, 121)
    x = np.linspace(0, 1, 32, endpoint=False)
    h = np.full(24, 2e14)
    white = {"device": np.full(x.size, 1e-24)}
    flicker = {"device": np.full((x.size, f.size), 1e-300)}
    psd = noisebench.ring_phase_noise(f, np.linspace(0, 1, 24, endpoint=False), h, x, white, flicker)
    a = 8 * (2e14) ** 2 * 1e-24 / (2 * np.pi) ** 2
    assert psd == pytest.approx(a / f ** 2, rel=1e-6)
    expected = np.sqrt(a * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * F0)
    assert model.integrated_jitter(f, psd, F0) == pytest.approx(expected, rel=3e-3)


def test_flicker_needs_a_dc_term_of_the_isf():
    f = np.logspace(3, 9, 13)
    x = np.linspace(0, 1, 32, endpoint=False)
    kicks = np.linspace(0, 1, 64, endpoint=False)
    white = {"device": np.zeros(x.size)}
    flicker = {"device": np.tile(1e-20 / f, (x.size, 1))}
    balanced = noisebench.ring_phase_noise(f, kicks, np.cos(2 * np.pi * kicks) * 1e14, x, white, flicker)
    offset = noisebench.ring_phase_noise(f, kicks, (0.5 + np.cos(2 * np.pi * kicks)) * 1e14, x, white, flicker)
    assert np.all(balanced < 1e-6 * offset)
    assert offset == pytest.approx(8 * (0.5e14) ** 2 * 1e-20 / f / (2 * np.pi * f) ** 2, rel=1e-3)


def test_phase_modulation_of_known_edges():
    print("recovering a 20 MHz edge modulation of 1.5 ps")
    fm = 20e6
    amplitude, angle = 1.5e-12, 0.7
    sets = []
    for node in range(8):
        ideal = 3e-9 + node * PERIOD / 8 + np.arange(int(50e-9 / PERIOD)) * PERIOD
        sets.append(ideal + amplitude * np.cos(2 * np.pi * fm * ideal + angle))
    phasor = noisebench.phase_modulation(sets, fm, PERIOD)
    assert abs(phasor) == pytest.approx(amplitude, rel=1e-3)
    assert np.angle(phasor) == pytest.approx(angle, abs=2e-3)


def test_tone_fit_of_a_few_delay_samples():
    t = 2e-9 + np.arange(5) * 4e-9
    delay = 60e-12 + 0.4e-12 * np.cos(2 * np.pi * 20e6 * t - 1.1)
    phasor = noisebench.tone_fit(t, delay, 20e6, slope=False)
    assert abs(phasor) == pytest.approx(0.4e-12, rel=1e-6)
    assert np.angle(phasor) == pytest.approx(-1.1, abs=1e-6)
    with pytest.raises(MeasurementError):
        noisebench.tone_fit(t[:2], delay[:2], 20e6)


def test_ripple_tie_of_a_known_phase_modulation():
    loop = model.Loop.at_corner(13.2e-6, 16.5e9, 14, regulator=((2 * np.pi * 300e6,), (1, 2 * np.pi * 300e6)))
    error = abs(loop.transfer("oscillator", np.array([20e6]))[0])
    # 0.01 rad/mV of free-running ring phase, 5 mV peak
    ring_gain = 10.0
    expected = 2 * ring_gain * 5e-3 * error / (2 * np.pi * 3.5e9)
    assert noisebench.ripple_tie(loop, ring_gain, 0.0, 5e-3) == pytest.approx(expected, rel=1e-9)
    # a delay of 1 ps/mV in phase with it adds to the output phase through the loop
    both = noisebench.ripple_tie(loop, ring_gain, 1e-9, 5e-3)
    delay_only = noisebench.ripple_tie(loop, 0.0, 1e-9, 5e-3)
    assert delay_only > 0
    assert both <= noisebench.ripple_tie(loop, ring_gain, 0.0, 5e-3) + delay_only + 1e-18


def test_read_noise_case():
    vectors = noisebench.read_noise(CASES / "noise_good.txt")
    assert vectors["frequency"] == pytest.approx([1e3, 1e6, 1e9])
    ring = noisebench.summed(vectors, lambda d: "xring." in d)
    assert ring[0] == pytest.approx([3e-24, 1.002e-24, 1e-24])
    assert ring[1][0] == pytest.approx(2e-24)
    assert set(noisebench.device_noise(vectors, lambda d: True)) == {"n.xring.xstage0.nmainp_p",
                                                                       "n.xregulator.npass"}
    with pytest.raises(MeasurementError):
        noisebench.summed(vectors, lambda d: "xpump." in d)


def test_read_noise_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        noisebench.read_noise(tmp_path / "none.raw")
    with pytest.raises(MeasurementError):
        noisebench.read_noise(CASES / "noise_garbled.txt")
    (tmp_path / "short.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\n")
    with pytest.raises(MeasurementError):
        noisebench.read_noise(tmp_path / "short.raw")


def test_ring_roles_match_across_stages_and_sides():
    assert noisebench.ring_role("n.xring.xstage2.nmainn_p") == noisebench.ring_role("n.xring.xstage0.nmainp_p")
    assert noisebench.ring_role("n.xring.xstage3.noutn_switch1") == "n.xring.noutp_switch1"
    assert noisebench.ring_role("n.xring.xstage1.nlatchp_n") != noisebench.ring_role("n.xring.xstage1.nlatchp_p")


def test_worst_corner_in_both_orders():
    assert noisebench.worst_corner({"tt": 3.1, "ss": 4.2, "ff": 2.9}) == ("ss", 4.2)
    assert noisebench.worst_corner({"ff": 2.9, "ss": 4.2, "tt": 3.1}) == ("ss", 4.2)
    assert noisebench.worst_corner({"ss": 2.0, "tt": 3.0}) == ("tt", 3.0)
    with pytest.raises(MeasurementError):
        noisebench.worst_corner({})
    with pytest.raises(MeasurementError):
        noisebench.worst_corner({"tt": float("nan")})


def test_filter_table_picks_the_worst_corner_in_both_orders():
    first = noisebench.filter_table([CASES / "filters_tt.csv", CASES / "filters_ss.csv"])
    second = noisebench.filter_table([CASES / "filters_ss.csv", CASES / "filters_tt.csv"])
    assert first == second
    assert first[1.0] == ("ss", 5.2)
    assert first[2.0] == ("tt", 4.1)
    with pytest.raises(MeasurementError):
        noisebench.filter_table([CASES / "filters_garbled.csv"])
    with pytest.raises(MeasurementError):
        noisebench.filter_table([CASES / "filters_none.csv"])


def test_flicker_corner_of_a_known_spectrum():
    f = np.logspace(3, 9, 601)
    white = 1e-2 / f ** 2
    psd = white + 1e3 / f ** 3
    # flicker equals white at 100 kHz
    assert noisebench.flicker_corner(f, psd, white) == pytest.approx(1e5, rel=0.03)
    assert noisebench.flicker_corner(f, white, white) == f[0]


def test_pull_up_roles_take_the_supply_isf():
    f = np.logspace(3, 9, 13)
    x = np.linspace(0, 1, 32, endpoint=False)
    kicks = np.linspace(0, 1, 20, endpoint=False)
    white = {"n.xring.nmainp_p": np.full(x.size, 1e-24), "n.xring.nmainp_n": np.full(x.size, 3e-24)}
    flicker = {role: np.full((x.size, f.size), 1e-300) for role in white}
    both = noisebench.ring_phase_noise(f, kicks, np.full(20, 1e14), x, white, flicker,
                                       supply_isf=(kicks, np.full(20, 2e14)))
    expected = 8 * ((1e14) ** 2 * 3e-24 + (2e14) ** 2 * 1e-24) / (2 * np.pi * f) ** 2
    assert both == pytest.approx(expected, rel=1e-9)
    assert noisebench.pull_up("n.xring.nlatchp_p") and not noisebench.pull_up("n.xring.noutp_switch0")


def ladder(monkeypatch, failing, seeds_first=False):
    """Attempts of a noise deck whose operating point fails under the given solver lines."""
    tried = []

    def simulate(name, solver):
        tried.append((name, solver))
        if solver in failing:
            raise noisebench.spice.SimulationError("%s: Error: Transient op failed, timestep too small" % name)
        return ""

    corner = object.__new__(noisebench.NoiseCorner)
    monkeypatch.setattr(corner, "simulate", simulate, raising=False)
    monkeypatch.setattr(noisebench, "fill", lambda template, solver, **fields: solver)
    corner.converged("pump", "noise_pump.sp", {}, (".nodeset v(a)=1",), seeds_first=seeds_first)
    return tried


def test_noise_deck_solvers_in_turn(monkeypatch):
    tried = ladder(monkeypatch, {"", ".nodeset v(a)=1", ".options rshunt=1e12"})
    assert tried == [("pump_0", ""), ("pump_1", ".nodeset v(a)=1"), ("pump_2", ".options rshunt=1e12"),
                     ("pump_3", ".options rshunt=1e9")]
    assert ladder(monkeypatch, set()) == [("pump_0", "")]
    assert ladder(monkeypatch, {""}) == [("pump_0", ""), ("pump_1", ".nodeset v(a)=1")]


def test_seeded_noise_deck_tries_its_seeds_first(monkeypatch):
    assert ladder(monkeypatch, set(), seeds_first=True) == [("pump_0", ".nodeset v(a)=1")]
    tried = ladder(monkeypatch, {".nodeset v(a)=1"}, seeds_first=True)
    assert tried == [("pump_0", ".nodeset v(a)=1"), ("pump_1", "")]
    tried = ladder(monkeypatch, {"", ".nodeset v(a)=1", ".options rshunt=1e12"}, seeds_first=True)
    assert [solver for _, solver in tried] == [".nodeset v(a)=1", "", ".options rshunt=1e12", ".options rshunt=1e9"]


def test_noise_deck_fails_when_every_solver_fails(monkeypatch):
    every = {"", ".nodeset v(a)=1", ".options rshunt=1e12", ".options rshunt=1e9"}
    with pytest.raises(noisebench.spice.SimulationError):
        ladder(monkeypatch, every)
    with pytest.raises(noisebench.spice.SimulationError):
        ladder(monkeypatch, every, seeds_first=True)


def test_kicks_step_through_the_cycle():
    corner = object.__new__(noisebench.NoiseCorner)
    times, sources = corner.kicks(PERIOD)
    assert times.size == noisebench.KICKS
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, noisebench.KICK_SPACING * PERIOD))
    phases = np.mod((times - times[0]) / PERIOD, 1.0)
    step = 2.0 / noisebench.KICKS
    assert np.sort(phases[0::2]) == pytest.approx(np.arange(noisebench.KICKS // 2) * step, abs=1e-9)
    assert np.sort(phases[1::2]) == pytest.approx(np.arange(noisebench.KICKS // 2) * step + step / 2, abs=1e-9)
    ground, supply = sources.splitlines()
    assert ground.startswith("Ikick_ground 0 n0 pwl(") and supply.startswith("Ikick_vreg vreg n0 pwl(")
    values = np.array(ground[ground.index("(") + 1:-1].split(), dtype=float).reshape(-1, 2)
    charge = np.trapezoid(values[:, 1], values[:, 0])
    assert charge == pytest.approx(noisebench.KICKS // 2 * noisebench.KICK_CHARGE, rel=1e-4)


def test_point_guess_sets_buffer_outputs_from_held_nodes():
    state = {"n0": 0.1, "n3": 0.4, "sense0": 1e-4, "sense7": 2e-4, "vreg": 0.48, "ph0": 0.48, "ph1": 0.0,
             "xring.xstage0.outp_pullup": 0.46, "n10": 0.3}
    volts = [0.45, 0.02, 0.3, 0.1, 0.03, 0.46, 0.2, 0.25]
    guess = noisebench.point_guess(state, volts, 0.48)
    assert "n0" not in guess and "n3" not in guess and "sense0" not in guess and "sense7" not in guess
    assert guess["vreg"] == 0.48 and guess["xring.xstage0.outp_pullup"] == 0.46 and guess["n10"] == 0.3
    assert [guess["ph%d" % k] for k in range(8)] == [0.0, 0.48, 0.0, 0.48, 0.48, 0.0, 0.48, 0.0]
    with pytest.raises(MeasurementError):
        noisebench.point_guess(state, volts[:7], 0.48)


def test_ring_noise_fails_without_the_operating_point(monkeypatch, tmp_path):
    corner = object.__new__(noisebench.NoiseCorner)
    corner.settings = dict(header="header.spice", netlist="cells.spice", vdd=0.7)
    corner.workdir = tmp_path
    monkeypatch.setattr(corner, "converged", lambda *args, **kwargs: "", raising=False)
    points = [([0.1] * 8, [0.0] * 8)] * noisebench.BIAS_POINTS
    with pytest.raises(MeasurementError):
        corner.ring_noise(2, 0.48, 0.48, points)
    (tmp_path / "points_op.ic").write_text("* state\n.ic v(vreg) = 0.48\nv(n0) 0.1\n")
    with pytest.raises(MeasurementError):
        corner.ring_noise(2, 0.48, 0.48, points)


def test_joined_table_drops_the_shared_point():
    lead = {"time": np.array([0.0, 1e-9, 2e-9]), "v(fdiv)": np.array([0.0, 0.1, 0.2])}
    later = {"time": np.array([2e-9, 3e-9]), "v(fdiv)": np.array([0.25, 0.5])}
    table = noisebench.joined(lead, later)
    assert list(table["time"]) == [0.0, 1e-9, 2e-9, 3e-9]
    assert list(table["v(fdiv)"]) == [0.0, 0.1, 0.25, 0.5]
    later["time"][0] += 5e-15
    table = noisebench.joined(lead, later)
    assert list(table["time"]) == [0.0, 1e-9, 2e-9, 2e-9 + 5e-15, 3e-9]
    assert list(table["v(fdiv)"]) == [0.0, 0.1, 0.2, 0.25, 0.5]
    with pytest.raises(MeasurementError):
        noisebench.joined({"time": lead["time"]}, later)
    with pytest.raises(MeasurementError):
        noisebench.joined({"time": lead["time"] * 0.9, "v(fdiv)": lead["v(fdiv)"]}, later)
    with pytest.raises(MeasurementError):
        noisebench.joined({"time": lead["time"] * 1.1, "v(fdiv)": lead["v(fdiv)"]}, later)


def test_ripple_source_keeps_its_phase_at_a_later_start():
    corner = object.__new__(noisebench.NoiseCorner)
    assert corner.ripple_source() == "Vdd vdd 0 sin({vdd} 0.005 2e+07)"
    line = corner.ripple_source(12.5e-9)
    assert line == "Vdd vdd 0 sin({vdd} 0.005 2e+07 0 0 90)"
    origin = 3.2e-9
    words = corner.ripple_source(origin)[:-1].split()
    phase = np.radians(float(words[-1]))
    times = np.linspace(0, 40e-9, 9)
    assert np.sin(2 * np.pi * 2e7 * times + phase) == pytest.approx(np.sin(2 * np.pi * 2e7 * (times + origin)))


def test_divider_origin_lies_in_the_clock_low_phase():
    corner = object.__new__(noisebench.NoiseCorner)
    corner.target = 3.5e9
    period = corner.divider_period()
    assert period == 2.85714e-10
    origin = corner.divider_origin()
    assert origin == pytest.approx(0.1e-9 + 12 * period - 70e-12, abs=1e-18)
    assert 3.3e-9 < origin < 3.6e-9
    # the clock rises 70 ps after the origin and fell half a period before that rise
    assert (origin - 0.1e-9) % period == pytest.approx(period - 70e-12, abs=1e-18)


def divider_deck(monkeypatch, tmp_path, pulses, start="lead.ic", origin=3.4e-9, stop=6e-9):
    corner = object.__new__(noisebench.NoiseCorner)
    corner.target = 3.5e9
    corner.vdd = 0.7
    corner.settings = dict(header="header.spice", netlist="cells.spice", vdd=0.7)
    corner.workdir = tmp_path
    corner.ratio = 14
    seen = {}

    def fill(template, **fields):
        seen.update(fields)
        return "deck\nrun\n.end\n"

    def timed(name, deck, data, local_stop):
        seen.update(name=name, deck=deck, local_stop=local_stop)
        return {"time": np.array([0.0, local_stop])}

    monkeypatch.setattr(noisebench, "fill", fill)
    monkeypatch.setattr(corner, "timed", timed, raising=False)
    table = corner.divider_ripple("divider_ripple", 0.48, 0.47, 7, stop, pulses, start=start, origin=origin,
                                  save="state.ic")
    return seen, table


def test_divider_run_from_a_later_start(monkeypatch, tmp_path):
    (tmp_path / "lead.ic").write_text(".ic v(fdiv) = 0\n")
    seen, table = divider_deck(monkeypatch, tmp_path, [(3.9e-9, 2e-9)])
    points = np.array(seen["ref_points"].split(), dtype=float).reshape(-1, 2)
    assert points[:, 0] == pytest.approx([0.0, 0.49e-9, 0.51e-9, 2.49e-9, 2.51e-9], abs=1e-18)
    assert list(points[:, 1]) == [0.0, 0.0, 0.7, 0.7, 0.0]
    assert float(seen["stop"]) == pytest.approx(2.6e-9, abs=1e-18)
    assert seen["initial"] == ".include lead.ic"
    assert "Bdiv_rst_n" not in seen["codes"] and "Vdiv_rst_n vdd div_rst_n_drive 0" in seen["codes"]
    assert float(seen["clock_start"]) == pytest.approx(0.1e-9 + 12 * 2.85714e-10 - 3.4e-9, abs=1e-18)
    assert "sin({vdd} 0.005 2e+07 0 0 " in seen["vdd_source"]
    assert "wrnodev state.ic" in seen["deck"]
    assert list(table["time"]) == pytest.approx([3.4e-9, 6e-9], abs=1e-18)


def test_divider_run_from_zero(monkeypatch, tmp_path):
    seen, table = divider_deck(monkeypatch, tmp_path, [(2.3e-9, 0.75e-9)], start=None, origin=0.0, stop=3.4e-9)
    points = np.array(seen["ref_points"].split(), dtype=float).reshape(-1, 2)
    assert points[:, 0] == pytest.approx([0.0, 2.29e-9, 2.31e-9, 3.04e-9, 3.06e-9], abs=1e-18)
    assert seen["initial"] == ".ic v(vctrl)=0.48 v(vc1)=0.48"
    assert "Bdiv_rst_n div_rst_n_drive 0 v=v(vdd)*min(max((time-2e-09)/25p, 0), 1)" in seen["codes"]
    assert seen["clock_start"] == "1e-10"
    assert seen["vdd_source"] == "Vdd vdd 0 sin({vdd} 0.005 2e+07)"


def test_divider_run_refuses_an_early_edge_or_a_missing_start(monkeypatch, tmp_path):
    with pytest.raises(MeasurementError):
        divider_deck(monkeypatch, tmp_path, [(3.9e-9, 2e-9)])
    (tmp_path / "lead.ic").write_text(".ic v(fdiv) = 0\n")
    with pytest.raises(MeasurementError):
        divider_deck(monkeypatch, tmp_path, [(3.405e-9, 2e-9)])


@pytest.mark.parametrize("corner_class", ["Corner", "NoiseCorner"])
def test_lock_preset_comes_from_the_regulator_sweep(monkeypatch, corner_class):
    from skirl import corner as corners
    runs = []

    def timed(name, deck, data, stop):
        runs.append((name, data))
        sweep = np.linspace(0.44, 0.52, 9)
        return {"v(vctrl)": sweep, "v(vreg)": sweep - 0.01}

    cls = corners.Corner if corner_class == "Corner" else noisebench.NoiseCorner
    corner = object.__new__(cls)
    corner.settings = {"vdd": 0.7}
    corner.timed = timed
    monkeypatch.setattr(corners.spice, "preamble", lambda settings: "")
    monkeypatch.setattr(corners, "fill", lambda template, **fields: template)
    fit = {"vlock": 0.48, "vreg_lock": 0.475, "g": [0.0, 0.0, 1e-3], "v0": 0.47}
    assert corner.lock_vctrl(fit) == pytest.approx(0.485)
    assert runs == [("regulator_0", "regulator.dat")]
