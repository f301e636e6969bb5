"""Skirl analog plant for the logic bench"""

import dataclasses
import heapq
import math
import tomllib

import numpy as np
from scipy import interpolate

from skirl.model import UNIT_CURRENT

FREF = 250e6
TREF = 1.0 / FREF
BANDS = 8

# grid on which the regulator map and the band curve are composed
GRID_STEP = 0.5e-3

# time quantum of the state; every interval is a whole number of them
QUANTUM = 1e-15

# forced fdiv pulses: width, and where an added edge goes after the regular one, in reference
# periods. The added edge keeps clear of both reference edges, so the logic counts it in the
# same cycle as the regular edge.
FORCED_WIDTH = 0.25
ADDED_EDGE = 0.3


PADE_ORDER = 6
PADE = [math.factorial(2 * PADE_ORDER - k) * math.factorial(PADE_ORDER)
        / (math.factorial(2 * PADE_ORDER) * math.factorial(k) * math.factorial(PADE_ORDER - k))
        for k in range(PADE_ORDER + 1)]


def exponential(a):
    """Matrix exponential by scaling, a Pade approximant and squaring.

    scipy.linalg.expm takes milliseconds on a 6 x 6 matrix with its threads
    free, against tens of microseconds here, and the bench calls it at every
    event.
    """
    norm = np.max(np.sum(np.abs(a), axis=0))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.5)))) if norm > 0.5 else 0
    a = a / 2 ** squarings
    power = np.eye(a.shape[0])
    numerator = PADE[0] * power
    denominator = PADE[0] * power
    for k in range(1, PADE_ORDER + 1):
        power = power @ a
        numerator = numerator + PADE[k] * power
        denominator = denominator + (-1) ** k * PADE[k] * power
    result = np.linalg.solve(denominator, numerator)
    for _ in range(squarings):
        result = result @ result
    return result


def tap_level(vdd, code):
    return vdd * (0.54 + 0.036 * code)


class TableError(ValueError):
    pass


