#!/usr/bin/env python3
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl
import blocks
import model
import vco

F_REF = 155.52e6
T_REF = 1.0 / F_REF
DIVIDE = 32
F_TARGET = F_REF * DIVIDE
VSEARCH_NOMINAL = 0.86
WINDOW = (0.3, 1.1)
DIVIDER_DELAY = 1e-9
EDGE = 60e-12
SOURCE_OHMS = 50

HELD_STOP_NS = 12.0
TUNE_START_NS = 6.0
GAIN_STEP = 0.05

# Zero-charge search: a short run at each trial offset, then a confirming run. The trials
# stay near the zero, because a large net charge takes some cycles to settle.
TRIAL_OFFSETS = (25e-12, 45e-12)
TRIAL_CYCLES = 3
SETTLE_CYCLES = 2
AVERAGE_CYCLES = 4
EXTRA_RUNS = 2
OFFSET_TOLERANCE = 1.5e-12    # the line through the trials misses the zero by up to about 1.3 ps

# Current codes other than code 2, the one that every other run uses
CODE_RATIOS = {0: 0.75, 1: 0.875, 3: 1.125}
CODE_GRID = ((WINDOW[0], 0.5, 0.05), (0.6, WINDOW[1], 0.1))    # the mismatch is flat above 0.5 V

BIAS_LOADS = """
* BIAS TERMINATIONS
xload_vco ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buf ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cml ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
"""


def band_nodes(band):
    return " ".join("vdd" if band & (1 << bit) else "vss" for bit in (3, 2, 1, 0))


# OSCILLATOR

def lock_point():
    """Band by successive approximation at vsearch, then the lock vctrl and the local gain."""
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        freq = vco.measure_frequency("pump_search_%02d" % trial, trial, VSEARCH_NOMINAL, HELD_STOP_NS)
        if freq >= F_TARGET:
            code = trial

    _, (low, high), _ = vco.point_sweep([(code, 0.55), (code, 0.95)], "pump_tune", TUNE_START_NS)
    if high == low:
        raise bl.BenchError("flat tuning curve in band %d" % code)
    guess = 0.55 + (F_TARGET - low) * 0.4 / (high - low)
    guess = min(max(guess, WINDOW[0] + 0.1), WINDOW[1] - 0.1)

    # The gain points are separate runs. A step of vctrl within one run reads about 9% short
    # of the held gain for several ns, because the tail bias follows it slowly.
    below, above = (vco.measure_frequency("pump_gain_%s" % side, code, guess + sign * GAIN_STEP, HELD_STOP_NS)
                    for side, sign in (("low", -1), ("high", 1)))
    kvco = (above - below) / (2 * GAIN_STEP)
    if kvco <= 0:
        raise bl.BenchError("oscillator gain %g Hz/V is not positive at %.3f V" % (kvco, guess))
    vlock = guess + (F_TARGET - 0.5 * (above + below)) / kvco
    vlock = min(max(vlock, WINDOW[0]), WINDOW[1])
    return code, vlock, kvco


def vctrl_capacitance(band, vlock):
    """Small-signal capacitance of the oscillator's vctrl port at its operating point."""
    body = """
vsupply vdd 0 {{vdd}}
vground vss 0 0
vtune vctrl 0 {vlock} ac 1
vtrack vtrack 0 {track}
xbias vdd ib_vco ib_buf ib_cml ib_cp ib_det vdd vss ptat_bias
xload_cp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_det ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buf ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cml ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcore outp outn vctrl vtrack {bands} ib_vco vdd vdd vdd vss vco_core
xcoil outp outn vss coil
.control
{pre}ac lin 1 10meg 10meg
let cap = imag(-i(vtune)) / (2 * pi * 10e6)
wrdata cap.txt cap
.endc
""".format(vlock=vlock, track=blocks.TRACK_MID, bands=band_nodes(band), pre=bl.CONTROL_PRE)
    folder = bl.run("pump_vctrl_cap", body)
    table = bl.read_table(os.path.join(folder, "cap.txt"))
    cap = table["cap"][-1]
    if not 1e-15 < cap < 5e-12:
        raise bl.BenchError("vctrl capacitance %g F is out of range" % cap)
    return cap


