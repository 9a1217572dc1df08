# ==============================================================================
# test_transfer.py  photon transfer on synthetic sweeps of known gain
# ==============================================================================
import contextlib
import io
import struct
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from ptc import measure
from ptc.frames import checked, write_archive
from ptc.transfer import (SATURATION_SHARE, SHOT_RATIO, check_order, fit_region, level_errors,
                          output_sign, transfer)
from tests.synthetic import ELECTRONS_PER_UNIT, SHARES, exchanged, relative, sweep

ROOT = Path(__file__).resolve().parent.parent


# ---- figures of known sweeps ---------------------------------------------------

class KnownSweeps(unittest.TestCase):

    def test_gain_within_two_percent(self):
        for gain in (22.0, 11.0, 5.5):
            for seed in (1, 2):
                with self.subTest(gain=gain, seed=seed):
                    result = transfer(sweep(gain_uv=gain, seed=seed))
                    self.assertLess(relative(result.figures()["cg_uv_per_e"], gain), 0.02)

    def test_double_gain_doubles_the_measured_gain(self):
        single = transfer(sweep(gain_uv=11.0, seed=5)).gain_v_per_e
        double = transfer(sweep(gain_uv=22.0, seed=5)).gain_v_per_e
        self.assertLess(relative(double / single, 2.0), 0.01)

    def test_rising_and_falling_outputs_agree(self):
        frames = sweep(sign=-1, seed=3)
        falling = transfer(frames)
        rising = transfer(checked(2 * 1.4 - frames.volts, frames.exposure))
        self.assertEqual(falling.sign, -1)
        self.assertEqual(rising.sign, +1)
        for name, value in falling.figures().items():
            if name != "output_sign":
                self.assertAlmostEqual(rising.figures()[name], value, delta=1e-9 * abs(value),
                                       msg=name)

    def test_full_well_within_two_percent(self):
        for gain, full_well in ((22.0, 30000), (11.0, 60000)):
            with self.subTest(gain=gain, full_well=full_well):
                result = transfer(sweep(gain_uv=gain, full_well=full_well))
                self.assertLess(relative(result.full_well_e, full_well), 0.02)
                self.assertLess(relative(result.linear_range_v, gain * 1e-6 * full_well), 0.02)

    def test_read_noise_floor_recovered(self):
        for read_uv in (30.0, 60.0, 150.0):
            with self.subTest(read_uv=read_uv):
                result = transfer(sweep(read_uv=read_uv, seed=4))
                self.assertLess(relative(result.read_noise_v * 1e6, read_uv), 0.03)
                self.assertLess(relative(result.read_noise_e, read_uv / 22.0), 0.04)

    def test_shot_slope_is_one_half(self):
        self.assertAlmostEqual(transfer(sweep(seed=6)).shot_slope, 0.5, delta=0.01)

    def test_four_pixel_column_with_long_frames(self):
        result = transfer(sweep(frames=2048, pixels=4, seed=7))
        self.assertLess(relative(result.gain_v_per_e * 1e6, 22.0), 0.02)

    def test_fit_levels_follow_the_rule(self):
        result = transfer(sweep(seed=8))
        top = SATURATION_SHARE * result.signal[result.saturation_level]
        self.assertGreaterEqual(len(result.fit_levels), 3)
        for level in result.fit_levels:
            self.assertLess(level, result.linear_levels)
            self.assertGreater(result.variance[level], SHOT_RATIO * result.variance[0])
            self.assertLessEqual(result.signal[level], top)
        self.assertEqual(result.saturation_level, SHARES.index(0.95))
        self.assertEqual(result.linear_levels, SHARES.index(0.99) + 1)

    def test_declared_sign_must_agree(self):
        frames = sweep(sign=-1)
        frames.sign = -1
        self.assertEqual(transfer(frames).sign, -1)
        frames.sign = +1
        with self.assertRaisesRegex(ValueError, "declare a rising output"):
            transfer(frames)


# ---- levels out of order -------------------------------------------------------

