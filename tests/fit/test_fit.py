import math
import os
import stat
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "benches"))
import benchlib as bl
import blocks
import model
import tracking


def sine(freq, step, stop, phase=0.0):
    time = [index * step for index in range(int(stop / step) + 1)]
    return time, [math.sin(2 * math.pi * freq * t + phase) for t in time]


class Tables(unittest.TestCase):
    def test_frequency_of_a_sine(self):
        for freq, phase in ((4.7e9, 0.0), (5.3e9, 1.0)):
            time, values = sine(freq, 4e-12, 3e-9, phase)
            found = blocks.frequency(time, values, 2e-9, 2.6e-9)
            self.assertAlmostEqual(found / freq, 1.0, delta=2e-4)

    def test_frequency_needs_crossings(self):
        time, values = sine(1e9, 4e-12, 3e-9)
        with self.assertRaises(bl.BenchError):
            blocks.frequency(time, values, 2e-9, 2.6e-9)
        with self.assertRaises(bl.BenchError):
            blocks.frequency(time, [0.5] * len(time), 0.0, 3e-9)

    def test_windows_tile_the_end_of_a_run(self):
        time, values = sine(5e9, 4e-12, 4e-9)
        found = blocks.windows({"time": time, "vdiff": values}, 4.0, 1.2)
        self.assertEqual(len(found), 2)
        for freq in found:
            self.assertAlmostEqual(freq / 5e9, 1.0, delta=2e-4)

    def test_crossing_direction(self):
        xs, ys = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 4.0, 2.0]
        self.assertAlmostEqual(blocks.crossing(xs, ys, 2.5), 1.5)
        self.assertAlmostEqual(blocks.crossing(xs, ys, 3.0, falling=True), 2.5)
        self.assertIsNone(blocks.crossing(xs, ys, 5.0))

    def test_interpolate_inside_only(self):
        self.assertAlmostEqual(blocks.interpolate([0.0, 1.0, 3.0], [1.0, 3.0, 7.0], 2.0), 5.0)
        with self.assertRaises(bl.BenchError):
            blocks.interpolate([0.0, 1.0], [0.0, 1.0], 1.5)

    def test_hold_path_level_and_resistance(self):
        # 900 ohm at 0.855 V, rising towards the supply as a gate's would
        levels = [0.75 + 0.025 * index for index in range(9)]
        currents = [(0.855 - v) / 900 * (1 - 2 * (v - 0.855)) for v in levels]
        level, ohms = blocks.hold_path(levels, currents, "vint")
        self.assertAlmostEqual(level, 0.855, delta=1e-9)
        self.assertAlmostEqual(ohms, 900, delta=1e-6)
        with self.assertRaises(bl.BenchError):
            blocks.hold_path(levels, [current + 2e-4 for current in currents], "vint")

    def test_least_squares(self):
        solution = blocks.least_squares([[1, 0], [0, 2], [1, 1]], [1, 4, 3])
        self.assertAlmostEqual(solution[0], 1.0)
        self.assertAlmostEqual(solution[1], 2.0)


