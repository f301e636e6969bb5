#!/usr/bin/env python3
# Logic mutants against the logic bench
import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
HEADER = "This is a deliberate test bug"
CASE_LINE = re.compile(r"^(\w+), review row [^,]+, (pass|fail): ")
COUNT_LINE = re.compile(r"^(failures|reset_unknowns) = (\d+)$")


class MutantError(RuntimeError):
    pass


def verdict(text, status):
    """Caught, missed or None (the bench did not run) from a logic bench's output and exit status.

    Returns (outcome, failed cases).  A bench that ran every case and printed both counts
    catches a mutant when either count is above zero.  A bench that stopped after building
    because a case crashed or gave no result catches it too.  Anything else, such as a
    build that failed or an output without its counts, means that the mutant was not run.
    """
    failed = [m.group(1) for m in map(CASE_LINE.match, text.splitlines()) if m and m.group(2) == "fail"]
    counts = {}
    for line in text.splitlines():
        match = COUNT_LINE.match(line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
    if status == 0 and set(counts) == {"failures", "reset_unknowns"}:
        caught = counts["failures"] > 0 or counts["reset_unknowns"] > 0
        return ("caught" if caught else "missed"), failed
    if status != 0 and "crashed or gave no result" in text:
        return "caught", failed
    return None, failed


def copy_tree(target):
    """The committed tree of HEAD, so that edits made while the mutants run do not reach them."""
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "--format=tar", "HEAD"], cwd=ROOT, capture_output=True, check=True)
    subprocess.run(["tar", "-x", "-C", str(target)], input=archive.stdout, check=True)


def run_mutant(patch, out):
    """Apply one mutant to a copy and run the logic bench there; returns (name, outcome, failed, log)."""
    name = patch.stem
    lines = patch.read_text().splitlines()
    if not lines or not lines[0].startswith(HEADER):
        raise MutantError("%s does not begin with '%s'" % (patch.name, HEADER))
    tree = out / name / "tree"
    copy_tree(tree)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tree,
                             capture_output=True, text=True)
    if applied.returncode != 0:
        raise MutantError("%s does not apply: %s" % (patch.name, applied.stdout + applied.stderr))
    log = out / name / "logic.log"
    env = dict(os.environ, SIGNOFF_DIR=str(out / name / "logic"), OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    with open(log, "w") as handle:
        bench = subprocess.run([sys.executable, "benches/logic.py"], cwd=tree, env=env, stdout=handle,
                               stderr=subprocess.STDOUT)
    outcome, failed = verdict(log.read_text(), bench.returncode)
    if outcome is None:
        raise MutantError("the logic bench did not run on %s (exit %d, %s)" % (name, bench.returncode, log))
    return name, outcome, failed, log


def main():
    parser = argparse.ArgumentParser(description="Run the logic bench on each mutant in tests/mutants.")
    parser.add_argument("--jobs", type=int, default=1, help="mutants run at once")
    parser.add_argument("--out", default=str(ROOT / "build" / "mutants"))
    parser.add_argument("names", nargs="*", help="mutants to run (default every one)")
    args = parser.parse_args()
    out = pathlib.Path(args.out).resolve()
    patches = sorted(HERE.glob("*.patch"))
    if args.names:
        patches = [p for p in patches if p.stem in args.names]
        unknown = set(args.names) - {p.stem for p in patches}
        if unknown:
            print("no mutant %s" % ", ".join(sorted(unknown)), file=sys.stderr)
            return 1
    if not patches:
        print("no mutants in %s" % HERE, file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    if not commit:
        print("no commit to copy in %s" % ROOT, file=sys.stderr)
        return 1
    print("mutants of commit %s, %d of them, %d at once" % (commit, len(patches), args.jobs), flush=True)

    results, errors = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futures = {pool.submit(run_mutant, patch, out): patch for patch in patches}
        for future in concurrent.futures.as_completed(futures):
            patch = futures[future]
            try:
                name, outcome, failed, log = future.result()
            except (MutantError, OSError, subprocess.SubprocessError) as error:
                errors.append(patch.stem)
                print("%s: not run: %s" % (patch.stem, error), flush=True)
                continue
            results.append((name, outcome, failed))
            print("%s: %s%s" % (name, outcome, " by " + ", ".join(failed) if failed else ""), flush=True)

    caught = sum(1 for _, outcome, _ in results if outcome == "caught")
    print("%d caught, %d missed, %d not run" % (caught, len(results) - caught, len(errors)))
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
