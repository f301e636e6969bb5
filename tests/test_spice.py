"""Deck running and data reading tests"""

import numpy as np
import pytest

from skirl import spice
from skirl.waveform import MeasurementError

CASES = spice.ROOT / "tests" / "cases"


def test_table_reads_named_columns():
    table = spice.read_table(CASES / "table_good.dat", stop=2e-9)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][-1] == pytest.approx(0.7)


def test_table_short_of_stop_time_fails():
    with pytest.raises(spice.SimulationError, match="short"):
        spice.read_table(CASES / "table_good.dat", stop=3e-9)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.dat")
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / "table_garbled.dat")


def test_mismatch_reaches_every_transistor_with_fixed_seed():
    netlist = (CASES / "mismatch_netlist.sp").read_text()
    first = spice.mismatch(netlist, 3)
    again = spice.mismatch(netlist, 3)
    other = spice.mismatch(netlist, 4)
    assert first == again and first != other
    shifted = [line for line in first.splitlines() if "delvtrand=" in line]
    assert len(shifted) == 3
    assert "$x=0.1" in shifted[2] and shifted[2].index("delvtrand") < shifted[2].index("$")
    assert not any("delvtrand" in line for line in first.splitlines() if line.startswith(("R", "C", "X")))


def test_mismatch_sigma_and_multiplier():
    netlist = "\n".join("N%d d g s b nmos_lvt nfin=2 l=20n" % k for k in range(4000))
    shifts = [float(line.split("delvtrand=")[1]) for line in spice.mismatch(netlist, 1).splitlines()]
    assert np.std(shifts) == pytest.approx(0.015, rel=0.05)
    netlist = "\n".join("N%d d g s b nmos_lvt nfin=2 l=20n m=4" % k for k in range(4000))
    shifts = [float(line.split("delvtrand=")[1]) for line in spice.mismatch(netlist, 1).splitlines()]
    assert np.std(shifts) == pytest.approx(0.0075, rel=0.05)


def test_corner_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.corner()


DECK = """* divider
V1 a 0 pulse(0 0.7 0 10p 10p 1n 2n)
R1 a b 1k
R2 b 0 3k
.tran 10p 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata out.dat v(b)
.endc
.end
"""


def test_run_gives_the_known_answer(tmp_path):
    spice.run(DECK, "divider", tmp_path)
    table = spice.read_table(tmp_path / "out.dat", stop=2e-9)
    assert np.max(table["v(b)"]) == pytest.approx(0.525, rel=1e-3)


def test_run_with_an_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DECK.replace("R2 b 0 3k", "R2 b 0 {missing}"), "broken", tmp_path)


def shifts_of(text):
    """Threshold shift of each device line, by subcircuit and device name."""
    found = {}
    block = ""
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            block = words[1]
        if "delvtrand=" in line:
            found[(block, words[0])] = float(line.split("delvtrand=")[1].split()[0])
    return found


def test_a_line_added_to_one_block_moves_no_other_draw():
    first = ".subckt one a b\nNa a b 0 0 nmos_lvt nfin=1 l=20n\n.ends\n"
    second = ".subckt two a b\nNa a b 0 0 nmos_lvt nfin=1 l=20n\nNb a b 0 0 pmos_lvt nfin=1 l=20n\n.ends\n"
    grown = first.replace(".ends", "Nextra a b 0 0 nmos_lvt nfin=1 l=20n\n.ends")
    before = shifts_of(spice.mismatch(first + second, 7))
    after = shifts_of(spice.mismatch(grown + second, 7))
    assert after[("two", "Na")] == before[("two", "Na")]
    assert after[("two", "Nb")] == before[("two", "Nb")]
    assert after[("one", "Na")] == before[("one", "Na")]


def test_same_device_name_in_two_blocks_draws_apart():
    netlist = (".subckt one a b\nNa a b 0 0 nmos_lvt nfin=1 l=20n\n.ends\n"
               ".subckt two a b\nNa a b 0 0 nmos_lvt nfin=1 l=20n\n.ends\n")
    shifts = shifts_of(spice.mismatch(netlist, 2))
    assert shifts[("one", "Na")] != shifts[("two", "Na")]


def test_template_decks_hold_no_stray_dollar():
    import string

    templates = [path for path in sorted((spice.ROOT / "benches").glob("*.sp")) if "${" in path.read_text()]
    assert len(templates) >= 5
    for path in templates:
        invalid = [match.start() for match in string.Template.pattern.finditer(path.read_text())
                   if match.group("invalid") is not None]
        assert invalid == [], "%s has a $ that is no placeholder" % path.name


def test_three_sigma_of_known_values():
    mean, sigma, figure = spice.three_sigma([1e-3, 2e-3, 3e-3, 4e-3])
    assert mean == pytest.approx(2.5e-3)
    assert sigma == pytest.approx(1.2909944e-3)
    assert figure == pytest.approx(2.5e-3 + 3 * 1.2909944e-3)
    assert spice.three_sigma([-1e-3, -2e-3, -3e-3, -4e-3])[2] == pytest.approx(figure)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_three_sigma_takes_the_wider_column_in_either_order(order):
    # column 0 sits at -3 with a sigma of 0.5, column 1 at 0 with a sigma of 2
    columns = [[-3.5, -3.0, -2.5], [-2.0, 0.0, 2.0]]
    rows = np.array([columns[k] for k in order]).T
    k, mean, sigma, figure = spice.worst_three_sigma(rows)
    assert order[k] == 1
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(2.0)
    assert figure == pytest.approx(6.0)


@pytest.mark.parametrize("rows", [[1.0, 2.0], [[1.0, 2.0]], np.zeros((3, 0)), [[1.0, np.nan], [2.0, 3.0]]])
def test_worst_three_sigma_refuses_short_or_garbled_rows(rows):
    with pytest.raises(MeasurementError):
        spice.worst_three_sigma(rows)


def test_three_sigma_needs_finite_values():
    with pytest.raises(MeasurementError):
        spice.three_sigma([1e-3])
    with pytest.raises(MeasurementError):
        spice.three_sigma([1e-3, float("nan")])


BUSY = "import time\nstart = time.process_time()\nwhile time.process_time() - start < %g:\n    pass\n"


def test_cpu_total_counts_a_child_and_the_process_itself():
    import subprocess
    import sys
    import time

    before = spice.cpu_total()
    subprocess.run([sys.executable, "-c", BUSY % 0.4], check=True)
    child = spice.cpu_total() - before
    assert 0.38 <= child < 0.7

    before = spice.cpu_total()
    start = time.process_time()
    while time.process_time() - start < 0.3:
        pass
    assert 0.28 <= spice.cpu_total() - before < 0.55


def test_cpu_total_is_printed_as_a_figure(capsys):
    spice.print_cpu_total()
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "cpu_total_s" and float(value) > 0
