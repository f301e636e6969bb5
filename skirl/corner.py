"""Skirl corner runs"""

import resource

import numpy as np

from skirl import loop, model, spice, waveform

BENCHES = spice.ROOT / "benches"
FREF = 250e6
TREF = 1.0 / FREF
TAPS = [0.54 + 0.036 * code for code in range(8)]
C1 = 70e-12
C2 = 1.0e-12

# Try the maximum steps in turn. The ff settling deck of the CI run of 9b096f9
# stalled at 10 and 6 ps and ran through at 9 and 8 ps, where 4 ps took 60 % more CPU.
# Keep 10 ps between the edges too.  With 40 ps there, and a 10 ps step guide
# over the ticked edges, the first cycle's charge at ff moved by 0.11 fC, since
# its reset falls past the tick window, and one phase error by 2.1 ps, since a
# 40 ps step ran into the guide window up to 5 ps before the edge.
SETTLE_STEPS = ("10p", "9p", "8p", "6p", "4p")

# Keep the transistor run at 3 ps.  Its ring's frequency follows the step
# (0.09 % slower at 6 ps), and over the ten cycles at tt the phase error moved
# by up to 45 ps at 6 ps and 10 ps at 1.5 ps (both on the 3 ps probe's reference
# edges), where the last cycles reached the detector's offset and two pump
# corrections changed sign.
LOCK_STEPS = ("3p", "2p", "1p")

# Maximum steps of the ring and divider runs. A bench may take coarser ones,
# and a ring run that stalls is repeated at the next step.
RING_STEPS = ("1p",)
DIVIDER_STEP = "1p"

# Place breakpoints every 2 ps from 30 ps before to 200 ps after each of the
# first reference source edges, because a 10 ps step loses the detector's
# response to a feedback edge a few ps from the reference.  The window must
# also hold the detector's reset, where UP and DN fall together, or the charge
# per cycle bends with the error.  The behavioural divider's edges are not
# known in advance, but near lock they fall inside the window.
TICK = 2e-12
TICK_WINDOW = (-30e-12, 200e-12)

# Keep those breakpoints for the first 20 edges only.  In the first cycles of
# the 150 ps step the reset falls past the window, and any other step pattern
# there moves the phase error of the next cycles and with it the model error
# by about a point at ff.
TICKED_EDGES = 20

# From then on a step guide takes the breakpoints' place: fast sinusoids on
# bench capacitors, windowed around each edge, whose truncation error keeps
# the step near 1.2 ps without the restart at a tenth of the breakpoint
# spacing that costs each breakpoint about four time points.  At 0.8 ps the
# charge slope at ff moved by 0.9 % from the run on breakpoints.  From 0.6 ps,
# 1.2 ps moved the phase error at any feedback edge by at most 0.02 ps at tt
# and ss and 0.08 ps at ff, and 2.4 ps moved it by 0.18 ps at tt and 0.26 ps
# at ff, and the charge slope by 1.3 and 6 %.
GUIDE_WINDOWS = ((-30e-12, 200e-12, 1.2e-12),)

# Trap truncation control at the default reltol and trtol takes about eight
# steps a period of a sinusoidal charge above chgtol, whatever its amplitude.
# With one phase the step swings through each period and a third of the
# guide's own points are rejected, and six phases bring that to a twentieth.
GUIDE_STEPS_PER_PERIOD = 8.0
GUIDE_PHASES = 6
GUIDE_SHARPNESS = 2500

# Switch the guide on over 20 ps, 1 ns ahead of its first window, where the
# loop is quiet.
GUIDE_LEAD = 1e-9
GUIDE_RAMP = 20e-12

# Place a breakpoint every 10 ps from 25 to 65 ps after each falling reference
# source edge.  Near lock the divider falls with the reference, and a 10 ps
# step just after that edge stalled Newton at ff (trouble with node ref).
FALL_TICK = 10e-12
FALL_WINDOW = (0.5 * TREF + 25e-12, 0.5 * TREF + 65e-12)

# charge-slope fit near lock
SLOPE_WINDOW = 5e-12
SETTLED_CYCLES = 10

# settling-run nodes carried into the whole PLL, by block
CARRIED = {"xpfd": "pfd", "up": "pfd", "upb": "pfd", "dn": "pfd", "dnb": "pfd",
           "xpump": "pump", "vctrl": "filter", "vc1": "filter",
           "xbias": "bias", "iref": "bias", "vtap": "bias", "vtap7": "bias",
           "xregulator": "regulator", "vreg": "regulator"}