class Tuning(unittest.TestCase):
    grid = [0.0, 0.5, 1.0, 1.8]

    def synthetic(self, band):
        return [(1e-20 * (4 + v) + 3e-22 * band * (1 + 0.1 * v) + 4e-24 * band * band) ** -0.5 for v in self.grid]

    def test_quadratic_in_code_recovers_other_bands(self):
        measured = {band: self.synthetic(band) for band in (0, 8, 15)}
        coefficients = blocks.quadratic_in_code(measured)
        for band in (3, 12):
            for fitted, exact in zip(blocks.code_table(coefficients, band), self.synthetic(band)):
                self.assertAlmostEqual(fitted / exact, 1.0, delta=1e-9)

    def test_quadratic_in_code_needs_three_bands(self):
        with self.assertRaises(bl.BenchError):
            blocks.quadratic_in_code({0: self.synthetic(0), 15: self.synthetic(15)})

    def test_grid_holds_vsearch(self):
        grid = blocks.tuning_grid(1.8, 0.8546)
        self.assertIn(0.8546, grid)
        self.assertEqual(grid[0], 0.0)
        self.assertEqual(grid[-1], 1.8)
        self.assertEqual(grid, sorted(set(grid)))
        self.assertNotIn(0.65, blocks.tuning_grid(1.8, 0.67))
        with self.assertRaises(bl.BenchError):
            blocks.tuning_grid(1.8, 0.2)

    def test_staircase_order_and_holds(self):
        levels = blocks.staircase([0, 8], self.grid)
        self.assertEqual([(band, v) for band, v, _, _ in levels],
                         [(0, 1.8), (0, 1.0), (0, 0.5), (0, 0.0), (8, 1.8), (8, 1.0), (8, 0.5), (8, 0.0)])
        self.assertAlmostEqual(levels[0][3], blocks.START_NS)
        self.assertAlmostEqual(levels[4][3] - levels[4][2], blocks.RAMP_NS + blocks.SWITCH_NS + blocks.MEASURE_NS)
        self.assertAlmostEqual(levels[5][3] - levels[5][2], blocks.RAMP_NS + blocks.SETTLE_NS + blocks.MEASURE_NS)
        for before, after in zip(levels, levels[1:]):
            self.assertAlmostEqual(before[3], after[2])

    def test_staircase_sources(self):
        tune, bands = blocks.staircase_sources(blocks.staircase([0, 8], self.grid))
        numbers = tune[4:-1].split()
        times = [float(word[:-1]) for word in numbers[0::2]]
        self.assertEqual(times, sorted(times))
        self.assertEqual([float(word) for word in numbers[1::2]][:2], [1.8, 1.8])
        msb = [line for line in bands.splitlines() if line.startswith("vband3")][0]
        self.assertTrue(msb.split("pwl(")[1].startswith("0n 0 "))
        self.assertIn("{vdd}", msb)
        self.assertNotIn("{vdd}", [line for line in bands.splitlines() if line.startswith("vband0")][0])

    def test_port_capacitance(self):
        charges = [150e-15 * v for v in self.grid]
        self.assertAlmostEqual(blocks.port_capacitance(self.grid, charges, 0.7) / 150e-15, 1.0)
        with self.assertRaises(bl.BenchError):
            blocks.port_capacitance(self.grid, charges, 2.0)

    def test_lock_points_and_turn_over(self):
        grid = [0.0, 0.3, 0.7, 1.1, 1.8]
        rising = [blocks.F_TARGET + 100e6 * (v - 0.5) for v in grid]
        table = {3: rising, 4: [f - 1e9 for f in rising]}
        points = model.lock_points(grid, table)
        self.assertEqual(sorted(points), [3])
        self.assertAlmostEqual(points[3], 0.5)
        peak = [5e9 - 1e8 * (v - 1.27) ** 2 for v in grid]
        self.assertAlmostEqual(model.turn_over(grid, peak), 1.27)


class Filter(unittest.TestCase):
    values = {"r1": 16e3, "c1": 40e-12, "c2": 0.5e-12, "r3": 1.9e3, "c3": 0.4e-12, "shunt": 1e-7}

    def test_fit_recovers_the_network(self):
        freqs = [1e5 * 10 ** (index / 10) for index in range(34)]
        a, n, b = [], [], []
        for f in freqs:
            s = 2j * math.pi * f
            node, output = blocks.filter_response(self.values, f)
            a.append(node)
            n.append(node / (1 + s * self.values["r1"] * self.values["c1"]))
            b.append(output)
            self.assertAlmostEqual(abs(output / (node / (1 + s * self.values["r3"] * self.values["c3"])) - 1), 0, 9)
        fitted = blocks.filter_fit(freqs, a, n, b)
        for key, value in self.values.items():
            self.assertAlmostEqual(fitted[key] / value, 1.0, delta=1e-6, msg=key)

    def test_fit_refuses_a_negative_capacitor(self):
        freqs = [1e6, 1e7, 1e8]
        a = [complex(0, -1 / (2 * math.pi * f * 1e-12)) for f in freqs]
        with self.assertRaises(bl.BenchError):
            blocks.filter_fit(freqs, a, [-x for x in a], a)