# PUMP DC

def termination(pin):
    return ("xload_%s %s %s vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
            % (pin, pin, pin))


def pump_levels(c_vco):
    """vsearch with hold high into the loaded filter."""
    pins = ["ib_vco", "ib_buf", "ib_cml", "ib_det"]
    body = """
vsupply vdd 0 {{vdd}}
vground vss 0 0
xbias_se vdd {se} vdd vss ptat_bias
{loads}
xsearch vss vdd vss vdd search vint_se vss vdd vdd vss ib_se vdd vss cp
xfilter_se search search_vco vint_se vss loop_filter
cvco_se search_vco 0 {cvco}
.control
{pre}op
let vsearch_v = v(search)
wrdata levels.txt vsearch_v
.endc
""".format(se=" ".join(p + "_se" for p in pins[:3]) + " ib_se ib_det_se",
           loads="".join(termination(p + s) for s in ("_se",) for p in pins),
           cvco=c_vco, pre=bl.CONTROL_PRE)
    folder = bl.run("pump_levels", body)
    levels = bl.read_table(os.path.join(folder, "levels.txt"))
    return levels["vsearch_v"][-1]


def pump_sweep():
    """Up and down currents over vctrl, each pump with its own bias, past the clamp."""
    pins = ["ib_vco", "ib_buf", "ib_cml", "ib_det"]
    body = """
vsupply vdd 0 {{vdd}}
vground vss 0 0
vout out 0 0.7
vprobe_up out out_up 0
vprobe_dn out out_dn 0
xbias_up vdd {up} vdd vss ptat_bias
xbias_dn vdd {dn} vdd vss ptat_bias
{loads}
xup vdd vss vss vdd out_up out vdd vss vdd vss ib_up vdd vss cp
xdn vss vdd vdd vss out_dn out vdd vss vdd vss ib_dn vdd vss cp
.control
{pre}dc vout {start} {stop} 0.01
let up = -i(vprobe_up)
let dn = i(vprobe_dn)
wrdata sweep.txt up dn
.endc
""".format(up=" ".join(p + "_up" for p in pins[:3]) + " ib_up ib_det_up",
           dn=" ".join(p + "_dn" for p in pins[:3]) + " ib_dn ib_det_dn",
           loads="".join(termination(p + s) for s in ("_up", "_dn") for p in pins),
           pre=bl.CONTROL_PRE, start=WINDOW[0] - 0.1, stop=WINDOW[1] + 0.3)
    folder = bl.run("pump_sweep", body)
    sweep = bl.read_table(os.path.join(folder, "sweep.txt"))
    return sweep[list(sweep)[0]], sweep["up"], sweep["dn"]


def code_sweeps():
    """Held-on up and down currents over the window at the other codes, as pump_sweep does at code 2."""
    pins = ["ib_vco", "ib_buf", "ib_cml", "ib_det"]
    runs = ""
    for code in sorted(CODE_RATIOS):
        runs += "alter vcode1 dc = %g\nalter vcode0 dc = %g\n" % (bl.VDD if code & 2 else 0, bl.VDD if code & 1 else 0)
        for part, (start, stop, step) in enumerate(CODE_GRID):
            runs += ("dc vout %g %g %g\nlet up = -i(vprobe_up)\nlet dn = i(vprobe_dn)\nwrdata code%d_%d.txt up dn\n"
                     % (start, stop, step, code, part))
    body = """
vsupply vdd 0 {{vdd}}
vground vss 0 0
vout out 0 0.7
vcode1 icp1 0 0
vcode0 icp0 0 0
vprobe_up out out_up 0
vprobe_dn out out_dn 0
xbias_up vdd {up} vdd vss ptat_bias
xbias_dn vdd {dn} vdd vss ptat_bias
{loads}
xup vdd vss vss vdd out_up out vdd vss icp1 icp0 ib_up vdd vss cp
xdn vss vdd vdd vss out_dn out vdd vss icp1 icp0 ib_dn vdd vss cp
.control
{pre}{runs}.endc
""".format(up=" ".join(p + "_up" for p in pins[:3]) + " ib_up ib_det_up",
           dn=" ".join(p + "_dn" for p in pins[:3]) + " ib_dn ib_det_dn",
           loads="".join(termination(p + s) for s in ("_up", "_dn") for p in pins),
           pre=bl.CONTROL_PRE, runs=runs)
    folder = bl.run("pump_codes", body)
    currents = {}
    for code in CODE_RATIOS:
        voltage, up, dn = [], [], []
        for part in range(len(CODE_GRID)):
            table = bl.read_table(os.path.join(folder, "code%d_%d.txt" % (code, part)))
            voltage += table[list(table)[0]]
            up += table["up"]
            dn += table["dn"]
        currents[code] = (voltage, up, dn)
    return currents


