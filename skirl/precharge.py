"""Precharge buffer error under mismatch."""

import math
import re

import numpy as np

from skirl import loop, spice, startup
from skirl.corner import until_converged
from skirl.waveform import MeasurementError

# levels as (tap, eighths above it): taps 2, 4 and 6 and a level between taps
LEVELS = ((2, 0), (4, 0), (6, 0), (4, 5))
DESIGN_SEEDS = spice.DESIGN_SEEDS
JUDGING_SEEDS = spice.JUDGING_SEEDS

# ngspice solves every level of a deck from zero, by gmin stepping, and not
# from the level before. A seed whose operating point fails is solved again
# with KLU, then with 1 TOhm node shunts, which move no node by more than a
# pA through them.
SOLVERS = (("", "the default solver"), (".options klu", "KLU"), (".options klu rshunt=1e12", "KLU and node shunts"))

# Each seed's level is solved in a deck of its own, started from the nominal
# netlist's operating point at that level. From zero every operating point
# needs gmin stepping, about 0.4 s a level, against 0.04 s from the nominal
# point. At the default reltol Newton stops up to 0.03 mV short from that
# start at 125 C (seed 11, ff), so these decks take reltol=1e-4, which puts
# every seed within 0.5 uV of the stepped solution at every corner.
NOMINAL_START = "the nominal operating point"
NOMINAL_OPTIONS = ".options reltol=1e-4"

DECK = """* Precharge buffer with precharge high, %(title)s
.include %(header)s
.include %(netlist)s
%(solver)s

* supply and codes through their source impedance
Vdd vdd 0 %(vdd).6g
%(sources)s

* bias, precharge level and filter, with the pump reference diode stand-in
Xbias enable regcode0 regcode1 regcode2 precharge vctrl vc1 vtap vtap7 vlevel iref vdd 0 bias
Xlevel enable regcode0 regcode1 regcode2 fine0 fine1 fine2 vlevel vdd 0 precharge_level
Xfilter vctrl vc1 0 loop_filter
Rrefload iref 0 20k

.control
%(steps)s
.endc
.end
"""

CODES = ("regcode0", "regcode1", "regcode2", "fine0", "fine1", "fine2")
RESULT = re.compile(r"^precharge_level_(\d+)_(\d+)\s*=\s*(\S+)\s*$")


def code_bits(tap, fine):
    """Levels of the six code inputs for a tap and eighths of a tap above it."""
    startup.level_voltage(1.0, tap, fine)
    return {"regcode%d" % k: tap >> k & 1 for k in range(3)} | {"fine%d" % k: fine >> k & 1 for k in range(3)}


def state_name(name, level):
    """Node state file that a deck writes at one level."""
    return "%s_%d_%d.ic" % ((name,) + tuple(level))


def deck(settings, netlist, title, levels=LEVELS, solver="", state=None):
    """Operating points at every level, each printed as precharge_level_TAP_FINE.

    Given a state name, each level's node voltages are written to its own
    state file.
    """
    vdd = settings["vdd"]
    sources = []
    for name in ("enable", "precharge") + CODES:
        sources.append("V%s %s_drive 0 %.6g" % (name, name, vdd if name in ("enable", "precharge") else 0.0))
        sources.append("R%s %s_drive %s 1k" % (name, name, name))
    steps = []
    for tap, fine in levels:
        for name, bit in code_bits(tap, fine).items():
            steps.append("alter V%s dc = %.6g" % (name, vdd * bit))
        steps.append("op")
        steps.append("let precharge_level_%d_%d = v(vc1) - v(vlevel)" % (tap, fine))
        steps.append("print precharge_level_%d_%d" % (tap, fine))
        if state is not None:
            steps.append("wrnodev %s" % state_name(state, (tap, fine)))
    return DECK % dict(title=title, header=settings["header"], netlist=netlist, solver=solver, vdd=vdd,
                       sources="\n".join(sources), steps="\n".join(steps))


