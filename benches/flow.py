#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl

FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
CONFIG = os.path.join(bl.ROOT, "flow/config.mk")
DESIGN = "sky130hd/pll_ctl/base"
CORNERS = ("slow", "fast")
NUMBER = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"


def run_folder():
    """A fresh WORK_HOME, under signoff's run folder or else build/flow."""
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(bl.ROOT, "build")
    folder = os.path.join(base, "flow")
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    return folder


def read(path):
    if not os.path.isfile(path):
        raise bl.BenchError("%s is missing" % path)
    with open(path, errors="replace") as handle:
        return handle.read()


# STOCK FLOW

def run_flow(folder):
    # yosys-abc hangs under a long TMPDIR, so the flow gets /tmp
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", os.path.join(FLOW_HOME, "Makefile"), "DESIGN_CONFIG=" + CONFIG,
               "WORK_HOME=" + folder, "finish"]
    log = os.path.join(folder, "make.log")
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=out, stderr=subprocess.STDOUT)
        returncode, seconds = bl.wait(process)
    print("flow: make finish exit %d, %.0f s CPU, log in %s" % (returncode, seconds, log), file=sys.stderr)
    if returncode != 0:
        tail = read(log).splitlines()[-20:]
        sys.stderr.write("".join("flow: " + line + "\n" for line in tail))
    return returncode


# FIGURES FROM THE REPORTS

def corner_libraries(folder):
    """Each corner's Liberty as the final report step read it."""
    text = read(os.path.join(folder, "logs", DESIGN, "6_report.log"))
    libraries = dict(re.findall(r"^read_liberty -corner (\S+) (\S+)$", text, re.MULTILINE))
    for corner in CORNERS:
        if corner not in libraries:
            raise bl.BenchError("the final report step read no Liberty for corner %s" % corner)
        print("flow: corner %s from %s" % (corner, os.path.basename(libraries[corner])), file=sys.stderr)


def slacks(folder):
    """Worst setup and hold slack over both corners, from the per-corner report of the final step."""
    text = read(os.path.join(folder, "reports", DESIGN, "6_flow_slack.rpt"))
    found = {}
    for corner, check, value in re.findall(r"^(\S+) (setup|hold) (\S+)$", text, re.MULTILINE):
        if not re.fullmatch(NUMBER, value):
            raise bl.BenchError("no %s path was timed at corner %s" % (check, corner))
        found[(corner, check)] = float(value)
    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in CORNERS if (corner, check) not in found]
        if missing:
            raise bl.BenchError("the slack report has no %s slack at %s" % (check, ", ".join(missing)))
        for corner in CORNERS:
            print("flow: %s slack %.3f ns at %s" % (check, found[(corner, check)], corner), file=sys.stderr)
        worst[check] = min(found[(corner, check)] for corner in CORNERS)
    return worst


def route_violations(folder):
    """Design-rule violations left by the detailed router, from its own metrics."""
    metrics = json.loads(read(os.path.join(folder, "logs", DESIGN, "5_2_route.json")))
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, (int, float)):
        raise bl.BenchError("5_2_route.json has no detailedroute__route__drc_errors")
    return int(value)


def derate_pct(folder):
    """Smallest derate on cell and net delays, early and late, clock and data, in the SDC as timed.

    A line that names no type, path or edge applies to every one of them. Derates on single
    instances or cells are left out, because they cannot lower the derate anywhere else.
    """
    text = read(os.path.join(folder, "reports", DESIGN, "6_flow_timed.sdc"))
    factors = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if "[" in line:
            continue
        flags = [word[1:] for word in words[1:] if word.startswith("-")]
        if "cell_check" in flags and "cell_delay" not in flags and "net_delay" not in flags:
            continue
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(values) != 1:
            raise bl.BenchError("unreadable derate line: %s" % line)
        kinds = [kind for kind in ("cell_delay", "net_delay") if kind in flags] or ["cell_delay", "net_delay"]
        paths = [path for path in ("clock", "data") if path in flags] or ["clock", "data"]
        edges = [edge for edge in ("rise", "fall") if edge in flags] or ["rise", "fall"]
        sides = [side for side in ("early", "late") if side in flags]
        for side in sides:
            for kind in kinds:
                for path in paths:
                    for edge in edges:
                        factors[(side, kind, path, edge)] = float(values[0])
    percents = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("clock", "data"):
                for edge in ("rise", "fall"):
                    if (side, kind, path, edge) not in factors:
                        raise bl.BenchError("the SDC as timed has no %s %s derate on %s %s" % (side, kind, path, edge))
                    factor = factors[(side, kind, path, edge)]
                    percents.append(100 * (factor - 1) if side == "late" else 100 * (1 - factor))
    return round(min(percents), 4)


def bench():
    folder = run_folder()
    returncode = run_flow(folder)

    # Every figure whose report reads is printed, and a missing one fails the bench
    missing = []
    try:
        corner_libraries(folder)
        worst = slacks(folder)
        bl.emit("setup_slack_ns", worst["setup"])
        bl.emit("hold_slack_ns", worst["hold"])
    except (bl.BenchError, OSError, ValueError) as error:
        print("flow: %s" % error, file=sys.stderr)
        missing += ["setup_slack_ns", "hold_slack_ns"]
    for name, reader in (("route_violations", route_violations), ("derate_pct", derate_pct)):
        try:
            value = reader(folder)
        except (bl.BenchError, OSError, ValueError) as error:
            print("flow: %s" % error, file=sys.stderr)
            missing.append(name)
            continue
        bl.emit(name, value)

    if returncode != 0:
        raise bl.BenchError("the flow stopped with exit %d, see make.log" % returncode)
    if missing:
        raise bl.BenchError("no figure for %s" % ", ".join(missing))


if __name__ == "__main__":
    bl.main(bench)
