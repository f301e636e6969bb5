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


def test_deck_writes_a_state_after_each_level():
    text = precharge.deck(SETTINGS, "netlist.sp", "nominal netlist", state="precharge_seed0")
    steps = text.split(".control")[1].splitlines()
    for tap, fine in precharge.LEVELS:
        printed = steps.index("print precharge_level_%d_%d" % (tap, fine))
        assert steps[printed + 1] == "wrnodev precharge_seed0_%d_%d.ic" % (tap, fine)
    assert "wrnodev" not in precharge.deck(SETTINGS, "netlist.sp", "seed 3")


def test_nodeset_lines_hold_every_node():
    lines = precharge.nodeset_lines({"vc1": 0.6, "xbias.n1": 0.125}).splitlines()
    assert lines == [".nodeset v(vc1)=0.6", ".nodeset v(xbias.n1)=0.125"]


def test_nodeset_of_a_bad_state_fails():
    with pytest.raises(MeasurementError):
        precharge.nodeset_lines({})
    with pytest.raises(MeasurementError):
        precharge.nodeset_lines({"vc1": float("nan")})
    with pytest.raises(MeasurementError):
        precharge.nodeset_lines({"v(vc1)": 0.6})


def fake_runs(monkeypatch, failing=()):
    """spice.run stand-in: prints each level's error from its solver line, fails on the given solvers.

    Each call is kept as (deck name, first line that is not an options line, whole deck).
    """
    calls = []

    def run(deck, name, folder):
        lines = deck.split("\n")
        solver = lines[4] if lines[3] == precharge.NOMINAL_OPTIONS else lines[3]
        calls.append((name, solver, deck))
        if solver in failing:
            raise precharge.spice.SimulationError("%s: doAnalyses: op failed" % name)
        lines = []
        for line in deck.splitlines():
            if line.startswith("let precharge_level_"):
                level = line.split()[1]
                tap, fine = map(int, level.split("_")[2:])
                lines.append("%s = %.9e" % (level, 1e-4 * tap + 1e-5 * fine + (1e-3 if solver else 0.0)))
        return "\n".join(lines)

    monkeypatch.setattr(precharge.spice, "run", run)
    monkeypatch.setattr(precharge.spice, "mismatch", lambda library, seed: library)
    return calls


def test_seed_from_the_nominal_states_runs_a_deck_a_level(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch)
    states = {level: {"vc1": 0.5 + 0.01 * level[0]} for level in precharge.LEVELS}
    errors = precharge.seed_errors(SETTINGS, "* netlist", 7, tmp_path, states=states)
    assert [name for name, _, _ in calls] == ["precharge_seed7_2_0", "precharge_seed7_4_0", "precharge_seed7_6_0",
                                           "precharge_seed7_4_5"]
    assert calls[1][1] == ".nodeset v(vc1)=0.54"
    assert all(".options reltol=1e-4\n.nodeset v(vc1)=" in deck for _, _, deck in calls)
    assert errors == pytest.approx([1.2e-3, 1.4e-3, 1.6e-3, 1.45e-3])


def test_seed_falls_back_to_the_solvers_from_zero(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, failing={".nodeset v(vc1)=0.56"})
    states = {level: {"vc1": 0.5 + 0.01 * level[0]} for level in precharge.LEVELS}
    errors = precharge.seed_errors(SETTINGS, "* netlist", 7, tmp_path, states=states)
    assert [solver for name, solver, _ in calls if name == "precharge_seed7_6_0"] == [".nodeset v(vc1)=0.56", ""]
    assert "reltol" not in calls[3][2]
    assert errors == pytest.approx([1.2e-3, 1.4e-3, 0.6e-3, 1.45e-3])


def test_seed_without_a_level_state_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch)
    states = {level: {"vc1": 0.5} for level in precharge.LEVELS[:2]}
    with pytest.raises(MeasurementError, match="tap 6"):
        precharge.seed_errors(SETTINGS, "* netlist", 7, tmp_path, states=states)


def test_nominal_states_read_every_level(monkeypatch, tmp_path):
    def run(deck, name, folder):
        lines = []
        for line in deck.splitlines():
            if line.startswith("wrnodev "):
                (tmp_path / line.split()[1]).write_text(".ic v(vc1) = %s\n" % line.split("_")[2])
            if line.startswith("let precharge_level_"):
                lines.append("%s = 1e-4" % line.split()[1])
        return "\n".join(lines)

    monkeypatch.setattr(precharge.spice, "run", run)
    errors, states = precharge.nominal_states(SETTINGS, "* netlist", tmp_path)
    assert errors == pytest.approx([1e-4] * 4)
    assert states[(6, 0)] == {"vc1": 6.0} and states[(4, 5)] == {"vc1": 4.0}


def test_nominal_state_missing_fails(monkeypatch, tmp_path):
    def run(deck, name, folder):
        return "\n".join("%s = 1e-4" % line.split()[1] for line in deck.splitlines()
                         if line.startswith("let precharge_level_"))

    monkeypatch.setattr(precharge.spice, "run", run)
    with pytest.raises(precharge.spice.SimulationError, match="no node state"):
        precharge.nominal_states(SETTINGS, "* netlist", tmp_path)
