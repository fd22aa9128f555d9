import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl

F_REF = 155.52e6
T_REF = 1.0 / F_REF
DIVIDE = 32
F_TARGET = F_REF * DIVIDE
WINDOW = (0.3, 1.1)
STEP_PS = 4
TOP = os.path.join(bl.ROOT, "spice", "rambist.spice")

BIAS_PINS = ("ib_vco", "ib_buf", "ib_cml", "ib_cp", "ib_det")
# Tracking DAC at mid-scale (code 16), where a bench holds vtrack unless it measures the tracking
TRACK_MID = 0.7145
TRACK_MID_CODE = 16
CONTROLLER = os.path.join(bl.ROOT, "rtl", "pll_ctl.sv")
TERMINATION = "sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"

# Clock output and next divider stage, as rambist loads the oscillator
OSCILLATOR_LOADS = """cclk_p clk_p 0 50f
cclk_n clk_n 0 50f
cnext_i_p i_p 0 5f
cnext_i_n i_n 0 5f
cnext_q_p q_p 0 5f
cnext_q_n q_n 0 5f
"""

# Oscillator staircase. The tail mirror's gate settles with a time constant of about 3 ns
# after the start, slower when cold. Levels after a vctrl step of 0.2 V come within 1 to 1.5 MHz
# in 0.7 ns, and a band switch takes about 4 ns because the bank's switch nodes discharge
# through weak devices.
START_NS = 12.0
RAMP_NS = 0.1
SETTLE_NS = 0.7
SWITCH_NS = 4.0
MEASURE_NS = 0.6
TUNING_POINTS = (0.0, 0.25, 0.45, 0.65, 1.0, 1.15, 1.3, 1.5)
GRID_CLEARANCE = 0.05
BASIS_BANDS = (0, 8, 15)
CHECK_BAND = 12
DRIFT_TEMPS = (-40.0, 105.0)
DRIFT_NS = 13.0
DRIFT_SETTLED = 3e6
DRIFT_LONG_NS = 28.0
DRIFT_AVERAGE_NS = 16.0

# Pump and filter
PUMP_STEP = 0.1
CLAMP_SPLITS = 12
HOLD_SPAN = (0.75, 0.95)
HOLD_LEVELS = 9
HOLD_DEGREE = 5
FIT_BAND = (1e5, 2e8)
PIN_OHMS = 10e6

# Detector, pump and filter in lock. The fb source lags the ref source by the corner's SKEW_GUESS,
# the difference of the ref_buf and div8 output stage delays that the model bench found, so that the
# planned errors are close to those at the pfd pins. A wrong guess costs one more offset run.
REF_RAMP = 190e-12
REF_SOURCE_OHMS = 100
REF_PAD = 0.3e-12
FB_RAMP = 40e-12
FB_SOURCE_OHMS = 100
LOCK_STEP_PS = 20                       # 25 ps moved the zero-charge error by 4 ps
SKEW_GUESS = {"tt": -7e-12, "ss": -63e-12, "ff": 2e-12}
CENTRE_CYCLES = 8
STEP_CYCLES = 5
KEPT_CYCLES = (3, 2)
OFFSET_STEP = -20e-12
OFFSET_REACH = 25e-12
WIDTH_GUESS = (81e-12, 38e-12)          # up over dn, and dn over up, that set wide
TRIAL_SPAN = 36e-12
TRIAL_STEP = 8e-12
TRIAL_COUNT = 4
TRIAL_PASSES = 3
TRIAL_WARMUP = 1

# Divider release
DIVIDER_DRIVE = (0.9, 0.25)
DIVIDER_SOURCE_OHMS = 200
DIVIDER_SETTLE = 1e-9
DIVIDER_AFTER = 1e-9


# RUNS

cpu_log = []


def simulate(name, body, kit_cells=False):
    """bl.run with the run's own CPU time logged."""
    folder = bl.run(name, body, kit_cells=kit_cells)
    seconds = bl.run_cpu(folder)
    cpu_log.append((name, seconds))
    print("%s: %.1f s CPU" % (name, seconds), file=sys.stderr)
    sys.stderr.flush()
    return folder


def bias(used, suffix="", enable="vdd", sensed=False, supply="vdd", ground="vss"):
    """ptat_bias with every output that the deck leaves free ended in a diode like its own input.

    sensed puts a source vsense_PIN in series with every output, to read its current.
    """
    outputs = " ".join(pin + suffix + ("_out" if sensed else "") for pin in BIAS_PINS)
    lines = ["xbias%s %s %s %s %s ptat_bias" % (suffix, enable, outputs, supply, ground)]
    for pin in BIAS_PINS:
        if sensed:
            lines.append("vsense_%s%s %s%s_out %s%s 0" % (pin, suffix, pin, suffix, pin, suffix))
        if pin not in used:
            lines.append("xload_%s%s %s%s %s%s %s %s %s"
                         % (pin, suffix, pin, suffix, pin, suffix, ground, ground, TERMINATION))
    return "\n".join(lines)


def current_lines(name, columns=""):
    """Control lines that write every output current of a sensed bias, after columns, to name."""
    lines = ["let %s = i(vsense_%s)" % (pin, pin) for pin in BIAS_PINS]
    return "\n".join(lines + ["wrdata %s %s%s" % (name, columns, " ".join(BIAS_PINS))])


