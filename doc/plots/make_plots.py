#!/usr/bin/env python3
"""Writes tuning.png and lock.png from the run folders of the vco and loop benches."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
import benchlib as bl  # noqa: E402
import vco  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def tuning(vco_folder, label, output):
    levels = [bl.VDD if level is None else level for level in vco.SWEEP_LEVELS]
    records = vco.bank_records(os.path.join(vco_folder, "bank_sweep"), vco.BANK_ORDER, levels)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for band in vco.BANDS:
        points = [(level, freq / 1e9) for level, freq, _, _ in records[band]]
        axes.plot([v for v, _ in points], [f for _, f in points], marker=".", linewidth=1)
    axes.axvspan(*vco.WINDOW, color="0.9", zorder=0)
    axes.axhline(4.97664, color="k", linewidth=0.6, linestyle="--")
    axes.axhline(4.85, color="r", linewidth=0.6)
    axes.axhline(5.10, color="r", linewidth=0.6)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves, bands 0 to 15, %s" % label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def read_dump(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            time, error = line.split()
            rows.append((float(time) * 1e9, float(error)))
    return rows


def lock(loop_folder, label, output):
    settle = read_dump(os.path.join(loop_folder, "settling", "phase.txt"))
    transistors = read_dump(os.path.join(loop_folder, "transistors", "phase.txt"))
    table = bl.read_table(os.path.join(loop_folder, "settling", "settle.txt"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100, sharex=True)
    top.plot([t for t, _ in settle], [e for _, e in settle], ".-", linewidth=0.8, markersize=2,
             label="settling run (behavioural oscillator and dividers)")
    top.plot([t for t, _ in transistors], [e for _, e in transistors], "o", markersize=3,
             label="whole transistor loop, ten cycles")
    top.set_ylabel("phase error at the pfd (ps)")
    top.legend(fontsize=7)
    step = max(1, len(table["time"]) // 4000)
    bottom.plot([t * 1e9 for t in table["time"][::step]], table["v(xdut.vctrl)"][::step], linewidth=0.6)
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (ns)")
    top.set_title("Lock transient, %s" % label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: make_plots.py VCO_RUN_FOLDER LOOP_RUN_FOLDER LABEL")
    vco_folder, loop_folder, label = sys.argv[1:]
    tuning(vco_folder, label, os.path.join(HERE, "tuning.png"))
    lock(loop_folder, label, os.path.join(HERE, "lock.png"))


if __name__ == "__main__":
    main()
