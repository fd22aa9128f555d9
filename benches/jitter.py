import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl
import blocks

BOLTZMANN = 1.380649e-23
COIL_HENRY = 1.6e-9

# Impulse sensitivity run. The kicks come KICK_SPACING cycles apart, each a little later in its
# cycle than the one before, so KICK_COUNT kicks cover one cycle evenly. A kick moves the amplitude
# as well as the phase, and the phase is read only once that has died away (KICK_SETTLE cycles).
STEPS_PER_CYCLE = 200
ISF_START_NS = 26.0
KICK_COUNT = 24
KICK_SPACING = 8
KICK_SETTLE = 4
KICK_BASE_PS = 4.0
KICK_SHARE = 0.004                      # of the tank's peak charge at 1 V of swing
LINEARITY_KICKS = 4                     # repeated at twice the charge
# The step goes into the tail node itself. Stepped at ib_vco it would reach the tail through
# the tail gate's filter, far slower than the hold.
TAIL_STEP_A = 50e-6                     # into the tail node after the kicks
TAIL_STEP_HOLD_NS = 16.0
TAIL_STEP_MEASURE_NS = 2.0

# Tank noise at the cycle's bias points
BIAS_POINTS = 12
LOW_BAND = (1e4, 1e8)
LOW_POINTS_PER_DECADE = 2
HOLD_HENRY = 100                        # holds the tail's instantaneous level at DC and leaves it free above 1 kHz
GROUPS = (("bias", r"xbias\."), ("coil", r"xcoil\."), ("buffer", r"(xbuffer|xdivider)\."))
# The core's devices are grouped by their nets, because the extracted core numbers them.
# A transistor whose gate is on one of MIRROR_GATES belongs to the tail mirror.
TANK = ("outp", "outn")
MIRROR_GATES = ("ib_vco", "mir", "pdio", "tail_gate", "en", "fast")
# The varactor gates and their bias. Noise there moves the frequency through the varactors'
# capacitance, so it is read as a voltage on vgp + vgn and goes through the gain, Kvco / 2.
VARACTOR_GATES = ("vgp", "vgn")
VARACTOR_BIAS = ("vb", "vgp", "vgn")
# Low-frequency noise of these groups reaches the tank as tail current, and goes through the
# measured tail gain rather than the ISF's DC term, because a slow change of the tail current
# also moves the amplitude and with it the varactor capacitance.
TAIL_GROUPS = ("tail", "bias")

# Core with its tail brought out, its coil and its loads
OSCILLATOR = """vcore vdd_core 0 {vdd}
xcore outp outn vctrl band3 band2 band1 band0 ib_vco vdd fast vdd_core vss tail vgp vgn vco_core_tail
xcoil outp outn vss coil
xbuffer outp outn clk_p clk_n div_p div_n ib_buf vdd vss vco_buffer
xdivider div_p div_n i_p i_n q_p q_n ib_cml vdd vss div2_cml
"""


# IMPULSE SENSITIVITY

