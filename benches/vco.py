#!/usr/bin/env python3
import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl
import blocks

F_TARGET = 4.97664e9
WINDOW = (0.3, 1.1)
BANDS = range(16)
CENTRE_BAND = 8
STEP_PS = 4

# The staircase starts at 0 V and ends at the supply. Each level is held long enough for the
# tank and the tail node to settle after the step before its frequency is taken.
SWEEP_LEVELS = (0.0, 0.3, 0.5, 0.7, 0.9, 1.1, 1.25, 1.4, 1.55, None)
START_NS = 6.0
RAMP_NS = 0.1
SETTLE_NS = 0.8
MEASURE_NS = 1.5
DRIFT_TEMPS = (-40.0, 105.0)
# The tail bias creeps for some 20 ns after a cold start at ss (about 10 MHz still to go at
# 16 ns), so the drift runs are longer than the held points and measured at their end.
DRIFT_NS = 30.0
DRIFT_MEASURE_NS = 4.0

# Supply pushing: every supply of the deck steps by SUPPLY_STEP_V at SUPPLY_STEP_NS, with band
# and vctrl held, and the frequency is read over the last MEASURE_NS before the step and before the end.
SUPPLY_STEP_V = 0.02
SUPPLY_STEP_NS = 16.0
SUPPLY_STOP_NS = 30.0
SUPPLY_MEASURE_NS = 4.0

# Tracking: band and vctrl held at the same point, vtrack at the DAC's ends and one code either
# side of mid-scale, whose frequency is taken as the mean of those two. Each level is a run of its
# own from the DC point, because a step of vtrack couples into the varactor gates and takes some
# 50 ns to leave them. For the same reason the runs start with the tank's common mode where the
# supply-step run found it: from the usual start at 0.9 V the drop of the common mode reaches the
# gates through the coupling MIMs, and after 8 ns the high side at ff read 13% low.
TRACK_ENDS = (0.25, 1.15)
TRACK_CODE_V = 0.029
TRACK_NS = 8.0
TRACK_MEASURE_NS = 3.0
START_V = (1.0, 0.8)

# The whole bank runs as one transient, its bands in Gray order so that one bit switches at a
# time. A band switch moves the frequency for some ns while the tail bias settles, about 6 ns
# for eight units switched on and 10 ns for four units switched off, so the first point after
# a switch is held for a time that grows with the units switched.
BANK_ORDER = [band ^ (band >> 1) for band in BANDS]
HOLD_START_NS = 12.0
HOLD_SWITCH_NS = 2.0
HOLD_ON_UNIT_NS = 0.55
HOLD_OFF_UNIT_NS = 1.9
HOLD_SETTLE_NS = 0.15
POINT_MEASURE_NS = 0.7

# A stopped tank leaves microvolts of numerical noise on vdiff that still crosses zero some
# 25 billion times a second, so every window must also carry a real swing.
MIN_SWING_V = 0.1


# DECK

def band_sources(band):
    """Held code from an integer, or one source text per bit from a dict."""
    lines = []
    for bit in (3, 2, 1, 0):
        if isinstance(band, dict):
            level = band[bit]
        else:
            level = "{vdd}" if band & (1 << bit) else "0"
        lines.append("vband%d band%d 0 %s" % (bit, bit, level))
    return "\n".join(lines)


