#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
import threading

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl
import blocks
import model

F_REF = 155.52e6
T_REF = 1.0 / F_REF
DIVIDE = 32
F_TARGET = F_REF * DIVIDE
RAMP = 150e-12
REF_DELAY = 5e-9

STEP_PS = 4
SETTLE_STEP_PS = 50
TRANSISTOR_CYCLES = 10
WANDER_CYCLES = 32
LOCK_CAP_CYCLES = 200
WANDER_LIMIT_PS = 10.0
# pll_ctl raises lock after 32 quiet reads of wide, while the error still closes on its locked
# point through the filter's zero, with a time constant of some 37 reference cycles at ss. The
# settling run goes on this many cycles after the flag, three and a half of those time
# constants, and the lock rows are judged over its last WANDER_CYCLES; a run whose error still
# drifts over that window by more than DRIFT_SHARE of the limit has ended before the loop
# settled, and stops the bench.
AFTER_LOCK_CYCLES = 128
DRIFT_SHARE = 0.25
START_TOLERANCE_V = 0.05

# Release stand-ins and bridges. The controller's flops are taken as 300 ps from clk_ctl
# to output and 100 ps edges, the same in both runs.
CONTROLLER_DELAY = 300e-12
CONTROLLER_EDGE = 100e-12
CTRL_ADDRESS = 0
BAND_ADDRESS = 1
FORCE_BAND = 0x04

# Staircases hold the first level while the tail bias settles after start-up.
START_NS = 8.0
RAMP_NS = 0.1
SETTLE_NS = 0.6
MEASURE_NS = 1.2
TUNING_LEVELS = (0.0, 0.15, 0.3, 0.45, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.65, None)
WELLS_SPAN_V = 0.25
WINDOW_NS = 2.0
HELD_NS = 12.0
HELD_FROM_NS = 7.0

BEHAVIOURAL = os.path.join(bl.ROOT, "behavioural")
TOP = os.path.join(bl.ROOT, "spice", "rambist.spice")
COSIM_LIBRARY = os.path.join(bl.ROOT, "build", "cosim", "pll_ctl_cosim.so")

PROGRESS_LINE = re.compile(r"Reference value\s*:\s*(\S+)")


# PROGRESS AND RUNS

def note(text):
    print("loop %s: %s" % (bl.CORNER, text), file=sys.stderr, flush=True)


def progress_environment():
    """The start-up file that signoff gives ngspice, less the line that hides its progress.

    signoff's .spiceinit sets norefvalue, which an unset in the deck does not undo, so
    the long runs read a copy without it.
    """
    folder = os.environ.get("SPICE_USERINIT_DIR")
    environment = dict(os.environ)
    if folder and os.path.exists(os.path.join(folder, ".spiceinit")):
        lines = open(os.path.join(folder, ".spiceinit")).read().splitlines()
        copy = bl.workdir("spiceinit")
        with open(os.path.join(copy, ".spiceinit"), "w") as handle:
            handle.write("\n".join(line for line in lines if line.split()[:2] != ["set", "norefvalue"]) + "\n")
        environment["SPICE_USERINIT_DIR"] = copy
    return environment


def cpu_seconds(pid):
    """User and system time of a running process, from /proc."""
    try:
        with open("/proc/%d/stat" % pid) as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return 0.0


class Simulation:
    """One ngspice run in its own folder, reporting progress on stderr as it goes."""

    def __init__(self, name, body, kit_cells=False, stop=None, marker=None):
        self.name = name
        self.stop = stop
        self.marker = marker
        self.marked = threading.Event()
        self.cpu = None
        self.folder, deck = bl.write_deck(name, body, kit_cells)
        note("%s started" % name)
        self.log = open(os.path.join(self.folder, "ngspice.log"), "w")
        # The loop bench's own runs are its serial chain, so they keep the default priority
        # until side_priority lowers them (benchlib.SIDE_NICE).
        self.process = subprocess.Popen(bl.ngspice_command(deck, 0), cwd=self.folder, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT,
                                        env=progress_environment() if stop else None)
        self.reader = threading.Thread(target=self.read, daemon=True)
        self.reader.start()
        RUNNING.append(self)

    def read(self):
        reported = 0.0
        pending = b""
        while True:
            chunk = self.process.stdout.read1(65536)
            if not chunk:
                break
            pending += chunk
            pieces = re.split(rb"[\r\n]", pending)
            pending = pieces.pop()
            for piece in pieces:
                line = piece.decode(errors="replace")
                match = PROGRESS_LINE.search(line)
                if match:
                    if self.stop:
                        reached = float(match.group(1))
                        if reached >= reported + 0.1 * self.stop:
                            reported = reached
                            note("%s at %.1f of %.1f ns, %.1f min CPU"
                                 % (self.name, reached * 1e9, self.stop * 1e9,
                                    cpu_seconds(self.process.pid) / 60))
                    continue
                self.log.write(line + "\n")
                if self.marker and self.marker in line:
                    self.marked.set()
        self.log.write(pending.decode(errors="replace"))
        self.log.close()

    def wait_marker(self):
        """Block until ngspice prints the marker line; fail if it ends first."""
        while not self.marked.wait(1.0):
            if not self.reader.is_alive():
                raise bl.BenchError("%s ended before it wrote its early data" % self.name)

    def side_priority(self):
        """Lower the run to the niceness of side runs, once nothing on the chain waits for it."""
        try:
            os.setpriority(os.PRIO_PROCESS, self.process.pid, bl.SIDE_NICE)
        except (ProcessLookupError, PermissionError):
            pass    # ended already, or not ours to change: the priority decides no figure

    def wait(self):
        self.reader.join()
        returncode, self.cpu = bl.wait(self.process)
        RUNNING.remove(self)
        note("%s done, %.1f s CPU" % (self.name, self.cpu))
        bl.check_log(self.folder, returncode)
        return self.folder


def stop_running():
    """Ends the bench's own simulations that are still running after a failure."""
    for run in list(RUNNING):
        run.process.terminate()
        try:
            os.wait4(run.process.pid, 0)
        except ChildProcessError:
            pass    # reaped already; the bench's own error is the one to report
        RUNNING.remove(run)


def simulate(name, body, **options):
    run = Simulation(name, body, **options)
    run.wait()
    CPU[name] = run.cpu
    return run.folder


CPU = {}
RUNNING = []


# OSCILLATOR MEASUREMENTS

def code_bits(code, width):
    """Nodes that tie a code's bits high or low, most significant first."""
    return ["vdd" if code & (1 << index) else "vss" for index in range(width - 1, -1, -1)]


def bits(band):
    return code_bits(band, 4)


def band_sources(band):
    return "\n".join("vband%d band%d 0 %s" % (bit, bit, "{vdd}" if band & (1 << bit) else "0")
                     for bit in (3, 2, 1, 0))


def staircase(levels):
    """PWL points of a staircase and the measurement window of each level."""
    points = [(0.0, levels[0])]
    windows = []
    now = 0.0
    for index, level in enumerate(levels):
        if index:
            now += RAMP_NS
            points.append((now, level))
        now += (0.0 if index else START_NS) + SETTLE_NS + MEASURE_NS
        points.append((now, level))
        windows.append(((now - MEASURE_NS) * 1e-9, now * 1e-9))
    text = "pwl(%s)" % " ".join("%.6gn %.6g" % point for point in points)
    return text, windows, now


