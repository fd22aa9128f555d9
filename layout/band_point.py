#!/usr/bin/env python3
"""Frequency and local gain of one band at one vctrl level, read back from the bank sweep of a vco bench run."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import benchlib as bl  # noqa: E402
import vco  # noqa: E402


def supply(folder):
    with open(os.path.join(folder, "header.spice")) as handle:
        for line in handle:
            if line.startswith(".param vdd="):
                return float(line.split("=")[1])
    raise bl.BenchError("no vdd in %s/header.spice" % folder)


def main(folder, band, level):
    vdd = supply(folder)
    levels = [vdd if item is None else item for item in vco.SWEEP_LEVELS]
    records = vco.bank_records(os.path.join(folder, "bank_sweep"), vco.BANK_ORDER, levels)
    curve = [(vctrl, freq) for vctrl, freq, _, _ in records[band]]
    for vctrl, freq in curve:
        if abs(vctrl - level) < 1e-6:
            gain = vco.slope_at(curve, level)
            print("band %d at %.2f V: %.4f GHz, %.1f MHz/V" % (band, level, freq / 1e9, gain / 1e6))
            return
    sys.exit("%.2f V is not a level of the sweep" % level)


if __name__ == "__main__":
    main(sys.argv[1], int(sys.argv[2]), float(sys.argv[3]))
