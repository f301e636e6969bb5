# Oscillator bench seed tests
import importlib.util
import pathlib

import pytest

from skirl.spice import SimulationError
from skirl.waveform import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
vco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco)

LOADS = {"band0": dict(vreg=0.5503), "widened": dict(vreg=0.5491)}


def seeds_of(name="vco_ring_state.ic"):
    state = vco.ring_state(CASES / name)
    return vco.small_signal_seeds(state, {"band0": state, "widened": state}, LOADS)


def test_ring_state_is_read_from_wrnodev_lines():
    print("reading the ring run state")
    state = vco.ring_state(CASES / "vco_ring_state.ic")
    assert len(state) == 25
    assert state["xregulator.gate"] == pytest.approx(0.418369)
    assert state["xbias.xenb.x_pm_invxp33_asap7_75t_l%a.1"] == pytest.approx(0.735003)


def test_missing_or_garbled_ring_state_fails():
    print("reading a missing and a garbled ring run state")
    with pytest.raises(SimulationError):
        vco.ring_state(CASES / "vco_ring_state_absent.ic")
    with pytest.raises(MeasurementError):
        vco.ring_state(CASES / "vco_ring_state_garbled.ic")


def test_seeds_copy_bias_and_regulator_nodes():
    print("seeding both bias copies and two regulator loads")
    seeds = seeds_of()
    for copy in ("closed", "open"):
        assert seeds["xbias_%s.tap3" % copy] == pytest.approx(0.476622)
        assert seeds["vtap7_%s" % copy] == pytest.approx(0.582614)
        assert seeds["iref_%s" % copy] == pytest.approx(0.0238428)
        assert seeds["vctrl_%s" % copy] == pytest.approx(0.582121)
        for tag in LOADS:
            assert seeds["xregulator_%s_%s.gate" % (copy, tag)] == pytest.approx(0.418369)
            assert seeds["vctrl_%s_%s" % (copy, tag)] == pytest.approx(0.582121)
    assert "vdd" not in seeds and "vctrl_src_closed" not in seeds and "xring.xstage0.out" not in seeds
    assert not any(node.startswith(("xring", "xbuffer", "n0", "ph0")) for node in seeds)


def test_seeds_hold_c1_at_vctrl_not_at_the_run_end():
    print("seeding C1 at VCTRL")
    seeds = seeds_of()
    for copy in ("closed", "open"):
        assert seeds["vc1_%s" % copy] == pytest.approx(0.582121)


def test_seeds_take_each_load_vreg_not_the_run_end():
    print("seeding VREG from the loads")
    seeds = seeds_of()
    assert seeds["vreg_closed_band0"] == pytest.approx(0.5503)
    assert seeds["vreg_open_widened"] == pytest.approx(0.5491)
    assert seeds["sense_band0"] == pytest.approx(0.5503)
    assert seeds["sense_widened"] == pytest.approx(0.5491)


def test_seeds_need_a_regulator_in_the_state_and_a_state_for_every_load():
    print("seeding from a state without regulator, and a load without state")
    with pytest.raises(MeasurementError, match="xregulator"):
        seeds_of("vco_ring_state_no_regulator.ic")
    state = vco.ring_state(CASES / "vco_ring_state.ic")
    with pytest.raises(MeasurementError, match="widened"):
        vco.small_signal_seeds(state, {"band0": state}, LOADS)


def test_nodeset_lines():
    print("writing nodeset lines")
    text = vco.nodeset_lines({"vreg_closed_band0": 0.5503, "xbias_open.xenb.x_pm_invxp33_asap7_75t_l%a.1": 0.735003})
    assert text.splitlines() == [".nodeset v(vreg_closed_band0)=0.5503",
                                 ".nodeset v(xbias_open.xenb.x_pm_invxp33_asap7_75t_l%a.1)=0.735003"]
    lines = vco.nodeset_lines(seeds_of()).splitlines()
    assert ".nodeset v(xregulator_open_widened.mirror)=0.451889" in lines
    assert len(lines) == len(seeds_of())


@pytest.mark.parametrize("seeds", [{}, {"vreg": float("nan")}, {"vreg": float("inf")},
                                   {"v(vreg)": 0.5}, {"vreg ph0": 0.5}, {"": 0.5}])