def oscillator_deck(band_sources, vctrl_source, stop_ns):
    """Oscillator, buffer and divider input on ptat_bias as in the loop, with driven band and vctrl."""
    return """
vsupply vdd 0 {{vdd}}
vground vss 0 0
vtune vctrl 0 {vctrl}
vtrack vtrack 0 {track}
{bands}
xbias vdd ib_vco ib_buf ib_cml ib_cp ib_det vdd vss ptat_bias
xload_cp ib_cp ib_cp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_det ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* en and fast high: the tail filter is bypassed, so the tail settles within the run
xcore outp outn vctrl vtrack band3 band2 band1 band0 ib_vco vdd vdd vdd vss vco_core
xcoil outp outn vss coil
xbuffer outp outn clk_p clk_n div_p div_n ib_buf vdd vss vco_buffer
xdivider div_p div_n i_p i_n q_p q_n ib_cml vdd vss div2_cml
xconverter i_p i_n clk_half vdd vss cml2cmos

* LOADS
* The tank and divider wires of spice/rambist.spice: without the 8 fF on each tank
* node the oscillator ran 15 MHz faster here than in the loop.
cw_outp outp vss 8f
cw_outn outn vss 8f
cw_div_p div_p vss 5f
cw_div_n div_n vss 5f
cw_clk_half clk_half vss 6f
cclk_p clk_p 0 50f
cclk_n clk_n 0 50f
.ic v(outp)=1.0 v(outn)=0.8
.options method=trap
.control
{pre}tran {step}p {stop:.6g}n 0 {step}p
let osc = v(outp) - v(outn)
let itune = -i(vtune)
wrdata wave.txt osc itune
.endc
""".format(vctrl=vctrl_source, track=blocks.TRACK_MID, bands=band_sources, pre=bl.CONTROL_PRE, step=STEP_PS,
           stop=stop_ns)


def window_frequency(wave, start, stop, name):
    figures = bl.measure("freq", wave, "osc", "--from", start, "--to", stop)
    if figures["edges"] < 3.5e9 * (stop - start):
        raise bl.BenchError("%s: the oscillator did not run between %.3g and %.3g s" % (name, start, stop))
    return figures["freq_hz"]


def held_frequencies(bands, vctrl):
    """Frequency of each band with band and vctrl held, over the end of a short run; the runs go side by side."""
    runs = {band: Simulation("search_%02d" % band, oscillator_deck(band_sources(band), "%.6g" % vctrl, HELD_NS))
            for band in bands}
    freqs = {}
    for band, run in runs.items():
        run.wait()
        CPU[run.name] = run.cpu
        freqs[band] = window_frequency(os.path.join(run.folder, "wave.txt"), HELD_FROM_NS * 1e-9, HELD_NS * 1e-9,
                                       run.name)
    return freqs


def pick_band(vsearch):
    """Successive approximation from the MSB at the hold level, as the controller runs it.

    Each trial is its own run. Stepping the code inside one run reads up to 45 MHz off,
    because a bank unit that turns off leaves its plates low until the weak pull-ups
    recharge them. The search is on the loop bench's serial chain, so each pair of bits is
    decided from three runs side by side, the trial of the upper bit and both trials that can
    follow it, which gives the serial search's answer in two rounds where it takes four.
    """
    code = 0
    freqs = {}
    for upper, lower in ((8, 4), (2, 1)):
        freqs.update(held_frequencies([code | upper, code | lower, code | upper | lower], vsearch))
        if freqs[code | upper] >= F_TARGET:
            code |= upper
        if freqs[code | lower] >= F_TARGET:
            code |= lower
    if code == 0:
        freqs.update(held_frequencies([0], vsearch))
        if freqs[0] < F_TARGET:
            raise bl.BenchError("no band reaches %.5f GHz at the hold level %.3f V" % (F_TARGET / 1e9, vsearch))
    return code, freqs


def tuning_curve(band):
    """The band's frequency and vctrl charge from 0 V to the supply, from one staircase run.

    The vctrl charge is the mean over each window of the charge that the vctrl source has
    delivered since the start, so its slope is the oscillating varactor wells' capacitance.
    """
    levels = [bl.VDD if level is None else level for level in TUNING_LEVELS]
    source, windows, stop_ns = staircase(levels)
    folder = simulate("tuning_band%02d" % band, oscillator_deck(band_sources(band), source, stop_ns))
    wave = os.path.join(folder, "wave.txt")
    table = bl.read_table(wave)
    freqs = [window_frequency(wave, start, stop, "tuning") for start, stop in windows]
    charges = [mean_charge(table, start, stop) for start, stop in windows]
    return {"vctrl": levels, "freq": freqs, "charge": charges}


def mean_charge(table, start, stop):
    time_points, current = table["time"], table["itune"]
    charge, total, count = 0.0, 0.0, 0
    for k in range(1, len(time_points)):
        charge += 0.5 * (current[k] + current[k - 1]) * (time_points[k] - time_points[k - 1])
        if start <= time_points[k] <= stop:
            total += charge
            count += 1
    if not count:
        raise bl.BenchError("no samples of itune between %g and %g" % (start, stop))
    return total / count


def wells_capacitance(curve, vctrl):
    """Least-squares slope of the vctrl charge over the levels near vctrl."""
    points = [(v, q) for v, q in zip(curve["vctrl"], curve["charge"]) if abs(v - vctrl) <= WELLS_SPAN_V + 1e-9]
    if len(points) < 3:
        raise bl.BenchError("too few staircase levels near %.3f V" % vctrl)
    mean_v = sum(v for v, _ in points) / len(points)
    mean_q = sum(q for _, q in points) / len(points)
    slope = sum((v - mean_v) * (q - mean_q) for v, q in points) / sum((v - mean_v) ** 2 for v, _ in points)
    if not 1e-15 < slope < 5e-12:
        raise bl.BenchError("vctrl wells capacitance %g F is out of range" % slope)
    return slope


def hold_level():
    """vctrl that the pump's hold path sets with cp_en low, into the loop filter."""
    body = """
vsupply vdd 0 {vdd}
vground vss 0 0
xbias vdd ib_vco ib_buf ib_cml ib_cp ib_det vdd vss ptat_bias
xload_vco ib_vco ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_buf ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_cml ib_cml ib_cml vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_det ib_det ib_det vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump vss vdd vss vdd vctrl_cp vint vss vdd vdd vss ib_cp vdd vss cp
xfilter vctrl_cp vctrl vint vss loop_filter
.control
%sop
wrdata level.txt v(vctrl)
.endc
""" % bl.CONTROL_PRE
    folder = simulate("hold_level", body)
    level = bl.read_table(os.path.join(folder, "level.txt"))["v(vctrl)"][-1]
    if not 0.1 < level < bl.VDD - 0.1:
        raise bl.BenchError("hold level %.3f V is off the supply range" % level)
    return level


# TUNING TABLE

