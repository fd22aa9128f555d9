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
        self.assertEqual([row[1] for row in rows[:3]], ["1s", "0s", "1s"])
        self.assertGreater(float(rows[1][0]), 0)
        self.assertAlmostEqual(float(rows[2][0]), armed, delta=1e-15)
        band = [row for row in rows if row[2:7] == ["0s", "0s", "0s", "1s", "1s"]]
        self.assertEqual(len(band), 1)
        self.assertEqual("".join(state[0] for state in band[0][7:]), "00001011")
        control = [row for row in rows if row[2:7] == ["0s", "0s", "0s", "0s", "1s"]]
        self.assertEqual("".join(state[0] for state in control[0][7:]), "00000100")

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


class Comparison(unittest.TestCase):
    """A run released at 18.8 ns and a model released at 0.68 us, both 720 ps after a reference edge.

    The model differs from the run by +30 ps in cycle 2 and by -45 ps in cycle 4.
    """

    RUN = [929.0, 950.0, 910.0, 868.0, 828.0]
    MODEL = [929.0, 980.0, 910.0, 823.0, 828.0, 790.0, 752.0]

    def points(self, errors, release):
        first = release - 720e-12
        return [(first + k * loop.T_REF, error * 1e-12) for k, error in enumerate(errors)]

    def cycles(self, errors, release):
        return loop.by_cycle(self.points(errors, release), release, "test")

    def test_worst_difference_both_orders(self):
        run = self.cycles(self.RUN, 18.8e-9)
        modelled = self.cycles(self.MODEL, 0.68e-6)
        difference, cycle = loop.step_difference(run, modelled)
        self.assertAlmostEqual(difference * 1e12, -45.0, delta=1e-6)
        self.assertEqual(cycle, 4)
        swapped = [929.0, 995.0, 910.0, 838.0, 828.0]
        difference, cycle = loop.step_difference(run, self.cycles(swapped, 0.68e-6))
        self.assertAlmostEqual(difference * 1e12, 45.0, delta=1e-6)
        self.assertEqual(cycle, 2)
        reversed_model = self.cycles([929.0, 905.0, 910.0, 898.0, 828.0], 0.68e-6)
        difference, cycle = loop.step_difference(run, reversed_model)
        self.assertAlmostEqual(difference * 1e12, -45.0, delta=1e-6)
        self.assertEqual(cycle, 2)

    def test_cycles_by_reference_edge(self):
        cycles = self.cycles(self.RUN, 18.8e-9)
        self.assertEqual(sorted(cycles), [1, 2, 3, 4, 5])
        late = loop.by_cycle(self.points(self.RUN, 18.8e-9)[2:], 18.8e-9, "test")
        self.assertEqual(sorted(late), [3, 4, 5])
        self.assertAlmostEqual(late[3] * 1e12, 910.0, delta=1e-6)

    def test_missing_cycles_fail(self):
        run = self.cycles(self.RUN, 18.8e-9)
        short = self.cycles(self.MODEL[:4], 0.68e-6)
        with self.assertRaises(bl.BenchError):
            loop.step_difference(run, short)
        gap = loop.by_cycle([p for k, p in enumerate(self.points(self.MODEL, 0.68e-6)) if k != 2], 0.68e-6, "test")
        with self.assertRaises(bl.BenchError):
            loop.step_difference(run, gap)
        with self.assertRaises(bl.BenchError):
            loop.step_difference(gap, self.cycles(self.MODEL, 0.68e-6))
        late = loop.by_cycle(self.points(self.RUN, 18.8e-9)[1:], 18.8e-9, "test")
        with self.assertRaises(bl.BenchError):
            loop.step_difference(late, self.cycles(self.MODEL, 0.68e-6))
        with self.assertRaises(bl.BenchError):
            loop.step_difference({}, self.cycles(self.MODEL, 0.68e-6))

    def test_two_errors_in_a_cycle_fail(self):
        points = self.points(self.RUN, 18.8e-9)
        with self.assertRaises(bl.BenchError):
            loop.by_cycle(points + [(points[2][0] + 1e-9, 0.0)], 18.8e-9, "test")
        with self.assertRaises(bl.BenchError):
            loop.by_cycle(points, 18.8e-9 + 2 * loop.T_REF, "test")

    def test_dumps(self):
        folder = tempfile.mkdtemp()
        try:
            run = os.path.join(folder, "phase.txt")
            with open(run, "w") as handle:
                handle.write("1.9e-08 929.5\n2.55e-08 950.25\n")
            points = loop.read_cycles(run)
            self.assertEqual([time for time, _ in points], [1.9e-08, 2.55e-08])
            self.assertAlmostEqual(points[0][1] * 1e12, 929.5, delta=1e-9)
            self.assertAlmostEqual(points[1][1] * 1e12, 950.25, delta=1e-9)
            modelled = os.path.join(folder, "model.txt")
            with open(modelled, "w") as handle:
                handle.write("time_s phase_error_s vctrl_v band lock wide\n"
                             "6.8e-07 9.29e-10 0.817 7 0 1\n6.864e-07 9.5e-10 1.1 7 1 0\n")
            self.assertEqual(loop.read_model_cycles(modelled), [(6.8e-07, 9.29e-10, False),
                                                               (6.864e-07, 9.5e-10, True)])
            for text in ("1.9e-08 929.5\n2.55e-08\n", "1.9e-08 929.5 3\n", "1.9e-08 nine\n"):
                with open(run, "w") as handle:
                    handle.write(text)
                with self.assertRaises(bl.BenchError):
                    loop.read_cycles(run)
            for text in ("6.8e-07 9.29e-10 0.817 7 0 1\n",
                         "time_s phase_error_s vctrl_v band lock wide\n6.8e-07 9.29e-10 0.817 7 0\n",
                         "time_s phase_error_s vctrl_v band lock wide\n6.8e-07 x 0.817 7 0 1\n"):
                with open(modelled, "w") as handle:
                    handle.write(text)
                with self.assertRaises(bl.BenchError):
                    loop.read_model_cycles(modelled)
        finally:
            shutil.rmtree(folder)

    def test_after_flag(self):
        count = loop.AFTER_LOCK_CYCLES
        settled = [0.0] * 10 + [20.0 - 10.0 * k / count for k in range(count - 32)] + [10.0 + (k % 2) for k in range(32)]
        slope, wander = loop.after_flag(settled, count)
        self.assertAlmostEqual(wander, 10.0 * 31 / count, delta=1e-9)
        self.assertLess(abs(slope), 0.05)
        with self.assertRaises(loop.bl.BenchError):
            loop.after_flag(settled, count - 1)
        with self.assertRaises(loop.bl.BenchError):
            loop.after_flag(settled[:count], count + 1)
        drifting = settled[:-32] + [10.0 + 0.1 * k for k in range(32)]
        with self.assertRaises(loop.bl.BenchError):
            loop.after_flag(drifting, count)

    def test_window_slope(self):
        self.assertAlmostEqual(loop.window_slope([10.0 + 0.25 * k for k in range(32)]), 0.25, delta=1e-12)
        self.assertAlmostEqual(loop.window_slope([10.0 - 0.5 * k + (k % 2) for k in range(32)]), -0.5, delta=0.01)
        with self.assertRaises(bl.BenchError):
            loop.window_slope([1.0])


