"""Tracking path and pump code for the loop model: the DAC, its filter, the window comparators and the icp ratios."""

import os

import benchlib as bl
import blocks

TRACK_CODES = 32
TRACK_MID_CODE = 16
TRACK_LOAD = "0.5p"                     # tracking varactors' wells on vtrack
TRACK_STEP_US = 2.0
TRACK_STOP_US = 80.0
TRACK_TSTEP_NS = 20.0
WINDOW_RAMP = (0.3, 1.1, 1e-3)           # V, V and V/us, as slow as the window's own deck
WINDOW_STEP_US = 0.2
PUMP_CODES = (0, 1, 2, 3)
PUMP_TABLE_CODE = 2


def code_sources(code, prefix="vtrack_bit"):
    return "\n".join("%s%d track%d 0 %s" % (prefix, bit, bit, "{vdd}" if code >> bit & 1 else "0")
                     for bit in range(5))


def dac_deck(bits, control, supply_ac=""):
    """The DAC on its load, its bits from the given sources, with a control block."""
    return """
vsupply vdd 0 {{vdd}}{ac}
vground vss 0 0
{bits}
xdac track4 track3 track2 track1 track0 vtrack vdd vss vco_track
cload vtrack 0 {load}
.control
{pre}{control}
.endc
""".format(bits=bits, load=TRACK_LOAD, pre=bl.CONTROL_PRE, control=control, ac=supply_ac)


def dac_levels():
    """vtrack at every code, each an operating point, and the filter's time constant from a one-code step."""
    folder = bl.workdir("track_dac")
    output = os.path.join(folder, "levels.txt")
    if os.path.exists(output):
        os.remove(output)
    steps = []
    for code in range(TRACK_CODES):
        for bit in range(5):
            steps.append("alter vtrack_bit%d = %s" % (bit, "%g" % bl.VDD if code >> bit & 1 else "0"))
        steps += ["op", "echo %d $&v(vtrack) >> %s" % (code, output), "destroy all"]
    body = dac_deck(code_sources(0), "\n".join(steps))
    blocks.simulate("track_dac", body)
    codes, levels = blocks.read_pairs(output)
    if [int(code) for code in codes] != list(range(TRACK_CODES)):
        raise bl.BenchError("track_dac: %d levels for %d codes" % (len(levels), TRACK_CODES))

    # Code 15 to 16 flips every bit, the step that rings most in a ladder
    pulse = "\n".join("vtrack_bit%d track%d 0 pwl(0 %s %gu %s %gu %s)"
                      % (bit, bit, "{vdd}" if 15 >> bit & 1 else "0", TRACK_STEP_US,
                         "{vdd}" if 15 >> bit & 1 else "0", TRACK_STEP_US + 0.001,
                         "{vdd}" if 16 >> bit & 1 else "0") for bit in range(5))
    body = dac_deck(pulse, "tran %gn %gu\nwrdata step.txt v(vtrack)" % (TRACK_TSTEP_NS, TRACK_STOP_US))
    folder = blocks.simulate("track_step", body)
    wave = bl.read_table(os.path.join(folder, "step.txt"))
    time, vtrack = wave["time"], wave["v(vtrack)"]
    start = blocks.interpolate(time, vtrack, TRACK_STEP_US * 1e-6)
    end = vtrack[-1]
    if abs(end - levels[TRACK_MID_CODE]) > 0.02 * abs(levels[TRACK_MID_CODE] - levels[TRACK_MID_CODE - 1]) + 1e-4:
        raise bl.BenchError("track_step: vtrack ends at %.4f V, not at code 16's %.4f V" % (end, levels[TRACK_MID_CODE]))
    reached = blocks.crossing(time, vtrack, start + (1 - 1 / 2.718281828459045) * (end - start),
                              falling=end < start)
    if reached is None:
        raise bl.BenchError("track_step: vtrack never covers 63% of the step")
    return levels, reached - TRACK_STEP_US * 1e-6


def window_levels():
    """vint at which vint_hi rises on the way up and vint_lo rises on the way down."""
    low, high, slope = WINDOW_RAMP
    ramp_us = (high - low) / slope
    # A DC sweep lost convergence at the hysteresis and left the xhigh_po bodies far outside
    # their range, so vint is a slow triangle as in the window's own deck.
    body = """
vsupply vdd 0 {{vdd}}
vground vss 0 0
vvint vint 0 pwl(0 {low} {top:.6g}u {high} {end:.6g}u {low})
xwindow vint vint_hi vint_lo vdd vss vint_window
.control
{pre}tran {step:.6g}u {end:.6g}u 0 {step:.6g}u
wrdata ramp.txt v(vint) v(vint_hi) v(vint_lo)
.endc
""".format(low=low, high=high, top=ramp_us, end=2 * ramp_us, step=WINDOW_STEP_US, pre=bl.CONTROL_PRE)
    folder = blocks.simulate("vint_window", body)
    table = bl.read_table(os.path.join(folder, "ramp.txt"))
    time, vint = table["time"], table["v(vint)"]
    half = 0.5 * bl.VDD
    rising = blocks.crossing(time, table["v(vint_hi)"], half)
    top = ramp_us * 1e-6
    later = [index for index, moment in enumerate(time) if moment >= top]
    fall_time = blocks.crossing([time[index] for index in later], [table["v(vint_lo)"][index] for index in later], half)
    if rising is None or fall_time is None:
        raise bl.BenchError("vint_window: an output never switches over %g to %g V" % (low, high))
    rise = blocks.interpolate(time, vint, rising)
    fall = blocks.interpolate(time, vint, fall_time)
    return fall, rise