def wire_loads(nodes):
    """The top level's wire capacitors on the named nodes, as rambist places them."""
    lines = []
    with open(TOP) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if len(fields) == 4 and fields[0].lower().startswith("c") and fields[2] == "vss" \
                    and fields[1] in nodes:
                lines.append("%s_top %s 0 %s" % (fields[0], fields[1], fields[3]))
    found = {line.split()[1] for line in lines}
    if found != set(nodes):
        raise bl.BenchError("rambist.spice has no wire load on %s" % ", ".join(sorted(set(nodes) - found)))
    return "\n".join(lines)


def icp_code(band):
    """The pump current code that pll_ctl sets for a band, from ICP_TABLE in its source (doc/pll_ctl.md)."""
    with open(CONTROLLER) as handle:
        found = re.findall(r"\bICP_TABLE\b[^=;]*=\s*32'h([0-9A-Fa-f_]+)", handle.read())
    if len(found) != 1:
        raise bl.BenchError("pll_ctl.sv has %d values of ICP_TABLE" % len(found))
    return int(found[0].replace("_", ""), 16) >> (2 * band) & 3


def band_levels(band):
    return ["{vdd}" if band & (1 << bit) else "0" for bit in (3, 2, 1, 0)]


def temperature_line(temp):
    """A .temp line that overrides the corner's temperature, or nothing."""
    return "" if temp is None else ".temp %g\n" % temp


# TABLES

def interpolate(xs, ys, x):
    """Straight-line interpolation in a table with increasing xs; outside it is an error."""
    if not xs[0] <= x <= xs[-1]:
        raise bl.BenchError("%g lies outside %g to %g" % (x, xs[0], xs[-1]))
    for index in range(1, len(xs)):
        if x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    return ys[-1]


def crossing(xs, ys, level, falling=False):
    """First x where ys passes level in the given direction, by straight-line interpolation."""
    for index in range(1, len(xs)):
        low, high = (ys[index], ys[index - 1]) if falling else (ys[index - 1], ys[index])
        if low < level <= high:
            return xs[index - 1] + (level - ys[index - 1]) * (xs[index] - xs[index - 1]) / (ys[index] - ys[index - 1])
    return None


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting for a small dense system."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise bl.BenchError("singular system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        total = rows[row][size] - sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def least_squares(rows, values):
    """Normal equations of an overdetermined real system."""
    width = len(rows[0])
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(width)] for i in range(width)]
    right = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(width)]
    return solve(normal, right)


# OSCILLATOR

def oscillator_deck(tune, band_sources, stop_ns, temp=None, sensed=False, track=None):
    """Oscillator on ptat_bias with its coil, buffer and divider input, loaded as in rambist.

    sensed also writes the bias output currents to currents.txt.
    """
    return """
{temp}
vsupply vdd 0 {{vdd}}
vground vss 0 0
vtune vctrl 0 {tune}
vtrack vtrack 0 {track}
{bands}
{bias}
* en and fast high: the tail filter is bypassed, so the tail settles within the run
xcore outp outn vctrl vtrack band3 band2 band1 band0 ib_vco vdd vdd vdd vss vco_core
xcoil outp outn vss coil
xbuffer outp outn clk_p clk_n div_p div_n ib_buf vdd vss vco_buffer
xdivider div_p div_n i_p i_n q_p q_n ib_cml vdd vss div2_cml

* LOADS
{loads}{wires}

.ic v(outp)=1.0 v(outn)=0.8
.options method=trap
.control
{pre}tran {step}p {stop:.6g}n 0 {step}p
let vdiff = v(outp) - v(outn)
let itune = -i(vtune)
wrdata wave.txt vdiff itune
{currents}.endc
""".format(temp=".temp %g" % temp if temp is not None else "", tune=tune, track=TRACK_MID if track is None else track, bands=band_sources,
           bias=bias(("ib_vco", "ib_buf", "ib_cml"), sensed=sensed), loads=OSCILLATOR_LOADS,
           wires=wire_loads(("outp", "outn", "div_p", "div_n")), pre=bl.CONTROL_PRE, step=STEP_PS, stop=stop_ns,
           currents=current_lines("currents.txt") + "\n" if sensed else "")


def tuning_grid(vdd, vsearch):
    """Fixed points through the window and the turn-over, vsearch itself, and the supply."""
    if not WINDOW[0] < vsearch < WINDOW[1]:
        raise bl.BenchError("vsearch %.3f V lies outside the vctrl window" % vsearch)
    points = [point for point in TUNING_POINTS if abs(point - vsearch) >= GRID_CLEARANCE and point < vdd - 0.1]
    return sorted(points + [vsearch, vdd])


def staircase(bands, grid):
    """Level schedule of one run over several bands: (band, vctrl, start_ns, end_ns) per level.

    Every band is swept down from the supply, so that the settling left after each step has
    the same sign in every band. The band switch comes with the jump back to the supply and
    is held longer.
    """
    levels = []
    time = 0.0
    for band in bands:
        for index, vctrl in enumerate(grid[::-1]):
            if not levels:
                hold = START_NS
            elif index == 0:
                hold = RAMP_NS + SWITCH_NS + MEASURE_NS
            else:
                hold = RAMP_NS + SETTLE_NS + MEASURE_NS
            levels.append((band, vctrl, time, time + hold))
            time += hold
    return levels


