# ==============================================================================
# test_coupling.py  electrode pairs read from an extraction
# ==============================================================================
import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from layout.coupling import couplings, main

CASES = Path(__file__).parent / "cases"


def pair(result, first, second):
    return result[frozenset((first, second))]


class KnownPairs(unittest.TestCase):

    def setUp(self):
        self.result = couplings((CASES / "coupling_tile.spice").read_text())

    def test_units_and_both_orders_add_up(self):
        self.assertAlmostEqual(pair(self.result, "PIX0", "PIX2"), 0.04)
        self.assertAlmostEqual(pair(self.result, "PIX0", "PIX1"), 0.02)

    def test_a_pair_with_no_capacitor_is_zero(self):
        self.assertEqual(pair(self.result, "PIX0", "PIX3"), 0.0)

    def test_other_nets_are_left_out(self):
        self.assertAlmostEqual(pair(self.result, "PIX1", "PIX3"), 0.04)


class Verdict(unittest.TestCase):

    def run_main(self, text, *limit):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "tile.spice"
            path.write_text(text)
            with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()):
                code = main(["coupling.py", str(path), *limit])
        return code, out.getvalue()

    def test_worst_side_pair_in_either_order(self):
        text = (CASES / "coupling_tile.spice").read_text()
        swapped = text.replace("C4 PIX3 PIX1 0.04f", "C4 PIX3 PIX1 0.02f").replace("C5 PIX3 PIX2 0.02f", "C5 PIX3 PIX2 0.04f")
        for case in (text, swapped):
            code, out = self.run_main(case)
            self.assertEqual(code, 0)
            self.assertIn("side_worst_ff = 0.04", out)

    def test_twice_the_coupling_fails_the_limit(self):
        text = (CASES / "coupling_tile.spice").read_text().replace("C4 PIX3 PIX1 0.04f", "C4 PIX3 PIX1 0.09f")
        code, _ = self.run_main(text)
        self.assertEqual(code, 1)

    def test_a_tighter_limit_is_applied(self):
        code, _ = self.run_main((CASES / "coupling_tile.spice").read_text(), "0.03")
        self.assertEqual(code, 1)


class GarbledInput(unittest.TestCase):

    def test_missing_node(self):
        with self.assertRaises(ValueError):
            couplings("C1 PIX0 PIX1 0.02f\nC2 PIX1 PIX2 0.02f\n")

    def test_unreadable_value(self):
        with self.assertRaises(ValueError):
            couplings((CASES / "coupling_tile.spice").read_text().replace("0.02f", "twenty"))

    def test_capacitor_without_value(self):
        with self.assertRaises(ValueError):
            couplings("C1 PIX0 PIX1\nC2 PIX2 PIX3 1f\n")

    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            main(["coupling.py", str(CASES / "no_such_tile.spice")])


if __name__ == "__main__":
    unittest.main()