def rising_points(name, x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise TableError("%s needs two or more points with one value each" % name)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise TableError("%s holds a non-finite value" % name)
    if np.any(np.diff(x) <= 0) or np.any(np.diff(y) <= 0):
        raise TableError("%s must rise in both coordinates" % name)
    return x, y


@dataclasses.dataclass
class Band:
    """Ring frequency against VREG and the regulator's DC map, one bank code."""
    vreg: np.ndarray
    frequency: np.ndarray
    regulator_input: np.ndarray
    regulator_output: np.ndarray

    def __post_init__(self):
        self.vreg, self.frequency = rising_points("band frequency", self.vreg, self.frequency)
        self.regulator_input, self.regulator_output = rising_points(
            "regulator map", self.regulator_input, self.regulator_output)


@dataclasses.dataclass
class PlantParameters:
    vdd: float
    bands: list
    regulator_gain: float
    regulator_f0: float
    regulator_q: float
    r: float
    c1: float
    c2: float
    unit_current: float = UNIT_CURRENT
    up_dn_ratio: float = 1.0
    divider_delay: float = 50e-12
    first_edge_latency: float = 1.636e-9
    reset_time: float = 30e-12
    precharge_time_constant: float = 40e-9
    precharge_error: float = 0.0

    POSITIVE = ("vdd", "regulator_gain", "regulator_f0", "regulator_q", "r", "c1", "c2", "unit_current",
                "up_dn_ratio", "divider_delay", "first_edge_latency", "reset_time",
                "precharge_time_constant")

    def __post_init__(self):
        if len(self.bands) != BANDS:
            raise TableError("plant needs %d bands, not %d" % (BANDS, len(self.bands)))
        for name in self.POSITIVE:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise TableError("plant %s must be a positive number, not %r" % (name, value))
        if not (isinstance(self.precharge_error, (int, float)) and math.isfinite(self.precharge_error)
                and self.precharge_error >= 0):
            raise TableError("precharge error must be zero or positive, not %r" % (self.precharge_error,))

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def scaled(self, factor):
        """Same plant with every band's frequency multiplied by factor."""
        bands = [dataclasses.replace(b, frequency=b.frequency * factor) for b in self.bands]
        return self.replace(bands=bands)

    # table files

    @classmethod
    def from_toml(cls, path):
        with open(path, "rb") as handle:
            try:
                table = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise TableError("%s: %s" % (path, error)) from None
        try:
            return cls.from_table(table)
        except TableError as error:
            raise TableError("%s: %s" % (path, error)) from None

    @classmethod
    def from_table(cls, table):
        def field(section, key):
            try:
                value = table[section][key]
            except (KeyError, TypeError):
                raise TableError("no %s.%s" % (section, key)) from None
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TableError("%s.%s is not a number: %r" % (section, key, value))
            return float(value)

        rows = table.get("band")
        if not isinstance(rows, list) or len(rows) != BANDS:
            raise TableError("needs [[band]] tables for bands 0 to %d" % (BANDS - 1))
        bands = [None] * BANDS
        for row in rows:
            try:
                code = row["band"]
                points = [row[key] for key in ("vreg_v", "frequency_hz", "regulator_in_v", "regulator_out_v")]
            except (KeyError, TypeError):
                raise TableError("a [[band]] table lacks band, vreg_v, frequency_hz, regulator_in_v "
                                 "or regulator_out_v") from None
            if not (isinstance(code, int) and 0 <= code < BANDS) or bands[code] is not None:
                raise TableError("band code %r is missing, repeated or out of range" % (code,))
            if not all(isinstance(p, list) and all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                                   for v in p) for p in points):
                raise TableError("band %d points must be lists of numbers" % code)
            bands[code] = Band(*points)
        return cls(vdd=field("supply", "vdd_v"), bands=bands,
                   regulator_gain=field("regulator", "gain"), regulator_f0=field("regulator", "f0_hz"),
                   regulator_q=field("regulator", "q"),
                   r=field("filter", "r_ohm"), c1=field("filter", "c1_f"), c2=field("filter", "c2_f"),
                   unit_current=field("pump", "unit_current_a"), up_dn_ratio=field("pump", "up_dn_ratio"),
                   divider_delay=field("divider", "delay_s"),
                   first_edge_latency=field("divider", "first_edge_latency_s"),
                   reset_time=field("detector", "reset_time_s"),
                   precharge_time_constant=field("precharge", "time_constant_s"),
                   precharge_error=field("precharge", "error_v"))

    def to_toml(self, title):
        def numbers(values):
            return "[" + ", ".join("%.6g" % v for v in values) + "]"

        lines = ["# %s" % title, "",
                 "[supply]", "vdd_v = %.6g" % self.vdd, "",
                 "[filter]", "r_ohm = %.6g" % self.r, "c1_f = %.6g" % self.c1, "c2_f = %.6g" % self.c2, "",
                 "[regulator]", "gain = %.6g" % self.regulator_gain, "f0_hz = %.6g" % self.regulator_f0,
                 "q = %.6g" % self.regulator_q, "",
                 "[pump]", "unit_current_a = %.6g" % self.unit_current, "up_dn_ratio = %.6g" % self.up_dn_ratio, "",
                 "[divider]", "delay_s = %.6g" % self.divider_delay,
                 "first_edge_latency_s = %.6g" % self.first_edge_latency, "",
                 "[detector]", "reset_time_s = %.6g" % self.reset_time, "",
                 "[precharge]", "time_constant_s = %.6g" % self.precharge_time_constant,
                 "error_v = %.6g" % self.precharge_error]
        for code, band in enumerate(self.bands):
            lines += ["", "[[band]]", "band = %d" % code, "vreg_v = %s" % numbers(band.vreg),
                      "frequency_hz = %s" % numbers(band.frequency),
                      "regulator_in_v = %s" % numbers(band.regulator_input),
                      "regulator_out_v = %s" % numbers(band.regulator_output)]
        return "\n".join(lines) + "\n"


