"""Skirl wire-load study"""

import argparse
import concurrent.futures
import csv
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/skirl.toml"
LIMITS = ROOT / "signoff" / "skirl.limits.toml"
PROJECT = ROOT / "signoff" / "skirl.toml"
BENCHES = ("loop", "noise", "pump", "vco", "divider", "divider_release", "divider_instances", "model", "model_response",
           "startup", "startup_seeds")
CORNERS = ("tt", "ss", "ff")
NOMINAL = 0.15e-15
DOUBLED = 0.30e-15
BUILD = ROOT / "build" / "wires"
TARGET = ROOT / "doc" / "wire_loads.rst"


class StudyError(RuntimeError):
    pass


def load_folder(cwire):
    return BUILD / ("cwire-%.2f" % (cwire * 1e15))


def commit(*paths):
    """HEAD, marked when the tree, or the given paths of it, has changes that are not committed."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *paths], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


# runs

def run_one(bench, corner, cwire):
    folder = load_folder(cwire) / ("%s-%s" % (bench, corner))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    if cwire != NOMINAL:
        command += ["--at", "cwire=%.6g" % cwire]
    stamp = commit()
    print("running %s at %s with %.2f fF of wire load" % (bench, corner, cwire * 1e15), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "study.log").write_text(result.stdout + result.stderr)
    (folder / "commit.txt").write_text(stamp + "\n")
    print("%s at %s with %.2f fF done, exit %d" % (bench, corner, cwire * 1e15, result.returncode),
          flush=True)
    return bench, corner, cwire, result.returncode


def run(benches, corners, loads, jobs):
    # benches in the order given, so that the longest can be started first
    work = [(b, c, w) for b in benches for w in loads for c in corners]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: run_one(*item), work))
    return results


# figures

def read_values(path):
    """Figures of one run folder's values.csv, as {(row, corner): [values]}.

    A run that failed leaves the header alone, and its rows then have no
    figure in the report.
    """
    if not path.exists():
        raise StudyError("%s is missing" % path)
    figures = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError("%s has no row, where and value columns" % path)
        for line in reader:
            corner = re.split(r"[\s,;]+", line["where"].strip())[0]
            try:
                value = float(line["value"])
            except ValueError:
                raise StudyError("%s: row %s has no number (%r)" % (path, line["row"], line["value"])) from None
            figures.setdefault((line["row"], corner), []).append(value)
    return figures


def limits():
    """Every row of the locked limits and of the project, stretch rows left out."""
    rows = {}
    specs = tomllib.loads(LIMITS.read_text())["spec"] + tomllib.loads(PROJECT.read_text()).get("spec", [])
    for spec in specs:
        if spec.get("stretch"):
            continue
        rows[spec["name"]] = dict(bench=spec["figure"].split(".")[0], low=spec.get("min"),
                                  high=spec.get("max"), unit=spec.get("unit", ""),
                                  corners=spec.get("corners", list(CORNERS)), about=spec["about"])
    return rows


def worst(values, low, high):
    """The value nearest its limit, and the margin left to that limit."""
    if not values:
        raise StudyError("no value to judge")
    candidates = []
    for value in values:
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        candidates.append((min(margins), value))
    margin, value = min(candidates)
    return value, margin


def study(benches=BENCHES, corners=CORNERS):
    """Rows at both loads: (row, corner, limit text, nominal, doubled) with (value, margin) pairs."""
    table = []
    for name, row in limits().items():
        if row["bench"] not in benches:
            continue
        for corner in corners:
            if corner not in row["corners"]:
                continue
            pair = []
            for cwire in (NOMINAL, DOUBLED):
                path = load_folder(cwire) / ("%s-%s" % (row["bench"], corner)) / "spec" / "values.csv"
                values = read_values(path).get((name, corner)) if path.exists() else None
                pair.append(worst(values, row["low"], row["high"]) if values else None)
            table.append((name, corner, row, pair[0], pair[1]))
    return table


def failure(folder):
    """The bench's own failure message from a run's log, or None for a run that ended."""
    log = folder / "study.log"
    if not log.exists():
        return "no log"
    for line in log.read_text(errors="replace").splitlines():
        if "bench failed:" in line:
            return line.split("bench failed:", 1)[1].split("; see ")[0].strip()
    return None


# recorded report

def recorded(path=TARGET):
    """Rows, run commits and failed runs of a report that this script wrote.

    Rows are {(row, corner): [limit, nominal, margin, doubled, margin, change]}
    as printed, commits are {commit: [run, ...]} and failures are
    [(run, reason)], each run named as in the report ("vco-ff at 0.15 fF").
    """
    if not path.exists():
        raise StudyError("%s is missing" % path)
    lines = path.read_text().splitlines()
    if not lines or "Generated by doc/wire_loads.py" not in lines[0]:
        raise StudyError("%s was not written by doc/wire_loads.py" % path)
    rows, commits, failures = [], {}, []
    part, entry = None, None
    for line in lines:
        if line.startswith("The runs were made on these commits:"):
            part = "commits"
        elif line.startswith(".. list-table::"):
            part = "table"
        elif "because these runs failed:" in line:
            part = "failures"
        elif part == "commits" and line.startswith("- "):
            stamp, _, runs = line[2:].partition(": ")
            if not runs:
                raise StudyError("%s: commit line without runs: %r" % (path, line))
            commits.setdefault(stamp, []).extend(runs.split(", "))
        elif part == "table" and line.startswith("   * - "):
            entry = [line[7:].strip()]
            rows.append(entry)
        elif part == "table" and line.startswith("     - ") and entry is not None:
            entry.append(line[7:].strip())
        elif part == "failures" and line.startswith("- "):
            run, _, reason = line[2:].partition(": ")
            failures.append((run, reason))
    table = {}
    for entry in rows[1:]:
        if len(entry) != 8:
            raise StudyError("%s: row %r has %d cells, 8 expected" % (path, entry[0], len(entry)))
        table[(entry[0], entry[1])] = entry[2:]
    if not table or not commits:
        raise StudyError("%s has no rows or no commits" % path)
    return table, commits, failures


def run_bench(run):
    """Bench of a run named as in the report, "divider-tt at 0.30 fF"."""
    return run.split(" at ")[0].rsplit("-", 1)[0]


def limit_text(row):
    if row["low"] is not None and row["high"] is not None:
        return "%g to %g" % (row["low"], row["high"])
    if row["low"] is not None:
        return "at least %g" % row["low"]
    return "at most %g" % row["high"]


def cells(nominal, doubled):
    cells = []
    for pair in (nominal, doubled):
        cells += ["%.4g" % pair[0], "%.4g" % pair[1]] if pair else ["no figure", "-"]
    cells.append("%+.4g" % (doubled[0] - nominal[0]) if nominal and doubled else "-")
    return cells


def write(table, path=TARGET, benches=BENCHES, kept=None):
    """Write the report from the rows of `table`, whose runs are those of `benches`.

    With `kept` (a recorded report), the rows, commits and failed runs of the
    other benches are taken from it as they stand.
    """
    commits, failures = {}, []
    for cwire in (NOMINAL, DOUBLED):
        for folder in sorted(load_folder(cwire).glob("*-*")):
            name = "%s at %.2f fF" % (folder.name, cwire * 1e15)
            if run_bench(name) not in benches:
                continue
            stamp = (folder / "commit.txt").read_text().strip() if (folder / "commit.txt").exists() else "unknown"
            commits.setdefault(stamp, []).append(name)
            reason = failure(folder)
            if reason:
                failures.append((name, reason))
    entries = [(name, corner, [limit_text(row) + (" %s" % row["unit"] if row["unit"] else "")]
                + cells(nominal, doubled)) for name, corner, row, nominal, doubled in table]
    if kept is not None:
        rows, old_commits, old_failures = kept
        fresh = {(name, corner): entry for name, corner, entry in entries}
        entries = []
        for name, row in limits().items():
            if row["bench"] not in BENCHES:
                continue
            for corner in CORNERS:
                if corner not in row["corners"]:
                    continue
                if row["bench"] in benches:
                    if (name, corner) in fresh:
                        entries.append((name, corner, fresh[(name, corner)]))
                elif (name, corner) in rows:
                    entries.append((name, corner, rows[(name, corner)]))
                else:
                    raise StudyError("row %s at %s is not in the recorded report" % (name, corner))
        for stamp, runs in old_commits.items():
            runs = [run for run in runs if run_bench(run) not in benches]
            if runs:
                commits.setdefault(stamp, []).extend(runs)
        failures = [item for item in old_failures if run_bench(item[0]) not in benches] + failures
    lines = [".. Generated by doc/wire_loads.py (make wires); do not edit.",
             "",
             "Wire loads doubled",
             "==================",
             "",
             "Every analog bench was run at tt, ss and ff with the local wire load on every net at its",
             "nominal 0.15 fF and doubled to 0.30 fF (``signoff sim signoff/skirl.toml BENCH --corner C",
             "--at cwire=3e-16``). Each figure is the worst of the bench's values at that corner, the one",
             "nearest its limit, and the margin is its distance from the limit in the row's unit (negative",
             "where the row is missed). Figures are from the schematic, or from the model where the row is",
             "a model row. Stretch rows are left out.",
             "",
             "The runs were made on these commits:",
             ""]
    for stamp, runs in sorted(commits.items()):
        lines.append("- %s: %s" % (stamp, ", ".join(runs)))
    lines += ["",
              ".. list-table::",
              "   :header-rows: 1",
              "",
              "   * - Row",
              "     - Corner",
              "     - Limit",
              "     - 0.15 fF",
              "     - Margin",
              "     - 0.30 fF",
              "     - Margin",
              "     - Change"]
    missing = 0
    for name, corner, entry in entries:
        missing += entry.count("no figure")
        lines += ["   * - %s" % name, "     - %s" % corner] + ["     - %s" % cell for cell in entry]
    if missing:
        lines += ["", "%d figures are missing, because these runs failed:" % missing, ""]
        lines += ["- %s: %s" % item for item in failures]
    path.write_text("\n".join(lines) + "\n")
    print("wrote %s" % path)
    return missing


def main(argv):
    parser = argparse.ArgumentParser(description="analog benches at nominal and doubled wire load")
    parser.add_argument("action", choices=("run", "report", "all"))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--loads", default="0.15,0.30", help="wire loads in fF")
    parser.add_argument("--jobs", type=int, default=7)
    options = parser.parse_args(argv[1:])
    benches = options.benches.split(",")
    corners = options.corners.split(",")
    if options.action in ("run", "all"):
        loads = [float(x) * 1e-15 for x in options.loads.split(",")]
        # signoff sim exits 1 for a missed row as well as for a failed run, so
        # the report judges each run by the figures that it left
        for bench, corner, cwire, code in run(benches, corners, loads, options.jobs):
            if code:
                print("%s at %s with %.2f fF exited %d, a missed row or a failed run (its study.log says which)"
                      % (bench, corner, cwire * 1e15, code))
    if options.action in ("report", "all"):
        try:
            if set(benches) >= set(BENCHES):
                missing = write(study(BENCHES, CORNERS))
            else:
                # a partial rerun keeps the other benches' recorded rows and commits
                print("keeping the recorded rows of %s" % ", ".join(b for b in BENCHES if b not in benches))
                kept = recorded()
                missing = write(study(benches, CORNERS), benches=benches, kept=kept)
        except StudyError as error:
            print("wire-load study failed: %s" % error, file=sys.stderr)
            return 1
        if missing:
            print("wire-load study: %d figures missing" % missing, file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
