"""Skirl phase-domain model"""

import math

import numpy as np
from scipy import optimize, signal

FREF = 250e6
UNIT_CURRENT = 1.1e-6

# loop filter, nominal
R = 2.8e3
C1 = 70e-12
C2 = 1.0e-12

# Trim rule (8 + trim) = round(A N / dcount), where dcount is the fcount
# difference between taps 2 and 6 over 64 reference cycles.  A is set from
# the model bench runs at tt, ss and ff with N = 12, 13 and 14: it centres the
# nominal closed-loop bandwidth on 10 MHz, the middle of the 7 to 13 MHz
# window, and lies mid-way between the values at which a trim code changes.
TRIM_CONSTANT = 98.25
TRIM_MAX = 15

JITTER_BAND = (1e4, 1e8)


def trim_code(ratio, dcount, constant=TRIM_CONSTANT):
    """Pump trim code that the calibration picks for N and the Kvco count."""
    if not dcount > 0:
        raise ValueError("Kvco count %r is not positive" % (dcount,))
    # half up, as the logic rounds
    return int(min(TRIM_MAX, max(0, math.floor(constant * ratio / dcount + 0.5) - 8)))


def pump_current(trim, unit=UNIT_CURRENT):
    return (8 + trim) * unit


class Loop:
    """Charge-pump PLL in the phase domain.

    icp is the pump current (A), kvco the ring's gain (Hz per volt of VREG),
    regulator the VCTRL to VREG response as (numerator, denominator)
    polynomials in s, and delay the divider's delay (s), taken as a
    first-order Pade term in the time domain.  offset is the phase error (s)
    at which the detector and pump deliver no net charge, where the loop
    settles.  drift is the ring's frequency over N x fref, less one, that
    the start state holds, so that a ring started fast (drift above zero)
    brings the feedback edge in earlier by drift x TREF a reference cycle
    until the loop takes it out.
    """

    def __init__(self, icp, kvco, ratio, r=R, c1=C1, c2=C2, regulator=((1.0,), (1.0,)), delay=0.0,
                 offset=0.0, drift=0.0):
        self.icp = float(icp)
        self.kvco = float(kvco)
        self.ratio = float(ratio)
        self.r, self.c1, self.c2 = float(r), float(c1), float(c2)
        self.regulator = (np.atleast_1d(np.asarray(regulator[0], dtype=float)),
                          np.atleast_1d(np.asarray(regulator[1], dtype=float)))
        self.delay = float(delay)
        self.offset = float(offset)
        self.drift = float(drift)
        for name in ("offset", "drift"):
            if not np.isfinite(getattr(self, name)):
                raise ValueError("loop %s must be finite, not %r" % (name, getattr(self, name)))
        for name in ("icp", "kvco", "ratio", "r", "c1"):
            if not getattr(self, name) > 0:
                raise ValueError("loop %s must be positive, not %r" % (name, getattr(self, name)))

    @classmethod
    def at_corner(cls, icp, kvco, ratio, rspread=1.0, cspread=1.0, **parts):
        return cls(icp, kvco, ratio, r=R * rspread, c1=C1 * cspread, c2=C2 * cspread, **parts)

    # blocks

    def filter_impedance(self, s):
        """Z = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))"""
        ctotal = self.c1 + self.c2
        return (1 + s * self.r * self.c1) / (s * ctotal * (1 + s * self.r * self.c1 * self.c2 / ctotal))

    def regulator_response(self, s):
        numerator, denominator = self.regulator
        return np.polyval(numerator, s) / np.polyval(denominator, s)

    def open_loop(self, f):
        """G = Icp / 2pi x Z x Hreg x 2pi Kvco / s x 1 / N x exp(-s delay)"""
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return (self.icp * self.filter_impedance(s) * self.regulator_response(s) * self.kvco
                / (self.ratio * s) * np.exp(-s * self.delay))

    # closed loop

    def closed_loop(self, f):
        """Output phase over reference phase, N G / (1 + G)"""
        g = self.open_loop(f)
        return self.ratio * g / (1 + g)

    def error(self, f):
        """Phase error over reference phase, and output over ring phase, 1 / (1 + G)"""
        return 1 / (1 + self.open_loop(f))

    def bandwidth(self):
        """Highest frequency at which |H / N| is still 1 / sqrt(2)."""
        f = np.logspace(4, 10, 1201)
        gain = np.abs(self.closed_loop(f)) / self.ratio
        above = np.nonzero(gain >= 1 / np.sqrt(2))[0]
        if above.size == 0 or above[-1] == f.size - 1:
            raise ValueError("closed-loop gain has no -3 dB point between 10 kHz and 10 GHz")
        low, high = f[above[-1]], f[above[-1] + 1]
        return optimize.brentq(lambda x: abs(self.closed_loop(x)) / self.ratio - 1 / np.sqrt(2),
                               low, high, xtol=1e-3)

    def peaking_db(self):
        f = np.logspace(4, 10, 3001)
        peak = np.max(np.abs(self.closed_loop(f))) / self.ratio
        return float(max(0.0, 20 * np.log10(peak)))

    # time domain

    def open_loop_polynomials(self, pade=True):
        """G(s) as numerator and denominator polynomials, delay as Pade unless told otherwise."""
        ctotal = self.c1 + self.c2
        numerator = self.icp * self.kvco * np.polymul([self.r * self.c1, 1.0], self.regulator[0])
        denominator = self.ratio * ctotal * np.polymul(
            [self.r * self.c1 * self.c2 / ctotal, 1.0, 0.0, 0.0], self.regulator[1])
        if pade and self.delay > 0:
            numerator = np.polymul(numerator, [-self.delay / 2, 1.0])
            denominator = np.polymul(denominator, [self.delay / 2, 1.0])
        return numerator, denominator

    def step_error(self, t, step):
        """Phase error after a step to step, from a start that holds the loop's drift.

        e = offset + (step - offset) x L^-1{1 / (s (1 + G))} - drift x L^-1{1 / (s^2 (1 + G))}
        """
        numerator, denominator = self.open_loop_polynomials()
        closed = np.polyadd(denominator, numerator)
        t = np.asarray(t, dtype=float)
        _, response = signal.step(signal.lti(denominator, closed), T=t - t[0])
        error = self.offset + (step - self.offset) * response
        if self.drift == 0:
            return error

        # The filter's integrator puts s^2 in G's denominator, so it is divided out
        # before the drift's response, which is then the impulse response of the rest.
        if np.any(denominator[-2:] != 0):
            raise ValueError("open loop without a double pole at zero")
        _, ramp = signal.impulse(signal.lti(denominator[:-2], closed), T=t - t[0])
        return error - self.drift * ramp

    def cycle_errors(self, count, step, period=None):
        """Phase error at the first count feedback edges after a step to step.

        The detector acts once a reference cycle, so each cycle's charge,
        icp x (error - offset), is taken as an impulse at its reference edge.
        A pulse of the 150 ps step is short against the cycle and the C2
        pole, and the continuous-time step_error, which spreads the charge
        over the cycle, answers about half a cycle late.  The feedback edge k
        cycles on is moved by period x (error - offset) x g(k period - delay),
        where g is the impulse response of G without its delay, and a start
        that holds drift brings each edge in by drift x period a cycle.
        """
        period = 1 / FREF if period is None else float(period)
        if not (isinstance(count, (int, np.integer)) and count >= 1 and period > 0 and np.isfinite(step)):
            raise ValueError("cycle errors need a whole count, a positive period and a finite step")
        numerator, denominator = self.open_loop_polynomials(pade=False)
        lags = np.arange(1, count) * period - self.delay
        if np.any(lags <= 0):
            raise ValueError("divider delay %.3g s is not shorter than the period" % self.delay)
        response = np.zeros(count)
        if count > 1:
            _, impulse = signal.impulse(signal.lti(numerator, denominator), T=np.concatenate([[0.0], lags]))
            response[1:] = impulse[1:]

        errors = np.zeros(count)
        for k in range(count):
            pulled = np.dot(errors[:k] - self.offset, response[k:0:-1]) if k else 0.0
            errors[k] = step - self.drift * k * period - period * pulled
        return errors

    # noise transfer, output phase (rad at f_out) per unit of each source

    def transfer(self, source, f):
        f = np.asarray(f, dtype=float)
        s = 2j * np.pi * f
        ring = 2 * np.pi * self.kvco / s
        ctotal = self.c1 + self.c2
        if source == "reference":
            return self.closed_loop(f)
        if source == "pump":
            return 2 * np.pi / self.icp * self.closed_loop(f)
        if source == "resistor":
            vctrl = self.c1 / (ctotal + s * self.r * self.c1 * self.c2)
            return vctrl * self.regulator_response(s) * ring * self.error(f)
        if source == "vctrl":
            return self.regulator_response(s) * ring * self.error(f)
        if source == "vreg":
            return ring * self.error(f)
        if source == "oscillator":
            return self.error(f)
        if source == "delay":
            return 2 * np.pi * FREF * self.closed_loop(f)
        raise ValueError("no noise source %r" % source)

    def output_spectrum(self, source, f, psd):
        """One-sided output phase PSD (rad^2/Hz) from a source's one-sided PSD."""
        return np.abs(self.transfer(source, f)) ** 2 * np.asarray(psd, dtype=float)


def integrated_jitter(f, phase_psd, f_out, band=JITTER_BAND):
    """RMS jitter (s) of a one-sided phase PSD (rad^2/Hz) over the band.

    The PSD is interpolated in log-log and integrated on a fine log grid,
    so a sparse spectrum from a few .noise points still integrates well.
    """
    f = np.asarray(f, dtype=float)
    phase_psd = np.asarray(phase_psd, dtype=float)
    if f.size < 2 or f.shape != phase_psd.shape or np.any(np.diff(f) <= 0):
        raise ValueError("spectrum needs rising frequencies and one PSD value each")
    if f[0] > band[0] * (1 + 1e-9) or f[-1] < band[1] * (1 - 1e-9):
        raise ValueError("spectrum %.3g to %.3g Hz does not span %.3g to %.3g Hz"
                         % (f[0], f[-1], band[0], band[1]))
    if np.any(~np.isfinite(phase_psd)) or np.any(phase_psd <= 0):
        raise ValueError("phase PSD must be positive and finite")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 4001)
    psd = np.exp(np.interp(np.log(grid), np.log(f), np.log(phase_psd)))
    variance = np.trapezoid(psd, grid)
    return float(np.sqrt(variance) / (2 * np.pi * f_out))
