#!/usr/bin/env python3
import math
import os
import shutil
import sys
import tempfile
import unittest

os.environ.setdefault("SIGNOFF_VDD", "1.8")
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import benchlib as bl  # noqa: E402
import loop  # noqa: E402

# f = 4.9 GHz + 160 MHz/V v - 64 MHz/V^2 v^2: peak of 5.0 GHz at 1.25 V
PEAK_V = 1.25
LOCK_V = (1.6e8 - math.sqrt(1.6e8 ** 2 - 4 * 6.4e7 * (loop.F_TARGET - 4.9e9))) / (2 * 6.4e7)


def parabola(v):
    return 4.9e9 + 1.6e8 * v - 6.4e7 * v * v


def evaluate_function(text, v):
    """Evaluates the body of a generated .func the way ngspice reads its ternaries."""
    body = text[text.index("{") + 1:text.rindex("}")].replace("\n+ ", " ")
    branches = body.split(" : ")
    for branch in branches[:-1]:
        condition, term = branch.split(" ? ")
        if v < float(condition.split("<")[1]):
            return eval(term, {"v": v})
    return eval(branches[-1], {"v": v})


class Table(unittest.TestCase):
    def setUp(self):
        self.levels = [0.0, 0.15, 0.3, 0.45, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.65, 1.8]
        self.pieces = loop.spline(self.levels, [parabola(v) for v in self.levels])

    def test_knots_and_lock_point(self):
        for v in self.levels:
            self.assertAlmostEqual(loop.spline_value(self.pieces, v), parabola(v), delta=1.0)
        curve = {"vctrl": self.levels, "freq": [parabola(v) for v in self.levels]}
        self.assertAlmostEqual(loop.peak(self.pieces, curve), PEAK_V, delta=0.005)
        lock = loop.lock_point(self.pieces, PEAK_V)
        self.assertAlmostEqual(lock, LOCK_V, delta=0.001)
        slope = 1.6e8 - 2 * 6.4e7 * LOCK_V
        self.assertAlmostEqual(loop.spline_slope(self.pieces, lock) / slope, 1.0, delta=0.02)

    def test_gain_turns_over(self):
        self.assertGreater(loop.spline_slope(self.pieces, 1.0), 0)
        self.assertLess(loop.spline_slope(self.pieces, 1.5), 0)

    def test_deck_function_matches(self):
        text = loop.table_function("ftune", self.pieces)
        for v in (0.05, 0.62, 0.817, 1.26, 1.7):
            self.assertAlmostEqual(evaluate_function(text, v), loop.spline_value(self.pieces, v), delta=1.0)

    def test_bad_tables(self):
        with self.assertRaises(bl.BenchError):
            loop.spline([0.0, 0.5, 0.5, 1.0], [1.0, 2.0, 3.0, 4.0])
        high = loop.spline(self.levels, [parabola(v) + 1e9 for v in self.levels])
        with self.assertRaises(bl.BenchError):
            loop.lock_point(high, PEAK_V)


class Settling(unittest.TestCase):
    def test_settled_cycle(self):
        errors = [100.0, 50.0, 20.0, 8.0, 3.0, 5.0, 2.0, 4.0]
        self.assertEqual(loop.settled_cycle(errors, 10.0), 4)
        self.assertEqual(loop.settled_cycle([-e for e in errors], 10.0), 4)
        self.assertEqual(loop.settled_cycle([0.0, 30.0, 0.0, 30.0], 10.0), 4)
        self.assertEqual(loop.settled_cycle([1.0, 2.0, 1.5], 10.0), 1)

    def test_oscillator_cycles(self):
        period = 200e-12
        crossings = [k * period for k in range(10)]
        self.assertAlmostEqual(loop.oscillator_cycles(crossings, 2.25 * period), 2.25)
        with self.assertRaises(bl.BenchError):
            loop.oscillator_cycles(crossings, 12 * period)

    def test_register_writes(self):
        text, armed = loop.register_writes(11)
        rows = [line.split() for line in text.splitlines()]
        times = [float(row[0]) for row in rows]
        self.assertEqual(times, sorted(times))
        self.assertEqual(rows[0][1], "0s")
        self.assertAlmostEqual(float(rows[1][0]), armed, delta=1e-15)
        band = [row for row in rows if row[2:6] == ["0s", "0s", "1s", "1s"]]
        self.assertEqual(len(band), 1)
        self.assertEqual("".join(state[0] for state in band[0][6:]), "00001011")
        control = [row for row in rows if row[2:6] == ["0s", "0s", "0s", "1s"]]
        self.assertEqual("".join(state[0] for state in control[0][6:]), "00000100")

    def test_read_errors_garbled(self):
        folder = tempfile.mkdtemp()
        try:
            path = os.path.join(folder, "phase.txt")
            with open(path, "w") as handle:
                handle.write("1e-9 10\n2e-9\n")
            with self.assertRaises(bl.BenchError):
                loop.read_errors(path)
        finally:
            shutil.rmtree(folder)


class Divider(unittest.TestCase):
    """A synthetic release: div_rst falls at 5.05 ns, fb rises 0.2 ns later and again one grid
    period after a 0.25 ns grid latency, on an oscillator exactly at the target."""

    RELEASE = 5.05e-9
    FIRST = 0.2e-9
    GRID = 0.25e-9

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.table = os.path.join(self.folder, "early.txt")
        second = self.RELEASE + self.GRID + loop.DIVIDE / loop.F_TARGET
        with open(self.table, "w") as handle:
            handle.write("time v(xdut.fb) v(div_rst) osc\n")
            for k in range(16000):
                t = k * 1e-12
                reset = min(1.8, max(0.0, 1.8 * (self.RELEASE + 50e-12 - t) / 100e-12))
                fb = 1.8 * (edge(t, self.RELEASE + self.FIRST) - edge(t, self.RELEASE + 3e-9) + edge(t, second))
                handle.write("%.6e %.6f %.6f %.6f\n" % (t, fb, reset, math.sin(2 * math.pi * loop.F_TARGET * t)))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_latencies(self):
        release, first, grid = loop.divider_latencies(self.table)
        self.assertAlmostEqual(release, self.RELEASE, delta=1e-12)
        self.assertAlmostEqual(first, self.FIRST, delta=1e-12)
        self.assertAlmostEqual(grid, self.GRID, delta=2e-12)

    def test_missing_column(self):
        with open(self.table) as handle:
            lines = [" ".join(line.split()[:3]) for line in handle]
        with open(self.table, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        with self.assertRaises(bl.BenchError):
            loop.divider_latencies(self.table)


def edge(t, at):
    """Rising ramp of 50 ps centred on at."""
    return min(1.0, max(0.0, (t - at) / 50e-12 + 0.5))


if __name__ == "__main__":
    unittest.main()
