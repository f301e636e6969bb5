"""Skirl noise bench"""

import csv
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np
from scipy import constants

from skirl import model, modelbench, spice, waveform
from skirl.loop import read_state
from skirl.pump import nodeset_lines
from skirl.corner import FREF, TREF, Corner, bits, code_sources, fill, until_converged
from skirl.waveform import MeasurementError

RATIO = 14
PHASES = 8

# Charge kicks into n0, about 0.2 % of the node's swing charge each. At tt
# n0 swings 501 mV on 45 to 56 fF (AC runs of the first frozen point with n0
# stepped over its swing and the other ring nodes held), about 24 fC.  Kicks
# alternate between a source from ground and one from VREG, because an NMOS
# noise current takes its charge from ground and a PMOS one from VREG, and
# the regulator's answer to the charge is part of each one's sensitivity.
KICKS = 40
KICK_CHARGE = 0.05e-15
KICK_WIDTH = 6e-12
# The fit takes only the edges from KICK_SETTLE after a kick to the next
# kick, so the kicks are two cycles and 1 / KICKS apart, which also steps each
# kind of kick through the cycle in 2 / KICKS. One cycle apart moved the
# sensitivities at ss by 1.3 rad/pC rms, against 0.2 to 0.3 at tt.
KICK_SPACING = 2 + 1.0 / KICKS
# VREG settles from its operating point within about 4 ns at ss
KICK_LEAD = 5.5e-9
KICK_FIT_START = 4.5e-9
KICK_SETTLE = 0.6
# Maximum steps of the lead, still and kick runs, tried in turn. Against a
# 0.7 ps run the ISF's rms moves by at most 0.8 % at 1 and 1.5 ps, and by
# 1.4 % at 2 ps (CI decks of bebe725 at tt, schematic). Against 1.5 ps,
# jitter_rms_ps moves by at most 0.2 % at 2 ps at tt, ss and ff, while at
# 3 ps the ISF's rms rose by 30 % at ff and jitter_rms_ps by 3.3 %.
ISF_STEPS = ("2p", "1.5p", "1p")

# frozen bias points, a quarter of a stage delay apart
BIAS_POINTS = 4
NOISE_SWEEP = "dec 3 1k 10g"

# supply ripple, 10 mV pk-pk at 20 MHz
RIPPLE_HZ = 20e6
RIPPLE_PP = 10e-3
RIPPLE_SETTLE = 6e-9
# From 3 to 5 ps the ring's ripple gain moves by at most 0.8 % at tt, ss and ff
# (noise bench on bf798d7 against the CI run of bebe725, schematic).
RIPPLE_STEPS = ("5p", "3p")
DIVIDER_EDGES = 5
# From 1 to 2 ps the divider's ripple delay gain moves by at most 1.8 % and its
# delay by at most 0.3 ps at tt, ss and ff (the same runs). The probe takes the
# same step, so that the reference edges sit on the divider run's own edge.
DIVIDER_STEP = "2p"

# Clock the divider for 2 ns in reset before its release and the releasing
# reference edge, as the loop bench does. Released 0.2 ns after a uic start,
# it counted 15 cycles in its first period at ff.
DIVIDER_RELEASE = 2.0e-9
DIVIDER_FIRST_REFERENCE = 2.3e-9
DIVIDER_FIRST_HIGH = 0.75e-9
# The first fdiv edge comes 1.565 to 1.600 ns after the releasing edge at ff,
# tt and ss, and a run takes the same time points up to its stop whatever the
# stop, so the probe ends 0.4 ns after the latest of them.
DIVIDER_PROBE_STOP = DIVIDER_FIRST_REFERENCE + 2.0e-9
# Run the release once, up to 70 ps before the twelfth clock rise, in the
# clock's low phase and about 0.4 ns before the first fdiv edge, and start the
# probe and the ripple run from its last state. Both are then the same deck up
# to the probe's fdiv edge, as when each ran from zero. The releasing reference
# pulse falls before that state is saved.
DIVIDER_LEAD_CYCLES = 12
DIVIDER_LEAD_EARLY = 70e-12

FILTER_SCALES = (1.0, 1.5, 2.0, 3.0, 4.0)
SPECTRUM = np.logspace(3, 9, 241)

ESTIMATE = ("an estimate from simulated sensitivities and device noise (impulse sensitivity "
            "from charge kicks and .noise at frozen bias points), carried through the model")


# ASCII raw files of ngspice noise runs

