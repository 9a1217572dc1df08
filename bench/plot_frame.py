# ==============================================================================
# plot_frame.py  plot of the frame bench's reads
# ==============================================================================
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIGNALS = ["vout", "pix0", "col", "y", "en", "clamp", "sample", "bot", "rn0", "valid"]


def read_wave(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(SIGNALS):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {2 * len(SIGNALS)}")
        rows.append([float(field) for field in fields])
    if len(rows) < 100:
        raise ValueError(f"{path}: only {len(rows)} rows")
    time = [row[0] for row in rows]
    return time, {name: [row[2 * index + 1] for row in rows] for index, name in enumerate(SIGNALS)}


def main(argv):
    if len(argv) != 4:
        print("usage: plot_frame.py RUN_FOLDER OUTPUT.png RUN_NAME", file=sys.stderr)
        return 2
    time, wave = read_wave(Path(argv[1]) / "frame_wave.txt")
    micro = [t * 1e6 for t in time]
    # The frame bench's reads start at 20 us and rows 1 and 2 end near 120 us
    shown = [index for index, t in enumerate(micro) if 15 <= t <= 120]

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.5), dpi=100)
    for name, style in (("pix0", "-"), ("col", "-"), ("y", "-"), ("vout", "-")):
        upper.plot([micro[i] for i in shown], [wave[name][i] for i in shown], style, lw=0.8,
                   label=name.upper())
    upper.set_ylabel("V")
    upper.legend(loc="upper right", fontsize=7, ncol=4)
    upper.grid(alpha=0.3)
    for offset, name in enumerate(("en", "rn0", "clamp", "sample", "bot", "valid")):
        level = [value / 1.2 * 0.8 + 1.1 * offset for value in wave[name]]
        lower.plot([micro[i] for i in shown], [level[i] for i in shown], lw=0.7)
        lower.text(14, 1.1 * offset + 0.2, name.upper(), fontsize=7, ha="right")
    lower.set_yticks([])
    lower.set_xlabel("time (us)")
    figure.suptitle(f"Whole column: four reads of pixel 0, then pixels 1 and 2 ({argv[3]})", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
