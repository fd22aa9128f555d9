import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))), "benches"))
import benchlib as bl
import bias

STEP = 4e-12


def settling_wave(final, offset, tau, start, stop, wobble=0.0):
    """Differential wave that starts at start and settles from final + offset with time constant tau.

    wobble adds a frequency swing of that size with a 4 ns period, as a squegging tank would.
    """
    time, values, phase = [], [], 0.0
    for index in range(int(stop / STEP) + 1):
        moment = index * STEP
        if moment < start:
            freq, amplitude = final + offset, 0.0
        else:
            freq = final + offset * math.exp(-(moment - start) / tau) + wobble * math.sin(2 * math.pi * moment / 4e-9)
            amplitude = 1.0
        phase += 2 * math.pi * freq * STEP
        time.append(moment)
        values.append(amplitude * math.sin(phase) if moment >= start else 0.0)
    return {"time": time, "vdiff": values}


class Settling(unittest.TestCase):
    def test_settling_of_an_exponential(self):
        tau, offset = 3e-9, 20e6
        table = settling_wave(5e9, offset, tau, 0.0, bias.FINAL_NS * 1e-9)
        found = bias.own_settling(table["time"], table["vdiff"], 5e9)
        self.assertAlmostEqual(found, tau * math.log(offset / bias.SETTLED_HZ), delta=2 * 0.6e-9)

    def test_a_slower_exponential_settles_later(self):
        table = settling_wave(5e9, 20e6, 4e-9, 0.0, bias.FINAL_NS * 1e-9)
        slower = bias.own_settling(table["time"], table["vdiff"], 5e9)
        table = settling_wave(5e9, 20e6, 2e-9, 0.0, bias.FINAL_NS * 1e-9)
        faster = bias.own_settling(table["time"], table["vdiff"], 5e9)
        self.assertGreater(slower, faster + 3e-9)

    def test_no_settling_while_the_held_span_swings(self):
        table = settling_wave(5e9, 0.0, 1e-9, 0.0, bias.FINAL_NS * 1e-9, wobble=3e6)
        self.assertIsNone(bias.own_settling(table["time"], table["vdiff"], 5e9))


class BiasAlone(unittest.TestCase):
    def test_output_settling(self):
        time = [index * 0.2e-9 for index in range(10001)]
        values = [20e-6 * (1 - math.exp(-t / 100e-9)) if t > 1e-9 else 0.0 for t in time]
        found = bias.output_settling(time, values, 1e-9)
        self.assertAlmostEqual(found, 100e-9 * math.log(1 / bias.BIAS_SETTLED), delta=2e-9)

    def test_an_output_still_moving_fails(self):
        time = [index * 0.2e-9 for index in range(1001)]
        values = [20e-6 * t / time[-1] for t in time]
        with self.assertRaises(bl.BenchError):
            bias.output_settling(time, values, 0.0)


if __name__ == "__main__":
    unittest.main()