def staircase_sources(levels):
    """PWL text of vctrl and of the four band bits for a level schedule."""
    tune, bits = [], [[], [], [], []]
    for band, vctrl, start, end in levels:
        moved = start + RAMP_NS if start > 0 else 0.0
        tune.append("%.6gn %.6g %.6gn %.6g" % (moved, vctrl, end, vctrl))
        for points, level in zip(bits, band_levels(band)):
            points.append("%.6gn %s %.6gn %s" % (moved, level, end, level))
    sources = ["vband%d band%d 0 pwl(%s)" % (bit, bit, " ".join(points)) for bit, points in zip((3, 2, 1, 0), bits)]
    return "pwl(%s)" % " ".join(tune), "\n".join(sources)


def frequency(time, values, start, stop):
    """Frequency from the zero crossings of a differential signal in both directions inside a window."""
    crossings = []
    for index in range(1, len(time)):
        if start <= time[index - 1] and time[index] <= stop:
            before, after = values[index - 1], values[index]
            if (before < 0) != (after < 0):
                crossings.append(time[index - 1] - before * (time[index] - time[index - 1]) / (after - before))
    if len(crossings) < 4:
        raise bl.BenchError("%d zero crossings between %.4g and %.4g s: the oscillator is not running"
                            % (len(crossings), start, stop))
    return (len(crossings) - 1) / (2 * (crossings[-1] - crossings[0]))


def running_charge(table):
    """Charge delivered by the vctrl source since time zero, at every sample."""
    time, current = table["time"], table["itune"]
    charge = [0.0]
    for index in range(1, len(time)):
        charge.append(charge[-1] + 0.5 * (current[index] + current[index - 1]) * (time[index] - time[index - 1]))
    return charge


def window_mean(time, values, start, stop):
    picked = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not picked:
        raise bl.BenchError("no samples between %g and %g s" % (start, stop))
    return sum(picked) / len(picked)


def tuning_run(name, bands, grid, temp=None):
    """Frequency and vctrl charge of every band at every grid point, from one staircase run."""
    levels = staircase(bands, grid)
    tune, band_sources = staircase_sources(levels)
    folder = simulate(name, oscillator_deck(tune, band_sources, levels[-1][3], temp))
    wave = os.path.join(folder, "wave.txt")
    table = bl.read_table(wave)
    charge = running_charge(table)
    freqs = {band: [None] * len(grid) for band in bands}
    charges = {band: [None] * len(grid) for band in bands}
    for band, vctrl, start, end in levels:
        first, last = (end - MEASURE_NS) * 1e-9, end * 1e-9
        index = grid.index(vctrl)
        freqs[band][index] = frequency(table["time"], table["vdiff"], first, last)
        charges[band][index] = window_mean(table["time"], charge, first, last)
    return freqs, charges


def quadratic_in_code(measured):
    """Coefficients of 1/f^2 = a + u b + w b^2 at every grid point, by least squares over the measured bands."""
    bands = sorted(measured)
    if len(bands) < 3:
        raise bl.BenchError("the code fit needs three bands, got %d" % len(bands))
    size = len(measured[bands[0]])
    rows = [[1.0, band, band * band] for band in bands]
    return [least_squares(rows, [measured[band][index] ** -2 for band in bands]) for index in range(size)]


def code_table(coefficients, band):
    return [(a + u * band + w * band * band) ** -0.5 for a, u, w in coefficients]


def tuning(grid, bands=None):
    """Tuning table of the given bands, or of all sixteen from the code fit.

    Returns the table, the vctrl charge curves of the measured bands, and the fit's largest
    error on the check band in Hz (None when every band was measured).
    """
    if bands is not None:
        freqs, charges = tuning_run("tuning", sorted(bands), grid)
        return freqs, charges, None
    measured = sorted(BASIS_BANDS + (CHECK_BAND,))
    freqs, charges = tuning_run("tuning", measured, grid)
    coefficients = quadratic_in_code({band: freqs[band] for band in BASIS_BANDS})
    check = code_table(coefficients, CHECK_BAND)
    error = max(abs(a - b) for a, b in zip(check, freqs[CHECK_BAND]))
    table = {band: freqs[band] if band in freqs else code_table(coefficients, band) for band in range(16)}
    return table, charges, error


def port_capacitance(grid, charges, vctrl):
    """Large-signal capacitance of the vctrl port over the grid interval that holds vctrl."""
    for index in range(1, len(grid)):
        if grid[index - 1] <= vctrl <= grid[index]:
            return (charges[index] - charges[index - 1]) / (grid[index] - grid[index - 1])
    raise bl.BenchError("%.3f V lies outside the tuning grid" % vctrl)


def windows(table, stop_ns, span_ns):
    """Frequencies of the MEASURE_NS windows that tile the last span_ns of a run."""
    count = int(round(span_ns / MEASURE_NS))
    return [frequency(table["time"], table["vdiff"], (stop_ns - (index + 1) * MEASURE_NS) * 1e-9,
                      (stop_ns - index * MEASURE_NS) * 1e-9) for index in range(count)]


