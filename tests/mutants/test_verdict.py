"""Mutant verdict tests"""

import importlib.util
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
CASES = HERE.parent / "cases"

spec = importlib.util.spec_from_file_location("mutant_run", HERE / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def verdict(name, status=0):
    return run.verdict((CASES / ("mutant_" + name)).read_text(), status)


def test_a_failed_case_catches():
    assert verdict("bench_caught.log") == ("caught", ["reference_stopped"])


def test_a_clean_bench_misses():
    assert verdict("bench_missed.log") == ("missed", [])


def test_an_unknown_output_after_reset_catches():
    assert verdict("bench_reset_unknown.log")[0] == "caught"


def test_a_crashed_case_catches():
    assert verdict("bench_crashed.log", status=1) == ("caught", ["cold_start_n12"])


def test_a_failed_build_is_not_a_run():
    assert verdict("bench_build_failed.log", status=1)[0] is None


def test_garbled_counts_are_not_a_run():
    assert verdict("bench_garbled.log")[0] is None


def test_counts_with_a_failed_exit_are_not_a_run():
    assert verdict("bench_missed.log", status=1)[0] is None


def test_every_mutant_says_it_is_a_test_bug():
    patches = sorted(HERE.glob("*.patch"))
    assert len(patches) >= 6
    for patch in patches:
        assert patch.read_text().startswith(run.HEADER), patch.name