def kick_plan(period):
    """Kick centre times with their charge scale and phase slot.

    LINEARITY_KICKS of the slots get a second kick at twice the charge right after their first,
    so that both are read under the same conditions.
    """
    start = ISF_START_NS * 1e-9
    doubled = {index * KICK_COUNT // LINEARITY_KICKS for index in range(LINEARITY_KICKS)}
    order = []
    for slot in range(KICK_COUNT):
        order.append((slot, 1.0))
        if slot in doubled:
            order.append((slot, 2.0))
    return [(start + (index + 1) * KICK_SPACING * period + slot * period / KICK_COUNT, scale, slot)
            for index, (slot, scale) in enumerate(order)]


def kick_source(plan, charge):
    """PWL text of a current into outp: a triangle of KICK_BASE_PS for every kick."""
    base = KICK_BASE_PS * 1e-12
    points = ["0 0"]
    for centre, scale, _ in plan:
        peak = 2 * charge * scale / base
        points.append("%.9e 0 %.9e %.6g %.9e 0" % (centre - base / 2, centre, peak, centre + base / 2))
    return "pwl(%s)" % " ".join(points)


def isf_deck(band, vctrl, period, charge, plan):
    """The oscillator as the vco bench runs it, with charge kicks into outp and a held tail step at the end."""
    step_at = plan[-1][0] + (KICK_SPACING + 1) * period
    stop = step_at + TAIL_STEP_HOLD_NS * 1e-9
    step = period / STEPS_PER_CYCLE
    bands = "\n".join("vband%d band%d 0 %s" % (bit, bit, level)
                      for bit, level in zip((3, 2, 1, 0), blocks.band_levels(band)))
    body = """
vsupply vdd 0 {{vdd}}
vground vss 0 0
vtune vctrl 0 {vctrl:.6g}
{bands}
{bias}
{oscillator}
* The tail filter is bypassed, as through the start, so the tail follows the oscillator's start
* within the run. The kicks and the step read the tank, not the filter.
vfast fast 0 {{vdd}}

* KICKS AND TAIL STEP
ikick 0 outp {kicks}
istep vdd tail pwl(0 0 {step_at:.9e} 0 {step_end:.9e} {tail_step:.6g})

* LOADS
{loads}{wires}

.ic v(outp)=1.0 v(outn)=0.8
.options method=trap
.control
{pre}tran {step:.6e} {stop:.9e} 0 {step:.6e}
let vdiff = v(outp) - v(outn)
let icore = -i(vcore)
wrdata isf.txt vdiff v(outp) v(outn) v(tail) icore
.endc
{core}
""".format(vctrl=vctrl, bands=bands, bias=blocks.bias(("ib_vco", "ib_buf", "ib_cml")),
           kicks=kick_source(plan, charge), step_at=step_at, step_end=step_at + 0.1e-9, tail_step=TAIL_STEP_A,
           oscillator=OSCILLATOR, loads=blocks.OSCILLATOR_LOADS,
           wires=blocks.wire_loads(("outp", "outn", "div_p", "div_n")), core=held_core()[0], pre=bl.TRANSIENT_PRE,
           step=step, stop=stop)
    return body, step_at, stop


def crossings(time, values, falling=False):
    """Zero crossings of one direction, by straight-line interpolation."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < 0 <= after) if not falling else (before >= 0 > after):
            found.append(time[index - 1] - before * (time[index] - time[index - 1]) / (after - before))
    return found


def phase_steps(rises, falls, plan, period):
    """Phase moved by each kick (rad, a lead is positive) and the kick's phase after a rising crossing.

    Every kick is fitted on its own from the crossings between the end of the previous kick's
    settling and the next kick: a quadratic in time for the slow drift of the run, an offset of
    the falling crossings, and a step in the crossing times after the kick. Crossings within
    KICK_SETTLE cycles after the kick are left out.
    """
    results = []
    for index, (centre, _, _) in enumerate(plan):
        before = plan[index - 1][0] if index else centre - KICK_SPACING * period
        after = plan[index + 1][0] if index + 1 < len(plan) else centre + KICK_SPACING * period
        start, resume = before + KICK_SETTLE * period, centre + KICK_SETTLE * period
        rows, values = [], []
        for times, falling in ((rises, 0.0), (falls, 1.0)):
            for count, moment in enumerate(times):
                if start <= moment < centre - 0.1 * period or resume <= moment < after:
                    cycles = count - (centre - times[0]) / period
                    rows.append([1.0, falling, cycles, 1.0 if moment > centre else 0.0])
                    values.append((moment - centre) / period)
        if len(rows) < 12:
            raise bl.BenchError("kick at %.4g s: %d crossings around it" % (centre, len(rows)))
        solution = blocks.least_squares(rows, values)
        last = [moment for moment in rises if moment <= centre]
        if not last:
            raise bl.BenchError("kick at %.4g s comes before the first rising crossing" % centre)
        phase = 2 * math.pi * ((centre - last[-1]) / period % 1.0)
        results.append((phase, -2 * math.pi * solution[3]))
    return results


def fourier_terms(phases, values):
    """DC term and rms of a function sampled at the given phases, by the trapezoid rule around the cycle."""
    pairs = sorted(zip(phases, values))
    total, square = 0.0, 0.0
    for index, (phase, value) in enumerate(pairs):
        following, next_value = pairs[(index + 1) % len(pairs)]
        width = (following - phase) % (2 * math.pi)
        total += 0.5 * (value + next_value) * width
        square += 0.5 * (value * value + next_value * next_value) * width
    return total / (2 * math.pi), math.sqrt(square / (2 * math.pi))


def tank_charge(amplitude, freq):
    """Peak charge on one side of the tank: its capacitance to ground times the single-ended swing."""
    capacitance = 2 / ((2 * math.pi * freq) ** 2 * COIL_HENRY)
    return capacitance * amplitude / 2


def isf(band, vctrl):
    """Impulse sensitivity of outp from one transient, and the frequency's sensitivity to the tail current."""
    period = 1 / blocks.F_TARGET
    guess = tank_charge(1.0, blocks.F_TARGET)
    plan = kick_plan(period)
    body, step_at, stop = isf_deck(band, vctrl, period, KICK_SHARE * guess, plan)
    folder = blocks.simulate("isf", body)
    table = bl.read_table(os.path.join(folder, "isf.txt"))
    time, vdiff = table["time"], table["vdiff"]
    rises, falls = crossings(time, vdiff), crossings(time, vdiff, falling=True)

    # frequency and swing before the kicks
    settled = [moment for moment in rises if ISF_START_NS * 1e-9 - 1e-9 <= moment <= plan[0][0] - period]
    if len(settled) < 3:
        raise bl.BenchError("the oscillator is not running before the first kick")
    measured = (settled[-1] - settled[0]) / (len(settled) - 1)
    drawn = [value for moment, value in zip(time, table["icore"]) if settled[0] <= moment <= settled[-1]]
    window = [value for moment, value in zip(time, vdiff) if settled[0] <= moment <= settled[-1]]
    amplitude = 0.5 * (max(window) - min(window))
    charge = KICK_SHARE * guess
    q_max = tank_charge(amplitude, 1 / measured)

    steps = phase_steps(rises, falls, plan, measured)
    singles, doubles = {}, {}
    for (phase, shift), (_, scale, slot) in zip(steps, plan):
        (singles if scale == 1.0 else doubles)[slot] = (phase, shift / (charge * scale))
    peak = max(abs(value) for _, value in singles.values())
    linearity = max(abs(doubles[slot][1] - singles[slot][1]) for slot in doubles) / peak

    # tail step
    def frequency(start, end):
        picked = [moment for moment in rises if start <= moment <= end]
        return (len(picked) - 1) / (picked[-1] - picked[0])
    before = frequency(step_at - TAIL_STEP_MEASURE_NS * 1e-9, step_at)
    after = frequency(stop - TAIL_STEP_MEASURE_NS * 1e-9, stop)
    return {"phases": [singles[slot][0] for slot in sorted(singles)],
            "sensitivity": [singles[slot][1] for slot in sorted(singles)],
            "q_max": q_max, "amplitude": amplitude, "freq": 1 / measured, "linearity": linearity,
            "tail_gain": (after - before) / TAIL_STEP_A, "kick_charge": charge,
            "core_power": bl.VDD * sum(drawn) / len(drawn),
            "folder": folder, "reference_rise": settled[-2]}




# TANK NOISE

def held_core(extra=("tail",) + VARACTOR_GATES, name="vco_core_tail"):
    """vco_core from the netlist under test with extra inner nets as pins, renamed, and its own pins."""
    lines, pins = [], None
    with open(bl.env("NETLIST")) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == [".subckt", "vco_core"]:
                pins = words[2:]
                line = line.replace("vco_core", name, 1).rstrip("\n") + " %s\n" % " ".join(extra)
            if pins is not None:
                lines.append(line)
                if words[:1] == [".ends"]:
                    break
    if not lines or not lines[-1].startswith(".ends"):
        raise bl.BenchError("no complete vco_core in %s" % bl.env("NETLIST"))
    body = " ".join(lines[1:])
    missing = [net for net in extra if not re.search(r"\s%s\s" % net, body)]
    if missing:
        raise bl.BenchError("vco_core in %s has no net %s" % (bl.env("NETLIST"), ", ".join(missing)))
    return "".join(lines).replace(".ends vco_core", ".ends " + name), pins


def bias_points(table, rise, period):
    """outp, outn and tail at BIAS_POINTS phases after a rising crossing of vdiff."""
    time = table["time"]
    points = []
    for index in range(BIAS_POINTS):
        moment = rise + period * index / BIAS_POINTS
        values = [blocks.interpolate(time, table[column], moment)
                  for column in ("v(outp)", "v(outn)", "v(tail)")]
        points.append((2 * math.pi * index / BIAS_POINTS, values))
    return points


def noise_deck(band, vctrl, points, freq):
    """The oscillator with outp, outn and tail held at each bias point in turn.

    outp and outn are held through noiseless 1 ohm resistors, so the noise across each is the
    short-circuit current into that node. The tail is held at DC only, through an inductor.
    For every point three outputs are written (outp, outn and their sum) at the oscillation
    frequency and over the low band, and the noise of vgp + vgn over the low band.
    """
    bands = "\n".join("vband%d band%d 0 %s" % (bit, bit, level)
                      for bit, level in zip((3, 2, 1, 0), blocks.band_levels(band)))
    runs = []
    for index, (_, (outp, outn, tail)) in enumerate(points):
        runs.append("alter vhold_p dc = %.6g\nalter vhold_n dc = %.6g\nalter vhold_t dc = %.6g" % (outp, outn, tail))
        for name, output in (("p", "v(hold_p,outp)"), ("n", "v(hold_n,outn)"), ("sum", "v(sum)")):
            runs.append("noise %s vtune lin 1 %.6g %.6g 1\nwrdata white_%d_%s.txt all\ndestroy all"
                        % (output, freq, freq, index, name))
            runs.append("noise %s vtune dec %d %g %g 1\nsetplot previous\nwrdata low_%d_%s.txt all\ndestroy all"
                        % (output, LOW_POINTS_PER_DECADE, LOW_BAND[0], LOW_BAND[1], index, name))
        runs.append("noise v(gates) vtune dec %d %g %g 1\nsetplot previous\nwrdata gates_%d.txt onoise_spectrum\n"
                    "destroy all" % (LOW_POINTS_PER_DECADE, LOW_BAND[0], LOW_BAND[1], index))
    return """
vsupply vdd 0 {{vdd}}
vground vss 0 0
vtune vctrl 0 dc {vctrl:.6g} ac 0
{bands}
{bias}
{oscillator}
* HOLDS
vhold_p hold_p 0 dc 0
rsense_p hold_p outp 1 noisy=0
vhold_n hold_n 0 dc 0
rsense_n hold_n outn 1 noisy=0
vhold_t hold_t 0 dc 0
lhold_t hold_t tail {henry}
esum sum 0 poly(2) hold_p outp hold_n outn 0 1 1
egates gates 0 poly(2) vgp 0 vgn 0 0 1 1
vfast fast 0 0

* LOADS
{loads}{wires}
{core}
.control
{pre}{runs}
.endc
""".format(vctrl=vctrl, bands=bands, bias=blocks.bias(("ib_vco", "ib_buf", "ib_cml")), henry=HOLD_HENRY,
           oscillator=OSCILLATOR, loads=blocks.OSCILLATOR_LOADS,
           wires=blocks.wire_loads(("outp", "outn", "div_p", "div_n")), core=held_core()[0], pre=bl.CONTROL_PRE,
           runs="\n".join(runs))


def read_noise(path):
    """Frequencies and the noise density of every device (V/sqrt(Hz)) from a wrdata of a noise plot."""
    if not os.path.exists(path):
        raise bl.BenchError("no output file %s" % path)
    with open(path) as handle:
        names = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise bl.BenchError("garbled noise table %s" % path)
    # a device's total is a column whose name does not extend another's (its generators do)
    spectra = {name for name in names if re.match(r"onoise(\.|_[rqdc]\.)", name)}
    devices = {}
    for column, name in enumerate(names):
        if name not in spectra:
            continue
        cuts = [index for index, char in enumerate(name) if char in "._" and index > len("onoise_r")]
        if any(name[:cut] in spectra for cut in cuts):
            continue
        devices[re.sub(r"^onoise(\.[a-z]\.|_[a-z]\.)", "", name)] = [row[column] for row in rows]
    return [row[0] for row in rows], devices


def core_groups(core):
    """Noise group of every instance in the vco_core text, by its model and nets."""
    groups = {}
    for line in core.splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nets = [word.lower() for word in words[1:] if "=" not in word]
        model, nets = nets[-1], nets[:-1]
        if "cap_" in model:
            continue
        if set(nets) & set(VARACTOR_BIAS) and not set(nets) & set(TANK):
            group = "varactor_bias" if "res_" in model or nets[1] not in VARACTOR_GATES else "varactor"
        elif "res_" in model:
            group = "tail"
        elif "fet_" in model:
            drain, gate, source, _ = nets
            ends = {drain, source}
            if gate in MIRROR_GATES:
                group = "tail"
            elif gate not in TANK:
                group = "bank"
            elif "nfet_" in model:
                group = "nmos_pair" if "vss" in ends else "bank"
            elif "tail" in ends:
                group = "pmos_pair"
            else:
                group = "varactor" if ends == {"vctrl"} else "fixed_cap"
        else:
            group = "bank"
        groups[words[0].lower()] = group
    return groups


def group_of(device, core):
    parts = device.split(".")
    if parts[0] == "xcore" and len(parts) > 2:
        return core.get(parts[1])
    for name, pattern in GROUPS:
        if re.match(pattern, device):
            return name
    return None


def periodic(phases, values, phase):
    """Straight-line interpolation around the cycle."""
    pairs = sorted(zip([p % (2 * math.pi) for p in phases], values))
    phase %= 2 * math.pi
    extended = [(pairs[-1][0] - 2 * math.pi, pairs[-1][1])] + pairs + [(pairs[0][0] + 2 * math.pi, pairs[0][1])]
    for (x0, y0), (x1, y1) in zip(extended, extended[1:]):
        if x0 <= phase <= x1:
            return y0 + (y1 - y0) * (phase - x0) / (x1 - x0)
    raise bl.BenchError("phase %g outside the cycle" % phase)


def device_terms(k_p, k_n, p, n, both):
    """Phase-weighted noise of one device at one bias point from its densities into outp, outn and both.

    Returns the signed DC-path amplitude k_p a + k_n b and the power |k_p a + k_n b|^2, where the
    cross term Re(a b*) comes from the sum output and its sign gives b its sign against a.
    """
    cross = 0.5 * (both * both - p * p - n * n)
    power = max(k_p * k_p * p * p + k_n * k_n * n * n + 2 * k_p * k_n * cross, 0.0)
    return k_p * p + k_n * (n if cross >= 0 else -n), power


def tank_noise(folder, points, isf_found):
    """Per group, the DC-path amplitude over the low band and the white power at the oscillation frequency.

    Both are in rad/s per sqrt(Hz) of phase rate (the power in its square), averaged over the bias points.
    Also returns the tail current's density by group over the low band, in A/sqrt(Hz).
    """
    phases, sensitivity = isf_found["phases"], isf_found["sensitivity"]
    core = core_groups(held_core()[0])
    low_freqs = None
    direct, white, current, white_direct = {}, {}, {}, {}
    for index, (phase, _) in enumerate(points):
        k_p = periodic(phases, sensitivity, phase)
        k_n = periodic(phases, sensitivity, phase + math.pi)
        tables = {}
        for band in ("white", "low"):
            for output in ("p", "n", "sum"):
                tables[band, output] = read_noise(os.path.join(folder, "%s_%d_%s.txt" % (band, index, output)))
        low_freqs = tables["low", "p"][0]
        for device, density in tables["white", "p"][1].items():
            group = group_of(device, core)
            if group is None:
                continue
            amplitude, power = device_terms(k_p, k_n, density[0], tables["white", "n"][1][device][0],
                                            tables["white", "sum"][1][device][0])
            white[group] = white.get(group, 0.0) + power / len(points)
            white_direct.setdefault(group, {})[device] = \
                white_direct.get(group, {}).get(device, 0.0) + amplitude / len(points)
            amplitudes = direct.setdefault(group, {}).setdefault(device, [0.0] * len(low_freqs))
            for column in range(len(low_freqs)):
                amplitude, _ = device_terms(k_p, k_n, tables["low", "p"][1][device][column],
                                            tables["low", "n"][1][device][column],
                                            tables["low", "sum"][1][device][column])
                amplitudes[column] += amplitude / len(points)
            if group in TAIL_GROUPS:
                sums = current.setdefault(group, [0.0] * len(low_freqs))
                for column in range(len(low_freqs)):
                    sums[column] += tables["low", "sum"][1][device][column] ** 2 / len(points)
    # the DC path is counted over the low band, so it comes out of the white power
    powers = {group: [sum(values[column] ** 2 for values in devices.values()) for column in range(len(low_freqs))]
              for group, devices in direct.items()}
    for group, devices in white_direct.items():
        white[group] = max(white[group] - sum(value * value for value in devices.values()), 0.0)
    return low_freqs, powers, white, current, gate_noise(folder, len(points), low_freqs)


def gate_noise(folder, count, low_freqs):
    """Power density (V^2/Hz) of vgp + vgn over the low band, averaged over the bias points."""
    total = [0.0] * len(low_freqs)
    for index in range(count):
        table = bl.read_table(os.path.join(folder, "gates_%d.txt" % index))
        if "onoise_spectrum" not in table or len(table["onoise_spectrum"]) != len(low_freqs):
            raise bl.BenchError("gates_%d.txt does not hold the low band's noise" % index)
        for column, value in enumerate(table["onoise_spectrum"]):
            total[column] += value * value / count
    return total


def oscillator_noise(band, vctrl, isf_found):
    """Tank noise at the bias points of a settled cycle before the first kick."""
    table = bl.read_table(os.path.join(isf_found["folder"], "isf.txt"))
    period = 1 / isf_found["freq"]
    rise = isf_found["reference_rise"]
    points = bias_points(table, rise, period)
    folder = blocks.simulate("tank_noise", noise_deck(band, vctrl, points, isf_found["freq"]))
    low_freqs, powers, white, current, gates = tank_noise(folder, points, isf_found)
    return {"points": points, "low_freqs": low_freqs, "direct": powers, "white": white, "current": current,
            "gates": gates}


# PUMP NOISE

def pump_noise_deck(vctrl):
    """The pump on its own bias with up and dn both on, its output held at vctrl through a noiseless 1 ohm."""
    return """
vsupply vdd 0 {{vdd}}
vground vss 0 0
{bias}
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
venable cp_en 0 {{vdd}}
vhold hold 0 0
vint vint 0 {vctrl:.6g}
vout held 0 dc {vctrl:.6g} ac 0
rsense held out 1 noisy=0
xpump up upb dn dnb out vint cp_en hold vdd vss ib_cp vdd vss cp
.control
{pre}noise v(held,out) vout dec {points} {low:g} {high:g}
setplot previous
wrdata pump_noise.txt onoise_spectrum
.endc
""".format(bias=blocks.bias(("ib_cp",)), vctrl=vctrl, pre=bl.CONTROL_PRE, points=LOW_POINTS_PER_DECADE * 2,
           low=LOW_BAND[0], high=LOW_BAND[1])


def pump_noise(vctrl):
    """Frequencies and the output current density (A/sqrt(Hz)) of the pump with both sources on."""
    folder = blocks.simulate("pump_noise", pump_noise_deck(vctrl))
    table = bl.read_table(os.path.join(folder, "pump_noise.txt"))
    freqs, density = table["frequency"], table["onoise_spectrum"]
    if not density or min(density) <= 0:
        raise bl.BenchError("the pump noise is not positive in %s" % folder)
    return freqs, density


# EDGE NOISE

EDGE_CELL = "sky130_fd_sc_hd__inv_2"
EDGE_FANOUT = 4
EDGE_RAMP_PS = 60
EDGE_BAND = (1e8, 1e11)
# Stages that a reference edge and an fb edge pass before the pump switches: ref_buf's two
# inverters, the pfd flop and up driver, and for fb the CML and TSPC halves, div8's flop and output
# gates and the pfd again. Each is counted as one inverter at fanout 4.
EDGE_STAGES = {"ref": 9, "fb": 18}


def edge_deck():
    """A kit inverter at fanout 4: one copy held at its trip point for .noise, one driven by a ramp for its slope."""
    loads = "\n".join("xload_%s_%d %s vss vss vdd vdd open_%s_%d %s" % (name, index, node, name, index, EDGE_CELL)
                      for name, node in (("held", "held_out"), ("edge", "edge_out"))
                      for index in range(EDGE_FANOUT))
    return """
vsupply vdd 0 {{vdd}}
vground vss 0 0

* HELD AT ITS TRIP POINT
xheld held_in vss vss vdd vdd held_out {cell}
lfeed held_out held_in 1
vinput drive 0 dc 0 ac 0
cdrive drive held_in 1f

* DRIVEN
vramp ramp 0 pwl(0 0 100p 0 {ramp_end}p {{vdd}})
xdrive ramp vss vss vdd vdd edge_in {cell}
xedge edge_in vss vss vdd vdd edge_out {cell}
{loads}
.control
{pre}tran 0.5p 400p 0 0.5p
wrdata edge.txt v(edge_out)
noise v(held_out) vinput dec 10 {low:g} {high:g}
setplot noise2
wrdata edge_noise.txt onoise_total
.endc
""".format(cell=EDGE_CELL, ramp_end=100 + EDGE_RAMP_PS, loads=loads, pre=bl.CONTROL_PRE,
           low=EDGE_BAND[0], high=EDGE_BAND[1])


def edge_jitter():
    """rms timing noise of one inverter edge: the noise voltage at its trip point over its slope there."""
    folder = blocks.simulate("edge_noise", edge_deck(), kit_cells=True)
    table = bl.read_table(os.path.join(folder, "edge.txt"))
    time, values = table["time"], table["v(edge_out)"]
    middle = bl.VDD / 2
    slope = None
    for index in range(1, len(time)):
        if (values[index - 1] - middle) * (values[index] - middle) <= 0 and values[index] != values[index - 1]:
            slope = abs(values[index] - values[index - 1]) / (time[index] - time[index - 1])
            break
    if slope is None:
        raise bl.BenchError("the edge in %s never crossed %.2f V" % (folder, middle))
    noise = bl.read_table(os.path.join(folder, "edge_noise.txt"))
    total = noise["onoise_total"][0]
    if not total > 0:
        raise bl.BenchError("no integrated noise in %s" % folder)
    return total / slope, total, slope


# LOOP

BAND = (1e4, 77.76e6)
POINTS_PER_DECADE = 40


def offsets():
    decades = math.log10(BAND[1] / BAND[0])
    count = int(math.ceil(decades * POINTS_PER_DECADE))
    return [BAND[0] * (BAND[1] / BAND[0]) ** (index / count) for index in range(count + 1)]


def loop_terms(loop, freq):
    """Open-loop gain and the filter's transfers at one offset, as in the model's linear loop.

    Returns G, Z (pump current to vctrl) and the transfers from R1's and R3's noise voltages to vctrl.
    """
    s = 2j * math.pi * freq
    r1, c1, c2, r3, c3 = (loop[key] for key in ("r1", "c1", "c2", "r3", "c3"))
    zero = r1 + 1 / (s * c1)
    third = r3 + 1 / (s * c3)
    admittance = s * c2 + 1 / zero + 1 / third
    to_vctrl = 1 / (s * c3) / third
    impedance = to_vctrl / admittance
    gain = loop["icp"] / (2 * math.pi) * impedance * 2 * math.pi * loop["kvco"] / s / loop["divide"] \
        * complex(math.cos(-2 * math.pi * freq * loop["delay"]), math.sin(-2 * math.pi * freq * loop["delay"]))
    from_r1 = (1 / zero) / admittance * to_vctrl
    # R3's source in series: vctrl = e (1/sC3) (Y_a) / (Y_a + (1 + Y_a R3) s C3), with Y_a at vctrl_cp
    other = s * c2 + 1 / zero
    from_r3 = other / (s * c3) / (other * third + 1)
    return gain, impedance, from_r1, from_r3


def interpolate_log(freqs, values, freq):
    """Log-log interpolation inside a table, its end values held outside."""
    if freq <= freqs[0]:
        return values[0]
    if freq >= freqs[-1]:
        return values[-1]
    for index in range(1, len(freqs)):
        if freq <= freqs[index]:
            share = math.log(freq / freqs[index - 1]) / math.log(freqs[index] / freqs[index - 1])
            low, high = max(values[index - 1], 1e-300), max(values[index], 1e-300)
            return math.exp(math.log(low) + share * math.log(high / low))


def integrate(freqs, density):
    """Trapezoid rule in log frequency of a one-sided density."""
    total = 0.0
    for index in range(1, len(freqs)):
        total += 0.5 * (density[index] * freqs[index] + density[index - 1] * freqs[index - 1]) \
            * math.log(freqs[index] / freqs[index - 1])
    return total


def rms_jitter(freqs, phase_noise, carrier):
    """rms jitter in seconds from L(f) (linear, one sideband), both sidebands counted."""
    return math.sqrt(2 * integrate(freqs, phase_noise)) / (2 * math.pi * carrier)


# ESTIMATE

def oscillator_sources(osc, isf_found, freq):
    """Free-running L(f) of the oscillator by noise group at one offset."""
    tail_gain = isf_found["tail_gain"]
    scale = 2 * (2 * math.pi * freq) ** 2
    found = {}
    for group, white in osc["white"].items():
        if group in TAIL_GROUPS:
            drift = (2 * math.pi * tail_gain) ** 2 * interpolate_log(osc["low_freqs"], osc["current"][group], freq)
        else:
            drift = interpolate_log(osc["low_freqs"], osc["direct"][group], freq)
        found[group] = (drift + white) / scale
    return found


def phase_noise(loop, osc, isf_found, pump, edge, duty):
    """Rows of (offset, free-running oscillator L, and the output L of every source) over BAND."""
    temp_k = bl.TEMP + 273.15
    pump_freqs, pump_density = pump
    rows = []
    for freq in offsets():
        gain, _, from_r1, from_r3 = loop_terms(loop, freq)
        error = 1 / (1 + gain)
        follow = gain / (1 + gain)
        free = oscillator_sources(osc, isf_found, freq)
        row = {"offset": freq, "free": sum(free.values())}
        for group, value in free.items():
            key = "bias" if group == "bias" else "osc"
            row[key] = row.get(key, 0.0) + value * abs(error) ** 2
        tuning = 2 * math.pi * loop["kvco"] / (2 * math.pi * freq)
        # vgp + vgn moves the varactors' bias on both sides, half as far as vctrl would
        gates = interpolate_log(osc["low_freqs"], osc["gates"], freq)
        row["varbias"] = 0.5 * abs(0.5 * tuning * error) ** 2 * gates
        for name, transfer, ohms in (("r1", from_r1, loop["r1"]), ("r3", from_r3, loop["r3"])):
            row[name] = 0.5 * abs(tuning * transfer * error) ** 2 * 4 * BOLTZMANN * temp_k * ohms
        # The pump is on for the reset overlap only. Noise faster than the overlap (the floor) adds
        # its power in proportion to the duty, slower noise adds its charge coherently, so its power
        # goes with the duty squared.
        density = interpolate_log(pump_freqs, [value * value for value in pump_density], freq)
        floor = min(pump_density) ** 2
        current = duty * floor + duty * duty * max(density - floor, 0.0)
        row["pump"] = 0.5 * abs(2 * math.pi / loop["icp"] * loop["divide"] * follow) ** 2 * current
        carrier = loop["f_ref"] * loop["divide"]
        row["edges"] = (2 * math.pi * carrier) ** 2 * edge ** 2 / loop["f_ref"] * abs(follow) ** 2
        rows.append(row)
    return rows


def supply_jitter(loop, pushing, density):
    """rms jitter in seconds from white supply noise of density V/sqrt(Hz) through a pushing of Hz/V."""
    freqs = offsets()
    rows = []
    for freq in freqs:
        gain = loop_terms(loop, freq)[0]
        rows.append(0.5 * (pushing * density / freq) ** 2 * abs(1 / (1 + gain)) ** 2)
    return rms_jitter(freqs, rows, loop["f_ref"] * loop["divide"])


def parameter_loop(path, band):
    """The linear loop of a parameter file at a band, as the estimate builds it."""
    values = {}
    with open(path) as handle:
        for line in handle:
            if "=" in line and not line.startswith("#"):
                key, text = line.split("=", 1)
                values[key.strip()] = text.split()
    command = [os.path.join(bl.ROOT, "build/bin/loop_model"), "linear", path, "--band", str(band)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise bl.BenchError("%s: %s" % (command[0], error))
    if result.returncode != 0:
        raise bl.BenchError("%s: %s" % (" ".join(command), result.stderr.strip()))
    linear = dict(re.match(r"\s*(\w+)\s*=\s*(\S+)", line).groups() for line in result.stdout.splitlines()
                  if re.match(r"\s*\w+\s*=", line))
    try:
        return {"r1": float(values["filter_r1_ohm"][0]), "c1": float(values["filter_c1_f"][0]),
                "c2": float(values["filter_c2_f"][0]), "r3": float(values["filter_r3_ohm"][0]),
                "c3": float(values["filter_c3_f"][0]), "kvco": float(linear["kvco_mhz_v"]) * 1e6,
                "icp": float(linear["icp_ua"]) * 1e-6, "delay": float(linear["delay_ns"]) * 1e-9,
                "divide": float(values["divide"][0]), "f_ref": float(values["f_ref_hz"][0])}
    except (KeyError, IndexError, ValueError) as error:
        raise bl.BenchError("%s or its linear loop lacks %s" % (path, error))


SOURCES = ("osc", "bias", "varbias", "pump", "r1", "r3", "edges")


def write_rows(path, rows):
    with open(path, "w") as handle:
        handle.write("offset_hz free_dbc " + " ".join("%s_dbc" % name for name in SOURCES) + " total_dbc\n")
        for row in rows:
            total = sum(row[name] for name in SOURCES)
            values = [row["free"]] + [row[name] for name in SOURCES] + [total]
            handle.write("%.6g %s\n" % (row["offset"], " ".join("%.3f" % (10 * math.log10(v)) for v in values)))


def estimate(found, params, loop_model):
    """The jitter estimate at the corner's lock point, its sources and the oscillator's ISF, printed as figures."""
    band, vctrl = found["band"], found["vctrl"]
    isf_found = isf(band, vctrl)
    osc = oscillator_noise(band, vctrl, isf_found)
    pump = pump_noise(vctrl)
    stage, _, _ = edge_jitter()
    edge = stage * math.sqrt(sum(EDGE_STAGES.values()))

    linear = loop_model("linear", params, "--band", band)
    values = found["filter"]
    loop = {"r1": values["r1"], "c1": values["c1"], "c2": values["c2"], "r3": values["r3"], "c3": values["c3"],
            "kvco": linear["kvco_mhz_v"] * 1e6, "icp": linear["icp_ua"] * 1e-6, "delay": linear["delay_ns"] * 1e-9,
            "divide": blocks.DIVIDE, "f_ref": blocks.F_REF}
    duty = found["detector"]["reset"] / blocks.T_REF
    rows = phase_noise(loop, osc, isf_found, pump, edge, duty)
    write_rows(os.path.join(bl.env("DIR"), "phase_noise.txt"), rows)

    freqs = [row["offset"] for row in rows]
    carrier = blocks.F_TARGET
    shares = {name: rms_jitter(freqs, [row[name] for row in rows], carrier) for name in SOURCES}
    bl.emit("jitter_ps", math.sqrt(sum(value * value for value in shares.values())) * 1e12)
    for name in SOURCES:
        bl.emit("jitter_%s_ps" % name, shares[name] * 1e12)

    gamma = [value * isf_found["q_max"] for value in isf_found["sensitivity"]]
    dc, rms = fourier_terms(isf_found["phases"], gamma)
    bl.emit("isf_dc", dc)
    bl.emit("isf_rms", rms)
    bl.emit("isf_linearity_pct", isf_found["linearity"] * 100)
    bl.emit("tank_charge_fc", isf_found["q_max"] * 1e15)
    for offset in (1e6, 10e6):
        free = sum(oscillator_sources(osc, isf_found, offset).values())
        bl.emit("osc_pn_%dmhz_dbc" % int(offset / 1e6), 10 * math.log10(free))
    free = sum(oscillator_sources(osc, isf_found, 1e6).values())
    bl.emit("osc_core_mw", isf_found["core_power"] * 1e3)
    bl.emit("osc_fom_dbc", 10 * math.log10(free) - 20 * math.log10(isf_found["freq"] / 1e6)
            + 10 * math.log10(isf_found["core_power"] / 1e-3))
    bl.emit("tail_gain_mhz_ma", isf_found["tail_gain"] * 1e-9)
    bl.emit("tail_gain_isf_mhz_ma", sum(isf_found["sensitivity"]) / len(isf_found["sensitivity"]) / (2 * math.pi) * 1e-9)
    bl.emit("pump_duty_pct", duty * 100)
    bl.emit("edge_stage_fs", stage * 1e15)


# White supply noise that adds a given jitter: jitter.py supply PARAMS BAND PUSHING_MHZ_V JITTER_PS
if __name__ == "__main__" and sys.argv[1:2] == ["supply"]:
    try:
        params, band, pushing, target = sys.argv[2], int(sys.argv[3]), float(sys.argv[4]), float(sys.argv[5])
    except (IndexError, ValueError):
        sys.exit("usage: jitter.py supply PARAMS BAND PUSHING_MHZ_V JITTER_PS")
    loop = parameter_loop(params, band)
    per_volt = supply_jitter(loop, pushing * 1e6, 1.0)
    print("supply_density_nv = %.4g" % (target * 1e-12 / per_volt * 1e9))