def extended(x, y):
    """Monotone cubic through the points, carried on linearly past both ends."""
    inside = interpolate.PchipInterpolator(x, y, extrapolate=False)
    slope = inside.derivative()
    low, high = float(slope(x[0])), float(slope(x[-1]))

    def evaluate(v):
        v = np.asarray(v, dtype=float)
        out = inside(np.clip(v, x[0], x[-1]))
        return np.where(v < x[0], y[0] + low * (v - x[0]), np.where(v > x[-1], y[-1] + high * (v - x[-1]), out))
    return evaluate


class Tuning:
    """Ring frequency against the regulator input, on a fine grid, for one band."""

    def __init__(self, band, vdd):
        self.start = -0.1
        self.grid = np.arange(self.start, vdd + 0.2, GRID_STEP)
        self.vreg = extended(band.regulator_input, band.regulator_output)(self.grid)
        self.frequency = np.maximum(extended(band.vreg, band.frequency)(self.vreg), 0.0)
        self.slope = np.diff(self.frequency) / GRID_STEP

    def at(self, z):
        """Frequency and its slope at regulator input z."""
        k = int((z - self.start) / GRID_STEP)
        k = min(max(k, 0), self.slope.size - 1)
        f = self.frequency[k] + self.slope[k] * (z - self.grid[k])
        return max(f, 0.0), self.slope[k]

    def input_for(self, frequency):
        """Regulator input at which the band runs at frequency."""
        if not self.frequency[0] < frequency < self.frequency[-1]:
            return None
        k = int(np.searchsorted(self.frequency, frequency))
        return float(np.interp(frequency, self.frequency[k - 1:k + 1], self.grid[k - 1:k + 1]))


@dataclasses.dataclass
class Controls:
    enable: int = 0
    cal: int = 1
    precharge: int = 0
    regcode: int = 4
    fine: int = 0
    band: int = 3
    trim: int = 8
    na: int = 3
    nb: int = 0
    div_rst_n: int = 0


