#!/usr/bin/env python3
"""Writes a plot of phase noise by source (doc/plots/phase_noise_CORNER.png) from the phase_noise.txt that the model bench leaves in its run folder."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "free_dbc": "oscillator, free-running",
    "osc_dbc": "oscillator tank and tail",
    "bias_dbc": "ptat_bias through the tail",
    "varbias_dbc": "varactor gate bias",
    "track_dbc": "tracking DAC through vtrack",
    "pump_dbc": "charge pump",
    "r1_dbc": "R1",
    "r3_dbc": "R3",
    "edges_dbc": "reference and divider edges",
    "total_dbc": "total at the output",
}


def read(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise SystemExit("%s: not a phase noise table" % path)
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def main(table_path, output, label):
    table = read(table_path)
    offsets = table["offset_hz"]
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    styles = {"free_dbc": dict(color="0.6", linestyle="--", linewidth=1), "total_dbc": dict(color="k", linewidth=2)}
    for name, text in LABELS.items():
        axes.semilogx(offsets, table[name], label=text, **styles.get(name, dict(linewidth=1)))
    axes.set_ylim(-170, -60)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_xlabel("offset from 4.97664 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise by source, estimate, %s" % label, fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: make_phase_noise.py PHASE_NOISE_TXT OUTPUT_PNG LABEL")
    main(*sys.argv[1:])
