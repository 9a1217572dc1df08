# ==============================================================================
# test_linearity.py  linear range on signals with known answers
# ==============================================================================
import math
import unittest

from ptc.linearity import linear_range
from ptc.linrange_post import reads_from


def clipped(gain, knee, count):
    """Output falling by gain per step up to the knee, then flat."""
    return [-gain * min(step, knee) for step in range(count)]


class LinearRange(unittest.TestCase):

    def test_clip_ends_the_range_at_the_knee(self):
        charges = list(range(16))
        span, used = linear_range(charges, clipped(0.08, 10, 16))
        self.assertAlmostEqual(span, 0.8)
        self.assertEqual(used, 11)

    def test_double_gain_doubles_the_span(self):
        charges = list(range(16))
        single, _ = linear_range(charges, clipped(0.08, 10, 16))
        double, _ = linear_range(charges, clipped(0.16, 10, 16))
        self.assertAlmostEqual(double, 2 * single)

    def test_rising_and_falling_outputs_agree(self):
        charges = list(range(12))
        falling, _ = linear_range(charges, clipped(0.1, 8, 12))
        rising, _ = linear_range(charges, [-value for value in clipped(0.1, 8, 12)])
        self.assertAlmostEqual(falling, rising)

    def test_a_bend_early_or_late_is_found(self):
        charges = list(range(12))
        early = [0.1 * step + (0.02 if step == 2 else 0) for step in charges]
        late = [0.1 * step + (0.02 if step == 9 else 0) for step in charges]
        self.assertLess(linear_range(charges, early)[1], 12)
        self.assertEqual(linear_range(charges, late)[1], 9)

    def test_within_tolerance_passes_whole(self):
        charges = list(range(10))
        bent = [0.1 * step + 0.001 * math.sin(step) for step in charges]
        self.assertEqual(linear_range(charges, bent)[1], 10)


class GarbledInput(unittest.TestCase):

    def test_not_finite(self):
        with self.assertRaises(ValueError):
            linear_range([0, 1, 2, 3], [0.0, 0.1, float("nan"), 0.3])

    def test_too_few_points(self):
        with self.assertRaises(ValueError):
            linear_range([0, 1], [0.0, 0.1])

    def test_lengths_differ(self):
        with self.assertRaises(ValueError):
            linear_range([0, 1, 2, 3], [0.0, 0.1, 0.2])

    def test_charges_out_of_order(self):
        with self.assertRaises(ValueError):
            linear_range([0, 2, 1, 3], [0.0, 0.2, 0.1, 0.3])

    def test_log_with_a_missing_read(self):
        text = ("nstep = 6000\nread0 = 1.6 at= 1e-6\nread1 = 1.5 at= 2e-6\nread3 = 1.3 at= 3e-6\n"
                "level0 = 0\nlevel1 = 1\nlevel3 = 3\n")
        with self.assertRaises(ValueError):
            reads_from(text)

    def test_log_without_step(self):
        with self.assertRaises(ValueError):
            reads_from("read0 = 1.6\nread1 = 1.5\nread2 = 1.4\nlevel0 = 0\nlevel1 = 1\nlevel2 = 2\n")

    def test_log_without_a_level(self):
        text = "read0 = 1.6\nread1 = 1.5\nread2 = 1.4\nnstep = 5\nlevel0 = 0\nlevel2 = 2\n"
        with self.assertRaises(ValueError):
            reads_from(text)

    def test_log_reads_in_order(self):
        text = ("read0 = 1.6 at= 1\nread1 = 1.5 at= 2\nread2 = 1.4 at= 3\nnstep = 5\n"
                "level0 = 0 from= 1 to= 2\nlevel1 = 2 from= 2 to= 3\nlevel2 = 2.5 from= 3 to= 4\n")
        charges, volts = reads_from(text)
        self.assertEqual(charges, [0, 10, 12.5])
        self.assertEqual(volts, [1.6, 1.5, 1.4])


if __name__ == "__main__":
    unittest.main()
