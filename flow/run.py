#!/usr/bin/env python3
# Skirl logic through the OpenROAD flow
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from skirl.spice import print_cpu_total

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
CORNERS = ("slow", "fast")
# The flow is the last bench that CI starts, and the detailed router, its longest stage,
# shortens with threads, so it takes four.
CORES = 4
TIME_UNITS_NS = {"1ps": 1e-3, "1ns": 1.0}
# The flow's make lvs fails as installed, so the flow stops at the final report and GDS.


class ReportError(Exception):
    pass


def exactly_one(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise ReportError("%s: found %d times, expected once" % (what, len(found)))
    return found[0]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError("%s: %r is not a number" % (what, text)) from None
    if value != value:
        raise ReportError("%s: not a number" % what)
    return value


def named_figures(text, names):
    figures = {}
    for name, value in re.findall(r"^skirl (\w+) = (\S+)\s*$", text, flags=re.MULTILINE):
        if name in figures:
            raise ReportError("%s printed twice" % name)
        figures[name] = number(value, name)
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReportError("missing from the timing log: %s" % ", ".join(missing))
    return figures


def time_unit_ns(text):
    unit = exactly_one(r"^\s*time (\S+)\s*$", text, "report_units time")
    if unit not in TIME_UNITS_NS:
        raise ReportError("unknown time unit %s" % unit)
    return TIME_UNITS_NS[unit]


def worst_slacks_ns(text):
    scale = time_unit_ns(text)
    setup = exactly_one(r"^worst slack max (\S+)\s*$", text, "worst setup slack")
    hold = exactly_one(r"^worst slack min (\S+)\s*$", text, "worst hold slack")
    return number(setup, "setup slack") * scale, number(hold, "hold slack") * scale


def total_power_mw(text):
    exactly_one(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)\s*$", text, "power table header")
    line = exactly_one(r"^Total\s+(.*)$", text, "power total")
    columns = line.split()
    if len(columns) != 5 or columns[4] != "100.0%":
        raise ReportError("power total: unexpected columns %r" % line)
    return number(columns[3], "total power") * 1e3


def antenna_violations(text):
    return int(exactly_one(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, "antenna check"))


def open_nets(text):
    return int(exactly_one(r"^Found (\d+) partially unannotated drivers\.\s*$", text, "parasitic annotation"))


def route_violations(log_text, report_text):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log_text, flags=re.MULTILINE)
    if not counts:
        raise ReportError("detailed route log: no violation count")
    markers = len(re.findall(r"^\s*violation type:", report_text, flags=re.MULTILINE))
    if markers != int(counts[-1]):
        raise ReportError("detailed route: %d markers in the report, %s in the log" % (markers, counts[-1]))
    return markers


def worst_of(values):
    if not values:
        raise ReportError("no corner to take the worst of")
    corner = min(values, key=values.get)
    return values[corner], corner


def lint_timing_log(text):
    for line in text.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            raise ReportError("timing session: %s" % line)
        if re.match(r"\[WARNING STA-\d+\].*(not found|matches no|no \w+ matched)", line):
            raise ReportError("timing session: %s" % line)


def run_logged(command, log, env, what):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=ROOT).returncode
    if status != 0:
        raise ReportError("%s failed with status %d (%s)" % (what, status, log))


def make_variables(make, names, env):
    printed = subprocess.run(make + ["-s"] + ["print-%s" % name for name in names], capture_output=True,
                             text=True, env=env, cwd=ROOT)
    if printed.returncode != 0:
        raise ReportError("make print failed: %s" % printed.stderr.strip())
    values = dict(re.findall(r"^(\w+): (.*)$", printed.stdout, flags=re.MULTILINE))
    missing = [name for name in names if not values.get(name, "").strip()]
    if missing:
        raise ReportError("flow variables not set: %s" % ", ".join(missing))
    return {name: values[name].split() for name in names}


def run_folder(argv):
    if len(argv) > 1:
        out = pathlib.Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        out = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        out = ROOT / "build" / "flow"
    out = out.resolve()
    if out.is_relative_to(ROOT) and not out.is_relative_to(ROOT / "build"):
        raise ReportError("run folder %s lies in the repository outside build/" % out)
    return out


