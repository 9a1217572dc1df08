# ==============================================================================
# plot_linearity.py  output against charge with best-fit residual
# ==============================================================================
import sys
from pathlib import Path
from statistics import linear_regression

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ptc.linearity import linear_range  # noqa: E402
from ptc.linrange_post import reads_from  # noqa: E402

TOLERANCE = 0.01


def load(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise ValueError(f"{log}: no such file, run the linrange bench first")
    try:
        charges, volts = reads_from(log.read_text())
        span, used = linear_range(charges, volts, TOLERANCE)
    except ValueError as error:
        raise ValueError(f"{log}: {error}") from None
    if used < 3:
        raise ValueError(f"{log}: the first three reads are not within {TOLERANCE:.0%} of a line")
    return charges, volts, span, used


def main(argv):
    if len(argv) != 4:
        print("usage: plot_linearity.py RUN_FOLDER OUTPUT.png RUN_NAME", file=sys.stderr)
        return 2
    try:
        charges, volts, span, used = load(argv[1])
    except ValueError as error:
        print(f"plot_linearity.py: {error}", file=sys.stderr)
        return 1

    # ---- fit over the linear range ---------------------------------------------
    kilo = [charge / 1e3 for charge in charges]
    output = volts
    slope, offset = linear_regression(kilo[:used], output[:used])
    fitted = [slope * x + offset for x in kilo]
    residual = [(y - fit) * 1e3 for y, fit in zip(output, fitted)]
    band = TOLERANCE * abs(slope * (kilo[used - 1] - kilo[0])) * 1e3
    end = kilo[used - 1]

    # ---- transfer curve --------------------------------------------------------
    figure, (upper, lower) = plt.subplots(
        2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100, gridspec_kw={"height_ratios": [2.2, 1]})
    upper.plot(kilo, output, "o", ms=4, color="C0", label="read (VOUT)")
    upper.plot(kilo[:used], fitted[:used], "-", lw=0.9, color="C1",
               label=f"best fit, first {used} reads ({slope * 1e3:.2f} uV/e-)")
    upper.plot(kilo[used - 1:], fitted[used - 1:], ":", lw=0.9, color="C1")
    upper.axvline(end, color="0.4", lw=0.8, ls="--")
    upper.text(end, max(output) if slope < 0 else min(output),
               f"end of linear range \n{span:.3f} V, {end:.1f} ke- ",
               fontsize=7, va="top" if slope < 0 else "bottom", ha="right")
    upper.set_ylabel("output (V)")
    upper.legend(loc="upper left" if slope > 0 else "lower left", fontsize=7)
    upper.grid(alpha=0.3)

    # ---- residual --------------------------------------------------------------
    lower.axhspan(-band, band, color="C2", alpha=0.15, lw=0, label=f"{TOLERANCE:.0%} of span")
    lower.plot(kilo[:used], residual[:used], "o", ms=3.5, color="C0")
    # Reads past the range can lie far off the line; they are pinned to the
    # panel's edge as triangles so that the band stays readable
    limit = max(3 * band, 1.5 * max(abs(value) for value in residual[:used]))
    edge = 0.9 * limit
    outside = list(zip(kilo[used:], residual[used:]))
    within = [(x, value) for x, value in outside if abs(value) <= edge]
    lower.plot([x for x, _ in within], [value for _, value in within], "x", ms=4, color="C3",
               label="outside range" if within else None)
    for sign, marker in ((-1, "v"), (1, "^")):
        pinned = [x for x, value in outside if abs(value) > edge and value * sign > 0]
        lower.plot(pinned, [sign * edge] * len(pinned), marker, ms=4, color="C3",
                   label="outside range, off scale" if pinned else None)
    lower.axvline(end, color="0.4", lw=0.8, ls="--")
    lower.set_ylim(-limit, limit)
    lower.set_ylabel("residual (mV)")
    lower.set_xlabel("charge (ke-)")
    lower.legend(loc="upper left", fontsize=7, ncol=3)
    lower.grid(alpha=0.3)

    figure.suptitle(f"Linearity at the column output ({argv[3]})", fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