class Plant:
    """Phase-domain PLL driven by the logic's outputs, advanced event by event.

    Times are in seconds.  The driver calls control() with the logic's outputs,
    reference() on each reference edge and fire() at next_event(); fcount and
    fdiv hold the output levels.  A low div_rst_n resets divider and detector
    at once, and a high one is taken on the next reference rising edge, which
    the detector does not see.  With enable low the ring stops and the
    precharge buffer is off, and VCTRL and C1 discharge to 0 V with the
    precharge time constant.  ratio is the N whose lock point the extra
    precharge error and the recorded release error refer to.
    """

    def __init__(self, parameters, ratio=14):
        self.p = parameters
        self.ratio = ratio
        self.tunings = [Tuning(b, parameters.vdd) for b in parameters.bands]
        self.scale = 1.0
        self.t = 0.0
        self.vc1 = self.vctrl = 0.0
        self.z = self.zdot = 0.0
        self.phase = 0.0
        self.controls = Controls()

        # divider and detector
        self.released = False
        self.thresholds = []
        self.delayed = []
        self.up = self.dn = False
        self.up_time = self.dn_time = None
        self.reset_at = None
        self.fcount = 0
        self.fdiv = 0

        # stimulus faults
        self.fcount_stopped = False
        self.fdiv_stopped = False
        self.fdiv_offset = None
        self.fdiv_every = None
        self.fdiv_change = 0
        self.forced = set()
        self.last_reference = None

        # records
        self.pairs = []
        self.releases = []
        self.release_errors = []
        self.steps = {}
        self.ticks = 0
        self.divider_reset()

    # state equations

    def icp(self):
        return (8 + self.controls.trim) * self.p.unit_current

    def precharge_level(self):
        c = self.controls
        level = self.p.vdd * (0.54 + 0.036 * (c.regcode + c.fine / 8))
        if self.p.precharge_error:
            lock = self.lock_vctrl()
            away = 1.0 if lock is None or level >= lock else -1.0
            level += away * self.p.precharge_error
        return level

    def lock_vctrl(self, band=None, ratio=None):
        band = self.controls.band if band is None else band
        ratio = self.ratio if ratio is None else ratio
        return self.tunings[band].input_for(ratio * FREF / self.scale)

    def mode(self):
        c = self.controls
        if not c.enable:
            return ("off",)
        pump = 0.0
        if self.released and not c.precharge:
            pump = self.icp() * (self.p.up_dn_ratio * self.up - self.dn)
        source = "tap" if c.cal else "vctrl"
        tap = tap_level(self.p.vdd, c.regcode)
        if c.precharge:
            return ("precharge", source, self.precharge_level(), tap)
        return ("filter", source, pump, tap)

    def system(self, mode):
        """Matrix of d/dt [vc1, vctrl, z, zdot / w0, w0 x integral of z, 1].

        zdot and the integral of z are scaled by the regulator's natural
        frequency, so that every entry is of the order of w0 and the
        exponential keeps its precision over long intervals.
        """
        p = self.p
        a = np.zeros((6, 6))
        tau = p.precharge_time_constant
        w0 = 2 * np.pi * p.regulator_f0
        a[2, 3] = w0
        a[3, 2], a[3, 3] = -w0, -w0 / p.regulator_q
        a[4, 2] = w0
        if mode[0] == "off":
            a[0, 0] = a[1, 1] = -1 / tau
            return a
        kind, source, drive, tap = mode
        if kind == "precharge":
            a[0, 0] = a[1, 1] = -1 / tau
            a[0, 5] = a[1, 5] = drive / tau
        else:
            a[0, 0], a[0, 1] = -1 / (p.r * p.c1), 1 / (p.r * p.c1)
            a[1, 0], a[1, 1] = 1 / (p.r * p.c2), -1 / (p.r * p.c2)
            a[1, 5] = drive / p.c2
        if source == "tap":
            a[3, 5] = w0 * tap
        else:
            a[3, 1] = w0
        return a

    def propagate(self, mode, x, ticks):
        """State after a whole number of time quanta, one power-of-two step per set bit.

        The steps are computed once for every mode, so an interval costs a
        few matrix-vector products.
        """
        steps = self.steps.get(mode)
        if steps is None:
            steps = self.steps[mode] = []
        a = None
        k = 0
        while ticks:
            if k == len(steps):
                if a is None:
                    a = self.system(mode) * QUANTUM
                steps.append(exponential(a * 2 ** k))
            if ticks & 1:
                x = steps[k] @ x
            ticks >>= 1
            k += 1
        return x

    def advance(self, t):
        ticks = round(t / QUANTUM) - self.ticks
        if ticks < 0:
            if ticks < -1:
                raise ValueError("plant asked to go back from %.6g s to %.6g s" % (self.t, t))
            return
        if ticks == 0:
            return
        dt = ticks * QUANTUM
        mode = self.mode()
        z0 = self.z
        f0, slope = self.frequency()
        w0 = 2 * np.pi * self.p.regulator_f0
        x = self.propagate(mode, np.array([self.vc1, self.vctrl, self.z, self.zdot / w0, 0.0, 1.0]), ticks)
        self.vc1, self.vctrl, self.z = x[:3]
        self.zdot = x[3] * w0
        if mode[0] != "off":
            self.phase += f0 * dt + self.scale * slope * (x[4] / w0 - z0 * dt)
        self.ticks += ticks
        self.t = self.ticks * QUANTUM

    def frequency(self):
        """Ring frequency and its slope against the regulator input, now."""
        if not self.controls.enable:
            return 0.0, 0.0
        f, slope = self.tunings[self.controls.band].at(self.z)
        return self.scale * f, slope

    # logic outputs

    def control(self, t, **values):
        self.advance(t)
        before = self.controls
        after = dataclasses.replace(before, **values)
        self.controls = after
        if not after.div_rst_n and self.released:
            # the reset of divider and detector is asserted asynchronously
            self.released = False
            self.up = self.dn = False
            self.reset_at = None
            self.delayed = []
            self.fdiv = 0
            self.divider_reset()
        if not after.enable and before.enable:
            self.fcount = self.fdiv = 0

    def divider_reset(self):
        """Prescaler at f/4, the counters held: fcount toggles every two ring cycles."""
        self.thresholds = [(2 * (math.floor(self.phase / 2) + 1), "fcount")]

    # reference edges

    def reference(self, t, rising):
        self.advance(t)
        if not rising:
            return
        if self.released:
            self.detector("up", t)
        elif self.controls.div_rst_n and self.controls.enable:
            # the releasing edge itself is not seen by the detector
            self.released = True
            self.releases.append(t)
            lock = self.lock_vctrl()
            self.release_errors.append(None if lock is None else self.vctrl - lock)
            self.push(t + self.p.first_edge_latency - self.p.divider_delay, "start")
        self.last_reference = t
        if self.fdiv_offset is not None and self.released:
            self.force_next(t + (TREF if self.fdiv_offset < 0 else 0.0))

    def force_fdiv(self, offset, every=None, change=0):
        """fdiv edges at a fixed offset from every reference rising edge, or None for the divider's.

        Each reference edge gets one forced edge, so that a change of offset
        neither drops nor adds an edge; an edge ahead of the reference is
        scheduled at the reference edge before it.  With every = K, each Kth
        reference edge gets no edge (change -1) or a second one ADDED_EDGE of a
        period after the first (change +1).
        """
        if change not in (-1, 0, 1) or (change and not (isinstance(every, int) and every > 0)):
            raise ValueError("forced fdiv change %r every %r reference edges" % (change, every))
        # end a pulse of the other source, so that the next edge is seen
        self.fdiv = 0
        self.fdiv_offset = offset
        self.fdiv_every, self.fdiv_change = every, change
        if offset is not None and offset < 0 and self.last_reference is not None and self.released:
            self.force_next(self.last_reference + TREF)

    def force_next(self, reference):
        key = round(reference / TREF)
        if key in self.forced:
            return
        self.forced.add(key)
        odd = self.fdiv_change and key % self.fdiv_every == 0
        if odd and self.fdiv_change < 0:
            return
        self.push(reference + self.fdiv_offset, "forced")
        if odd and self.fdiv_change > 0:
            self.push(reference + self.fdiv_offset + ADDED_EDGE * TREF, "forced")

    def detector(self, side, t):
        if side == "up" and not self.up:
            self.up, self.up_time = True, t
        elif side == "dn" and not self.dn:
            self.dn, self.dn_time = True, t
        if self.up and self.dn and self.reset_at is None:
            self.reset_at = t + self.p.reset_time

    # internal events

    def push(self, t, kind):
        heapq.heappush(self.delayed, (t, kind))

    def ring_time(self, phase):
        """Time at which the ring phase reaches phase, from the present slope."""
        f, slope = self.frequency()
        if f <= 0:
            return math.inf
        remaining = max(phase - self.phase, 0.0)
        rate = self.scale * slope * self.zdot
        dt = remaining / f
        if rate and abs(rate * dt) < 0.5 * f:
            dt = 2 * remaining / (f + math.sqrt(max(f * f + 2 * rate * remaining, 0.25 * f * f)))
        return self.t + dt

    def next_event(self):
        times = [math.inf]
        if self.thresholds:
            times.append(self.ring_time(self.thresholds[0][0]))
        if self.delayed:
            times.append(self.delayed[0][0])
        if self.reset_at is not None:
            times.append(self.reset_at)
        return min(times)

    def fire(self, t):
        """Handle every event due by t; returns True when fcount or fdiv changed."""
        changed = False
        while True:
            due = self.next_event()
            if due > t:
                return changed
            self.advance(max(due, self.t))
            if self.reset_at is not None and self.reset_at <= due:
                self.reset_detector()
            elif self.delayed and self.delayed[0][0] <= due:
                changed |= self.delayed_event(heapq.heappop(self.delayed)[1])
            else:
                changed |= self.ring_event(*self.thresholds.pop(0))

    def reset_detector(self):
        self.pairs.append((self.up_time, self.dn_time - self.up_time))
        self.up = self.dn = False
        self.reset_at = None

    def delayed_event(self, kind):
        if kind == "start":
            self.divider_cycle(self.phase)
            return False
        if kind in ("fdiv_rise", "forced"):
            if self.fdiv_stopped or (kind == "fdiv_rise") != (self.fdiv_offset is None):
                return False
            self.fdiv = 1
            if kind == "forced":
                self.push(self.t + FORCED_WIDTH * TREF, "forced_fall")
            self.detector("dn", self.t)
            return True
        if kind in ("fdiv_fall", "forced_fall"):
            if (kind == "fdiv_fall") != (self.fdiv_offset is None):
                return False
            changed = self.fdiv == 1
            self.fdiv = 0
            return changed
        raise ValueError("no plant event %r" % kind)

    def divider_cycle(self, start):
        """Thresholds of one divider cycle from the ring edge at phase start."""
        c = self.controls
        ratio = 4 * c.na + c.nb
        events = [(start, "edge")]
        edge = start
        for period in [5] * c.nb + [4] * (c.na - c.nb):
            events += [(edge, "fcount_rise"), (edge + 2, "fcount_fall")]
            edge += period
        events.append((start + ratio // 2, "edge_fall"))
        events.append((start + ratio, "cycle"))
        self.thresholds = sorted(events, key=lambda e: e[0])

    def ring_event(self, phase, kind):
        if kind == "fcount":
            self.thresholds = [(phase + 2, "fcount")]
            return self.toggle_fcount(1 - self.fcount)
        if kind == "fcount_rise":
            return self.toggle_fcount(1)
        if kind == "fcount_fall":
            return self.toggle_fcount(0)
        if kind == "edge":
            self.push(self.t + self.p.divider_delay, "fdiv_rise")
        elif kind == "edge_fall":
            self.push(self.t + self.p.divider_delay, "fdiv_fall")
        elif kind == "cycle":
            self.divider_cycle(phase)
        return False

    def toggle_fcount(self, level):
        if self.fcount_stopped or self.fcount == level:
            return False
        self.fcount = level
        return True


class Reference:
    """Reference clock edges, 50 % duty, that can be stopped."""

    def __init__(self, start=TREF, period=TREF):
        self.period = period
        self.next = start
        self.rising = True
        self.running = True

    def next_time(self):
        return self.next if self.running else math.inf

    def take(self):
        edge = (self.next, self.rising)
        self.next += 0.5 * self.period
        self.rising = not self.rising
        return edge


def run(plant, stop, reference=None, on_reference=None):
    """Run the plant alone to stop; returns the rising edge times of fcount and fdiv.

    on_reference(plant, t) is called after every rising reference edge, in
    place of the logic.
    """
    if reference is None:
        reference = Reference(start=TREF * (math.floor(plant.t / TREF + 1e-6) + 1))
    edges = {"fcount": [], "fdiv": []}
    levels = {"fcount": plant.fcount, "fdiv": plant.fdiv}
    while True:
        t = min(plant.next_event(), reference.next_time())
        if t > stop:
            plant.advance(stop)
            return {name: np.array(times) for name, times in edges.items()}
        plant.fire(t)
        if reference.next_time() <= t:
            _, rising = reference.take()
            plant.reference(t, rising)
            if rising and on_reference is not None:
                on_reference(plant, t)
        for name in edges:
            level = getattr(plant, name)
            if level != levels[name] and level:
                edges[name].append(plant.t)
            levels[name] = level
