# ==============================================================================
# test_coupling.py  electrode pairs read from an array extraction
# ==============================================================================
import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from layout.coupling import couplings, main

CASE = (Path(__file__).parent / "cases" / "coupling_array.spice").read_text()


def pair(pairs, first, second):
    return pairs.get(frozenset((first, second)), 0.0)


def run_main(text, *limit):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "tiles.spice"
        path.write_text(text)
        with contextlib.redirect_stdout(io.StringIO()) as out, contextlib.redirect_stderr(io.StringIO()):
            code = main(["coupling.py", str(path), *limit])
    figures = {}
    for line in out.getvalue().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return code, figures, out.getvalue()


class KnownPairs(unittest.TestCase):

    def setUp(self):
        self.pairs, self.totals = couplings(CASE)

    def test_units_and_both_orders_add_up(self):
        self.assertAlmostEqual(pair(self.pairs, "c0", "c1"), 0.03)
        self.assertAlmostEqual(pair(self.pairs, "c0", "c2"), 0.03)
        self.assertAlmostEqual(pair(self.pairs, "c0", "w1"), 0.005)

    def test_pairs_across_tiles(self):
        self.assertAlmostEqual(pair(self.pairs, "c0", "s2"), 0.04)
        self.assertAlmostEqual(pair(self.pairs, "e1", "ne3"), 0.03)
        self.assertEqual(pair(self.pairs, "c3", "ne0"), 0.0)

    def test_node_counts_every_capacitor_on_it(self):
        self.assertAlmostEqual(self.totals["c0"], 4.305)
        self.assertAlmostEqual(self.totals["c1"], 4.03)
        self.assertAlmostEqual(self.totals["nw2"], 4.0)


class Verdict(unittest.TestCase):

    def test_every_centre_pair_and_node_is_printed(self):
        code, figures, _ = run_main(CASE)
        self.assertEqual(code, 0)
        pairs = [name for name in figures if name.startswith("c") and not name.endswith("_node_ff")]
        self.assertEqual(len(pairs), 6 + 4 * 32)
        self.assertAlmostEqual(figures["c0_s2_ff"], 0.04)
        self.assertEqual(figures["c3_ne0_ff"], 0.0)
        self.assertAlmostEqual(figures["c0_node_ff"], 4.305)

    def test_worst_pair_in_either_order(self):
        swapped = CASE.replace("c.PIX0 s.PIX2 0.04f", "c.PIX0 s.PIX2 0.03f").replace(
            "ne.PIX3 e.PIX1 0.03f", "ne.PIX3 e.PIX1 0.04f")
        for text, worst in ((CASE, "c0 s2"), (swapped, "ne3 e1")):
            code, figures, out = run_main(text)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["worst_ff"], 0.04)
            self.assertIn(f"worst pair: {worst}\n", out)

    def test_a_pair_outside_the_centre_fails_the_limit(self):
        code, figures, _ = run_main(CASE.replace("ne.PIX3 e.PIX1 0.03f", "ne.PIX3 e.PIX1 0.09f"))
        self.assertEqual(code, 1)
        self.assertAlmostEqual(figures["worst_ff"], 0.09)

    def test_a_tighter_limit_is_applied(self):
        code, _, _ = run_main(CASE, "0.035")
        self.assertEqual(code, 1)


class GarbledInput(unittest.TestCase):

    def test_missing_electrode(self):
        with self.assertRaises(ValueError):
            couplings(CASE.replace("C36 nw.PIX3 sub 4f\n", ""))

    def test_unreadable_value(self):
        with self.assertRaises(ValueError):
            couplings(CASE.replace("0.02f", "twenty"))

    def test_capacitor_without_value(self):
        with self.assertRaises(ValueError):
            couplings(CASE.replace("C37 c.PIX1 c.PIX0 0.02f", "C37 c.PIX1 c.PIX0"))

    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            main(["coupling.py", str(Path(__file__).parent / "cases" / "no_such_array.spice")])


if __name__ == "__main__":
    unittest.main()
