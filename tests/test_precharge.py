"""Precharge buffer error tests"""

import pathlib

import pytest

from skirl import precharge
from skirl.waveform import MeasurementError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SETTINGS = dict(vdd=0.7, header="header.spice")


def log():
    return (CASES / "precharge_op.log").read_text()


def test_errors_of_a_known_run():
    assert precharge.parse(log()) == pytest.approx([0.25e-3, -1.0e-3, -2.25e-3, 0.5e-3])


def test_errors_follow_the_order_asked():
    assert precharge.parse(log(), ((6, 0), (2, 0))) == pytest.approx([-2.25e-3, 0.25e-3])


def test_missing_level_fails():
    text = log().replace("precharge_level_6_0", "something_else")
    with pytest.raises(MeasurementError, match="tap 6"):
        precharge.parse(text)
    with pytest.raises(MeasurementError):
        precharge.parse("")


def test_garbled_or_repeated_value_fails():
    with pytest.raises(MeasurementError):
        precharge.parse(log().replace("-1.000000000e-03", "-1.0e-0x3"))
    with pytest.raises(MeasurementError):
        precharge.parse(log().replace("-1.000000000e-03", "nan"))
    with pytest.raises(MeasurementError, match="twice"):
        precharge.parse(log() + "precharge_level_2_0 = 1e-3\n")


def test_deck_sets_every_level_and_prints_c1_less_vlevel():
    text = precharge.deck(SETTINGS, "netlist.sp", "seed 3")
    steps = text.split(".control")[1].splitlines()
    first = steps.index("op")
    # tap 2, fine 0
    assert "alter Vregcode1 dc = 0.7" in steps[:first]
    assert "alter Vregcode0 dc = 0" in steps[:first] and "alter Vregcode2 dc = 0" in steps[:first]
    assert "let precharge_level_2_0 = v(vc1) - v(vlevel)" in steps
    # tap 4 and 5 eighths: regcode 100, fine 101
    last = steps[max(k for k, line in enumerate(steps) if line == "op") - 6:]
    assert "alter Vregcode2 dc = 0.7" in last and "alter Vregcode0 dc = 0" in last
    assert "alter Vfine0 dc = 0.7" in last and "alter Vfine1 dc = 0" in last and "alter Vfine2 dc = 0.7" in last
    assert "Vprecharge precharge_drive 0 0.7" in text and "Venable enable_drive 0 0.7" in text
    assert sum(line == "op" for line in steps) == len(precharge.LEVELS)


def test_code_outside_the_ladder_fails():
    with pytest.raises(MeasurementError):
        precharge.deck(SETTINGS, "netlist.sp", "seed 1", levels=((8, 0),))
    with pytest.raises(MeasurementError):
        precharge.deck(SETTINGS, "netlist.sp", "seed 1", levels=((4, 8),))


def errors(design_values, judging_values):
    table = {seed: [value, -value] for seed, value in zip(range(1, 17), design_values)}
    table.update({seed: [value, value] for seed, value in zip(range(17, 33), judging_values)})
    return table


def test_worst_design_seed_in_both_orders():
    design = [0.1e-3] * 16
    design[2], design[9] = -2e-3, 1.5e-3
    rows = precharge.summary(errors(design, [0.0, 1e-3] * 8), levels=((2, 0), (6, 0)))
    assert rows[0]["worst_seed"] == 3 and rows[0]["worst"] == pytest.approx(-2e-3)
    assert rows[1]["worst_seed"] == 3 and rows[1]["worst"] == pytest.approx(2e-3)
    design[2], design[9] = 1.5e-3, -2e-3
    rows = precharge.summary(errors(design, [0.0, 1e-3] * 8), levels=((2, 0), (6, 0)))
    assert rows[0]["worst_seed"] == 10 and rows[0]["worst"] == pytest.approx(-2e-3)


def test_judging_figure_takes_the_judging_seeds_alone():
    design = [50e-3] * 16
    rows = precharge.summary(errors(design, [0.0, 1e-3] * 8), levels=((2, 0), (6, 0)))
    assert rows[0]["mean"] == pytest.approx(0.5e-3)
    assert rows[0]["three_sigma"] == pytest.approx(0.5e-3 + 3 * 0.5163978e-3)


def test_missing_seed_fails():
    table = errors([0.0] * 16, [0.0, 1e-3] * 8)
    del table[20]
    with pytest.raises(MeasurementError, match="20"):
        precharge.summary(table, levels=((2, 0), (6, 0)))
