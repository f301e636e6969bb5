"""Skirl datasheet plots"""

import argparse
import csv
import json
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from skirl import spice, waveform

DOC = spice.ROOT / "doc"

# commit and run named in every title, set by main()
RUN = ""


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
    axes.set_title("Tuning curves, schematic, tt, vco bench\n%s" % RUN, fontsize=8)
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
    top.set_title("Lock transient, settling run, tt, loop bench\n%s" % RUN, fontsize=8)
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
    axes.set_title("Output phase noise by source, tt, noise bench, model estimate from\n"
                   "simulated sensitivities and device noise, %s" % RUN, fontsize=8)
    axes.legend(fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(target)
    print("wrote %s" % target)


def steps(changes, end):
    """Times and values of an output's changes as a step line up to end."""
    times = [t for t, _ in changes] + [end]
    values = [v for _, v in changes]
    return np.array(times), np.array(values + values[-1:])


def cold_start(table, folder, target, ratio=14):
    """VCTRL, calibration phases and phase error of one cold start of the RTL on the plant of a table."""
    sys.path.insert(0, str(spice.ROOT / "tb"))
    import runner

    folder.mkdir(parents=True, exist_ok=True)
    runner.cold_start(table, ratios=(ratio,), build_dir=folder, trace=folder)
    trace = json.loads((folder / ("cold_start_n%d.json" % ratio)).read_text())
    if trace["lock_at"] is None:
        raise SystemExit("the cold start at divide by %d did not lock" % ratio)
    end = trace["lock_at"] + 0.4e-6
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(5.5, 5.4), dpi=110,
                                                 gridspec_kw=dict(height_ratios=[2, 1.2, 1.6]))
    t, vctrl = np.array(trace["vctrl"]).T
    keep = t <= end
    top.plot(t[keep] * 1e6, vctrl[keep] * 1e3, linewidth=1.0)
    top.set_ylabel("VCTRL (mV)")
    top.set_title("Cold start, divide by %d, start-up RTL in Icarus with the model plant of\n%s, %s"
                  % (ratio, table.relative_to(spice.ROOT), RUN), fontsize=8)
    lanes = [("STATUS.lock", [(at, value & 1) for at, value in trace["status"]])]
    lanes += [(name, trace["changes"][name]) for name in ("ready", "div_rst_n", "precharge", "cal")]
    for lane, (name, changes) in enumerate(lanes):
        times, values = steps([c for c in changes if c[0] <= end], end)
        middle.step(times * 1e6, lane + 0.7 * np.array(values), where="post", linewidth=1.0)
    middle.set_yticks(np.arange(len(lanes)) + 0.35, [name for name, _ in lanes], fontsize=7)
    middle.set_ylim(-0.2, len(lanes))
    for at, band in trace["changes"]["band"]:
        top.annotate("band %d" % band, (at * 1e6, 60), fontsize=6, rotation=90)
    released = np.array([e for e in trace["errors"] if e[0] <= end])
    bottom.plot(released[:, 0] * 1e6, np.clip(released[:, 1] * 1e12, -200, 200), marker=".", markersize=2,
                linewidth=0.6)
    bottom.axhspan(-20, 20, color="0.9", zorder=0)
    bottom.set_ylim(-210, 210)
    bottom.set_ylabel("phase error (ps)\nclipped at 200")
    bottom.set_xlabel("time from reset (us)")
    for axes in (top, middle, bottom):
        axes.axvline(trace["enable_at"] * 1e6, color="0.5", linewidth=0.6, linestyle=":")
        axes.axvline(trace["release_at"] * 1e6, color="0.5", linewidth=0.6, linestyle="--")
        axes.axvline(trace["lock_at"] * 1e6, color="0.3", linewidth=0.6)
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print("wrote %s" % target)


def transfer(folder, target):
    """Charge per reference cycle against edge offset, one curve per run of the pump bench."""
    sources = sorted(folder.glob("*/transfer.csv"))
    if not sources:
        raise SystemExit("no transfer.csv under %s" % folder)
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=110)
    for source in sources:
        rows = list(csv.DictReader(source.open()))
        if not rows:
            raise SystemExit("%s holds no rows" % source)
        offsets = [float(row["offset_ps"]) for row in rows]
        charges = [float(row["charge_fc"]) for row in rows]
        axes.plot(offsets, charges, marker=".", markersize=3, label=source.parent.name.replace("_", " "))
    axes.axhline(0.0, color="0.5", linewidth=0.8)
    axes.axvline(0.0, color="0.5", linewidth=0.8)
    axes.set_xlabel("fdiv edge after ref edge (ps)")
    axes.set_ylabel("charge per cycle (fC)")
    axes.set_title("Detector and pump transfer, schematic, nominal netlist, pump bench\n%s" % RUN, fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)
    print("wrote %s" % target)


def commit():
    """Short hash of HEAD, marked when the tree holds changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                          cwd=spice.ROOT, check=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                             text=True, cwd=spice.ROOT, check=True).stdout.strip()
    return head + (" with uncommitted changes" if changed else "")


def main():
    global RUN
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=pathlib.Path, default=spice.ROOT / "build" / "plots",
                        help="output folder of signoff sim with the vco, loop and noise benches at tt")
    parser.add_argument("--plant", type=pathlib.Path, default=spice.ROOT / "tests" / "cases" / "plant_tt.toml")
    parser.add_argument("--commit", help="commit that the runs were made on, if not HEAD")
    parser.add_argument("--run", default="make plot-runs",
                        help="name of the run that made the bench outputs, for the titles (never a path)")
    arguments = parser.parse_args()
    runs = arguments.runs.resolve()
    RUN = "commit %s, %s" % (arguments.commit or commit(), arguments.run)
    bench = runs / "spec"
    cold_start(arguments.plant.resolve(), runs / "cold_start", DOC / "cold_start_tt.png")
    tuning(bench / "vco" / "tt" / "tuning.csv", DOC / "tuning_tt.png")
    lock(bench / "loop" / "tt" / "settle.dat", DOC / "lock_tt.png")
    phase_noise(bench / "noise" / "tt" / "spectra.txt", DOC / "phase_noise_tt.png")
    transfer(bench / "pump", DOC / "transfer_tt.png")


if __name__ == "__main__":
    main()