def test_bad_seeds_fail(seeds):
    with pytest.raises(MeasurementError):
        vco.nodeset_lines(seeds)


def test_operating_point_steps_of_real_logs():
    print("reading the operating point steps of two small-signal logs")
    gmin = (CASES / "vco_small_signal_gmin.log").read_text()
    assert vco.operating_point_steps(gmin) == ["dynamic gmin stepping"] * 3
    transient = (CASES / "vco_small_signal_transient.log").read_text()
    assert vco.operating_point_steps(transient) == ["transient"]


def test_operating_point_steps_tell_a_direct_point_from_a_stepped_one():
    print("one direct point, then one after source stepping")
    log = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nNo. of Data Rows : 1\n"
           "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
           "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert vco.operating_point_steps(log) == ["direct", "source stepping"]


@pytest.mark.parametrize("name", ["vco_small_signal_cut.log", "vco_ring_state.ic"])
def test_operating_point_steps_of_a_cut_or_foreign_log_fail(name):
    with pytest.raises(MeasurementError):
        vco.operating_point_steps((CASES / name).read_text())


def test_band_step_gives_25_steps_a_cycle_of_the_fastest_run():
    print("setting the next band's step from 5 and 6 GHz runs")
    for frequencies in ([5e9, 6e9], [6e9, 5e9]):
        step = vco.band_step([dict(frequency=f) for f in frequencies])
        assert step == pytest.approx(1 / (25 * 6e9), rel=1e-9)
        assert vco.cycle_step([dict(frequency=f) for f in frequencies]) == pytest.approx(6.6667e-12, rel=1e-4)


def test_band_step_stays_between_the_band0_and_ripple_steps():
    print("limiting the step for a fast and a slow band")
    assert vco.band_step([dict(frequency=9e9)]) == pytest.approx(4.8e-12)
    assert vco.band_step([dict(frequency=1e9)]) == pytest.approx(10e-12)
    assert vco.band_step([dict(frequency=5e9)]) == pytest.approx(8e-12)


def test_cycle_step_is_not_limited():
    print("setting the step of a band faster than band 0's start")
    assert vco.cycle_step([dict(frequency=1e10), dict(frequency=9e9)]) == pytest.approx(4e-12)
    assert vco.cycle_step([dict(frequency=1e9)]) == pytest.approx(40e-12)


def test_a_band_faster_than_its_step_is_repeated(monkeypatch, capsys):
    print("repeating band 0 when its clamp runs at 10 GHz")
    steps = []

    def fake_band(settings, band, taps, step):
        steps.append((band, step))
        return [dict(frequency=1e10 / (band + 1))], None, None

    monkeypatch.setattr(vco, "run_band", fake_band)
    monkeypatch.setattr(vco, "BANDS", range(2))
    monkeypatch.setattr(vco, "run_ripple", lambda settings, taps: (_ for _ in ()).throw(SimulationError("stop")))
    monkeypatch.setattr(vco.spice, "corner", lambda: dict(corner="tt", vdd=0.7))
    with pytest.raises(SimulationError, match="stop"):
        vco.main()
    assert [band for band, _ in steps] == [0, 0, 1]
    assert [step for _, step in steps] == pytest.approx([4.8e-12, 4e-12, 4.8e-12])
    assert "repeating it on 4.00 ps" in capsys.readouterr().out


def test_band_step_without_a_frequency_fails():
    print("setting a step from no runs and from a run without a frequency")
    with pytest.raises(MeasurementError):
        vco.band_step([])
    with pytest.raises(MeasurementError):
        vco.band_step([dict(frequency=3e9), dict(frequency=float("nan"))])
    with pytest.raises(MeasurementError):
        vco.band_step([dict(frequency=0.0)])


def operating_seeds(name="vco_small_signal_state.ic", tag="band3"):
    state = vco.ring_state(CASES / name)
    return vco.operating_point_seeds(state, "band0", tag, dict(vreg=0.4641))