def deck(band, tune, stop_ns, temp=None, supply="{vdd}", track=blocks.TRACK_MID, start=START_V):
    """Oscillator on ptat_bias with its coil, buffer and loads: 50 fF per clock output and div2_cml on dp, dn."""
    return """
{temp}
vsupply vdd 0 {supply}
vbuffer vdd_buf 0 {supply}
vdivider vdd_div 0 {supply}
vbias vdd_bias 0 {supply}
vtune vctrl 0 {tune}
vtrack vtrack 0 {track}
venable en 0 {{vdd}}
* The tail filter is bypassed, as through the start, so the tail follows each band and vctrl step
* in nanoseconds. The steady frequencies do not depend on it.
vfast fast 0 {{vdd}}
{bands}
{bias}

xcore outp outn vctrl vtrack band3 band2 band1 band0 ib_vco en fast vdd 0 vco_core
xcoil outp outn 0 coil
xbuffer outp outn clk_p clk_n dp dn ib_buf vdd_buf 0 vco_buffer
xdivider dp dn i_p i_n q_p q_n ib_cml vdd_div 0 div2_cml

* LOADS
cclk_p clk_p 0 50f
cclk_n clk_n 0 50f
cnext_i_p i_p 0 5f
cnext_i_n i_n 0 5f
cnext_q_p q_p 0 5f
cnext_q_n q_n 0 5f

* Unequal starting voltages on the tank let the oscillation build up without a kick source.
.ic v(outp)={outp} v(outn)={outn}
.options method=trap
.control
{pre}tran {step}p {stop}n 0 {step}p
let vdiff = v(outp) - v(outn)
let icore = -i(vsupply)
let ibuffer = -i(vbuffer)
let itune = -i(vtune)
let ibias = -i(vbias)
let vcm = 0.5 * (v(outp) + v(outn))
wrdata wave.txt vdiff v(dp) v(dn) v(clk_p) icore ibuffer itune v(ib_vco) ibias v(xcore.tail) vcm
.endc
""".format(temp=".temp %g" % temp if temp is not None else "", tune=tune, track=track, supply=supply,
           bands=band_sources(band), outp=start[0], outn=start[1], pre=bl.TRANSIENT_PRE, step=STEP_PS, stop=stop_ns,
           bias=blocks.bias(("ib_vco", "ib_buf", "ib_cml"), enable="vdd_bias", supply="vdd_bias", ground="0"))


_swings = {}


def peak_swing(folder, start_s, stop_s):
    """Largest |vdiff| between two times, from the folder's wave.txt read once per run."""
    wave = os.path.join(folder, "wave.txt")
    key = (wave, os.path.getmtime(wave))
    if key not in _swings:
        table = bl.read_table(wave)
        _swings[key] = (table["time"], table["vdiff"])
    time, vdiff = _swings[key]
    first, last = bisect.bisect_left(time, start_s), bisect.bisect_right(time, stop_s)
    if first >= last:
        raise bl.BenchError("no samples of vdiff between %g and %g in %s" % (start_s, stop_s, wave))
    return max(abs(value) for value in vdiff[first:last])


def frequency(folder, start_s, stop_s, name):
    figures = bl.measure("freq", os.path.join(folder, "wave.txt"), "vdiff",
                         "--from", "%.6g" % start_s, "--to", "%.6g" % stop_s)
    cycles_expected = 3.5e9 * (stop_s - start_s)
    if figures.get("edges", 0) < cycles_expected:
        raise bl.BenchError("%s: the oscillator did not run (%d edges)" % (name, figures.get("edges", 0)))
    swing = peak_swing(folder, start_s, stop_s)
    if swing < MIN_SWING_V:
        raise bl.BenchError("%s: the oscillator stopped between %.4g and %.4g s (%.3g V of swing)"
                            % (name, start_s, stop_s, swing))
    return figures["freq_hz"]


def measure_frequency(name, band, vctrl, stop_ns=16.0, temp=None, measure_ns=None, track=blocks.TRACK_MID,
                      start=START_V):
    """Frequency in Hz with band and vctrl held, over the last measure_ns of the run or its second half."""
    folder = bl.run(name, deck(band, "%.6g" % vctrl, stop_ns, temp, track="%.6g" % track, start=start))
    start_ns = stop_ns - measure_ns if measure_ns else 0.5 * stop_ns
    return frequency(folder, 1e-9 * start_ns, 1e-9 * stop_ns, name)


# STAIRCASE SWEEP

def staircase(levels):
    """PWL source text and the measurement window of every level."""
    points = ["0 %.6g" % levels[0]]
    windows = []
    time = 0.0
    for index, level in enumerate(levels):
        if index:
            time += RAMP_NS
            points.append("%.6gn %.6g" % (time, level))
        time += (0.0 if index else START_NS) + SETTLE_NS + MEASURE_NS
        points.append("%.6gn %.6g" % (time, level))
        windows.append(((time - MEASURE_NS) * 1e-9, time * 1e-9))
    return "pwl(%s)" % " ".join(points), windows, time


def sweep(band, levels, name=None):
    """One transient per band. Returns the folder and, per level, vctrl, frequency and window."""
    name = name or "sweep_band%02d" % band
    source, windows, stop_ns = staircase(levels)
    folder = bl.run(name, deck(band, source, stop_ns))
    result = []
    for level, (start, stop) in zip(levels, windows):
        result.append((level, frequency(folder, start, stop, name), start, stop))
    return folder, result


# POINTS IN ONE TRANSIENT

def bit_level(band, bit):
    return "{vdd}" if band & (1 << bit) else "0"


