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


def test_rows_of_a_bench_at_one_ratio_name_it():
    lines = [line[0] for line in results.table({}, {"noise": 14, "loop": 14})]
    assert "Closed-loop TIE for 10 mV pk-pk ripple at 20 MHz on the 0.7 V rail, at N = 14 (ps)" in lines
    assert "Integrated jitter at typical, at N = 14 (ps), stretch" in lines
    assert "Power at 3.5 GHz, at N = 14 (mW)" in lines
    assert "Reference spur (dBc)" in lines


def test_rows_name_the_ratio_given_and_only_for_their_bench():
    lines = [line[0] for line in results.table({}, {"noise": 12})]
    assert "Integrated jitter, 10 kHz to 100 MHz, from device noise, at N = 12 (ps)" in lines
    assert "Power at 3.5 GHz (mW)" in lines
    assert not any("N = 14 (" in line for line in lines)


def test_garbled_values_fail():
    with pytest.raises(results.wire_loads.StudyError):
        results.wire_loads.read_values(HERE / "cases" / "wire_values_garbled.csv")


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "README.md"
    document.write_text("# Title\n\nno table here\n")
    with pytest.raises(results.ResultsError, match="table markers"):
        results.replace(document, "run", ["| a |"])


def test_table_goes_between_its_markers(tmp_path):
    document = tmp_path / "README.md"
    document.write_text("before\n<!-- %s old -->\nold row\n<!-- %s -->\nafter\n" % (results.START, results.END))
    results.replace(document, "new run", ["| new row |"])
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


def written(tmp_path, text, name="command.log"):
    path = tmp_path / name
    path.write_text(text)
    return results.Log(path)


def test_log_reads_its_figures(tmp_path):
    log = written(tmp_path, "bench at tt\nband = 2\nskew_ps = 1.5\nskew_ps = -2.5\nband 2 at tap 4\n")
    assert log.one("band") == 2.0
    assert log.values("skew_ps") == [1.5, -2.5]


@pytest.mark.parametrize("text", ["skew_ps = 1.5\nskew_ps = 2.5\n", "nothing here\n"])
def test_log_without_exactly_one_figure_fails(tmp_path, text):
    with pytest.raises(results.ResultsError):
        written(tmp_path, text).one("skew_ps")


@pytest.mark.parametrize("text", ["skew_ps = 1.5ps\n", "skew_ps = nan\n", "skew_ps = inf\n"])
def test_log_with_a_garbled_figure_fails(tmp_path, text):
    with pytest.raises(results.ResultsError, match="number"):
        written(tmp_path, text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="missing"):
        results.Log(tmp_path / "none.log")


@pytest.mark.parametrize("values", [[1.5, -2.5, 2.0], [2.0, -2.5, 1.5]])
def test_largest_size_keeps_its_sign_in_either_order(values):
    assert results.largest_size(values) == -2.5


@pytest.mark.parametrize("text", ["spur_dbc = -59.6\nspur_dbc = -51.2\n", "spur_dbc = -51.2\nspur_dbc = -59.6\n"])
def test_picked_figure_in_either_order(tmp_path, text):
    assert results.figure("spur_dbc", "%.1f", max)(written(tmp_path, text)) == "-51.2"


def pump_run(tmp_path, text):
    for _, place in results.POINT_PLACES:
        log = tmp_path / "spec" / "pump" / place / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)
    return tmp_path


def test_static_phase_table_reads_each_point(tmp_path):
    text = (HERE / "cases" / "results_pump_point.log").read_text()
    header, lines = results.by_point(pump_run(tmp_path, text), "pump", results.STATIC_PHASE)
    assert header[0] == "Point" and len(lines) == 6
    assert lines[2] == ["ss, -40 C", "-1.42", "-11.54 (seed 15)", "-0.91 and 3.68", "11.94", "-51.18"]


