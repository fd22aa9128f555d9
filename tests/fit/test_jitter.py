import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "benches"))
import benchlib as bl
import blocks
import jitter

PERIOD = 200e-12


def synthetic_run(shifts, drift=0.0):
    """Rising and falling crossings of an oscillator whose phase jumps at every kick of the plan.

    shifts are the phase leads in rad. drift adds a slow quadratic to the crossing times.
    """
    plan = jitter.kick_plan(PERIOD)
    moved = 0.0
    rises, falls = [], []
    count = int((plan[-1][0] + 12 * PERIOD) / PERIOD)
    kick = 0
    for cycle in range(count):
        for offset, target in ((0.0, rises), (0.5, falls)):
            ideal = (cycle + offset) * PERIOD
            while kick < len(plan) and plan[kick][0] < ideal - moved:
                moved += shifts[kick] / (2 * math.pi) * PERIOD
                kick += 1
            target.append(ideal - moved + drift * (ideal * 1e9) ** 2 * 1e-15)
    return plan, rises, falls


# IMPULSE SENSITIVITY

class PhaseSteps(unittest.TestCase):
    def test_known_steps_with_drift(self):
        plan = jitter.kick_plan(PERIOD)
        shifts = [2e-3 * math.cos(2 * math.pi * slot / jitter.KICK_COUNT) * scale for _, scale, slot in plan]
        plan, rises, falls = synthetic_run(shifts, drift=0.02)
        found = jitter.phase_steps(rises, falls, plan, PERIOD)
        for (phase, step), shift in zip(found, shifts):
            self.assertAlmostEqual(step, shift, delta=2e-5)

    def test_lead_is_positive(self):
        plan = jitter.kick_plan(PERIOD)
        plan, rises, falls = synthetic_run([1e-3] * len(plan))
        self.assertGreater(min(step for _, step in jitter.phase_steps(rises, falls, plan, PERIOD)), 0.9e-3)

    def test_phase_after_rising_crossing(self):
        plan = jitter.kick_plan(PERIOD)
        plan, rises, falls = synthetic_run([0.0] * len(plan))
        for (phase, _), (_, _, slot) in zip(jitter.phase_steps(rises, falls, plan, PERIOD), plan):
            expected = (2 * math.pi * slot / jitter.KICK_COUNT + 2 * math.pi * ((jitter.ISF_START_NS * 1e-9 / PERIOD) % 1)) \
                % (2 * math.pi)
            self.assertAlmostEqual(math.cos(phase), math.cos(expected), places=6)

    def test_too_few_crossings_fail(self):
        plan = jitter.kick_plan(PERIOD)
        with self.assertRaises(bl.BenchError):
            jitter.phase_steps([plan[0][0] - PERIOD], [], plan, PERIOD)


class FourierTerms(unittest.TestCase):
    def test_offset_cosine(self):
        phases = [2 * math.pi * index / 24 + 0.1 for index in range(24)]
        dc, rms = jitter.fourier_terms(phases, [0.2 + 0.6 * math.cos(phase) for phase in phases])
        self.assertAlmostEqual(dc, 0.2, places=9)
        self.assertAlmostEqual(rms, math.sqrt(0.2 ** 2 + 0.6 ** 2 / 2), places=3)

    def test_order_does_not_matter(self):
        phases = [0.3, 2.0, 4.0, 5.5]
        values = [1.0, -2.0, 0.5, 3.0]
        self.assertEqual(jitter.fourier_terms(phases, values), jitter.fourier_terms(phases[::-1], values[::-1]))


class Crossings(unittest.TestCase):
    def test_both_directions(self):
        time = [index * 1e-12 for index in range(1001)]
        values = [math.sin(2 * math.pi * t / PERIOD + 0.3) for t in time]
        rises = jitter.crossings(time, values)
        falls = jitter.crossings(time, values, falling=True)
        self.assertAlmostEqual(rises[0], (2 * math.pi - 0.3) / (2 * math.pi) * PERIOD, delta=1e-14)
        self.assertAlmostEqual(falls[0], (math.pi - 0.3) / (2 * math.pi) * PERIOD, delta=1e-14)


# NOISE TERMS

class DeviceTerms(unittest.TestCase):
    def test_sign_from_the_sum(self):
        amplitude, power = jitter.device_terms(2.0, 3.0, 1.0, 0.5, 0.5)
        self.assertAlmostEqual(amplitude, 2.0 * 1.0 - 3.0 * 0.5)
        self.assertAlmostEqual(power, (2.0 - 1.5) ** 2)
        amplitude, power = jitter.device_terms(2.0, 3.0, 1.0, 0.5, 1.5)
        self.assertAlmostEqual(amplitude, 3.5)
        self.assertAlmostEqual(power, 3.5 ** 2)