def switch_hold(previous, band):
    if band == previous:
        return HOLD_SETTLE_NS
    units_on, units_off = band & ~previous, previous & ~band
    return HOLD_SWITCH_NS + HOLD_ON_UNIT_NS * units_on + HOLD_OFF_UNIT_NS * units_off


def point_staircase(points, start_ns=HOLD_START_NS):
    """PWL sources for vctrl and the band bits, and the measurement window of every (band, vctrl) point."""
    tune = []
    bits = {bit: [] for bit in range(4)}

    def hold_from(time, band, level):
        tune.append("%.6gn %.6g" % (time, level))
        for bit in bits:
            bits[bit].append("%.6gn %s" % (time, bit_level(band, bit)))

    windows = []
    time = 0.0
    for index, (band, level) in enumerate(points):
        if index == 0:
            hold = start_ns
        else:
            time += RAMP_NS
            hold = switch_hold(points[index - 1][0], band)
        hold_from(time, band, level)
        time += hold + POINT_MEASURE_NS
        hold_from(time, band, level)
        windows.append(((time - POINT_MEASURE_NS) * 1e-9, time * 1e-9))
    sources = {bit: "pwl(%s)" % " ".join(bits[bit]) for bit in bits}
    return "pwl(%s)" % " ".join(tune), sources, windows, time


def point_sweep(points, name, start_ns=HOLD_START_NS):
    """One transient through the points in order. Returns the folder, the frequencies and the windows."""
    tune, bits, windows, stop_ns = point_staircase(points, start_ns)
    folder = bl.run(name, deck(bits, tune, stop_ns))
    return folder, [frequency(folder, start, stop, name) for start, stop in windows], windows


def bank_points(bands, levels):
    return [(band, level) for band in bands for level in sorted(levels)]


def bank_sweep(bands, levels, name="bank_sweep"):
    """Every band at every level in one transient. Returns the folder and, per band, the sweep() records.

    Each band is swept upwards like a band of its own, because the frequency lags a vctrl step
    by a few MHz for some ns and a falling sweep would read high where a rising one reads low.
    """
    tune, bits, windows, stop_ns = point_staircase(bank_points(bands, levels))
    folder = bl.run(name, deck(bits, tune, stop_ns))
    return folder, bank_records(folder, bands, levels)


def bank_records(folder, bands, levels):
    """Per band, (vctrl, frequency, start, stop) of every level, read back from a bank_sweep() folder."""
    points = bank_points(bands, levels)
    _, _, windows, _ = point_staircase(points)
    records = {band: [] for band in bands}
    for (band, level), (start, stop) in zip(points, windows):
        records[band].append((level, frequency(folder, start, stop, folder), start, stop))
    return records


def band_sweep(band, points):
    """(vctrl, frequency in Hz) pairs for a band, at the given vctrl values or at that many even steps."""
    if isinstance(points, int):
        top = bl.VDD
        points = [top * index / (points - 1) for index in range(points)]
    _, result = sweep(band, list(points), "band_sweep%02d" % band)
    return [(level, freq) for level, freq, _, _ in result]


# ANALYSIS

def in_window(curve):
    return [(v, f) for v, f in curve if WINDOW[0] - 1e-9 <= v <= WINDOW[1] + 1e-9]


def slope_at(curve, vctrl):
    """Local gain from a parabola through the three samples inside the window nearest vctrl.

    The 0 V point is the first after each band switch and still carries some of its settling.
    """
    nearest = sorted(in_window(curve), key=lambda point: abs(point[0] - vctrl))[:3]
    (x0, y0), (x1, y1), (x2, y2) = sorted(nearest)
    a = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
    b = (y1 - y0) / (x1 - x0) - a * (x0 + x1)
    return 2 * a * vctrl + b


def lock_vctrl(curve):
    """vctrl inside the window where the band gives the target, or None."""
    inside = in_window(curve)
    for (v0, f0), (v1, f1) in zip(inside, inside[1:]):
        if (f0 - F_TARGET) * (f1 - F_TARGET) <= 0 and f1 != f0:
            return v0 + (F_TARGET - f0) * (v1 - v0) / (f1 - f0)
    return None


def peak_vctrl(curve):
    """vctrl of the frequency maximum over the whole sweep, by a parabola around the best sample."""
    index = max(range(len(curve)), key=lambda k: curve[k][1])
    if index == 0 or index == len(curve) - 1:
        return curve[index][0]
    (x0, y0), (x1, y1), (x2, y2) = curve[index - 1:index + 2]
    a = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
    b = (y1 - y0) / (x1 - x0) - a * (x0 + x1)
    return -b / (2 * a) if a < 0 else x1


