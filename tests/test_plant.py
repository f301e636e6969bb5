# Plant tests
import math
import pathlib

import numpy as np
import pytest

from skirl import model, plant, planttable
from skirl.modelbench import pole_pair_polynomials

CASES = pathlib.Path(__file__).resolve().parent / "cases"
KVCO = 17e9
OFFSET = 2e-3


def parameters(**changes):
    """A plant near tt: 17 GHz/V in every band, bands 12 % apart, 3.5 GHz in band 4 at tap 4."""
    vreg = np.array([0.35, 0.42, 0.48, 0.54, 0.60])
    bands = []
    for band in range(8):
        middle = 3.5e9 * 1.12 ** (4 - band)
        bands.append(plant.Band(vreg, middle + KVCO * (vreg - 0.4788), vreg - OFFSET, vreg))
    values = dict(vdd=0.7, bands=bands, regulator_gain=1.0, regulator_f0=250e6, regulator_q=0.7,
                  r=2.8e3, c1=70e-12, c2=1e-12, unit_current=1.1e-6, divider_delay=50e-12)
    values.update(changes)
    return plant.PlantParameters(**values)


def settled_at_tap(p, band, code=4, ratio=14):
    """Plant after 1 us of precharge and cal at a tap, divider held."""
    ring = plant.Plant(p, ratio=ratio)
    ring.control(0.0, enable=1, cal=1, precharge=1, band=band, regcode=code, na=ratio // 4, nb=ratio % 4)
    plant.run(ring, 1e-6)
    return ring


def test_fcount_is_a_quarter_of_the_ring_in_reset():
    print("open loop at tap 4, divider held")
    p = parameters()
    ring = plant.Plant(p)
    ring.control(0.0, enable=1, cal=1, precharge=1, band=4, regcode=4)
    edges = plant.run(ring, 1.5e-6)
    fcount = edges["fcount"][edges["fcount"] > 0.5e-6]
    expected = 3.5e9 + KVCO * (plant.tap_level(0.7, 4) + OFFSET - 0.4788)
    assert ring.frequency()[0] == pytest.approx(expected, rel=1e-6)
    assert 1 / np.mean(np.diff(fcount)) == pytest.approx(expected / 4, rel=1e-6)
    assert edges["fdiv"].size == 0


@pytest.mark.parametrize("ratio", [12, 13, 14])
def test_fdiv_divides_by_n_after_release(ratio):
    print("open loop at tap 4, divider released, N = %d" % ratio)
    p = parameters()
    ring = settled_at_tap(p, band=4, ratio=ratio)
    ring.control(ring.t, div_rst_n=1)
    edges = plant.run(ring, 3e-6)
    f = ring.frequency()[0]
    fdiv = edges["fdiv"]
    assert 1 / np.mean(np.diff(fdiv)) == pytest.approx(f / ratio, rel=1e-6)

    # first edge after the releasing reference edge, then na fcount cycles a divider cycle
    release = ring.releases[0]
    assert fdiv[0] - release == pytest.approx(p.first_edge_latency, abs=1e-12)
    fcount = edges["fcount"]
    counts = [np.count_nonzero((fcount >= a) & (fcount < b)) for a, b in zip(fdiv[:-1], fdiv[1:])]
    assert set(counts) == {3}


def closed_loop(p, band=4, ratio=14, trim=5, stop=3e-6):
    """Loop closed from VCTRL at the lock point, released on the reference edge at 1 us."""
    ring = plant.Plant(p, ratio=ratio)
    lock = ring.lock_vctrl(band, ratio)
    # with the divider held the pump is idle, so VCTRL holds its preset
    codes = dict(enable=1, cal=0, precharge=0, band=band, trim=trim, na=ratio // 4, nb=ratio % 4)
    ring.control(0.0, **codes)
    ring.vc1 = ring.vctrl = ring.z = lock
    plant.run(ring, 0.99e-6)
    ring.control(ring.t, div_rst_n=1)
    plant.run(ring, stop)
    return ring, lock


def model_loop(p, band, ratio, trim, lock):
    k = p.bands[band]
    vreg = np.interp(lock, k.regulator_input, k.regulator_output)
    kvco = np.interp(vreg, k.vreg, np.gradient(k.frequency, k.vreg))
    gain = np.interp(lock, k.regulator_input, np.gradient(k.regulator_output, k.regulator_input))
    return model.Loop(model.pump_current(trim, p.unit_current), kvco, ratio, r=p.r, c1=p.c1, c2=p.c2,
                      regulator=pole_pair_polynomials(gain, p.regulator_f0, p.regulator_q),
                      delay=p.divider_delay)


@pytest.mark.parametrize("step", [100e-12, -60e-12])
def test_phase_step_follows_the_model(step):
    print("closed loop from a %.0f ps phase step" % (step * 1e12))
    p = parameters(first_edge_latency=plant.TREF + step)
    ring, lock = closed_loop(p)
    times, errors = (np.array(v) for v in zip(*ring.pairs))
    assert errors[0] == pytest.approx(step, abs=1e-12)
    # Each detector pulse delivers its charge at the reference edge, so the
    # sampled loop leads the continuous-time model by half a reference period.
    grid = np.linspace(times[0], times[-1] + plant.TREF, 20 * times.size + 1)
    response = model_loop(p, 4, 14, 5, lock).step_error(grid, errors[0])
    expected = np.interp(times + 0.5 * plant.TREF, grid, response)
    misfit = np.max(np.abs(errors - expected)) / abs(step)
    print("largest difference from the model %.2f %% of the step" % (100 * misfit))
    assert misfit < 0.03
    assert abs(errors[-1]) < 0.01 * abs(step)


@pytest.mark.parametrize("late, rises", [(150e-12, True), (-150e-12, False)])
def test_late_fdiv_pumps_up(late, rises):
    print("first detector cycle with fdiv %.0f ps from the reference" % (late * 1e12))
    p = parameters(first_edge_latency=plant.TREF + late)
    ring, lock = closed_loop(p, stop=0.99e-6 + 2.5 * plant.TREF)
    assert len(ring.pairs) == 1
    assert ring.pairs[0][1] == pytest.approx(late, abs=1e-12)
    charge = p.c1 * (ring.vc1 - lock) + p.c2 * (ring.vctrl - lock)
    assert abs(charge) == pytest.approx(model.pump_current(5, p.unit_current) * abs(late), rel=0.01)
    assert (charge > 0) == rises
    assert (ring.vctrl > lock) == rises


def test_band_scaling_moves_every_frequency():
    p = parameters()
    faster = p.scaled(1.2)
    assert np.allclose(faster.bands[3].frequency, 1.2 * p.bands[3].frequency)
    assert plant.Plant(faster).lock_vctrl(4, 14) < plant.Plant(p).lock_vctrl(4, 14)


def test_precharge_error_moves_away_from_the_lock_point():
    p = parameters(precharge_error=3e-3)
    ring = plant.Plant(p, ratio=14)
    lock = ring.lock_vctrl(4, 14)
    ring.control(0.0, enable=1, cal=1, precharge=1, band=4, regcode=4, fine=0)
    assert plant.tap_level(0.7, 4) > lock
    assert ring.precharge_level() == pytest.approx(plant.tap_level(0.7, 4) + 3e-3)
    ring.control(0.0, regcode=2)
    assert ring.precharge_level() == pytest.approx(plant.tap_level(0.7, 2) - 3e-3)


def test_generated_table_reads():
    p = plant.PlantParameters.from_toml(CASES / "plant_tt.toml")
    assert len(p.bands) == 8
    assert p.first_edge_latency == pytest.approx(1.636e-9)
    again = plant.PlantParameters.from_table(__import__("tomllib").loads(p.to_toml("copy")))
    assert again.r == pytest.approx(p.r)


def test_garbled_table_fails():
    with pytest.raises(plant.TableError):
        plant.PlantParameters.from_toml(CASES / "plant_garbled.toml")


def test_missing_parameter_fails(tmp_path):
    text = (CASES / "plant_tt.toml").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("c1_f")]
    path = tmp_path / "plant.toml"
    path.write_text("\n".join(lines))
    with pytest.raises(plant.TableError, match="c1_f"):
        plant.PlantParameters.from_toml(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plant.PlantParameters.from_toml(tmp_path / "none.toml")


def test_falling_band_fails():
    p = parameters()
    band = p.bands[2]
    with pytest.raises(plant.TableError):
        plant.Band(band.vreg, band.frequency[::-1], band.regulator_input, band.regulator_output)


# plant table generator

def test_table_from_the_bench_outputs():
    print("plant table from a vco tuning table and a model bench log")
    p = planttable.parameters(CASES / "plant_tuning_good.csv", CASES / "plant_model_good.log", 0.7)
    assert (p.r, p.c1, p.c2) == pytest.approx((2.8e3, 70e-12, 1e-12))
    assert (p.regulator_gain, p.regulator_f0, p.regulator_q) == pytest.approx((0.9846, 660.4e6, 0.633))
    assert p.unit_current == pytest.approx(0.5 * (16.760 + 16.764) * 1e-6 / 15)
    assert p.up_dn_ratio == pytest.approx(16.760 / 16.764)
    assert p.divider_delay == pytest.approx(52.2e-12)
    assert p.precharge_time_constant == pytest.approx(7.353e-9)
    assert p.bands[4].frequency[2] == pytest.approx(2.7089e9)
    assert p.bands[0].regulator_input[-1] == pytest.approx(0.63)
    written = plant.PlantParameters.from_toml(CASES / "plant_tt.toml")
    assert written.regulator_f0 == pytest.approx(p.regulator_f0)
    assert np.allclose(written.bands[7].frequency, p.bands[7].frequency)


def test_garbled_tuning_table_fails():
    with pytest.raises(planttable.InputError, match="line 21"):
        planttable.read_tuning(CASES / "plant_tuning_garbled.csv")


def test_garbled_model_log_fails():
    with pytest.raises(planttable.InputError, match="regulator"):
        planttable.read_model_log(CASES / "plant_model_garbled.log")


def test_model_log_without_divider_fails(tmp_path):
    text = (CASES / "plant_model_good.log").read_text()
    path = tmp_path / "command.log"
    path.write_text("\n".join(line for line in text.splitlines() if "divider delay" not in line))
    with pytest.raises(planttable.InputError, match="divider"):
        planttable.read_model_log(path)


def test_model_log_without_one_precharge_step_fails(tmp_path):
    print("model logs with no precharge step line, two of them and a garbled one")
    text = (CASES / "plant_model_good.log").read_text()
    lines = text.splitlines()
    step = [line for line in lines if line.startswith("precharge step")]
    assert len(step) == 1
    path = tmp_path / "command.log"
    path.write_text("\n".join(line for line in lines if line not in step))
    with pytest.raises(planttable.InputError, match="precharge"):
        planttable.read_model_log(path)
    path.write_text(text + step[0] + "\n")
    with pytest.raises(planttable.InputError, match="precharge"):
        planttable.read_model_log(path)
    path.write_text(text.replace("time constant of ", "time constant of 1.2."))
    with pytest.raises(planttable.InputError, match="precharge"):
        planttable.read_model_log(path)


def test_negative_precharge_time_constant_fails(tmp_path):
    text = (CASES / "plant_model_good.log").read_text()
    path = tmp_path / "command.log"
    path.write_text(text.replace("time constant of ", "time constant of -"))
    with pytest.raises(planttable.InputError, match="precharge_time_constant"):
        planttable.parameters(CASES / "plant_tuning_good.csv", path, 0.7)


def test_tuning_without_a_band_fails(tmp_path):
    lines = (CASES / "plant_tuning_good.csv").read_text().splitlines()
    path = tmp_path / "tuning.csv"
    path.write_text("\n".join(line for line in lines if not line.startswith("7,")))
    with pytest.raises(planttable.InputError, match="7"):
        planttable.read_tuning(path)


def test_generator_fails_without_its_runs(tmp_path):
    assert planttable.main(["planttable.py", str(tmp_path), str(tmp_path), str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()


# bench measurements on the plant

def bench_driver():
    import sys
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tb"))
    import cases
    import driver
    return cases, driver


def test_rule_picks_the_band_nearest_the_target():
    _, driver = bench_driver()
    p = parameters()
    # tap 4 runs band 4 at 3.534 GHz and band 5 at 3.155 GHz, target 3.5 GHz
    outcomes, exact = driver.rule(p, 14)
    assert exact[(4, 4, 32)] == pytest.approx((3.5e9 + KVCO * (plant.tap_level(0.7, 4) + OFFSET - 0.4788)) * 32e-9)
    # each count rounds either way on its own, so dcount may come out one count either side
    c2, c6 = exact[(4, 2, 64)], exact[(4, 6, 64)]
    dcounts = {high - low for high in (math.floor(c6), math.ceil(c6)) for low in (math.floor(c2), math.ceil(c2))}
    assert {o[:2] for o in outcomes} == {(4, model.trim_code(14, d)) for d in dcounts}
    assert not any(o[2] for o in outcomes)
    # at a fifth of the frequency the target lies above band 0 at tap 6
    assert all(o[2] for o in driver.rule(p.scaled(0.2), 14)[0])


def band7_counts(c0, c2, c4, c6):
    """Counts with every band too fast at tap 4, so the search ends on band 7."""
    counts = {(b, 4, 32): 200 for b in range(7)}
    counts.update({(7, 0, 64): c0, (7, 2, 64): c2, (7, 4, 32): c4, (7, 6, 64): c6})
    return counts


def test_rule_rounds_each_count_on_its_own(monkeypatch):
    _, driver = bench_driver()
    # the search ends on band 7; dcount 229.161 - 147.209 = 81.95 gives trim 6 when both counts round
    # the same way (82) and trim 7 when c6 rounds down and c2 up (81), since 98.25 x 12 / 81 = 14.56
    exact = {(b, 4, 32): 200.0 for b in range(7)}
    exact.update({(7, 0, 64): 100.0, (7, 2, 64): 147.209, (7, 4, 32): 130.0, (7, 6, 64): 229.161})
    monkeypatch.setattr(driver, "count", lambda p, band, tap, cycles: exact.get((band, tap, cycles), 0.0))
    outcomes, _ = driver.rule(None, 12)
    assert outcomes == {(7, 6, False), (7, 7, False)}
    assert driver.decide({key: round(value) for key, value in exact.items()}, 12) == (7, 6, False)


def test_rule_takes_taps_0_and_4_below_tap_2():
    _, driver = bench_driver()
    # 16 N = 192 lies below c2 = 200, so dcount = 2 x 130 - 150 = 110 and 98.25 x 12 / 110 = 10.7
    assert driver.decide(band7_counts(150, 200, 130, 320), 12) == (7, 3, False)
    assert driver.kvco_chord(band7_counts(150, 200, 130, 320), 7, 12) == (True, 110, True)
    # c0 at or above 16 N fails
    assert driver.decide(band7_counts(192, 200, 130, 320), 12)[2]
    assert driver.decide(band7_counts(195, 200, 130, 320), 12)[2]
    # with 16 N above c2 the chord stays taps 2 to 6: 98.25 x 13 / 120 = 10.6
    assert driver.kvco_chord(band7_counts(150, 200, 130, 320), 7, 13) == (False, 120, True)
    assert driver.decide(band7_counts(150, 200, 130, 320), 13) == (7, 3, False)
    # 16 N equal to c2 takes the low pair too
    assert driver.kvco_chord(band7_counts(150, 192, 130, 320), 7, 12) == (True, 110, True)
    assert driver.decide(band7_counts(150, 192, 130, 320), 12) == (7, 3, False)
    # a tap-4 count at or below half of c0 fails
    assert driver.decide(band7_counts(150, 200, 75, 320), 12)[2]


def test_rule_on_the_ff_plant_locks_on_the_low_pair():
    _, driver = bench_driver()
    p = plant.PlantParameters.from_toml(CASES / "plant_ff_n12.toml")
    outcomes, exact = driver.rule(p, 12)
    assert exact[(7, 2, 64)] > 16 * 12 > exact[(7, 0, 64)]
    dcount = 2 * exact[(7, 4, 32)] - exact[(7, 0, 64)]
    assert {o[:2] for o in outcomes} == {(7, model.trim_code(12, round(dcount)))}
    assert not any(o[2] for o in outcomes)


def test_settling_judges_the_departure_from_the_settled_value():
    cases, _ = bench_driver()
    times = np.arange(400) * plant.TREF
    errors = 5e-12 + 300e-12 * np.exp(-times / 100e-9)
    settled, departure, last_out = cases.settling(list(zip(times, errors)), times[100])
    assert settled == pytest.approx(5e-12, abs=1e-15)
    assert departure == pytest.approx(300e-12 * np.exp(-times[100] / 100e-9), rel=1e-6)
    crossing = 100e-9 * np.log(300 / 20)
    assert last_out == pytest.approx(crossing, abs=plant.TREF)
    # a late step after the lock flag is caught
    errors[300] += 30e-12
    assert cases.settling(list(zip(times, errors)), times[100])[1] > 20e-12


@pytest.mark.parametrize("change, edges", [(0, 32), (-1, 28), (1, 36)])
def test_forced_fdiv_drops_or_adds_one_edge_in_every_kth_cycle(change, edges):
    print("forced fdiv, one edge changed every 8 reference cycles")
    ring = settled_at_tap(parameters(), band=4)
    ring.control(ring.t, div_rst_n=1)
    plant.run(ring, ring.t + 10 * plant.TREF)
    ring.force_fdiv(0.0, every=8, change=change)
    start = ring.t
    found = plant.run(ring, start + 32 * plant.TREF + 0.5 * plant.TREF)["fdiv"]
    assert found.size == edges


def test_added_fdiv_edge_keeps_clear_of_both_reference_edges():
    print("added fdiv edge against the reference edges")
    ring = settled_at_tap(parameters(), band=4)
    ring.control(ring.t, div_rst_n=1)
    plant.run(ring, ring.t + 10 * plant.TREF)
    ring.force_fdiv(0.0, every=8, change=1)
    found = plant.run(ring, ring.t + 16 * plant.TREF)["fdiv"]
    phases = np.sort(np.mod(found / plant.TREF + 0.5, 1.0) - 0.5)
    # the regular edges sit on the rising edges, the added ones between rising and falling edge
    added = phases[np.abs(phases) > 0.01]
    assert added.size == 2
    assert np.allclose(added, plant.ADDED_EDGE, atol=1e-6)
    assert np.all(np.abs(added - 0.5) > 0.1) and np.all(np.abs(added) > 0.1)


def test_forced_fdiv_change_needs_a_period():
    ring = plant.Plant(parameters())
    with pytest.raises(ValueError):
        ring.force_fdiv(0.0, change=-1)
    with pytest.raises(ValueError):
        ring.force_fdiv(0.0, every=8, change=2)


def count_monitor(rises, samples, width=12):
    """A bench count monitor on recorded edges and samples, without a simulator."""
    _, driver = bench_driver()
    monitor = driver.CountMonitor.__new__(driver.CountMonitor)
    monitor.instance = type("Recorded", (), {"fcount_rises": list(rises)})()
    monitor.value = [0] * width
    monitor.samples = list(samples)
    return monitor


def gray_samples(rises, edges):
    """Counts that an ideal Gray synchroniser gives: edges up to two samples back, less one."""
    rises = np.array(rises)
    return [(edges[k], max(int(np.count_nonzero(rises <= edges[k - 2])) - 1, 0) if k >= 2 else 0)
            for k in range(len(edges))]


def test_count_monitor_takes_exact_counts():
    print("sampled fcount counts of an ideal synchroniser")
    edges = [k * 4e-9 for k in range(40)]
    rises = [0.3e-9 + k * 1.1e-9 for k in range(140)]
    assert count_monitor(rises, gray_samples(rises, edges)).worst() == 0


def test_count_monitor_allows_either_value_within_the_aperture_only():
    edges = [k * 4e-9 for k in range(40)]
    rises = [0.3e-9 + k * 1.1e-9 for k in range(140)]
    rises[50] = edges[15] + 30e-12
    samples = gray_samples(rises, edges)
    # the edge 30 ps after edge 15 may be taken by it, which the sample two edges later shows
    taken = list(samples)
    taken[17] = (taken[17][0], taken[17][1] + 1)
    assert count_monitor(rises, taken).worst() == 0
    # a count two above the exact one there is a miss by one
    taken[17] = (taken[17][0], taken[17][1] + 1)
    assert count_monitor(rises, taken).worst() == 1
    # with no edge near, one more or one less is a miss
    for change in (1, -1, 3):
        wrong = list(samples)
        wrong[20] = (wrong[20][0], wrong[20][1] + change)
        assert count_monitor(rises, wrong).worst() == abs(change)


def test_count_monitor_wraps_and_needs_samples():
    edges = [k * 4e-9 for k in range(1300)]
    rises = [0.3e-9 + k * 1.1e-9 for k in range(4700)]
    samples = [(t, value % 4096) for t, value in gray_samples(rises, edges)]
    assert count_monitor(rises, samples).worst() == 0
    shifted = [(t, (value + 2) % 4096) for t, value in samples]
    assert count_monitor(rises, shifted).worst() == 2
    assert count_monitor(rises, samples[:2]).worst() is None
    assert count_monitor([], gray_samples([], edges[:10])).worst() is None
