#!/usr/bin/env python3

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl
import blocks
import model

KEYS = {"r1": "filter_r1_ohm", "c1": "filter_c1_f", "c2": "filter_c2_f", "r3": "filter_r3_ohm"}


def committed_file():
    path = model.parameter_file(bl.env("CORNER"), bl.TEMP)
    if not os.path.exists(path):
        raise bl.BenchError("%s is missing: make model-params writes it" % path)
    return path


def write_copy(lines, measured):
    """The committed file with the measured R1, C1, C2 and R3 in place of its own."""
    names = {key: name for name, key in KEYS.items()}
    out, replaced = [], set()
    for line in lines:
        key = line.split("=")[0].strip()
        if key in names:
            line = "%s = %.6g\n" % (key, measured[names[key]])
            replaced.add(key)
        out.append(line)
    if replaced != set(names):
        raise bl.BenchError("the parameter file lacks %s" % ", ".join(sorted(set(names) - replaced)))
    path = os.path.join(bl.env("DIR"), "params.txt")
    with open(path, "w") as handle:
        handle.write("# The committed parameter file with the loop filter measured by the filter bench.\n")
        handle.writelines(out)
    return path


def bench():
    source = committed_file()
    lines, values = model.read_parameter_file(source)
    if values.get("corner") != bl.env("CORNER"):
        raise bl.BenchError("%s is written for corner %s" % (source, values.get("corner")))
    grid, table = model.tuning_table(values)
    _, band, vctrl = model.operating_point(grid, table, values["pump_vsearch_v"][0])

    # OSCILLATOR PORT
    # Only the model bench's tuning run measures the vctrl port, so it is chosen here to give the
    # file's C3. C3 then stays the file's, and a slip in C3 alone does not show here. The fitted C3
    # does not grow by exactly the port (at ff, -40 C it grew by 20 fF less than 139 fF), so the
    # first guess from a run without the port is corrected by one secant step.
    bare, _ = blocks.filter_values(0.0, vctrl, name="filter_ac_bare")
    c3 = values["filter_c3_f"][0]
    port = c3 - bare["c3"]
    if port <= 0:
        raise bl.BenchError("the file's C3 of %.4g F is not above the filter's own %.4g F" % (c3, bare["c3"]))
    guess, _ = blocks.filter_values(port, vctrl, name="filter_ac_guess")
    port *= (c3 - bare["c3"]) / (guess["c3"] - bare["c3"])

    # FILTER IN THE FILE'S LOOP
    measured, error = blocks.filter_values(port, vctrl)
    params = write_copy(lines, measured)
    linear = model.loop_model("linear", params)

    difference = max(abs(measured[name] / values[key][0] - 1) for name, key in KEYS.items())
    bl.emit("operating_band", band)
    bl.emit("operating_vctrl_v", vctrl)
    bl.emit("vctrl_port_ff", port * 1e15)
    bl.emit("r1_kohm", measured["r1"] / 1e3)
    bl.emit("c1_pf", measured["c1"] * 1e12)
    bl.emit("c2_pf", measured["c2"] * 1e12)
    bl.emit("r3_kohm", measured["r3"] / 1e3)
    bl.emit("fit_error_pct", error * 100)
    bl.emit("params_difference_pct", difference * 100)
    bl.emit("linear_phase_margin_deg", model.figure(linear, "phase_margin_deg", "linear"))
    bl.emit("linear_bandwidth_mhz", model.figure(linear, "bandwidth_mhz", "linear"))


if __name__ == "__main__":
    bl.main(bench)