class ReadNoise(unittest.TestCase):
    def write(self, text):
        path = os.path.join(tempfile.mkdtemp(), "noise.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_device_totals_only(self):
        names = ["frequency", "frequency", "inoise_spectrum", "onoise.m.xcore.xn1.msky130_fd_pr__nfet_01v8",
                 "onoise.m.xcore.xn1.msky130_fd_pr__nfet_01v8.id", "onoise_r.xcoil.r1", "onoise_r.xcoil.r1_thermal",
                 "onoise_spectrum"]
        path = self.write(" ".join(names) + "\n1e6 1e6 1 2e-11 1e-11 3e-11 3e-11 4e-11\n")
        freqs, devices = jitter.read_noise(path)
        self.assertEqual(freqs, [1e6])
        self.assertEqual(devices, {"xcore.xn1.msky130_fd_pr__nfet_01v8": [2e-11], "xcoil.r1": [3e-11]})
        core = {"xn1": "nmos_pair"}
        self.assertEqual(jitter.group_of("xcoil.r1", core), "coil")
        self.assertEqual(jitter.group_of("xcore.xn1.msky130_fd_pr__nfet_01v8", core), "nmos_pair")

    def test_core_groups_by_nets(self):
        core = """.subckt vco_core outp outn vctrl vtrack band3 band2 band1 band0 ib_vco en fast vdd vss
X0 tail outp outn tail sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 outp outn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
X2 vctrl vgp vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5
X3 vss outn vss vss sky130_fd_pr__pfet_01v8 w=3 l=0.5
X4 tail tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X5 mir ib_vco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
X6 a band3 b vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
X7 outn a sky130_fd_pr__cap_mim_m3_1 l=3.45 w=3.45
X8 vb tail_gate vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=1
X9 vb vb vss vss sky130_fd_pr__nfet_01v8 w=2.7 l=2
X10 vgn vb vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5
X11 pdio tail_gate vss sky130_fd_pr__res_xhigh_po_0p35 l=35
X12 pdio fast tail_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X13 vgp outp sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X14 vtrack vgn vtrack vtrack sky130_fd_pr__pfet_01v8 w=3 l=0.5
X15 vctrl vgn vctrl vctrl sky130_fd_pr__pfet_01v8 w=3 l=0.5
Cw0 outp vss 1f
.ends vco_core
"""
        self.assertEqual(jitter.core_groups(core),
                         {"x0": "pmos_pair", "x1": "nmos_pair", "x2": "varactor", "x3": "fixed_cap",
                          "x4": "tail", "x5": "tail", "x6": "bank", "x8": "varactor_bias",
                          "x9": "varactor_bias", "x10": "varactor_bias", "x11": "tail", "x12": "tail",
                          "x14": "varactor", "x15": "varactor"})
        self.assertEqual(jitter.varactor_share(core), 1.5)

    def test_garbled_and_missing_fail(self):
        with self.assertRaises(bl.BenchError):
            jitter.read_noise(self.write("frequency onoise_r.xcoil.r1\n1e6\n"))
        with self.assertRaises(ValueError):
            jitter.read_noise(self.write("frequency onoise_r.xcoil.r1\n1e6 abc\n"))
        with self.assertRaises(bl.BenchError):
            jitter.read_noise("/nonexistent/noise.txt")


# LOOP AND INTEGRATION

LOOP = {"r1": 16.4e3, "c1": 17.9e-12, "c2": 0.41e-12, "r3": 2.3e3, "c3": 0.30e-12,
        "kvco": 143.6e6, "icp": 440e-6, "delay": 3.5e-9, "divide": 32, "f_ref": blocks.F_REF}


def nodal(freq, e1=0.0, e3=0.0, current=0.0):
    """vctrl of the filter by nodal analysis, with series sources in R1 and R3 and a current into vctrl_cp."""
    s = 2j * math.pi * freq
    y1 = 1 / (LOOP["r1"] + 1 / (s * LOOP["c1"]))
    g3 = 1 / LOOP["r3"]
    matrix = [[s * LOOP["c2"] + y1 + g3, -g3], [-g3, g3 + s * LOOP["c3"]]]
    vector = [current + e1 * y1 - e3 * g3, e3 * g3]
    det = matrix[0][0] * matrix[1][1] - matrix[0][1] * matrix[1][0]
    return (matrix[0][0] * vector[1] - matrix[1][0] * vector[0]) / det


class LoopTerms(unittest.TestCase):
    def test_against_nodal_analysis(self):
        for freq in (1e4, 1e6, 3e7):
            gain, impedance, from_r1, from_r3 = jitter.loop_terms(LOOP, freq)
            self.assertAlmostEqual(abs(impedance / nodal(freq, current=1.0) - 1), 0, places=9)
            self.assertAlmostEqual(abs(from_r1 / nodal(freq, e1=1.0) - 1), 0, places=9)
            self.assertAlmostEqual(abs(from_r3 / nodal(freq, e3=1.0) - 1), 0, places=9)

    def test_open_loop_as_the_model(self):
        freq = 1e6
        gain, impedance, _, _ = jitter.loop_terms(LOOP, freq)
        s = 2j * math.pi * freq
        expected = LOOP["icp"] / (2 * math.pi) * impedance * 2 * math.pi * LOOP["kvco"] / s / 32
        self.assertAlmostEqual(abs(gain), abs(expected), delta=1e-9 * abs(gain))
        self.assertGreater(abs(jitter.loop_terms(LOOP, 1e4)[0]), 100)
        self.assertLess(abs(jitter.loop_terms(LOOP, 7e7)[0]), 0.1)


class Integration(unittest.TestCase):
    def test_flat_phase_noise(self):
        freqs = jitter.offsets()
        level = 1e-12
        found = jitter.rms_jitter(freqs, [level] * len(freqs), 5e9)
        expected = math.sqrt(2 * level * (jitter.BAND[1] - jitter.BAND[0])) / (2 * math.pi * 5e9)
        self.assertAlmostEqual(found / expected, 1, places=3)

    def test_falling_phase_noise(self):
        freqs = jitter.offsets()
        found = jitter.rms_jitter(freqs, [1e-2 / f ** 2 for f in freqs], 5e9)
        expected = math.sqrt(2 * 1e-2 * (1 / jitter.BAND[0] - 1 / jitter.BAND[1])) / (2 * math.pi * 5e9)
        self.assertAlmostEqual(found / expected, 1, places=2)

    def test_log_interpolation(self):
        freqs = [1e4, 1e6, 1e8]
        values = [1e-10, 1e-14, 1e-18]
        self.assertAlmostEqual(jitter.interpolate_log(freqs, values, 1e5) / 1e-12, 1, places=9)
        self.assertEqual(jitter.interpolate_log(freqs, values, 1e3), 1e-10)


class TankCharge(unittest.TestCase):
    def test_coil_and_swing(self):
        freq = 1 / (2 * math.pi * math.sqrt(jitter.COIL_HENRY * 0.5e-12))
        self.assertAlmostEqual(jitter.tank_charge(0.8, freq), 1e-12 * 0.4, delta=1e-18)


# SUPPLY NOISE

class SupplyJitter(unittest.TestCase):
    LOOP = {"r1": 13e3, "c1": 16e-12, "c2": 0.4e-12, "r3": 1.6e3, "c3": 0.33e-12, "kvco": 118e6,
            "icp": 1e-12, "delay": 3.4e-9, "divide": 32, "f_ref": 155.52e6}

    def test_open_loop_matches_the_integral(self):
        # With no pump current the loop does nothing, and white FM noise integrates in closed form.
        pushing, density = 40e6, 300e-9
        low, high = jitter.BAND
        expected = pushing * density * math.sqrt(1 / low - 1 / high) / (2 * math.pi * 4.97664e9)
        found = jitter.supply_jitter(self.LOOP, pushing, density)
        self.assertAlmostEqual(found / expected, 1.0, delta=0.01)

    def test_loop_suppresses_and_scales_linearly(self):
        closed = dict(self.LOOP, icp=500e-6)
        one = jitter.supply_jitter(closed, 40e6, 100e-9)
        self.assertLess(one, jitter.supply_jitter(self.LOOP, 40e6, 100e-9))
        self.assertAlmostEqual(jitter.supply_jitter(closed, 80e6, 100e-9) / one, 2.0, places=6)

    def test_garbled_parameter_file_fails(self):
        handle, path = tempfile.mkstemp(suffix=".txt")
        os.write(handle, b"divide = 32\nfilter_r1_ohm = abc\n")
        os.close(handle)
        with self.assertRaises(bl.BenchError):
            jitter.parameter_loop(path, 8)
        os.unlink(path)


if __name__ == "__main__":
    unittest.main()
