# ==============================================================================
# measure.py  photon-transfer figures and plot of a frame set
# ==============================================================================
"""python3 -m ptc.measure FRAMES [--png FILE] [--title TEXT]

Prints the photon-transfer figures of a frame set as name = number lines.
An output_sign of -1 means the output falls as light grows. Bad input ends
with a message on standard error and exit status 1.
"""

import argparse
import sys

import numpy as np

from ptc.frames import read_frames
from ptc.transfer import transfer

FORMATS = {"levels_used": "{}", "output_sign": "{:+d}"}


def print_figures(result, stream=None):
    stream = stream or sys.stdout
    for name, value in result.figures().items():
        text = FORMATS.get(name, "{:.5g}").format(value)
        print(f"{name} = {text}", file=stream)


def plot(result, path, title=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    shown = np.flatnonzero(result.signal > 0)
    fitted = result.fit_levels
    others = np.setdiff1d(shown, fitted)
    floor = result.read_noise_v
    gain = result.gain_v_per_e
    crossing = floor ** 2 / gain
    line = np.geomspace(min(result.signal[shown].min(), crossing / 3), result.signal[shown].max(), 200)

    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    axes.loglog(result.signal[others], result.noise[others], "o", mfc="none", color="tab:gray",
                ms=5, label="levels outside the fit")
    axes.loglog(result.signal[fitted], result.noise[fitted], "o", color="tab:blue", ms=5,
                label="levels of the fit")
    axes.loglog(line, np.sqrt(gain * line), "-", color="tab:orange", lw=1,
                label=f"shot noise, {gain * 1e6:.3g} uV/e-")
    axes.loglog(line, np.sqrt(gain * line + floor ** 2), "-", color="tab:gray", lw=0.8,
                label="shot and read noise")
    axes.axhline(floor, ls="--", color="tab:green", lw=1,
                 label=f"read noise, {floor * 1e6:.3g} uV ({result.read_noise_e:.3g} e-)")
    axes.axvline(result.linear_range_v, ls=":", color="tab:red", lw=1,
                 label=f"linear range, {result.linear_range_v:.3g} V ({result.full_well_e:.0f} e-)")
    axes.set_xlabel("signal (V)")
    axes.set_ylabel("temporal noise (V rms)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    axes.set_title(title or "Photon transfer curve", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ptc.measure",
                                     description="Photon-transfer figures of a frame set.")
    parser.add_argument("frames", metavar="FRAMES", help=".npz archive or text frame set")
    parser.add_argument("--png", metavar="FILE", help="write the photon transfer curve here")
    parser.add_argument("--title", metavar="TEXT", help="title of the plot")
    arguments = parser.parse_args(argv)

    try:
        result = transfer(read_frames(arguments.frames))
    except (OSError, ValueError) as error:
        print(f"ptc.measure: {arguments.frames}: {error}", file=sys.stderr)
        return 1
    print_figures(result)
    if arguments.png:
        try:
            plot(result, arguments.png, arguments.title)
        except OSError as error:
            print(f"ptc.measure: {arguments.png}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