class Detector(unittest.TestCase):
    def test_zero_charge(self):
        charge = lambda error: 500e-6 * (error - 8e-12)
        centre = [(3e-12, charge(3e-12)), (3e-12, charge(3e-12) + 0.2e-15), (3e-12, charge(3e-12) - 0.2e-15)]
        step = [(23e-12, charge(23e-12))] * 2
        offset, slope = blocks.zero_charge(centre, step)
        self.assertAlmostEqual(offset * 1e12, 8.0, places=6)
        self.assertAlmostEqual(slope / 500e-6, 1.0, places=6)
        # a slope 20% low only scales the 5 ps from the centre
        low = [(23e-12, charge(3e-12) + 0.8 * (charge(23e-12) - charge(3e-12)))] * 2
        self.assertAlmostEqual(blocks.zero_charge(centre, low)[0] * 1e12, 3.0 + 5.0 / 0.8, places=6)
        with self.assertRaises(bl.BenchError):
            blocks.zero_charge(centre, [(23e-12, charge(3e-12) - 1e-15)] * 2)

    def test_threshold_brackets_either_order(self):
        trials = [(30e-12, False), (50e-12, True), (40e-12, False), (45e-12, True), (-80e-12, False), (-90e-12, True)]
        for order in (trials, trials[::-1]):
            self.assertEqual(blocks.threshold(order, 1), (40e-12, 45e-12))
            self.assertEqual(blocks.threshold(order, -1), (80e-12, 90e-12))
        self.assertEqual(blocks.threshold([(30e-12, False)], 1), (30e-12, None))
        self.assertEqual(blocks.threshold([(30e-12, True)], -1), (None, None))
        with self.assertRaises(bl.BenchError):
            blocks.threshold([(30e-12, True), (40e-12, False)], 1)

    def test_trial_errors(self):
        sizes = blocks.trial_errors((40e-12, 52e-12), 43e-12)
        self.assertEqual(len(sizes), blocks.TRIAL_COUNT)
        self.assertTrue(all(40e-12 < size < 52e-12 for size in sizes))
        self.assertTrue(all(size > 60e-12 for size in blocks.trial_errors((60e-12, None), 43e-12)))
        self.assertTrue(all(0 < size < 20e-12 for size in blocks.trial_errors((None, 20e-12), 43e-12)))
        self.assertTrue(all(size > 0 for size in blocks.trial_errors((None, None), 5e-12)))
        first = blocks.trial_errors((None, None), 80e-12)
        self.assertTrue(65e-12 < min(first) < max(first) < 95e-12)
        self.assertEqual(blocks.interleave([1, 2], [3]), [1, -3, 2])


class ParameterFile(unittest.TestCase):
    def found(self):
        grid = [0.0, 0.5, 0.8546, 1.8]
        return {"grid": grid, "table": {band: [5e9 - 3e7 * band + 1e8 * v for v in grid] for band in range(16)},
                "measured": [0, 8, 12, 15], "pump": {"vctrl": [0.0, 0.6, 1.2, 1.8], "up": [6e-4] * 4,
                                                     "dn": [6e-4] * 4, "leak": [-2e-8] * 4},
                "clamp": 1.38, "vsearch": 0.8546, "hold_ohm": 3150.0, "vsearch_vint": 0.8545,
                "hold_vint_ohm": 620.0, "drift": -210.0,
                "filter": {"r1": 16e3, "c1": 40e-12, "c2": 0.5e-12, "r3": 1.9e3, "c3": 0.4e-12},
                "detector": {"reset": 300e-12, "offset": 7.5e-12, "up": 43e-12, "dn": 85e-12},
                "latencies": [0.19e-9, 0.21e-9],
                "track": {"levels": [0.25 + 0.029 * code for code in range(32)], "tau": 1e-5,
                          "window": (0.45, 0.95), "ratios": [0.75, 0.875, 1.0, 1.125],
                          "vtrack": [0.25, 0.482, 0.714, 0.946, 1.149],
                          "offsets": [-4.6e7, -2.3e7, 0.0, 2.3e7, 4.3e7]}}

    def test_every_key_once(self):
        os.environ["SIGNOFF_CORNER"] = "tt"
        text = model.parameter_text(self.found(), "model")
        keys = {}
        for line in text.splitlines():
            if line.startswith("#") or not line.strip():
                continue
            name, values = line.split("=")
            keys[name.strip()] = values.split()
        self.assertEqual(len(keys), len([line for line in text.splitlines() if "=" in line and line[0] != "#"]))
        required = ("corner temp_c vdd_v f_ref_hz divide window_v tuning_vctrl_v tuning_drift_ppm_k pump_vctrl_v "
                    "pump_up_a pump_dn_a pump_leak_a pump_clamp_v pump_vsearch_v pump_hold_ohm "
                    "pump_vsearch_vint_v pump_hold_vint_ohm filter_r1_ohm "
                    "filter_c1_f filter_c2_f filter_r3_ohm filter_c3_f pfd_reset_s pfd_offset_s "
                    "divider_latency_s comparator_up_s comparator_dn_s track_code_v track_tau_s track_mid_v "
                    "track_vtrack_v track_offset_hz vint_window_v pump_code_ratio").split()
        for name in required:
            self.assertIn(name, keys)
        for band in range(16):
            self.assertEqual(len(keys["tuning_band_%d_hz" % band]), 4)
        self.assertEqual(len(keys["pump_leak_a"]), 4)
        self.assertAlmostEqual(float(keys["divider_latency_s"][0]), 0.21e-9)
        self.assertAlmostEqual(float(keys["comparator_dn_s"][0]), 85e-12)
        self.assertEqual(len(keys["track_code_v"]), 32)
        self.assertAlmostEqual(float(keys["track_mid_v"][0]), blocks.TRACK_MID)
        self.assertEqual(keys["pump_code_ratio"], ["0.75", "0.875", "1", "1.125"])
        self.assertTrue(text.startswith("# "))
        self.assertIn("fitted", text)
        found = self.found()
        found["table"] = {7: found["table"][7]}
        found["measured"] = [7]
        text = model.parameter_text(found, "loop")
        self.assertNotIn("fitted", text)
        self.assertEqual([line.split()[0] for line in text.splitlines() if line.startswith("tuning_band")],
                         ["tuning_band_7_hz"])


    def test_file_reads_back(self):
        os.environ["SIGNOFF_CORNER"] = "tt"
        found = self.found()
        folder = tempfile.mkdtemp()
        os.environ["SIGNOFF_DIR"] = folder
        path = model.write_parameters(folder, found)
        lines, values = model.read_parameter_file(path)
        self.assertEqual(values["corner"], "tt")
        self.assertEqual(len(lines), len(model.parameter_text(found, "model").splitlines()))
        grid, table = model.tuning_table(values)
        self.assertEqual(grid, found["grid"])
        self.assertEqual(sorted(table), list(range(16)))
        for band in (0, 9, 15):
            for read, written in zip(table[band], found["table"][band]):
                self.assertAlmostEqual(read / written, 1.0, delta=1e-8)
        self.assertAlmostEqual(values["filter_r1_ohm"][0], 16e3)
        self.assertAlmostEqual(values["pump_vsearch_v"][0], 0.8546)
        self.assertAlmostEqual(values["pump_vsearch_vint_v"][0], 0.8545)
        self.assertAlmostEqual(values["pump_hold_vint_ohm"][0], 620.0)


