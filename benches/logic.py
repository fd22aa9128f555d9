#!/usr/bin/env python3
import glob
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib as bl

LOGIC_BENCH = os.path.join(bl.ROOT, "build/bin/logic_bench")
RESET_TEST = os.path.join(bl.ROOT, "tests/logic/reset_tb.sv")
CASES = os.path.join(bl.ROOT, "tests/cases")


def figure(text, name, source):
    """The single line NAME = integer in a tool's output."""
    found = re.findall(r"^%s = (\d+)$" % name, text, re.MULTILINE)
    if len(found) != 1:
        raise bl.BenchError("%s printed %d lines of %s" % (source, len(found), name))
    return int(found[0])


# ICARUS RESET TEST

def reset_test(folder):
    sources = sorted(glob.glob(os.path.join(bl.ROOT, "rtl/*.sv")))
    if not sources or not os.path.exists(RESET_TEST):
        raise bl.BenchError("the reset test or the RTL is missing")
    program = os.path.join(folder, "reset_tb.vvp")
    log = os.path.join(folder, "reset_tb.log")
    with open(log, "w") as out:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", program, RESET_TEST] + sources,
                                  stdout=out, stderr=subprocess.STDOUT, timeout=600)
        if compiled.returncode != 0:
            raise bl.BenchError("iverilog failed, see %s" % log)
        ran = subprocess.run(["vvp", "-n", program], stdout=subprocess.PIPE, stderr=out, text=True,
                             timeout=600)
        out.write(ran.stdout)
    if ran.returncode != 0:
        raise bl.BenchError("vvp failed, see %s" % log)
    return figure(ran.stdout, "reset_unknown_outputs", "the reset test")


# CASES ON THE MODEL

def cases(folder):
    if not os.access(LOGIC_BENCH, os.X_OK):
        raise bl.BenchError("%s is missing: run make all first" % LOGIC_BENCH)
    files = sorted(glob.glob(os.path.join(CASES, "*.case")))
    if not files:
        raise bl.BenchError("no case files in %s" % CASES)
    ran = subprocess.run([LOGIC_BENCH] + files, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         timeout=1800)
    with open(os.path.join(folder, "logic_bench.log"), "w") as out:
        out.write(ran.stdout)
    sys.stderr.write(ran.stdout)

    # Failed checks are figures; a case that could not run stops the bench
    if ran.returncode not in (0, 1):
        raise bl.BenchError("logic_bench could not run every case (exit %d)" % ran.returncode)
    count = figure(ran.stdout, "cases", "logic_bench")
    if count != len(files):
        raise bl.BenchError("logic_bench ran %d of %d cases" % (count, len(files)))
    return figure(ran.stdout, "failures", "logic_bench"), count


def bench():
    folder = bl.workdir("logic")
    unknown = reset_test(folder)
    failures, count = cases(folder)
    bl.emit("reset_unknown_outputs", unknown)
    bl.emit("failures", failures)
    bl.emit("cases", count)


if __name__ == "__main__":
    bl.main(bench)