def spline(xs, ys):
    """Natural cubic spline: one (x0, a, b, c, d) per interval, y = a + b t + c t^2 + d t^3 with t = x - x0."""
    n = len(xs) - 1
    h = [xs[i + 1] - xs[i] for i in range(n)]
    if min(h) <= 0:
        raise bl.BenchError("tuning grid is not increasing")
    alpha = [0.0] + [3 * ((ys[i + 1] - ys[i]) / h[i] - (ys[i] - ys[i - 1]) / h[i - 1]) for i in range(1, n)]
    low, mu, z = [1.0] + [0.0] * n, [0.0] * (n + 1), [0.0] * (n + 1)
    for i in range(1, n):
        low[i] = 2 * (xs[i + 1] - xs[i - 1]) - h[i - 1] * mu[i - 1]
        mu[i] = h[i] / low[i]
        z[i] = (alpha[i] - h[i - 1] * z[i - 1]) / low[i]
    c = [0.0] * (n + 1)
    pieces = [None] * n
    for j in range(n - 1, -1, -1):
        c[j] = z[j] - mu[j] * c[j + 1]
        b = (ys[j + 1] - ys[j]) / h[j] - h[j] * (c[j + 1] + 2 * c[j]) / 3
        d = (c[j + 1] - c[j]) / (3 * h[j])
        pieces[j] = (xs[j], ys[j], b, c[j], d)
    return pieces


def piece_for(pieces, x):
    for piece in reversed(pieces):
        if x >= piece[0]:
            return piece
    return pieces[0]


def spline_value(pieces, x):
    x0, a, b, c, d = piece_for(pieces, x)
    t = x - x0
    return a + t * (b + t * (c + t * d))


def spline_slope(pieces, x):
    x0, _, b, c, d = piece_for(pieces, x)
    t = x - x0
    return b + t * (2 * c + 3 * t * d)


def table_function(name, pieces):
    """.func NAME(v) for the deck, one cubic per staircase interval."""
    terms = []
    for x0, a, b, c, d in pieces:
        terms.append("(%.12e + (v - %.6g) * (%.9e + (v - %.6g) * (%.9e + (v - %.6g) * %.9e)))"
                     % (a, x0, b, x0, c, x0, d))
    text = terms[-1]
    for (x0, _, _, _, _), term, (x1, _, _, _, _) in reversed(list(zip(pieces, terms, pieces[1:]))):
        text = "v < %.6g ? %s\n+ : %s" % (x1, term, text)
    return ".func %s(v) {%s}" % (name, text)


def lock_point(pieces, start):
    """vctrl where the table reaches the target, searching down from start on the rising side."""
    step = 0.001
    v = start
    while v > 0.0:
        if spline_value(pieces, v - step) <= F_TARGET <= spline_value(pieces, v):
            low, high = v - step, v
            for _ in range(40):
                middle = 0.5 * (low + high)
                if spline_value(pieces, middle) < F_TARGET:
                    low = middle
                else:
                    high = middle
            return 0.5 * (low + high)
        v -= step
    raise bl.BenchError("the tuning table never falls to the target below %.3f V" % start)


def peak(pieces, curve):
    """vctrl of the table's maximum, to 1/1000 of the intervals around the highest level."""
    top = max(range(len(curve["freq"])), key=lambda k: curve["freq"][k])
    low = curve["vctrl"][max(top - 1, 0)]
    high = curve["vctrl"][min(top + 1, len(curve["vctrl"]) - 1)]
    return max((low + (high - low) * k / 1000 for k in range(1001)), key=lambda v: spline_value(pieces, v))


# SHARED STIMULUS

def reference():
    """Reference through its source resistance; clk_ctl rises on its even edges."""
    return """
vsupply vdd 0 {{vdd}}
vground vss 0 0
vref ref_source 0 pulse(0 {{vdd}} {delay} {ramp} {ramp} {high} {period})
rref ref_source ref_in 50
""".format(delay=REF_DELAY, ramp=RAMP, high=T_REF / 2 - RAMP, period=T_REF)


def bridges():
    return """
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=%g t_fall=%g
""" % (CONTROLLER_EDGE, CONTROLLER_EDGE)


def ref_edge(k):
    return REF_DELAY + k * T_REF


def clk_ctl_ic():
    """ref_buf's divide-by-2 starts with Q low, so that clk_ctl rises on the even reference edges.

    Q alone does not set the flop. The .ic also holds its slave latch (a_891_413# drives Q and
    a_1059_315# is its inverse), whose names the kit cell's plain and drawn netlists share.
    """
    flop = "xdut.xref.xdiv_ff."
    return "v(xdut.xref.divq)=0 v(%sa_891_413#)=0 v(%sa_1059_315#)=%.4g" % (flop, flop, bl.VDD)


def filter_ic(vctrl, prefix):
    """Initial voltage on every node inside the loop filter, so it starts charged at the preset."""
    text = open(bl.env("NETLIST")).read()
    start = text.lower().find(".subckt loop_filter")
    if start < 0:
        raise bl.BenchError("loop_filter is missing from the netlist")
    body = text[start:text.lower().find(".ends", start)]
    nodes = set()
    for line in body.splitlines()[1:]:
        fields = line.split("$")[0].split()
        if fields and fields[0][0].lower() in "rcx":
            nodes.update(fields[1:3])
    nodes -= {"vctrl_cp", "vctrl", "vint", "vss", "0"}
    names = ["v(%s.vctrl)" % prefix, "v(%s.vctrl_cp)" % prefix, "v(%s.vint)" % prefix]
    names += ["v(%s.xfilter.%s)" % (prefix, node) for node in sorted(nodes)]
    return " ".join("%s=%.6g" % (name, vctrl) for name in names)


def filter_state(table, moment):
    """Loop filter ports averaged over the nanosecond before a moment."""
    state = {}
    for port in ("vctrl", "vctrl_cp", "vint"):
        state[port] = bl.measure("tone", table, "v(xdut.%s)" % port, "--freq", 1e9,
                                 "--from", moment - 1e-9, "--to", moment)["mean"]
    return state


# TEN REFERENCE CYCLES ON TRANSISTORS

