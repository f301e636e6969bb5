"""Skirl model bench"""

import pathlib
import resource
import sys

import numpy as np
from scipy import optimize

from skirl import model, precharge, prechargestep, pump, spice, startup, waveform
from skirl.startup import KVCO_TAPS, SEARCH_TAP
from skirl.corner import Corner, FREF, bits, code_sources, fill

RATIOS = (12, 13, 14)
SEEDS = range(1, 17)
STEP = 150e-12

# Maximum steps of the ring and divider runs, coarser than the loop bench's
# 1 ps, and a ring run that stalls is repeated at the next step. Against
# 0.5 ps the ring frequency falls by at most 0.11 % at 3 ps and 0.05 % at
# 2 ps (taps 2 and 6 of the bands picked at tt, ss and ff), and the divider
# delay at 3 ps is 0.3 ps longer than at 1 ps at tt. With both at 3 ps the
# bandwidth falls by 0.16 to 0.27 % and the peaking rises by at most
# 0.002 dB at tt, ss and ff, and lock_time_us does not move.
RING_STEPS = ("3p", "2p", "1p")
DIVIDER_STEP = "3p"

# inputs swept either side of the lock points in the path runs, and the
# slopes of VREG on its input that count as regulating
PATH_SWEEP = 0.02
PATH_GAINS = (0.5, 1.5)

# fit limits
FILTER_TOLERANCE = 0.01
REGULATOR_TOLERANCE = 0.03
REGULATOR_FIT_TOP = 5e8


# loop filter

def filter_admittance(f, r, c1, c2):
    """Y = s C2 + s C1 / (1 + s R C1), seen from VCTRL"""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def checked_response(f, values, what):
    f = np.asarray(f, dtype=float)
    values = np.asarray(values, dtype=complex)
    if f.ndim != 1 or f.shape != values.shape or f.size < 8:
        raise waveform.MeasurementError("%s needs eight or more frequencies with one value each" % what)
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(values))):
        raise waveform.MeasurementError("%s holds a non-finite value" % what)
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise waveform.MeasurementError("%s frequencies must be positive and rising" % what)
    return f, values


def fit_filter(f, admittance, tolerance=FILTER_TOLERANCE):
    """R, C1 and C2 of the filter from its admittance at VCTRL.

    The start comes from the ends of the sweep: the total capacitance from
    the lowest frequency, C2 from the highest and R from the real part there.
    The fit is then refined in relative error and judged on its worst point.
    """
    f, admittance = checked_response(f, admittance, "filter admittance")
    w = 2 * np.pi * f
    total = admittance.imag[0] / w[0]
    c2 = admittance.imag[-1] / w[-1]
    if not (total > 0 and c2 > 0 and total > c2 and admittance.real[-1] > 0):
        raise waveform.MeasurementError("filter admittance is not that of R with C1 beside C2")
    start = np.log([1 / admittance.real[-1], total - c2, c2])

    def residual(x):
        misfit = filter_admittance(f, *np.exp(x)) / admittance - 1
        return np.concatenate([misfit.real, misfit.imag])

    result = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    r, c1, c2 = np.exp(result.x)
    worst = np.max(np.abs(filter_admittance(f, r, c1, c2) / admittance - 1))
    if not w[-1] * r * c2 > 3:
        raise waveform.MeasurementError("sweep does not reach the C2 pole, or no C2 was found")
    if worst > tolerance:
        raise waveform.MeasurementError("filter differs from R with C1 beside C2 by %.1f %%" % (worst * 100))
    return float(r), float(c1), float(c2)


# regulator

def pole_pair(f, k, f0, q):
    """H = k / (1 + s / (q w0) + s^2 / w0^2)"""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    w0 = 2 * np.pi * f0
    return k / (1 + s / (q * w0) + (s / w0) ** 2)


def fit_pole_pair(f, response, top=REGULATOR_FIT_TOP, tolerance=REGULATOR_TOLERANCE):
    """Gain, natural frequency and Q of a pole pair fitted up to top.

    The fit is judged against the data up to the same frequency, as the
    largest difference over the low-frequency gain.
    """
    f, response = checked_response(f, response, "regulator response")
    chosen = f <= top
    if np.count_nonzero(chosen) < 8:
        raise waveform.MeasurementError("fewer than eight regulator points below %.3g Hz" % top)
    f, response = f[chosen], response[chosen]
    k = abs(response[0])
    if not k > 0 or response.real[0] <= 0:
        raise waveform.MeasurementError("regulator response has no positive gain at low frequency")
    below = np.nonzero(np.abs(response) < k / np.sqrt(2))[0]
    f0 = f[below[0]] if below.size else f[-1]

    def residual(x):
        misfit = (pole_pair(f, x[0], np.exp(x[1]), np.exp(x[2])) - response) / k
        return np.concatenate([misfit.real, misfit.imag])

    result = optimize.least_squares(residual, [k, np.log(f0), np.log(0.7)], method="lm")
    k, f0, q = result.x[0], np.exp(result.x[1]), np.exp(result.x[2])
    worst = np.max(np.abs(pole_pair(f, k, f0, q) - response)) / abs(k)
    if not k > 0 or worst > tolerance:
        raise waveform.MeasurementError("regulator differs from a pole pair by %.1f %% of its gain"
                                        % (worst * 100))
    return float(k), float(f0), float(q), float(worst)


