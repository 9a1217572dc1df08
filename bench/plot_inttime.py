# ==============================================================================
# plot_inttime.py  dark-limited integration time against temperature
# ==============================================================================
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def load(path):
    rows = {}
    with open(path) as record:
        for number, line in enumerate(record, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            fields = line.split()
            if len(fields) != 7:
                raise ValueError(f"{path} line {number}: seven fields expected: {line!r}")
            corner = fields[0]
            try:
                temp, own, own_reached, film, film_reached, _ = (float(value) for value in fields[1:])
            except ValueError:
                raise ValueError(f"{path} line {number}: not a number: {line!r}") from None
            rows.setdefault(corner, []).append((temp, own, bool(own_reached), film, bool(film_reached)))
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def main(argv):
    if len(argv) != 3:
        print("usage: plot_inttime.py RECORD OUTPUT.png", file=sys.stderr)
        return 2
    try:
        rows = load(argv[1])
    except (OSError, ValueError) as error:
        print(f"plot_inttime.py: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    styles = {"tt": "tab:blue", "ff_hot": "tab:red"}
    for corner, points in sorted(rows.items()):
        points.sort()
        color = styles.get(corner, "tab:gray")
        temps = [point[0] for point in points]
        axes.semilogy(temps, [point[3] for point in points], "o-", color=color,
                      label=f"{corner}, node and film, film rising with temperature")
        axes.semilogy(temps, [point[1] for point in points], "s--", color=color, alpha=0.6,
                      label=f"{corner}, node current alone")
        for point in points:
            if not point[2]:
                axes.annotate("not reached", (point[0], point[1]), fontsize=7,
                              textcoords="offset points", xytext=(4, 4))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("time to 20 mV of dark signal (ms)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.suptitle("Integration time against temperature (model, make inttime)", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
