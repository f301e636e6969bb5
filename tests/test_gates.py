"""Gate lengths and stacks of the transistor netlists"""

import pathlib
import re
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from skirl import gates

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CIRCUITS = sorted((ROOT / "circuits").glob("*.sp"))

# Listed misses (netlists not at 20 nm gates yet), none at present
MISSES = {}


def circuit_cases():
    for path in CIRCUITS:
        marks = [pytest.mark.xfail(strict=True, reason=MISSES[path.name])] if path.name in MISSES else []
        yield pytest.param(path, id=path.name, marks=marks)


@pytest.mark.parametrize("path", list(circuit_cases()))
def test_every_circuit_at_the_kit_length(path):
    assert gates.problems(path) == []


def test_circuits_hold_transistors():
    counted = sum(len(devices) for path in CIRCUITS for _, devices in gates.subcircuits(path).values())
    assert counted > 500


def test_one_long_device_is_found():
    found = gates.problems(CASES / "gates_long.sp")
    assert len(found) == 1
    assert "Nn" in found[0] and "l=40n" in found[0]


def test_eight_gates_and_a_cascode_pass():
    ports, devices = gates.subcircuits(CASES / "gates_eight.sp")["gates_eight"]
    chains = sorted(len(chain) for chain in gates.stacks(ports, devices))
    assert chains == [1, 8]
    assert gates.problems(CASES / "gates_eight.sp") == []


def test_nine_gates_fail():
    found = gates.problems(CASES / "gates_nine.sp")
    assert len(found) == 1
    assert "stack of 9 gates" in found[0]


def test_device_without_length_fails():
    with pytest.raises(gates.NetlistError, match="no gate length"):
        gates.problems(CASES / "gates_garbled.sp")


def test_subcircuit_without_end_fails():
    with pytest.raises(gates.NetlistError, match="no .ends"):
        gates.problems(CASES / "gates_unclosed.sp")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gates.problems(tmp_path / "absent.sp")


def test_patched_ring_stage_fails(tmp_path):
    source = (ROOT / "circuits" / "ring_stage.sp").read_text()
    assert " l=20n " in source
    patched = tmp_path / "ring_stage.sp"
    patched.write_text(source.replace(" l=20n ", " l=40n ", 1))
    found = gates.problems(patched)
    assert len(found) == 1 and "l=40n" in found[0]


def test_device_lines_count_every_placement():
    paths = [CASES / name for name in ("gates_top.sp", "gates_eight.sp", "gates_long.sp")]
    assert gates.device_lines(paths, "gates_eight") == 9
    assert gates.device_lines(paths, "gates_top") == 2 * 9 + 2


def test_device_lines_of_an_absent_block_fail():
    with pytest.raises(gates.NetlistError, match="no subcircuit"):
        gates.device_lines([CASES / "gates_long.sp"], "gates_top")


def test_bench_transistors_at_the_kit_length():
    lengths = []
    for path in sorted((ROOT / "benches").glob("*")):
        if path.suffix not in (".sp", ".py"):
            continue
        for number, line in enumerate(path.read_text().splitlines(), 1):
            if re.search(r"\b[np]mos_\w+\b", line) and " l=" in line:
                length = re.search(r" l=(\S+?)[\s\"]", line + " ").group(1)
                if length != gates.LENGTH:
                    lengths.append("%s:%d l=%s" % (path.name, number, length))
    assert lengths == []
