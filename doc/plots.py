"""Skirl datasheet plots"""

import argparse
import csv
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from skirl import spice, waveform

BUILD = spice.ROOT / "build" / "signoff"
DOC = spice.ROOT / "doc"


def tuning(source, target):
    """Frequency against VCTRL for every band, from the vco bench's tuning table."""
    rows = list(csv.DictReader(source.open()))
    if not rows:
        raise SystemExit("%s holds no rows" % source)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for band in sorted({int(row["band"]) for row in rows}):
        points = sorted((float(r["vctrl_v"]), float(r["frequency_ghz"])) for r in rows if int(r["band"]) == band)
        volts, ghz = zip(*points)
        axes.plot(np.array(volts) * 1e3, ghz, marker=".", label="band %d" % band)
    axes.axhspan(3.0, 3.5, color="0.9", zorder=0)
    axes.set_xlabel("VCTRL (mV)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves, schematic, tt (vco bench)")
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print("wrote %s" % target)


def lock(source, target):
    """Phase error and VCTRL of the loop bench's settling run."""
    table = spice.read_table(source)
    t = table["time"]
    vdd = float(np.max(table["v(ref)"]))
    reference = waveform.crossings(t, table["v(ref)"], vdd / 2, "rise")
    feedback = waveform.crossings(t, table["v(fdiv)"], vdd / 2, "rise")
    feedback = feedback[feedback > 4.2e-9]
    errors = waveform.edge_errors(reference, feedback)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 4.2), dpi=110)
    top.plot(feedback * 1e9, errors * 1e12, marker=".", markersize=3)
    top.axhspan(-20, 20, color="0.9", zorder=0)
    top.set_ylabel("phase error (ps)")
    top.set_title("Lock transient, settling run, tt (loop bench)")
    top.grid(alpha=0.3)
    bottom.plot(t * 1e9, table["v(vctrl)"] * 1e3, label="VCTRL")
    bottom.plot(t * 1e9, table["v(vreg)"] * 1e3, label="VREG", alpha=0.7)
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("mV")
    bottom.legend(fontsize=7)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print("wrote %s" % target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", type=pathlib.Path,
                        default=BUILD / "skirl.sim.vco" / "spec" / "vco" / "tt" / "tuning.csv")
    parser.add_argument("--settle", type=pathlib.Path,
                        default=BUILD / "skirl.sim.loop" / "spec" / "loop" / "tt" / "settle.dat")
    arguments = parser.parse_args()
    tuning(arguments.tuning, DOC / "tuning_tt.png")
    lock(arguments.settle, DOC / "lock_tt.png")


if __name__ == "__main__":
    main()
