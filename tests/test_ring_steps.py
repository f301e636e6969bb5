"""Ring run step tests"""

import re

import numpy as np
import pytest

from skirl import corner as corners
from skirl import spice


def stand_in(tmp_path, steps, stalls, frequency=3.2e9):
    """Corner whose ring runs stall at the steps in stalls and give a ring at frequency otherwise."""
    corner = corners.Corner.__new__(corners.Corner)
    corner.settings = dict(header=str(tmp_path / "header.spice"), netlist=str(tmp_path / "cells.spice"), vdd=0.7)
    corner.vdd = 0.7
    corner.workdir = tmp_path
    corner.cpu = {}
    corner.ring_cache = {}
    corner.ring_steps = steps
    runs = []

    def converged(name, deck, vtap, stop):
        step = re.search(r"^\.tran 0\.5p \S+ 0 (\S+)$", deck, re.M).group(1)
        runs.append((name, step, "wrnodev ring_b3_t4.ic" in deck))
        if step in stalls:
            raise spice.SimulationError("%s: doAnalyses: TRAN:  Timestep too small; time = 1.2e-09" % name)
        t = np.linspace(0.0, stop, 6001)
        return {"time": t, "v(ph0)": 0.25 + 0.25 * np.sin(2 * np.pi * frequency * t),
                "v(vreg)": np.full_like(t, 0.5), "i(Vprobe)": np.full_like(t, 1e-3)}

    corner.ring_converged = converged
    return corner, runs


def test_ring_run_takes_its_first_step(tmp_path):
    corner, runs = stand_in(tmp_path, ("3p", "1p"), stalls=())
    frequency, current, vreg = corner.ring(3, 4)
    print("ring runs %s, %.4f GHz" % (runs, frequency / 1e9))
    assert runs == [("ring_b3_t4", "3p", True)]
    assert frequency == pytest.approx(3.2e9, rel=1e-4)
    assert (current, vreg) == (pytest.approx(1e-3), pytest.approx(0.5))


def test_stalled_ring_run_is_repeated_at_the_next_step(tmp_path, capsys):
    corner, runs = stand_in(tmp_path, ("3p", "1p"), stalls=("3p",))
    frequency, _, _ = corner.ring(3, 4)
    out = capsys.readouterr().out
    print(out)
    assert runs == [("ring_b3_t4", "3p", True), ("ring_b3_t4_1", "1p", True)]
    assert "stalled at a 3p maximum step, repeating with 1p" in out
    assert frequency == pytest.approx(3.2e9, rel=1e-4)


def test_ring_run_that_stalls_at_every_step_fails(tmp_path):
    corner, runs = stand_in(tmp_path, ("3p", "1p"), stalls=("3p", "1p"))
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        corner.ring(3, 4)
    assert [step for _, step, _ in runs] == ["3p", "1p"]
    assert corner.ring_cache == {}


def test_loop_bench_ring_runs_keep_their_step():
    print("loop bench ring steps %s" % (corners.RING_STEPS,))
    assert corners.RING_STEPS == ("1p",)
    assert corners.DIVIDER_STEP == "1p"
