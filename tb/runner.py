# Logic bench runner: Icarus through cocotb's runner
import json
import pathlib
import sys

TB = pathlib.Path(__file__).resolve().parent
ROOT = TB.parent
for path in (str(ROOT), str(TB)):
    if path not in sys.path:
        sys.path.insert(0, path)

from cocotb_tools.runner import get_runner

RTL = ROOT / "rtl"
TIMESCALE = ("1ps", "1fs")

# RTL files that the bench replaces with its own models
MODELS = {"skirl_synchronizer_stage.sv": TB / "skirl_synchronizer_stage.sv"}
SYNCHRONIZER_SEED = 1

# the single-instance cases, in the order that they are run and printed
CASES = [
    ("cold_start_n12", "7"), ("cold_start_n13", "7"), ("cold_start_n14", "7"), ("lock_point_below_tap2", "7"),
    ("precharge_half_tap", "14"), ("precharge_3mv", "14"),
    ("band0_inside", "7"), ("band0_outside", "7"), ("band7_inside", "7"), ("band7_outside", "7"),
    ("outside_every_band", "7"),
    ("fcount_stopped_in_search", "8"), ("fdiv_stopped_in_lock", "8"), ("fdiv_near_reference", "8"),
    ("fdiv_one_edge_short", "8"), ("fdiv_one_edge_over", "8"),
    ("frequency_jump", "2"), ("nsel_while_running", "13"),
    ("two_instances_unequal_search", "18"), ("two_instances_failed_partner", "18"),
    ("two_instances_partner_never_ready", "23"),
    ("reference_stopped", "21"), ("reference_stopped_ss", "21"), ("reference_stopped_ff", "21"),
    ("fcount_fast", "21"), ("reference_and_fcount_stopped", "22"), ("fdiv_dead_from_start", "23"),
    ("registers", "13"), ("synchronizer_model", "24"),
]


class SimulationError(RuntimeError):
    pass


def sources():
    """RTL files with the package first, because Icarus needs it before its users, and the bench's
    models in place of the files they stand for."""
    files = sorted(RTL.glob("*.sv"))
    package = RTL / "skirl_pkg.sv"
    for path in [package] + [RTL / name for name in MODELS]:
        if path not in files:
            raise SimulationError("no %s" % path)
    files = [MODELS.get(f.name, f) for f in files]
    return [package] + [f for f in files if f != package]


def environment(results, **extra):
    env = {"SKIRL_RESULTS": str(results), "OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}
    env.update({key: str(value) for key, value in extra.items()})
    return env


def simulate(build_dir, toplevel, module, results, testcase=None, extra_sources=(), **extra):
    """Build one toplevel and run one test module on it; raises SimulationError if Icarus cannot run."""
    build_dir = pathlib.Path(build_dir) / toplevel
    runner = get_runner("icarus")
    try:
        runner.build(sources=[str(f) for f in sources() + list(extra_sources)], hdl_toplevel=toplevel,
                     build_dir=str(build_dir), timescale=TIMESCALE, always=True)
    except (SystemExit, Exception) as error:
        raise SimulationError("build of %s failed: %s" % (toplevel, error)) from None
    xml = build_dir / ("%s.results.xml" % module)
    # Rewrite the assertions of the test module alone. By default cocotb
    # rewrites every module that it imports, NumPy and SciPy too, and with no
    # bytecode cache (PYTHONDONTWRITEBYTECODE) that took about 4 s at each start.
    extra.setdefault("COCOTB_REWRITE_ASSERTION_FILES", "%s.py" % module)
    try:
        runner.test(test_module=module, hdl_toplevel=toplevel, build_dir=str(build_dir),
                    test_dir=str(build_dir), testcase=testcase, results_xml=str(xml),
                    extra_env=environment(results, **extra), timescale=TIMESCALE, seed=1,
                    plusargs=["+synchronizer_seed=%d" % SYNCHRONIZER_SEED])
    except SystemExit as error:
        raise SimulationError("simulation of %s exited with %s" % (module, error.code)) from None
    if not xml.exists():
        raise SimulationError("simulation of %s wrote no results" % module)


def read_results(path):
    path = pathlib.Path(path)
    if not path.exists():
        return []
    return [json.loads(line) for line in path.read_text().splitlines() if line.strip()]


def run_all(out):
    """Every case and the reset test; returns the case records and the unknown bit count."""
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    results = out / "results.jsonl"
    reset_file = out / "reset_unknowns.txt"
    for path in (results, reset_file):
        if path.exists():
            path.unlink()
    build = out / "build"
    simulate(build, "skirl_logic", "reset_case", results, SKIRL_RESET=reset_file)
    simulate(build, "skirl_logic", "logic_cases", results)
    simulate(build, "skirl_pair", "pair_cases", results, extra_sources=[TB / "skirl_pair.sv"])
    if not reset_file.exists():
        raise SimulationError("the reset test wrote no count")
    return read_results(results), int(reset_file.read_text())


def cold_start(table, precharge_error=0.0, build_dir=None, ratios=(12, 13, 14), trace=None):
    """Cold start at each N of ratios on the RTL with the plant of a parameter table.

    table is a file in the format of tests/cases/plant_tt.toml, and
    precharge_error (V) replaces its extra precharge error, which moves the
    precharged level further from the true lock point.  Returns, for each N,
    a dict of lock_time (s, from enable to the later of the lock flag and the
    last time the phase error leaves a band of 20 ps around its settled
    value, or None without lock), band, trim, precharge_error (V, VCTRL less
    the lock point at release), settled (s, the mean phase error of the
    last 40 cycles of a run that goes on 1 us past lock) and settling (s,
    from release to the last time the phase error leaves that band) and bands
    (every band code that the plant ran in, the reset code first).  A build or
    simulation that cannot run raises SimulationError.  With a trace folder,
    each N also writes the run's trace there (cold_start_nN.json).
    """
    build_dir = pathlib.Path(build_dir or ROOT / "build" / "logic-cold-start").resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / "cold_start.jsonl"
    if results.exists():
        results.unlink()
    simulate(build_dir, "skirl_logic", "cold_start_cases", results,
             SKIRL_TABLE=pathlib.Path(table).resolve(), SKIRL_PRECHARGE_ERROR=repr(float(precharge_error)),
             SKIRL_RATIOS=",".join(str(int(n)) for n in ratios),
             **({} if trace is None else dict(SKIRL_TRACE=pathlib.Path(trace).resolve())))
    found = {}
    for row in read_results(results):
        figures = row["figures"]
        found[figures["ratio"]] = {key: figures[key] for key in
                                   ("lock_time", "band", "trim", "precharge_error", "settled", "settling",
                                    "bands")}
    missing = [n for n in ratios if n not in found]
    if missing:
        raise SimulationError("cold start gave no result for N = %s" % missing)
    return found
