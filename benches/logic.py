#!/usr/bin/env python3
# Logic bench
import os
import pathlib
import shutil
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

from skirl.spice import print_cpu_total

TOOLS = ("iverilog", "vvp")


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print("logic bench failed: %s not on PATH" % ", ".join(missing), file=sys.stderr)
        return 1
    try:
        import runner
    except ImportError as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        return 1

    out = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    print("logic bench in %s: skirl_logic on Icarus with the plant of tests/cases/plant_tt.toml" % out,
          flush=True)
    started = time.time()
    try:
        records, unknowns = runner.run_all(out)
    except runner.SimulationError as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        return 1

    # one line a case, in the bench's order; a case without a result failed
    by_name = {r["name"]: r for r in records}
    failures = 0
    crashed = []
    for name, row in runner.CASES:
        found = by_name.get(name)
        if found is None or found.get("crashed"):
            crashed.append(name)
        passed = found is not None and found["passed"]
        figures = "no result" if found is None else found["figures"]
        failures += not passed
        print("%s, review row %s, %s: %s" % (name, row, "pass" if passed else "fail", figures))
    reset = by_name.get("reset")
    if reset is not None:
        print("reset from unknown inputs: %s" % reset["figures"])
    print("logic bench took %.0f s" % (time.time() - started))
    if crashed:
        print("logic bench failed: %s crashed or gave no result" % ", ".join(crashed), file=sys.stderr)
        return 1
    print("failures = %d" % failures)
    print("reset_unknowns = %d" % unknowns)
    print_cpu_total()
    return 0


if __name__ == "__main__":
    sys.exit(main())
