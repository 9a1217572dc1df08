# ==============================================================================
# plot_drift.py  dark drift of a released node at 70 C
# ==============================================================================
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LIMIT_MS = 100.0


def load(path):
    times, own, film = [], [], []
    with open(path) as trace:
        for number, line in enumerate(trace, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            try:
                values = [float(value) for value in line.split()]
            except ValueError:
                raise ValueError(f"{path} line {number}: not a number: {line!r}") from None
            if len(values) != 3:
                raise ValueError(f"{path} line {number}: three fields expected")
            if values[0] > LIMIT_MS:
                break
            times.append(values[0])
            own.append(values[1])
            film.append(values[2])
    if not times or times[-1] < LIMIT_MS:
        raise ValueError(f"{path}: the trace stops before {LIMIT_MS:g} ms")
    return times, own, film


def main(argv):
    if len(argv) != 4:
        print("usage: plot_drift.py TT_TRACE FF_HOT_TRACE OUTPUT.png", file=sys.stderr)
        return 2
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for path, corner, color in ((argv[1], "tt", "tab:blue"), (argv[2], "ff_hot", "tab:red")):
        try:
            times, own, film = load(path)
        except (OSError, ValueError) as error:
            print(f"plot_drift.py: {error}", file=sys.stderr)
            return 1
        axes.plot(times, own, "--", color=color, label=f"{corner}, node current alone")
        axes.plot(times, film, "-", color=color, label=f"{corner}, with the film, its dark current activated with temperature")
    for limit in (-20.0, 20.0):
        axes.axhline(limit, color="gray", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time from the release (ms)")
    axes.set_ylabel("node drift (mV)")
    # At 70 C the film's current is about 250 times the node's own, so a
    # linear scale near zero keeps the node's own drift readable
    axes.set_yscale("symlog", linthresh=20.0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.suptitle("Dark drift at 70 C (model, make inttime)", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[3])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
