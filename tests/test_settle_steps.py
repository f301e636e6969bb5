"""Settling-run step guide tests"""

import re

import numpy as np
import pytest

from skirl import corner as corners

TREF = 4e-9
FIRST = 1e-9


def guide_waves(text, t):
    """Voltage of every guide source at the times t."""
    waves = []
    for line in re.split(r"\n(?!\+)", text):
        if line.startswith("Bguide"):
            expression = re.search(r"v=\{(.*)\}", line.replace("\n+", " "), re.S).group(1)
            waves.append(eval(expression, {"tanh": np.tanh, "cos": np.cos, "sin": np.sin, "time": t}))
    return np.array(waves)


def envelope(text, t, phases):
    """Window level from 0 outside to 2 inside, from the phases' summed power."""
    waves = guide_waves(text, t)
    assert len(waves) == phases
    return np.sqrt(np.sum(waves ** 2, axis=0) / (0.05 ** 2 * phases / 2))


def half_levels(t, level):
    above = level > 1.0
    return t[1:][above[1:] != above[:-1]]


def test_window_is_placed_around_every_edge():
    text = corners.edge_guide(FIRST, TREF, windows=((-30e-12, 200e-12, 0.8e-12),), phases=6)
    for edge in (FIRST, FIRST + 7 * TREF, FIRST + 159 * TREF):
        t = edge + np.arange(-400e-12, 600e-12, 0.05e-12)
        level = envelope(text, t, 6)
        print("window at %.0f ns spans %s ps" % (edge * 1e9, np.round((half_levels(t, level) - edge) * 1e12, 1)))
        assert (half_levels(t, level) - edge) == pytest.approx([-30e-12, 200e-12], abs=1e-12)
        assert np.all(level[(t > edge - 10e-12) & (t < edge + 180e-12)] > 1.99)
        assert np.all(level[(t < edge - 50e-12) | (t > edge + 220e-12)] < 1e-3)


def test_window_is_absent_between_edges():
    text = corners.edge_guide(FIRST, TREF, windows=((-30e-12, 200e-12, 0.8e-12),), phases=6)
    t = FIRST + 3 * TREF + np.linspace(0.3e-9, 3.9e-9, 2001)
    assert np.max(envelope(text, t, 6)) < 1e-6


def test_sinusoid_period_gives_the_step():
    for step in (0.8e-12, 1.6e-12):
        text = corners.edge_guide(FIRST, TREF, windows=((-30e-12, 200e-12, step),), phases=1)
        t = FIRST + 2 * TREF + np.arange(0.0, 160e-12, 0.01e-12)
        wave = guide_waves(text, t)[0]
        crossings = t[1:][np.sign(wave[1:]) != np.sign(wave[:-1])]
        period = 2 * np.mean(np.diff(crossings))
        print("a %.1f ps step gives a %.2f ps period" % (step * 1e12, period * 1e12))
        assert period == pytest.approx(step * corners.GUIDE_STEPS_PER_PERIOD, rel=0.01)


def test_default_window_is_fine_at_the_rising_edge_and_absent_at_the_fall():
    text = corners.edge_guide(FIRST, TREF)
    rising = FIRST + 10 * TREF + np.arange(0.0, 150e-12, 0.01e-12)
    wave = guide_waves(text, rising)[0]
    crossings = rising[1:][np.sign(wave[1:]) != np.sign(wave[:-1])]
    period = 2 * np.mean(np.diff(crossings))
    print("guide period %.2f ps at the rising edge" % (period * 1e12))
    assert period == pytest.approx(1.2e-12 * corners.GUIDE_STEPS_PER_PERIOD, rel=0.05)
    falling = FIRST + 10 * TREF + 0.5 * TREF + np.linspace(-300e-12, 300e-12, 601)
    assert np.max(envelope(text, falling, corners.GUIDE_PHASES)) < 1e-6


def test_guide_is_off_before_it_switches_on():
    switch_on = FIRST + 20 * TREF - 1e-9
    text = corners.edge_guide(FIRST, TREF, switch_on=switch_on)
    for edge in (FIRST, FIRST + 19 * TREF):
        t = edge + np.arange(-30e-12, 200e-12, 0.1e-12)
        assert np.max(np.abs(guide_waves(text, t))) == 0.0
    t = FIRST + 20 * TREF + np.arange(-10e-12, 180e-12, 0.05e-12)
    level = envelope(text, t, corners.GUIDE_PHASES)
    print("guide level %.3f to %.3f after it switches on" % (level.min(), level.max()))
    assert np.all(level > 1.99)


def test_guide_has_a_capacitor_on_every_phase():
    text = corners.edge_guide(FIRST, TREF)
    assert len(re.findall(r"^Bguide\d+ ", text, re.M)) == corners.GUIDE_PHASES
    assert len(re.findall(r"^Cguide\d+ guide\d+ 0 1p$", text, re.M)) == corners.GUIDE_PHASES


def test_settling_deck_takes_the_guide_and_the_falling_ticks():
    deck = corners.fill("loop_settle.sp", preamble="", include_behavioural="", codes="", ref_start="1n",
                    ref_high="1.98n", ref_period="4n", vctrl="0.48", guide=corners.edge_guide(FIRST, TREF),
                    ticks=corners.edge_ticks(FIRST, TREF, 8.5e-9), stop="640n", max_step=corners.SETTLE_STEPS[0])
    assert deck.count("Bguide") == corners.GUIDE_PHASES
    ticks = re.search(r"^Vtick tick 0 pwl\((.*?)\)$", deck, re.M | re.S).group(1)
    times = np.array([float(word) for word in ticks.replace("\n+", " ").split()[0::2]])
    print("the deck has %d ticks" % times.size)
    assert times.size == 1 + 2 * 116 + 2 * 5


@pytest.mark.parametrize("windows", [(), ((200e-12, -30e-12, 0.8e-12),), ((-30e-12, 200e-12, 0.0),),
                                     ((-30e-12, 200e-12, -1e-12),), ((0.0, 5e-9, 1e-12),),
                                     ((-30e-12, float("nan"), 1e-12),), (("early", 200e-12, 1e-12),),
                                     ((-30e-12, 200e-12),)])
def test_garbled_windows_fail(windows):
    with pytest.raises(ValueError):
        corners.edge_guide(FIRST, TREF, windows=windows)


@pytest.mark.parametrize("first, period, phases, switch_on", [(FIRST, 0.0, 6, None), (FIRST, -TREF, 6, None),
                                                              (float("nan"), TREF, 6, None), (FIRST, TREF, 0, None),
                                                              (FIRST, TREF, 6, float("inf"))])
def test_garbled_timing_fails(first, period, phases, switch_on):
    with pytest.raises(ValueError):
        corners.edge_guide(first, period, phases=phases, switch_on=switch_on)
