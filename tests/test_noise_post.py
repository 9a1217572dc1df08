# ==============================================================================
# test_noise_post.py  read noise split on spectra with known answers
# ==============================================================================
import math
import shutil
import struct
import tempfile
import unittest
from pathlib import Path

from ptc import noise_post
from ptc.noise_post import band_power, deck_figures, read_raw, split

CASES = Path(__file__).parent / "cases"
BAND = 1e6 - 1e3


def case_rows():
    rows = {}
    for line in (CASES / "noise_run.csv").read_text().splitlines():
        if line and not line.startswith("#"):
            name, *values = line.split(",")
            rows[name] = [float(value) for value in values]
    return rows


def whole_devices(rows):
    names = [name for name in rows if name != "frequency"]
    return [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]


def rawfile(rows, total_scale=1.0):
    """Binary ngspice rawfile of the rows, with their total added."""
    points = len(rows["frequency"])
    columns = dict(rows)
    columns["onoise_spectrum"] = [
        total_scale * math.sqrt(sum(rows[name][point] ** 2 for name in whole_devices(rows)))
        for point in range(points)
    ]
    names = ["frequency", "inoise_spectrum"] + [name for name in columns if name != "frequency"]
    columns["inoise_spectrum"] = [1.0] * points
    header = "Title: case\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    header += f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n"
    header += "".join(f"\t{index}\t{name}\tvoltage-density\n" for index, name in enumerate(names))
    body = b"".join(struct.pack("<" + "d" * len(names), *(columns[name][point] for name in names))
                    for point in range(points))
    return header.encode() + b"Binary:\n" + body


class RunFolder:

    def __init__(self, rows_by_run):
        self.folder = Path(tempfile.mkdtemp())
        shutil.copy(CASES / "noise_run.log", self.folder / "run.log")
        for run, file_name in noise_post.RUNS.items():
            (self.folder / file_name).write_bytes(rawfile(rows_by_run[run]))

    def figures(self):
        figures = deck_figures((self.folder / "run.log").read_text())
        powers = {}
        for run, file_name in noise_post.RUNS.items():
            names, columns = read_raw((self.folder / file_name).read_bytes())
            powers[run] = split(names, columns, noise_post.run_paths(run))
        return noise_post.estimate(figures, powers)

    def close(self):
        shutil.rmtree(self.folder)


def scaled(rows, name, factor):
    copy = {key: list(values) for key, values in rows.items()}
    copy[name] = [factor * value for value in copy[name]]
    return copy


class KnownSplit(unittest.TestCase):

    def setUp(self):
        rows = case_rows()
        self.run = RunFolder({"col": rows, "x": rows, "out": rows, "vlift": rows, "vrst": rows})
        self.result = self.run.figures()

    def tearDown(self):
        self.run.close()

    def test_column_terms_carry_both_samples_and_the_cds_gain(self):
        column = math.sqrt(2) * 0.75 * math.sqrt(BAND) * 1e6
        self.assertAlmostEqual(self.result["follower_uv"], 4e-7 * column, delta=0.01)
        self.assertAlmostEqual(self.result["load_uv"], 3e-7 * column, delta=0.01)
        self.assertAlmostEqual(self.result["vbp_uv"], 2e-7 * column, delta=0.01)

    def test_output_terms_are_taken_as_they_are(self):
        output = math.sqrt(BAND) * 1e6
        self.assertAlmostEqual(self.result["vclamp_uv"], 2e-7 * output, delta=0.01)
        self.assertAlmostEqual(self.result["ota_uv"], 1e-7 * output, delta=0.01)
        self.assertAlmostEqual(self.result["vbn_uv"], 2e-7 * output, delta=0.01)

    def test_lift_terms_carry_both_samples_and_the_node_gain(self):
        rows = case_rows()
        driver = {"onoise_n.xcol.xtile.xpix0.xmsf.nsg13_hv_pmos": "onoise_n.xcol.xdrv.xmvrstinp.nsg13_hv_pmos",
                  "onoise_n.xcol.xtile.xpix0.xmsf.nsg13_hv_pmos_idid": "onoise_n.xcol.xdrv.xmvrstinp.nsg13_hv_pmos_idid"}
        line = {driver.get(name, name): values for name, values in rows.items()}
        held = scaled(rows, "onoise_n.xcol.xota.xm1.nsg13_hv_pmos", 3)
        run = RunFolder({"col": rows, "x": rows, "out": rows, "vlift": held, "vrst": line})
        try:
            result = run.figures()
        finally:
            run.close()
        scale = math.sqrt(2) * 0.6 * math.sqrt(BAND) * 1e6
        self.assertAlmostEqual(result["vlift_uv"], math.sqrt(16 + 9 + 4 + 9 + 0.25) * 1e-7 * scale, delta=0.01)
        self.assertAlmostEqual(result["vrst_uv"], 4e-7 * scale, delta=0.01)
        self.assertAlmostEqual(result["vrst_other_uv"], math.sqrt(9 + 4 + 1 + 0.25) * 1e-7 * scale, delta=0.01)

    def test_rest_of_a_run_goes_to_its_other_term(self):
        output = math.sqrt(BAND) * 1e6
        rest = math.hypot(4e-7, math.hypot(3e-7, 5e-8))
        self.assertAlmostEqual(self.result["out_other_uv"], rest * output, delta=0.01)
        column = math.sqrt(2) * 0.75
        self.assertAlmostEqual(self.result["col_other_uv"], column * math.hypot(1e-7, 5e-8) * output, delta=0.01)

    def test_total_and_read_noise(self):
        summed = [value for name, value in self.result.items()
                  if name not in ("total_uv", "read_e", "x_other_uv")]
        self.assertAlmostEqual(self.result["total_uv"], math.sqrt(sum(v * v for v in summed)), places=6)
        self.assertAlmostEqual(self.result["read_e"], self.result["total_uv"] / 20.0, places=6)
        self.assertEqual((self.result["clamp_uv"], self.result["hold_uv"]), (30.0, 40.0))


