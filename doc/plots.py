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


def phase_noise(source, target):
    """Output phase noise by source from the noise bench's spectra file."""
    lines = source.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    folder = next((line.split(" in ", 1)[1].split(". ")[0] for line in comments if " in " in line), None)
    if folder is None:
        raise SystemExit("%s does not name the run that wrote it" % source)
    header = lines[len(comments)].split()
    table = np.loadtxt(lines[len(comments) + 1:], ndmin=2)
    if table.shape[1] != len(header) or table.shape[0] < 2:
        raise SystemExit("%s is garbled" % source)
    columns = dict(zip(header, table.T))
    f = columns["frequency"]
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=110)
    for name in ("ring", "regulator", "resistor", "pump", "bias", "delay", "total"):
        style = dict(color="k", linewidth=1.6) if name == "total" else dict(linewidth=1.0)
        axes.semilogx(f, 10 * np.log10(columns[name] / 2), label=name, **style)
    axes.axvspan(1e4, 1e8, color="0.95", zorder=0)
    axes.set_ylim(-170, -80)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Output phase noise by source, model estimate from\nsimulated sensitivities and device noise (%s)"
                   % folder, fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target)
    print("wrote %s" % target)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", type=pathlib.Path,
                        default=BUILD / "skirl.sim.vco" / "spec" / "vco" / "tt" / "tuning.csv")
    parser.add_argument("--settle", type=pathlib.Path,
                        default=BUILD / "skirl.sim.loop" / "spec" / "loop" / "tt" / "settle.dat")
    parser.add_argument("--noise", type=pathlib.Path,
                        default=BUILD / "skirl.sim.noise" / "spec" / "noise" / "tt" / "spectra.txt")
    arguments = parser.parse_args()
    tuning(arguments.tuning, DOC / "tuning_tt.png")
    lock(arguments.settle, DOC / "lock_tt.png")
    phase_noise(arguments.noise, DOC / "phase_noise_tt.png")


if __name__ == "__main__":
    main()
