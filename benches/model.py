#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl
import blocks
import jitter
import tracking

LOOP_MODEL = os.path.join(bl.ROOT, "build", "bin", "loop_model")
T_CLK = 2 * blocks.T_REF
GAP_AT_US = 12.0
GAP_US = 1.0
GAP_PHASES = 8
LOCKED_RUN_US = 100.0
SIDE_BY_SIDE = 2                        # runs beside measure()'s main sequence; measure_span()'s runs at once
SWEEP_TARGETS = 9
SWEEP_STEPS = 2.0
DECISION_SHARE = 0.0025
DECISION_SPLITS = 6
SLOPE_RANGE = (0.5, 1.5)
STATUS_BITS = ("lock", "cal_done", "cal_fail", "lost_lock", "ref_lost", "freq_err", "phase_err")
ENDS_C = (-40.0, 105.0)
PARAMS_TRIAL_PASSES = 8                 # the comparator thresholds lie past 110 ps at -40 C
HOLD_START_C = 27.0
HOLD_RAMP_AT_US = 8.0
HOLD_RAMP_US = 1000.0                   # 145 K in 1 ms, far faster than a package heats
HOLD_STOP_US = HOLD_RAMP_AT_US + HOLD_RAMP_US + 2.0
HELD_BANDWIDTH_MHZ = (3.0, 5.0)         # the specification's bandwidth and phase margin
HELD_MARGIN_DEG = 55.0
MONITOR_WINDOW_US = 512 * T_CLK * 1e6
MONITOR_ERROR_PCT = 1.0
MONITOR_PHASES = 8
MONITOR_QUIET_US = 150.0
MONITOR_CLEAR = "6:96"                   # CLEAR of freq_err and phase_err every 6 us, so every flag counts


def temperature_label(temp):
    return "%sc" % ("m%g" % -temp if temp < 0 else "%g" % temp)


def parameter_file(corner, temp):
    """Committed parameter file of a process at a temperature, as make model-params names it."""
    return os.path.join(bl.ROOT, "tests", "cases", "params_%s_%s.txt" % (corner, temperature_label(temp)))


# BLOCKS AT THE CORNER

def lock_points(grid, table):
    """vctrl where each band reaches the target inside the window, by straight lines between grid points."""
    points = {}
    for band, freqs in table.items():
        inside = [(v, f) for v, f in zip(grid, freqs) if blocks.WINDOW[0] - 1e-9 <= v <= blocks.WINDOW[1] + 1e-9]
        edges = [blocks.WINDOW[0]] + [v for v, _ in inside] + [blocks.WINDOW[1]]
        values = [blocks.interpolate(grid, freqs, v) for v in edges]
        found = blocks.crossing(edges, values, blocks.F_TARGET)
        if found is not None:
            points[band] = found
    return points


def operating_point(grid, table, vsearch):
    """Lock points of every band, and the band and vctrl at which the detector and filter are measured.

    The detector and filter depend on vctrl through the pump, so they are measured at the lock
    point of the band that the search picks, or of the band locking nearest the window centre.
    Where no band reaches the target inside the window, as far from a corner's own temperature
    the bank can fall short, they are measured at the window's end nearest the target in the
    band that comes closest.
    """
    points = lock_points(grid, table)
    if not points:
        ends = [(abs(blocks.interpolate(grid, freqs, edge) - blocks.F_TARGET), band, edge)
                for band, freqs in table.items() for edge in blocks.WINDOW]
        _, band, edge = min(ends)
        return points, band, edge
    chosen = [band for band in table if blocks.interpolate(grid, table[band], vsearch) >= blocks.F_TARGET]
    band = max(chosen) if chosen and max(chosen) in points else \
        min(points, key=lambda code: abs(points[code] - 0.5 * sum(blocks.WINDOW)))
    return points, band, points[band]


