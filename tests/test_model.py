"""Phase-domain model tests"""

import numpy as np
import pytest

from skirl import model


def second_order(zeta, fn, ratio=14, kvco=16e9, c1=70e-12):
    """Loop without C2, regulator or delay, set to a natural frequency and damping."""
    wn = 2 * np.pi * fn
    icp = wn ** 2 * ratio * c1 / kvco
    r = 2 * zeta / (wn * c1)
    return model.Loop(icp, kvco, ratio, r=r, c1=c1, c2=0.0)


def closed_form_bandwidth(zeta, fn):
    b = 1 + 2 * zeta ** 2
    return fn * np.sqrt(b + np.sqrt(b ** 2 + 1))


def closed_form_peaking_db(zeta):
    x = (np.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    gain = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    return 10 * np.log10(gain)


@pytest.mark.parametrize("zeta", [0.5, 0.9, 1.5])
def test_second_order_bandwidth_and_peaking(zeta):
    loop = second_order(zeta, 2.4e6)
    assert loop.bandwidth() == pytest.approx(closed_form_bandwidth(zeta, 2.4e6), rel=1e-3)
    assert loop.peaking_db() == pytest.approx(closed_form_peaking_db(zeta), abs=2e-3)


def test_gain_scales_the_bandwidth_up():
    low = second_order(1.0, 2.0e6)
    high = model.Loop(low.icp * 2, low.kvco, low.ratio, r=low.r, c1=low.c1, c2=0.0)
    assert high.bandwidth() > low.bandwidth() * 1.5
    assert model.Loop(low.icp, low.kvco, low.ratio * 2, r=low.r, c1=low.c1, c2=0.0).bandwidth() \
        < low.bandwidth()


def test_regulator_pole_and_c2_add_peaking():
    plain = second_order(0.9, 2.4e6)
    pole = 2 * np.pi * 60e6
    slow = model.Loop(plain.icp, plain.kvco, plain.ratio, r=plain.r, c1=plain.c1, c2=2e-12,
                      regulator=((pole,), (1.0, pole)), delay=50e-12)
    assert slow.peaking_db() > plain.peaking_db() + 0.05


def test_critically_damped_step_error():
    fn = 2.4e6
    loop = second_order(1.0, fn)
    t = np.linspace(0, 1e-6, 2001)
    wn = 2 * np.pi * fn
    expected = 150e-12 * (1 - wn * t) * np.exp(-wn * t)
    assert np.max(np.abs(loop.step_error(t, 150e-12) - expected)) < 0.2e-12


def test_step_error_starts_at_the_step_and_decays():
    loop = model.Loop.at_corner(17.6e-6, 12e9, 13, regulator=((2 * np.pi * 200e6,), (1, 2 * np.pi * 200e6)),
                                delay=50e-12)
    t = np.linspace(0, 3e-6, 3001)
    error = loop.step_error(t, -150e-12)
    assert error[0] == pytest.approx(-150e-12, rel=1e-3)
    assert abs(error[-1]) < 1e-12


@pytest.mark.parametrize("offset", [4.3e-12, -3.7e-12])
def test_step_error_settles_at_the_offset(offset):
    print("checking a loop that settles at %.1f ps" % (offset * 1e12))
    loop = model.Loop.at_corner(17.6e-6, 12e9, 13, delay=50e-12, offset=offset)
    plain = model.Loop.at_corner(17.6e-6, 12e9, 13, delay=50e-12)
    t = np.linspace(0, 3e-6, 3001)
    error = loop.step_error(t, 150e-12)
    assert error[0] == pytest.approx(150e-12, rel=1e-3)
    assert error[-1] == pytest.approx(offset, abs=0.2e-12)
    expected = offset + (150e-12 - offset) * plain.step_error(t, 1.0)
    assert np.allclose(error, expected, atol=1e-18)


@pytest.mark.parametrize("drift", [2e-3, -0.7e-3])
def test_critically_damped_drift_error(drift):
    print("checking a ring started %.2f %% off its lock frequency" % (drift * 100))
    fn = 2.4e6
    plain = second_order(1.0, fn)
    loop = model.Loop(plain.icp, plain.kvco, plain.ratio, r=plain.r, c1=plain.c1, c2=0.0, drift=drift)
    t = np.linspace(0, 1e-6, 2001)
    wn = 2 * np.pi * fn
    # a fast ring brings the feedback edge in early, so the error first falls
    expected = -drift * t * np.exp(-wn * t)
    assert np.max(np.abs(loop.step_error(t, 0.0) - expected)) < 1e-3 * np.max(np.abs(expected))
    both = loop.step_error(t, 150e-12) - plain.step_error(t, 150e-12)
    assert np.allclose(both, expected, atol=1e-16)


def test_drift_of_a_full_loop_dies_away():
    pole = 2 * np.pi * 200e6
    loop = model.Loop.at_corner(17.6e-6, 12e9, 13, regulator=((pole,), (1, pole)), delay=50e-12, drift=1e-3)
    t = np.linspace(0, 3e-6, 3001)
    error = loop.step_error(t, 0.0)
    assert abs(error[0]) < 1e-15
    assert error[100] < -1e-12
    assert abs(error[-1]) < 0.05e-12


@pytest.mark.parametrize("offset, drift", [(0.0, 0.0), (3e-12, 1e-3), (-2e-12, -0.5e-3)])
def test_cycle_errors_of_a_loop_without_c2(offset, drift):
    print("three cycles of a loop without C2 at %.0f ps offset and %.2f %% drift" % (offset * 1e12, drift * 100))
    icp, kvco, ratio, r, c1, delay, period = 16e-6, 15e9, 14, 2.8e3, 70e-12, 50e-12, 4e-9
    loop = model.Loop(icp, kvco, ratio, r=r, c1=c1, c2=0.0, delay=delay, offset=offset, drift=drift)
    errors = loop.cycle_errors(3, 150e-12, period)

    # a charge impulse moves the feedback edge by K (t + R C1) a second of error, t after it
    gain = icp * kvco / (ratio * c1)
    def pull(lag):
        return period * gain * (lag - delay + r * c1)
    first = 150e-12 - drift * period - (150e-12 - offset) * pull(period)
    second = 150e-12 - 2 * drift * period - (150e-12 - offset) * pull(2 * period) - (first - offset) * pull(period)
    assert errors[0] == 150e-12
    assert errors[1] == pytest.approx(first, rel=1e-6)
    assert errors[2] == pytest.approx(second, rel=1e-6)
    assert errors[1] < errors[0]


def test_cycle_errors_settle_at_the_offset_and_lead_the_continuous_model():
    pole = 2 * np.pi * 600e6
    loop = model.Loop.at_corner(16.8e-6, 14.7e9, 14, regulator=((pole ** 2,), (1.0, pole / 0.63, pole ** 2)),
                                delay=52e-12, offset=1.2e-12, drift=0.2e-3)
    errors = loop.cycle_errors(400, 150e-12)
    assert errors[-1] == pytest.approx(1.2e-12, abs=0.1e-12)
    # the charge lands at the edge, so the first cycle corrects more than the spread-out charge does
    plain = model.Loop.at_corner(16.8e-6, 14.7e9, 14, regulator=loop.regulator, delay=52e-12, offset=1.2e-12)
    assert plain.cycle_errors(2, 150e-12)[1] < plain.step_error(np.array([0.0, 4e-9]), 150e-12)[1] - 3e-12


@pytest.mark.parametrize("count, delay", [(0, 50e-12), (2.5, 50e-12), (10, 5e-9)])
def test_cycle_errors_refuse_a_bad_count_or_delay(count, delay):
    with pytest.raises(ValueError):
        model.Loop(16e-6, 15e9, 14, delay=delay).cycle_errors(count, 150e-12)


@pytest.mark.parametrize("name", ["offset", "drift"])
def test_loop_refuses_an_infinite_offset_or_drift(name):
    with pytest.raises(ValueError):
        model.Loop(17.6e-6, 12e9, 13, **{name: np.inf})


def test_plan_loop_figures():
    # first values of the plan: N = 13, 12 GHz/V, 17.6 uA, 150 MHz regulator
    pole = 2 * np.pi * 150e6
    loop = model.Loop.at_corner(17.6e-6, 12e9, 13, regulator=((pole,), (1.0, pole)))
    assert 8.5e6 < loop.bandwidth() < 10.5e6
    assert loop.peaking_db() < 1.3


def test_trim_rule():
    assert model.trim_code(13, 77.0, constant=16 * 77 / 13) == 8
    assert model.trim_code(13, 77.0) == 9
    assert model.trim_code(14, 107.6) == 5
    assert model.trim_code(12, 123.2) == 2
    assert model.trim_code(12, 1000.0) == 0
    assert model.trim_code(14, 10.0) == 15
    # 98.25 x 14 / 131 = 10.5 exactly, which rounds up as in the logic
    assert model.trim_code(14, 131.0) == 3
    with pytest.raises(ValueError):
        model.trim_code(14, 0.0)
    with pytest.raises(ValueError):
        model.trim_code(14, float("nan"))


def test_pump_transfer_is_reference_over_current():
    loop = model.Loop.at_corner(17.6e-6, 12e9, 13)
    f = np.array([1e5, 1e7])
    ratio = loop.transfer("pump", f) / loop.transfer("reference", f)
    assert np.allclose(ratio, 2 * np.pi / 17.6e-6)
    # well inside the loop the output follows N times the reference
    assert abs(loop.transfer("reference", 1e4)) == pytest.approx(13, rel=1e-3)
    # ring noise is suppressed inside the loop and passed outside
    assert abs(loop.transfer("oscillator", 1e4)) < 1e-3
    assert abs(loop.transfer("oscillator", 1e9)) == pytest.approx(1, rel=0.02)
    with pytest.raises(ValueError):
        loop.transfer("nothing", f)


def test_resistor_noise_reaches_vctrl_below_the_c2_pole():
    loop = model.Loop.at_corner(17.6e-6, 12e9, 13)
    f = 1e9
    # far outside the loop the ring integrates VCTRL, which C2 shunts
    free = loop.transfer("vctrl", f)
    assert abs(loop.transfer("resistor", f)) < abs(free) / 5
    assert abs(loop.transfer("resistor", 1e5)) == pytest.approx(abs(loop.transfer("vctrl", 1e5)), rel=0.05)


def test_integrated_jitter_of_a_flat_spectrum():
    f = np.logspace(3, 9, 50)
    psd = np.full_like(f, 1e-12)
    jitter = model.integrated_jitter(f, psd, 3.5e9)
    expected = np.sqrt(1e-12 * (1e8 - 1e4)) / (2 * np.pi * 3.5e9)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_integrated_jitter_of_a_falling_spectrum():
    # Sphi = a / f^2 integrates to a (1/f1 - 1/f2)
    f = np.logspace(3, 9, 13)
    psd = 1e2 / f ** 2
    expected = np.sqrt(1e2 * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * 3.5e9)
    assert model.integrated_jitter(f, psd, 3.5e9) == pytest.approx(expected, rel=2e-3)


def test_integrated_jitter_refuses_bad_spectra():
    f = np.logspace(5, 9, 10)
    with pytest.raises(ValueError):
        model.integrated_jitter(f, np.ones_like(f), 3.5e9)
    f = np.logspace(3, 9, 10)
    with pytest.raises(ValueError):
        model.integrated_jitter(f, np.ones(9), 3.5e9)
    bad = np.ones_like(f)
    bad[3] = np.nan
    with pytest.raises(ValueError):
        model.integrated_jitter(f, bad, 3.5e9)
    with pytest.raises(ValueError):
        model.integrated_jitter(f[::-1], np.ones_like(f), 3.5e9)