def flow(out):
    home = os.environ.get("FLOW_HOME")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold the flow's Makefile")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise ReportError("%s not on PATH" % tool)

    # Start from an empty run folder
    out.mkdir(parents=True, exist_ok=True)
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(out / folder, ignore_errors=True)

    # Keep TMPDIR short, because abc hangs on a long one where TERM is unset or dumb
    # Let idle OpenMP threads sleep, because spinning ones take cores from the other benches in CI.
    env = dict(os.environ, TMPDIR="/tmp", OMP_WAIT_POLICY="PASSIVE")
    make = ["make", "-f", str(pathlib.Path(home) / "Makefile"), "DESIGN_CONFIG=%s" % (FLOW / "config.mk"),
            "WORK_HOME=%s" % out, "NUM_CORES=%d" % CORES]

    # Run the stock flow stage by stage
    started = time.time()
    for stage in STAGES:
        print("flow: %s (%.0f s)" % (stage, time.time() - started), flush=True)
        run_logged(make + [stage], out / ("make_%s.log" % stage), env, "flow stage %s" % stage)
    print("flow: done in %.0f s" % (time.time() - started), flush=True)

    paths = make_variables(make, ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"],
                           env)
    results = pathlib.Path(paths["RESULTS_DIR"][0])
    logs = pathlib.Path(paths["LOG_DIR"][0])
    reports = pathlib.Path(paths["REPORTS_DIR"][0])
    for needed in (results / "6_final.odb", results / "6_final.spef", results / "6_final.gds",
                   logs / "5_2_route.log", reports / "5_route_drc.rpt"):
        if not needed.is_file():
            raise ReportError("flow output missing: %s" % needed)

    # Time the routed block with the flow's extracted parasitics, one corner a session
    sessions = {}
    for corner in CORNERS:
        print("timing: %s corner" % corner, flush=True)
        corner_env = dict(env, SKIRL_LIBERTY=" ".join(paths["%s_LIB_FILES" % corner.upper()]),
                          SKIRL_ODB=str(results / "6_final.odb"), SKIRL_SPEF=str(results / "6_final.spef"),
                          SKIRL_SDC=str(FLOW / "constraint.sdc"))
        log = out / ("sta_%s.log" % corner)
        run_logged(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "sta.tcl")], log, corner_env,
                   "timing at %s" % corner)
        sessions[corner] = log.read_text()
        lint_timing_log(sessions[corner])
    return logs, reports, sessions


def figures(logs, reports, sessions):
    layout_names = ["unrouted_nets", "die_area_um2", "core_area_um2", "cell_area_um2", "instances", "cells"]
    layout = named_figures(sessions["slow"], layout_names)
    parts = {
        "drc_violations": route_violations((logs / "5_2_route.log").read_text(),
                                           (reports / "5_route_drc.rpt").read_text()),
        "antenna_violations": antenna_violations(sessions["slow"]),
        "unrouted_nets": int(layout["unrouted_nets"]),
        "open_nets": open_nets(sessions["slow"]),
    }
    setup = {}
    hold = {}
    power = {}
    for corner, text in sessions.items():
        setup[corner], hold[corner] = worst_slacks_ns(text)
        power[corner] = total_power_mw(text)

    printed = [("violations", sum(parts.values()))] + list(parts.items())
    printed += [("setup_slack_ns", worst_of(setup)[0]), ("hold_slack_ns", worst_of(hold)[0])]
    for corner in sessions:
        printed += [("setup_slack_%s_ns" % corner, setup[corner]), ("hold_slack_%s_ns" % corner, hold[corner])]
    printed += [(name, layout[name]) for name in ("die_area_um2", "core_area_um2", "cell_area_um2")]
    printed += [(name, int(layout[name])) for name in ("cells", "instances")]
    printed += [("power_%s_mw" % corner, power[corner]) for corner in sessions]
    return printed


def main(argv):
    try:
        out = run_folder(argv)
        print("flow bench in %s: skirl_logic on ASAP7, timed at %s" % (out, " and ".join(CORNERS)), flush=True)
        printed = figures(*flow(out))
    except (ReportError, OSError) as error:
        print("flow bench failed: %s" % error, file=sys.stderr)
        return 1
    for name, value in printed:
        print("%s = %s" % (name, "%d" % value if isinstance(value, int) else "%.4g" % value))
    print_cpu_total()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
