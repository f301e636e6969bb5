"""Loop response bench tests"""

import importlib.util

import pytest

from skirl import model, modelbench, spice
from test_model import closed_form_bandwidth, closed_form_peaking_db, second_order

BENCH = spice.ROOT / "benches" / "model_response.py"
IDEAL = ((1.0,), (1.0,))


def printed(text, name):
    return [float(line.split()[2]) for line in text.splitlines() if line.startswith(name + " = ")]


def test_closed_loop_prints_the_second_order_figures_in_mhz_and_db(capsys):
    print("closed loop of a second-order loop with zeta 0.9 at 2.4 MHz")
    reference = second_order(0.9, 2.4e6)
    part = dict(kvco=reference.kvco, regulator=IDEAL)
    bandwidth, peaking = modelbench.closed_loop(14, part, "nominal", reference.icp,
                                                (reference.r, reference.c1, 0.0), 0.0)
    out = capsys.readouterr().out
    assert printed(out, "bandwidth_mhz") == [pytest.approx(closed_form_bandwidth(0.9, 2.4e6) / 1e6, rel=1e-3)]
    assert printed(out, "peaking_db") == [pytest.approx(closed_form_peaking_db(0.9), abs=2e-3)]
    assert bandwidth == pytest.approx(closed_form_bandwidth(0.9, 2.4e6), rel=1e-3)
    assert peaking == pytest.approx(closed_form_peaking_db(0.9), abs=2e-3)


def test_closed_loop_peaks_past_the_limit_with_c1_a_decade_low(capsys):
    print("closed loop at the tt lock point of N = 14, C1 at 70 pF and at 7 pF")
    # pole pair, Kvco, pump current and divider delay of the model bench at tt (CI run of bebe725)
    part = dict(kvco=14.68e9, regulator=modelbench.pole_pair_polynomials(0.9847, 660.5e6, 0.633))
    _, nominal = modelbench.closed_loop(14, part, "nominal", 16.758e-6, (2.8e3, 70e-12, 1e-12), 52.2e-12)
    _, low = modelbench.closed_loop(14, part, "nominal", 16.758e-6, (2.8e3, 7e-12, 1e-12), 52.2e-12)
    capsys.readouterr()
    assert nominal == pytest.approx(0.684, abs=0.01)
    assert nominal < 2 < low


class ResponseCorner:
    """Corner stand-in that records the divider run."""

    def __init__(self, ratio, failing=False):
        self.ratio = ratio
        self.target = ratio * 250e6
        self.settings = {"corner": "tt"}
        self.cpu = {"ring_b2_t4": 30.0}
        self.failing = failing
        self.divider_runs = []

    def divider_delay(self, frequency, vreg):
        self.divider_runs.append((frequency, vreg))
        if self.failing:
            raise spice.SimulationError("divider: no data written")
        return 52.2e-12


class ResponseBlocks:
    """Block runs stand-in that records the pump points."""

    def __init__(self, corner):
        self.corner = corner
        self.pump_points = []

    def filter_values(self):
        return 2.8e3, 70e-12, 1e-12

    def pump_currents(self, points, seed=None):
        assert seed is None
        self.pump_points.append(list(points))
        return [(16.0e-6, 17.0e-6)]


def response_run(monkeypatch, failing=False):
    made = {}

    def corner(ratio):
        made["corner"] = ResponseCorner(ratio, failing)
        return made["corner"]

    def blocks(corner):
        made["blocks"] = ResponseBlocks(corner)
        return made["blocks"]

    def lock_part(corner, blocks):
        made.setdefault("parts", []).append(corner.ratio)
        return dict(band=2, fit=dict(vlock=0.47), trim=7, vctrl=0.486, kvco=14.68e9,
                    regulator=modelbench.pole_pair_polynomials(0.9847, 660.5e6, 0.633))

    monkeypatch.setattr(modelbench, "Corner", corner)
    monkeypatch.setattr(modelbench, "Blocks", blocks)
    monkeypatch.setattr(modelbench, "lock_part", lock_part)
    modelbench.run_response()
    return made


def test_response_runs_only_the_nominal_parts_of_n14(monkeypatch, capsys):
    print("loop response bench on stand-in block runs")
    made = response_run(monkeypatch)
    out = capsys.readouterr().out
    assert made["parts"] == [14]
    assert made["corner"].divider_runs == [(3.5e9, 0.47)]
    assert made["blocks"].pump_points == [[(7, 0.486)]]
    # the pump current is the mean of UP and DN, 16.5 uA, not either alone
    loop = model.Loop(16.5e-6, 14.68e9, 14, r=2.8e3, c1=70e-12, c2=1e-12,
                      regulator=modelbench.pole_pair_polynomials(0.9847, 660.5e6, 0.633), delay=52.2e-12)
    assert printed(out, "bandwidth_mhz") == [pytest.approx(loop.bandwidth() / 1e6, abs=1e-4)]
    assert printed(out, "peaking_db") == [pytest.approx(loop.peaking_db(), abs=1e-4)]
    assert printed(out, "cpu_ring_b2_t4_s") == [30.0]


def test_response_prints_no_figure_when_a_run_fails(monkeypatch, capsys):
    print("loop response bench with a failed divider run")
    with pytest.raises(spice.SimulationError):
        response_run(monkeypatch, failing=True)
    out = capsys.readouterr().out
    assert printed(out, "bandwidth_mhz") == [] and printed(out, "peaking_db") == []


def test_bench_exits_with_an_error_on_a_failed_run(monkeypatch, capsys):
    print("loop response bench script on a failed run")
    spec = importlib.util.spec_from_file_location("model_response_bench", BENCH)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    def failed():
        raise spice.SimulationError("regulator_ac_n14_0: no data written")

    monkeypatch.setattr(bench.modelbench, "run_response", failed)
    assert bench.main() == 1
    assert "no data written" in capsys.readouterr().err