def pole_pair_polynomials(k, f0, q):
    w0 = 2 * np.pi * f0
    return (k * w0 ** 2,), (1.0, w0 / q, w0 ** 2)


# pump current over the seeds

def current_range(currents):
    """Lowest and highest pump current, over both directions of every seed.

    currents maps each seed to its (UP, DN) pair; the lower of the pair
    marks the low end and the higher the top end.
    """
    if not currents:
        raise waveform.MeasurementError("no pump currents")
    values = np.array(list(currents.values()), dtype=float)
    if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise waveform.MeasurementError("each seed needs one UP and one DN current")
    if np.any(values <= 0):
        raise waveform.MeasurementError("a pump current is not positive")
    seeds = list(currents)
    low, high = int(np.argmin(values.min(axis=1))), int(np.argmax(values.max(axis=1)))
    return (seeds[low], float(values[low].min())), (seeds[high], float(values[high].max()))


def current_three_sigma(nominal, currents):
    """Direction, mean, sigma and three-sigma figure of the pump current's spread, in percent.

    nominal is the nominal netlist's (UP, DN) pair and currents maps each
    judging seed to its own pair.  Each direction is taken against its own
    nominal current, and the direction with the larger figure is returned.
    """
    values = np.array(list(currents.values()), dtype=float)
    reference = np.asarray(nominal, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2 or reference.shape != (2,):
        raise waveform.MeasurementError("each seed and the nominal netlist need one UP and one DN current")
    if not np.all(reference > 0):
        raise waveform.MeasurementError("a nominal pump current is not positive")
    k, mean, sigma, figure = spice.worst_three_sigma(100 * (values / reference - 1))
    return ("UP", "DN")[k], mean, sigma, figure


# calibration and lock paths over the seeds

class Unregulated(waveform.MeasurementError):
    pass


def path_shifts(vinput, vreg_tap, vreg_lock, points, gains=PATH_GAINS):
    """VCTRL that the lock path needs above the calibration tap, at each input voltage.

    Both paths are swept on one input.  The VREG difference at each point is
    referred to the input through the lock path's own slope there.  A path
    whose slope at a point lies outside gains does not regulate, and raises
    Unregulated.
    """
    vinput, vreg_tap, vreg_lock = (np.asarray(x, dtype=float) for x in (vinput, vreg_tap, vreg_lock))
    if vinput.ndim != 1 or vinput.size < 3 or vinput.shape != vreg_tap.shape or vinput.shape != vreg_lock.shape:
        raise waveform.MeasurementError("path sweep needs three or more points with both VREG values")
    if not (np.all(np.isfinite(vinput)) and np.all(np.isfinite(vreg_tap)) and np.all(np.isfinite(vreg_lock))):
        raise waveform.MeasurementError("path sweep holds a non-finite value")
    if np.any(np.diff(vinput) <= 0):
        raise waveform.MeasurementError("path sweep input must rise")
    points = np.atleast_1d(np.asarray(points, dtype=float))
    if np.any(points < vinput[0]) or np.any(points > vinput[-1]):
        raise waveform.MeasurementError("a lock point lies outside the path sweep")

    # both paths must follow their input at every lock point
    for name, vreg in (("calibration", vreg_tap), ("lock", vreg_lock)):
        slope = np.interp(points, vinput, np.gradient(vreg, vinput))
        if np.any(slope < gains[0]) or np.any(slope > gains[1]):
            k = int(np.argmax(np.abs(slope - 1)))
            raise Unregulated("with %.1f mV on its input the %s path holds VREG at %.1f mV, moving %.2f V "
                              "a volt" % (points[k] * 1e3, name, np.interp(points[k], vinput, vreg) * 1e3,
                                          slope[k]))

    slope = np.gradient(vreg_lock, vinput)
    return np.interp(points, vinput, (vreg_tap - vreg_lock) / slope)


def worst_shift(nominal_offset, nominal, seeds):
    """Seed and precharge shift farthest from zero, over the nominal run and every seed.

    nominal_offset is the nominal netlist's VCTRL less its calibration tap at
    the lock point, from the ring runs.  A seed moves it by its own path
    shift less the nominal path shift.
    """
    if not seeds:
        raise waveform.MeasurementError("no seeds")
    values = [nominal_offset] + [nominal_offset + shift - nominal for shift in seeds.values()]
    if not np.all(np.isfinite(values)):
        raise waveform.MeasurementError("a path shift is not finite")
    labels = ["nominal"] + ["seed %d" % seed for seed in seeds]
    k = int(np.argmax(np.abs(values)))
    return labels[k], float(values[k])


# model against the settling run

def trajectory_error(times, errors, model_errors, step):
    """Largest difference of two phase-error trajectories, in percent of the step."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    if times.size < 10 or times.shape != errors.shape or errors.shape != model_errors.shape:
        raise waveform.MeasurementError("trajectories need ten or more matching points")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(model_errors))):
        raise waveform.MeasurementError("a trajectory holds a non-finite value")
    if np.any(np.diff(times) <= 0):
        raise waveform.MeasurementError("trajectory times must rise")
    if not step != 0:
        raise waveform.MeasurementError("the step must not be zero")
    return float(100 * np.max(np.abs(errors - model_errors)) / abs(step))


def compare_settling(loop, feedback, errors, step=STEP):
    """Model's error at each feedback edge against a run's, from its first edge.

    The model starts from the run's own first phase error, which should sit
    within a fifth of the step that the run was given, and takes one edge a
    reference cycle from there.
    """
    feedback = np.asarray(feedback, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if feedback.shape != errors.shape or feedback.size < 10:
        raise waveform.MeasurementError("settling run gave too few paired edges")
    start = errors[0]
    if abs(start - step) > 0.2 * abs(step):
        raise waveform.MeasurementError("settling run starts %.1f ps from its %.1f ps step"
                                        % ((start - step) * 1e12, step * 1e12))
    if np.any(np.abs(np.diff(feedback) * FREF - 1) > 0.25):
        raise waveform.MeasurementError("feedback edges are not one a reference cycle")
    expected = loop.cycle_errors(feedback.size, start, 1 / FREF)
    return trajectory_error(feedback, errors, expected, step), expected


class Blocks:
    """Block runs that the model takes, at one corner."""

    def __init__(self, corner):
        self.corner = corner
        self.settings = corner.settings
        self.workdir = corner.workdir
        self.pole_pair = None
        self.pump_nodes = {}

    def filter_values(self):
        deck = fill("model_filter.sp", preamble=spice.preamble(self.settings))
        table = self.corner.timed("filter", deck, "filter.dat", None)
        r, c1, c2 = fit_filter(table["frequency"], table["yr"] + 1j * table["yi"])
        print("filter fitted from its AC run: R %.3f kOhm, C1 %.2f pF, C2 %.3f pF"
              % (r / 1e3, c1 * 1e12, c2 * 1e12), flush=True)
        return r, c1, c2

    def charged(self, name, call):
        """call(), with the simulation CPU that it takes booked under name."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            return call()
        finally:
            after = resource.getrusage(resource.RUSAGE_CHILDREN)
            self.corner.cpu[name] = (self.corner.cpu.get(name, 0.0) + (after.ru_utime + after.ru_stime)
                                     - (before.ru_utime + before.ru_stime))

    def precharge_step(self):
        """Equivalent time constant of the precharge buffer's step from tap 6 to tap 2, in seconds."""
        found = self.charged("precharge_step", lambda: prechargestep.measure(self.settings, self.workdir))
        print("precharge step from tap %d to tap %d: C1 moved %.2f mV, within %.1f mV of its final value %.2f ns "
              "after the step, an equivalent time constant of %.3f ns"
              % (prechargestep.STEP_TAPS + (found["step"] * 1e3, prechargestep.TOLERANCE * 1e3,
                                            found["settling"] * 1e9, found["time_constant"] * 1e9)), flush=True)
        return found["time_constant"]

    def precharge_buffer(self):
        """The precharge buffer's judged error over the judging seeds at this corner, in volts."""
        library = pathlib.Path(self.settings["netlist"]).read_text()
        figure = self.charged("precharge_buffer", lambda: precharge.judged(self.settings, library, self.workdir))
        seeds = precharge.JUDGING_SEEDS
        print("precharge buffer at %g C: abs(mean) + 3 sigma of seeds %d to %d %.3f mV, the largest over taps 2, 4 "
              "and 6 and tap 4 and 5 eighths" % (self.settings["temp"], seeds[0], seeds[-1], figure * 1e3),
              flush=True)
        return figure

    def converged(self, name, template, fields, data, vreg):
        return self.corner.solved_table(name, template, fields, data, vreg)

    def lock_vctrl(self, fit, name="regulator_dc"):
        return self.corner.regulator_preset(fit, name)

    def regulator(self, fit, vctrl, name="regulator_ac"):
        codes = dict(enable=1, cal=0, precharge=0)
        codes.update(bits("regcode", 4, 3))
        fields = dict(preamble=spice.preamble(self.settings), codes=code_sources(self.settings, codes),
                      vctrl="%.6g" % vctrl, g0="%.6g" % fit["g"][2], g1="%.6g" % fit["g"][1],
                      g2="%.6g" % fit["g"][0], v0="%.6g" % fit["v0"])
        table = self.converged(name, "model_regulator.sp", fields, "regulator_ac.dat", fit["vreg_lock"])
        k, f0, q, worst = fit_pole_pair(table["frequency"], table["hr"] + 1j * table["hi"])
        print("regulator at VCTRL %.1f mV: gain %.4f, pole pair at %.1f MHz with Q %.3f, "
              "within %.2f %% of its AC run up to %.0f MHz"
              % (vctrl * 1e3, k, f0 / 1e6, q, worst * 100, REGULATOR_FIT_TOP / 1e6), flush=True)
        self.pole_pair = (k, f0, q)
        return pole_pair_polynomials(k, f0, q)

    def path_shifts(self, fit, points, seed=None):
        """path_shifts of one seed at each lock point, from a DC sweep of bias and regulator.

        The seed's draw is over the whole netlist, as the pump currents' is, so
        a seed means the same devices in both.  The ring load is the fitted one
        of fit.
        """
        library = pathlib.Path(self.settings["netlist"]).read_text()
        tag = "nominal" if seed is None else "seed%d" % seed
        netlist = self.workdir / ("paths_%s.sp" % tag)
        netlist.write_text(library if seed is None else spice.mismatch(library, seed))

        codes = dict(enable=1, precharge=0)
        codes.update(bits("regcode", 4, 3))
        low, high = min(points) - PATH_SWEEP, max(points) + PATH_SWEEP
        fields = dict(preamble=".include %s\n.include %s\n" % (self.settings["header"], netlist),
                      codes=code_sources(self.settings, codes), vinput="%.6g" % low,
                      g0="%.6g" % fit["g"][2], g1="%.6g" % fit["g"][1], g2="%.6g" % fit["g"][0],
                      v0="%.6g" % fit["v0"], vreg="%.6g" % (fit["vreg_lock"] - fit["vlock"] + low),
                      low="%.6g" % low, high="%.6g" % high)
        table = self.converged("paths_%s" % tag, "model_paths.sp", fields, "paths.dat",
                               fit["vreg_lock"] - fit["vlock"] + low)
        return path_shifts(table[list(table)[0]], table["v(vreg_tap)"], table["v(vreg)"], points)

    def pump_currents(self, points, seed=None):
        """UP and DN currents for each (trim, VCTRL) point, from DC runs of bias and pump.

        A seed's run starts from the nominal run's operating point at the same
        point, as the pump bench's do, because at -40 C the search from the
        deck's own first guess can fail on a seed (seed 8 at ff).
        """
        currents = []
        for trim, vctrl in points:
            before = resource.getrusage(resource.RUSAGE_CHILDREN)
            try:
                if seed is None:
                    text = pump.currents_run(self.settings, None, trim, vctrl, self.workdir)
                    self.pump_nodes[(trim, vctrl)] = pump.read_nodes(text)
                    currents.append(pump.read_currents(text))
                else:
                    currents.append(pump.seed_currents(self.settings, seed, trim, vctrl, self.workdir,
                                                       self.pump_nodes.get((trim, vctrl))))
            finally:
                after = resource.getrusage(resource.RUSAGE_CHILDREN)
                name = "pump_%s_trim%d" % ("nominal" if seed is None else "seed%d" % seed, trim)
                self.corner.cpu[name] = (self.corner.cpu.get(name, 0.0) + (after.ru_utime + after.ru_stime)
                                         - (before.ru_utime + before.ru_stime))
        return currents


def lock_kvco(fit):
    """Slope of the fitted frequency against VREG at the lock point."""
    slope = np.polyval(np.polyder(fit["f"]), fit["vreg_lock"] - fit["v0"])
    if not slope > 0:
        raise waveform.MeasurementError("ring gain %.3g Hz/V at the lock point is not positive" % slope)
    return float(slope)


def loop_model(corner, blocks, band, trim, fit, delay, filter_values=None, vctrl=None, offset=0.0, drift=0.0):
    """Phase-domain loop of one run's own block results, with the nominal pump."""
    r, c1, c2 = filter_values or blocks.filter_values()
    if vctrl is None:
        vctrl = blocks.lock_vctrl(fit)
    regulator = blocks.regulator(fit, vctrl)
    up, dn = blocks.pump_currents([(trim, vctrl)])[0]
    kvco = lock_kvco(fit)
    print("model of band %d, trim %d: UP %.3f uA, DN %.3f uA, Kvco %.2f GHz/V at the lock point, "
          "divider delay %.1f ps" % (band, trim, up * 1e6, dn * 1e6, kvco / 1e9, delay * 1e12), flush=True)
    return model.Loop(0.5 * (up + dn), kvco, corner.ratio, r=r, c1=c1, c2=c2, regulator=regulator, delay=delay,
                      offset=offset, drift=drift)


def agreement(corner, band, trim, fit, delay, feedback, errors, name="settling run", offset=0.0, drift=0.0):
    """Loop bench: model_error_pct of one of its runs, and the model's pump current.

    drift is the run's own ring frequency error on its start state.
    """
    # the settling run's own VCTRL preset, from the same regulator sweep
    blocks = Blocks(corner)
    loop = loop_model(corner, blocks, band, trim, fit, delay, vctrl=corner.vctrl_preset, offset=offset,
                      drift=drift)
    percent, expected = compare_settling(loop, feedback, errors)
    print("model offset %.2f ps, the settling run's zero-charge error, and start drift %+.4f %%, the %s's own; "
          "the model departs from the %s by at most %.2f %% of the step"
          % (offset * 1e12, drift * 100, name, name, percent), flush=True)
    for k in range(0, errors.size, 20):
        print("at %.0f ns the %s holds %.1f ps and the model %.1f ps"
              % (feedback[k] * 1e9, name, errors[k] * 1e12, expected[k] * 1e12), flush=True)
    return percent, loop.icp


# cold start

def plant_bands(corner, chosen):
    """The plant's bands from this run's ring runs.

    A chosen band has runs at taps 2, 4 and 6, and at tap 0 where the logic
    counts it.  Any other band with a run at tap 4, which is all that the
    band search counts, takes the nearest chosen band's curve, scaled in
    frequency and moved in VREG onto that one run.  A band without that run
    takes the nearest chosen band's curve as it is, so the cold start must
    never run the plant in it (unmeasured_bands).
    """
    from skirl import plant

    measured = {}
    for band in sorted(chosen):
        # every tap that this run measured the band at, tap 0 too where the logic counts it
        for code in (KVCO_TAPS[0], SEARCH_TAP, KVCO_TAPS[1]):
            corner.ring(band, code)
        taps = sorted(code for b, code in corner.ring_cache if b == band)
        runs = [corner.ring(band, code) for code in taps]
        measured[band] = dict(vreg=[r[2] for r in runs], frequency=[r[0] for r in runs],
                              regulator_input=[corner.tap(code) for code in taps],
                              centre=taps.index(SEARCH_TAP))
    bands = []
    for band in range(plant.BANDS):
        if band in measured:
            shape = measured[band]
            bands.append(plant.Band(shape["vreg"], shape["frequency"], shape["regulator_input"],
                                    shape["vreg"]))
            continue
        nearest = min(measured, key=lambda b: (abs(b - band), b))
        shape = measured[nearest]
        if (band, SEARCH_TAP) not in corner.ring_cache:
            bands.append(plant.Band(shape["vreg"], shape["frequency"], shape["regulator_input"],
                                    shape["vreg"]))
            continue
        frequency, _, vreg = corner.ring(band, SEARCH_TAP)
        scale = frequency / shape["frequency"][shape["centre"]]
        shift = vreg - shape["vreg"][shape["centre"]]
        moved = [v + shift for v in shape["vreg"]]
        bands.append(plant.Band(moved, [f * scale for f in shape["frequency"]], shape["regulator_input"],
                                moved))
    return bands


def unmeasured_bands(ran, ring_cache):
    """Bands that a cold start ran the plant in without a ring run at tap 4 behind them."""
    ran = list(ran)
    if not ran or not all(isinstance(band, int) and 0 <= band < 8 for band in ran):
        raise waveform.MeasurementError("the cold start reported no valid band codes: %r" % (ran,))
    return sorted({band for band in ran if (band, SEARCH_TAP) not in ring_cache})


def precharge_budget(buffer, shift):
    """Precharge error at release that the cold start takes, in volts.

    buffer is the buffer's judged figure and shift the worst seed's path
    shift, whose sign is dropped because the plant takes the whole budget
    away from the lock point.  The plant's regulator follows the tap map in
    closed loop too, so the shift holds the nominal offset between the VCTRL
    and tap inputs as well as the seed's own.
    """
    if not (np.isfinite(buffer) and buffer >= 0 and np.isfinite(shift)):
        raise waveform.MeasurementError("precharge budget needs a buffer figure of zero or more and a finite shift, "
                                        "not %r and %r" % (buffer, shift))
    return float(buffer + abs(shift))


def plant_parameters(corner, bands, part, filter_values, delay, first_edge, icp, precharge_error, time_constant):
    """Plant of one N from this run's block results.

    icp is the pump current, precharge_error the budget taken away from the
    lock point on top of the logic's own level rounding, and time_constant
    the precharge buffer's measured equivalent time constant.
    """
    from skirl import plant

    r, c1, c2 = filter_values
    k, f0, q = part["pole_pair"]
    up, dn = part["nominal"]
    return plant.PlantParameters(
        vdd=corner.vdd, bands=bands, regulator_gain=k, regulator_f0=f0, regulator_q=q,
        r=r, c1=c1, c2=c2, unit_current=icp / (8 + part["trim"]), up_dn_ratio=up / dn,
        divider_delay=delay, first_edge_latency=first_edge, precharge_time_constant=time_constant,
        precharge_error=precharge_error)


# bench runs

RESPONSE_SOURCE = ("bandwidth_mhz and peaking_db come from the phase-domain model, with the filter, ring, "
                   "regulator, divider and pump taken from this run's transistor simulations at this corner")


def lock_part(corner, blocks):
    """Band, ring fit, trim, lock VCTRL and regulator response of the corner's N."""
    ratio = corner.ratio
    band = corner.pick_band()
    fit = corner.fit_ring(band)
    trim = corner.trim(fit["dcount"])
    vctrl = blocks.lock_vctrl(fit, "regulator_dc_n%d" % ratio)
    regulator = blocks.regulator(fit, vctrl, "regulator_ac_n%d" % ratio)
    kvco = lock_kvco(fit)
    print("divide by %d: band %d, dcount %.1f, trim %d, Kvco %.2f GHz/V at the lock point (chord %.2f), "
          "VCTRL %.1f mV" % (ratio, band, fit["dcount"], trim, kvco / 1e9, fit["kvco"] / 1e9,
                             vctrl * 1e3), flush=True)
    return dict(band=band, fit=fit, trim=trim, vctrl=vctrl, regulator=regulator, kvco=kvco,
                pole_pair=blocks.pole_pair)


def closed_loop(ratio, part, label, icp, filter_values, delay):
    """Print bandwidth_mhz and peaking_db of one N and pump current, and return them (Hz, dB)."""
    r, c1, c2 = filter_values
    loop = model.Loop(icp, part["kvco"], ratio, r=r, c1=c1, c2=c2, regulator=part["regulator"], delay=delay)
    bandwidth, peaking = loop.bandwidth(), loop.peaking_db()
    print("divide by %d, %s pump current %.3f uA: bandwidth %.2f MHz, peaking %.2f dB"
          % (ratio, label, icp * 1e6, bandwidth / 1e6, peaking), flush=True)
    print("bandwidth_mhz = %.4f" % (bandwidth / 1e6))
    print("peaking_db = %.4f" % peaking)
    return bandwidth, peaking


def print_cpu(corner):
    for name, seconds in corner.cpu.items():
        print("cpu_%s_s = %.1f" % (name, seconds))
    spice.print_cpu_total()


def bench_corner(ratio):
    """Corner runs at the model benches' own ring and divider steps."""
    corner = Corner(ratio)
    corner.ring_steps = RING_STEPS
    corner.divider_step = DIVIDER_STEP
    return corner


def run_response(ratio=RATIOS[-1]):
    """Loop response bench: bandwidth and peaking of the nominal netlist at one N.

    Every run and figure is the model bench's own for that N, so the two
    benches print the same nominal figures at a corner.
    """
    corner = bench_corner(ratio)
    print("loop response bench at %s, dividing by %d" % (corner.settings["corner"], ratio), flush=True)
    blocks = Blocks(corner)
    filter_values = blocks.filter_values()
    part = lock_part(corner, blocks)
    delay = corner.divider_delay(corner.target, part["fit"]["vlock"])
    up, dn = blocks.pump_currents([(part["trim"], part["vctrl"])])[0]
    print("divide by %d, trim %d: nominal UP %.3f uA and DN %.3f uA"
          % (ratio, part["trim"], up * 1e6, dn * 1e6), flush=True)
    print(RESPONSE_SOURCE)
    closed_loop(ratio, part, "nominal", 0.5 * (up + dn), filter_values, delay)
    print_cpu(corner)


def run():
    corners = {ratio: bench_corner(ratio) for ratio in RATIOS}
    first = corners[RATIOS[0]]
    for corner in corners.values():
        corner.ring_cache = first.ring_cache
        corner.cpu = first.cpu
    settings = first.settings
    print("model bench at %s, dividing by %s" % (settings["corner"], ", ".join(map(str, RATIOS))), flush=True)
    blocks = Blocks(first)

    # filter, ring, trim and regulator for every N
    filter_values = blocks.filter_values()
    parts = {ratio: lock_part(corner, blocks) for ratio, corner in corners.items()}

    # divider delay and first edge after release, which the retimer sets whatever N is
    last = corners[RATIOS[-1]]
    delay = last.divider_delay(last.target, parts[RATIOS[-1]]["fit"]["vlock"])
    for part in parts.values():
        part["first_edge"] = last.first_edge

    # pump current, nominal and over the seeds
    points = [(parts[ratio]["trim"], parts[ratio]["vctrl"]) for ratio in RATIOS]
    nominal = blocks.pump_currents(points)
    seeds = {seed: blocks.pump_currents(points, seed) for seed in SEEDS}
    judged = {seed: blocks.pump_currents(points, seed) for seed in spice.JUDGING_SEEDS}
    for k, ratio in enumerate(RATIOS):
        up, dn = nominal[k]
        parts[ratio]["nominal"] = (up, dn)
        spread = {seed: currents[k] for seed, currents in seeds.items()}
        (low_seed, low), (high_seed, high) = current_range(spread)
        parts[ratio]["currents"] = [("nominal", 0.5 * (up + dn)), ("seed %d" % low_seed, low),
                                    ("seed %d" % high_seed, high)]
        print("divide by %d, trim %d: nominal UP %.3f uA and DN %.3f uA, lowest %.3f uA (seed %d), "
              "highest %.3f uA (seed %d)" % (ratio, parts[ratio]["trim"], up * 1e6, dn * 1e6,
                                              low * 1e6, low_seed, high * 1e6, high_seed), flush=True)
        direction, mean, sigma, figure = current_three_sigma((up, dn), {seed: currents[k] for seed, currents
                                                                       in judged.items()})
        print("divide by %d, seeds %d to %d: %s current %+.3f %% from nominal on the mean, sigma %.3f %%"
              % (ratio, spice.JUDGING_SEEDS[0], spice.JUDGING_SEEDS[-1], direction, mean, sigma), flush=True)
        print("pump_current_3sigma_pct = %.3f" % figure)

    # calibration against lock path over the seeds, on the load of the last N
    lock_points = [parts[ratio]["fit"]["vlock"] for ratio in RATIOS]
    load = parts[RATIOS[-1]]["fit"]
    nominal_paths = blocks.path_shifts(load, lock_points)
    seed_paths, unregulated = {}, []
    for seed in SEEDS:
        try:
            seed_paths[seed] = blocks.path_shifts(load, lock_points, seed)
        except Unregulated as error:
            print("seed %d does not regulate: %s" % (seed, error), flush=True)
            unregulated.append(seed)
    # A seed whose regulator does not follow its input has no lock point to
    # precharge to, so it is counted here and left out of the worst shift.
    print("path_unregulated_seeds = %d" % len(unregulated))
    for k, ratio in enumerate(RATIOS):
        part = parts[ratio]
        offset = part["vctrl"] - part["fit"]["vlock"]
        label, shift = worst_shift(offset, nominal_paths[k], {seed: paths[k] for seed, paths in seed_paths.items()})
        part["shift"] = (label, shift)
        spread = [paths[k] - nominal_paths[k] for paths in seed_paths.values()]
        print("divide by %d: lock path %.2f mV above the calibration tap on the nominal netlist, seeds move it "
              "%.2f to %.2f mV, worst %.2f mV (%s)" % (ratio, offset * 1e3, min(spread) * 1e3, max(spread) * 1e3,
                                                       shift * 1e3, label), flush=True)
        print("path_shift_mv = %.3f" % (shift * 1e3))

    # precharge buffer, its step and its error over the judging seeds
    time_constant = blocks.precharge_step()
    buffer = blocks.precharge_buffer()
    print("precharge_time_constant_ns = %.3f" % (time_constant * 1e9))
    print("precharge_buffer_mv = %.3f" % (buffer * 1e3))
    for ratio in RATIOS:
        part = parts[ratio]
        label, shift = part["shift"]
        part["budget"] = precharge_budget(buffer, shift)
        print("divide by %d: precharge budget %.3f mV, the buffer's %.3f mV and the path shift's %.3f mV (%s)"
              % (ratio, part["budget"] * 1e3, buffer * 1e3, abs(shift) * 1e3, label), flush=True)
        print("precharge_budget_mv = %.3f" % (part["budget"] * 1e3))

    # closed loop for every N and pump current
    print(RESPONSE_SOURCE)
    for ratio in RATIOS:
        for label, icp in parts[ratio]["currents"]:
            closed_loop(ratio, parts[ratio], label, icp, filter_values, delay)

    cold_start(first, parts, filter_values, delay, time_constant)
    print_cpu(first)


def lock_flag_delay(timing=None):
    """Time from release to the lock flag: the acquisition wait and the lock windows."""
    if timing is None:
        timing = startup.constants(needed=("ACQUIRE_CYCLES", "LOCK_WINDOW_CYCLES", "LOCK_WINDOWS"))
    return (timing["ACQUIRE_CYCLES"] + timing["LOCK_WINDOWS"] * timing["LOCK_WINDOW_CYCLES"]) / FREF


def cold_start(first, parts, filter_values, delay, time_constant):
    """model bench: lock_time_us, the RTL in Icarus with this corner's plant, for every N.

    Each N has its own plant, from its own regulator, at the lowest and the
    highest pump current of the seeds, with its precharge budget taken away
    from the lock point and the buffer's measured time constant.  A band that
    the logic picks without runs at taps 2 and 6 is measured there and the
    cold start is repeated, as is one that the plant runs in without a run at
    tap 4.
    """
    sys.path.insert(0, str(spice.ROOT / "tb"))
    import runner

    # measure the band that the plant starts in, which every cold start runs in
    from skirl import plant
    first.ring(plant.Controls().band, SEARCH_TAP)

    chosen = {part["band"] for part in parts.values()}
    flag = lock_flag_delay()
    results = {}
    for ratio in RATIOS:
        part = parts[ratio]
        for end, (label, icp) in zip(("lowest", "highest"), part["currents"][1:]):
            found, parameters = cold_start_one(runner, first, chosen, part, ratio, end, icp, filter_values,
                                               delay, time_constant)
            results[(ratio, end)] = found
            if found["trim"] != part["trim"]:
                print("the logic's trim %d at divide by %d differs from the %d that the model takes from the "
                      "ring runs' frequencies, because the logic counts whole fcount edges"
                      % (found["trim"], ratio, part["trim"]), flush=True)
            print("cold start at divide by %d, %s pump current %.3f uA (%s): band %d, trim %d, precharge "
                  "%.2f mV from the lock point at release (budget %.2f mV), settled phase error %.1f ps, within "
                  "20 ps of it %.3f us after release, locked %.3f us after enable"
                  % (ratio, end, icp * 1e6, label, found["band"], found["trim"], found["precharge_error"] * 1e3,
                     parameters.precharge_error * 1e3, found["settled"] * 1e12, found["settling"] * 1e6,
                     found["lock_time"] * 1e6), flush=True)
            print("the lock flag comes %.3f us after release, %.3f us %s the settling"
                  % (flag * 1e6, abs(flag - found["settling"]) * 1e6,
                     "after" if flag >= found["settling"] else "before"), flush=True)
    print("lock_time_us comes from the start-up logic's RTL in Icarus, with the phase-domain model of this "
          "corner, built from this run's block runs, as its plant, at the lowest and highest pump current "
          "of seeds 1 to 16, with the precharge budget of the buffer's judging seeds and the worst seed's "
          "path shift, and the buffer's measured time constant")
    for found in results.values():
        print("lock_time_us = %.4f" % (found["lock_time"] * 1e6))
        print("settling_after_release_us = %.4f" % (found["settling"] * 1e6))
    return results


def cold_start_one(runner, first, chosen, part, ratio, end, icp, filter_values, delay, time_constant):
    """One cold start, repeated while the logic runs in a band without its runs.

    The plant's curve of a band without a run at tap 4 is a stand-in, so a
    run that went through such a band is measured there and started again,
    as is one whose chosen band has no runs at taps 2 and 6.
    """
    for attempt in range(3):
        bands = plant_bands(first, chosen)
        parameters = plant_parameters(first, bands, part, filter_values, delay, part["first_edge"], icp,
                                      part["budget"], time_constant)
        table = first.workdir / ("plant_n%d_%s.toml" % (ratio, end))
        table.write_text(parameters.to_toml(
            "Plant of divide by %d at %s with the %s pump current of the seeds, written by skirl/modelbench.py "
            "from this run's block runs" % (ratio, first.settings["corner"], end)))
        try:
            found = runner.cold_start(table, parameters.precharge_error, ratios=(ratio,),
                                      build_dir=first.workdir / ("cold_start_n%d_%s" % (ratio, end)))[ratio]
        except runner.SimulationError as error:
            raise spice.SimulationError("cold start at divide by %d: %s" % (ratio, error)) from None
        unmeasured = unmeasured_bands(found["bands"], first.ring_cache)
        if unmeasured:
            print("the cold start at divide by %d ran in band %s, which had no run at tap 4; measuring it and "
                  "starting again" % (ratio, ", ".join(map(str, unmeasured))), flush=True)
            for band in unmeasured:
                first.ring(band, SEARCH_TAP)
            continue
        if found["lock_time"] is None:
            raise waveform.MeasurementError("the logic did not lock at divide by %d with the %s pump current "
                                            "(band %s, trim %s)" % (ratio, end, found["band"], found["trim"]))
        if found["band"] in chosen:
            return found, parameters
        print("the logic picked band %d at divide by %d, which has no runs at taps 2 and 6; "
              "measuring it and starting again" % (found["band"], ratio), flush=True)
        chosen.add(found["band"])
    raise waveform.MeasurementError("cold start at divide by %d still ran in bands without their runs after "
                                    "three attempts (band %d chosen)" % (ratio, found["band"]))
