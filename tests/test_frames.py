# ==============================================================================
# test_frames.py  frame sets in archive and text form, and garbled ones
# ==============================================================================
import tempfile
import unittest
from pathlib import Path

import numpy as np

from ptc.frames import Frames, checked, format_text, parse_text, read_frames, write_archive
from tests.synthetic import SHARES, sweep, sweep_arrays


# ---- text form -----------------------------------------------------------------

def small_text(**options):
    return format_text(sweep(frames=4, pixels=3, **options))


def without_line(text, number):
    lines = text.splitlines(keepends=True)
    del lines[number]
    return "".join(lines)


def replaced_field(text, number, field, value):
    lines = text.splitlines(keepends=True)
    fields = lines[number].split()
    fields[field] = value
    lines[number] = " ".join(fields) + "\n"
    return "".join(lines)


class GarbledText(unittest.TestCase):

    def test_text_reads_back_exactly(self):
        frames = sweep(frames=4, pixels=3)
        again = parse_text(format_text(frames))
        np.testing.assert_array_equal(again.volts, frames.volts)
        np.testing.assert_array_equal(again.exposure, frames.exposure)

    def test_lines_in_any_order_with_comments(self):
        frames = sweep(frames=4, pixels=3)
        lines = format_text(frames).splitlines()
        body = lines[1:][::-1]
        text = "# sweep\n\n" + "\n".join(line + "  # read" for line in body) + "\n"
        np.testing.assert_array_equal(parse_text(text).volts, frames.volts)

    def test_missing_read(self):
        with self.assertRaisesRegex(ValueError, "no read of level 0 frame 2 pixel 1"):
            parse_text(without_line(small_text(), 1 + 2 * 3 + 1))

    def test_last_read_missing(self):
        text = small_text()
        with self.assertRaisesRegex(ValueError, "no read of level 21 frame 3 pixel 2"):
            parse_text(without_line(text, len(text.splitlines()) - 1))

    def test_duplicated_read(self):
        lines = small_text().splitlines(keepends=True)
        text = "".join(lines + [lines[5]])
        with self.assertRaisesRegex(ValueError, "already read on line 6"):
            parse_text(text)

    def test_truncated_line(self):
        lines = small_text().splitlines(keepends=True)
        lines[10] = " ".join(lines[10].split()[:4]) + "\n"
        with self.assertRaisesRegex(ValueError, "line 11: 4 fields"):
            parse_text("".join(lines))

    def test_level_with_two_exposures(self):
        text = replaced_field(small_text(), 40, 3, "123.0")
        with self.assertRaisesRegex(ValueError, "line 41: level 3 has exposure 123.0"):
            parse_text(text)

    def test_not_finite(self):
        for value in ("nan", "NaN", "inf", "-Infinity"):
            with self.subTest(value=value):
                with self.assertRaisesRegex(ValueError, "line 20: VOLTS is not finite"):
                    parse_text(replaced_field(small_text(), 19, 4, value))

    def test_not_a_number(self):
        for field, value, name in ((4, "1.2.3", "VOLTS"), (4, "0x1p3", "VOLTS"), (3, "dark", "EXPOSURE"),
                                   (0, "1.0", "LEVEL"), (1, "-1", "FRAME"), (2, "p3", "PIXEL")):
            with self.subTest(value=value):
                with self.assertRaisesRegex(ValueError, f"line 20: {name} is not"):
                    parse_text(replaced_field(small_text(), 19, field, value))

    def test_no_reads(self):
        with self.assertRaisesRegex(ValueError, "no reads"):
            parse_text("# LEVEL FRAME PIXEL EXPOSURE VOLTS\n\n")

    def test_too_few_frames_or_levels(self):
        with self.assertRaisesRegex(ValueError, "1 frames a level"):
            parse_text(format_text(sweep(frames=1, pixels=3)))
        with self.assertRaisesRegex(ValueError, "2 levels"):
            parse_text(format_text(sweep(frames=4, pixels=3, shares=(0, 0.5))))

    def test_first_level_not_dark(self):
        frames = Frames(*sweep_arrays(frames=4, pixels=3, shares=SHARES[1:]))
        with self.assertRaisesRegex(ValueError, "first level must be dark"):
            parse_text(format_text(frames))


# ---- arrays --------------------------------------------------------------------