def turn_over(grid, freqs):
    """vctrl of the frequency maximum, from a parabola through the highest grid point and its neighbours."""
    index = max(range(len(freqs)), key=lambda k: freqs[k])
    if index in (0, len(freqs) - 1):
        return grid[index]
    (x0, y0), (x1, y1), (x2, y2) = zip(grid[index - 1:index + 2], freqs[index - 1:index + 2])
    curve = ((y2 - y1) / (x2 - x1) - (y1 - y0) / (x1 - x0)) / (x2 - x0)
    slope = (y1 - y0) / (x1 - x0) - curve * (x0 + x1)
    return -slope / (2 * curve) if curve < 0 else x1


def measure_tracking(band, vctrl):
    """The DAC's levels and filter, the window comparators, the icp ratios and the tracking pull at the lock point."""
    levels, tau = tracking.dac_levels()
    low, high = tracking.window_levels()
    ratios = tracking.pump_ratios(vctrl)
    vtrack, offsets = tracking.track_offsets(band, vctrl, levels)
    return {"levels": levels, "tau": tau, "window": (low, high), "ratios": ratios, "vtrack": vtrack,
            "offsets": offsets}


def check_slope(pump, vctrl, detector):
    icp = 0.5 * (blocks.interpolate(pump["vctrl"], pump["up"], vctrl)
                 + blocks.interpolate(pump["vctrl"], pump["dn"], vctrl))
    if not SLOPE_RANGE[0] < detector["slope"] / icp < SLOPE_RANGE[1]:
        raise bl.BenchError("charge per cycle grows by %.0f uA with the phase error against %.0f uA of pump current"
                            % (detector["slope"] * 1e6, icp * 1e6))


def measure(bands=None, oscillator=None, side_by_side=SIDE_BY_SIDE, passes=blocks.TRIAL_PASSES):
    """Every block at the corner: the values of the parameter file and the figures behind them.

    oscillator, when given, holds a tuning table measured by another bench at this corner
    (grid, table and charges by band, and origin for the file's header), and takes the place
    of the tuning run.
    """
    vdd = bl.VDD
    # Runs that do not wait on each other go side by side, one ngspice thread each.
    with ThreadPoolExecutor(side_by_side) as pool:
        divider_job = pool.submit(blocks.divider_latency)
        pump, clamp, vsearch, hold_ohm, vsearch_vint, hold_vint_ohm = blocks.pump_dc(vdd)
        if oscillator is None:
            grid = blocks.tuning_grid(vdd, vsearch)
            table, charges, fit_error = blocks.tuning(grid, bands)
        else:
            grid, table, charges, fit_error = oscillator["grid"], oscillator["table"], oscillator["charges"], None

        points, band, vctrl = operating_point(grid, table, vsearch)
        port = max(blocks.port_capacitance(grid, charges[measured], point)
                   for measured in charges for point in list(points.values()) or [vctrl])

        filter_job = pool.submit(blocks.filter_values, port, vctrl)
        drift_job = pool.submit(blocks.drift, band, vctrl)
        tracking_job = pool.submit(measure_tracking, band, vctrl)
        detector = blocks.detector(port, vctrl, passes)
        filter_values, filter_error = filter_job.result()
        drift, drift_spread = drift_job.result()
        latencies = divider_job.result()
        track = tracking_job.result()

    check_slope(pump, vctrl, detector)
    return {"track": track, "grid": grid, "table": table, "measured": sorted(charges), "fit_error": fit_error,
            "pump": pump, "clamp": clamp, "vsearch": vsearch, "hold_ohm": hold_ohm,
            "vsearch_vint": vsearch_vint, "hold_vint_ohm": hold_vint_ohm,
            "points": points, "band": band, "vctrl": vctrl, "port": port,
            "filter": filter_values, "filter_error": filter_error,
            "drift": drift, "drift_spread": drift_spread, "detector": detector, "latencies": latencies,
            "origin": oscillator["origin"] if oscillator else []}


# BLOCKS AT THE CORNER AND AT THE OTHER ENDS OF THE TEMPERATURE RANGE

def other_ends():
    """Ends of -40 to 105 C away from the corner's own temperature."""
    return [temp for temp in ENDS_C if abs(temp - bl.TEMP) > 1e-6]