def window_mean(table, column, start, stop):
    values = [value for time, value in zip(table["time"], table[column]) if start <= time <= stop]
    if not values:
        raise bl.BenchError("no samples of %s between %g and %g" % (column, start, stop))
    return sum(values) / len(values)


def charge_mean(table, start, stop):
    """Mean over a window of the charge delivered by the vctrl source since time zero."""
    time, current = table["time"], table["itune"]
    charge, total, count = 0.0, 0.0, 0
    for k in range(1, len(time)):
        charge += 0.5 * (current[k] + current[k - 1]) * (time[k] - time[k - 1])
        if start <= time[k] <= stop:
            total += charge
            count += 1
    if not count:
        raise bl.BenchError("no samples of itune between %g and %g" % (start, stop))
    return total / count


def tone(folder, column, freq, start, stop):
    return bl.measure("tone", os.path.join(folder, "wave.txt"), column, "--freq", "%.8g" % freq,
                      "--from", "%.6g" % start, "--to", "%.6g" % stop)


# BENCH

def main():
    levels = [bl.VDD if level is None else level for level in SWEEP_LEVELS]
    folder, results = bank_sweep(BANK_ORDER, levels)
    curves, records = {}, {}
    for band in BANDS:
        curves[band] = [(level, freq) for level, freq, _, _ in results[band]]
        records[band] = (folder, results[band])

    # range and bands
    ranges = {}
    for band in BANDS:
        inside = [f for _, f in in_window(curves[band])]
        ranges[band] = (min(inside), max(inside))
    centres = {band: 0.5 * sum(ranges[band]) for band in BANDS}
    steps = [centres[band] - centres[band + 1] for band in list(BANDS)[:-1]]
    mean_step = sum(steps) / len(steps)
    overlaps = [(ranges[band + 1][1] - ranges[band][0]) / steps[band] for band in list(BANDS)[:-1]]
    bl.emit("fmin_ghz", min(low for low, _ in ranges.values()) / 1e9)
    bl.emit("fmax_ghz", max(high for _, high in ranges.values()) / 1e9)
    bl.emit("overlap_steps", min(overlaps))
    bl.emit("band_step_mhz", mean_step / 1e6)
    bl.emit("band_step_min_mhz", min(steps) / 1e6)
    bl.emit("band_step_max_mhz", max(steps) / 1e6)
    bl.emit("band_span_steps_min", min((high - low) / mean_step for low, high in ranges.values()))

    # gain at the lock point
    locks = {}
    for band in BANDS:
        vlock = lock_vctrl(curves[band])
        if vlock is not None:
            locks[band] = (vlock, slope_at(curves[band], vlock))
    if not locks:
        raise bl.BenchError("no band reaches %.5f GHz inside the window" % (F_TARGET / 1e9))
    gains = [gain / 1e6 for _, gain in locks.values()]
    bl.emit("kvco_min_mhz_v", min(gains))
    bl.emit("kvco_max_mhz_v", max(gains))
    for band in sorted(locks):
        bl.emit("kvco_band%d_mhz_v" % band, locks[band][1] / 1e6)
        bl.emit("lock_band%d_v" % band, locks[band][0])
    average = [(high - low) / (WINDOW[1] - WINDOW[0]) / 1e6 for low, high in ranges.values()]
    bl.emit("kvco_mean_mhz_v", sum(average) / len(average))

    # varactor minimum and sign of the gain
    bl.emit("cv_min_v", min(peak_vctrl(curves[band]) for band in BANDS))
    signs = set()
    for band in BANDS:
        inside = in_window(curves[band])
        for (v0, f0), (v1, f1) in zip(inside, inside[1:]):
            signs.add(1 if f1 > f0 else -1)
    bl.emit("kvco_sign", signs.pop() if len(signs) == 1 else 0)
    bl.emit("window_low_v", WINDOW[0])
    bl.emit("window_high_v", WINDOW[1])

    # swing, supply current and vctrl load in the centre band
    folder, result = records[CENTRE_BAND]
    table = bl.read_table(os.path.join(folder, "wave.txt"))
    middle = min(result, key=lambda item: abs(item[0] - 0.5 * sum(WINDOW)))
    _, freq, start, stop = middle
    bl.emit("amplitude_v", tone(folder, "vdiff", freq, start, stop)["amplitude"])
    core = window_mean(table, "icore", start, stop)
    buffer = window_mean(table, "ibuffer", start, stop)
    bl.emit("current_ma", (core + buffer) * 1e3)
    bl.emit("core_current_ma", core * 1e3)
    bl.emit("buffer_current_ma", buffer * 1e3)
    bl.emit("bias_current_ma", window_mean(table, "ibias", start, stop) * 1e3)
    charges = {level: charge_mean(table, start, stop) for level, _, start, stop in result}
    inside = [level for level in levels if WINDOW[0] - 1e-9 <= level <= WINDOW[1] + 1e-9]
    increments = [(charges[b] - charges[a]) / (b - a) for a, b in zip(inside, inside[1:])]
    bl.emit("vctrl_cap_ff", max(increments) * 1e15)
    bl.emit("vctrl_cap_mean_ff", (charges[inside[-1]] - charges[inside[0]]) / (inside[-1] - inside[0]) * 1e15)

    # divider drive at the top of the range
    folder, result = records[0]
    top = max(result, key=lambda item: item[1] if WINDOW[0] <= item[0] <= WINDOW[1] + 1e-9 else 0.0)
    _, freq, start, stop = top
    dp = tone(folder, "v(dp)", freq, start, stop)
    bl.emit("dp_peak_v", dp["amplitude"])
    bl.emit("dp_mean_v", dp["mean"])
    bl.emit("clk_peak_v", tone(folder, "v(clk_p)", freq, start, stop)["amplitude"])

    # held-code drift over temperature
    band = min(locks, key=lambda k: abs(locks[k][0] - 0.5 * sum(WINDOW)))
    vlock = locks[band][0]
    cold, hot = (measure_frequency("drift_%s" % ("cold" if temp < 0 else "hot"), band, vlock, DRIFT_NS, temp,
                                   DRIFT_MEASURE_NS) for temp in DRIFT_TEMPS)
    bl.emit("drift_band", band)
    bl.emit("drift_mhz", (hot - cold) / 1e6)

    # supply pushing and tail headroom at the same point
    step = "pwl(0 {vdd} %gn {vdd} %gn {vdd + %g})" % (SUPPLY_STEP_NS, SUPPLY_STEP_NS + RAMP_NS, SUPPLY_STEP_V)
    folder = bl.run("supply_step", deck(band, "%.6g" % vlock, SUPPLY_STOP_NS, supply=step))
    before = frequency(folder, 1e-9 * (SUPPLY_STEP_NS - SUPPLY_MEASURE_NS), 1e-9 * SUPPLY_STEP_NS, "supply_step")
    after = frequency(folder, 1e-9 * (SUPPLY_STOP_NS - SUPPLY_MEASURE_NS), 1e-9 * SUPPLY_STOP_NS, "supply_step")
    bl.emit("supply_pushing_mhz_v", (after - before) / SUPPLY_STEP_V / 1e6)
    table = bl.read_table(os.path.join(folder, "wave.txt"))
    window = (1e-9 * (SUPPLY_STEP_NS - SUPPLY_MEASURE_NS), 1e-9 * SUPPLY_STEP_NS)
    tail = window_mean(table, "v(xcore.tail)", *window)
    bl.emit("tail_headroom_v", bl.VDD - tail)
    common = window_mean(table, "vcm", *window)

    # tracking at the same point
    levels = {"track_low": TRACK_ENDS[0], "track_below": blocks.TRACK_MID - TRACK_CODE_V,
              "track_above": blocks.TRACK_MID + TRACK_CODE_V, "track_high": TRACK_ENDS[1]}
    half = 0.5 * (START_V[0] - START_V[1])
    start = (round(common + half, 4), round(common - half, 4))
    freqs = {name: measure_frequency(name, band, vlock, TRACK_NS, measure_ns=TRACK_MEASURE_NS, track=level,
                                     start=start)
             for name, level in levels.items()}
    code_step = 0.5 * (freqs["track_above"] - freqs["track_below"])
    middle = 0.5 * (freqs["track_above"] + freqs["track_below"])
    bl.emit("track_gain_mhz_v", code_step / TRACK_CODE_V / 1e6)
    bl.emit("track_step_mhz", code_step / 1e6)
    bl.emit("track_range_mhz", (freqs["track_high"] - freqs["track_low"]) / 1e6)
    bl.emit("track_low_mhz", (freqs["track_low"] - middle) / 1e6)
    bl.emit("track_high_mhz", (freqs["track_high"] - middle) / 1e6)


if __name__ == "__main__":
    bl.main(main)