def drift(band, vctrl):
    """Fractional frequency change per kelvin from a cold and a hot run with band and vctrl held.

    Returns the drift in ppm/K and the largest spread of the window frequencies that went into it.
    A run whose last two windows disagree by more than DRIFT_SETTLED is run again for
    DRIFT_LONG_NS and averaged over its last DRIFT_AVERAGE_NS, because its amplitude is
    still swinging.
    """
    sources = "\n".join("vband%d band%d 0 %s" % (bit, bit, level)
                        for bit, level in zip((3, 2, 1, 0), band_levels(band)))
    freqs, spread = [], 0.0
    for temp in DRIFT_TEMPS:
        name = "drift_%s" % ("cold" if temp < 0 else "hot")
        folder = simulate(name, oscillator_deck("%.6g" % vctrl, sources, DRIFT_NS, temp))
        last = windows(bl.read_table(os.path.join(folder, "wave.txt")), DRIFT_NS, 2 * MEASURE_NS)
        if abs(last[0] - last[1]) > DRIFT_SETTLED:
            folder = simulate(name + "_long", oscillator_deck("%.6g" % vctrl, sources, DRIFT_LONG_NS, temp))
            last = windows(bl.read_table(os.path.join(folder, "wave.txt")), DRIFT_LONG_NS, DRIFT_AVERAGE_NS)
        freqs.append(sum(last) / len(last))
        spread = max(spread, max(last) - min(last))
    cold, hot = freqs
    return (hot - cold) / (0.5 * (hot + cold)) / (DRIFT_TEMPS[1] - DRIFT_TEMPS[0]) * 1e6, spread


# PUMP

def op_loop(source, levels, output, probe="-i(vprobe)"):
    """Control lines that solve one operating point per level of a source and append level and current to a file.

    A DC sweep of this pump needs hundreds of Newton iterations a point in the kit's models, so
    the points are solved as separate operating points, which take a fraction of that.
    """
    return """foreach level {levels}
  alter {source} = $level
  op
  let current = {probe}
  echo $level $&current >> {output}
  destroy all
end
""".format(levels=" ".join("%.6g" % level for level in levels), source=source, probe=probe, output=output)


def read_pairs(path):
    """Two numbers a line, as op_loop writes them."""
    if not os.path.exists(path):
        raise bl.BenchError("no output file %s" % path)
    pairs = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                pairs.append((float(fields[0]), float(fields[1])))
            except (IndexError, ValueError):
                raise bl.BenchError("%s:%d: not two numbers: %r" % (path, number, line))
    if not pairs:
        raise bl.BenchError("empty file %s" % path)
    return [pair[0] for pair in pairs], [pair[1] for pair in pairs]


def pump_dc(vdd, temp=None, name="pump_dc"):
    """DC tables of one pump on its own bias, its input levels set in turn by alter.

    Returns the vctrl_cp grid with the up, dn and leakage currents, the clamp level on vint
    (bisected to a fraction of a millivolt), and the level and source resistance of each hold
    path, the one on vctrl_cp (vsearch) and the one on vint (vsearch_int). temp, when given,
    overrides the corner's temperature.
    """
    grid = [PUMP_STEP * index for index in range(int(round(vdd / PUMP_STEP)))] + [vdd]
    holds = [HOLD_SPAN[0] + (HOLD_SPAN[1] - HOLD_SPAN[0]) * index / (HOLD_LEVELS - 1)
             for index in range(HOLD_LEVELS)]
    folder = bl.workdir(name)
    outputs = ("leak.txt", "up.txt", "dn.txt", "clamp.txt", "hold.txt", "hold_vint.txt")
    for output in outputs:
        if os.path.exists(os.path.join(folder, output)):
            os.remove(os.path.join(folder, output))
    body = """
{temp}vsupply vdd 0 {{vdd}}
vground vss 0 0
{bias}
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vsense vint 0 {low}
venable cp_en 0 {{vdd}}
vhold hold 0 0
vout out 0 0
vprobe out pin 0
xpump up upb dn dnb pin vint cp_en hold vdd vss ib_cp vdd vss cp
.control
{pre}{leak}alter vup = {vdd}
alter vupb = 0
{up}alter vup = 0
alter vupb = {vdd}
alter vdn = {vdd}
alter vdnb = 0
{dn}alter vdn = 0
alter vdnb = {vdd}

* CLAMP BISECTION
alter vup = {vdd}
alter vupb = 0
alter vout = {centre}
op
setplot const
let half = -0.5 * op1.i(vprobe)
let low = {centre}
let high = {clamp_to}
destroy op1
repeat {splits}
  let middle = 0.5 * (const.low + const.high)
  alter vsense = $&middle
  op
  let current = -i(vprobe)
  if current > const.half
    let const.low = const.middle
  else
    let const.high = const.middle
  end
  destroy all
end
echo $&const.low $&const.high >> clamp.txt
alter vup = 0
alter vupb = {vdd}
alter vsense = {low}
alter venable = 0
alter vhold = {vdd}
{hold}
* VINT HOLD PATH
alter vout = {centre}
{hold_vint}.endc
""".format(temp=temperature_line(temp), bias=bias(("ib_cp",)), low=WINDOW[0],
           centre=0.5 * sum(WINDOW), vdd=vdd,
           leak=op_loop("vout", grid, "leak.txt"), up=op_loop("vout", grid, "up.txt"),
           dn=op_loop("vout", grid, "dn.txt"), hold=op_loop("vout", holds, "hold.txt"),
           hold_vint=op_loop("vsense", holds, "hold_vint.txt", probe="i(vsense)"),
           clamp_to=vdd - 0.2, splits=CLAMP_SPLITS, pre=bl.CONTROL_PRE)
    folder = simulate(name, body)

    grid, leak = read_pairs(os.path.join(folder, "leak.txt"))
    # The loop model adds the leakage to the switched currents, so it comes out of them here. Where
    # a source has no headroom left its remainder is clipped at zero.
    up = read_pairs(os.path.join(folder, "up.txt"))[1]
    dn = read_pairs(os.path.join(folder, "dn.txt"))[1]
    if len(up) != len(grid) or len(dn) != len(grid):
        raise bl.BenchError("pump tables of unequal length in %s" % folder)
    tables = {"vctrl": grid, "leak": leak, "up": [max(0.0, a - b) for a, b in zip(up, leak)],
              "dn": [max(0.0, b - a) for a, b in zip(dn, leak)]}
    if min(tables["up"][1:-1] + tables["dn"][1:-1]) <= 0:
        raise bl.BenchError("the pump gives no current inside its grid")

    low, high = read_pairs(os.path.join(folder, "clamp.txt"))
    if not 0.5 * sum(WINDOW) < low[0] < high[0] < vdd - 0.2:
        raise bl.BenchError("the clamp was not found between %.2f and %.2f V" % (0.5 * sum(WINDOW), vdd - 0.2))

    paths = []
    for output, node in (("hold.txt", "vctrl_cp"), ("hold_vint.txt", "vint")):
        level, ohms = hold_path(*read_pairs(os.path.join(folder, output)), node)
        if not 100 < ohms < 1e6:
            raise bl.BenchError("hold source resistance %g ohm on %s is out of range" % (ohms, node))
        paths += [level, ohms]
    return (tables, 0.5 * (low[0] + high[0])) + tuple(paths)