class GarbledArrays(unittest.TestCase):

    def test_nan(self):
        frames = sweep()
        frames.volts[4, 7, 100] = np.nan
        with self.assertRaisesRegex(ValueError, "not finite at level 4 frame 7 pixel 100"):
            checked(frames.volts, frames.exposure)

    def test_infinite_exposure(self):
        frames = sweep()
        frames.exposure[-1] = np.inf
        with self.assertRaisesRegex(ValueError, "exposure of level 21 is not finite"):
            checked(frames.volts, frames.exposure)

    def test_wrong_shape(self):
        frames = sweep()
        with self.assertRaisesRegex(ValueError, r"not \(levels, frames, pixels\)"):
            checked(frames.volts.reshape(len(SHARES), -1), frames.exposure)
        with self.assertRaisesRegex(ValueError, r"not \(22,\) for 22 levels"):
            checked(frames.volts, frames.exposure[:-1])
        with self.assertRaisesRegex(ValueError, "not float64"):
            checked(frames.volts.astype(np.float32), frames.exposure)

    def test_exposures_not_rising(self):
        frames = sweep()
        exposure = frames.exposure.copy()
        exposure[[5, 6]] = exposure[[6, 5]]
        with self.assertRaisesRegex(ValueError, "do not rise strictly: level 6"):
            checked(frames.volts, exposure)

    def test_repeated_exposure(self):
        frames = sweep()
        exposure = frames.exposure.copy()
        exposure[6] = exposure[5]
        with self.assertRaisesRegex(ValueError, "do not rise strictly"):
            checked(frames.volts, exposure)


# ---- files ---------------------------------------------------------------------

class GarbledFiles(unittest.TestCase):

    def setUp(self):
        temporary = tempfile.TemporaryDirectory()
        self.addCleanup(temporary.cleanup)
        self.folder = Path(temporary.name)

    def archive(self, name, **arrays):
        path = self.folder / name
        with open(path, "wb") as handle:
            np.savez(handle, **arrays)
        return path

    def test_archive_and_text_agree(self):
        frames = sweep(frames=8, pixels=16)
        write_archive(self.folder / "sweep.npz", frames)
        (self.folder / "sweep.txt").write_text(format_text(frames))
        from_archive = read_frames(self.folder / "sweep.npz")
        from_text = read_frames(self.folder / "sweep.txt")
        np.testing.assert_array_equal(from_archive.volts, from_text.volts)
        np.testing.assert_array_equal(from_archive.exposure, from_text.exposure)
        self.assertIsNone(from_text.sign)

    def test_archive_keeps_the_sign(self):
        frames = sweep(frames=8, pixels=16)
        frames.sign = -1
        write_archive(self.folder / "sweep.npz", frames)
        self.assertEqual(read_frames(self.folder / "sweep.npz").sign, -1)

    def test_archive_without_exposure(self):
        path = self.archive("part.npz", volts=sweep().volts)
        with self.assertRaisesRegex(ValueError, "no exposure array"):
            read_frames(path)

    def test_archive_with_an_unknown_array(self):
        frames = sweep()
        path = self.archive("extra.npz", volts=frames.volts, exposure=frames.exposure, signs=-1)
        with self.assertRaisesRegex(ValueError, "unknown arrays in the archive: signs"):
            read_frames(path)

    def test_archive_with_a_bad_sign(self):
        frames = sweep()
        for sign in (0, 2, -1.0, np.array([1, 1])):
            with self.subTest(sign=sign):
                path = self.archive("sign.npz", volts=frames.volts, exposure=frames.exposure, sign=sign)
                with self.assertRaisesRegex(ValueError, "sign must be the integer"):
                    read_frames(path)

    def test_archive_of_objects(self):
        path = self.archive("objects.npz", volts=np.array([None, 1.0], dtype=object),
                            exposure=np.zeros(2))
        with self.assertRaisesRegex(ValueError, "unreadable array"):
            read_frames(path)

    def test_cut_archive(self):
        frames = sweep()
        write_archive(self.folder / "sweep.npz", frames)
        data = (self.folder / "sweep.npz").read_bytes()
        (self.folder / "cut.npz").write_bytes(data[: len(data) // 2])
        with self.assertRaisesRegex(ValueError, "not a readable .npz archive"):
            read_frames(self.folder / "cut.npz")

    def test_single_array(self):
        np.save(self.folder / "volts.npy", sweep().volts)
        with self.assertRaisesRegex(ValueError, "not a .npz archive"):
            read_frames(self.folder / "volts.npy")

    def test_binary_file(self):
        (self.folder / "noise.bin").write_bytes(bytes(range(256)))
        with self.assertRaisesRegex(ValueError, "neither a .npz archive nor ASCII text"):
            read_frames(self.folder / "noise.bin")


if __name__ == "__main__":
    unittest.main()
