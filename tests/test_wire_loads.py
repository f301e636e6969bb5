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