# ring-run nodes carried into the whole PLL, with the shifters that load the phases
RING_NODES = dict({"xring": "xskirl.xring", "xshift0": "xskirl.xdivider.xshift",
                   "shift0": "xskirl.xdivider.clk"},
                  **{"n%d" % k: "xskirl.n%d" % k for k in range(8)},
                  **{"ph%d" % k: "ph%d" % k for k in range(8)},
                  **{"xshift%d" % k: "xskirl.xdummy%d%d" % (k, k + 4) for k in (1, 2, 3)},
                  **{"shift%d" % k: "xskirl.dummy%d%d" % (k, k + 4) for k in (1, 2, 3)})
RING_SUPPLIED = ("xring", "n", "ph")
DIVIDER_NODES = {"xdivider": "xskirl.xdivider", "fdiv": "fdiv", "fcount": "fcount"}

# Hold the divider and detector in reset for a few ring cycles, because the
# divider's state comes from a run whose clock phase differs from the ring's.
WARMUP = 1e-9

# The transistor run's start drift is read while VCTRL holds its start value
# to this much, before the pump's first pulse.
START_HOLD = 0.1e-3

# End the probe run this long after the first divider edge of the divider run,
# more than a ring cycle, because the transistor ring starts in another phase.
PROBE_MARGIN = 0.5e-9


def fill(template, **fields):
    text = (BENCHES / template).read_text()
    for key, value in fields.items():
        text = text.replace("@%s@" % key, str(value))
    left = [word for word in text.split() if word.count("@") >= 2]
    if left:
        raise spice.SimulationError("%s: unfilled fields %s" % (template, left[:4]))
    return text


SOLVER_LINE = ".options method=trap klu"


# DC and AC decks have no transient solver line, so their own solver lines are
# varied the same way.  A DC sweep that loses convergence part-way reports a
# step that is too small, and is repeated too.
SOLVERS = ((".options klu", "KLU"),
           (".options klu\n.nodeset v(vreg)=%(vreg).6g", "KLU and VREG seeded"),
           (".nodeset v(vreg)=%(vreg).6g", "the default solver and VREG seeded"),
           (".options klu rshunt=1e9", "KLU and node shunts"))


class OperatingPointError(spice.SimulationError):
    pass


# The bias block's kit inverters leave the operating point singular at some
# VCTRL, corner and wire load, differently with and without KLU, so a deck
# whose operating point fails is repeated with VREG seeded, then with the
# default solver, and last with 1 GOhm from every node to ground.
def transient_solvers(vreg):
    """Solver lines of a transient deck, in the order they are tried."""
    return [(SOLVER_LINE, "KLU"),
            (SOLVER_LINE + "\n.nodeset v(vreg)=%.6g" % vreg, "KLU and VREG seeded"),
            (".options method=trap\n.nodeset v(vreg)=%.6g" % vreg, "the default solver and VREG seeded"),
            (SOLVER_LINE + " rshunt=1e9", "KLU and node shunts")]


OPERATING_POINT_FAILURES = ("op failed", "initial timepoint")


def until_converged(name, solvers, attempt, failures=OPERATING_POINT_FAILURES):
    """attempt(solver line, attempt number) for each solver in turn while its operating point fails."""
    for k, (solver, _) in enumerate(solvers):
        try:
            return attempt(solver, k)
        except spice.SimulationError as error:
            text = str(error).lower()
            if not any(f in text for f in failures) or k == len(solvers) - 1:
                raise
            print("%s %s, repeating with %s" % (name, failure_name(text), solvers[k + 1][1]), flush=True)


def operating_point_failed(text):
    """Whether a run's lower-case error text tells of a failed operating point."""
    return any(words in text for words in OPERATING_POINT_FAILURES)


def failure_name(text):
    """What stopped a run, from its lower-case error text."""
    if operating_point_failed(text):
        return "found no operating point"
    if "timestep too small" in text:
        return "stalled on its time step"
    return "failed"


def code_sources(settings, codes, release=None):
    """Code inputs through a source impedance, as the logic drives them."""
    vdd = settings["vdd"]
    lines = []
    for name, level in codes.items():
        if name == "div_rst_n" and release is not None:
            value = "pwl(0 0 %.6g 0 %.6g %.6g)" % (release, release + 25e-12, vdd)
        else:
            value = "%.6g" % (vdd if level else 0.0)
        lines.append("V%s %s_drive 0 %s" % (name, name, value))
        lines.append("R%s %s_drive %s 1k" % (name, name, name))
    return "\n".join(lines)