class OneChangeMovesOneFigure(unittest.TestCase):

    def figures(self, rows):
        run = RunFolder({"col": rows, "x": rows, "out": rows, "vlift": rows, "vrst": rows})
        try:
            return run.figures()
        finally:
            run.close()

    def test_double_density_doubles_only_its_term(self):
        rows = case_rows()
        base = self.figures(rows)
        doubled = self.figures(scaled(rows, "onoise_n.xcol.xload.xmld.nsg13_hv_pmos", 2))
        self.assertAlmostEqual(doubled["load_uv"], 2 * base["load_uv"], delta=0.01)
        self.assertAlmostEqual(doubled["follower_uv"], base["follower_uv"], delta=0.01)
        self.assertAlmostEqual(doubled["vbp_uv"], base["vbp_uv"], delta=0.01)

    def test_swapped_densities_swap_the_terms(self):
        rows = case_rows()
        follower = "onoise_n.xcol.xtile.xpix0.xmsf.nsg13_hv_pmos"
        load = "onoise_n.xcol.xload.xmld.nsg13_hv_pmos"
        swapped = dict(rows)
        swapped[follower], swapped[load] = rows[load], rows[follower]
        swapped[follower + "_idid"] = rows[load]
        base = self.figures(rows)
        after = self.figures(swapped)
        self.assertAlmostEqual(after["follower_uv"], base["load_uv"], delta=0.01)
        self.assertAlmostEqual(after["load_uv"], base["follower_uv"], delta=0.01)
        self.assertGreater(base["follower_uv"], base["load_uv"])


class Integration(unittest.TestCase):

    def test_flicker_density_integrates_to_a_logarithm(self):
        frequency = [1e3, 1e4, 1e5]
        density = [math.sqrt(1e-12 * 1e3 / f) for f in frequency]
        self.assertAlmostEqual(band_power(frequency, density), 1e-9 * math.log(100), delta=1e-15)

    def test_white_density_integrates_to_its_band(self):
        self.assertAlmostEqual(band_power([1e3, 1e4, 1e6], [1e-7] * 3), 1e-14 * BAND, delta=1e-16)


class GarbledInput(unittest.TestCase):

    def test_cut_rawfile(self):
        data = rawfile(case_rows())
        with self.assertRaises(ValueError):
            read_raw(data[:-8])

    def test_rawfile_without_binary_section(self):
        with self.assertRaises(ValueError):
            read_raw(rawfile(case_rows()).replace(b"Binary:\n", b"Values:\n"))

    def test_parts_that_miss_the_total(self):
        names, columns = read_raw(rawfile(case_rows(), total_scale=1.1))
        with self.assertRaises(ValueError):
            split(names, columns, ["xcol.xload."])

    def test_log_without_gain(self):
        text = (CASES / "noise_run.log").read_text().replace("uv_per_e", "uv_per_x")
        with self.assertRaises(ValueError):
            deck_figures(text)

    def test_missing_run_fails_the_script(self):
        rows = case_rows()
        run = RunFolder({"col": rows, "x": rows, "out": rows, "vlift": rows, "vrst": rows})
        try:
            (run.folder / "noise_x.raw").unlink()
            with self.assertRaises(FileNotFoundError):
                noise_post.main(["noise_post", str(run.folder)])
        finally:
            run.close()


if __name__ == "__main__":
    unittest.main()