def read_noise(path):
    """Frequency and every vector of an ASCII noise raw file, as a dict."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasurementError("%s: no noise data written" % path.name)
    text = path.read_text(errors="replace")
    head, marker, body = text.partition("\nValues:\n")
    counts = dict(re.findall(r"^No\. (Variables|Points):\s*(\d+)", head, re.M))
    if not marker or len(counts) != 2:
        raise MeasurementError("%s: not an ASCII raw file" % path.name)
    variables, points = int(counts["Variables"]), int(counts["Points"])
    listing = head.partition("\nVariables:\n")[2].splitlines()
    names = [line.split()[1] for line in listing[:variables] if len(line.split()) >= 2]
    try:
        values = np.array(body.split(), dtype=float)
    except ValueError:
        raise MeasurementError("%s: garbled values" % path.name) from None
    if len(names) != variables or points < 2 or values.size != points * (variables + 1):
        raise MeasurementError("%s: garbled noise data" % path.name)
    table = values.reshape(points, variables + 1)[:, 1:]
    vectors = {name: table[:, k] for k, name in enumerate(names)}
    if names[0] != "frequency" or "onoise_spectrum" not in vectors:
        raise MeasurementError("%s: no noise spectrum" % path.name)
    return vectors


def device_noise(vectors, keep):
    """Total and flicker output PSD of every device whose name passes keep."""
    devices = {}
    for name in vectors:
        if name.startswith("onoise_") and name + "_1overf" in vectors:
            device = name[len("onoise_"):]
            if keep(device):
                devices[device] = (vectors[name], vectors[name + "_1overf"])
    return devices


def summed(vectors, keep):
    devices = device_noise(vectors, keep)
    if not devices:
        raise MeasurementError("no device noise passes the selection")
    total = sum(d[0] for d in devices.values())
    flicker = sum(d[1] for d in devices.values())
    return total, flicker


def at(frequency, values, f):
    """Log-log interpolation of a PSD."""
    return float(np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(values, 1e-300)))))


def ring_role(device):
    """Device role at its node, the same for every stage and both sides."""
    role = re.sub(r"xstage\d+\.|xbuffer\d+\.", "", device)
    return role.replace("mainn", "mainp").replace("latchn", "latchp").replace("outn_", "outp_")


# impulse sensitivity from kicks

def cycle_numbers(edges, start, period):
    """Whole cycle count of every edge of one set, counted from start.

    The count must not follow the edges' own time shifts, so every edge
    counts one cycle; a missing or extra edge is an error.
    """
    if edges.size == 0:
        raise MeasurementError("an edge set is empty")
    steps = np.round(np.diff(edges) / period)
    if np.any(steps != 1):
        raise MeasurementError("an edge set skips or repeats a cycle")
    return np.arange(edges.size) + np.floor((edges[0] - start) / period + 0.5)


def kick_steps(edge_sets, reference_sets, kicks, period, settle):
    """Time shift of the edges that each kick leaves behind.

    Each edge is compared with the same edge of a run without kicks, so the
    start-up settling and any drift of VCTRL drop out.  The differences are
    fitted as a step at every kick; edges within settle periods after a kick
    are left out while the amplitude recovers.
    """
    kicks = np.asarray(kicks, dtype=float)
    if len(edge_sets) != len(reference_sets) or not edge_sets:
        raise MeasurementError("kicked and reference runs have different edge sets")
    rows, shifts = [], []
    for edges, reference in zip(edge_sets, reference_sets):
        edges = np.asarray(edges, dtype=float)
        reference = np.asarray(reference, dtype=float)
        if edges.size != reference.size or edges.size == 0:
            raise MeasurementError("kicked and reference runs have %d and %d edges in a set"
                                   % (edges.size, reference.size))
        difference = edges - reference
        if np.any(np.abs(difference) > period / 4):
            raise MeasurementError("a kicked edge is more than a quarter period from its reference")
        for t, shift in zip(edges, difference):
            since = t - kicks
            if np.any((since > 0) & (since < settle * period)):
                continue
            rows.append(np.concatenate(([1.0], since > 0)))
            shifts.append(shift)
    rows = np.array(rows)
    if rows.shape[0] < rows.shape[1] + 8:
        raise MeasurementError("%d edges are too few for %d kicks" % (rows.shape[0], kicks.size))
    after = rows[:, 1:]
    if np.any(after.sum(axis=0) == 0) or np.any(after.sum(axis=0) == after.shape[0]):
        raise MeasurementError("a kick has no measured edge before or after it")
    solution, *_ = np.linalg.lstsq(rows, np.array(shifts), rcond=None)
    return solution[1:]


def impulse_sensitivity(rising, edge_sets, reference_sets, kicks, charge, period, settle=KICK_SETTLE):
    """Kick phase (cycles after a rising edge of the kicked node) and sensitivity (rad/C).

    A phase advance is positive, so a kick that moves later edges earlier has
    a positive sensitivity.
    """
    if not charge:
        raise MeasurementError("kick charge must not be zero")
    rising = np.sort(np.asarray(rising, dtype=float))
    shifts = kick_steps(edge_sets, reference_sets, kicks, period, settle)
    before = np.searchsorted(rising, kicks) - 1
    if np.any(before < 0):
        raise MeasurementError("a kick comes before the first rising edge")
    phase = np.mod((kicks - rising[before]) / period, 1.0)
    sensitivity = -2 * np.pi * shifts / period / charge
    return phase, sensitivity


def pull_up(role):
    """PMOS roles, whose noise current is taken from VREG."""
    return role.endswith("_p")


def ring_phase_noise(f, isf_phase, isf, sample_phase, white, flicker, nodes=PHASES, supply_isf=None):
    """Free-running one-sided phase PSD (rad^2/Hz) of a ring of equal nodes.

    white maps each device role to its white current PSD (A^2/Hz) at the
    sample phases, flicker to its flicker PSD at the sample phases (rows) and
    the frequencies f (columns).  White noise adds as the mean of h^2 S over
    the cycle; flicker is upconverted by the mean of h sqrt(S), role by role.
    supply_isf, as (phase, sensitivity), serves the PMOS roles when given.
    """
    f = np.asarray(f, dtype=float)
    grid = (np.arange(256) + 0.5) / 256
    if len(isf_phase) < 8 or len(sample_phase) < 4:
        raise MeasurementError("too few kicks or bias points for a cycle")
    ground = np.interp(grid, isf_phase, isf, period=1.0)
    supply = ground
    if supply_isf is not None:
        if len(supply_isf[0]) < 8:
            raise MeasurementError("too few supply kicks for a cycle")
        supply = np.interp(grid, supply_isf[0], supply_isf[1], period=1.0)
    white_sum = 0.0
    flicker_sum = np.zeros_like(f)
    for role, samples in white.items():
        h = supply if pull_up(role) else ground
        psd = np.interp(grid, sample_phase, samples, period=1.0)
        white_sum += np.mean(h ** 2 * psd)
        slow = np.asarray(flicker[role], dtype=float)
        root = np.array([np.interp(grid, sample_phase, np.sqrt(slow[:, k]), period=1.0)
                         for k in range(f.size)])
        flicker_sum += np.mean(h * root, axis=1) ** 2
    return nodes * (white_sum + flicker_sum) / (2 * np.pi * f) ** 2


# ripple measurements

def tone_fit(t, values, frequency, slope=True):
    """Complex amplitude of a tone in samples, beside an offset and, if asked, a slope."""
    t = np.asarray(t, dtype=float)
    values = np.asarray(values, dtype=float)
    if t.size < 4 or t.shape != values.shape:
        raise MeasurementError("a tone fit needs four or more samples")
    w = 2 * np.pi * frequency
    columns = [np.ones_like(t), np.cos(w * t), np.sin(w * t)]
    if slope:
        columns.append(t - t.mean())
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError("samples cannot tell the tone from an offset or a slope")
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    return complex(solution[1], -solution[2])


def phase_modulation(edge_sets, frequency, period):
    """Edge time modulation (complex, s) common to every edge set.

    Each set is an edge sequence of its own offset; the modulation is
    A cos(wt) + B sin(wt), returned as A - jB, the phasor of the delay.
    """
    rows, times = [], []
    start = min(np.min(e) for e in edge_sets)
    w = 2 * np.pi * frequency
    for index, edges in enumerate(edge_sets):
        edges = np.asarray(edges, dtype=float)
        for cycle, t in zip(cycle_numbers(edges, start, period), edges):
            row = np.zeros(len(edge_sets) + 4)
            row[index] = 1.0
            row[len(edge_sets):] = [cycle, np.cos(w * t), np.sin(w * t), cycle ** 2]
            rows.append(row)
            times.append(t)
    rows = np.array(rows)
    if rows.shape[0] < rows.shape[1] + 8:
        raise MeasurementError("too few edges for a phase modulation")
    solution, *_ = np.linalg.lstsq(rows, np.array(times), rcond=None)
    return complex(solution[len(edge_sets) + 1], -solution[len(edge_sets) + 2])


def ripple_tie(loop, ring_gain, delay_gain, ripple, frequency=RIPPLE_HZ):
    """Closed-loop output TIE, pk-pk (s), for ripple of peak phasor ripple (V).

    ring_gain is the free-running output phase per volt (rad/V, advance
    positive) and delay_gain the feedback-path delay per volt (s/V).
    """
    f = np.array([frequency])
    phase = (ring_gain * loop.transfer("oscillator", f)[0]
             + delay_gain * loop.transfer("delay", f)[0]) * ripple
    return float(2 * abs(phase) / (2 * np.pi * FREF * loop.ratio))


def run_folder(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(spice.ROOT))
    except ValueError:
        return str(path)


def flicker_corner(f, psd, white):
    """Offset below which the phase noise is more than twice its white part."""
    above = np.nonzero(psd > 2 * white)[0]
    return float(f[above[-1]]) if above.size else float(f[0])


def worst_corner(jitter):
    """Corner and value of the largest jitter in a {corner: value} map."""
    if not jitter:
        raise MeasurementError("no corner to compare")
    for corner, value in jitter.items():
        if not np.isfinite(value):
            raise MeasurementError("corner %s has no finite figure" % corner)
    corner = max(jitter, key=lambda c: jitter[c])
    return corner, jitter[corner]


def filter_table(paths):
    """Worst corner of every scaled filter, from each corner's filters.csv."""
    rows = {}
    for path in paths:
        path = pathlib.Path(path)
        if not path.exists():
            raise MeasurementError("%s does not exist" % path)
        with path.open() as handle:
            for row in csv.DictReader(handle):
                try:
                    key = float(row["scale"])
                    rows.setdefault(key, {})[row["corner"]] = float(row["jitter_ps"])
                except (KeyError, ValueError):
                    raise MeasurementError("%s: garbled row %r" % (path.name, row)) from None
    if not rows:
        raise MeasurementError("no filter rows")
    return {scale: worst_corner(by_corner) for scale, by_corner in sorted(rows.items())}