def edge_ticks(first, period, stop, windows=((TICK_WINDOW, TICK, TICKED_EDGES), (FALL_WINDOW, FALL_TICK)),
               per_line=16):
    """PWL points, alternately 0 and 1 uV, at each spacing inside each window of every edge.

    A window given a third entry is placed at that many edges from the first.
    """
    if period <= 0:
        raise ValueError("tick windows need a positive period")
    for window, spacing, *edges in windows:
        if spacing <= 0 or window[1] < window[0] or any(count < 1 for count in edges):
            raise ValueError("tick windows need a positive spacing and edge count and an end after the start")
    times = set()
    edge = first
    index = 0
    while edge + min(window[0] for window, *_ in windows) < stop:
        for window, spacing, *edges in windows:
            if edges and index >= edges[0]:
                continue
            count = int(round((window[1] - window[0]) / spacing)) + 1
            times.update(round(edge + window[0] + k * spacing, 15) for k in range(count))
        edge += period
        index += 1
    times = sorted(time for time in times if 0 < time < stop)
    points = ["0 0"] + ["%.9g %g" % (time, 1e-6 * (k % 2 == 0)) for k, time in enumerate(times)]
    return "\n+ ".join(" ".join(points[k:k + per_line]) for k in range(0, len(points), per_line))


def edge_guide(first, period, windows=GUIDE_WINDOWS, phases=GUIDE_PHASES, switch_on=None):
    """Behavioural sources and capacitors that set the step near every edge.

    Each window (start, end, step) is placed relative to the edges at first,
    first + period and so on.  Its envelope is a tanh of the cosine of the
    edge phase, so it repeats with no breakpoint, and it carries a sinusoid
    whose period gives the step.  The phases share out the sinusoid's cycle,
    so the step stays even through it.  Given a switch_on time the guide is
    off before it and switches on over GUIDE_RAMP.
    """
    if not (np.isfinite(first) and np.isfinite(period) and period > 0):
        raise ValueError("edge guide needs a finite first edge and a positive period")
    if switch_on is not None and not np.isfinite(switch_on):
        raise ValueError("edge guide needs a finite switch-on time")
    if not windows or phases < 1:
        raise ValueError("edge guide needs at least one window and one phase")
    omega = 2 * np.pi / period
    terms = []
    for window in windows:
        start, end, step = (float(value) for value in window)
        if not (np.isfinite(start) and np.isfinite(end) and 0 < end - start < period and 0 < step):
            raise ValueError("edge guide window %r is not inside one period" % (window,))
        centre = first + 0.5 * (start + end)
        terms.append(("(1+tanh(%g*(cos(%.9g*(time-%.9g))-%.9g)))" % (
            GUIDE_SHARPNESS, omega, centre, np.cos(0.5 * omega * (end - start))),
            2 * np.pi / (step * GUIDE_STEPS_PER_PERIOD)))
    lines = []
    for k in range(phases):
        shift = np.pi * k / phases
        wave = "\n+ + ".join("%s*sin(%.9g*time+%.6g)" % (envelope, rate, shift) for envelope, rate in terms)
        if switch_on is not None:
            wave = "0.5*(1+tanh((time-%.9g)/%.6g))*(%s)" % (switch_on, GUIDE_RAMP, wave)
        lines.append("Bguide%d guide%d 0 v={0.05*(%s)}" % (k, k, wave))
        lines.append("Cguide%d guide%d 0 1p" % (k, k))
    return "\n".join(lines)


def bits(name, value, width):
    return {"%s%d" % (name, k): (value >> k) & 1 for k in range(width)}


