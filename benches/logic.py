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
PENDING = os.path.join(bl.ROOT, "signoff/pending")
MISS_PREFIX = "case_"
CASE_LINE = re.compile(r"^(\S+)\s+(pass|FAIL)\s+\d+ checks, (\d+) failed", re.MULTILINE)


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
                                  stdout=out, stderr=subprocess.STDOUT)
        if compiled.returncode != 0:
            raise bl.BenchError("iverilog failed, see %s" % log)
        ran = subprocess.run(["vvp", "-n", program], stdout=subprocess.PIPE, stderr=out, text=True)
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
    ran = subprocess.run([LOGIC_BENCH] + files, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, "logic_bench.log"), "w") as out:
        out.write(ran.stdout)
    sys.stderr.write("".join("logic_bench: " + line + "\n" for line in ran.stdout.splitlines()))

    # Failed checks are figures; a case that could not run stops the bench
    if ran.returncode not in (0, 1):
        raise bl.BenchError("logic_bench could not run every case (exit %d)" % ran.returncode)
    count = figure(ran.stdout, "cases", "logic_bench")
    if count != len(files):
        raise bl.BenchError("logic_bench ran %d of %d cases" % (count, len(files)))
    total = figure(ran.stdout, "failures", "logic_bench")
    return case_lines(ran.stdout, files), total, count


def case_lines(text, files):
    """Failed checks by case name, from the line that logic_bench prints for each case."""
    failed = {}
    for match in CASE_LINE.finditer(text):
        failed[match.group(1)] = int(match.group(3)) if match.group(2) == "FAIL" else 0
    names = [os.path.splitext(os.path.basename(path))[0] for path in files]
    if sorted(failed) != sorted(names):
        raise bl.BenchError("logic_bench printed results for %d of %d cases" % (len(set(failed) & set(names)), len(names)))
    return failed


# LISTED MISSES

def listed_misses():
    """Cases that signoff/pending lists as known misses, under keys case_NAME."""
    misses = set()
    with open(PENDING) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].startswith(MISS_PREFIX):
                misses.add(words[0][len(MISS_PREFIX):])
    return misses


def bench():
    folder = bl.workdir("logic")
    unknown = reset_test(folder)
    failed, total, count = cases(folder)
    if sum(failed.values()) != total:
        raise bl.BenchError("logic_bench counted %d failed checks, its case lines %d" % (total, sum(failed.values())))

    # A listed miss does not count; one that passes again must leave the list.
    misses = listed_misses()
    unknown_misses = sorted(misses - set(failed))
    if unknown_misses:
        raise bl.BenchError("signoff/pending lists cases that do not exist: %s" % ", ".join(unknown_misses))
    failures = 0
    for name, checks in sorted(failed.items()):
        if name in misses and checks:
            print("logic: %s fails %d checks, a listed miss" % (name, checks), file=sys.stderr)
        elif name in misses:
            print("logic: %s passes but is listed as a miss in signoff/pending" % name, file=sys.stderr)
            failures += 1
        else:
            failures += checks

    bl.emit("reset_unknown_outputs", unknown)
    bl.emit("failures", failures)
    bl.emit("listed_misses", sum(1 for name in misses if failed[name]))
    bl.emit("cases", count)


if __name__ == "__main__":
    bl.main(bench)
