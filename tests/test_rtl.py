"""Elaboration of the start-up logic"""

import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def elaborate(tmp_path, *extra):
    return subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "logic.vvp"), *SOURCES, *extra],
                          capture_output=True, text=True)


def test_logic_elaborates(tmp_path):
    result = elaborate(tmp_path)
    assert result.returncode == 0, result.stderr


def test_counter_rejects_a_width_its_groups_do_not_divide(tmp_path):
    result = elaborate(tmp_path, str(ROOT / "tests" / "cases" / "counter_width13.sv"))
    assert result.returncode != 0
    assert "WIDTH must be a multiple of three" in result.stderr + result.stdout