def transistor_deck(band, vctrl, cycles):
    """Whole transistor loop, released on the clk_ctl edge of the third reference edge."""
    release = ref_edge(2)
    stop = release + cycles * T_REF + 1.5e-9
    early = release + T_REF + 2e-9
    return """
.include {top}
xdut ref_in clk_p clk_n clk_ctl fb_half wide {bits} cp_en vss div_rst bias_en osc_en tail_fast
+ {track} {icp} vint_hi vint_lo vdd vss rambist
{reference}
* ENABLES
* Bias and oscillator run from the start, so the tail bias has settled by the release.
vbias_en bias_source 0 {{vdd}}
rbias_en bias_source bias_en 1k
vosc_en osc_source 0 {{vdd}}
rosc_en osc_source osc_en 1k
* The operating point is the oscillator at rest. Its start kicks the tail gate through the tail's
* drain capacitance, and with the filter closed the tail would run some 15% off for microseconds,
* so the filter stays bypassed as through pll_ctl's start.
vtail_fast tail_source 0 {{vdd}}
rtail_fast tail_source tail_fast 1k

* TRACKING AND PUMP CODES
* The tracking code stays at mid-scale ({track_code}), where pll_ctl starts it at every search; ten
* reference cycles are far shorter than its settling time. The pump code is the one that pll_ctl
* sets for this band ({icp_code}).

* RELEASE
* A flop on clk_ctl with the controller's delays takes div_rst low and cp_en high on
* one edge, as pll_ctl does with a forced band. hold stays low, as it does there.
{bridges}
varm arm 0 pwl(0 0 {arm} 0 {arm_end} {{vdd}})
aclock [clk_ctl] [clock_d] bridge_in
aarm [arm] [arm_d] bridge_in
arelease arm_d clock_d NULL NULL released_d held_d release_flop
.model release_flop d_dff(clk_delay={flop_delay} rise_delay=1p fall_delay=1p ic=0)
aoutputs [released_d held_d] [cp_en div_rst] bridge_out

* LOADS
cfb_half fb_half 0 10f
cwide wide 0 10f
cvint_hi vint_hi 0 10f
cvint_lo vint_lo 0 10f
cclk_ctl clk_ctl 0 10f
cclk_p clk_p 0 50f
cclk_n clk_n 0 50f

* The tank starts unbalanced so that the oscillator starts at once.
.ic {ic} v(xdut.outp)=1.0 v(xdut.outn)=0.8 {clk_ctl_ic}
.options method=trap klu
.control
{pre}save v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.vctrl_cp) v(xdut.vint) v(div_rst) v(xdut.outp) v(xdut.outn)
+ i(vsupply) v(clk_ctl) v(xdut.xdiv8.stage0_n)
stop when time > {early:.6g}
tran {step}p {stop:.6g} 0 {step}p
let osc = v(xdut.outp) - v(xdut.outn)
wrdata early.txt v(xdut.ref) v(xdut.fb) v(div_rst) osc v(clk_ctl) v(xdut.vctrl) v(xdut.xdiv8.stage0_n)
echo early window written
delete all
resume
let osc = v(xdut.outp) - v(xdut.outn)
wrdata loop.txt v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(xdut.vctrl_cp) v(xdut.vint) v(div_rst) osc i(vsupply)
.endc
""".format(top=TOP, bits=" ".join(bits(band)), reference=reference(), bridges=bridges(),
           track=" ".join(code_bits(blocks.TRACK_MID_CODE, 5)), track_code=blocks.TRACK_MID_CODE,
           icp=" ".join(code_bits(blocks.icp_code(band), 2)), icp_code=blocks.icp_code(band),
           arm=release - 1.5 * T_REF, arm_end=release - 1.5 * T_REF + 0.1e-9,
           flop_delay=CONTROLLER_DELAY - 1e-12, ic=filter_ic(vctrl, "xdut"), clk_ctl_ic=clk_ctl_ic(),
           pre=bl.CONTROL_PRE, step=STEP_PS, stop=stop, early=early)


def release_time(table, start=0.0):
    edges = bl.edge_times(table, "v(div_rst)", bl.VDD / 2, start=start, falling=True)
    if len(edges) != 1:
        raise bl.BenchError("div_rst fell %d times in %s" % (len(edges), table))
    return edges[0]


def oscillator_cycles(crossings, moment):
    """Oscillator cycles from the first crossing to a moment, interpolated between crossings."""
    for index in range(1, len(crossings)):
        if crossings[index] >= moment:
            return index - 1 + (moment - crossings[index - 1]) / (crossings[index] - crossings[index - 1])
    raise bl.BenchError("no oscillator crossing after %.4g s" % moment)


def divider_latencies(table):
    """First fb edge after the release, and the grid of the later edges, from the oscillator's own phase."""
    t_release = release_time(table)
    fb = bl.edge_times(table, "v(xdut.fb)", bl.VDD / 2, start=t_release)
    if len(fb) < 2:
        raise bl.BenchError("fewer than two fb edges after the release in %s" % table)
    crossings = bl.edge_times(table, "osc", 0.0, start=t_release - 1e-9)
    cycles = oscillator_cycles(crossings, fb[1]) - oscillator_cycles(crossings, t_release)
    return t_release, fb[0] - t_release, (cycles - DIVIDE) / F_TARGET


def gate_grid(table, t_release):
    """Grid of the later fb edges at the input of div8's output stage, where stage0_n falls."""
    falls = bl.edge_times(table, "v(xdut.xdiv8.stage0_n)", bl.VDD / 2, start=t_release, falling=True)
    crossings = bl.edge_times(table, "osc", 0.0, start=t_release - 1e-9)
    cycles = oscillator_cycles(crossings, falls[0]) - oscillator_cycles(crossings, t_release)
    return (cycles - DIVIDE) / F_TARGET


def stage_sharpness(table, t_release):
    """sharpness of the behavioural stage0_n that gives the transistor run's first 90 to 10% fall.

    The stage's nor2_1 switches below mid-rail on a falling input, so an edge slower than the
    flop's would delay every later fb edge by several ps.
    """
    column = "v(xdut.xdiv8.stage0_n)"
    high = bl.edge_times(table, column, 0.9 * bl.VDD, start=t_release, falling=True)
    low = bl.edge_times(table, column, 0.1 * bl.VDD, start=t_release, falling=True)
    if not high or not low or not 0 < low[0] - high[0] < 0.5 / F_TARGET:
        raise bl.BenchError("no clean fall of stage0_n after the release in %s" % table)
    return 2 * math.atanh(0.8) / (2 * math.pi / DIVIDE * F_TARGET * (low[0] - high[0]))


def clock_delay(table):
    """clk_ctl rising at vdd/2 after the reference source's edge that releases the loop."""
    edges = bl.edge_times(table, "v(clk_ctl)", bl.VDD / 2, start=ref_edge(2))
    return edges[0] - ref_edge(2)


def pre_release_windows(table, t_release):
    """Oscillator frequency and vctrl over every 2 ns window from 2 ns to the release."""
    windows = []
    start = 2e-9
    while start + WINDOW_NS * 1e-9 <= t_release - 0.1e-9:
        freq = window_frequency(table, start, start + WINDOW_NS * 1e-9, "transistors")
        level = bl.measure("tone", table, "v(xdut.vctrl)", "--freq", 1e9,
                           "--from", start, "--to", start + WINDOW_NS * 1e-9)["mean"]
        windows.append((start, start + WINDOW_NS * 1e-9, freq, level))
        start += WINDOW_NS * 1e-9
    if len(windows) < 2:
        raise bl.BenchError("the release leaves fewer than two oscillator windows before it")
    return windows


