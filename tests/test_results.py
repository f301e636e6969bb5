"""Results tables from a signoff run"""

import importlib.util
import pathlib

import pytest

HERE = pathlib.Path(__file__).resolve().parent
SPEC = importlib.util.spec_from_file_location("results", HERE.parent / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

SPUR = dict(low=None, high=-35)
SLACK = dict(low=0, high=None)
BANDWIDTH = dict(low=7, high=13)


@pytest.mark.parametrize("values", [[-50.1, -47.1], [-47.1, -50.1]])
def test_worst_of_an_upper_bound_in_either_order(values):
    assert results.cell(values, SPUR) == "-47.10"


@pytest.mark.parametrize("values", [[0.024, 0.008], [0.008, 0.024]])
def test_worst_of_a_lower_bound_in_either_order(values):
    assert results.cell(values, SLACK) == "0.008"


def test_two_bounds_give_the_span():
    assert results.cell([10.96, 9.64], BANDWIDTH) == "9.640 to 10.96"


def test_missed_rows_are_marked():
    assert results.cell([-30.0, -50.0], SPUR) == "-30.00, missed"
    assert results.cell([-0.2], SLACK) == "-0.200, missed"
    assert results.cell([6.5, 9.0], BANDWIDTH) == "6.500 to 9.000, missed"


def test_a_corner_without_values_says_so():
    assert results.cell(None, SPUR) == "no figure"


def test_table_reads_a_run(tmp_path):
    values = results.wire_loads.read_values(HERE / "cases" / "wire_values_good.csv")
    lines = {line[0]: line for line in results.table(values)}
    spur = lines["Reference spur (dBc)"]
    assert spur[1] == "at most -35" and spur[3] == "-47.10" and spur[2] == "no figure"


def test_garbled_values_fail():
    with pytest.raises(results.wire_loads.StudyError):
        results.wire_loads.read_values(HERE / "cases" / "wire_values_garbled.csv")


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "README.md"
    document.write_text("# Title\n\nno table here\n")
    with pytest.raises(results.ResultsError, match="table markers"):
        results.replace(document, "md", "run", ["| a |"])


def test_table_goes_between_its_markers(tmp_path):
    document = tmp_path / "README.md"
    document.write_text("before\n<!-- %s old -->\nold row\n<!-- %s -->\nafter\n" % (results.START, results.END))
    results.replace(document, "md", "new run", ["| new row |"])
    text = document.read_text()
    assert "old row" not in text and "| new row |" in text and "new run" in text
    assert text.startswith("before\n") and text.endswith("after\n")
