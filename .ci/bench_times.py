#!/usr/bin/env python3
import json
import os
import re
import sys

FIGURE = re.compile(r"\s*cpu_s\s*=\s*(\S+)\s*$")


def runs(folder):
    for path, _, files in os.walk(folder):
        if "command.log" in files:
            yield path


def cpu_seconds(log):
    """The last cpu_s figure of a run's log, or None when the bench printed none."""
    value = None
    with open(log, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                value = float(match.group(1))
    return value


def wall_seconds(path):
    """From the first file that the bench wrote in a folder of its own to the end of command.log.

    signoff writes command.log.cmd before a queued run starts, so that file only stands in when
    the bench made no folder.
    """
    starts = []
    for entry in os.scandir(path):
        if entry.is_dir():
            for folder, _, files in os.walk(entry.path):
                starts += [os.path.getmtime(os.path.join(folder, name)) for name in files]
    if not starts:
        start = os.path.join(path, "command.log.cmd")
        if not os.path.exists(start):
            return None
        starts.append(os.path.getmtime(start))
    return os.path.getmtime(os.path.join(path, "command.log")) - min(starts)


def main():
    name = sys.argv[1] if len(sys.argv) > 1 else "rambist"
    folder = os.path.join("build", "signoff", name)
    if not os.path.isdir(folder):
        print("bench_times: no folder %s" % folder, file=sys.stderr)
        return 1

    rows = []
    for path in runs(folder):
        try:
            cpu = cpu_seconds(os.path.join(path, "command.log"))
        except ValueError as error:
            print("bench_times: %s: %s" % (path, error), file=sys.stderr)
            return 1
        rows.append((cpu, wall_seconds(path), os.path.relpath(path, folder)))
    if not rows:
        print("bench_times: no bench runs under %s" % folder, file=sys.stderr)
        return 1

    # LONGEST FIRST
    rows.sort(key=lambda row: (row[0] is None, -(row[0] or 0.0), -(row[1] or 0.0)))
    print("Bench runs in %s, longest CPU time first (minutes)" % folder)
    print("%8s %8s  %s" % ("cpu", "wall", "run"))
    for cpu, wall, label in rows:
        print("%8s %8s  %s" % ("-" if cpu is None else "%.1f" % (cpu / 60),
                               "-" if wall is None else "%.1f" % (wall / 60), label))

    # TOTALS
    timed = [cpu for cpu, _, _ in rows if cpu is not None]
    print("CPU time of the runs with cpu_s (%d): %.1f minutes" % (len(timed), sum(timed) / 60))
    missing = len(rows) - len(timed)
    if missing:
        print("Runs without cpu_s, left out of the sum: %d" % missing)
    report = os.path.join(folder, "report.json")
    if os.path.exists(report):
        with open(report) as handle:
            checks = json.load(handle).get("checks", {})
        seconds = sum(check.get("seconds", 0.0) for check in checks.values())
        print("signoff's checks took %.1f minutes of wall time" % (seconds / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main())
