#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl
import vco

# The drawn core on ptat_bias with its coil, buffer and divider loads, as the vco bench runs it.
# Band 0 at the top of the window is the highest point because the frequency falls with every
# unit switched in and rises with vctrl across the window. The run checks both around that
# point: band 0 lower down the window and band 1 at its top must come out lower.
TOP = (0, vco.WINDOW[1])
CHECKS = ((0, vco.WINDOW[1] - 0.2), (1, vco.WINDOW[1]))


def main():
    points = [CHECKS[0], TOP, CHECKS[1]]
    _, freqs, _ = vco.point_sweep(points, "core_top")
    measured = dict(zip(points, freqs))
    top = measured[TOP]
    bl.emit("fmax_ghz", max(freqs) / 1e9)
    bl.emit("band0_top_ghz", top / 1e9)
    bl.emit("band0_below_ghz", measured[CHECKS[0]] / 1e9)
    bl.emit("band1_top_ghz", measured[CHECKS[1]] / 1e9)
    bl.emit("top_is_highest", 1 if top >= max(freqs) else 0)


if __name__ == "__main__":
    bl.main(main)