class LevelOrder(unittest.TestCase):

    def test_frames_of_two_linear_levels_exchanged(self):
        for first, second in ((3, 4), (8, 12), (12, 8)):
            with self.subTest(first=first, second=second):
                with self.assertRaisesRegex(ValueError, "out of order"):
                    transfer(exchanged(sweep(), first, second))

    def test_linear_level_exchanged_with_a_clipped_one(self):
        with self.assertRaisesRegex(ValueError, "out of order"):
            transfer(exchanged(sweep(), 6, 20))

    def test_output_folding_back_past_full_well(self):
        frames = sweep(sign=-1)
        frames.volts[-2:] += 0.05
        with self.assertRaisesRegex(ValueError, "from level 19 to level 20"):
            transfer(frames)


# ---- choices of a largest or a smallest --------------------------------------------

class Picks(unittest.TestCase):

    SIGNAL = np.array([0.0, 0.01, 0.02, 0.04, 0.1, 0.2, 0.3, 0.4, 0.5])

    def test_saturation_is_the_largest_variance_in_either_order(self):
        early = np.array([1, 3, 4, 9, 20, 40, 90, 60, 70], dtype=float)
        late = early.copy()
        late[[6, 8]] = late[[8, 6]]
        levels, saturation = fit_region(self.SIGNAL, early, linear_levels=9)
        self.assertEqual(saturation, 6)
        self.assertEqual(levels.tolist(), [3, 4, 5])
        levels, saturation = fit_region(self.SIGNAL, late, linear_levels=9)
        self.assertEqual(saturation, 8)
        self.assertEqual(levels.tolist(), [3, 4, 5, 6])

    def test_too_few_shot_levels_fail(self):
        variance = np.array([1, 1.5, 2, 2.5, 3, 3.5, 4, 4.5, 5], dtype=float)
        with self.assertRaisesRegex(ValueError, "shot-noise region"):
            fit_region(self.SIGNAL, variance, linear_levels=9)

    def test_linear_range_limits_the_fit(self):
        variance = np.array([1, 3, 4, 9, 20, 40, 60, 80, 90], dtype=float)
        self.assertEqual(fit_region(self.SIGNAL, variance, 9)[0].tolist(), [3, 4, 5, 6])
        self.assertEqual(fit_region(self.SIGNAL, variance, 6)[0].tolist(), [3, 4, 5])

    def test_standard_error_takes_the_larger_estimate(self):
        frames, pixels = 16, 8
        steps = np.tile([1e-3, -1e-3], frames // 2)[:, None]

        # Pixels of a frame cancel, so only the pooled estimate is left
        opposed = np.broadcast_to(steps * np.tile([1.0, -1.0], pixels // 2), (3, frames, pixels))
        variance = opposed.var(axis=1, ddof=1).mean(axis=1)
        np.testing.assert_allclose(level_errors(opposed, variance),
                                   np.sqrt(variance / (frames * pixels)))

        # Every pixel of a frame moves together, so the frame scatter is larger
        shared = np.broadcast_to(steps * np.ones(pixels), (3, frames, pixels))
        variance = shared.var(axis=1, ddof=1).mean(axis=1)
        np.testing.assert_allclose(level_errors(shared, variance), np.sqrt(variance / frames))

    def test_standard_error_never_below_the_read_floor(self):
        volts = np.zeros((3, 4, 8))
        volts[0] = [[0.0] * 8, [1e-3] * 8, [0.0] * 8, [1e-3] * 8]
        volts[0, :, ::2] *= -1
        variance = volts.var(axis=1, ddof=1).mean(axis=1)
        errors = level_errors(volts, variance)
        self.assertEqual(errors[1], errors[2])
        self.assertAlmostEqual(errors[1], np.sqrt(variance[0] / 32))

    def test_output_sign_in_either_direction(self):
        errors = np.full(3, 1e-4)
        self.assertEqual(output_sign(np.array([1.0, 0.9, 0.8]), errors), -1)
        self.assertEqual(output_sign(np.array([0.8, 0.9, 1.0]), errors), +1)
        with self.assertRaisesRegex(ValueError, "within its noise"):
            output_sign(np.array([1.0, 0.9, 1.0002]), errors)

    def test_order_check_names_the_first_fall(self):
        errors = np.full(5, 1e-4)
        check_order(np.array([0.0, 0.1, 0.1002, 0.3, 0.4]), errors)
        with self.assertRaisesRegex(ValueError, "from level 0 to level 1"):
            check_order(np.array([0.0, -0.1, 0.2, 0.3, 0.4]), errors)
        with self.assertRaisesRegex(ValueError, "from level 1 to level 2"):
            check_order(np.array([0.0, 0.2, 0.1, 0.3, 0.25]), errors)
        with self.assertRaisesRegex(ValueError, "from level 3 to level 4"):
            check_order(np.array([0.0, 0.1, 0.2, 0.3, 0.25]), errors)


# ---- sweeps that cannot be measured ----------------------------------------------

class Unmeasurable(unittest.TestCase):

    def test_noise_free_frames(self):
        exposure = np.array(SHARES) * 30.0
        electrons = np.broadcast_to(exposure[:, None, None] * ELECTRONS_PER_UNIT, (len(SHARES), 8, 16))
        frames = checked(1.4 - 22e-6 * electrons, exposure)
        with self.assertRaisesRegex(ValueError, "no temporal noise"):
            transfer(frames)

    def test_no_response_to_light(self):
        frames = sweep(gain_uv=0.0)
        with self.assertRaisesRegex(ValueError, "within its noise"):
            transfer(frames)

    def test_read_noise_hides_the_shot_noise(self):
        with self.assertRaisesRegex(ValueError, "shot-noise region"):
            transfer(sweep(read_uv=2000.0, shares=(0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9,
                                                   0.95, 0.99, 1.05, 1.1)))

    def test_no_linear_range(self):
        frames = sweep()
        frames.exposure[:] = np.sqrt(frames.exposure) * 10.0
        with self.assertRaisesRegex(ValueError, "no linear range"):
            transfer(frames)


# ---- command line --------------------------------------------------------------

def png_size(path):
    data = Path(path).read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise ValueError(f"{path} is not a PNG file")
    return struct.unpack(">II", data[16:24])


class CommandLine(unittest.TestCase):

    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = Path(temporary.name)
        self.frames = self.folder / "sweep.npz"
        write_archive(self.frames, sweep())

    def run_main(self, *argv):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = measure.main([str(argument) for argument in argv])
        return status, out.getvalue(), err.getvalue()

    def test_figures_printed(self):
        status, out, _ = self.run_main(self.frames)
        self.assertEqual(status, 0)
        figures = dict(line.split(" = ") for line in out.splitlines())
        self.assertEqual(list(figures), ["cg_uv_per_e", "read_noise_uv", "read_noise_e", "shot_slope",
                                         "linear_range_v", "full_well_e", "levels_used", "output_sign"])
        self.assertLess(relative(float(figures["cg_uv_per_e"]), 22.0), 0.02)
        self.assertEqual(figures["output_sign"], "-1")
        for value in figures.values():
            float(value)

    def test_plot(self):
        png = self.folder / "ptc.png"
        status, _, _ = self.run_main(self.frames, "--png", png, "--title", "synthetic, 22 uV/e-")
        self.assertEqual(status, 0)
        self.assertEqual(png_size(png), (640, 480))
        self.assertLess(png.stat().st_size, 100_000)

    def test_bad_input_fails_with_a_message(self):
        bad = self.folder / "bad.txt"
        bad.write_text("0 0 0 0.0 1.4\n0 1 0 0.0\n")
        status, out, err = self.run_main(bad)
        self.assertEqual(status, 1)
        self.assertEqual(out, "")
        self.assertIn("line 2: 4 fields", err)

    def test_missing_file_fails(self):
        status, _, err = self.run_main(self.folder / "absent.npz")
        self.assertEqual(status, 1)
        self.assertIn("absent.npz", err)

    def test_module_exit_status(self):
        bad = self.folder / "bad.txt"
        bad.write_text("0 0 0 0.0 nan\n")
        run = subprocess.run([sys.executable, "-m", "ptc.measure", str(bad)], cwd=ROOT,
                             capture_output=True, text=True, timeout=60)
        self.assertEqual(run.returncode, 1)
        self.assertIn("VOLTS is not finite", run.stderr)


if __name__ == "__main__":
    unittest.main()