class OutputStage(unittest.TestCase):
    DIV8 = """* a counter
.subckt div8 clk div_rst fb fb_half vdd vss
xstage0 clk stage3 rst_b vss vss vdd vdd stage0_n stage0 sky130_fd_sc_hd__dfrbp_1
xfb_out stage0_n div_rst
+ fb vdd vss div8_fb_out $ buffered
xhalf_gate half_n div_rst vss vss vdd vdd fb_half sky130_fd_sc_hd__nor2_1
.ends div8
.subckt div8_fb_out fb_n div_rst fb vdd vss
xfb_gate fb_n div_rst vss vss vdd vdd fb_gated sky130_fd_sc_hd__nor2_1
.ends div8_fb_out
.subckt other a fb
xfb_c stage0_n vss vss vdd vdd fb sky130_fd_sc_hd__nor2_2
xfb_d stage0_n vss vss vdd vdd fb sky130_fd_sc_hd__nor2_2
.ends other
"""

    def test_stage_between_stage0_n_and_fb(self):
        lines = loop.subcircuit(self.DIV8, "div8")
        self.assertEqual(len(lines), 3)
        self.assertEqual(loop.fb_stage(lines), "div8_fb_out")
        gate = ["xfb stage0_n div_rst vss vss vdd vdd fb sky130_fd_sc_hd__nor2_2"]
        self.assertEqual(loop.fb_stage(gate), "sky130_fd_sc_hd__nor2_2")

    def test_no_single_stage_fails(self):
        with self.assertRaises(bl.BenchError):
            loop.fb_stage(loop.subcircuit(self.DIV8, "other"))
        with self.assertRaises(bl.BenchError):
            loop.fb_stage(loop.subcircuit(self.DIV8, "div8_fb_out"))
        with self.assertRaises(bl.BenchError):
            loop.subcircuit(self.DIV8, "div16")


