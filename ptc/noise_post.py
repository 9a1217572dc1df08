# ==============================================================================
# noise_post.py  read noise split by contributor from the noise bench
# ==============================================================================
"""Integrates the noise bench's spectra device by device and prints the split."""

import math
import os
import re
import sys
from array import array
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Contributors at the output, in uV rms: (figure, run, instance path). A term
# without a path takes the rest of its run. The column run is weighted by
# sqrt(2) gcds, since both samples of a read carry it and the CDS divides it.
# The held lift level and VRST runs are weighted by sqrt(2) gain, since the
# release that starts an integration and the next reset sample each take the
# line's level and the node carries it to the output. The other runs are
# already at the output
TERMS = (
    ("follower_uv",  "col", "xcol.xtile."),
    ("load_uv",      "col", "xcol.xload."),
    ("vbp_uv",       "col", "xcol.xbias."),
    ("col_other_uv", "col", None),
    ("vclamp_uv",    "x",   "xcol.xbias."),
    ("ota_uv",       "out", "xcol.xota."),
    ("vbn_uv",       "out", "xcol.xbias."),
    ("out_other_uv", "out", None),
    ("vlift_uv",     "vlift", None),
    ("vrst_uv",      "vrst", "xcol.xdrv."),
    ("vrst_other_uv", "vrst", None),
)

# Printed beside the sum but not in it: the rest of the clamp run is the
# switches' kT/C, which clamp_uv counts, and column noise that the column
# run counts
SHOWN = (
    ("x_other_uv", "x", None),
)

# Figures the deck computes itself and that join the sum as they are
DECK_TERMS = ("clamp_uv", "hold_uv")

RUNS = {"col": "noise_col.raw", "x": "noise_x.raw", "out": "noise_out.raw",
        "vlift": "noise_vlift.raw", "vrst": "noise_vrst.raw"}

# The deck's figure that scales each weighted run, beside sqrt(2)
WEIGHTS = {"col": "gcds", "vlift": "gain", "vrst": "gain"}

# Device densities must add up to the run's own total at every frequency
TOLERANCE = 1e-3


# ---- rawfile -----------------------------------------------------------------

def read_raw(data):
    """Names and columns of a real binary ngspice rawfile."""
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise ValueError("no binary section in the rawfile")
    header = data[:split].decode("ascii", "replace")
    fields = dict(re.findall(r"(?m)^([A-Za-z. ]+):[ \t]*(.*)$", header))
    if fields.get("Flags", "").strip() != "real":
        raise ValueError("the rawfile is not real data")
    count = int(fields["No. Variables"])
    points = int(fields["No. Points"])
    if "\nVariables:\n" not in header:
        raise ValueError("the rawfile lists no variables")
    lines = [line for line in header.split("\nVariables:\n", 1)[1].splitlines() if line.strip()]
    names = []
    for line in lines:
        parts = line.split("\t")
        if len(parts) < 4 or parts[1].strip() != str(len(names)):
            raise ValueError(f"unreadable variable line: {line!r}")
        names.append(parts[2])
    if len(names) != count or count < 2:
        raise ValueError(f"the rawfile names {len(names)} of {count} variables")
    values = array("d")
    body = data[split + len(marker):]
    if len(body) != 8 * count * points:
        raise ValueError("the rawfile's data is cut short or too long")
    values.frombytes(body)
    if sys.byteorder != "little":
        values.byteswap()
    columns = [values[index::count] for index in range(count)]
    return names, columns


# ---- split -------------------------------------------------------------------

def band_power(frequency, density):
    """Integral of density squared over the grid, power law between points."""
    total = 0.0
    for index in range(1, len(frequency)):
        f1, f2 = frequency[index - 1], frequency[index]
        s1, s2 = density[index - 1] ** 2, density[index] ** 2
        if f2 <= f1 or f1 <= 0:
            raise ValueError("the frequency grid does not rise")
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def devices(names):
    """Output-noise vectors of whole devices, without their partial sources."""
    candidates = {name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"}
    whole = []
    for name in candidates:
        cuts = [match.start() for match in re.finditer("_", name)]
        if not any(name[:cut] in candidates for cut in cuts):
            whole.append(name)
    return sorted(whole)


def instance_path(name):
    """xcol.xbias.xmc1.nsg13_hv_nmos from onoise_n.xcol.xbias.xmc1.nsg13_hv_nmos."""
    path = name[len("onoise_"):]
    return path.split(".", 1)[1] if "." in path else path


def split(names, columns, paths):
    """Noise power under each instance path and in the rest of the run."""
    index = {name: position for position, name in enumerate(names)}
    for needed in ("frequency", "onoise_spectrum"):
        if needed not in index:
            raise ValueError(f"the rawfile has no {needed}")
    frequency = columns[index["frequency"]]
    whole = devices(names)
    if not whole:
        raise ValueError("the rawfile has no device contributions")

    total = columns[index["onoise_spectrum"]]
    for point in range(len(frequency)):
        summed = sum(columns[index[name]][point] ** 2 for name in whole)
        if abs(summed - total[point] ** 2) > TOLERANCE * total[point] ** 2:
            raise ValueError(f"device noise does not add up to the total at {frequency[point]:.4g} Hz")

    powers = {path: 0.0 for path in paths}
    powers[None] = 0.0
    for name in whole:
        matches = [path for path in paths if instance_path(name).startswith(path)]
        key = matches[0] if matches else None
        powers[key] += band_power(frequency, columns[index[name]])
    run_total = band_power(frequency, total)
    if abs(sum(powers.values()) - run_total) > TOLERANCE * run_total:
        raise ValueError("the parts do not add up to the run's total")
    return powers


# ---- figures -----------------------------------------------------------------

def deck_figures(text):
    values = {}
    for name, value in re.findall(rf"(?m)^(\w+)\s*=\s*({NUMBER})(?=\s|$)", text):
        values[name] = float(value)
    for needed in ("uv_per_e",) + tuple(WEIGHTS.values()) + DECK_TERMS:
        if needed not in values:
            raise ValueError(f"the log has no {needed}")
        if not math.isfinite(values[needed]) or values[needed] <= 0:
            raise ValueError(f"{needed} is not a positive number")
    return values


def estimate(figures, powers):
    """Each contributor at the output in uV rms, the total and read_e."""
    def term(run, path):
        scale = math.sqrt(2) * figures[WEIGHTS[run]] if run in WEIGHTS else 1.0
        return scale * math.sqrt(powers[run][path]) * 1e6

    result = {figure: term(run, path) for figure, run, path in TERMS}
    for figure in DECK_TERMS:
        result[figure] = figures[figure]
    total = math.sqrt(sum(value ** 2 for value in result.values()))
    result["total_uv"] = total
    result["read_e"] = total / figures["uv_per_e"]
    for figure, run, path in SHOWN:
        result[figure] = term(run, path)
    return result


def run_paths(run):
    return [path for _, name, path in TERMS + SHOWN if name == run and path is not None]


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])
    figures = deck_figures((folder / "run.log").read_text())
    powers = {}
    for run, file_name in RUNS.items():
        names, columns = read_raw((folder / file_name).read_bytes())
        powers[run] = split(names, columns, run_paths(run))
    for name, value in estimate(figures, powers).items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