def test_operating_point_seeds_rename_the_first_load_to_the_next():
    print("seeding the band3 deck from the band0 operating point")
    seeds = operating_seeds()
    for copy in ("closed", "open"):
        assert seeds["xregulator_%s_band3.gate" % copy] == pytest.approx(0.408149)
        assert seeds["xregulator_%s_band3.mirror" % copy] == pytest.approx(0.434571)
        assert seeds["vctrl_%s_band3" % copy] == pytest.approx(0.4655)
        assert seeds["xbias_%s.tap3" % copy] == pytest.approx(0.453308)
        assert seeds["iref_%s" % copy] == pytest.approx(0.241339)
    assert seeds["vc1_closed"] == pytest.approx(0.430949)
    assert seeds["vc1_open"] == pytest.approx(0.430805)
    assert not any("band0" in node for node in seeds)


def test_operating_point_seeds_take_the_load_vreg_and_skip_sources():
    print("seeding VREG from the next load and leaving source nodes out")
    seeds = operating_seeds()
    assert seeds["vreg_closed_band3"] == pytest.approx(0.4641)
    assert seeds["vreg_open_band3"] == pytest.approx(0.4641)
    assert seeds["sense_band3"] == pytest.approx(0.4641)
    for node in ("vdd", "vdd_ripple", "vctrl_test", "load_closed_band3", "load_open_band3"):
        assert node not in seeds


def test_operating_point_seeds_need_the_first_load_regulators():
    print("seeding from a state without regulator and from the wrong first load")
    with pytest.raises(MeasurementError, match="xregulator"):
        operating_seeds("vco_small_signal_state_no_regulator.ic")
    state = vco.ring_state(CASES / "vco_small_signal_state.ic")
    with pytest.raises(MeasurementError, match="band1"):
        vco.operating_point_seeds(state, "band1", "band3", dict(vreg=0.4641))


def small_signal_solvers(tmp_path, monkeypatch, state=True):
    runs = []

    def fake_load(settings, loads, solvers, deck, analyses=True):
        runs.append((deck, [name for _, name in solvers], analyses))
        if state and deck.endswith("band0_op"):
            (tmp_path / (deck + ".ic")).write_text((CASES / "vco_small_signal_state.ic").read_text())
        return {tag: {} for tag in loads}

    monkeypatch.setattr(vco, "run_small_signal_load", fake_load)
    ring = vco.ring_state(CASES / "vco_ring_state.ic")
    vco.run_small_signal(dict(dir=tmp_path), LOADS, ring, ring)
    return runs


def test_later_small_signal_decks_start_from_the_first_operating_point(tmp_path, monkeypatch):
    print("ordering the seeds of the band0 operating point, band0 and widened decks")
    runs = small_signal_solvers(tmp_path, monkeypatch)
    assert runs == [("vco_small_signal_band0_op", ["ring run seeds"], False),
                    ("vco_small_signal_band0", ["its own operating point", "ring run seeds"], True),
                    ("vco_small_signal_widened", ["the band0 operating point", "ring run seeds"], True)]


def test_small_signal_without_the_first_operating_point_fails(tmp_path, monkeypatch):
    print("running the band0 deck after an operating point deck that wrote no state")
    with pytest.raises(SimulationError):
        small_signal_solvers(tmp_path, monkeypatch, state=False)


def test_operating_point_deck_stops_after_the_node_state():
    print("cutting a small-signal deck after its operating point")
    text = ("* deck\n.control\nop\nprint v(vreg_closed_band0)\nwrnodev band0.ic\nac dec 25 1e6 1e10\n"
            "alter @vdd_ripple[acmag] = 0\nac dec 25 1e6 1e10\nwrdata band0.dat x\n.endc\n.end\n")
    cut = vco.operating_point_deck(text, "band0")
    assert cut.endswith("wrnodev band0.ic\n.endc\n.end\n")
    assert "ac dec" not in cut and "wrdata" not in cut and "alter" not in cut


@pytest.mark.parametrize("text", ["", ".control\nop\nwrnodev a.ic\n.endc\n.end\n",
                                  ".control\nop\nac dec 25 1e6 1e10\n.endc\n"])
def test_operating_point_deck_refuses_a_deck_it_cannot_part(text):
    with pytest.raises(SimulationError):
        vco.operating_point_deck(text, "band0")
