"""Wire-load study: figures and margins"""

import importlib.util
import pathlib

import pytest

HERE = pathlib.Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("wire_loads", HERE.parent / "doc" / "wire_loads.py")
wire_loads = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(wire_loads)


def test_values_by_row_and_corner():
    figures = wire_loads.read_values(HERE / "cases" / "wire_values_good.csv")
    assert figures[("reference_spur", "ss")] == [-49.5, -47.1]
    assert figures[("bandwidth", "ss")] == [9.64, 10.96]


def test_garbled_and_missing_values_fail():
    with pytest.raises(wire_loads.StudyError):
        wire_loads.read_values(HERE / "cases" / "wire_values_garbled.csv")
    with pytest.raises(wire_loads.StudyError):
        wire_loads.read_values(HERE / "cases" / "no_such_values.csv")


@pytest.mark.parametrize("values", [[-49.5, -47.1], [-47.1, -49.5]])
def test_worst_of_a_maximum(values):
    assert wire_loads.worst(values, None, -35) == (-47.1, pytest.approx(12.1))


@pytest.mark.parametrize("values", [[3.6, 9.1], [9.1, 3.6]])
def test_worst_of_a_minimum(values):
    assert wire_loads.worst(values, 3.5, None) == (3.6, pytest.approx(0.1))


@pytest.mark.parametrize("values", [[7.5, 12.0], [12.0, 7.5]])
def test_worst_of_a_window_is_nearer_its_edge(values):
    value, margin = wire_loads.worst(values, 7, 13)
    assert value == 7.5 and margin == pytest.approx(0.5)


def test_missed_row_has_a_negative_margin():
    assert wire_loads.worst([38.2], None, 20) == (38.2, pytest.approx(-18.2))


def test_no_values_fail():
    with pytest.raises(wire_loads.StudyError):
        wire_loads.worst([], None, 20)


def test_a_failed_run_leaves_no_figures(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    assert wire_loads.read_values(path) == {}


def test_the_failure_of_a_run_is_read_from_its_log(tmp_path):
    (tmp_path / "study.log").write_text("pump ss: the command of bench pump exited with 1: pump bench failed: "
                                        "pump_lock9: Error: Transient op failed; see build/x/command.log\n")
    assert wire_loads.failure(tmp_path) == "pump_lock9: Error: Transient op failed"
    (tmp_path / "study.log").write_text("row jitter, met\n")
    assert wire_loads.failure(tmp_path) is None
    assert wire_loads.failure(tmp_path / "nothing") == "no log"


def test_recorded_report_is_read_back():
    rows, commits, failures = wire_loads.recorded(HERE / "cases" / "wire_report_recorded.rst")
    assert rows[("range_low", "tt")] == ["at most 3 GHz", "1.246", "1.754", "1.241", "1.759", "-0.0053"]
    assert rows[("divider_period", "ss")] == ["at most 2 ps", "0.08", "1.92", "no figure", "-", "-"]
    assert commits["1fc9dca"] == ["vco-ff at 0.15 fF", "vco-ff at 0.30 fF"]
    assert ("pump-ss at 0.30 fF", "pump_lock9: Error: Transient op failed, timestep too small") in failures


def test_garbled_or_foreign_reports_fail(tmp_path):
    with pytest.raises(wire_loads.StudyError):
        wire_loads.recorded(HERE / "cases" / "wire_report_garbled.rst")
    with pytest.raises(wire_loads.StudyError):
        wire_loads.recorded(HERE / "cases" / "wire_values_good.csv")
    with pytest.raises(wire_loads.StudyError):
        wire_loads.recorded(tmp_path / "no_such_report.rst")


def test_run_names_give_their_bench():
    assert wire_loads.run_bench("divider-tt at 0.30 fF") == "divider"
    assert wire_loads.run_bench("vco-ff at 0.15 fF") == "vco"


def test_one_bench_rerun_keeps_the_other_rows(tmp_path, monkeypatch):
    monkeypatch.setattr(wire_loads, "BUILD", tmp_path / "wires")
    for cwire in (wire_loads.NOMINAL, wire_loads.DOUBLED):
        for corner in wire_loads.CORNERS:
            folder = wire_loads.load_folder(cwire) / ("divider-%s" % corner)
            folder.mkdir(parents=True)
            (folder / "commit.txt").write_text("abc1234\n")
            (folder / "study.log").write_text("row divider_period, met\n")
    row = wire_loads.limits()["divider_period"]
    table = [("divider_period", corner, row, (0.2, 1.8), (0.3, 1.7)) for corner in wire_loads.CORNERS]
    row = wire_loads.limits()["divider_reset"]
    table += [("divider_reset", corner, row, (1.0, 4.0), (6.0, -1.0)) for corner in wire_loads.CORNERS]
    kept = wire_loads.recorded(HERE / "cases" / "wire_report_recorded.rst")
    # give the rows that the locked limits took after the record was written an entry of their own
    added = [(name, corner) for name, row in wire_loads.limits().items() if row["bench"] in wire_loads.BENCHES
             and row["bench"] != "divider" for corner in row["corners"] if (name, corner) not in kept[0]]
    assert ("lock_charge_slope", "tt") in added
    for key in added:
        kept[0][key] = ["at most 1", "0.5", "0.5", "0.5", "0.5", "+0"]
    out = tmp_path / "report.rst"
    missing = wire_loads.write(table, path=out, benches=("divider",), kept=kept)
    rows, commits, failures = wire_loads.recorded(out)
    assert rows[("divider_period", "ss")] == ["at most 2 ps", "0.2", "1.8", "0.3", "1.7", "+0.1"]
    assert rows[("divider_reset", "ff")][3:5] == ["6", "-1"]
    assert rows[("range_low", "tt")] == kept[0][("range_low", "tt")]
    assert rows[("static_phase_error", "ss")] == kept[0][("static_phase_error", "ss")]
    assert commits["1fc9dca"] == ["vco-ff at 0.15 fF", "vco-ff at 0.30 fF"]
    assert not any(run.startswith("divider") for run in commits["b0b2db1"])
    assert "loop-tt at 0.15 fF" in commits["b0b2db1"]
    assert sorted(commits["abc1234"]) == sorted("divider-%s at %s fF" % (c, w) for c in wire_loads.CORNERS
                                                for w in ("0.15", "0.30"))
    assert [run for run, _ in failures] == ["pump-ss at 0.30 fF"]
    assert missing == 2


def test_a_rerun_row_absent_from_the_record_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(wire_loads, "BUILD", tmp_path / "wires")
    rows, commits, failures = wire_loads.recorded(HERE / "cases" / "wire_report_recorded.rst")
    del rows[("range_low", "tt")]
    with pytest.raises(wire_loads.StudyError):
        wire_loads.write([], path=tmp_path / "report.rst", benches=("divider",), kept=(rows, commits, failures))


def test_limits_take_the_project_rows_and_leave_out_stretch_rows():
    rows = wire_loads.limits()
    assert rows["reset_skew_3sigma"]["bench"] == "divider_instances" and rows["reset_skew_3sigma"]["high"] == 5
    assert "range_low" in rows and "duty_cycle" not in rows