def transistor_analysis(folder, cycles):
    table = os.path.join(folder, "loop.txt")
    t_release, first, grid = divider_latencies(table)
    first_fb = bl.edge_times(table, "v(xdut.fb)", bl.VDD / 2, start=t_release)

    # oscillator before the release
    pre_release = pre_release_windows(table, t_release)
    with open(os.path.join(folder, "pre_release.txt"), "w") as handle:
        handle.write("from_ns to_ns freq_ghz vctrl_v\n")
        for a, b, freq, level in pre_release:
            handle.write("%.2f %.2f %.6f %.5f\n" % (a * 1e9, b * 1e9, freq / 1e9, level))
            note("transistors before release, %.1f to %.1f ns: %.5f GHz at %.4f V" % (a * 1e9, b * 1e9, freq / 1e9, level))

    # count: oscillator periods in a feedback period, after the first feedback edge
    window = ("--from", first_fb[0] + 0.5 * T_REF)
    oscillator = bl.measure("freq", table, "osc", *window)
    feedback = bl.measure("freq", table, "v(xdut.fb)", "--level", bl.VDD / 2, *window)
    count = feedback["period_s"] / oscillator["period_s"]

    # correction
    phase = bl.measure("phase", table, "v(xdut.ref)", "v(xdut.fb)", "--from", t_release - T_REF / 2,
                       "--last", min(cycles - 1, WANDER_CYCLES), "--dump", os.path.join(folder, "phase.txt"))
    errors = read_errors(os.path.join(folder, "phase.txt"))

    # The error crosses zero within ten cycles at a 4 MHz bandwidth, so the sign is
    # judged on the first cycles after release, while the error keeps its first sign.
    vctrl_at = []
    for edge in (first_fb[1], first_fb[3]):
        vctrl_at.append(bl.measure("tone", table, "v(xdut.vctrl)", "--freq", F_REF,
                                   "--from", edge, "--to", edge + 1.01 * T_REF)["mean"])
    vctrl_step = vctrl_at[1] - vctrl_at[0]
    right_sign = vctrl_step * errors[1] > 0 and errors[3] * errors[1] > 0 and abs(errors[3]) < abs(errors[1])
    supply = bl.measure("tone", table, "i(vsupply)", "--freq", F_REF, "--from", first_fb[0] + 2 * T_REF)
    return {"t_release": t_release, "first_latency": first, "grid_latency": grid, "count": count,
            "start_error": phase["start_phase_error_ps"], "final_error": phase["final_phase_error_ps"],
            "vctrl_step": vctrl_step, "right_sign": 1 if right_sign else 0,
            "power_mw": -supply["mean"] * bl.VDD * 1e3, "wander": phase["phase_wander_ps"],
            "mean_error": phase["mean_phase_error_ps"], "pre_release": pre_release,
            "state": filter_state(table, t_release), "offset": release_offset(table, t_release)}


def release_offset(table, t_release):
    """Release after the last rising reference edge at the pfd."""
    edges = bl.edge_times(table, "v(xdut.ref)", bl.VDD / 2, stop=t_release)
    return t_release - edges[-1]


def read_cycles(dump):
    """(reference edge, phase error in s) from the measurement tool's dump, which holds the error in ps."""
    points = []
    with open(dump) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                if len(fields) != 2:
                    raise ValueError
                points.append((float(fields[0]), float(fields[1]) * 1e-12))
            except ValueError:
                raise bl.BenchError("%s:%d: unreadable phase dump line %r" % (dump, number, line.strip()))
    return points


def read_errors(dump):
    errors = [error * 1e12 for _, error in read_cycles(dump)]
    if len(errors) < 4:
        raise bl.BenchError("too few cycles in %s" % dump)
    return errors


# SETTLING RUN, BEHAVIOURAL OSCILLATOR AND DIVIDERS

def register_writes(band):
    """rst_n and the register port as a d_source table.

    rst_n falls 1 ns after time zero, so that it resets every flop of pll_ctl by itself
    (doc/notes/ctl-reset-without-edge.md), and rises half a reference cycle after the first
    clk_ctl edge. Each write is held for one clk_ctl period, so it holds exactly one
    clk_ctl edge whichever reference edges clk_ctl follows. CTRL must land on the sequencer's
    first edge out of IDLE, the third after rst_n, because pll_ctl raises hold on the next
    edge unless force_band is set by then. BAND follows one edge later, before the bias wait
    ends.
    """
    rows = [(0.0, 1, 0, 0, 0),
            (1e-9, 0, 0, 0, 0),
            (ref_edge(0.5), 1, 0, 0, 0),
            (ref_edge(4.5), 1, CTRL_ADDRESS, 1, FORCE_BAND),
            (ref_edge(6.5), 1, BAND_ADDRESS, 1, band),
            (ref_edge(8.5), 1, 0, 0, 0)]
    lines = []
    for moment, reset_n, address, write, data in rows:
        states = [reset_n] + [(address >> k) & 1 for k in (3, 2, 1, 0)] + [write] + \
                 [(data >> k) & 1 for k in range(7, -1, -1)]
        lines.append("%.9e %s" % (moment, " ".join("%ds" % state for state in states)))
    return "\n".join(lines) + "\n", ref_edge(0.5)


def clock_comb(delay, stop):
    """Breakpoints around every rising clk_ctl edge.

    adc_bridge passes an edge on at the first time point after its crossing, so with
    50 ps steps the release would wander by up to a step. Points every 2 ps from 6 ps
    before to 10 ps after the crossing seen on transistors hold it within 2 ps.
    """
    points = []
    k = 0
    while ref_edge(2 * k) + delay < stop:
        for offset in range(-6, 12, 2):
            points.append(ref_edge(2 * k) + delay + offset * 1e-12)
        k += 1
    values = ["%.6e %d" % (moment, index % 2) for index, moment in enumerate(points)]
    lines = [" ".join(values[k:k + 8]) for k in range(0, len(values), 8)]
    return "vcomb comb 0 pwl(%s)" % "\n+ ".join(lines)