def point_guess(state, volts, vreg):
    """First guess of a frozen point's operating point from another point's node state.

    The held ring nodes and their sense outputs are left to their sources,
    and every buffer output is set where its inverter drives it.
    """
    if len(volts) != PHASES:
        raise MeasurementError("a frozen point holds %d nodes, not %d" % (len(volts), PHASES))
    guess = {name: v for name, v in state.items() if not re.fullmatch(r"(n|sense)\d", name)}
    guess.update({"ph%d" % k: 0.0 if v > vreg / 2 else vreg for k, v in enumerate(volts)})
    return guess


# transistor runs

class NoiseCorner(Corner):

    def __init__(self):
        super().__init__(RATIO)
        self.ring_steps = modelbench.RING_STEPS

    def ring_codes(self, band):
        codes = dict(enable=1, cal=0, precharge=0)
        codes.update(bits("band", band, 3))
        codes.update(bits("regcode", 4, 3))
        return codes

    @staticmethod
    def buffers():
        return "\n".join("Xbuffer%d n%d ph%d vreg 0 phase_buffer\nCload%d ph%d 0 {20f*cspread}"
                         % (k, k, k, k, k) for k in range(PHASES))

    def rippled_codes(self, codes, release=None):
        """Code inputs through 1 kOhm from the rippled rail, as the logic on it drives them."""
        lines = []
        for name, level in codes.items():
            if name == "div_rst_n" and release is not None:
                lines.append("B%s %s_drive 0 v=v(vdd)*min(max((time-%.6g)/25p, 0), 1)"
                             % (name, name, release))
            elif level:
                lines.append("V%s vdd %s_drive 0" % (name, name))
            else:
                lines.append("V%s %s_drive 0 0" % (name, name))
            lines.append("R%s %s_drive %s 1k" % (name, name, name))
        return "\n".join(lines)

    def ripple_source(self, origin=0.0):
        if origin:
            return "Vdd vdd 0 sin({vdd} %.6g %.6g 0 0 %.10g)" % (RIPPLE_PP / 2, RIPPLE_HZ,
                                                              360.0 * RIPPLE_HZ * origin)
        return "Vdd vdd 0 sin({vdd} %.6g %.6g)" % (RIPPLE_PP / 2, RIPPLE_HZ)

    def ring_transient(self, name, band, vctrl, vreg, stop, steps, kicks="", ripple=False, start=None, origin=0.0,
                       save=None):
        """Ring run at the first maximum step that gets through.

        A kick that lands on a fast edge can stall Newton, so a stalled run
        is repeated with the next smaller maximum step.  A run given a start
        state begins from it at time origin, and its table is on the time of
        the run that saved the state.
        """
        if start is None:
            initial = ".ic v(vctrl)=%.6g v(vc1)=%.6g v(n0)=0 v(n4)=%.6g" % (vctrl, vctrl, vreg)
        elif not (self.workdir / start).exists():
            raise MeasurementError("%s: no start state %s" % (name, start))
        else:
            initial = ".include %s" % start
        codes = self.ring_codes(band)
        fields = dict(preamble=spice.preamble(self.settings), include_ring=spice.include("ring"),
                      vdd_source=self.ripple_source() if ripple else "Vdd vdd 0 {vdd}",
                      codes=self.rippled_codes(codes) if ripple else code_sources(self.settings, codes),
                      buffers=self.buffers(), kicks=kicks, initial=initial,
                      stop="%.6g" % (stop - origin), data=name + ".dat")
        for attempt, step in enumerate(steps):
            deck = fill("noise_ring.sp", max_step=step, **fields)
            if save:
                deck = deck.replace("\nrun\n", "\nrun\nwrnodev %s\n" % save)
            try:
                table = self.timed("%s_%d" % (name, attempt), deck, name + ".dat", stop - origin)
            except spice.SimulationError as error:
                if "timestep too small" not in str(error).lower() or attempt == len(steps) - 1:
                    raise
                print("%s stalled at a %s maximum step, repeating with %s" % (name, step, steps[attempt + 1]),
                      flush=True)
                continue
            table["time"] = table["time"] + origin
            return table

    def kicks(self, period, origin=0.0):
        """Triangular current pulses into n0, each two cycles and a fraction after the last.

        Even kicks come from ground and odd kicks from VREG, so each kind
        covers the cycle in steps of 2 / KICKS.
        """
        times = KICK_LEAD + np.arange(KICKS) * KICK_SPACING * period
        shifted = times - origin
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        sources = []
        for name, start in (("ground", "0"), ("vreg", "vreg")):
            points = ["0 0"]
            for t in shifted[0 if name == "ground" else 1::2]:
                points.append("%.9g 0 %.9g %.6g %.9g 0" % (t - KICK_WIDTH / 2, t, peak, t + KICK_WIDTH / 2))
            sources.append("Ikick_%s %s n0 pwl(%s)" % (name, start, " ".join(points)))
        return times, "\n".join(sources)

    def isf(self, band, vctrl, vreg):
        """Kick run and a run without kicks from the same start."""
        period = 1.0 / self.target
        times, kicks = self.kicks(period, origin=KICK_FIT_START)
        stop = times[-1] + 4 * period

        # Run the settling lead once, and start both runs from its last state,
        # which they share exactly up to the first kick.
        self.ring_transient("lead", band, vctrl, vreg, KICK_FIT_START, ISF_STEPS, save="lead.ic")
        runs = dict(start="lead.ic", origin=KICK_FIT_START)
        reference = self.ring_transient("still", band, vctrl, vreg, stop, ISF_STEPS, **runs)
        table = self.ring_transient("isf", band, vctrl, vreg, stop, ISF_STEPS, kicks=kicks, **runs)
        level = float(np.mean(reference["v(vreg)"][reference["time"] > KICK_FIT_START])) / 2
        runs = []
        for run in (table, reference):
            t = run["time"]
            rising = [waveform.crossings(t, run["v(n%d)" % k], level, "rise") for k in range(PHASES)]
            falling = [waveform.crossings(t, run["v(n%d)" % k], level, "fall") for k in range(PHASES)]
            runs.append((rising, [e[e > KICK_FIT_START] for e in rising + falling]))
        (rising, sets), (still_rising, still_sets) = runs
        lead = still_rising[0][(still_rising[0] > KICK_FIT_START) & (still_rising[0] < times[0])]
        if lead.size < 3:
            raise MeasurementError("too few ring cycles before the first kick")
        measured = float(np.mean(np.diff(lead)))
        phase, sensitivity = impulse_sensitivity(rising[0], sets, still_sets, times, KICK_CHARGE, measured)
        swing = float(np.ptp(reference["v(n0)"][reference["time"] > KICK_FIT_START]))
        return dict(table=reference, period=measured, phase=phase[0::2], isf=sensitivity[0::2],
                    supply=(phase[1::2], sensitivity[1::2]), rising=still_rising, level=level, lead=lead,
                    swing=swing)

    def frozen_points(self, isf):
        """Ring states at BIAS_POINTS times a quarter stage apart, and each node's phase there.

        Each bias point is frozen by holding all eight ring nodes at their
        voltages from the run without kicks at that time, and letting every
        other node find its operating point.
        """
        table, period = isf["table"], isf["period"]
        t = table["time"]
        origin = isf["lead"][-2]
        lags = []
        for k in range(PHASES):
            edges = isf["rising"][k]
            edges = edges[edges > origin - period]
            lags.append(np.mod(edges[0] - origin, period))
        points = []
        for j in range(BIAS_POINTS):
            time = origin + j * period / (PHASES * BIAS_POINTS)
            volts = [float(np.interp(time, t, table["v(n%d)" % k])) for k in range(PHASES)]
            phases = [float(np.mod((time - origin - lags[k]) / period, 1.0)) for k in range(PHASES)]
            points.append((volts, phases))
        return points

    def ring_noise(self, band, vctrl, vreg, points):
        """Noise into every held ring node and into VREG at each bias point.

        Every .noise analysis solves its own operating point, which from the
        default start takes about a thousand Newton iterations of gmin
        stepping.  The first point is therefore solved once, and each point's
        deck is seeded with that state and with every buffer output where its
        inverter drives it, which converges in a few iterations.
        """
        seeds = (".nodeset v(vreg)=%.6g" % vreg,)

        def fields(volts, analyses, start=""):
            holds = "\n".join("Vhold%d n%d 0 %.6g\nHsense%d sense%d 0 Vhold%d 1" % (k, k, v, k, k, k)
                              for k, v in enumerate(volts))
            return dict(preamble=spice.preamble(self.settings), include_ring=spice.include("ring"),
                        codes=code_sources(self.settings, self.ring_codes(band)), buffers=self.buffers(),
                        vctrl="%.6g" % vctrl, holds=holds, start=start, analyses="\n".join(analyses))

        # solve the first point
        self.converged("points_op", "noise_points.sp", fields(points[0][0], ["op", "wrnodev points_op.ic"]), seeds)
        path = self.workdir / "points_op.ic"
        if not path.exists():
            raise MeasurementError("the operating point run wrote no node state")
        state = read_state(path.read_text())

        # noise at every point
        groups = []
        for j, (volts, _) in enumerate(points):
            guess = point_guess(state, volts, vreg)
            analyses = []
            files = ["point%d_node%d.raw" % (j, k) for k in range(PHASES)] + ["point%d_vreg.raw" % j]
            for plot, (node, raw) in enumerate(zip(["sense%d" % k for k in range(PHASES)] + ["vreg"], files)):
                analyses += ["noise v(%s) vnoise_in %s 1" % (node, NOISE_SWEEP), "setplot noise%d" % (2 * plot + 1),
                             "write %s" % raw]
            self.converged("points%d" % j, "noise_points.sp", fields(volts, analyses, nodeset_lines(guess)),
                           seeds)
            groups.append([read_noise(self.workdir / raw) for raw in files])
        return groups

    def converged(self, name, template, fields, seeds=(), seeds_first=False):
        """Run a noise deck, repeated with node seeds and then with shunts while its operating point fails.

        KLU breaks .noise, so the kit inverters' singular operating points are
        met with seeds and with rshunt instead of another solver.  The current
        noise of 1 GOhm, 4 fA/rtHz, is far below that of any device it shunts.
        """
        plain = ("",)
        lines = (tuple(seeds) + plain if seeds_first else plain + tuple(seeds)) \
            + (".options rshunt=1e12", ".options rshunt=1e9")
        labels = [(line, line or "no node seeds") for line in lines]
        return until_converged(name, labels, lambda solver, attempt: self.simulate(
            "%s_%d" % (name, attempt), fill(template, solver=solver, **fields)),
            failures=("op failed", "operating point", "timestep too small"))

    def simulate(self, name, deck):
        """Run a deck that writes its own files, counting its CPU time."""
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        log = spice.run(deck, name, self.workdir)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        print("%s took %.0f s of CPU" % (name, self.cpu[name]), flush=True)
        return log

    def pump_noise(self, trim, vctrl):
        """Noise into VCTRL with both pump sources on and with both idle, and the filter resistor."""
        states = dict(on=(1, 1), idle=(0, 0))
        codes = dict(enable=1, cal=0, precharge=0)
        codes.update(bits("trim", trim, 4))
        codes.update(bits("regcode", 4, 3))
        lines = []
        plot = 1
        for state in ("on", "idle"):
            up, down = states[state]
            lines += ["alter vup dc = %.6g" % (self.vdd * up), "alter vupb dc = %.6g" % (self.vdd * (1 - up)),
                      "alter vdn dc = %.6g" % (self.vdd * down), "alter vdnb dc = %.6g" % (self.vdd * (1 - down)),
                      "noise v(sense) vnoise_in %s 1" % NOISE_SWEEP, "setplot noise%d" % plot,
                      "write pump_%s.raw" % state]
            plot += 2
        lines += ["noise v(rfront) vnoise_in %s 1" % NOISE_SWEEP, "setplot noise%d" % plot,
                  "write resistor.raw"]
        fields = dict(preamble=spice.preamble(self.settings), codes=code_sources(self.settings, codes),
                      vctrl="%.6g" % vctrl, analyses="\n".join(lines))
        # Seed the replica first, because the unseeded operating point fails at ff
        # after about 47 s of gmin and source stepping (CI deck of bebe725).
        self.converged("pump", "noise_pump.sp", fields,
                       (".nodeset v(xpump.rep)=%.6g v(xpump.match)=%.6g" % (vctrl, vctrl),), seeds_first=True)
        return [read_noise(self.workdir / n) for n in ("pump_on.raw", "pump_idle.raw", "resistor.raw")]

    def divider_period(self):
        """Clock period as the deck prints it, so that a later start keeps the clock's phase."""
        return float("%.6g" % (1.0 / self.target))

    def divider_origin(self):
        return 0.1e-9 + DIVIDER_LEAD_CYCLES * self.divider_period() - DIVIDER_LEAD_EARLY

    def divider_ripple(self, name, vctrl, vreg, trim, stop, pulses, start=None, origin=0.0, save=None):
        """Divider and detector run on the rippled rail, with a reference pulse at each (edge, high).

        A run given a start state begins from it at time origin, with its
        sources moved to that time, and its table is on the time of the run
        that saved the state.
        """
        if start is not None and not (self.workdir / start).exists():
            raise MeasurementError("%s: no start state %s" % (name, start))
        period = self.divider_period()
        codes = self.divider_codes()
        codes.update(bits("trim", trim, 4))
        codes["div_rst_n"] = 1
        # Round each corner to six digits on the time of a run from zero, as the
        # reference was always written, so that a later start keeps its edges.
        points = [(0.0, 0.0)]
        for edge, high in pulses:
            if edge - 10e-12 <= origin:
                raise MeasurementError("%s: a reference edge at %.3f ns comes before the start at %.3f ns"
                                       % (name, edge * 1e9, origin * 1e9))
            corners = [(edge - 10e-12, 0.0), (edge + 10e-12, self.vdd),
                       (edge + high - 10e-12, self.vdd), (edge + high + 10e-12, 0.0)]
            points += [(float("%.6g" % time) - origin, level) for time, level in corners]
        if not pulses:
            points.append((stop - origin, 0.0))
        clock_start = 0.1e-9 if start is None else 0.1e-9 + DIVIDER_LEAD_CYCLES * period - origin
        # Start from zero with uic, and from a saved state through an operating
        # point that holds every node, because under uic the device charges
        # do not follow the saved node voltages and the nodes jump.
        if start is None:
            initial, mode = ".ic v(vctrl)=%.6g v(vc1)=%.6g" % (vctrl, vctrl), "uic"
        else:
            initial, mode = ".include %s" % start, ""
        release = DIVIDER_RELEASE if start is None else None
        fields = dict(preamble=spice.preamble(self.settings), include_divider=spice.include("divider"),
                      vdd_source=self.ripple_source(origin), codes=self.rippled_codes(codes, release=release),
                      ref_points=" ".join("%.10g %.6g" % p for p in points), vreg="%.6g" % vreg,
                      clock_start="%.10g" % clock_start, clock_high="%.6g" % (0.5 * period - 25e-12),
                      clock_period="%.6g" % period, initial=initial, start=mode, stop="%.10g" % (stop - origin),
                      max_step=DIVIDER_STEP, data="divider.dat")
        deck = fill("noise_divider.sp", **fields)
        if save:
            deck = deck.replace("\nrun\n", "\nrun\nwrnodev %s\n" % save)
        table = self.timed(name, deck, "divider.dat", stop - origin)
        table["time"] = table["time"] + origin
        return table

    def delay_noise(self, vreg, ref_level, fdiv_level):
        analyses = []
        files = {}
        plot = 1
        for label, node in (("shifter", "xshift.xa"), ("reference", "xpfd.uclkb"), ("feedback", "xpfd.dclkb")):
            analyses += ["noise v(%s) vnoise_in %s 1" % (node, NOISE_SWEEP), "setplot noise%d" % plot,
                         "write delay_%s.raw" % label]
            files[label] = "delay_%s.raw" % label
            plot += 2
        fields = dict(preamble=spice.preamble(self.settings), vreg_half="%.6g" % (vreg / 2),
                      ref_level="%.6g" % ref_level, fdiv_level="%.6g" % fdiv_level, analyses="\n".join(analyses))
        self.converged("delay", "noise_delay.sp", fields)
        return {label: read_noise(self.workdir / name) for label, name in files.items()}


