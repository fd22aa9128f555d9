#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402

F_NOMINAL = 4.97664e9
F_CHECK = (4.60e9, 5.35e9)
INPUT_COMMON_MODE = 0.9
INPUT_PEAK = 0.25
SOURCE_OHMS = 200
RELEASE_PHASES = 6
SETTLE_S = 2e-9
LOW_S = 2.5e-9
RELEASE_CYCLES = 5
RATIO_PERIODS = 1
FB_TOLERANCE = 0.01
HALF_TOLERANCE = 0.02
COUNT_FREQUENCIES = (4.60e9, F_NOMINAL, 5.35e9)
COUNT_STEPS_PER_CYCLE = 25
STEPS_PER_CYCLE = 50


def chain(freq, reset_source):
    """Devices of the chain with its drive and loads; reset_source drives node div_rst."""
    return f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
vload vdd_load 0 {{vdd}}
vbias vdd_bias 0 {{vdd}}

* DRIVE
* The oscillator buffer's followers: sine, 200 ohm each side.
iib vdd_bias ib_cml 20u
vdrive_p drive_p 0 sin({INPUT_COMMON_MODE} {INPUT_PEAK} {freq} 0 0 0)
vdrive_n drive_n 0 sin({INPUT_COMMON_MODE} {INPUT_PEAK} {freq} 0 0 180)
rsource_p drive_p inp {SOURCE_OHMS}
rsource_n drive_n inn {SOURCE_OHMS}
{reset_source}

* CHAIN
xcml inp inn i_p i_n q_p q_n ib_cml vdd vss div2_cml
xlevel i_p i_n clk2 vdd vss cml2cmos
xtspc clk2 clk4 vdd vss div2_tspc
xcount clk4 div_rst fb fb_half vdd vss div8

* LOADS
xpfd_flop fb vss vdd_load vss vss vdd_load vdd_load pfd_q sky130_fd_sc_hd__dfrtp_1
cfb fb 0 10f
cfb_half fb_half 0 10f
"""


def transient(name, freq, reset_source, stop, steps=STEPS_PER_CYCLE):
    step = 1.0 / (freq * steps)
    body = chain(freq, reset_source) + f"""
.options method=trap
.control
{benchlib.TRANSIENT_PRE}
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata wave.txt v(inp) v(inn) v(div_rst) v(fb) v(fb_half) i(vdd)
.endc
"""
    folder = benchlib.run(name, body, kit_cells=True)
    return os.path.join(folder, "wave.txt")


edges = benchlib.edge_times


def period(wave, column, level, start, minus=None):
    args = ["freq", wave, column, "--level", level, "--from", start]
    if minus:
        args += ["--minus", minus]
    figures = benchlib.measure(*args)
    if figures.get("edges", 0) < 2:
        raise benchlib.BenchError("too few edges of %s in %s" % (column, wave))
    return figures["period_s"]


def average(wave, column, start, stop):
    table = benchlib.read_table(wave)
    time, value = table["time"], table[column]
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right > left:
            total += 0.5 * (value[index - 1] + value[index]) * (right - left)
    return total / (stop - start)


def counts(wave, vdd, release):
    """Input periods in each fb and fb_half period after the first edge that follows release,
    and the fb edges counted."""
    input_period = period(wave, "v(inp)", 0, release, minus="v(inn)")
    fb_edges = edges(wave, "v(fb)", vdd / 2, release)[1:]
    half_edges = edges(wave, "v(fb_half)", vdd / 2, release)[1:]
    fb_counts = [(late - early) / input_period for early, late in zip(fb_edges, fb_edges[1:])]
    half_counts = [(late - early) / input_period for early, late in zip(half_edges, half_edges[1:])]
    return fb_counts, half_counts, fb_edges


def exact(fb_counts, half_counts):
    """Every period counted, fb in 32 input periods and fb_half in 64."""
    return (bool(fb_counts) and bool(half_counts)
            and all(abs(count - 32) < FB_TOLERANCE for count in fb_counts)
            and all(abs(count - 64) < HALF_TOLERANCE for count in half_counts))


def worst(counts, nominal):
    """The count furthest from nominal, or 0 when no whole period was seen."""
    return max(counts, key=lambda count: abs(count - nominal)) if counts else 0.0


def release_run(vdd):
    """Release div_rst at several phases of the divider clock, then let the chain run."""
    clock_period = 4.0 / F_NOMINAL
    points = ["0 {vdd}"]
    releases = []
    time = SETTLE_S
    for phase in range(RELEASE_PHASES + 1):
        # Release spacing is a whole number of divider clocks plus 1/RELEASE_PHASES of one.
        release = time + phase * clock_period * (RELEASE_CYCLES + 1.0 / RELEASE_PHASES)
        releases.append(release)
        points.append("%.6g {vdd} %.6g 0" % (release, release + 20e-12))
        if phase < RELEASE_PHASES:
            points.append("%.6g 0 %.6g {vdd}" % (release + LOW_S, release + LOW_S + 20e-12))
    source = "vreset div_rst 0 pwl(%s)" % " ".join(points)
    stop = releases[-1] + (1 + RATIO_PERIODS) * 64 / F_NOMINAL + 1.5e-9
    return transient("release", F_NOMINAL, source, stop), releases


def check_run(freq, steps=STEPS_PER_CYCLE):
    """Release at SETTLE_S and run for two fb_half periods."""
    release = SETTLE_S
    source = "vreset div_rst 0 pwl(0 {vdd} %.6g {vdd} %.6g 0)" % (release, release + 20e-12)
    stop = release + (1 + RATIO_PERIODS) * 64 / freq + 1.5e-9
    return transient("check_%.0fmhz" % (freq / 1e6), freq, source, stop, steps), release


def input_capacitance():
    """Small-signal capacitance at inp with both inputs at the common mode."""
    body = f"""
