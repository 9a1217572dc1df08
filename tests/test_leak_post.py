# ==============================================================================
# test_leak_post.py  M1a's node-side diffusion against the plain device
# ==============================================================================
import contextlib
import importlib.util
import io
import shutil
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("leak_post", ROOT / "bench" / "leak_post.py")
leak_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(leak_post)


def case(name):
    return (CASES / name).read_text()


class NodeDiffusion(unittest.TestCase):

    def test_extracted_source_side_on_the_node(self):
        area, perimeter, origin = leak_post.node_diffusion(case("leak_extracted.spice"))
        self.assertAlmostEqual(area * 1e12, 0.131, places=6)
        self.assertAlmostEqual(perimeter * 1e6, 1.47, places=6)
        self.assertIn("as and ps", origin)

    def test_far_side_is_not_taken(self):
        area, _, _ = leak_post.node_diffusion(case("leak_extracted.spice"))
        self.assertNotAlmostEqual(area * 1e12, 0.057, places=3)

    def test_other_pixel_is_not_taken(self):
        area, _, _ = leak_post.node_diffusion(case("leak_extracted.spice"))
        self.assertNotAlmostEqual(area * 1e12, 0.102, places=3)

    def test_schematic_default_follows_width(self):
        area, perimeter, origin = leak_post.node_diffusion(case("leak_schematic.spice"))
        self.assertAlmostEqual(area * 1e12, 0.6 * 0.34, places=6)
        self.assertAlmostEqual(perimeter * 1e6, 2 * (0.6 + 0.34), places=6)
        self.assertIn("xpix0.xm1a", origin)

    def test_missing_device_fails(self):
        with self.assertRaisesRegex(ValueError, "RSTN0"):
            leak_post.node_diffusion(case("leak_missing.spice"))

    def test_garbled_line_fails(self):
        with self.assertRaisesRegex(ValueError, "garbled"):
            leak_post.node_diffusion(case("leak_garbled.spice"))

    def test_missing_tile_fails(self):
        with self.assertRaisesRegex(ValueError, "pixtile"):
            leak_post.node_diffusion("* empty\n.subckt other A B\n.ends\n")

    def test_spice_suffixes(self):
        self.assertAlmostEqual(leak_post.spice_number("57f"), 57e-15)
        self.assertAlmostEqual(leak_post.spice_number("0.102p"), 0.102e-12)
        self.assertAlmostEqual(leak_post.spice_number("1.28u"), 1.28e-6)
        self.assertAlmostEqual(leak_post.spice_number("2meg"), 2e6)
        with self.assertRaises(ValueError):
            leak_post.spice_number("{w*2}")


class Main(unittest.TestCase):

    def run_in(self, netlist, log):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            shutil.copy(CASES / netlist, folder / "cells.spice")
            (folder / "run.log").write_text(log)
            out, err = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                code = leak_post.main(["leak_post", str(folder)])
            return code, out.getvalue(), err.getvalue()

    def test_equal_devices_pass_and_print(self):
        code, out, _ = self.run_in("leak_extracted.spice", case("leak_run.log"))
        self.assertEqual(code, 0)
        self.assertIn("m1a_node_area_um2 = 0.131", out)
        self.assertIn("m1a_node_perim_um = 1.47", out)

    def test_stale_plain_device_fails(self):
        log = case("leak_run.log").replace("1.310000000e-01", "1.020000000e-01")
        code, _, err = self.run_in("leak_extracted.spice", log)
        self.assertEqual(code, 1)
        self.assertIn("differ", err)

    def test_doubled_node_diffusion_fails(self):
        log = case("leak_run.log").replace("1.310000000e-01", "2.620000000e-01")
        code, _, _ = self.run_in("leak_extracted.spice", log)
        self.assertEqual(code, 1)

    def test_log_without_plain_figures_fails(self):
        code, _, err = self.run_in("leak_extracted.spice", "ratio = 21.3\n")
        self.assertEqual(code, 1)
        self.assertIn("plain_ad_um2", err)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "run.log").write_text(case("leak_run.log"))
            with contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(leak_post.main(["leak_post", folder]), 1)


if __name__ == "__main__":
    unittest.main()