# bench

def onto(frequency, psd, f=SPECTRUM):
    """A PSD from a .noise grid on the model's grid, log-log."""
    return np.exp(np.interp(np.log(f), np.log(frequency), np.log(np.maximum(psd, 1e-300))))


def ring_sources(noise, points, f_out):
    """White and flicker current PSD of every ring role at every sample phase."""
    phases, white, flicker = [], {}, {}
    for group, (_, node_phases) in zip(noise, points):
        for k in range(PHASES):
            vectors = group[k]
            frequency = vectors["frequency"]
            roles = {}
            for device, (total, slow) in device_noise(vectors, lambda d: "xring." in d or "xbuffer" in d).items():
                role = ring_role(device)
                previous = roles.get(role, (0.0, 0.0))
                roles[role] = (previous[0] + total, previous[1] + slow)
            if not roles:
                raise MeasurementError("no ring device in the noise of node %d" % k)
            phases.append(node_phases[k])
            for role, (total, slow) in roles.items():
                white.setdefault(role, []).append(max(at(frequency, total - slow, f_out), 0.0))
                flicker.setdefault(role, []).append(onto(frequency, slow))
    return (np.array(phases), {r: np.array(v) for r, v in white.items()},
            {r: np.array(v) for r, v in flicker.items()})


def joined(lead, table):
    """A run's table after the lead run's table, up to the time at which the run starts."""
    if set(lead) != set(table):
        raise MeasurementError("the lead and later runs wrote different vectors")
    # allow a short first step, as a uic run writes its first point after its start
    gap = table["time"][0] - lead["time"][-1]
    if not 0 <= gap < 1e-13:
        raise MeasurementError("the lead run ends at %.6g s, not where the later run starts"
                               % lead["time"][-1])
    keep = lead["time"] < table["time"][0] - 1e-18
    return {name: np.concatenate((lead[name][keep], table[name])) for name in table}