def worst_mismatch(voltage, up, dn, top):
    worst = 0.0
    for v, iu, idn in zip(voltage, up, dn):
        if WINDOW[0] - 1e-9 <= v <= top + 1e-9:
            worst = max(worst, abs(200.0 * (iu - idn) / (iu + idn)))
    return worst


def clamp_level(voltage, up):
    """Where the held-on up current has fallen to 1% of its value at the window's centre."""
    centre = interpolate(voltage, up, 0.5 * (WINDOW[0] + WINDOW[1]))
    for index in range(1, len(voltage)):
        if voltage[index] > WINDOW[0] and up[index - 1] >= 0.01 * centre > up[index]:
            share = (up[index - 1] - 0.01 * centre) / (up[index - 1] - up[index])
            return voltage[index - 1] + share * (voltage[index] - voltage[index - 1])
    raise bl.BenchError("the up current never stops: no clamp up to %.2f V" % voltage[-1])


def interpolate(xs, ys, x):
    for index in range(1, len(xs)):
        if xs[index] >= x:
            x0, x1, y0, y1 = xs[index - 1], xs[index], ys[index - 1], ys[index]
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise bl.BenchError("%g lies outside the sweep" % x)


# LINEAR LOOP

def linear_estimate(icp, kvco, c_vco, vlock):
    """The model's linear loop on the filter fitted with the idle pump and the oscillator port on it."""
    values, _ = blocks.filter_values(c_vco, vlock)
    figures = model.loop_model("linear", "--icp-a", icp, "--kvco-hz-v", kvco,
                               "--r1-ohm", values["r1"], "--c1-f", values["c1"], "--c2-f", values["c2"],
                               "--r3-ohm", values["r3"], "--c3-f", values["c3"],
                               "--f-ref-hz", F_REF, "--divide", DIVIDE, "--delay-s", DIVIDER_DELAY)
    return values, model.figure(figures, "bandwidth_mhz", "linear") * 1e6, \
        model.figure(figures, "phase_margin_deg", "linear")


# LOCK

def clock_pwl(rises):
    """PWL text of a clock with the given rising edges, each high for half a reference period."""
    points = ["0 0"]
    for rise in rises:
        fall = rise + T_REF / 2
        points.append("%.6e 0 %.6e {vdd} %.6e {vdd} %.6e 0" % (rise, rise + EDGE, fall, fall + EDGE))
    return "pwl(%s)" % " ".join(points)


def lock_deck(offsets, vlock, c_vco, stop):
    """Detector, pump and filter at vlock, with the fb edge of cycle k at the ref edge plus offsets[k]."""
    fb = clock_pwl([1e-9 + index * T_REF + offset for index, offset in enumerate(offsets)])
    return """
vpump vdd 0 {{vdd}}
vlogic vddl 0 {{vdd}}
vground vss 0 0

* REFERENCE AND FEEDBACK, REAL EDGES THROUGH A SOURCE RESISTANCE
vref ref_source 0 pulse(0 {{vdd}} 1n {edge} {edge} {high} {period})
rref ref_source ref {ohms}
vfb fb_source 0 {fb}
rfb fb_source fb {ohms}

* DETECTOR, PUMP AND FILTER
xbias vdd ib_vco ib_buf ib_cml ib_cp ib_det vdd vss ptat_bias
{loads}
xpfd ref fb up upb dn dnb vddl vss pfd
xdetector up dn ref wide ib_det vddl vss phase_det
cwide wide 0 5f
xpump up upb dn dnb out vint vdd vss vdd vss ib_cp vdd vss cp
vprobe out vctrl_cp 0
xfilter vctrl_cp vctrl vint vss loop_filter
cvco vctrl 0 {cvco}

.ic v(vctrl_cp)={vlock} v(vctrl)={vlock} v(vint)={vlock} v(out)={vlock}
.options method=trap
.control
{pre}tran 2p {stop} 0 10p
wrdata lock.txt v(ref) v(fb) v(up) v(dn) v(vctrl) i(vprobe) i(vpump)
.endc
""".format(edge=EDGE, high=T_REF / 2 - EDGE, period=T_REF, ohms=SOURCE_OHMS,
           fb=fb, loads=BIAS_LOADS, cvco=c_vco, vlock=vlock,
           pre=bl.TRANSIENT_PRE, stop=stop)