def code_fit(freqs):
    """Sixteen tuning rows from the basis bands, by 1/f^2 quadratic in the code."""
    coefficients = blocks.quadratic_in_code({band: freqs[band] for band in blocks.BASIS_BANDS})
    return {band: freqs[band] if band in freqs else blocks.code_table(coefficients, band) for band in range(16)}


def measure_span():
    """Every block at the corner, and what temperature moves at each other end of the range.

    At the other ends the pump (currents, clamp and both hold paths), the oscillator's basis
    bands on the corner's grid and the filter at the corner's lock vctrl are measured again. The
    detector and divider values stay at the corner's temperature, because the held span's ramps
    leave a phase error of a few picoseconds, far inside the comparator thresholds, and the divider
    acts only at a release. The drift coefficient comes from the coldest and hottest tuning tables
    at the operating band and vctrl. Returns the corner's figures and, by temperature, those of
    each other end.
    """
    vdd = bl.VDD
    ends = other_ends()
    with ThreadPoolExecutor(SIDE_BY_SIDE) as pool:
        pump_job = pool.submit(blocks.pump_dc, vdd)
        divider_job = pool.submit(blocks.divider_latency)
        end_pumps = {temp: pool.submit(blocks.pump_dc, vdd, temp, "pump_dc_" + temperature_label(temp))
                     for temp in ends}
        pump, clamp, vsearch, hold_ohm, vsearch_vint, hold_vint_ohm = pump_job.result()
        grid = blocks.tuning_grid(vdd, vsearch)
        tuning_job = pool.submit(blocks.tuning, grid)
        end_tunings = {temp: pool.submit(blocks.tuning_run, "tuning_" + temperature_label(temp),
                                         list(blocks.BASIS_BANDS), grid, temp) for temp in ends}

        table, charges, fit_error = tuning_job.result()
        points, band, vctrl = operating_point(grid, table, vsearch)
        port_points = list(points.values()) or [vctrl]
        port = max(blocks.port_capacitance(grid, charges[measured], point)
                   for measured in charges for point in port_points)
        detector_job = pool.submit(blocks.detector, port, vctrl)
        filter_job = pool.submit(blocks.filter_values, port, vctrl)
        tracking_job = pool.submit(measure_tracking, band, vctrl)

        found_ends, end_filters = {}, {}
        for temp in ends:
            end_pump, end_clamp, end_vsearch, end_hold, end_vsearch_vint, end_hold_vint = end_pumps[temp].result()
            freqs, end_charges = end_tunings[temp].result()
            end_port = max(blocks.port_capacitance(grid, end_charges[measured], point)
                           for measured in end_charges for point in port_points)
            end_filters[temp] = pool.submit(blocks.filter_values, end_port, vctrl,
                                            "filter_ac_" + temperature_label(temp), temp)
            found_ends[temp] = {"grid": grid, "table": code_fit(freqs), "measured": sorted(end_charges),
                                "fit_error": None, "pump": end_pump, "clamp": end_clamp, "vsearch": end_vsearch,
                                "hold_ohm": end_hold, "vsearch_vint": end_vsearch_vint,
                                "hold_vint_ohm": end_hold_vint, "port": end_port}
        for temp in ends:
            found_ends[temp]["filter"], found_ends[temp]["filter_error"] = end_filters[temp].result()
        filter_values, filter_error = filter_job.result()
        detector = detector_job.result()
        latencies = divider_job.result()
        track = tracking_job.result()

    check_slope(pump, vctrl, detector)
    tables = {bl.TEMP: table}
    tables.update((temp, found["table"]) for temp, found in found_ends.items())
    cold, hot = min(tables), max(tables)
    f_cold, f_hot = (blocks.interpolate(grid, tables[temp][band], vctrl) for temp in (cold, hot))
    drift = (f_hot - f_cold) / (0.5 * (f_hot + f_cold)) / (hot - cold) * 1e6

    found = {"grid": grid, "table": table, "measured": sorted(charges), "fit_error": fit_error,
             "pump": pump, "clamp": clamp, "vsearch": vsearch, "hold_ohm": hold_ohm,
             "vsearch_vint": vsearch_vint, "hold_vint_ohm": hold_vint_ohm,
             "points": points, "band": band, "vctrl": vctrl, "port": port,
             "filter": filter_values, "filter_error": filter_error,
             "drift": drift, "drift_spread": None, "detector": detector, "latencies": latencies, "origin": [],
             "track": track}
    for temp, end in found_ends.items():
        end.update(drift=drift, detector=detector, latencies=latencies, track=track, origin=[
            "Measured at %g C: the pump, bands %s of the oscillator on the grid of %g C, and the filter at %.3f V."
            % (temp, ", ".join(str(code) for code in blocks.BASIS_BANDS), bl.TEMP, vctrl),
            "pfd, comparator, divider and tracking values and the drift are those of %g C." % bl.TEMP])
    return found, found_ends