def settling_deck(curve, vctrl, gate_grid, sharpness, t_armed, lock_cap, stop, delay):
    return """
.include {behavioural}/vco_divider.spice
.include {behavioural}/rambist_settle.spice
{ftune}
{qwells}
xdut ref_in clk_ctl fb_half wide cp_en hold div_rst bias_en icp1 icp0 vdd vss rambist_settle
+ grid_latency={grid:.6g} sharpness={sharpness:.4g} t_armed={armed:.6g}
{reference}
* BIAS
* ptat_bias is on from the start, as after the controller's bias wait.
vbias_en bias_source 0 {{vdd}}
rbias_en bias_source bias_en 1k

* CONTROLLER
* pll_ctl, Verilated, with BIAS_WAIT cut from 56 to 3 cycles and SETTLE_WAIT from 8 to 2 in
* behavioural/pll_ctl_cosim.v, because the bias here is on from the start and the behavioural
* oscillator has no plates to settle, so the full waits would be idle simulation.
* The run ends {after} reference cycles after lock rises, and the wander is taken over the last 32.
{bridges}
.model controller d_cosim simulation="{library}" delay={delay}
.model registers d_source input_file="registers.txt"
ainputs [clk_ctl fb_half wide] [clock_d half_d wide_d] bridge_in
aregisters [rst_n_d addr3_d addr2_d addr1_d addr0_d write_d data7_d data6_d data5_d data4_d data3_d
+ data2_d data1_d data0_d] registers
* The window comparators are tied low, so the tracking code stays at 16, and track drives
* nothing, because the behavioural oscillator has no input for it. icp drives the pump.
acomparators [0 0] [vint_hi_d vint_lo_d] bridge_in
acontroller [clock_d half_d rst_n_d wide_d vint_hi_d vint_lo_d addr3_d addr2_d addr1_d addr0_d write_d
+ data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d] [read7_d read6_d read5_d read4_d
+ read3_d read2_d read1_d read0_d bias_en_d osc_en_d tail_fast_d band3_d band2_d band1_d band0_d hold_d
+ cp_en_d div_rst_d lock_d track4_d track3_d track2_d track1_d track0_d icp1_d icp0_d] controller
aoutputs [cp_en_d hold_d div_rst_d lock_d osc_en_d tail_fast_d band3_d band2_d band1_d band0_d icp1_d icp0_d]
+ [cp_en hold div_rst lock osc_en tail_fast band3 band2 band1 band0 icp1 icp0] bridge_out

* LOADS
cwide wide 0 10f
cclk_ctl clk_ctl 0 10f
cfb_half fb_half 0 10f
clock_load lock 0 10f
cicp1 icp1 0 5f
cicp0 icp0 0 5f

* TIME STEPS AT CLK_CTL EDGES
{comb}

.ic {ic} {clk_ctl_ic}
* At the default reltol of 1e-3 the error of each cycle carried 2 to 4 ps of numerical
* noise. reltol 1e-4 takes it near 1 ps, and xtrtol 7, ngspice's own default in place of
* the 1 that XSPICE forces, keeps the cost within 25% (doc/notes/loop-settling-tolerance.md).
* With the kit cells as drawn the operating point failed at ff and the transient op left
* vctrl near -200 V. A 1 Tohm shunt on every node lets gmin stepping converge, and leaks
* under 0.2 uV from C1 over the run.
.options method=trap klu reltol=1e-4 rshunt=1e12
.control
{pre}set xtrtol=7
save v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(div_rst) v(lock) v(hold) v(cp_en) v(osc_en) v(band3) v(band2) v(band1) v(band0) v(clk_ctl)
stop when v(lock) > {half_vdd:.6g}
stop when time > {lock_cap:.6g}
tran {step}p {stop:.6g} 0 {step}p
let lock_seen = v(lock)[length(time) - 1]
if lock_seen > {half_vdd:.6g}
  let wander_end = time[length(time) - 1] + {window:.6g}
  delete all
  stop when time > $&wander_end
  resume
end
wrdata settle.txt v(xdut.ref) v(xdut.fb) v(xdut.vctrl) v(div_rst) v(lock) v(hold) v(cp_en) v(band3) v(band2) v(band1) v(band0) v(clk_ctl)
.endc
""".format(behavioural=BEHAVIOURAL,
           ftune=table_function("ftune", spline(curve["vctrl"], curve["freq"])),
           qwells=table_function("qwells", spline(curve["vctrl"], curve["charge"])),
           grid=gate_grid, sharpness=sharpness,
           armed=t_armed, reference=reference(), bridges=bridges(), library=COSIM_LIBRARY,
           delay=CONTROLLER_DELAY, ic=filter_ic(vctrl, "xdut"), clk_ctl_ic=clk_ctl_ic(), pre=bl.CONTROL_PRE,
           half_vdd=bl.VDD / 2, window=(AFTER_LOCK_CYCLES + 1) * T_REF + 1e-9, after=AFTER_LOCK_CYCLES,
           lock_cap=lock_cap, step=SETTLE_STEP_PS, stop=stop, comb=clock_comb(delay, stop))


def subcircuit(text, name):
    """Instance lines of one .subckt, continuation lines joined and comments dropped."""
    lines, inside = [], False
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1].lower() == name
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0] == "+" and lines:
            lines[-1] += " " + " ".join(fields[1:])
        elif inside:
            lines.append(" ".join(fields))
    if not lines:
        raise bl.BenchError("subcircuit %s is missing" % name)
    return lines


def fb_stage(lines):
    """Cell of the one instance that joins stage0_n to fb."""
    found = [line.split() for line in lines
             if line.startswith("x") and {"stage0_n", "fb"} <= set(line.split()[1:-1])]
    if len(found) != 1:
        raise bl.BenchError("%d instances join stage0_n to fb" % len(found))
    return found[0][-1]


def check_output_stage():
    """The settling run must drive fb through the output stage that div8 itself uses."""
    real = fb_stage(subcircuit(open(bl.env("NETLIST")).read(), "div8"))
    used = fb_stage(subcircuit(open(os.path.join(BEHAVIOURAL, "rambist_settle.spice")).read(), "rambist_settle"))
    if real != used:
        raise bl.BenchError("div8 drives fb through %s, the settling run through %s" % (real, used))


def start_settling(curve, vctrl, band, gate_grid, sharpness, delay):
    check_output_stage()
    if not os.path.exists(COSIM_LIBRARY):
        raise bl.BenchError("%s is missing: run make first" % COSIM_LIBRARY)
    writes, t_armed = register_writes(band)
    folder = bl.workdir("settling")
    with open(os.path.join(folder, "registers.txt"), "w") as handle:
        handle.write(writes)
    lock_cap = ref_edge(40) + LOCK_CAP_CYCLES * T_REF
    stop = lock_cap + (AFTER_LOCK_CYCLES + 2) * T_REF
    return Simulation("settling", settling_deck(curve, vctrl, gate_grid, sharpness, t_armed + T_REF, lock_cap, stop,
                                                delay), kit_cells=True, stop=stop)


def settled_cycle(errors, limit):
    """First cycle, counted from 1, from which every later error lies inside a band of limit."""
    first = len(errors)
    low = high = errors[-1]
    while first > 1:
        low, high = min(low, errors[first - 2]), max(high, errors[first - 2])
        if high - low > limit:
            break
        first -= 1
    return first


def window_slope(errors):
    """Least-squares slope of the errors against their cycle number, per cycle."""
    count = len(errors)
    if count < 2:
        raise bl.BenchError("a slope needs two cycles or more")
    middle = (count - 1) / 2
    mean = sum(errors) / count
    return sum((k - middle) * (e - mean) for k, e in enumerate(errors)) / sum((k - middle) ** 2 for k in range(count))


def after_flag(errors, after_lock):
    """Slope over the judged window and wander over the WANDER_CYCLES right after the lock flag.

    errors are the run's errors in ps, the last after_lock of them after the flag. The run must
    hold AFTER_LOCK_CYCLES after the flag, and its error must have stopped drifting over the last
    WANDER_CYCLES, or the window judged would not be that of a settled loop.
    """
    if after_lock < AFTER_LOCK_CYCLES or after_lock > len(errors):
        raise bl.BenchError("the settling run holds %d cycles after lock, not %d" % (after_lock, AFTER_LOCK_CYCLES))
    slope = window_slope(errors[-WANDER_CYCLES:])
    drift = slope * (WANDER_CYCLES - 1)
    if abs(drift) > DRIFT_SHARE * WANDER_LIMIT_PS:
        raise bl.BenchError("the error still drifts by %.2f ps over the last %d cycles, %d after lock, so the run "
                            "ends before the loop settles" % (drift, WANDER_CYCLES, after_lock))
    flagged = errors[len(errors) - after_lock:][:WANDER_CYCLES]
    return slope, max(flagged) - min(flagged)