def hold_path(levels, currents, node):
    """Level at which a hold path gives no current, and its source resistance at that level.

    The hold gates' resistance rises towards the level, so a straight line through the span
    puts its intercept some millivolts high, and a cubic still leaves the vint level a few
    tenths of a millivolt out. A polynomial of the fifth degree in the level fits the currents
    to about 10 nA.
    """
    centre = 0.5 * (levels[0] + levels[-1])
    half = 0.5 * (levels[-1] - levels[0])
    terms = least_squares([[u ** power for power in range(HOLD_DEGREE + 1)]
                           for u in ((v - centre) / half for v in levels)], currents)

    def current(u):
        return sum(term * u ** power for power, term in enumerate(terms))

    low, high = -1.0, 1.0
    if not current(low) > 0 > current(high):
        raise bl.BenchError("the hold level on %s lies outside %.2f to %.2f V" % (node, levels[0], levels[-1]))
    for _ in range(50):
        middle = 0.5 * (low + high)
        if current(middle) > 0:
            low = middle
        else:
            high = middle
    root = 0.5 * (low + high)
    slope = sum(power * term * root ** (power - 1) for power, term in enumerate(terms) if power) / half
    return centre + half * root, -1 / slope


# FILTER

def filter_deck(port_farads, vctrl, temp=None):
    """Current into vctrl_cp of the filter with the idle pump on it and the oscillator port as a capacitor."""
    return """
{temp}vsupply vdd 0 {{vdd}}
vground vss 0 0
{bias}
xpump vss vdd vss vdd vctrl_cp vint vdd vss vdd vss ib_cp vdd vss cp
xfilter vctrl_cp vctrl vint vss loop_filter
cport vctrl 0 {port:.6g}
{wires}
iinject 0 vctrl_cp dc 0 ac 1
rpin vctrl_cp pin {pin_ohms:g}
vpin pin 0 {vctrl:.6g}
.control
{pre}ac dec 20 {low:g} {high:g}
let a_re = real(v(vctrl_cp))
let a_im = imag(v(vctrl_cp))
let n_re = real(v(vint))
let n_im = imag(v(vint))
let b_re = real(v(vctrl))
let b_im = imag(v(vctrl))
wrdata filter.txt a_re a_im n_re n_im b_re b_im
.endc
""".format(temp=temperature_line(temp), bias=bias(("ib_cp",)), port=port_farads,
           wires=wire_loads(("vctrl_cp", "vctrl")),
           pin_ohms=PIN_OHMS, vctrl=vctrl, low=FIT_BAND[0], high=FIT_BAND[1], pre=bl.CONTROL_PRE)


def time_constant(freqs, ratios):
    """tau of ratio = j w tau by least squares over frequency."""
    omegas = [2 * math.pi * f for f in freqs]
    return sum(w * r.imag for w, r in zip(omegas, ratios)) / sum(w * w for w in omegas)


