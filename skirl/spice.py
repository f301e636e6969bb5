"""Running ngspice decks inside signoff command benches."""

import os
import pathlib
import resource
import subprocess
import zlib

import numpy as np

from skirl.waveform import MeasurementError


ROOT = pathlib.Path(__file__).resolve().parents[1]


class SimulationError(RuntimeError):
    pass


def cpu_total():
    """CPU seconds, user and system, of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        used = resource.getrusage(who)
        total += used.ru_utime + used.ru_stime
    return total


def print_cpu_total():
    print("cpu_total_s = %.1f" % cpu_total(), flush=True)


def include(block):
    """Include line for a parent block, which signoff leaves to the deck."""
    return ".include %s\n" % (ROOT / "circuits" / (block + ".sp"))


def corner():
    """Corner settings that signoff passes to a command bench."""
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "RSPREAD", "CSPREAD", "CWIRE",
             "HEADER", "NETLIST", "DIR"]
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        raise SimulationError("not run by signoff: SIGNOFF_%s unset" % ", SIGNOFF_".join(missing))
    env = {n.lower(): os.environ["SIGNOFF_" + n] for n in names}
    for key in ("vdd", "temp", "rspread", "cspread", "cwire"):
        env[key] = float(env[key])
    env["dir"] = pathlib.Path(env["dir"])
    return env


def preamble(settings):
    """Lines that every deck of a bench starts with."""
    return ".include %s\n.include %s\n" % (settings["header"], settings["netlist"])


def run(deck, name, workdir):
    """Write and run one deck in batch mode; raise on any ngspice error."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / (name + ".sp")
    path.write_text(deck)
    log = workdir / (name + ".log")
    print("running %s" % path.name, flush=True)
    result = subprocess.run(["ngspice", "-b", path.name, "-o", log.name],
                            cwd=workdir, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text(errors="replace") if log.exists() else ""
    text += result.stdout
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low or "simulation interrupted" in low \
                or "timestep too small" in low:
            raise SimulationError("%s: %s" % (name, line.strip()))
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exit %d" % (name, result.returncode))
    return text


def read_table(path, stop=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError("%s: no data written" % path.name)
    with path.open() as handle:
        header = handle.readline().split()
        try:
            rows = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError("%s: garbled data (%s)" % (path.name, error)) from None
    if rows.size == 0 or rows.shape[1] != len(header):
        raise SimulationError("%s: garbled data" % path.name)
    table = {name: rows[:, k] for k, name in enumerate(header)}
    if stop is not None:
        # decks print their stop time to six digits, so allow for that rounding
        scale = rows[:, 0]
        if scale[-1] < stop * (1 - 1e-5):
            raise SimulationError("%s: run ended at %.4g s, short of %.4g s"
                                  % (path.name, scale[-1], stop))
    return table


# Mismatch draws: the design seeds size and tune a block, the judging seeds
# only judge it
DESIGN_SEEDS = range(1, 17)
JUDGING_SEEDS = range(17, 33)


def three_sigma(values):
    """Mean, sample sigma and abs(mean) + 3 sigma of one figure over seeds."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("a three-sigma figure needs two or more finite values")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return mean, sigma, abs(mean) + 3 * sigma


def worst_three_sigma(rows):
    """Column, mean, sigma and three-sigma figure of the column with the largest figure.

    rows holds one row of figures for each seed, and each column is a figure
    of its own over the seeds.
    """
    values = np.asarray(rows, dtype=float)
    if values.ndim != 2 or values.shape[1] == 0:
        raise MeasurementError("a three-sigma figure over columns needs one row of figures a seed")
    figures = [three_sigma(values[:, k]) for k in range(values.shape[1])]
    k = int(np.argmax([figure[2] for figure in figures]))
    return (k,) + figures[k]


def seed_figures(values, design=DESIGN_SEEDS, judging=JUDGING_SEEDS):
    """The worst design seed's value and the judging seeds' mean, sigma and three-sigma figure.

    values maps a seed to one signed figure.  Returns worst, worst_seed,
    mean, sigma and three_sigma.
    """
    worst_seed = max(design, key=lambda seed: abs(values[seed]))
    mean, sigma, figure = three_sigma([values[seed] for seed in judging])
    return dict(worst=float(values[worst_seed]), worst_seed=worst_seed, mean=mean, sigma=sigma,
                three_sigma=figure)

def mismatch(netlist, seed, sigma=0.015, keep=None):
    """Give every transistor line of a netlist a random threshold shift.

    An instance with multiplier m stands for m devices, so its shift has
    sigma / sqrt(m).  Each shift is drawn from the seed and the line's own
    subcircuit and device name, so a fixed seed gives the same shifts on every
    run, and a line added to one block moves no other block's draw.  A
    subcircuit is written once however often it is placed, so all its
    placements share its lines' shifts; a bench that needs a draw for each
    placement gives each one a renamed copy first, as the phase bench does for
    its stages and buffers and the divider bench for its second divider.
    With keep, a predicate on a subcircuit's name, only the lines of the
    subcircuits that it keeps are shifted, each by its shift in the whole draw.
    """
    lines = []
    block = ""
    for line in netlist.splitlines():
        line, _, comment = line.partition("$")
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            block = words[1].lower()
        elif words and words[0].lower() == ".ends":
            block = ""
        drawn = keep is None or (block and keep(block))
        if drawn and words and words[0][0] in "Nn" and len(words) >= 6 and "mos" in words[5].lower():
            m = 1.0
            for word in words[6:]:
                if word.lower().startswith("m="):
                    m = float(word[2:])
            key = zlib.crc32(("%s/%s" % (block, words[0].lower())).encode())
            shift = np.random.default_rng([seed, key]).normal(0.0, sigma / np.sqrt(m))
            line = "%s delvtrand=%.6g" % (line.rstrip(), shift)
        lines.append(line + (" $" + comment if comment else ""))
    return "\n".join(lines) + "\n"
