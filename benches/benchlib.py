"""Shared plumbing for the command benches: decks, ngspice runs and figures."""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# The kit's cells as drawn, from their extraction (make kit-cells). The kit's plain netlist has
# no junction areas and no wiring, and its flops run faster there than the drawn cells do.
KIT_CELLS = os.path.join(ROOT, "build/kitcells/sky130_fd_sc_hd_drawn.spice")
MEASURE = os.path.join(ROOT, "build/bin/measure")

CONTROL_PRE = "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption noinit\n"

# Every simulation runs at this niceness except the loop bench's serial chain, the longest
# path of CI, so the chain keeps a whole core when runs outnumber the cores (doc/notes/ci-cost.md).
SIDE_NICE = 5


def ngspice_command(deck, nice=SIDE_NICE):
    """ngspice in batch mode at the given niceness; nice replaces itself with ngspice, so the pid is ngspice's."""
    return ["nice", "-n", str(nice), "ngspice", "-b", deck]


# KLU runs these transients about 15% faster with the same results. It breaks .noise, so
# only transient decks take it.
TRANSIENT_PRE = CONTROL_PRE + "option klu\n"


class BenchError(RuntimeError):
    pass


def env(name):
    value = os.environ.get("SIGNOFF_" + name)
    if value is None or value == "":
        raise BenchError("SIGNOFF_%s is not set: run the bench through signoff" % name)
    return value


CORNER = os.environ.get("SIGNOFF_CORNER", "")
VDD = float(os.environ.get("SIGNOFF_VDD", "nan"))
TEMP = float(os.environ.get("SIGNOFF_TEMP", "nan"))
SEED = os.environ.get("SIGNOFF_SEED", "")


def workdir(name):
    path = os.path.join(env("DIR"), name)
    os.makedirs(path, exist_ok=True)
    return path


ERROR_LINE = re.compile(r"\s*(Error|error:|.*[Tt]imestep too small|.*singular matrix)")


def write_deck(name, body, kit_cells=False):
    """NAME/deck.sp around BODY with the corner's header and netlist; returns the folder and the deck.

    BODY holds the devices and the .control block; paths written by wrdata are relative to the folder.
    """
    folder = workdir(name)
    lines = ["* %s" % name, ".include %s" % env("HEADER")]
    if kit_cells:
        if not os.path.exists(KIT_CELLS):
            raise BenchError("no %s: run make kit-cells" % KIT_CELLS)
        lines.append(".include %s" % KIT_CELLS)
    lines += [".include %s" % env("NETLIST"), body, ".end"]
    deck = os.path.join(folder, "deck.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return folder, deck


def wait(process):
    """Exit code and CPU seconds of one child, also while other runs of this bench go on beside it.

    There is no time-out here: signoff limits every run of a bench, and a wall-clock limit of
    our own would fail a slower machine that signoff lets finish.
    """
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def check_log(folder, returncode):
    """A non-zero exit or an error line in FOLDER/ngspice.log stops the bench."""
    text = open(os.path.join(folder, "ngspice.log"), errors="replace").read()
    bad = [line for line in text.splitlines() if ERROR_LINE.match(line)]
    if returncode != 0 or bad:
        raise BenchError("ngspice failed in %s: %s" % (folder, (bad or ["exit %d" % returncode])[0]))


def run(name, body, kit_cells=False):
    """Write NAME/deck.sp around BODY, run it, record its CPU time and return its folder."""
    folder, deck = write_deck(name, body, kit_cells)
    with open(os.path.join(folder, "ngspice.log"), "w") as out:
        process = subprocess.Popen(ngspice_command(deck), cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        returncode, seconds = wait(process)
    with open(os.path.join(folder, "cpu_s.txt"), "w") as handle:
        handle.write("%.2f\n" % seconds)
    check_log(folder, returncode)
    return folder


def run_cpu(folder):
    """CPU seconds of the ngspice run in a folder that run() made."""
    with open(os.path.join(folder, "cpu_s.txt")) as handle:
        return float(handle.read())


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    if not os.path.exists(path):
        raise BenchError("no output file %s" % path)
    with open(path) as handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if len(fields) != len(names):
                raise BenchError("%s:%d: %d fields, %d names" % (path, number, len(fields), len(names)))
            for name, field in zip(names, fields):
                columns[name].append(float(field))
    if not names or not columns[names[0]]:
        raise BenchError("empty table %s" % path)
    return columns


def measure(*args):
    """Run the C++ measurement tool and return the figures it printed as name = value."""
    if not os.path.exists(MEASURE):
        raise BenchError("%s is missing: run make first" % MEASURE)
    result = subprocess.run([MEASURE] + [str(a) for a in args], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("measure %s: %s" % (" ".join(map(str, args)), result.stderr.strip()))
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise BenchError("measure printed an unparsed line: %r" % line)
        figures[match.group(1)] = float(match.group(2))
    return figures


def edge_times(wave, column, level, start=None, stop=None, falling=False):
    """Crossing times of a column through level, from the measurement tool."""
    args = ["edges", wave, column, "--level", level]
    if start is not None:
        args += ["--from", start]
    if stop is not None:
        args += ["--to", stop]
    if falling:
        args.append("--falling")
    figures = measure(*args)
    return [figures["edge_%d" % index] for index in range(int(figures["count"]))]


def emit(name, value, digits=6):
    """Print one figure for signoff; a value that is not finite stops the bench."""
    if value is None or not math.isfinite(value):
        raise BenchError("figure %s has no finite value (%r)" % (name, value))
    print("%s = %.*g" % (name, digits, value))
    sys.stdout.flush()


def cpu_seconds():
    """CPU time of this bench and every simulation and measurement it has waited for."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(body):
    """Run a bench's main function and exit non-zero on any failure.

    cpu_s is printed last, also after a failure, so that CI can list what each run cost.
    """
    try:
        body()
    except (BenchError, OSError, ValueError) as error:
        print("bench failed: %s" % error, file=sys.stderr)
        print("cpu_s = %.1f" % cpu_seconds())
        sys.exit(1)
    emit("cpu_s", cpu_seconds(), 5)