# PARAMETER FILE

def numbers(values):
    return " ".join("%.9g" % value for value in values)


def parameter_text(blocks_found, bench, temp=None):
    found = blocks_found
    corner = bl.env("CORNER")
    temp = bl.TEMP if temp is None else temp
    fitted = [band for band in found["table"] if band not in found["measured"]]
    lines = [
        "# Loop model parameters measured by the %s bench at %s (%g V, %g C)." % (bench, corner, bl.VDD, temp),
        "# Generated, do not edit: python3 benches/%s.py under signoff sim signoff/rambist.toml %s --corner %s."
        % (bench, bench, corner),
    ]
    if fitted:
        lines.append("# Bands %s were measured; the others come from 1/f^2 fitted as a quadratic in the code."
                     % ", ".join(str(band) for band in found["measured"]))
    lines += ["# " + line for line in found.get("origin", [])]
    lines += [
        "corner = %s" % corner,
        "temp_c = %g" % temp,
        "vdd_v = %g" % bl.VDD,
        "f_ref_hz = %.9g" % blocks.F_REF,
        "divide = %d" % blocks.DIVIDE,
        "window_v = %s" % numbers(blocks.WINDOW),
        "tuning_vctrl_v = %s" % numbers(found["grid"]),
    ]
    for band in sorted(found["table"]):
        lines.append("tuning_band_%d_hz = %s" % (band, numbers(found["table"][band])))
    pump = found["pump"]
    values = found["filter"]
    detector = found["detector"]
    lines += [
        "tuning_drift_ppm_k = %.6g" % found["drift"],
        "pump_vctrl_v = %s" % numbers(pump["vctrl"]),
        "pump_up_a = %s" % numbers(pump["up"]),
        "pump_dn_a = %s" % numbers(pump["dn"]),
        "pump_leak_a = %s" % numbers(pump["leak"]),
        "pump_clamp_v = %.6g" % found["clamp"],
        "pump_vsearch_v = %.6g" % found["vsearch"],
        "pump_hold_ohm = %.6g" % found["hold_ohm"],
        "pump_vsearch_vint_v = %.6g" % found["vsearch_vint"],
        "pump_hold_vint_ohm = %.6g" % found["hold_vint_ohm"],
        "filter_r1_ohm = %.6g" % values["r1"],
        "filter_c1_f = %.6g" % values["c1"],
        "filter_c2_f = %.6g" % values["c2"],
        "filter_r3_ohm = %.6g" % values["r3"],
        "filter_c3_f = %.6g" % values["c3"],
        "pfd_reset_s = %.6g" % detector["reset"],
        "pfd_offset_s = %.6g" % detector["offset"],
        "divider_latency_s = %.6g" % max(found["latencies"]),
        "comparator_up_s = %.6g" % detector["up"],
        "comparator_dn_s = %.6g" % detector["dn"],
        "track_code_v = %s" % numbers(found["track"]["levels"]),
        "track_tau_s = %.6g" % found["track"]["tau"],
        "track_mid_v = %.9g" % blocks.TRACK_MID,
        "track_vtrack_v = %s" % numbers(found["track"]["vtrack"]),
        "track_offset_hz = %s" % numbers(found["track"]["offsets"]),
        "vint_window_v = %s" % numbers(found["track"]["window"]),
        "pump_code_ratio = %s" % numbers(found["track"]["ratios"]),
    ]
    return "\n".join(lines) + "\n"


