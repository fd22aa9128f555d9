#!/usr/bin/env python3
"""Wiring capacitance per net of an extracted netlist, summed from its C elements, with the largest neighbours."""

import collections
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def value(text):
    if text[-1].lower() in SCALE:
        return float(text[:-1]) * SCALE[text[-1].lower()]
    return float(text)


def main(netlist, nets, neighbours=4):
    total = collections.Counter()
    between = collections.Counter()
    with open(netlist) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 4 or not fields[0].upper().startswith("C"):
                continue
            first, second, farads = fields[1], fields[2], value(fields[3])
            total[first] += farads
            total[second] += farads
            between[tuple(sorted((first, second)))] += farads
    for net in nets:
        shares = sorted(((farads, pair[0] if pair[1] == net else pair[1])
                         for pair, farads in between.items() if net in pair), reverse=True)
        listed = ", ".join("%s %.1f" % (other, farads * 1e15) for farads, other in shares[:neighbours])
        print("%-8s %7.1f fF  (%s)" % (net, total[net] * 1e15, listed))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:] or ["outp", "outn", "tail"])
