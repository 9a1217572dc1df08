# ==============================================================================
# plot_noise.py  read noise contributors at the column output
# ==============================================================================
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ptc import noise_post  # noqa: E402

LABELS = {
    "follower_uv":   "pixel follower",
    "load_uv":       "column load",
    "vbp_uv":        "VBP line",
    "col_other_uv":  "rest of the column",
    "vclamp_uv":     "clamp level",
    "clamp_uv":      "clamp kT/C",
    "hold_uv":       "hold kT/C",
    "ota_uv":        "output buffer",
    "vbn_uv":        "VBN line",
    "out_other_uv":  "rest of the output",
    "vlift_uv":      "held lift level",
    "vrst_uv":       "VRST buffer",
    "vrst_other_uv": "rest of the VRST line",
}


def contributors(folder):
    """The post's estimate from the run folder's log and spectra."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise ValueError(f"{log}: no such file, run the noise bench first")
    try:
        figures = noise_post.deck_figures(log.read_text())
    except ValueError as error:
        raise ValueError(f"{log}: {error}") from None
    powers = {}
    for run, file_name in noise_post.RUNS.items():
        raw = folder / file_name
        if not raw.is_file():
            raise ValueError(f"{raw}: no such file, the noise bench did not finish")
        try:
            names, columns = noise_post.read_raw(raw.read_bytes())
            powers[run] = noise_post.split(names, columns, noise_post.run_paths(run))
        except (KeyError, ValueError) as error:
            raise ValueError(f"{raw}: {error}") from None
    result = noise_post.estimate(figures, powers)
    summed = [name for name, _, _ in noise_post.TERMS] + list(noise_post.DECK_TERMS)
    unnamed = [name for name in summed if name not in LABELS]
    if unnamed:
        raise ValueError(f"no label for the contributor {unnamed[0]}")
    return {name: result[name] for name in summed}, result["total_uv"], result["read_e"], figures["uv_per_e"]


def main(argv):
    if len(argv) != 4:
        print("usage: plot_noise.py RUN_FOLDER OUTPUT.png RUN_NAME", file=sys.stderr)
        return 2
    try:
        terms, total, electrons, gain = contributors(argv[1])
    except ValueError as error:
        print(f"plot_noise.py: {error}", file=sys.stderr)
        return 1

    # ---- bars, largest at the top -----------------------------------------------
    order = sorted(terms, key=terms.get)
    values = [terms[name] for name in order]
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    bars = axes.barh([LABELS[name] for name in order], values, height=0.65, color="C0")
    for bar, value in zip(bars, values):
        axes.text(bar.get_width(), bar.get_y() + bar.get_height() / 2, f" {value:.0f}" if value >= 10 else f" {value:.1f}",
                  va="center", fontsize=7)
    axes.set_xlim(0, max(values) * 1.12)
    axes.set_xlabel("uV rms at the output (contributors add in power)")
    axes.tick_params(axis="y", labelsize=8)
    axes.grid(axis="x", alpha=0.3)

    figure.suptitle(
        f"Read noise estimate {total:.0f} uV rms, {electrons:.1f} e- at {gain:.1f} uV/e-, "
        f"without reset kT/C\n({argv[3]})", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