def read_parameter_file(path):
    """Lines and values by key of a file that parameter_text wrote; a line that is not KEY = NUMBERS stops the bench."""
    lines, values = [], {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            lines.append(line)
            text = line.strip()
            if not text or text.startswith("#"):
                continue
            key, equals, rest = text.partition("=")
            if not equals:
                raise bl.BenchError("%s:%d: no '='" % (path, number))
            key = key.strip()
            if key == "corner":
                values[key] = rest.strip()
                continue
            try:
                values[key] = [float(word) for word in rest.split()]
            except ValueError:
                raise bl.BenchError("%s:%d: %s is not a list of numbers" % (path, number, key))
    return lines, values


def tuning_table(values):
    """Grid and tuning rows by band, from read_parameter_file's values."""
    grid = values["tuning_vctrl_v"]
    table = {int(key[len("tuning_band_"):-len("_hz")]): freqs for key, freqs in values.items()
             if key.startswith("tuning_band_") and key.endswith("_hz")}
    if not table:
        raise bl.BenchError("the parameter file holds no tuning row")
    return grid, table


def write_parameters(folder, found, bench="model", temp=None, name="params.txt"):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(parameter_text(found, bench, temp))
    return path


def fit(folder, bands=None, bench="model", oscillator=None):
    """Measure the blocks (only the given bands of the oscillator) and write folder/params.txt.

    Returns the file's path and the figures behind it.
    """
    found = measure(bands, oscillator)
    return write_parameters(folder, found, bench), found


# MODEL RUNS

model_cpu = []


def loop_model(*args):
    """Run the loop model and return its figures; a failure or an unparsed line stops the bench."""
    if not os.path.exists(LOOP_MODEL):
        raise bl.BenchError("%s is missing: run make first" % LOOP_MODEL)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run([LOOP_MODEL] + [str(arg) for arg in args], capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    model_cpu.append(after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime)
    if result.returncode != 0:
        raise bl.BenchError("loop_model %s: %s" % (" ".join(map(str, args)), result.stderr.strip()))
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise bl.BenchError("loop_model printed an unparsed line: %r" % line)
        figures[match.group(1)] = float(match.group(2))
    return figures


def figure(figures, name, case):
    if name not in figures:
        raise bl.BenchError("the model gave no %s in the %s case" % (name, case))
    return figures[name]


def only_cal_fail(figures):
    """The search reported failure and nothing else: no other STATUS bit, the pump off and hold high."""
    bits = {name: figure(figures, name, "out-of-bank") for name in STATUS_BITS}
    return (bits.pop("cal_fail") == 1 and not any(bits.values())
            and figure(figures, "pump_on", "out-of-bank") == 0 and figure(figures, "hold", "out-of-bank") == 1)


def held_ramp(files, start, end):
    """One calibration at start, then the code held while the die ramps to end over HOLD_RAMP_US.

    The model ends the held span at the first lock fall, new search, monitor flag, vctrl outside
    the window, or linear loop outside the bandwidth and phase margin bounds.
    """
    run = loop_model("run", *files, "--temp-c", "%g" % start, "--stop-us", "%g" % HOLD_STOP_US,
                     "--temp-ramp", "%g:%g:%g" % (HOLD_RAMP_AT_US, end, HOLD_RAMP_US),
                     "--held-bandwidth", "%g:%g" % HELD_BANDWIDTH_MHZ, "--held-margin", "%g" % HELD_MARGIN_DEG)
    case = "held ramp from %g to %g C" % (start, end)
    if not run.get("cold_lock_us", float("inf")) < HOLD_RAMP_AT_US:
        raise bl.BenchError("the loop did not lock at %g C before the ramp" % start)
    for name in ("held_end_c", "held_bandwidth_min_mhz", "held_bandwidth_max_mhz", "held_phase_margin_deg",
                 "held_vctrl_min_v", "held_vctrl_max_v", "track_steps", "track_code"):
        figure(run, name, case)
    return run


def held_spans(files):
    """Held spans from 27 C both ways and from each end of the range to the other, with the linear loop over all."""
    ramps = {"hold_high_c": (HOLD_START_C, max(ENDS_C)), "hold_low_c": (HOLD_START_C, min(ENDS_C)),
             "hold_from_cold_c": (min(ENDS_C), max(ENDS_C)), "hold_from_hot_c": (max(ENDS_C), min(ENDS_C))}
    runs = {name: held_ramp(files, start, end) for name, (start, end) in ramps.items()}
    for name, run in runs.items():
        bl.emit(name, run["held_end_c"])
    every = list(runs.values())
    bl.emit("held_bandwidth_min_mhz", min(run["held_bandwidth_min_mhz"] for run in every))
    bl.emit("held_bandwidth_max_mhz", max(run["held_bandwidth_max_mhz"] for run in every))
    bl.emit("held_phase_margin_deg", min(run["held_phase_margin_deg"] for run in every))
    bl.emit("held_vctrl_min_v", min(run["held_vctrl_min_v"] for run in every))
    bl.emit("held_vctrl_max_v", max(run["held_vctrl_max_v"] for run in every))
    bl.emit("held_track_steps", max(run["track_steps"] for run in every))
    bl.emit("held_track_code_low", min(run["track_code"] for run in every))
    bl.emit("held_track_code_high", max(run["track_code"] for run in every))


def monitor(params, lock_us):
    """Worst time from the onset of a 1% error to freq_err, by sign, and the flags of a long locked run.

    The error starts one window and a fraction of another after lock, at MONITOR_PHASES onset
    phases spread over the window, which starts at lock. A run that ends without a flag gives
    the time to its end, which lies two windows past the onset.
    """
    worst = {}
    for sign in (1, -1):
        times = []
        for phase in range(MONITOR_PHASES):
            onset = MONITOR_WINDOW_US * (1 + (phase + 0.5) / MONITOR_PHASES)
            stop = lock_us + onset + 2 * MONITOR_WINDOW_US + 1
            run = loop_model("run", params, "--stop-us", "%.6f" % stop,
                             "--freq-error", "%g:%.6f" % (sign * MONITOR_ERROR_PCT, onset))
            if "freq_flag_us" in run:
                times.append(run["freq_flag_us"])
            else:
                print("model bench: no freq_err within %.2f us of a %+g%% error at phase %d of %d"
                      % (stop - lock_us - onset, sign * MONITOR_ERROR_PCT, phase, MONITOR_PHASES), file=sys.stderr)
                times.append(stop - lock_us - onset)
        worst[sign] = max(times)
    locked = loop_model("run", params, "--stop-us", MONITOR_QUIET_US, "--clear-every", MONITOR_CLEAR)
    flags = figure(locked, "freq_flags", "monitor") + figure(locked, "phase_flags", "monitor")
    return worst[1], worst[-1], flags, figure(locked, "fcount", "monitor")


def bench():
    # make model-params wants the parameter file alone, with every block at the run's own temperature
    if os.environ.get("MODEL_PARAMS_ONLY") == "1":
        found = measure(side_by_side=1, passes=PARAMS_TRIAL_PASSES)
        write_parameters(bl.env("DIR"), found)
        print("model bench: parameter file only (MODEL_PARAMS_ONLY=1)", file=sys.stderr)
        report(found)
        return

    found, ends = measure_span()
    folder = bl.env("DIR")
    params = write_parameters(folder, found)
    files = [params] + [write_parameters(folder, end, temp=temp, name="params_%s.txt" % temperature_label(temp))
                        for temp, end in sorted(ends.items())]
    grid, table = found["grid"], found["table"]
    at_search = {band: blocks.interpolate(grid, freqs, found["vsearch"]) for band, freqs in table.items()}
    step = (at_search[0] - at_search[15]) / 15
    turns = {band: turn_over(grid, freqs) for band, freqs in table.items()}

    # cold start
    cold = loop_model("run", params)
    peaks = [(figure(cold, "vctrl_peak_v", "cold"), turns[int(figure(cold, "band", "cold"))])]
    bl.emit("cold_lock_us", figure(cold, "cold_lock_us", "cold"))
    bl.emit("cold_band", figure(cold, "band", "cold"))

    # relock after a gap, eight phases against clk_ctl
    relocks = []
    for phase in range(GAP_PHASES):
        start = GAP_AT_US + phase * T_CLK * 1e6 / GAP_PHASES
        gap = loop_model("run", params, "--gap", "%.6f:%g" % (start, GAP_US))
        relocks.append(figure(gap, "relock_us", "relock"))
    bl.emit("relock_us", max(relocks))
    bl.emit("relock_best_us", min(relocks))

    # linear loop at the lock points
    linear = loop_model("linear", params)
    bl.emit("phase_margin_deg", figure(linear, "phase_margin_deg", "linear"))
    bl.emit("phase_margin_band", figure(linear, "phase_margin_band", "linear"))
    bl.emit("bandwidth_mhz", figure(linear, "bandwidth_mhz", "linear"))
    bl.emit("bandwidth_band", figure(linear, "bandwidth_band", "linear"))
    bl.emit("kvco_margin_band_mhz_v", figure(linear, "kvco_mhz_v_margin_band", "linear"))
    bl.emit("icp_margin_band_ua", figure(linear, "icp_ua_margin_band", "linear"))

    # targets beyond the bank
    failures = 0
    for target in (at_search[0] + step, at_search[15] - step):
        failures += only_cal_fail(loop_model("run", params, "--target-hz", "%.9g" % target))
    bl.emit("out_of_bank_failures", failures)

    # a long locked run
    locked = loop_model("run", params, "--stop-us", LOCKED_RUN_US)
    bl.emit("locked_wide_reads", figure(locked, "wide_reads_after_lock", "locked"))

    # frequency and phase monitors
    runs = len(model_cpu)
    high, low, flags, count = monitor(params, figure(cold, "cold_lock_us", "cold"))
    bl.emit("monitor_detect_us", max(high, low))
    bl.emit("monitor_detect_high_us", high)
    bl.emit("monitor_detect_low_us", low)
    bl.emit("monitor_false_flags", flags)
    bl.emit("monitor_locked_count", count)
    print("cpu loop_model, monitor, %d runs: %.1f s" % (len(model_cpu) - runs, sum(model_cpu[runs:])),
          file=sys.stderr)

    # targets over two band steps
    outside, unlocked, distance = 0, 0, 0.0
    for index in range(SWEEP_TARGETS):
        target = blocks.F_TARGET + (index / (SWEEP_TARGETS - 1) - 0.5) * SWEEP_STEPS * step
        run = loop_model("run", params, "--target-hz", "%.9g" % target)
        if run.get("lock") != 1 or "vctrl_peak_v" not in run:
            unlocked += 1
            continue
        vctrl = figure(run, "vctrl_final_v", "sweep")
        outside += not blocks.WINDOW[0] <= vctrl <= blocks.WINDOW[1]
        distance = max(distance, abs(vctrl - 0.5 * sum(blocks.WINDOW)))
        peaks.append((run["vctrl_peak_v"], turns[int(figure(run, "band", "sweep"))]))
    bl.emit("sweep_targets", SWEEP_TARGETS)
    bl.emit("sweep_unlocked", unlocked)
    bl.emit("sweep_outside_window", outside)
    bl.emit("sweep_centre_distance_v", distance)
    bl.emit("vctrl_peak_v", max(peak for peak, _ in peaks))
    bl.emit("turn_over_margin_v", min(turn - peak for peak, turn in peaks))

    # band decision with the oscillator just above and just below the target
    band = int(figure(cold, "band", "cold"))
    if band == 0:
        raise bl.BenchError("the nominal target lies in band 0, so no decision below it can be checked")
    fast = at_search[band] / (1 + DECISION_SHARE)
    slow = at_search[band] / (1 - DECISION_SHARE)
    decisions = [int(figure(loop_model("run", params, "--target-hz", "%.9g" % target), "band", "decision"))
                 for target in (fast, slow)]
    bl.emit("decision_opposite", 1 if decisions == [band, band - 1] else 0)
    low, high = fast, slow
    for _ in range(DECISION_SPLITS):
        middle = 0.5 * (low + high)
        if figure(loop_model("run", params, "--target-hz", "%.9g" % middle), "band", "decision") == band:
            low = middle
        else:
            high = middle
    bl.emit("decision_threshold_pct", (at_search[band] / (0.5 * (low + high)) - 1) * 100)

    # held code over temperature, with the files of both ends
    runs = len(model_cpu)
    held_spans(files)
    print("cpu loop_model, held spans, %d runs: %.1f s" % (len(model_cpu) - runs, sum(model_cpu[runs:])),
          file=sys.stderr)
    for temp, end in sorted(ends.items()):
        label = temperature_label(temp)
        bl.emit("pump_clamp_v_%s" % label, end["clamp"])
        bl.emit("filter_r1_kohm_%s" % label, end["filter"]["r1"] / 1e3)

    jitter.estimate(found, params, loop_model)
    report(found)


def report(found):
    """Figures behind the parameter file, for the design review."""
    if found["fit_error"] is not None:
        bl.emit("tuning_fit_error_mhz", found["fit_error"] / 1e6)
    bl.emit("tuning_drift_ppm_k", found["drift"])
    if found["drift_spread"] is not None:
        bl.emit("drift_window_spread_mhz", found["drift_spread"] / 1e6)
    bl.emit("operating_band", found["band"])
    bl.emit("operating_vctrl_v", found["vctrl"])
    bl.emit("vctrl_port_ff", found["port"] * 1e15)
    values = found["filter"]
    bl.emit("filter_r1_kohm", values["r1"] / 1e3)
    bl.emit("filter_c1_pf", values["c1"] * 1e12)
    bl.emit("filter_c2_pf", values["c2"] * 1e12)
    bl.emit("filter_r3_kohm", values["r3"] / 1e3)
    bl.emit("filter_c3_pf", values["c3"] * 1e12)
    bl.emit("filter_fit_error_pct", found["filter_error"] * 100)
    bl.emit("pump_clamp_v", found["clamp"])
    bl.emit("vsearch_v", found["vsearch"])
    bl.emit("hold_kohm", found["hold_ohm"] / 1e3)
    bl.emit("vsearch_vint_v", found["vsearch_vint"])
    bl.emit("hold_vint_kohm", found["hold_vint_ohm"] / 1e3)
    detector = found["detector"]
    bl.emit("pfd_offset_ps", detector["offset"] * 1e12)
    bl.emit("pfd_reset_ps", detector["reset"] * 1e12)
    bl.emit("pfd_width_asymmetry_ps", detector["asymmetry"] * 1e12)
    bl.emit("comparator_up_ps", detector["up"] * 1e12)
    bl.emit("comparator_dn_ps", detector["dn"] * 1e12)
    fb, half = found["latencies"]
    bl.emit("divider_latency_fb_ns", fb * 1e9)
    bl.emit("divider_latency_fb_half_ns", half * 1e9)
    for name, seconds in blocks.cpu_log:
        print("cpu %s: %.1f s" % (name, seconds), file=sys.stderr)
    print("cpu loop_model, %d runs: %.1f s" % (len(model_cpu), sum(model_cpu)), file=sys.stderr)
    bl.emit("cpu_s", sum(seconds for _, seconds in blocks.cpu_log) + sum(model_cpu))


if __name__ == "__main__":
    bl.main(bench)