def cycle_window(first, count):
    """From half a ns before the ref edge of cycle first, over count cycles."""
    start = 1e-9 + first * T_REF - 0.5e-9
    return start, start + count * T_REF


def net_current(wave, start, end):
    return bl.measure("tone", wave, "i(vprobe)", "--freq", F_REF, "--from", start, "--to", end)["mean"]


def lock_run(name, offsets, vlock, c_vco):
    stop = 1e-9 + len(offsets) * T_REF
    folder = bl.run(name, lock_deck(offsets, vlock, c_vco, stop), kit_cells=True)
    return folder, os.path.join(folder, "lock.txt")


def detrended(folder, start, end):
    """vctrl with the residual ramp of the window taken out, so the ramp does not read as a tone."""
    table = bl.read_table(os.path.join(folder, "lock.txt"))
    time, vctrl = table["time"], table["v(vctrl)"]
    first, last = interpolate(time, vctrl, start), interpolate(time, vctrl, end)
    slope = (last - first) / (end - start)
    path = os.path.join(folder, "vctrl_flat.txt")
    with open(path, "w") as handle:
        handle.write("time vflat\n")
        for t, v in zip(time, vctrl):
            handle.write("%.12e %.9e\n" % (t, v - slope * (t - start)))
    return path


def static_offset(vlock, c_vco):
    """Feedback delay that gives zero net pump charge per cycle.

    A line through the net currents of the trial runs gives the zero, and a confirming run at
    that offset gives the lock figures. The trials are separate runs, because in one transient
    the second offset inherits some of the net charge of the first and the zero moved by 2 ps.
    """
    points = []
    for index, offset in enumerate(TRIAL_OFFSETS):
        _, wave = lock_run("pump_trial_%d" % index, [offset] * TRIAL_CYCLES, vlock, c_vco)
        points.append((offset, net_current(wave, *cycle_window(1, TRIAL_CYCLES - 1))))
    (x0, y0), (x1, y1) = points
    if y1 == y0:
        raise bl.BenchError("net pump current does not move with the phase offset")
    slope = (y1 - y0) / (x1 - x0)
    offset = x0 - y0 / slope

    for attempt in range(EXTRA_RUNS + 1):
        offset = min(max(offset, -0.5e-9), 0.5e-9)
        name = "pump_lock" if attempt == 0 else "pump_lock_%d" % attempt
        folder, wave = lock_run(name, [offset] * (SETTLE_CYCLES + AVERAGE_CYCLES), vlock, c_vco)
        start, end = cycle_window(SETTLE_CYCLES, AVERAGE_CYCLES)
        net = net_current(wave, start, end)
        step = -net / slope
        if abs(step) < OFFSET_TOLERANCE:
            return offset, folder, start, end
        offset += step
    raise bl.BenchError("net charge at the fitted offset stays %.3g A after %d runs" % (net, EXTRA_RUNS + 1))


# BENCH

def locked_spur(vlock, c_vco, kvco):
    """The zero-charge lock run and the reference tone that it leaves on vctrl."""
    offset, folder, start, end = static_offset(vlock, c_vco)
    tone = bl.measure("tone", detrended(folder, start, end), "vflat", "--freq", F_REF,
                      "--from", start, "--to", end)
    if tone["amplitude"] <= 0:
        raise bl.BenchError("no reference tone on vctrl")
    return offset, folder, start, end, tone, 20 * math.log10(kvco * tone["amplitude"] / (2 * F_REF))