def parse(text, levels=LEVELS):
    """C1 less vlevel at every level, in volts, from a run's printed lines."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if not match:
            continue
        level = (int(match.group(1)), int(match.group(2)))
        try:
            value = float(match.group(3))
        except ValueError:
            raise MeasurementError("unparsed precharge error %r" % line.strip()) from None
        if not math.isfinite(value):
            raise MeasurementError("precharge error at tap %d and %d eighths is %r" % (level + (value,)))
        if level in found:
            raise MeasurementError("precharge error at tap %d and %d eighths printed twice" % level)
        found[level] = value
    missing = [level for level in levels if level not in found]
    if missing:
        raise MeasurementError("no precharge error at %s" % ", ".join("tap %d and %d eighths" % m for m in missing))
    return [found[level] for level in levels]


def nodeset_lines(state):
    """One .nodeset line for each node voltage of a state."""
    if not state:
        raise MeasurementError("no node voltages to start from")
    lines = []
    for node, value in state.items():
        if not math.isfinite(value) or not re.fullmatch(r"[^()\s=]+", node):
            raise MeasurementError("cannot start node %r at %r" % (node, value))
        lines.append(".nodeset v(%s)=%.6g" % (node, value))
    return "\n".join(lines)


def nominal_states(settings, library, folder, levels=LEVELS):
    """Errors of the nominal netlist at every level, and its node voltages at each."""
    name = "precharge_seed0"
    netlist = folder / "netlist_precharge_seed0.sp"
    netlist.write_text(library)
    text = until_converged(name, SOLVERS, lambda solver, attempt: spice.run(
        deck(settings, netlist.name, "nominal netlist", levels, solver, state=name), name, folder))
    errors = parse(text, levels)
    states = {}
    for level in levels:
        path = folder / state_name(name, level)
        if not path.exists():
            raise spice.SimulationError("%s: no node state written at tap %d and %d eighths" % ((name,) + level))
        states[level] = loop.read_state(path.read_text(errors="replace"))
    return errors, states


def seed_errors(settings, library, seed, folder, levels=LEVELS, states=None):
    """C1 less vlevel at every level for one seed (0 for the nominal netlist).

    Given the nominal netlist's states, each level runs in a deck of its own
    from the state at that level, falling back to the solvers from zero.
    """
    name = "precharge_seed%d" % seed
    netlist = folder / ("netlist_precharge_seed%d.sp" % seed)
    netlist.write_text(spice.mismatch(library, seed) if seed else library)
    title = "seed %d" % seed if seed else "nominal netlist"
    if states is None:
        text = until_converged(name, SOLVERS, lambda solver, attempt: spice.run(
            deck(settings, netlist.name, title, levels, solver), name, folder))
        return parse(text, levels)
    errors = []
    for level in levels:
        if level not in states:
            raise MeasurementError("no nominal state at tap %d and %d eighths" % level)
        solvers = ((NOMINAL_OPTIONS + "\n" + nodeset_lines(states[level]), NOMINAL_START),) + SOLVERS
        deck_name = "%s_%d_%d" % ((name,) + tuple(level))
        text = until_converged(deck_name, solvers, lambda solver, attempt: spice.run(
            deck(settings, netlist.name, title, (level,), solver), deck_name, folder))
        errors += parse(text, (level,))
    return errors


def summary(errors, design=DESIGN_SEEDS, judging=JUDGING_SEEDS, levels=LEVELS):
    """Each level's worst design seed and its judging seeds' three-sigma figure.

    errors maps a seed to its list of errors, one a level.  Returns one dict a
    level with level, worst (signed), worst_seed, mean, sigma and three_sigma.
    """
    missing = [seed for seed in list(design) + list(judging) if seed not in errors]
    if missing:
        raise MeasurementError("no precharge errors for seed %s" % ", ".join(map(str, missing)))
    return [dict(level=level, **spice.seed_figures({seed: values[k] for seed, values in errors.items()},
                                                   design, judging))
            for k, level in enumerate(levels)]


def judged(settings, library, folder, seeds=JUDGING_SEEDS, levels=LEVELS):
    """The largest abs(mean) + 3 sigma of the judging seeds over the levels, in volts."""
    errors = {seed: seed_errors(settings, library, seed, folder, levels) for seed in seeds}
    figures = [spice.three_sigma([errors[seed][k] for seed in seeds])[2] for k in range(len(levels))]
    return max(figures)
