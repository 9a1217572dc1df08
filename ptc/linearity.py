# ==============================================================================
# linearity.py  linear range of a transfer curve
# ==============================================================================
"""Linear range: the widest span from the dark end whose points all lie within
a tolerance of their own least-squares line, as a share of that span."""

import math


def _fit(xs, ys):
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise ValueError("the charges of a fit are all equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sxx
    return slope, mean_y - slope * mean_x


def linear_range(charges, volts, tolerance=0.01):
    """Return (span in volts, number of points used).

    Points are taken in order of charge from the first one; the range ends at
    the last point for which every point so far lies within tolerance times
    the output span of their best-fit line.
    """
    if len(charges) != len(volts):
        raise ValueError(f"{len(charges)} charges against {len(volts)} outputs")
    if len(charges) < 3:
        raise ValueError("a linear range needs at least three points")
    for value in (*charges, *volts):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"not a finite number: {value!r}")
    if any(later <= earlier for earlier, later in zip(charges, charges[1:])):
        raise ValueError("charges must rise strictly")

    best = (0.0, 0)
    for end in range(3, len(charges) + 1):
        xs, ys = charges[:end], volts[:end]
        slope, offset = _fit(xs, ys)
        span = abs(slope * (xs[-1] - xs[0]))
        worst = max(abs(y - (slope * x + offset)) for x, y in zip(xs, ys))
        if span == 0 or worst > tolerance * span:
            break
        best = (abs(ys[-1] - ys[0]), end)
    return best