def filter_fit(freqs, a, n, b):
    """R1, C1, C2, R3 and C3, with the shunt conductance at vctrl_cp, from a unit current into vctrl_cp.

    a, n and b are the complex voltages of vctrl_cp, vint and vctrl. The two series time
    constants come from the voltage ratios across R1 and R3, the three capacitors and the
    conductance from the current balance at vctrl_cp, each frequency weighted by 1/|a|.
    """
    tau1 = time_constant(freqs, [(x - y) / y for x, y in zip(a, n)])
    tau3 = time_constant(freqs, [(x - y) / y for x, y in zip(a, b)])
    rows, values = [], []
    for f, x, y, z in zip(freqs, a, n, b):
        w = 2 * math.pi * f
        scale = 1 / abs(x)
        # unknowns G in uS, C1, C2, C3 in pF
        rows.append([1e-6 * x.real * scale, -1e-12 * w * y.imag * scale, -1e-12 * w * x.imag * scale,
                     -1e-12 * w * z.imag * scale])
        values.append(scale)
        rows.append([1e-6 * x.imag * scale, 1e-12 * w * y.real * scale, 1e-12 * w * x.real * scale,
                     1e-12 * w * z.real * scale])
        values.append(0.0)
    shunt, c1, c2, c3 = least_squares(rows, values)
    c1, c2, c3 = c1 * 1e-12, c2 * 1e-12, c3 * 1e-12
    if min(c1, c2, c3, tau1, tau3) <= 0:
        raise bl.BenchError("filter fit gave a value that is not positive")
    return {"r1": tau1 / c1, "c1": c1, "c2": c2, "r3": tau3 / c3, "c3": c3, "shunt": shunt * 1e-6}


def filter_response(values, freq):
    """vctrl_cp and vctrl for a unit current into vctrl_cp of the fitted network."""
    s = 2j * math.pi * freq
    zero = values["r1"] + 1 / (s * values["c1"])
    third = values["r3"] + 1 / (s * values["c3"])
    admittance = values["shunt"] + s * values["c2"] + 1 / zero + 1 / third
    a = 1 / admittance
    return a, a / (s * values["c3"]) / third


def filter_values(port_farads, vctrl, name="filter_ac", temp=None):
    """Filter values with the pump output and the oscillator port, and the fit's largest error on vctrl."""
    folder = simulate(name, filter_deck(port_farads, vctrl, temp))
    table = bl.read_table(os.path.join(folder, "filter.txt"))
    freqs = table[list(table)[0]]
    a = [complex(x, y) for x, y in zip(table["a_re"], table["a_im"])]
    n = [complex(x, y) for x, y in zip(table["n_re"], table["n_im"])]
    b = [complex(x, y) for x, y in zip(table["b_re"], table["b_im"])]
    values = filter_fit(freqs, a, n, b)
    error = max(abs(filter_response(values, f)[1] / z - 1) for f, z in zip(freqs, b))
    return values, error


# DETECTOR, PUMP AND FILTER IN LOCK

def square(rises, ramp, inverted=False):
    """PWL points of a clock with the given rising edges, high for half a reference period."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = ["0 %s" % low]
    for rise in rises:
        fall = rise + T_REF / 2
        points.append("%.6e %s %.6e %s %.6e %s %.6e %s" % (rise, low, rise + ramp, high, fall, high, fall + ramp, low))
    return "pwl(%s)" % " ".join(points)


def lock_deck(ref_rises, fb_rises, port_farads, vctrl, stop):
    """ref through ref_buf and fb from div8's output stage into pfd, pump and filter, with phase_det."""
    return """
vsupply vdd 0 {{vdd}}
vground vss 0 0

* CLOCKS
vref ref_source 0 {ref}
rref ref_source ref_in {ref_ohms}
cref_pad ref_in 0 {ref_pad:g}
xref ref_in ref clk_ctl vdd vss ref_buf
vfb fb_source 0 {fb}
rfb fb_source fb_drive {fb_ohms}
xfb_out fb_drive vss fb vdd vss div8_fb_out

* DETECTOR, PUMP AND FILTER
{bias}
xpfd ref fb up upb dn dnb vdd vss pfd
xdet up dn ref wide ib_det vdd vss phase_det
xpump up upb dn dnb out vint vdd vss vdd vss ib_cp vdd vss cp
vprobe out vctrl_cp 0
xfilter vctrl_cp vctrl vint vss loop_filter
cport vctrl 0 {port:.6g}

* LOADS
xread clk_ctl wide vss vss vdd vdd wide_read sky130_fd_sc_hd__dfxtp_1
{wires}

.ic v(vctrl_cp)={vctrl:.6g} v(vctrl)={vctrl:.6g} v(vint)={vctrl:.6g} v(out)={vctrl:.6g}
.options method=trap
.control
{pre}tran {step}p {stop:.6e} 0 {step}p
let charge = i(vprobe)
wrdata lock.txt v(ref) v(fb) v(up) v(dn) charge v(xdet.cap1)
.endc
""".format(ref=square(ref_rises, REF_RAMP), ref_ohms=REF_SOURCE_OHMS, ref_pad=REF_PAD,
           fb=square(fb_rises, FB_RAMP, inverted=True), fb_ohms=FB_SOURCE_OHMS,
           bias=bias(("ib_cp", "ib_det")), port=port_farads,
           wires=wire_loads(("ref", "fb", "up", "upb", "dn", "dnb", "vctrl_cp", "vctrl")),
           vctrl=vctrl, pre=bl.CONTROL_PRE, step=LOCK_STEP_PS, stop=stop)


def nearest(times, target, span):
    found = [time for time in times if abs(time - target) < span]
    if len(found) != 1:
        raise bl.BenchError("expected one edge within %.3g s of %.6g s, found %d" % (span, target, len(found)))
    return found[0]