vdd vdd 0 {{vdd}}
vss vss 0 0
vbias vdd_bias 0 {{vdd}}
iib vdd_bias ib_cml 20u
vin inp 0 dc {INPUT_COMMON_MODE} ac 1
vinn inn 0 dc {INPUT_COMMON_MODE}
xcml inp inn i_p i_n q_p q_n ib_cml vdd vss div2_cml
xlevel i_p i_n clk2 vdd vss cml2cmos
.control
{benchlib.CONTROL_PRE}
ac lin 1 {F_NOMINAL} {F_NOMINAL}
let cin = -imag(i(vin)) / (2 * pi * {F_NOMINAL})
wrdata cin.txt cin
.endc
"""
    folder = benchlib.run("input_cap", body)
    table = benchlib.read_table(os.path.join(folder, "cin.txt"))
    values = [value for name, value in table.items() if name.startswith("cin")]
    if not values or not values[0]:
        raise benchlib.BenchError("no input capacitance in %s" % folder)
    return values[0][0]


def bench():
    vdd = float(benchlib.env("VDD"))
    wave, releases = release_run(vdd)

    # RELEASE LATENCY
    falls = edges(wave, "v(div_rst)", vdd / 2, falling=True)
    if len(falls) != len(releases):
        raise benchlib.BenchError("saw %d releases of div_rst, expected %d" % (len(falls), len(releases)))
    rises = edges(wave, "v(div_rst)", vdd / 2)
    fb_edges = edges(wave, "v(fb)", vdd / 2)
    half_edges = edges(wave, "v(fb_half)", vdd / 2)
    latency = 0.0
    for fall in falls[:RELEASE_PHASES]:
        first_fb = [edge for edge in fb_edges if edge > fall]
        first_half = [edge for edge in half_edges if edge > fall]
        if not first_fb or not first_half:
            raise benchlib.BenchError("no fb or fb_half edge after the release at %.4g s" % fall)
        latency = max(latency, first_fb[0] - fall, first_half[0] - fall)

    # FB_HALF STILL WHILE HELD
    half_falls = edges(wave, "v(fb_half)", vdd / 2, falling=True)
    held_still = True
    for rise, fall in zip(rises, falls[1:]):
        moved = [edge for edge in half_edges + half_falls if rise + 0.3e-9 < edge < fall]
        held_still = held_still and not moved

    # RATIOS AND CURRENT AT THE NOMINAL INPUT
    fb_counts, half_counts, last_fb = counts(wave, vdd, falls[-1])
    divide_ok = held_still and exact(fb_counts, half_counts)
    if len(last_fb) < 3:
        raise benchlib.BenchError("fewer than two whole fb periods after the last release")
    current = -average(wave, "i(vdd)", last_fb[0], last_fb[2])

    # RATIOS AT THE BANK ENDS
    for freq in F_CHECK:
        check_wave, release = check_run(freq)
        divide_ok = divide_ok and exact(*counts(check_wave, vdd, release)[:2])

    capacitance = input_capacitance()

    benchlib.emit("release_latency_ns", latency * 1e9)
    benchlib.emit("fb_ratio", worst(fb_counts, 32))
    benchlib.emit("fb_half_ratio", worst(half_counts, 64))
    benchlib.emit("divide_ok", 1 if divide_ok else 0)
    benchlib.emit("current_ma", current * 1e3)
    benchlib.emit("div2_cml_input_cap_ff", capacitance * 1e15)


def count_bench():
    """fb and fb_half counted against the input over the window and its margin."""
    vdd = float(benchlib.env("VDD"))
    every_fb, every_half = [], []
    for freq in COUNT_FREQUENCIES:
        wave, release = check_run(freq, COUNT_STEPS_PER_CYCLE)
        fb_counts, half_counts, _ = counts(wave, vdd, release)
        every_fb += fb_counts or [0.0]
        every_half += half_counts or [0.0]
    benchlib.emit("count_ok", 1 if exact(every_fb, every_half) else 0)
    benchlib.emit("count_fb", worst(every_fb, 32))
    benchlib.emit("count_fb_half", worst(every_half, 64))


if __name__ == "__main__":
    benchlib.main(count_bench if sys.argv[1:] == ["count"] else bench)