def test_static_phase_table_without_its_summary_line_fails(tmp_path):
    text = (HERE / "cases" / "results_pump_point.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("zero charge:"))
    with pytest.raises(results.ResultsError, match="zero charge"):
        results.by_point(pump_run(tmp_path, text), "pump", results.STATIC_PHASE)


def ratio_run(tmp_path, lines):
    for (_, place), line in zip(results.CORNER_PLACES, lines):
        log = tmp_path / "spec" / "noise" / place / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("running ring.sp\n%s\njitter_rms_ps = 3.0\n" % line)
    return tmp_path


def test_bench_ratio_reads_every_corner(tmp_path):
    folder = ratio_run(tmp_path, ["noise bench at %s, dividing by 13" % corner for corner in results.CORNERS])
    assert results.bench_ratio(folder, "noise") == 13


@pytest.mark.parametrize("ratios", [(14, 12, 14), (12, 14, 12)])
def test_bench_ratio_that_differs_by_corner_fails(tmp_path, ratios):
    folder = ratio_run(tmp_path, ["noise bench at %s, dividing by %d" % pair for pair in zip(results.CORNERS, ratios)])
    with pytest.raises(results.ResultsError, match="one ratio"):
        results.bench_ratio(folder, "noise")


@pytest.mark.parametrize("line", ["noise bench at ss, dividing by fourteen", "loop bench at ss, dividing by 14",
                                  "noise bench at ss"])
def test_bench_ratio_missing_or_garbled_fails(tmp_path, line):
    folder = ratio_run(tmp_path, ["noise bench at tt, dividing by 14", line, "noise bench at ff, dividing by 14"])
    with pytest.raises(results.ResultsError, match="ss"):
        results.bench_ratio(folder, "noise")


def start(ratio, current, settling, locked, precharge="-5.22"):
    return ("cold start at divide by %s, %s pump current 15.107 uA (seed 4): band 1, trim 9, precharge %s mV "
            "from the lock point at release (budget 3.22 mV), settled phase error 0.2 ps, within 20 ps of it "
            "%s us after release, locked %s us after enable" % (ratio, current, precharge, settling, locked))


@pytest.mark.parametrize("order", [1, -1])
def test_cold_starts_take_the_slower_current_in_either_order(tmp_path, order):
    for corner in results.CORNERS:
        lines = []
        for ratio in ("12", "13", "14"):
            pair = [start(ratio, "lowest", "0.932", "2.572", "-1.50"), start(ratio, "highest", "0.480", "2.432")]
            lines += pair[::order]
        log = tmp_path / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("\n".join(lines) + "\n")
    header, lines = results.cold_starts(tmp_path)
    assert len(lines) == 9
    assert lines[0] == ["tt", "12", "1 and 9", "-5.22", "3.22", "0.932", "2.572"]


def test_cold_starts_missing_a_current_fail(tmp_path):
    for corner in results.CORNERS:
        log = tmp_path / "spec" / "model" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text("\n".join(start(ratio, "lowest", "0.9", "2.5") for ratio in ("12", "13", "14", "14", "13", "13")))
    with pytest.raises(results.ResultsError, match="N = 12"):
        results.cold_starts(tmp_path)


def test_divider_margin_reads_each_corner():
    header, lines = results.divider_margin(results.Log(HERE / "cases" / "results_margin.txt"))
    assert lines[0] == ["tt", "6.893 to 12.533", "above 12.533, the top of the search"]
    assert lines[1] == ["ss", "4.816 to 8.756", "7.771 (within 0.493)"]
    assert lines[2][0] == "ff" and lines[2][2] == "14.444 (within 0.915)"


def test_divider_margin_without_a_result_fails(tmp_path):
    text = (HERE / "cases" / "results_margin.txt").read_text().replace("exact_count_max_ghz = 7.771\n", "")
    with pytest.raises(results.ResultsError, match="ss"):
        results.divider_margin(written(tmp_path, text))


def test_mutants_not_run_fail(tmp_path):
    text = "Generated by make mutants on commit 0000000\na_mutant: caught by cold_start_n12\n1 caught, 0 missed, 1 not run\n"
    with pytest.raises(results.ResultsError, match="not run"):
        results.mutants(written(tmp_path, text))


def test_mutants_list_each_result(tmp_path):
    text = "b_mutant: missed\na_mutant: caught by x, y\n1 caught, 1 missed, 0 not run\n"
    header, lines = results.mutants(written(tmp_path, text))
    assert lines == [["``a_mutant``", "caught", "x, y"], ["``b_mutant``", "missed", ""]]


def test_tables_go_between_their_markers(tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text("before\n\n.. table loop, generated by doc/results.py from old run\n\nold\n\n"
                        ".. end of the generated table loop\n\nafter\n")
    results.write_tables(document, {"loop": ("Loop (new run)", ["Figure", "tt"], [["Band", '2 "a"']])})
    text = document.read_text()
    assert "old" not in text and ".. csv-table:: Loop (new run)" in text and '"Band", "2 ""a"""' in text
    assert text.startswith("before\n") and text.endswith("after\n")


def test_table_without_markers_fails(tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text("no tables\n")
    with pytest.raises(results.ResultsError, match="no markers"):
        results.write_tables(document, {"loop": ("Loop", ["Figure"], [])})


def test_markers_of_an_unknown_table_fail(tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text(".. table lop, generated by doc/results.py from run\n.. end of the generated table lop\n")
    with pytest.raises(results.ResultsError, match="lop"):
        results.write_tables(document, {})


def test_wire_misses_list_only_the_missed_rows():
    header, lines, commits = results.wire_misses(HERE / "cases" / "results_wires.rst")
    assert lines == [["``static_phase_error``", "ss", "at most 20 ps", "18.84", "21.83", "+2.99"]]
    assert commits == ["0000000"]


def test_wire_misses_of_a_report_with_failed_runs_fail(tmp_path):
    text = (HERE / "cases" / "results_wires.rst").read_text()
    text += "\n1 figures are missing, because these runs failed:\n\n- pump-ss at 0.30 fF: pump_lock9: Error\n"
    path = tmp_path / "wire_loads.rst"
    path.write_text(text)
    with pytest.raises(results.ResultsError, match="failed"):
        results.wire_misses(path)


def test_wire_misses_without_a_margin_fail(tmp_path):
    text = (HERE / "cases" / "results_wires.rst").read_text().replace("     - -1.83\n", "     - -\n")
    path = tmp_path / "wire_loads.rst"
    path.write_text(text)
    with pytest.raises(results.ResultsError, match="no margin"):
        results.wire_misses(path)