def edge_sets(table, names, level, start):
    t = table["time"]
    sets = []
    for name in names:
        for edge in ("rise", "fall"):
            edges = waveform.crossings(t, table[name], level, edge)
            sets.append(edges[edges > start])
    return sets


def paired(edges, near, window):
    """The first edge within window after each time in near."""
    edges = np.asarray(edges, dtype=float)
    out = []
    for t in near:
        found = edges[(edges >= t - 20e-12) & (edges < t + window)]
        if not found.size:
            raise MeasurementError("no edge within %.0f ps after %.3f ns" % (window * 1e12, t * 1e9))
        out.append(found[0])
    return np.array(out)


def integrated(vectors):
    f = vectors["frequency"]
    return float(np.trapezoid(vectors["onoise_spectrum"], f))


def run():
    corner = NoiseCorner()
    settings = corner.settings
    name = settings["corner"]
    print("noise bench at %s, dividing by %d" % (name, RATIO), flush=True)

    # calibration picks
    band = corner.pick_band()
    fit = corner.fit_ring(band)
    trim = corner.trim(fit["dcount"])
    vreg = fit["vreg_lock"]
    vctrl = corner.lock_vctrl(fit)
    f_out = corner.target
    kvco = float(np.polyval(np.polyder(fit["f"]), vreg - fit["v0"]))
    print("band %d, trim %d, lock point VCTRL %.1f mV, VREG %.1f mV, local Kvco %.2f GHz/V"
          % (band, trim, vctrl * 1e3, vreg * 1e3, kvco / 1e9), flush=True)

    # ring impulse sensitivity
    isf = corner.isf(band, vctrl, vreg)
    print("ring period %.2f ps, n0 swing %.0f mV, ISF from %d kicks of %.3f fC, half from ground, half from VREG"
          % (isf["period"] * 1e12, isf["swing"] * 1e3, KICKS, KICK_CHARGE * 1e15), flush=True)
    for x, h, y, g in zip(isf["phase"], isf["isf"], *isf["supply"]):
        print("  kick from ground at %.3f cycle: %.4g rad/fC, from VREG at %.3f cycle: %.4g rad/fC"
              % (x, h * 1e-15, y, g * 1e-15))

    # ring device noise at frozen bias points
    points = corner.frozen_points(isf)
    noise = corner.ring_noise(band, vctrl, vreg, points)
    phases, white, flicker = ring_sources(noise, points, f_out)
    ring_psd = ring_phase_noise(SPECTRUM, isf["phase"], isf["isf"], phases, white, flicker,
                                supply_isf=isf["supply"])
    white_only = ring_phase_noise(SPECTRUM, isf["phase"], isf["isf"], phases, white,
                                  {r: np.full_like(v, 1e-300) for r, v in flicker.items()},
                                  supply_isf=isf["supply"])
    corner_hz = flicker_corner(SPECTRUM, ring_psd, white_only)
    grid = (np.arange(256) + 0.5) / 256
    for label, (x, sensitivity) in (("from ground", (isf["phase"], isf["isf"])), ("from VREG", isf["supply"])):
        h = np.interp(grid, x, sensitivity, period=1.0)
        print("ring ISF %s: rms %.4g rad/fC, mean %.4g rad/fC"
              % (label, np.sqrt(np.mean(h ** 2)) * 1e-15, np.mean(h) * 1e-15), flush=True)
    print("ring free-running: %.1f dBc/Hz at 1 MHz (white alone %.1f), flicker corner %.3g Hz"
          % (10 * np.log10(at(SPECTRUM, ring_psd, 1e6) / 2), 10 * np.log10(at(SPECTRUM, white_only, 1e6) / 2),
             corner_hz), flush=True)
    frequency = noise[0][0]["frequency"]
    vreg_regulator = np.mean([onto(frequency, summed(g[PHASES], lambda d: "xregulator." in d)[0])
                              for g in noise], axis=0)
    vreg_bias = np.mean([onto(frequency, summed(g[PHASES], lambda d: "xbias." in d)[0]) for g in noise], axis=0)

    # regulator response and pump current from the model bench's block runs
    blocks = modelbench.Blocks(corner)
    regulator = blocks.regulator(fit, vctrl)
    currents = blocks.pump_currents([(trim, vctrl)])[0]
    icp = 0.5 * (currents[0] + currents[1])

    # pump, bias and filter resistor noise
    pump_on, pump_idle, resistor = corner.pump_noise(trim, vctrl)
    resistor_psd = at(resistor["frequency"], resistor["onoise_spectrum"], 1e4)
    print("pump current %.2f uA (UP %.2f, DN %.2f), filter resistor %.3g V^2/Hz (4kTR %.3g)"
          % (icp * 1e6, abs(currents[0]) * 1e6, abs(currents[1]) * 1e6, resistor_psd,
             4 * constants.k * (settings["temp"] + 273.15) * model.R * settings["rspread"]), flush=True)

    # ring ripple run
    period = isf["period"]
    stop = RIPPLE_SETTLE + 1.0 / RIPPLE_HZ
    table = corner.ring_transient("ripple", band, vctrl, vreg, stop, RIPPLE_STEPS, ripple=True)
    t = table["time"]
    window = t >= RIPPLE_SETTLE
    supply = waveform.tone(t, table["v(vdd)"], RIPPLE_HZ, RIPPLE_SETTLE, 1)
    psr = 20 * np.log10(abs(waveform.tone(t, table["v(vreg)"], RIPPLE_HZ, RIPPLE_SETTLE, 1)) / abs(supply))
    level = float(np.mean(table["v(vreg)"][window])) / 2
    shift = phase_modulation(edge_sets(table, ["v(ph%d)" % k for k in range(PHASES)], level, RIPPLE_SETTLE),
                             RIPPLE_HZ, period)
    ring_gain = -2 * np.pi * f_out * shift / supply
    print("ripple run: PSR %.1f dB at 20 MHz, output phase %.4g rad/V free-running"
          % (psr, abs(ring_gain)), flush=True)

    # divider and detector on the same ripple
    origin = corner.divider_origin()
    lead = corner.divider_ripple("divider_lead", vctrl, vreg, trim, origin,
                                 [(DIVIDER_FIRST_REFERENCE, DIVIDER_FIRST_HIGH)], save="divider_lead.ic")
    early = waveform.crossings(lead["time"], lead["v(fdiv)"], corner.vdd / 2, "rise")
    if early[early > DIVIDER_FIRST_REFERENCE].size or lead["v(fdiv)"][-1] > 0.1 * corner.vdd:
        raise MeasurementError("fdiv rose before the end of the divider's lead run at %.3f ns" % (origin * 1e9))
    runs = dict(start="divider_lead.ic", origin=origin)
    probe = corner.divider_ripple("divider_probe", vctrl, vreg, trim, DIVIDER_PROBE_STOP, [], **runs)
    first = waveform.crossings(probe["time"], probe["v(fdiv)"], corner.vdd / 2, "rise")
    if not first.size:
        raise MeasurementError("the divider gave no edge in the probe run")
    ref_edges = [first[0] + k * TREF for k in range(DIVIDER_EDGES)]
    table = joined(lead, corner.divider_ripple("divider_ripple", vctrl, vreg, trim, ref_edges[-1] + 0.4e-9,
                                               [(edge, 0.5 * TREF) for edge in ref_edges], **runs))
    t = table["time"]
    half = corner.vdd / 2
    reference = np.array(ref_edges)
    up = paired(waveform.crossings(t, table["v(up)"], half, "rise"), reference, 150e-12)
    down = paired(waveform.crossings(t, table["v(dn)"], half, "rise"), reference, 150e-12)
    up_fall = paired(waveform.crossings(t, table["v(up)"], half, "fall"), up, 300e-12)
    down_fall = paired(waveform.crossings(t, table["v(dn)"], half, "fall"), down, 300e-12)
    fdiv = paired(waveform.crossings(t, table["v(fdiv)"], half, "rise"), reference - 100e-12, 250e-12)
    clock = waveform.crossings(t, table["v(ph0)"], vreg / 2, "rise")
    delay = float(np.mean([f - clock[clock < f][-1] for f in fdiv]))
    duty = float(np.mean(np.concatenate([up_fall - up, down_fall - down]))) * FREF
    divider_supply = tone_fit(t, table["v(vdd)"], RIPPLE_HZ)
    delay_gain = tone_fit(down, down - up, RIPPLE_HZ, slope=False) / divider_supply
    print("divider delay %.1f ps, detector pulses %.1f ps wide (duty %.4f), delay %.4g ps/V on the ripple"
          % (delay * 1e12, duty / FREF * 1e12, duty, abs(delay_gain) * 1e12), flush=True)

    # divider and detector delay noise at their switching points
    delays = corner.delay_noise(vreg, half, half)
    slopes = {}
    for label, node in (("shifter", "v(xdivider.xshift.xa)"), ("reference", "v(xpfd.uclkb)"),
                        ("feedback", "v(xpfd.dclkb)")):
        v = table[node]
        edges = waveform.crossings(t, v, half, "both")
        edges = edges[edges > DIVIDER_FIRST_REFERENCE]
        slope = np.gradient(v, t)
        slopes[label] = float(np.mean(np.abs(np.interp(edges, t, slope))))
    edge_variance = sum(integrated(delays[label]) / slopes[label] ** 2 for label in delays)
    delay_psd = np.full_like(SPECTRUM, 2 * edge_variance / FREF)
    print("delay noise per edge %.1f fs rms (shifter, reference and feedback inputs)"
          % (np.sqrt(edge_variance) * 1e15), flush=True)

    # pump and bias at the lock duty
    pump_parts = [summed(state, lambda d: "xpump." in d)[0] for state in (pump_on, pump_idle)]
    bias_parts = [summed(state, lambda d: "xbias." in d)[0] for state in (pump_on, pump_idle)]
    pump_frequency = pump_on["frequency"]
    pump_psd = onto(pump_frequency, duty * pump_parts[0] + (1 - duty) * pump_parts[1])
    bias_psd = onto(pump_frequency, duty * bias_parts[0] + (1 - duty) * bias_parts[1])

    # loop model
    loop = model.Loop.at_corner(icp, kvco, RATIO, settings["rspread"], settings["cspread"],
                                regulator=regulator, delay=delay)
    print("model loop: bandwidth %.2f MHz, peaking %.2f dB" % (loop.bandwidth() / 1e6, loop.peaking_db()),
          flush=True)

    def spectra(scale=1.0):
        pumped = scaled_loop(loop, scale)
        out = {
            "ring": pumped.output_spectrum("oscillator", SPECTRUM, ring_psd),
            "pump": pumped.output_spectrum("pump", SPECTRUM, pump_psd * scale),
            "bias": (pumped.output_spectrum("pump", SPECTRUM, bias_psd * scale ** 2)
                     + pumped.output_spectrum("vreg", SPECTRUM, vreg_bias)),
            "resistor": pumped.output_spectrum("resistor", SPECTRUM, np.full_like(SPECTRUM, resistor_psd / scale)),
            "regulator": pumped.output_spectrum("vreg", SPECTRUM, vreg_regulator),
            "delay": pumped.output_spectrum("delay", SPECTRUM, delay_psd),
        }
        return pumped, out

    _, out = spectra()
    total = sum(out.values())
    shares = {source: model.integrated_jitter(SPECTRUM, psd, f_out) for source, psd in out.items()}
    jitter = model.integrated_jitter(SPECTRUM, total, f_out)

    # spectra file
    path = corner.workdir / "spectra.txt"
    with path.open("w") as handle:
        handle.write("# Output phase noise by source (rad^2/Hz, one-sided), noise bench at %s, %s.\n"
                     % (name, ESTIMATE))
        handle.write("# Written by skirl/noisebench.py in %s. ring_free is the free-running ring.\n"
                     % run_folder(corner.workdir))
        handle.write("frequency ring pump bias resistor regulator delay total ring_free\n")
        for k, f in enumerate(SPECTRUM):
            values = [out[s][k] for s in ("ring", "pump", "bias", "resistor", "regulator", "delay")]
            handle.write("%.6g %s %.6g %.6g\n" % (f, " ".join("%.6g" % v for v in values), total[k], ring_psd[k]))

    # filters at the same bandwidth and damping
    rows = []
    for scale in FILTER_SCALES:
        scaled, parts = spectra(scale)
        rows.append(dict(corner=name, scale=scale, r_kohm=scaled.r / 1e3, c1_pf=scaled.c1 * 1e12,
                         icp_ua=scaled.icp * 1e6, bandwidth_mhz=scaled.bandwidth() / 1e6,
                         peaking_db=scaled.peaking_db(),
                         resistor_ps=model.integrated_jitter(SPECTRUM, parts["resistor"], f_out) * 1e12,
                         pump_ps=model.integrated_jitter(SPECTRUM, parts["pump"], f_out) * 1e12,
                         jitter_ps=model.integrated_jitter(SPECTRUM, sum(parts.values()), f_out) * 1e12))
    with (corner.workdir / "filters.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({k: (v if isinstance(v, str) else "%.4g" % v) for k, v in row.items()})
    for row in rows:
        print("filter R %.2f kOhm, C1 %.0f pF, Icp %.1f uA: bandwidth %.2f MHz, peaking %.2f dB, "
              "resistor %.2f ps, pump %.2f ps, jitter %.2f ps (model)"
              % (row["r_kohm"], row["c1_pf"], row["icp_ua"], row["bandwidth_mhz"], row["peaking_db"],
                 row["resistor_ps"], row["pump_ps"], row["jitter_ps"]))

    # supply TIE
    tie = ripple_tie(loop, ring_gain, delay_gain, RIPPLE_PP / 2)
    tie_ring = ripple_tie(loop, ring_gain, 0.0, RIPPLE_PP / 2)
    tie_delay = ripple_tie(loop, 0.0, delay_gain, RIPPLE_PP / 2)

    print("jitter_rms_ps, ring_jitter_ps and the share_* lines are %s; none is the jitter of a "
          "noiseless transient" % ESTIMATE)
    print("supply_tie_pp_ps closes the model loop around the ring ripple gain and the divider and detector "
          "delay modulation, each from a transistor run with 10 mV pk-pk at 20 MHz on the rail")
    print("the reference clock is taken as noiseless; its own phase noise reaches the output multiplied "
          "by reference_gain_db, N times the closed-loop response at 10 kHz")
    print("jitter_rms_ps = %.4f" % (jitter * 1e12))
    print("supply_tie_pp_ps = %.4f" % (tie * 1e12))
    print("ring_jitter_ps = %.4f" % (shares["ring"] * 1e12))
    for source, value in shares.items():
        print("share_%s_ps = %.4f" % (source, value * 1e12))
    print("supply_tie_ring_ps = %.4f" % (tie_ring * 1e12))
    print("supply_tie_delay_ps = %.4f" % (tie_delay * 1e12))
    print("reference_gain_db = %.3f" % (20 * np.log10(abs(loop.transfer("reference", np.array([1e4]))[0]))))
    print("psr_db = %.2f" % psr)
    print("band = %d" % band)
    print("trim = %d" % trim)
    print("kvco_ghz_per_v = %.4f" % (kvco / 1e9))
    print("icp_ua = %.4f" % (icp * 1e6))
    print("bandwidth_mhz = %.4f" % (loop.bandwidth() / 1e6))
    print("peaking_db = %.4f" % loop.peaking_db())
    print("divider_delay_ps = %.2f" % (delay * 1e12))
    print("pump_duty = %.5f" % duty)
    for step, seconds in corner.cpu.items():
        print("cpu_%s_s = %.1f" % (step, seconds))
    spice.print_cpu_total()


def scaled_loop(loop, scale):
    """The same loop with R divided and C1, C2 and Icp multiplied by scale."""
    return model.Loop(loop.icp * scale, loop.kvco, loop.ratio, r=loop.r / scale, c1=loop.c1 * scale,
                      c2=loop.c2 * scale, regulator=loop.regulator, delay=loop.delay)


def main(argv):
    """Worst corner of every scaled filter from the filters.csv of each corner run."""
    table = filter_table(argv[1:])
    for scale, (corner, value) in table.items():
        print("scale %.1f: worst %.3f ps at %s" % (scale, value, corner))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