def sample(vlock, c_vco, kvco):
    """A mismatch sample measures only what its row reads, the spur of the locked pump."""
    print("pump: mismatch sample %s, DC sweep and linear estimate left to the corners" % bl.SEED, file=sys.stderr)
    offset, _, _, _, tone, spur = locked_spur(vlock, c_vco, kvco)
    bl.emit("ref_spur_dbc", spur)
    bl.emit("zero_charge_offset_ps", offset * 1e12)
    bl.emit("ripple_mv", tone["amplitude"] * 1e3)
    bl.emit("kvco_mhz_v", kvco / 1e6)
    bl.emit("lock_vctrl_v", vlock)


def bench():
    band, vlock, kvco = lock_point()
    c_vco = vctrl_capacitance(band, vlock)

    if bl.SEED:
        sample(vlock, c_vco, kvco)
        return
    vsearch_v = pump_levels(c_vco)
    voltage, up, dn = pump_sweep()
    clamp_v = clamp_level(voltage, up)
    icp_up, icp_dn = interpolate(voltage, up, vlock), interpolate(voltage, dn, vlock)
    top = min(WINDOW[1], clamp_v - 0.02)
    worst = worst_mismatch(voltage, up, dn, top)
    coded = code_sweeps()

    filter_fit, bandwidth, margin = linear_estimate(0.5 * (icp_up + icp_dn), kvco, c_vco, vlock)

    offset, folder, start, end, tone, spur = locked_spur(vlock, c_vco, kvco)
    wave = os.path.join(folder, "lock.txt")
    level = bl.VDD / 2
    phase = bl.measure("phase", wave, "v(ref)", "v(fb)", "--level", level, "--last", AVERAGE_CYCLES)
    supply = bl.measure("tone", wave, "i(vpump)", "--freq", F_REF, "--from", start, "--to", end)
    overlap = min(bl.measure("pulse", wave, column, "--level", level, "--from", start, "--to", end)["min_width_ps"]
                  for column in ("v(up)", "v(dn)"))

    bl.emit("ref_spur_dbc", spur)
    bl.emit("static_phase_error_ps", phase["mean_phase_error_ps"])
    bl.emit("zero_charge_offset_ps", offset * 1e12)
    bl.emit("icp_up_ua", icp_up * 1e6)
    bl.emit("icp_dn_ua", icp_dn * 1e6)
    bl.emit("icp_mismatch_pct", worst)
    for code, nominal in sorted(CODE_RATIOS.items()):
        code_voltage, code_up, code_dn = coded[code]
        up_k, dn_k = interpolate(code_voltage, code_up, vlock), interpolate(code_voltage, code_dn, vlock)
        bl.emit("icp_up_ua_code%d" % code, up_k * 1e6)
        bl.emit("icp_dn_ua_code%d" % code, dn_k * 1e6)
        bl.emit("icp_ratio_code%d" % code, max(up_k / icp_up, dn_k / icp_dn, key=lambda ratio: abs(ratio - nominal)))
        bl.emit("icp_mismatch_pct_code%d" % code, worst_mismatch(code_voltage, code_up, code_dn, top))
    bl.emit("reset_overlap_ps", overlap)
    bl.emit("kvco_mhz_v", kvco / 1e6)
    bl.emit("lock_band", band)
    bl.emit("lock_vctrl_v", vlock)
    bl.emit("vctrl_cap_ff", c_vco * 1e15)
    bl.emit("clamp_v", clamp_v)
    bl.emit("vsearch_v", vsearch_v)
    bl.emit("current_ma", -supply["mean"] * 1e3)
    bl.emit("ripple_mv", tone["amplitude"] * 1e3)
    bl.emit("filter_r1_kohm", filter_fit["r1"] / 1e3)
    bl.emit("linear_bandwidth_mhz", bandwidth / 1e6)
    bl.emit("linear_phase_margin_deg", margin)


if __name__ == "__main__":
    bl.main(bench)
