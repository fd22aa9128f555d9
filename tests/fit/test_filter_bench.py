import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "benches"))
import benchlib as bl
import blocks
import filter as filter_bench
import model

FILE = """# written by a test
corner = tt
tuning_vctrl_v = 0 0.3 0.7 1.1 1.8
tuning_band_3_hz = {band3}
tuning_band_4_hz = {band4}
pump_vsearch_v = 0.85
filter_r1_ohm = 13800
filter_c1_f = 1.6e-11
filter_c2_f = 3.8e-13
filter_r3_ohm = 2000
filter_c3_f = 2.8e-13
"""


def write(text):
    folder = tempfile.mkdtemp()
    path = os.path.join(folder, "params.txt")
    with open(path, "w") as handle:
        handle.write(text)
    return folder, path


def sample_file():
    grid = [0.0, 0.3, 0.7, 1.1, 1.8]
    rising = [blocks.F_TARGET + 100e6 * (v - 0.5) for v in grid]
    return FILE.format(band3=" ".join("%.9g" % f for f in rising),
                       band4=" ".join("%.9g" % (f - 1e9) for f in rising))


# PARAMETER FILE

class CommittedFile(unittest.TestCase):
    def test_values_and_operating_point(self):
        _, path = write(sample_file())
        lines, values = model.read_parameter_file(path)
        self.assertEqual(values["corner"], "tt")
        self.assertEqual(values["filter_r1_ohm"], [13800.0])
        grid, table = model.tuning_table(values)
        self.assertEqual(sorted(table), [3, 4])
        points, band, vctrl = model.operating_point(grid, table, values["pump_vsearch_v"][0])
        self.assertEqual(band, 3)
        self.assertAlmostEqual(vctrl, 0.5)

    def test_garbled_lines_fail(self):
        for bad in ("filter_r1_ohm 13800\n", "filter_r1_ohm = 13.8k\n"):
            _, path = write(sample_file() + bad)
            with self.assertRaises(bl.BenchError):
                model.read_parameter_file(path)

    def test_no_tuning_row_fails(self):
        _, path = write("corner = tt\ntuning_vctrl_v = 0 1\n")
        _, values = model.read_parameter_file(path)
        with self.assertRaises(bl.BenchError):
            model.tuning_table(values)

    def test_copy_takes_the_measured_filter(self):
        folder, path = write(sample_file())
        os.environ["SIGNOFF_DIR"] = folder
        lines, _ = model.read_parameter_file(path)
        measured = {"r1": 1400.0, "c1": 1.7e-11, "c2": 4e-13, "r3": 2100.0}
        _, values = model.read_parameter_file(filter_bench.write_copy(lines, measured))
        for name, key in filter_bench.KEYS.items():
            self.assertAlmostEqual(values[key][0] / measured[name], 1.0, delta=1e-6)
        self.assertEqual(values["filter_c3_f"], [2.8e-13])

    def test_copy_needs_every_filter_key(self):
        folder, path = write(sample_file().replace("filter_r3_ohm = 2000\n", ""))
        os.environ["SIGNOFF_DIR"] = folder
        lines, _ = model.read_parameter_file(path)
        with self.assertRaises(bl.BenchError):
            filter_bench.write_copy(lines, {"r1": 1.0, "c1": 1.0, "c2": 1.0, "r3": 1.0})


if __name__ == "__main__":
    unittest.main()
