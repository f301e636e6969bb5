"""Flow report parsing tests"""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
ReportError = flow_run.ReportError


def good():
    return (CASES / "flow_sta_good.log").read_text()


def garbled():
    return (CASES / "flow_sta_garbled.log").read_text()


def test_slacks_of_a_known_log_in_ns():
    setup, hold = flow_run.worst_slacks_ns(good())
    assert setup == pytest.approx(-0.155838)
    assert hold == pytest.approx(0.048321)


def test_slacks_follow_the_time_unit():
    in_ns = good().replace(" time 1ps", " time 1ns")
    setup, hold = flow_run.worst_slacks_ns(in_ns)
    assert setup == pytest.approx(-155.838)
    assert hold == pytest.approx(48.321)
    with pytest.raises(ReportError):
        flow_run.worst_slacks_ns(good().replace(" time 1ps", " time 1fs"))


def test_power_total_in_mw():
    assert flow_run.total_power_mw(good()) == pytest.approx(0.902)


def test_layout_counts_of_a_known_log():
    assert flow_run.antenna_violations(good()) == 3
    assert flow_run.open_nets(good()) == 2
    figures = flow_run.named_figures(good(), ["unrouted_nets", "die_area_um2", "cells"])
    assert figures["unrouted_nets"] == 1
    assert figures["die_area_um2"] == pytest.approx(1541.740225)
    assert figures["cells"] == 4428


def test_route_violations_match_log_and_report():
    log = (CASES / "flow_route_good.log").read_text()
    report = (CASES / "flow_route_drc.rpt").read_text()
    assert flow_run.route_violations(log, report) == 2
    with pytest.raises(ReportError):
        flow_run.route_violations(log, "")
    with pytest.raises(ReportError):
        flow_run.route_violations("[INFO DRT-0198] Complete detail routing.\n", report)


def test_worst_of_picks_the_lowest_in_either_order():
    assert flow_run.worst_of({"slow": -0.15, "fast": 0.07}) == (-0.15, "slow")
    assert flow_run.worst_of({"fast": 0.07, "slow": -0.15}) == (-0.15, "slow")
    assert flow_run.worst_of({"slow": 0.05, "fast": 0.02}) == (0.02, "fast")
    assert flow_run.worst_of({"fast": 0.02, "slow": 0.05}) == (0.02, "fast")
    with pytest.raises(ReportError):
        flow_run.worst_of({})


@pytest.mark.parametrize("parse", [
    flow_run.worst_slacks_ns,
    flow_run.total_power_mw,
    flow_run.antenna_violations,
    flow_run.open_nets,
    lambda text: flow_run.named_figures(text, ["unrouted_nets"]),
    lambda text: flow_run.named_figures(text, ["die_area_um2"]),
])
def test_garbled_and_missing_reports_fail(parse):
    with pytest.raises(ReportError):
        parse(garbled())
    with pytest.raises(ReportError):
        parse("")


def test_a_figure_missing_from_the_log_fails():
    with pytest.raises(ReportError):
        flow_run.named_figures(good(), ["unrouted_nets", "core_area_um2", "wire_length_um"])


def test_timing_errors_and_unmatched_names_fail():
    flow_run.lint_timing_log(good())
    with pytest.raises(ReportError):
        flow_run.lint_timing_log(good() + "[ERROR STA-0567] constraint.sdc line 60, unknown pin.\n")
    with pytest.raises(ReportError):
        flow_run.lint_timing_log("[WARNING STA-0366] port 'sync' not found.\n")


def test_run_folder_stays_out_of_the_sources():
    assert flow_run.run_folder(["run.py", str(ROOT / "build" / "flow-test")]) == ROOT / "build" / "flow-test"
    with pytest.raises(ReportError):
        flow_run.run_folder(["run.py", str(ROOT / "flow" / "out")])