def pump_ratios(vctrl):
    """Mean of the up and down currents into vctrl at each icp code, over code 2's."""
    folder = bl.workdir("pump_codes")
    output = os.path.join(folder, "currents.txt")
    if os.path.exists(output):
        os.remove(output)
    steps = []
    for code in PUMP_CODES:
        steps += ["alter vicp1 = %s" % ("%g" % bl.VDD if code >> 1 & 1 else "0"),
                  "alter vicp0 = %s" % ("%g" % bl.VDD if code & 1 else "0")]
        for up in (True, False):
            steps += ["alter vup = %s" % ("%g" % bl.VDD if up else "0"),
                      "alter vupb = %s" % ("0" if up else "%g" % bl.VDD),
                      "alter vdn = %s" % ("0" if up else "%g" % bl.VDD),
                      "alter vdnb = %s" % ("%g" % bl.VDD if up else "0"),
                      "op", "let current = abs(i(vprobe))",
                      "echo %d $&current >> %s" % (code, output), "destroy all"]
    body = """
vsupply vdd 0 {{vdd}}
vground vss 0 0
{bias}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vsense vint 0 {vctrl}
venable cp_en 0 {{vdd}}
vhold hold 0 0
vicp1 icp1 0 {{vdd}}
vicp0 icp0 0 0
vout out 0 {vctrl}
vprobe out pin 0
xpump up upb dn dnb pin vint cp_en hold icp1 icp0 ib_cp vdd vss cp
.control
{pre}{steps}
.endc
""".format(bias=blocks.bias(("ib_cp",)), vctrl="%.6g" % vctrl, pre=bl.CONTROL_PRE, steps="\n".join(steps))
    blocks.simulate("pump_codes", body)
    codes, currents = blocks.read_pairs(output)
    if len(currents) != 2 * len(PUMP_CODES):
        raise bl.BenchError("pump_codes: %d currents for %d codes" % (len(currents), len(PUMP_CODES)))
    means = [0.5 * (currents[2 * index] + currents[2 * index + 1]) for index in range(len(PUMP_CODES))]
    return [mean / means[PUMP_TABLE_CODE] for mean in means]


def track_offsets(band, vctrl, levels):
    """Frequency change from the tuning tables' vtrack at codes 0, 8, 16, 24 and 31, band and vctrl held.

    One staircase run steps vtrack down from code 31 like the tuning staircase, so the settling left
    after each step has one sign. The tuning tables are measured at blocks.TRACK_MID, which the
    DAC's code 16 meets only at tt, so that level is a step of its own.
    """
    points = sorted({levels[code] for code in (0, 8, TRACK_MID_CODE, 24, 31)} | {blocks.TRACK_MID}, reverse=True)
    steps, time = [], 0.0
    for index, level in enumerate(points):
        hold = blocks.START_NS if index == 0 else blocks.RAMP_NS + blocks.SETTLE_NS + blocks.MEASURE_NS
        steps.append((level, time, time + hold))
        time += hold
    pieces = []
    for level, start, end in steps:
        moved = start + blocks.RAMP_NS if start > 0 else 0.0
        pieces.append("%.6gn %.6g %.6gn %.6g" % (moved, level, end, level))
    sources = "\n".join("vband%d band%d 0 %s" % (bit, bit, value)
                        for bit, value in zip((3, 2, 1, 0), blocks.band_levels(band)))
    deck = blocks.oscillator_deck("%.6g" % vctrl, sources, time, track="pwl(%s)" % " ".join(pieces))
    folder = blocks.simulate("track_offsets", deck)
    table = bl.read_table(os.path.join(folder, "wave.txt"))
    freqs = {level: blocks.frequency(table["time"], table["vdiff"], (end - blocks.MEASURE_NS) * 1e-9, end * 1e-9)
             for level, start, end in steps}
    grid = sorted(points)
    return grid, [freqs[level] - freqs[blocks.TRACK_MID] for level in grid]


def dac_noise(low=1e3, high=1e8, points=4):
    """Frequencies and the noise density (V/sqrt(Hz)) at vtrack, the DAC at mid-scale into its load."""
    # noise needs an input source with an AC value, though only the output density is used
    body = dac_deck(code_sources(TRACK_MID_CODE), "noise v(vtrack) vsupply dec %d %g %g\nsetplot previous\n"
                    "wrdata track_noise.txt onoise_spectrum" % (points, low, high), supply_ac=" ac 1")
    folder = blocks.simulate("track_noise", body)
    table = bl.read_table(os.path.join(folder, "track_noise.txt"))
    freqs, density = table["frequency"], table["onoise_spectrum"]
    if not density or min(density) <= 0:
        raise bl.BenchError("the DAC noise is not positive in %s" % folder)
    return freqs, density


def track_gain(found_track):
    """Hz/V of the tracking varactor about mid-scale, from codes 8 and 24."""
    grid, offsets, levels = found_track["vtrack"], found_track["offsets"], found_track["levels"]
    low, high = grid.index(levels[8]), grid.index(levels[24])
    return (offsets[high] - offsets[low]) / (grid[high] - grid[low])