def settling_analysis(folder, band, vctrl):
    table = os.path.join(folder, "settle.txt")
    columns = bl.read_table(table)
    if abs(columns["v(xdut.vctrl)"][0] - vctrl) > START_TOLERANCE_V:
        raise bl.BenchError("the settling run starts from vctrl %.3g V, not the preset %.3g V, so its "
                            "operating point failed" % (columns["v(xdut.vctrl)"][0], vctrl))
    t_release = release_time(table, start=ref_edge(1))

    # controller state at the release
    index = next(k for k, moment in enumerate(columns["time"]) if moment >= t_release)
    code = sum(1 << bit for bit in range(4) if columns["v(band%d)" % bit][index] > bl.VDD / 2)
    if code != band:
        raise bl.BenchError("pll_ctl closed the loop on band %d, not the preset %d" % (code, band))
    if max(columns["v(hold)"]) > bl.VDD / 2:
        raise bl.BenchError("pll_ctl raised hold, so it ran a band search instead of the forced band")
    if max(columns["v(lock)"]) < bl.VDD / 2:
        raise bl.BenchError("pll_ctl never declared lock within %d cycles of the release" % LOCK_CAP_CYCLES)
    lock = bl.edge_times(table, "v(lock)", bl.VDD / 2, start=t_release)

    phase = bl.measure("phase", table, "v(xdut.ref)", "v(xdut.fb)", "--from", t_release - T_REF / 2,
                       "--last", WANDER_CYCLES, "--dump", os.path.join(folder, "phase.txt"))
    errors = read_errors(os.path.join(folder, "phase.txt"))
    after_lock = sum(1 for moment, _ in read_cycles(os.path.join(folder, "phase.txt")) if moment > lock[0])
    slope, flag_wander = after_flag(errors, after_lock)
    settled = settled_cycle(errors, WANDER_LIMIT_PS)
    vctrl = [v for moment, v in zip(columns["time"], columns["v(xdut.vctrl)"]) if moment >= t_release]
    return {"t_release": t_release, "phase": phase, "lock_us": (lock[0] - t_release) * 1e6,
            "settled": settled, "cycles": len(errors), "vctrl_peak": max(vctrl), "slope": slope,
            "flag_wander": flag_wander, "offset": release_offset(table, t_release)}


# MODEL COMPARISON

MODEL_COLUMNS = ["time_s", "phase_error_s", "vctrl_v", "band", "lock", "wide"]


def read_model_cycles(dump):
    """(reference edge, phase error in s, lock) from the loop model's dump."""
    with open(dump) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split() != MODEL_COLUMNS:
        raise bl.BenchError("%s does not start with the loop model's columns" % dump)
    points = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            if len(fields) != len(MODEL_COLUMNS):
                raise ValueError
            values = [float(field) for field in fields]
        except ValueError:
            raise bl.BenchError("%s:%d: unreadable model dump line %r" % (dump, number, line.strip()))
        points.append((values[0], values[1], values[4] > 0.5))
    return points


def by_cycle(points, release, name):
    """Phase errors keyed by reference cycle, the reference edge at or before the release being cycle 1."""
    cycles = {}
    for point in points:
        cycle = math.floor((point[0] - release) / T_REF) + 2
        if cycle < 1:
            raise bl.BenchError("%s has a phase error before the release, at %.6g s" % (name, point[0]))
        if cycle in cycles:
            raise bl.BenchError("%s has two phase errors in cycle %d" % (name, cycle))
        cycles[cycle] = point[1]
    return cycles


def step_difference(run, modelled):
    """Largest model-minus-run difference over every cycle of the run, as (difference, cycle).

    Both sides are phase errors by cycle. The run must hold every cycle from 1 to its last,
    and the model every one of those too.
    """
    if not run:
        raise bl.BenchError("the run has no cycles to compare")
    worst = None
    for cycle in range(1, max(run) + 1):
        for name, side in (("the run", run), ("the model", modelled)):
            if cycle not in side:
                raise bl.BenchError("cycle %d is missing from %s" % (cycle, name))
        difference = modelled[cycle] - run[cycle]
        if worst is None or abs(difference) > abs(worst[0]):
            worst = (difference, cycle)
    return worst


def release_timing(table, t_release, first):
    """The step as the cosimulated pll_ctl sees it on transistors.

    clk_ctl after the last reference edge at the pfd, the release (div_rst at mid-rail)
    after that clk_ctl edge, and the first fb edge after the reference edge.
    """
    reference = bl.edge_times(table, "v(xdut.ref)", bl.VDD / 2, stop=t_release)[-1]
    clock = bl.edge_times(table, "v(clk_ctl)", bl.VDD / 2, stop=t_release)[-1]
    if not t_release - T_REF / 2 < clock < t_release:
        raise bl.BenchError("no clk_ctl edge in the half period before the release")
    return {"reference": reference, "clock": clock - reference, "controller": t_release - clock,
            "step": t_release + first - reference}


def fit_model(chosen):
    """Parameter file of the loop model at this corner, on the preset band's staircase."""
    band, curve = chosen["band"], chosen["curve"]
    oscillator = {
        "grid": curve["vctrl"], "table": {band: curve["freq"]}, "charges": {band: curve["charge"]},
        "origin": ["Band %d is the band that the loop bench's own search picks at the hold level. Its tuning row"
                   % band,
                   "and the vctrl port capacitance come from the loop bench's staircase of that band. Every other",
                   "value comes from the model bench's block runs, made by the loop bench at this corner."]}
    note("model fit started: pump, filter, drift, detector and divider runs")
    path, found = model.fit(bl.env("DIR"), bench="loop", oscillator=oscillator)
    CPU.update(("fit " + name, seconds) for name, seconds in model.blocks.cpu_log)
    note("model fit done, %.1f s CPU" % sum(seconds for _, seconds in model.blocks.cpu_log))
    return path, found


def model_step(params, band, vctrl, timing, grid):
    """The loop model given the transistor run's preset and step; its cycles and figures."""
    dump = os.path.join(bl.workdir("model"), "phase.txt")
    figures = model.loop_model("run", params, "--preset", "%d:%.6f" % (band, vctrl),
                               "--step-ps", "%.3f" % (timing["step"] * 1e12),
                               "--grid-latency-ps", "%.3f" % (grid * 1e12),
                               "--clk-ctl-delay-ps", "%.3f" % (timing["clock"] * 1e12),
                               "--controller-delay-ps", "%.3f" % (timing["controller"] * 1e12), "--dump", dump)
    release = model.figure(figures, "div_release_us", "step") * 1e-6
    points = read_model_cycles(dump)
    locked = [time for time, _, lock in points if lock]
    if not locked:
        raise bl.BenchError("the loop model never declared lock after the step")
    return {"cycles": by_cycle(points, release, "the model"), "lock_us": (locked[0] - release) * 1e6,
            "figures": figures}


def compare(folder, release, modelled, step, name):
    """Largest per-cycle difference between the model and one run, as a share of the step in %."""
    run = by_cycle(read_cycles(os.path.join(folder, "phase.txt")), release, name)
    difference, cycle = step_difference(run, modelled)
    note("model against the %s: %.1f ps at cycle %d of %d" % (name, difference * 1e12, cycle, max(run)))
    return abs(difference) / step * 100, cycle


# BENCH