def lock_cycles(name, offsets, port_farads, vctrl, skew):
    """One transient with the fb source edge moved by the given offset in every reference cycle.

    Returns per cycle the phase error at the pfd pins, the up and dn pulse widths, the pump
    charge into vctrl_cp and whether phase_det captured a hit.
    """
    first = 2e-9
    ref_rises = [first + index * T_REF for index in range(len(offsets))]
    fb_rises = [rise + skew + offset for rise, offset in zip(ref_rises, offsets)]
    stop = ref_rises[-1] + T_REF - 0.1e-9
    folder = simulate(name, lock_deck(ref_rises, fb_rises, port_farads, vctrl, stop), kit_cells=True)
    wave = os.path.join(folder, "lock.txt")
    level = bl.VDD / 2
    edges = {column: bl.edge_times(wave, column, level) for column in ("v(ref)", "v(fb)", "v(up)", "v(dn)")}
    falls = {column: bl.edge_times(wave, column, level, falling=True) for column in ("v(up)", "v(dn)")}
    table = bl.read_table(wave)
    time, current, captured = table["time"], table["charge"], table["v(xdet.cap1)"]

    cycles = []
    for index, source in enumerate(ref_rises):
        ref = nearest(edges["v(ref)"], source + 0.3e-9, 0.6e-9)
        fb = nearest(edges["v(fb)"], ref + offsets[index], 0.6e-9)
        start = min(ref, fb)
        widths = []
        for column in ("v(up)", "v(dn)"):
            rises = [edge for edge in edges[column] if start < edge < start + T_REF / 2]
            later = [edge for edge in falls[column] if rises and edge > rises[0]]
            if not later:
                raise bl.BenchError("%s: no %s pulse after the edge at %.6g s" % (name, column, start))
            widths.append(later[0] - rises[0])
        begin, end = start - 1e-9, start - 1e-9 + T_REF
        charge = 0.0
        for k in range(1, len(time)):
            if begin < time[k] <= end:
                charge += 0.5 * (current[k] + current[k - 1]) * (time[k] - time[k - 1])
        read = window_mean(time, captured, source + T_REF - 0.3e-9, source + T_REF - 0.2e-9) > level
        cycles.append({"error": fb - ref, "up": widths[0], "dn": widths[1], "charge": charge, "hit": read})
    return cycles


def zero_charge(centre, step):
    """Error at zero net charge from two sets of (error, charge) cycles, one near it and one a step away.

    The cycles near zero give the charge there and the step gives the slope, so an error in the
    slope only scales the short way from the centre to the answer.
    """
    mean = lambda cycles, index: sum(cycle[index] for cycle in cycles) / len(cycles)
    error, charge = mean(centre, 0), mean(centre, 1)
    slope = (mean(step, 1) - charge) / (mean(step, 0) - error)
    if slope <= 0:
        raise bl.BenchError("the pump charge per cycle does not rise with the phase error")
    return error - charge / slope, slope


def threshold(trials, sign):
    """Bracket of the narrowest error of one sign that sets a hit, from (error, hit) pairs.

    Returns (low, high): the largest size that left no hit and the smallest that set one,
    either None while the trials do not reach that side.
    """
    sizes = [(sign * error, hit) for error, hit in trials if sign * error > 0]
    misses = [size for size, hit in sizes if not hit]
    hits = [size for size, hit in sizes if hit]
    low = max(misses) if misses else None
    high = min(hits) if hits else None
    if low is not None and high is not None and low > high:
        raise bl.BenchError("a %.1f ps error set a hit below a %.1f ps error that did not" % (high * 1e12, low * 1e12))
    return low, high


def trial_errors(bracket, guess):
    """TRIAL_COUNT sizes across a bracket, or across TRIAL_SPAN beyond the side that was reached."""
    low, high = bracket
    if low is None and high is None:
        low, high = max(guess - 0.5 * TRIAL_SPAN, 1e-12), max(guess + 0.5 * TRIAL_SPAN, TRIAL_SPAN)
    elif low is None:
        low = max(high - TRIAL_SPAN, 1e-12)
    elif high is None:
        high = low + TRIAL_SPAN
    span = (high - low) / (TRIAL_COUNT + 1)
    return [low + span * (index + 1) for index in range(TRIAL_COUNT)]


def interleave(ups, downs):
    plan = []
    for index in range(max(len(ups), len(downs))):
        plan += ups[index:index + 1] + [-size for size in downs[index:index + 1]]
    return plan


def offset_run(name, centre, skew, port_farads, vctrl):
    """Zero-charge error, reset overlap and the up and dn width asymmetry from one run.

    The error is held at the centre until the pump has settled and then stepped once.
    """
    plan = [centre] * CENTRE_CYCLES + [centre + OFFSET_STEP] * STEP_CYCLES
    cycles = lock_cycles(name, plan, port_farads, vctrl, skew)
    middle = cycles[CENTRE_CYCLES - KEPT_CYCLES[0]:CENTRE_CYCLES]
    stepped = cycles[-KEPT_CYCLES[1]:]
    offset, slope = zero_charge([(cycle["error"], cycle["charge"]) for cycle in middle],
                                [(cycle["error"], cycle["charge"]) for cycle in stepped])
    count = len(middle)
    return {"offset": offset, "slope": slope, "error": sum(cycle["error"] for cycle in middle) / count,
            "reset": sum(min(cycle["up"], cycle["dn"]) for cycle in middle) / count,
            "lag": sum(cycle["error"] for cycle in middle) / count - centre,
            "asymmetry": sum(cycle["up"] - cycle["dn"] - cycle["error"] for cycle in middle) / count}


