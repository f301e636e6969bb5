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


BENCHES = [bench for benches, _ in results.CPU_GROUPS for bench in benches]


def cpu_run(folder, seconds=None, text="cpu_total_s = %.1f\n"):
    """A run folder with one log a bench at tt, ss and ff, each holding its CPU."""
    seconds = seconds or {}
    for bench in BENCHES:
        for place in ("tt", "ss", "ff"):
            log = folder / "spec" / bench / place / "command.log"
            log.parent.mkdir(parents=True)
            log.write_text("running\n" + text % seconds.get((bench, place), 1.0) + "done\n")
    return folder


def test_cpu_table_sums_corners_temperatures_and_benches(tmp_path):
    folder = cpu_run(tmp_path, {("loop", "tt"): 900.0, ("loop", "ss"): 1000.0, ("loop", "ff"): 1200.0,
                                ("divider_instances", "ss"): 300.0})
    extra = folder / "spec" / "pump" / "tt_temp_-40.0" / "command.log"
    extra.parent.mkdir(parents=True)
    extra.write_text("cpu_total_s = 400.0\n")
    lines = {line[0]: line for line in results.cpu_table(results.bench_cpu(folder), 250.0)}
    assert lines["``loop``"] == ["``loop``", "900", "1000", "1200", "3100", "3300"]
    assert lines["``pump``"][1:5] == ["401", "1", "1", "403"]
    assert lines["``divider``, ``divider_release``, ``divider_instances``"][1:5] == ["3", "302", "3", "308"]
    assert lines["``phases``, ``logic``, ``flow``"][1:5] == ["1", "1", "1", "9"]
    assert lines["Faults, each a rerun of its bench"][4:] == ["250", "800"]
    assert lines["Sum"][4] == "%.0f" % (3100 + 403 + 308 + 3 * (len(BENCHES) - 5) + 250)
    assert lines["Sum"][5] == "12700"


@pytest.mark.parametrize("text", ["cpu_total_s = fast\n", "no figure here\n", "cpu_total_s = %.1f\ncpu_total_s = 2\n",
                                  "cpu_total_s = -3\n"])
def test_cpu_log_without_one_readable_figure_fails(tmp_path, text):
    folder = cpu_run(tmp_path)
    (folder / "spec" / "vco" / "ss" / "command.log").write_text(text % 1.0 if "%" in text else text)
    with pytest.raises(results.ResultsError):
        results.bench_cpu(folder)


def test_cpu_of_a_bench_without_a_log_fails(tmp_path):
    folder = cpu_run(tmp_path)
    for log in (folder / "spec" / "flow").rglob("command.log"):
        log.unlink()
    with pytest.raises(results.ResultsError, match="flow"):
        results.bench_cpu(folder)


def test_fault_cpu_sums_every_fault_log(tmp_path):
    for name, seconds in (("a/spec/pump/tt", 30.5), ("b/spec/logic/none", 12.0)):
        log = tmp_path / "faults" / name / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("cpu_total_s = %.1f\n" % seconds)
    assert results.fault_cpu(tmp_path) == pytest.approx(42.5)


def test_fault_cpu_without_fault_logs_fails(tmp_path):
    cpu_run(tmp_path)
    with pytest.raises(results.ResultsError, match="fault"):
        results.fault_cpu(tmp_path)