class Divider(unittest.TestCase):
    """A synthetic release: div_rst falls at 5.05 ns, fb rises 0.2 ns later and again one grid
    period after a 0.25 ns grid latency, on an oscillator exactly at the target. stage0_n
    leads fb by 40 ps."""

    RELEASE = 5.05e-9
    FIRST = 0.2e-9
    GRID = 0.25e-9
    GATE = 40e-12

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.table = os.path.join(self.folder, "early.txt")
        second = self.RELEASE + self.GRID + loop.DIVIDE / loop.F_TARGET
        with open(self.table, "w") as handle:
            handle.write("time v(xdut.fb) v(div_rst) osc v(xdut.xdiv8.stage0_n)\n")
            for k in range(16000):
                t = k * 1e-12
                reset = min(1.8, max(0.0, 1.8 * (self.RELEASE + 50e-12 - t) / 100e-12))
                fb = 1.8 * (edge(t, self.RELEASE + self.FIRST) - edge(t, self.RELEASE + 3e-9) + edge(t, second))
                stage = 1.8 * (edge(t, self.RELEASE + 3e-9 - self.GATE) - edge(t, second - self.GATE))
                handle.write("%.6e %.6f %.6f %.6f %.6f\n"
                             % (t, fb, reset, math.sin(2 * math.pi * loop.F_TARGET * t), stage))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_latencies(self):
        release, first, grid = loop.divider_latencies(self.table)
        self.assertAlmostEqual(release, self.RELEASE, delta=1e-12)
        self.assertAlmostEqual(first, self.FIRST, delta=1e-12)
        self.assertAlmostEqual(grid, self.GRID, delta=2e-12)

    def test_grid_at_the_gate_input(self):
        self.assertAlmostEqual(loop.gate_grid(self.table, self.RELEASE), self.GRID - self.GATE, delta=2e-12)
        with self.assertRaises(bl.BenchError):
            loop.gate_grid(self.table, self.RELEASE + 7e-9)

    def test_stage_sharpness(self):
        # a 50 ps linear ramp falls from 90 to 10% in 40 ps
        expected = 2 * math.atanh(0.8) / (2 * math.pi / loop.DIVIDE * loop.F_TARGET * 40e-12)
        self.assertAlmostEqual(loop.stage_sharpness(self.table, self.RELEASE), expected, delta=0.02 * expected)
        with self.assertRaises(bl.BenchError):
            loop.stage_sharpness(self.table, self.RELEASE + 7e-9)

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