def detector(port_farads, vctrl, passes=TRIAL_PASSES):
    """Locked offset, reset overlap and comparator thresholds of pfd, pump, filter and phase_det.

    A run held near zero error and then stepped once finds the zero-charge error, and a second
    run centred on it follows only when it lies more than OFFSET_REACH from the first centre. Short trial runs then bracket each comparator
    threshold to TRIAL_STEP, starting from guesses that follow the up and dn width asymmetry.
    """
    guess = SKEW_GUESS.get(bl.CORNER, SKEW_GUESS["tt"])
    found = offset_run("detector_offset", 0.0, guess, port_farads, vctrl)
    skew = guess - found["lag"]
    if abs(found["offset"] - found["error"]) > OFFSET_REACH:
        found = offset_run("detector_offset_again", found["offset"], skew, port_farads, vctrl)
        if abs(found["offset"] - found["error"]) > OFFSET_REACH:
            raise bl.BenchError("zero-charge error %.1f ps lies %.1f ps from the centre of its second run"
                                % (found["offset"] * 1e12, (found["offset"] - found["error"]) * 1e12))
    offset = found["offset"]

    guesses = {1: WIDTH_GUESS[0] - found["asymmetry"], -1: WIDTH_GUESS[1] + found["asymmetry"]}
    brackets = {1: (None, None), -1: (None, None)}
    results = {1: [], -1: []}
    for number in range(passes):
        open_sides = [sign for sign in (1, -1)
                      if None in brackets[sign] or brackets[sign][1] - brackets[sign][0] > TRIAL_STEP]
        if not open_sides:
            break
        sizes = {sign: trial_errors(brackets[sign], guesses[sign]) if sign in open_sides else [] for sign in (1, -1)}
        plan = [offset] * TRIAL_WARMUP + interleave(sizes[1], sizes[-1])
        cycles = lock_cycles("detector_trials%d" % number, plan, port_farads, vctrl, skew)
        for cycle in cycles[TRIAL_WARMUP:]:
            results[1 if cycle["error"] > 0 else -1].append((cycle["error"], cycle["hit"]))
        brackets = {sign: threshold(results[sign], sign) for sign in (1, -1)}
    else:
        if any(None in brackets[sign] or brackets[sign][1] - brackets[sign][0] > TRIAL_STEP for sign in (1, -1)):
            raise bl.BenchError("comparator threshold not bracketed within %.0f ps in %d passes"
                                % (TRIAL_STEP * 1e12, passes))

    return {"offset": offset, "slope": found["slope"], "reset": found["reset"], "asymmetry": found["asymmetry"],
            "up": 0.5 * sum(brackets[1]), "dn": 0.5 * sum(brackets[-1]),
            "up_bracket": brackets[1], "dn_bracket": brackets[-1]}


# DIVIDER

def divider_latency():
    """div_rst falling to the first rising edges of fb and fb_half, the chain driven at the target."""
    common, peak = DIVIDER_DRIVE
    release = DIVIDER_SETTLE
    step = 1.0 / (F_TARGET * 50)
    body = """
vsupply vdd 0 {{vdd}}
vground vss 0 0

* DRIVE
vdrive_p drive_p 0 sin({common} {peak} {freq} 0 0 0)
vdrive_n drive_n 0 sin({common} {peak} {freq} 0 0 180)
rsource_p drive_p div_p {ohms}
rsource_n drive_n div_n {ohms}
vcontrol release_b 0 pwl(0 0 {release:.6e} 0 {ramp_end:.6e} {{vdd}})
xcontrol release_b vss vss vdd vdd div_rst sky130_fd_sc_hd__inv_1

* CHAIN
{bias}
xcml div_p div_n i_p i_n q_p q_n ib_cml vdd vss div2_cml
xconv i_p i_n clk_half vdd vss cml2cmos
xtspc clk_half clk_quarter vdd vss div2_tspc
xdiv8 clk_quarter div_rst fb fb_half vdd vss div8

* LOADS
xpfd_flop fb vdd vdd vss vss vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
xctl_flop fb_half vss vss vss vdd vdd ctl_q sky130_fd_sc_hd__dfxtp_1
cnext_q_p q_p 0 5f
cnext_q_n q_n 0 5f
{wires}

.options method=trap
.control
{pre}tran {step:.4g} {stop:.6e} 0 {step:.4g}
wrdata wave.txt v(div_rst) v(fb) v(fb_half)
.endc
""".format(common=common, peak=peak, freq=F_TARGET, ohms=DIVIDER_SOURCE_OHMS, release=release,
           ramp_end=release + 20e-12, bias=bias(("ib_cml",)),
           wires=wire_loads(("fb", "div_p", "div_n", "clk_half", "clk_quarter")),
           pre=bl.CONTROL_PRE, step=step, stop=release + DIVIDER_AFTER)
    folder = simulate("divider", body, kit_cells=True)
    wave = os.path.join(folder, "wave.txt")
    level = bl.VDD / 2
    falls = bl.edge_times(wave, "v(div_rst)", level, falling=True)
    if len(falls) != 1:
        raise bl.BenchError("div_rst fell %d times" % len(falls))
    latencies = []
    for column in ("v(fb)", "v(fb_half)"):
        latencies.append(bl.edge_times(wave, column, level, start=falls[0])[0] - falls[0])
    return latencies
