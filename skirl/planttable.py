"""Skirl plant table"""

import csv
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np

from skirl import plant

CORNER = "tt"
RATIO = 14

# The model bench does not print the divider's first-edge latency yet, so
# the divider bench's first_edge figure at 3.5 GHz at tt (datasheet) stands in.
FIRST_EDGE_LATENCY = 1.636e-9

# No bench measures the detector's reset on-time, so the plan's few tens of
# picoseconds stand in.
RESET_TIME = 30e-12

TUNING_COLUMNS = ("band", "vctrl_v", "vreg_v", "frequency_ghz")
NUMBER = r"([-+0-9.eE]+)"
FILTER_LINE = re.compile(r"filter fitted from its AC run: R %s kOhm, C1 %s pF, C2 %s pF" % ((NUMBER,) * 3))
REGULATOR_LINE = re.compile(r"regulator at VCTRL %s mV: gain %s, pole pair at %s MHz with Q %s" % ((NUMBER,) * 4))
RATIO_LINE = re.compile(r"divide by (\d+): band (\d+), dcount")
PUMP_LINE = re.compile(r"divide by (\d+), trim (\d+): nominal UP %s uA and DN %s uA" % ((NUMBER,) * 2))
DIVIDER_LINE = re.compile(r"divider delay from ph0 to fdiv is %s ps" % NUMBER)
PRECHARGE_LINE = re.compile(r"precharge step from tap \d+ to tap \d+: .*an equivalent time constant of %s ns"
                            % NUMBER)


class InputError(ValueError):
    pass


def read_tuning(path):
    """Per band, the (vctrl, vreg, frequency) points of the oscillator bench."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in TUNING_COLUMNS):
        raise InputError("%s: needs the columns %s" % (path, ", ".join(TUNING_COLUMNS)))
    bands = {}
    for number, row in enumerate(rows, start=2):
        try:
            band = int(row["band"])
            point = tuple(float(row[column]) for column in TUNING_COLUMNS[1:])
        except (TypeError, ValueError):
            raise InputError("%s line %d: unreadable row %r" % (path, number, row)) from None
        if not (0 <= band < plant.BANDS and all(np.isfinite(point))):
            raise InputError("%s line %d: band or value out of range" % (path, number))
        bands.setdefault(band, []).append(point)
    missing = [band for band in range(plant.BANDS) if len(bands.get(band, [])) < 2]
    if missing:
        raise InputError("%s: bands %s have fewer than two points" % (path, missing))
    return {band: np.array(sorted(points)) for band, points in bands.items()}


def read_model_log(path, ratio=RATIO):
    """Filter, regulator, pump, divider and precharge figures from the model bench's log."""
    text = pathlib.Path(path).read_text(errors="replace")
    figures = {}

    found = FILTER_LINE.findall(text)
    if len(found) != 1:
        raise InputError("%s: %d filter lines, one wanted" % (path, len(found)))
    r, c1, c2 = (float(v) for v in found[0])
    figures.update(r=r * 1e3, c1=c1 * 1e-12, c2=c2 * 1e-12)

    # each regulator line comes just before the line naming its N
    regulators = {}
    pending = None
    for line in text.splitlines():
        match = REGULATOR_LINE.search(line)
        if match:
            pending = [float(v) for v in match.groups()]
            continue
        match = RATIO_LINE.search(line)
        if match and pending is not None:
            regulators[int(match.group(1))] = pending
            pending = None
    if ratio not in regulators:
        raise InputError("%s: no regulator pole pair for N = %d" % (path, ratio))
    _, gain, f0, q = regulators[ratio]
    figures.update(regulator_gain=gain, regulator_f0=f0 * 1e6, regulator_q=q)

    pumps = {int(n): (int(trim), float(up), float(dn)) for n, trim, up, dn in PUMP_LINE.findall(text)}
    if ratio not in pumps:
        raise InputError("%s: no nominal pump current for N = %d" % (path, ratio))
    trim, up, dn = pumps[ratio]
    figures.update(unit_current=0.5 * (up + dn) * 1e-6 / (8 + trim), up_dn_ratio=up / dn)

    found = DIVIDER_LINE.findall(text)
    if len(found) != 1:
        raise InputError("%s: %d divider delay lines, one wanted" % (path, len(found)))
    figures.update(divider_delay=float(found[0]) * 1e-12)

    found = PRECHARGE_LINE.findall(text)
    if len(found) != 1:
        raise InputError("%s: %d precharge time constant lines, one wanted" % (path, len(found)))
    try:
        figures.update(precharge_time_constant=float(found[0]) * 1e-9)
    except ValueError:
        raise InputError("%s: unreadable precharge time constant %r" % (path, found[0])) from None
    return figures


def parameters(tuning_path, log_path, vdd):
    tuning = read_tuning(tuning_path)
    figures = read_model_log(log_path)
    bands = []
    for band in range(plant.BANDS):
        points = tuning[band]
        vctrl, vreg, frequency = points[:, 0], points[:, 1], points[:, 2] * 1e9
        try:
            bands.append(plant.Band(vreg, frequency, vctrl, vreg))
        except plant.TableError as error:
            raise InputError("%s: band %d: %s" % (tuning_path, band, error)) from None
    try:
        return plant.PlantParameters(vdd=vdd, bands=bands, first_edge_latency=FIRST_EDGE_LATENCY,
                                     reset_time=RESET_TIME, **figures)
    except plant.TableError as error:
        raise InputError("%s: %s" % (log_path, error)) from None


def run_files(folder, bench, corner=CORNER):
    """Run folder of one bench inside a signoff sim output folder."""
    run = pathlib.Path(folder) / "spec" / bench / corner
    if not run.is_dir():
        raise InputError("%s: no run of bench %s at %s" % (folder, bench, corner))
    return run


def corner_vdd(run):
    """Supply of the run, from the header that signoff wrote into it."""
    header = (run / "header.spice").read_text()
    match = re.search(r"\.param\s+vdd\s*=\s*%s" % NUMBER, header)
    if not match:
        raise InputError("%s: no vdd parameter" % (run / "header.spice"))
    return float(match.group(1))


def main(argv):
    if len(argv) != 4:
        print("usage: planttable.py VCO_RUN MODEL_RUN OUTPUT", file=sys.stderr)
        return 2
    vco, model_run, output = argv[1:]
    try:
        vco_dir = run_files(vco, "vco")
        model_dir = run_files(model_run, "model")
        vdd = corner_vdd(vco_dir)
        print("reading %s and %s" % (vco_dir / "tuning.csv", model_dir / "command.log"), flush=True)
        table = parameters(vco_dir / "tuning.csv", model_dir / "command.log", vdd)
    except (InputError, OSError) as error:
        print("plant table failed: %s" % error, file=sys.stderr)
        return 1
    title = ("Generated by skirl/planttable.py from the vco run %s and the model run %s at %s"
             % (vco, model_run, CORNER))
    pathlib.Path(output).write_text(table.to_toml(title))
    print("wrote %s" % output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
