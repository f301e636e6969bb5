"""Skirl model benches"""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from skirl import modelbench, noisebench, spice, waveform
from skirl.corner import SLOPE_WINDOW, Corner


def run_loop(long_run=False, ratio=14):
    corner = Corner(ratio)
    print("loop bench at %s, dividing by %d" % (corner.settings["corner"], ratio), flush=True)

    band = corner.pick_band()
    fit = corner.fit_ring(band)
    trim = corner.trim(fit["dcount"])
    print("band %d, Kvco %.2f GHz/V, dcount %.1f, trim %d, lock point near %.1f mV"
          % (band, fit["kvco"] / 1e9, fit["dcount"], trim, fit["vlock"] * 1e3), flush=True)

    delay = corner.divider_delay(corner.target, fit["vlock"])
    settled, errors, feedback, end, near = corner.settle(band, trim, fit, delay, step=150e-12, stop=640e-9)

    # phase-domain model of this run's own blocks against the settling run
    model_error, icp = modelbench.agreement(corner, band, trim, fit, delay, feedback, errors,
                                            offset=near["zero"], drift=near["drift"])

    cycles = 150 if long_run else 10
    if long_run:
        # whole loop on transistors from a 150 ps step, for the record only
        counts, signs, power, settled_long, (edges, run_errors, drift) = corner.lock(
            band, trim, end, early=150e-12, cycles=cycles)
        long_error, _ = modelbench.agreement(corner, band, trim, fit, delay, edges, run_errors,
                                             name="transistor run", offset=near["zero"], drift=drift)
        print("lock_long_phase_error_ps comes from 600 ns of the whole PLL on transistors, and "
              "lock_long_model_error_pct from the model started at that run's own start drift")
        print("lock_long_phase_error_ps = %.3f" % (settled_long * 1e12))
        print("lock_long_model_error_pct = %.3f" % long_error)
    else:
        counts, signs, power, _, _ = corner.lock(band, trim, end, cycles=cycles)

    print("lock_phase_error_ps comes from the settling run, with the behavioural ring and divider "
          "fitted at this corner and every other block on transistors")
    print("lock_count_errors, lock_sign_errors and power_mw come from the transistor run, "
          "%d reference cycles of the whole PLL on transistors" % cycles)
    print("model_error_pct compares the phase-domain model, built from this run's block runs, offset to the "
          "settling run's zero-charge error and started at its ring's start drift, with the settling run's "
          "phase error at each feedback edge")
    print("lock_charge_slope is the settling run's charge per cycle against phase error within %.0f ps "
          "of its settled error, over the nominal pump current" % (SLOPE_WINDOW * 1e12))
    print("lock_phase_error_ps = %.3f" % (settled * 1e12))
    print("lock_settled_error_ps = %.3f" % (near["settled"] * 1e12))
    print("lock_zero_charge_ps = %.3f" % (near["zero"] * 1e12))
    print("lock_charge_slope = %.4f" % (near["slope"] / icp))
    print("model_error_pct = %.3f" % model_error)
    print("lock_count_errors = %d" % counts)
    print("lock_sign_errors = %d" % signs)
    print("power_mw = %.4f" % (power * 1e3))
    print("band = %d" % band)
    print("trim = %d" % trim)
    print("kvco_ghz_per_v = %.4f" % (fit["kvco"] / 1e9))
    print("divider_delay_ps = %.2f" % (delay * 1e12))
    for name, seconds in corner.cpu.items():
        print("cpu_%s_s = %.1f" % (name, seconds))
    spice.print_cpu_total()


def run_model():
    modelbench.run()


def run_noise():
    noisebench.run()


BENCH_RUNS = {
    "loop": run_loop,
    "loop-long": lambda: run_loop(long_run=True),
    "model": run_model,
    "noise": run_noise,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCH_RUNS:
        print("usage: run.py %s" % " | ".join(BENCH_RUNS), file=sys.stderr)
        return 2
    name = argv[1]
    if name == "loop" and os.environ.get("SKIRL_LOOP") == "long":
        name = "loop-long"
    try:
        BENCH_RUNS[name]()
    except (spice.SimulationError, waveform.MeasurementError, ValueError) as error:
        print("%s bench failed: %s" % (name, error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