class ModelRuns(unittest.TestCase):
    def fake(self, text):
        folder = tempfile.mkdtemp()
        path = os.path.join(folder, "loop_model")
        with open(path, "w") as handle:
            handle.write("#!/bin/sh\n" + text)
        os.chmod(path, os.stat(path).st_mode | stat.S_IXUSR)
        return path

    def test_figures_and_failures(self):
        saved = model.LOOP_MODEL
        try:
            model.LOOP_MODEL = self.fake("echo 'band = 6'\necho 'cold_lock_us = 3.5'\n")
            self.assertEqual(model.loop_model("run", "p"), {"band": 6.0, "cold_lock_us": 3.5})
            model.LOOP_MODEL = self.fake("echo 'band = 6'\necho 'locked'\n")
            with self.assertRaises(bl.BenchError):
                model.loop_model("run", "p")
            model.LOOP_MODEL = self.fake("echo 'bad file' >&2\nexit 1\n")
            with self.assertRaises(bl.BenchError):
                model.loop_model("run", "p")
            model.LOOP_MODEL = "/nonexistent/loop_model"
            with self.assertRaises(bl.BenchError):
                model.loop_model("run", "p")
        finally:
            model.LOOP_MODEL = saved

    def test_only_cal_fail(self):
        base = {name: 0 for name in model.STATUS_BITS}
        base.update(cal_fail=1, pump_on=0, hold=1)
        self.assertTrue(model.only_cal_fail(base))
        for name, value in (("lock", 1), ("cal_done", 1), ("pump_on", 1), ("hold", 0), ("cal_fail", 0)):
            self.assertFalse(model.only_cal_fail(dict(base, **{name: value})), name)
        with self.assertRaises(bl.BenchError):
            model.only_cal_fail({"cal_fail": 1})

    def test_wire_loads_follow_the_top(self):
        text = blocks.wire_loads(("vctrl", "fb"))
        self.assertEqual(sorted(line.split()[1] for line in text.splitlines()), ["fb", "vctrl"])
        with self.assertRaises(bl.BenchError):
            blocks.wire_loads(("no_such_node",))


if __name__ == "__main__":
    unittest.main()


class TrackingGain(unittest.TestCase):
    def test_gain_from_the_points_beside_mid_scale(self):
        # 46 MHz over the 0.464 V between codes 8 and 24 is 99.1 MHz/V
        levels = [0.25 + 0.029 * code for code in range(32)]
        found = {"levels": levels, "vtrack": [levels[code] for code in (0, 8, 16, 24, 31)],
                 "offsets": [-4.6e7, -2.3e7, 0.0, 2.3e7, 4.3e7]}
        self.assertAlmostEqual(tracking.track_gain(found) * 1e-6, 99.138, 3)
