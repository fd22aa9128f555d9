#!/usr/bin/env python3
"""Phase-error comparator testbench: threshold, single hits against the controller's reads, reset overlap."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402

PERIOD = 1.0 / 155.52e6
REF_RAMP = 190e-12          # 150 ps from 10 to 90 percent
REF_SOURCE_OHMS = 100
REF_PAD_CAP = "0.3p"
FB_RAMP = 40e-12
FB_SOURCE_OHMS = 1000
VCTRL_START = 0.9
REF_BUF_DELAY_GUESS = 225e-12    # zero error at tt; 261 ps at ss and 199 ps at ff

WARMUP_CYCLES = 2
LOCK_CYCLES = 2
SEARCH_LOW = 15e-12
SEARCH_HIGH = 160e-12
SEARCH_POINTS = (5, 8)      # trials a side in each pass
SEARCH_MARGIN = 12e-12      # added to either end of the first pass's bracket
LOCKED_ERROR = 20e-12
THRESHOLD_BOUNDS_PS = (40, 100)

HIT_WIDTH = 110e-12
HIT_POSITIONS = (-300e-12, 0.0, 300e-12)
HIT_SPACING = 3
HIT_SIGNS = (1, -1, -1, 1, 1, -1)

# Largest time step of each search pass and of the hit run. Against runs with 5 ps steps, a
# second pass at 20 ps read the RC comparator's thresholds up to 4.9 ps off and one at 10 ps
# up to 2.6 ps, inside its bracket of about 5 ps. The first pass only places the second, which
# searches its bracket widened by SEARCH_MARGIN and alone gives the threshold. The hits lie
# at least 20 ps past the threshold (about 89 ps on the fb-early side at ss).
SEARCH_STEPS = (30e-12, 10e-12)
HIT_STEP = 50e-12


def square_pwl(rises, ramp):
    """PWL points of a square wave with the given rising edges, each high for half a period."""
    points = [(0.0, "0")]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise, "0"), (rise + ramp, "{vdd}"), (fall, "{vdd}"), (fall + ramp, "0")]
    return "pwl(" + " ".join("%.6e %s" % point for point in points) + ")"


def deck(ref_rises, fb_rises, stop, step):
    return f"""
vdd vdd 0 {{vdd}}
vss vss 0 0

* CLOCKS
vref ref_src 0 {square_pwl(ref_rises, REF_RAMP)}
rref ref_src ref_in {REF_SOURCE_OHMS}
cref_pad ref_in 0 {REF_PAD_CAP}
vfb fb_src 0 {square_pwl(fb_rises, FB_RAMP)}
rfb fb_src fb {FB_SOURCE_OHMS}

* BLOCKS
xbias vdd ib_vco ib_buf ib_cml ib_cp ib_det vdd vss ptat_bias
xref ref_in ref clk_ctl vdd vss ref_buf
xpfd ref fb up upb dn dnb vdd vss pfd
xpump up upb dn dnb vctrl_cp vint vdd vss vdd vss ib_cp vdd vss cp
xfilter vctrl_cp vctrl vint vss loop_filter
xdet up dn ref wide ib_det vdd vss phase_det

* LOADS
* Bias outputs of other blocks end in diode nfets like their own inputs.
xload_vco ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buf ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cml ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctl_clk clk_ctl vss vss vdd vdd ctl_clk_buf sky130_fd_sc_hd__clkbuf_1
xctl_wide clk_ctl wide vss vss vdd vdd ctl_wide sky130_fd_sc_hd__dfxtp_1
cclk_tree clk_ctl 0 10f