def record_step(band, vctrl, offset, transistors, settle):
    """The step both runs were given, for the model comparison."""
    state = transistors["state"]
    lines = ["preset_band = %d" % band,
             "preset_vctrl_v = %.6f" % vctrl,
             "release_vctrl_v = %.6f" % state["vctrl"],
             "release_vctrl_cp_v = %.6f" % state["vctrl_cp"],
             "release_vint_v = %.6f" % state["vint"],
             "table_offset_hz = %.6e" % offset,
             "divider_latency_s = %.6e" % transistors["first_latency"],
             "divider_grid_latency_s = %.6e" % transistors["grid_latency"],
             "transistor_release_s = %.9e" % transistors["t_release"],
             "settling_release_s = %.9e" % settle["t_release"],
             "transistor_release_after_ref_s = %.6e" % transistors["offset"],
             "settling_release_after_ref_s = %.6e" % settle["offset"]]
    with open(os.path.join(bl.env("DIR"), "step.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def preset():
    """The band that the search picks at the hold level, and its lock point from its tuning table."""
    vsearch = hold_level()
    band, _ = pick_band(vsearch)
    curve = tuning_curve(band)
    pieces = spline(curve["vctrl"], curve["freq"])
    vctrl = lock_point(pieces, peak(pieces, curve))
    note("preset band %d at %.4f V, hold level %.4f V" % (band, vctrl, vsearch))
    return {"vsearch": vsearch, "band": band, "curve": curve, "pieces": pieces, "vctrl": vctrl,
            "wells": wells_capacitance(curve, vctrl)}


def whole_loop(cycles):
    """The whole transistor loop until it settles: a long run for the record, outside CI."""
    chosen = preset()
    band, vctrl = chosen["band"], chosen["vctrl"]
    folder = simulate("whole", transistor_deck(band, vctrl, cycles), kit_cells=True,
                      stop=ref_edge(2) + cycles * T_REF)
    result = transistor_analysis(folder, cycles)
    points = read_cycles(os.path.join(folder, "phase.txt"))
    for cycle in range(0, len(points), 10):
        note("whole, reference cycle %d: phase error %.1f ps" % (cycle + 1, points[cycle][1] * 1e12))
    bl.emit("whole_start_phase_error_ps", result["start_error"])
    bl.emit("whole_phase_wander_ps", result["wander"])
    bl.emit("whole_mean_phase_error_ps", result["mean_error"])
    bl.emit("whole_power_mw", result["power_mw"])


def main():
    if os.environ.get("LOOP_WHOLE_CYCLES"):
        whole_loop(int(os.environ["LOOP_WHOLE_CYCLES"]))
        return

    chosen = preset()
    band, vctrl, pieces, curve = chosen["band"], chosen["vctrl"], chosen["pieces"], chosen["curve"]

    # transistor run, and the settling run beside it once the release is written
    stop = ref_edge(2) + TRANSISTOR_CYCLES * T_REF + 1.5e-9
    transistors = Simulation("transistors", transistor_deck(band, vctrl, TRANSISTOR_CYCLES), kit_cells=True,
                             stop=stop, marker="early window written")
    transistors.wait_marker()
    transistors.side_priority()
    early = os.path.join(transistors.folder, "early.txt")
    t_release, first, grid = divider_latencies(early)
    delay = clock_delay(early)
    timing = release_timing(early, t_release, first)
    _, _, freq, level = pre_release_windows(early, t_release)[-1]
    offset = freq - spline_value(pieces, level)
    note("from the transistors: first fb edge %.1f ps, grid %.1f ps, clk_ctl %.1f ps after the reference, "
         "oscillator %.2f MHz above its table" % (first * 1e12, grid * 1e12, delay * 1e12, offset / 1e6))
    note("step for the model: clk_ctl %.1f ps after ref at the pfd, release %.1f ps later, first fb edge "
         "%.1f ps after ref" % (timing["clock"] * 1e12, timing["controller"] * 1e12, timing["step"] * 1e12))

    # settling run, then the model fit beside both and the model given the same step
    sharpness = stage_sharpness(early, t_release)
    settling = start_settling(curve, vctrl, band, gate_grid(early, t_release), sharpness, delay)
    params, found = fit_model(chosen)
    modelled = model_step(params, band, vctrl, timing, grid)
    transistors.wait()
    CPU["transistors"] = transistors.cpu
    settling.wait()
    CPU["settling"] = settling.cpu
    CPU["loop_model"] = sum(model.model_cpu)

    tran = transistor_analysis(transistors.folder, TRANSISTOR_CYCLES)
    settle = settling_analysis(settling.folder, band, vctrl)
    record_step(band, vctrl, offset, tran, settle)
    settling_pct, settling_cycle = compare(settling.folder, settle["t_release"], modelled["cycles"],
                                           timing["step"], "settling run")
    transistor_pct, transistor_cycle = compare(transistors.folder, tran["t_release"], modelled["cycles"],
                                               timing["step"], "transistor run")

    # preset and oscillator table
    bl.emit("band", band)
    bl.emit("icp_code", blocks.icp_code(band))
    bl.emit("preset_vctrl_v", vctrl)
    bl.emit("hold_level_v", chosen["vsearch"])
    bl.emit("kvco_mhz_v", spline_slope(pieces, vctrl) / 1e6)
    bl.emit("tuning_peak_v", peak(pieces, curve))
    bl.emit("wells_cap_ff", chosen["wells"] * 1e15)

    # ten cycles on transistors
    (_, _, freq_before, _), (_, _, freq_last, _) = tran["pre_release"][-2:]
    bl.emit("transistor_pre_release_ghz", freq_last / 1e9)
    bl.emit("transistor_pre_release_drift_mhz", (freq_last - freq_before) / 1e6)
    bl.emit("table_offset_mhz", offset / 1e6)
    bl.emit("transistor_release_vctrl_v", tran["state"]["vctrl"])
    bl.emit("transistor_release_after_ref_ps", tran["offset"] * 1e12)
    bl.emit("transistor_release_latency_ns", tran["first_latency"] * 1e9)
    bl.emit("transistor_grid_latency_ns", tran["grid_latency"] * 1e9)
    bl.emit("transistor_count", tran["count"])
    bl.emit("transistor_start_error_ps", tran["start_error"])
    bl.emit("transistor_final_error_ps", tran["final_error"])
    bl.emit("transistor_vctrl_step_mv", tran["vctrl_step"] * 1e3)
    bl.emit("transistor_right_sign", tran["right_sign"])
    bl.emit("power_mw", tran["power_mw"])

    # settling run
    phase = settle["phase"]
    bl.emit("settling_release_after_ref_ps", settle["offset"] * 1e12)
    bl.emit("start_phase_error_ps", phase["start_phase_error_ps"])
    bl.emit("phase_wander_ps", phase["phase_wander_ps"])
    bl.emit("flag_wander_ps", settle["flag_wander"])
    bl.emit("mean_phase_error_ps", phase["mean_phase_error_ps"])
    bl.emit("settle_cycles", settle["settled"])
    bl.emit("settling_cycles", settle["cycles"])
    bl.emit("lock_flag_us", settle["lock_us"])
    bl.emit("settling_vctrl_peak_v", settle["vctrl_peak"])
    bl.emit("wander_slope_ps_cycle", settle["slope"])

    # model against both runs
    bl.emit("model_step_ps", timing["step"] * 1e12)
    bl.emit("step_error_settling_pct", settling_pct)
    bl.emit("step_error_settling_cycle", settling_cycle)
    bl.emit("step_error_transistor_pct", transistor_pct)
    bl.emit("step_error_transistor_cycle", transistor_cycle)
    bl.emit("step_error_pct", max(settling_pct, transistor_pct))
    bl.emit("model_lock_flag_us", modelled["lock_us"])
    bl.emit("model_pfd_offset_ps", found["detector"]["offset"] * 1e12)
    bl.emit("cpu_minutes", sum(CPU.values()) / 60)
    note("CPU by run: " + ", ".join("%s %.0f s" % item for item in CPU.items()))


def bench():
    try:
        main()
    finally:
        stop_running()


if __name__ == "__main__":
    bl.main(bench)