class Corner:
    """One corner's runs of the loop bench."""

    def __init__(self, ratio):
        self.settings = spice.corner()
        self.ring_steps = RING_STEPS
        self.divider_step = DIVIDER_STEP
        self.vdd = self.settings["vdd"]
        self.ratio = ratio
        self.target = ratio * FREF
        self.workdir = self.settings["dir"]
        self.cpu = {}
        self.ring_cache = {}
        self.settled_state = None
        self.vctrl_preset = None
        self.divider_start = {}
        self.first_edge = None
        self.last_log = None

    def timed(self, name, deck, data, stop):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        spice.run(deck, name, self.workdir)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        self.last_log = self.workdir / (name + ".log")
        print("%s took %.0f s of CPU" % (name, self.cpu[name]), flush=True)
        return spice.read_table(self.workdir / data, stop=stop)

    def stepped(self, name, template, fields, data, stop, steps, solver=SOLVER_LINE):
        """Run a deck at the first maximum step that gets through.

        The kit flip-flops can stall Newton at a few time points, and which
        points depends on the step sequence, so a stalled run is repeated
        with the next smaller maximum step.
        """
        for attempt, step in enumerate(steps):
            try:
                deck = fill(template, max_step=step, **fields)
                if SOLVER_LINE not in deck:
                    raise spice.SimulationError("%s: no solver line to vary" % template)
                return self.timed("%s_%d" % (name, attempt), deck.replace(SOLVER_LINE, solver), data, stop)
            except spice.SimulationError as error:
                text = str(error).lower()
                if operating_point_failed(text):
                    raise OperatingPointError(str(error)) from None
                if "timestep too small" not in text or attempt == len(steps) - 1:
                    raise
                print("%s stalled at a %s maximum step, repeating with %s"
                      % (name, step, steps[attempt + 1]), flush=True)

    # ring on transistors, its regulator following a tap
    def ring(self, band, code):
        key = (band, code)
        if key in self.ring_cache:
            return self.ring_cache[key]
        buffers = "\n".join("Xbuffer%d n%d ph%d ring_supply 0 phase_buffer\nCload%d ph%d 0 {20f*cspread}"
                            % (k, k, k, k, k) for k in range(8))
        buffers += "\n" + "\n".join("Xshift%d ph%d ph%d shift%d vdd 0 level_shifter" % (k, k, k + 4, k)
                                    for k in range(4))
        codes = dict(enable=1, cal=1, precharge=1)
        codes.update(bits("band", band, 3))
        codes.update(bits("regcode", code, 3))
        stop = 3e-9
        fields = dict(preamble=spice.preamble(self.settings), include_ring=spice.include("ring"),
                      codes=code_sources(self.settings, codes), buffers=buffers,
                      vtap="%.6g" % self.tap(code), stop=stop)
        name = "ring_b%d_t%d" % key
        for attempt, step in enumerate(self.ring_steps):
            # keep the last node voltages, from which the transistor run starts its ring
            deck = fill("loop_ring.sp", max_step=step, **fields).replace(
                "\nrun\n", "\nrun\nwrnodev %s.ic\n" % name)
            try:
                table = self.ring_converged(name if attempt == 0 else "%s_%d" % (name, attempt), deck,
                                            self.tap(code), stop)
                break
            except spice.SimulationError as error:
                if "timestep too small" not in str(error).lower() or attempt == len(self.ring_steps) - 1:
                    raise
                print("%s stalled at a %s maximum step, repeating with %s"
                      % (name, step, self.ring_steps[attempt + 1]), flush=True)
        t = table["time"]
        grid = t >= 1e-9
        vreg = float(np.mean(table["v(vreg)"][grid]))
        frequency = waveform.frequency(t, table["v(ph0)"], vreg / 2, start=1e-9)
        current = float(np.mean(table["i(Vprobe)"][grid]))
        self.ring_cache[key] = (frequency, current, vreg)
        print("ring band %d at tap %d (VREG %.1f mV) runs at %.4f GHz drawing %.3f mA"
              % (band, code, vreg * 1e3, frequency / 1e9, current * 1e3), flush=True)
        return frequency, current, vreg

    def ring_converged(self, name, deck, vtap, stop):
        """Ring run, repeated with the next solver while its operating point fails.

        With the bias block's kit inverters the ring, regulator and bias find
        no operating point under KLU at some taps and corners (band 7 at tap 6
        at ff), so the run is repeated with VREG seeded at its tap.
        """
        if SOLVER_LINE not in deck:
            raise spice.SimulationError("%s: no solver line to vary" % name)
        return until_converged(name, transient_solvers(vtap), lambda solver, _: self.timed(
            name, deck.replace(SOLVER_LINE, solver), "ring.dat", stop))

    def tap(self, code):
        return self.vdd * TAPS[code]

    def pick_band(self):
        """Successive approximation on the bank code at tap 4, then the nearer neighbour."""
        code = 0
        for bit in (4, 2, 1):
            if self.ring(code | bit, 4)[0] > self.target:
                code |= bit
        candidates = [code, min(code + 1, 7)]
        errors = [abs(self.ring(c, 4)[0] - self.target) for c in candidates]
        return candidates[int(np.argmin(errors))]

    def fit_ring(self, band):
        """Frequency and current against VREG from taps 2, 4 and 6.

        The tap voltage that gives the target frequency centres the sweep
        that sets the VCTRL preset (lock_vctrl).
        """
        runs = [self.ring(band, code) for code in (2, 4, 6)]
        frequency = np.array([r[0] for r in runs])
        current = np.array([r[1] for r in runs])
        vreg = np.array([r[2] for r in runs])
        taps = np.array([self.tap(code) for code in (2, 4, 6)])
        v0 = vreg[1]
        f_fit = np.polyfit(vreg - v0, frequency, 2)
        # supply current as a conductance, so the load vanishes at 0 V
        g_fit = np.polyfit(vreg - v0, current / vreg, 2)
        dcount = 16 * (frequency[2] - frequency[0]) / FREF
        if self.target <= frequency[0]:
            # the logic counts tap 0 in place of tap 6 when the lock point lies below tap 2
            dcount = 16 * (frequency[1] - self.ring(band, 0)[0]) / FREF
        tap_fit = np.polyfit(taps - taps[1], frequency, 2)
        vlock = self.reaching(tap_fit, taps, "band %d at a tap voltage near the window" % band)
        vreg_lock = self.reaching(f_fit, vreg, "a single VREG")
        return dict(v0=v0, f=f_fit, g=g_fit, dcount=dcount, vlock=vlock, vreg_lock=vreg_lock,
                    kvco=(frequency[2] - frequency[0]) / (vreg[2] - vreg[0]))

    def reaching(self, fit, volts, what):
        """Voltage within 50 mV of the three fitted points that gives the target."""
        roots = np.roots(fit - np.array([0.0, 0.0, self.target]))
        roots = roots[np.isreal(roots)].real + volts[1]
        inside = roots[(roots > volts[0] - 0.05) & (roots < volts[2] + 0.05)]
        if inside.size != 1:
            raise waveform.MeasurementError("no %s gives %.3f GHz" % (what, self.target / 1e9))
        return float(inside[0])

    def solved_table(self, name, template, fields, data, vreg):
        """Table of a deck, repeated with the next solver while its operating point fails."""
        solvers = [(solver % dict(vreg=vreg), label) for solver, label in SOLVERS]
        return until_converged(name, solvers, lambda solver, attempt: self.timed(
            "%s_%d" % (name, attempt), fill(template, solver=solver, **fields), data, None),
            failures=("op failed", "timestep too small"))

    def regulator_preset(self, fit, name):
        """VCTRL that puts VREG at the lock point, from a DC sweep on the fitted load."""
        codes = dict(enable=1, cal=0, precharge=0)
        codes.update(bits("regcode", 4, 3))
        low, high = fit["vlock"] - 0.04, fit["vlock"] + 0.04
        fields = dict(preamble=spice.preamble(self.settings), codes=code_sources(self.settings, codes),
                      vctrl="%.6g" % fit["vlock"], g0="%.6g" % fit["g"][2], g1="%.6g" % fit["g"][1],
                      g2="%.6g" % fit["g"][0], v0="%.6g" % fit["v0"], low="%.6g" % low, high="%.6g" % high)
        table = self.solved_table(name, "model_regulator_dc.sp", fields, "regulator.dat",
                                 fit["vreg_lock"] - fit["vlock"] + low)
        vctrl, vreg = table[list(table)[0]], table["v(vreg)"]
        if not (vreg[0] < fit["vreg_lock"] < vreg[-1]) or np.any(np.diff(vreg) <= 0):
            raise waveform.MeasurementError("regulator does not reach %.1f mV monotonically"
                                            % (fit["vreg_lock"] * 1e3))
        return float(np.interp(fit["vreg_lock"], vreg, vctrl))

    def lock_vctrl(self, fit):
        """VCTRL that puts VREG at the lock point with cal low.

        The regulator's VCTRL and tap inputs differ by a few millivolts of
        offset, worth a few percent of frequency, so the preset is taken from
        a DC sweep of the regulator on the fitted ring load, the same sweep
        as the model bench's, with its repeats for a failed operating point.
        """
        preset = self.regulator_preset(fit, name="regulator")
        self.vctrl_preset = preset
        print("VCTRL preset %.1f mV puts VREG at %.1f mV" % (preset * 1e3, fit["vreg_lock"] * 1e3),
              flush=True)
        return preset

    def trim(self, dcount):
        return model.trim_code(self.ratio, dcount)

    def divider_codes(self):
        codes = bits("na", self.ratio // 4, 2)
        codes.update(bits("nb", self.ratio % 4, 2))
        return codes

    def divider_delay(self, frequency, vreg):
        """Delay from the ph0 edge that the retimer takes to the fdiv edge.

        The clock runs for 2 ns in reset before the releasing reference edge,
        so that the first fdiv edge after it starts from the reset state.  The
        run stops 1.5 reference periods after that edge, past the second fdiv
        edge, which follows the first by N clock periods, one reference period.
        """
        period = 1.0 / frequency
        release = 2.0e-9
        first = 2.3e-9
        stop = first + 1.5 * TREF
        codes = self.divider_codes()
        codes["div_rst_n"] = 1
        fields = dict(preamble=spice.preamble(self.settings), include_divider=spice.include("divider"),
                      ref_start="%.6g" % first, ref_high="%.6g" % (0.5 * TREF - 20e-12), ref_period="%.6g" % TREF,
                      vreg="%.6g" % vreg, clock_start="0.1n", clock_high="%.6g" % (0.5 * period - 25e-12),
                      clock_period="%.6g" % period, stop="%.6g" % stop,
                      codes=code_sources(self.settings, codes, release=release), max_step=self.divider_step)
        table = self.timed("divider", fill("loop_divider.sp", **fields), "divider.dat", stop)
        t = table["time"]
        clock = waveform.crossings(t, table["v(ph0)"], vreg / 2, "rise")
        output = waveform.crossings(t, table["v(fdiv)"], self.vdd / 2, "rise")
        output = output[output > release]
        if output.size < 2:
            raise waveform.MeasurementError("divider gave %d edges after release" % output.size)
        counts = [waveform.cycles_between(clock, a, b) for a, b in zip(output[:-1], output[1:])]
        if any(c != self.ratio for c in counts):
            raise waveform.MeasurementError("divider counted %s, not %d" % (counts, self.ratio))
        prior = clock[np.searchsorted(clock, output[-1]) - 1]
        delay = float(output[-1] - prior)
        self.first_edge = float(output[0] - first)
        print("divider delay from ph0 to fdiv is %.1f ps, first edge %.3f ns after the releasing "
              "reference edge" % (delay * 1e12, self.first_edge * 1e9), flush=True)
        return delay

    def divider_reset_state(self, frequency, vreg):
        """Divider nodes after 2 ns of clocks with its reset held and no reference edge."""
        period = 1.0 / frequency
        stop = 2e-9
        codes = self.divider_codes()
        codes["div_rst_n"] = 0
        fields = dict(preamble=spice.preamble(self.settings), include_divider=spice.include("divider"),
                      ref_start="%.6g" % (2 * stop), ref_high="%.6g" % (0.5 * TREF - 20e-12),
                      ref_period="%.6g" % TREF, vreg="%.6g" % vreg, clock_start="0.1n",
                      clock_high="%.6g" % (0.5 * period - 25e-12), clock_period="%.6g" % period,
                      stop="%.6g" % stop, codes=code_sources(self.settings, codes), max_step=DIVIDER_STEP)
        deck = fill("loop_divider.sp", **fields).replace("\nrun\n", "\nrun\nwrnodev divider_reset.ic\n")
        self.timed("divider_reset", deck, "divider.dat", stop)
        state = loop.read_state((self.workdir / "divider_reset.ic").read_text())
        divider = loop.renamed_state(state, DIVIDER_NODES)
        if divider["fdiv"] > 0.1 * self.vdd:
            raise waveform.MeasurementError("fdiv at %.0f mV with the divider reset" % (divider["fdiv"] * 1e3))
        return divider

    def settle(self, band, trim, fit, delay, step, stop):
        """Settling run with the behavioural ring and divider."""
        vlock = self.lock_vctrl(fit)
        behavioural = fill("loop_behavioural.sp", vdd="%.6g" % self.vdd, v0="%.6g" % fit["v0"],
                           f0="%.6g" % fit["f"][2], f1="%.6g" % fit["f"][1], f2="%.6g" % fit["f"][0],
                           g0="%.6g" % fit["g"][2], g1="%.6g" % fit["g"][1], g2="%.6g" % fit["g"][0],
                           ftarget="%.6g" % self.target, fref="%.6g" % FREF, delay="%.6g" % delay,
                           ratio=self.ratio, offset="%.6g" % (-(1e-9 + step - delay) * FREF),
                           release="%.6g" % (1e-9 + 0.8 * TREF))
        path = self.workdir / "behavioural.sp"
        path.write_text(behavioural)
        # the detector is released on the first reference edge and ignores it,
        # so the loop starts on the second edge with the preset phase error
        codes = dict(enable=1, cal=0, precharge=0, div_rst_n=0)
        codes.update(bits("band", band, 3))
        codes.update(bits("trim", trim, 4))
        codes.update(bits("regcode", 4, 3))
        fields = dict(preamble=spice.preamble(self.settings), include_behavioural=".include %s\n" % path,
                      ref_start="1n", ref_high="%.6g" % (0.5 * TREF - 20e-12), ref_period="%.6g" % TREF,
                      codes=code_sources(self.settings, codes, release=0.5e-9), vctrl="%.6g" % vlock,
                      ticks=edge_ticks(1e-9, TREF, stop), stop="%.6g" % stop,
                      guide=edge_guide(1e-9, TREF, switch_on=1e-9 + TICKED_EDGES * TREF - GUIDE_LEAD))
        state = self.workdir / "settle.ic"
        if state.exists():
            state.unlink()
        table = until_converged("settle", transient_solvers(fit["vreg_lock"]), lambda solver, _: self.stepped(
            "settle", "loop_settle.sp", fields, "settle.dat", stop, SETTLE_STEPS, solver=solver))
        if not state.exists():
            raise spice.SimulationError("settling run wrote no node state")
        self.settled_state = loop.read_state(state.read_text())
        t = table["time"]
        reference = waveform.crossings(t, table["v(ref)"], self.vdd / 2, "rise")
        feedback = waveform.crossings(t, table["v(fdiv)"], self.vdd / 2, "rise")
        feedback = feedback[feedback > 1e-9 + 0.8 * TREF]
        errors = waveform.edge_errors(reference, feedback)
        for k in range(0, errors.size, 10):
            print("settling at %.0f ns with %.1f ps of phase error" % (feedback[k] * 1e9, errors[k] * 1e12),
                  flush=True)
        end = {name: float(table[name][-1]) for name in ("v(vctrl)", "v(vc1)", "v(vreg)")}

        # charge per cycle against phase error near the settled point
        c1 = C1 * self.settings["cspread"]
        c2 = C2 * self.settings["cspread"]
        cycle_errors, charges = loop.cycle_charges(t, table["v(vctrl)"], table["v(vc1)"], c1, c2,
                                                   reference, feedback)
        centre = float(np.mean(errors[-SETTLED_CYCLES:]))
        slope, zero, count = loop.charge_slope(cycle_errors, charges, centre, window=SLOPE_WINDOW)
        print("%d cycles within %.0f ps of the settled %.2f ps: %.2f uA a second of error, no charge at %.2f ps"
              % (count, SLOPE_WINDOW * 1e12, centre * 1e12, slope * 1e6, zero * 1e12), flush=True)
        # the behavioural ring's drift on the start state, from the ignored release edge to the first pulse
        start = (t > 1.2e-9) & (t < feedback[0] - 0.5e-9)
        if np.count_nonzero(start) < 10:
            raise waveform.MeasurementError("too few settling-run samples before the first paired edge")
        vreg = float(np.mean(table["v(vreg)"][start]))
        drift = float(np.polyval(fit["f"], vreg - fit["v0"]) / self.target - 1)
        print("on its start state the behavioural ring runs %+.4f %% off N x fref" % (drift * 100), flush=True)
        near = dict(settled=centre, slope=slope, zero=zero, drift=drift)
        return loop.settled_phase_error(reference, feedback, last=SETTLED_CYCLES), errors, feedback, end, near

    def lock_codes(self, band, trim):
        codes = dict(enable=1, cal=0, precharge=0, div_rst_n=0)
        codes.update(bits("band", band, 3))
        codes.update(bits("trim", trim, 4))
        codes.update(bits("regcode", 4, 3))
        codes.update(bits("fine", 0, 3))
        codes.update(self.divider_codes())
        return codes

    def ring_start(self, band, vreg):
        """Ring, phase and shifter nodes from the ring run at tap 4.

        The ring starts running rather than from rest, because a ring at 0 V
        draws enough charge from VREG in its first 100 ps to kick VCTRL
        through the regulator.  Nodes on VREG are scaled from that run's VREG
        to the start value.
        """
        path = self.workdir / ("ring_b%d_t4.ic" % band)
        if not path.exists():
            raise spice.SimulationError("no node state from the ring run of band %d at tap 4" % band)
        state = loop.read_state(path.read_text())
        scale = vreg / state["ring_supply"]
        for name in state:
            if name.split(".")[0].rstrip("0123456789") in RING_SUPPLIED:
                state[name] *= scale
        return loop.renamed_state(state, RING_NODES)

    def watched(self):
        if self.settled_state is None:
            raise spice.SimulationError("no node state from the settling run")
        return loop.carried_state(self.settled_state, CARRIED, "xskirl.")

    def transistor_run(self, name, band, trim, start, carried, reference, release, stop):
        """Whole PLL on transistors from a given voltage on every node.

        The block nodes in carried, the ring and shifters from the ring run,
        the divider in reset from its own run, and the rail, reference and
        codes at their source values are all held for the operating point,
        which then only solves the devices' inner nodes.  Every node of the
        settled state is read back just before the release.
        """
        loads = "\n".join("Cslice%d ph%d 0 {20f*cspread}" % (k, k) for k in range(8))
        points = [(0.0, 0.0)]
        for edge, following in zip(reference, list(reference[1:]) + [np.inf]):
            high = min(0.5 * TREF, 0.5 * (following - edge))
            points += [(edge - 10e-12, 0.0), (edge + 10e-12, self.vdd),
                       (edge + high - 10e-12, self.vdd), (edge + high + 10e-12, 0.0)]
        codes = self.lock_codes(band, trim)

        # hold rail, reference and codes at their zero-time values
        initial = {"vdd": self.vdd, "refs": 0.0, "ref": 0.0}
        for code, level in codes.items():
            initial[code] = initial[code + "_drive"] = self.vdd if level else 0.0
        initial.update(self.divider_start)
        initial.update(self.ring_start(band, start["v(vreg)"]))
        initial.update(carried)
        nodes = sorted(self.watched())
        fields = dict(preamble=spice.preamble(self.settings), include_top="".join(
                          spice.include(block) for block in ("ring", "divider", "skirl")),
                      ref_points=" ".join("%.6g %.6g" % p for p in points),
                      codes=code_sources(self.settings, codes, release=release), loads=loads,
                      initial="\n".join(".ic v(%s)=%.6g" % item for item in initial.items()),
                      measures="\n".join(".meas tran state%d find v(%s) at=%.6g"
                                         % (k, node, release - 20e-12) for k, node in enumerate(nodes)),
                      stop="%.6g" % stop)
        table = self.stepped(name, "loop_lock.sp", fields, "lock.dat", stop, LOCK_STEPS)
        measured = loop.read_measures(self.last_log.read_text(errors="replace"),
                                      ["state%d" % k for k in range(len(nodes))])
        found = {node: measured["state%d" % k] for k, node in enumerate(nodes)}
        t = table["time"]
        edges = dict(
            reference=waveform.crossings(t, table["v(ref)"], self.vdd / 2, "rise"),
            feedback=waveform.crossings(t, table["v(fdiv)"], self.vdd / 2, "rise"),
            oscillator=waveform.crossings(t, table["v(ph0)"], start["v(vreg)"] / 2, "rise"))
        edges["feedback"] = edges["feedback"][edges["feedback"] > release]
        return table, edges, found

    def lock(self, band, trim, start, early=30e-12, cycles=10):
        """Ten reference cycles on transistors from the settled state.

        A first run finds where the released divider puts its first edge;
        the second places every reference edge after the release that much
        earlier than the feedback edge it will be paired with.
        """
        self.divider_start = self.divider_reset_state(self.target, start["v(vreg)"])
        return self.lock_from(band, trim, start, self.watched(), WARMUP, early, cycles)

    def lock_from(self, band, trim, start, carried, warmup, early, cycles):
        release = warmup + 0.3e-9
        first = warmup + 0.8e-9
        if self.first_edge is None:
            raise spice.SimulationError("no first divider edge from the divider run to end the probe run")
        _, edges, _ = self.transistor_run("lock_probe", band, trim, start, carried, [first], release,
                                          first + self.first_edge + PROBE_MARGIN)
        if edges["feedback"].size < 1:
            raise waveform.MeasurementError("the divider gave no edge after release")
        aligned = edges["feedback"][0] - early
        if aligned - first < 0.3e-9:
            raise waveform.MeasurementError("first feedback edge %.0f ps after the release edge, "
                                            "too early to pair" % ((aligned + early - first) * 1e12))
        reference = [first] + [aligned + k * TREF for k in range(cycles + 1)]
        stop = reference[-1] + 0.3 * TREF
        table, edges, found = self.transistor_run("lock", band, trim, start, carried, reference,
                                                  release, stop)
        # The detector's flip-flops are held in reset until the release, so only
        # its outputs are compared with the running state of the settling run.
        outputs = {owner: block for owner, block in CARRIED.items() if owner != "xpfd"}
        worst = loop.departures(self.watched(), found, outputs, "xskirl.")
        for block, (departure, node) in sorted(worst.items()):
            print("at release the %s is within %.2f mV of its settled state (worst node %s)"
                  % (block, departure * 1e3, node), flush=True)
        t = table["time"]
        judged = edges["reference"][edges["reference"] > first + 0.1e-9]
        feedback = edges["feedback"]
        counts = loop.count_errors(judged, feedback, edges["oscillator"], self.ratio, cycles)

        # ring frequency on the start state, from the release to the first edge that the pump acts on
        vctrl = np.interp([release, judged[0]], t, table["v(xskirl.vctrl)"])
        if abs(vctrl[1] - vctrl[0]) > START_HOLD:
            raise waveform.MeasurementError("VCTRL moved %.2f mV before the first paired reference edge"
                                            % ((vctrl[1] - vctrl[0]) * 1e3))
        drift = loop.start_drift(edges["oscillator"], release, judged[0], self.target)
        print("on its start state the transistor ring runs %+.4f %% off N x fref" % (drift * 100), flush=True)
        c1 = C1 * self.settings["cspread"]
        c2 = C2 * self.settings["cspread"]
        charge = loop.filter_charge(t, table["v(xskirl.vctrl)"], table["v(xskirl.vc1)"], c1, c2,
                                    judged[:cycles + 1] - 50e-12)
        signs = loop.sign_errors(judged, feedback, charge, cycles)
        errors = feedback[:cycles] - judged[:cycles]
        for k in range(cycles):
            print("transistor cycle %d with %.1f ps of phase error and %.2f fC into the filter"
                  % (k, errors[k] * 1e12, (charge[k + 1] - charge[k]) * 1e15), flush=True)
        power = waveform.average_power(t, table["i(Vdd)"], self.vdd, judged[0], judged[cycles])
        settled = loop.settled_phase_error(judged, feedback, last=10)
        return counts, signs, power, settled, (feedback[:cycles], errors, drift)