.ic v(vctrl_cp)={VCTRL_START} v(vctrl)={VCTRL_START}
.options method=trap
.control
{benchlib.TRANSIENT_PRE}
tran {step:.3g} {stop:.6g} 0 {step:.3g}
wrdata wave.txt v(ref) v(fb) v(up) v(dn) v(wide) v(clk_ctl) v(xdet.cap1)
.endc
"""


def simulate(name, ref_rises, fb_rises, step):
    stop = max(ref_rises) + PERIOD
    folder = benchlib.run(name, deck(ref_rises, fb_rises, stop, step), kit_cells=True)
    return os.path.join(folder, "wave.txt")


def edges(wave, column, start=None, stop=None, falling=False):
    return benchlib.edge_times(wave, column, benchlib.VDD / 2, start, stop, falling)


def nearest(times, target, window):
    found = [time for time in times if abs(time - target) < window]
    if len(found) != 1:
        raise benchlib.BenchError("expected one edge near %.4g s, found %d" % (target, len(found)))
    return found[0]


def level_at(table, column, time):
    """Logic level of a column at a time, from the samples around it."""
    times = table["time"]
    values = table[column]
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= time:
            low = middle
        else:
            high = middle
    return values[low] > benchlib.VDD / 2


# THRESHOLD SEARCH

def run_trials(name, offset, errors, step):
    """One transient: lock cycles, then one cycle per requested phase error (fb minus ref), then lock.

    Returns the measured error of every cycle at the pfd outputs, whether it set the capture flop,
    and the up and dn pulse widths of the closing lock cycles.
    """
    plan = [0.0] * WARMUP_CYCLES + list(errors) + [0.0] * LOCK_CYCLES
    ref_rises = [PERIOD * (index + 1) for index in range(len(plan))]
    fb_rises = [rise + offset + error for rise, error in zip(ref_rises, plan)]
    wave = simulate(name, ref_rises, fb_rises, step)

    up_rises = edges(wave, "v(up)")
    dn_rises = edges(wave, "v(dn)")
    table = benchlib.read_table(wave)
    results = []
    for cycle, (rise, error) in enumerate(zip(ref_rises, plan)):
        up = nearest(up_rises, rise + offset + 0.5e-9, 1.2e-9)
        dn = nearest(dn_rises, rise + offset + error + 0.5e-9, 1.2e-9)
        captured = level_at(table, "v(xdet.cap1)", rise + PERIOD - 0.2e-9)
        results.append((cycle, error, dn - up, captured))

    lock_start = ref_rises[-LOCK_CYCLES] - 1e-9
    widths = []
    for column in ("v(up)", "v(dn)"):
        figures = benchlib.measure("pulse", wave, column, "--level", benchlib.VDD / 2, "--from", lock_start)
        if figures["pulses"] < LOCK_CYCLES - 1:
            raise benchlib.BenchError("%s: %d pulses in lock" % (column, figures["pulses"]))
        widths.append(figures["min_width_ps"])
    return results, widths


def error_map(results, offset):
    """Per sign, a line from the fb delay (offset plus requested error) to the error measured
    at the pfd outputs, or None where a sign has fewer than two cycles past LOCKED_ERROR.

    The two signs take different lines, because the pfd does not pass the error with unit gain
    and its fb-early side starts about 10 ps away from its fb-late side.
    """
    lines = {}
    for sign in (1, -1):
        points = [(offset + requested, measured) for cycle, requested, measured, _ in results
                  if cycle and sign * measured > LOCKED_ERROR]
        if len(points) < 2:
            lines[sign] = None
            continue
        count = len(points)
        mean_x = sum(x for x, _ in points) / count
        mean_y = sum(y for _, y in points) / count
        spread = sum((x - mean_x) ** 2 for x, _ in points)
        slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread if spread else 0.0
        lines[sign] = (slope, mean_y - slope * mean_x) if slope > 0.5 else None
    return lines


def threshold_search():
    """Count-limited search of the narrowest error that sets the flag, fb late (up) and fb early (dn).

    Brackets are kept on the errors measured at the pfd outputs. The fb offset that gives zero
    error is re-estimated from the lock cycles of every pass, and the second pass places its
    trial errors through the line that the first pass found from requested to measured error.
    """
    offset = REF_BUF_DELAY_GUESS
    window = {1: (SEARCH_LOW, SEARCH_HIGH), -1: (SEARCH_LOW, SEARCH_HIGH)}
    lines = {1: None, -1: None}
    false_sets = 0
    overlap = None
    for number, (step, points) in enumerate(zip(SEARCH_STEPS, SEARCH_POINTS)):
        errors = []
        for sign in (1, -1):
            low, high = window[sign]
            span = (high - low) / (points + 1)
            for index in range(points):
                target = sign * (low + span * (index + 1))
                if lines[sign]:
                    slope, intercept = lines[sign]
                    errors.append((target - intercept) / slope - offset)
                else:
                    errors.append(target)
        # The first pass runs on the guessed offset, so its small errors are not locked ones.
        if number == len(SEARCH_STEPS) - 1:
            errors += [LOCKED_ERROR, -LOCKED_ERROR]
        order = sorted(errors, key=abs)
        plan = [value for pair in zip(order[0::2], order[1::2]) for value in pair]
        results, widths = run_trials("search%d" % number, offset, plan, step)
        lines = error_map(results, offset)

        lock = [measured for _, requested, measured, _ in results if requested == 0.0]
        offset -= sum(lock) / len(lock)
        overlap = min(widths)

        below = {1: 0.0, -1: 0.0}
        above = {1: None, -1: None}
        for cycle, requested, measured, captured in results:
            if cycle == 0:
                continue
            size = abs(measured)
            if size <= LOCKED_ERROR:
                false_sets += captured
                continue
            sign = 1 if measured > 0 else -1
            if captured and (above[sign] is None or size < above[sign]):
                above[sign] = size
            if not captured and size > below[sign]:
                below[sign] = size
        for sign in (1, -1):
            low, high = sorted((below[sign], SEARCH_HIGH if above[sign] is None else above[sign]))
            window[sign] = (max(low - SEARCH_MARGIN, LOCKED_ERROR), high + SEARCH_MARGIN)

    # The last pass alone gives the thresholds, so its bracket must be closed and in order.
    thresholds = {}
    for sign in (1, -1):
        if above[sign] is None:
            raise benchlib.BenchError("no error of the last pass set the flag")
        if below[sign] == 0.0:
            raise benchlib.BenchError("every error of the last pass set the flag")
        if below[sign] > above[sign]:
            raise benchlib.BenchError("flag set below an error that did not set it")
        thresholds[sign] = (below[sign] + above[sign]) / 2
    return thresholds, false_sets, overlap, offset


# SINGLE HITS AGAINST THE CONTROLLER'S READS

def hit_run(offset):
    """Single hits of HIT_WIDTH at several positions and both signs, on even and odd reference edges.

    A hit cycle has its ref and fb edges moved together by the position; the controller's
    read of wide on every rising clk_ctl edge must see each hit exactly once.
    """
    hits = []
    cycle = WARMUP_CYCLES + 1
    for number, sign in enumerate(HIT_SIGNS):
        hits.append((cycle, HIT_POSITIONS[number // 2], sign))
        cycle += HIT_SPACING
    cycles = cycle + 2
    ref_rises = [PERIOD * (index + 1) for index in range(cycles)]
    fb_rises = [rise + offset for rise in ref_rises]
    for index, position, sign in hits:
        ref_rises[index] += position
        fb_rises[index] += position + sign * HIT_WIDTH
    wave = simulate("hits", ref_rises, fb_rises, HIT_STEP)

    reads = edges(wave, "v(clk_ctl)", start=PERIOD)
    table = benchlib.read_table(wave)
    seen = [read for read in reads if level_at(table, "v(wide)", read)]
    missed = doubled = even = 0
    bounds = [PERIOD * (index + 1) for index, _, _ in hits] + [ref_rises[-1]]
    if [read for read in seen if ref_rises[WARMUP_CYCLES] + PERIOD / 2 < read < bounds[0]]:
        raise benchlib.BenchError("wide read high before the first hit")
    for number, (index, _, _) in enumerate(hits):
        count = len([read for read in seen if bounds[number] < read < bounds[number + 1]])
        missed += count == 0
        doubled += count > 1
        even += any(abs(read - ref_rises[index] - 0.5e-9) < 0.5e-9 for read in reads)
    if even in (0, len(hits)):
        raise benchlib.BenchError("hits fell on one parity of the reference only")
    return missed, doubled, len(hits)


def bench():
    thresholds, false_sets, overlap, offset = threshold_search()
    # The row takes the side with the least margin to either bound, so a low threshold on
    # one side is not hidden by a larger one on the other.
    up_ps, dn_ps = thresholds[1] * 1e12, thresholds[-1] * 1e12
    low, high = THRESHOLD_BOUNDS_PS
    worst = benchlib.measure("worst", "--min", low, "--max", high, up_ps, dn_ps)
    benchlib.emit("threshold_ps", worst["worst"])
    benchlib.emit("threshold_side", 1 if worst["index"] == 0 else -1)
    benchlib.emit("threshold_up_ps", up_ps)
    benchlib.emit("threshold_dn_ps", dn_ps)
    benchlib.emit("locked_false_sets", false_sets)
    benchlib.emit("reset_overlap_ps", overlap)

    # Mismatch samples judge the threshold only. The single hits are 20 ps past it or more and the
    # read parity is logic, so a sample's hit run would repeat the corner's answer.
    if benchlib.SEED:
        print("detector: mismatch sample %s, hit run left to the corners" % benchlib.SEED, file=sys.stderr)
        return
    missed, doubled, count = hit_run(offset)
    benchlib.emit("hits", count)
    benchlib.emit("hits_missed", missed)
    benchlib.emit("hits_doubled", doubled)


if __name__ == "__main__":
    benchlib.main(bench)
