# ==============================================================================
# transfer.py  photon transfer curve, conversion gain and full well
# ==============================================================================
"""Photon transfer of a frame set (see ptc.frames for the format).

The signal of a level is the mean of its reads less the mean of the dark
level's, taken with the sign that makes it grow with exposure. The sign is
found from the data as the direction from the dark level to the brightest
one, and a sign stored with the frames must agree with it. The temporal
variance of a level is the variance of each pixel over the frames (ddof=1),
averaged over the pixels. The dark level's variance is the read variance.

In the shot-noise region the variance rises as K times the signal on top of
the read variance, where K is the conversion gain in V/e-. K is fitted to
the variance less the read variance against the signal, through the origin
and weighted by the inverse square of the variance, since the error of a
variance estimate is proportional to the variance itself. The levels of the
fit are chosen by one rule. A level is used when all of these hold:

* it is inside the linear range (ptc.linearity.linear_range on the signal
  against exposure),
* its variance exceeds SHOT_RATIO times the read variance,
* its signal is positive and at most SATURATION_SHARE of the signal of the
  level with the largest variance.

The last condition keeps the fit away from the levels where the brightest
reads start to clip at full well, which lowers the variance well before it
bends the mean signal. At least MIN_FIT_LEVELS levels must meet the rule.

The shot-noise slope is the slope of log shot noise (the noise with the read
noise removed in quadrature) against log signal over the same levels, and
is 1/2 for pure shot noise. Full well is the linear range over K, so it is
resolved to the spacing of the levels near the top of the range.

The mean signal must not fall from one level to the next by more than
ORDER_LIMIT standard errors. A fall means levels out of order, or an output
that folds back past full well, and such a sweep must be cut before the
fold.
"""

from dataclasses import dataclass

import numpy as np

from ptc.linearity import linear_range

SHOT_RATIO = 4.0
SATURATION_SHARE = 0.7
MIN_FIT_LEVELS = 3
ORDER_LIMIT = 5.0


@dataclass
class Transfer:
    exposure: np.ndarray
    signal: np.ndarray
    variance: np.ndarray
    sign: int
    linear_range_v: float
    linear_levels: int
    saturation_level: int
    fit_levels: np.ndarray
    gain_v_per_e: float
    shot_slope: float

    @property
    def noise(self):
        return np.sqrt(self.variance)

    @property
    def read_noise_v(self):
        return float(np.sqrt(self.variance[0]))

    @property
    def read_noise_e(self):
        return self.read_noise_v / self.gain_v_per_e

    @property
    def full_well_e(self):
        return self.linear_range_v / self.gain_v_per_e

    def figures(self):
        """Figures in the order they are printed."""
        return {
            "cg_uv_per_e":    self.gain_v_per_e * 1e6,
            "read_noise_uv":  self.read_noise_v * 1e6,
            "read_noise_e":   self.read_noise_e,
            "shot_slope":     self.shot_slope,
            "linear_range_v": self.linear_range_v,
            "full_well_e":    self.full_well_e,
            "levels_used":    len(self.fit_levels),
            "output_sign":    self.sign,
        }


# ---- level statistics --------------------------------------------------------

def level_variance(volts):
    """Temporal variance of each level, averaged over the pixels."""
    return volts.var(axis=1, ddof=1).mean(axis=1)


def level_errors(volts, variance):
    """Standard error of each level's mean.

    The larger of two estimates is taken: the pooled temporal variance over
    all reads, and the scatter of the frames' pixel means, which also holds
    noise that every pixel of a frame shares. Neither is allowed below the
    read variance's share, since the readout adds that much to every level.
    """
    frames, pixels = volts.shape[1:]
    pooled = np.maximum(variance, variance[0]) / (frames * pixels)
    shared = volts.mean(axis=2).var(axis=1, ddof=1) / frames
    return np.sqrt(np.maximum(pooled, shared))


def output_sign(means, errors, declared=None):
    """+1 if the output rises from the dark level to the brightest, else -1."""
    step = means[-1] - means[0]
    if abs(step) <= ORDER_LIMIT * np.hypot(errors[-1], errors[0]):
        raise ValueError(f"the output moves only {step:.3g} V from the dark level to the "
                         "brightest, within its noise")
    sign = 1 if step > 0 else -1
    if declared is not None and declared != sign:
        words = {1: "rising", -1: "falling"}
        raise ValueError(f"the frames declare a {words[declared]} output, but it is "
                         f"{words[sign]} from the dark level to the brightest")
    return sign


def check_order(signal, errors):
    """Raise if the signal falls from one level to the next beyond its noise."""
    for level in range(1, len(signal)):
        fall = signal[level - 1] - signal[level]
        error = np.hypot(errors[level - 1], errors[level])
        if fall > ORDER_LIMIT * error:
            raise ValueError(f"the signal falls {fall:.4g} V from level {level - 1} to level "
                             f"{level} ({fall / error:.0f} standard errors): "
                             "levels out of order, or an output folding back past full well")


# ---- fit region --------------------------------------------------------------

def fit_region(signal, variance, linear_levels):
    """Indices of the levels the rule admits, and the largest-variance level."""
    saturation = int(np.argmax(variance))
    index = np.arange(len(signal))
    used = ((index >= 1) & (index < linear_levels)
            & (variance > SHOT_RATIO * variance[0])
            & (signal > 0) & (signal <= SATURATION_SHARE * signal[saturation]))
    levels = np.flatnonzero(used)
    if len(levels) < MIN_FIT_LEVELS:
        raise ValueError(
            f"{len(levels)} levels lie in the shot-noise region, at least {MIN_FIT_LEVELS} are "
            f"needed: a level must be among the first {linear_levels} (the linear range), have "
            f"a variance above {SHOT_RATIO:g} times the read variance ({variance[0]:.3g} V^2) "
            f"and a signal up to {SATURATION_SHARE:g} of level {saturation}'s "
            f"({signal[saturation]:.4g} V)")
    return levels, saturation


def gain_fit(signal, shot_variance, variance):
    """Slope through the origin of shot variance against signal."""
    weight = 1.0 / variance ** 2
    gain = np.sum(weight * signal * shot_variance) / np.sum(weight * signal ** 2)
    if not gain > 0:
        raise ValueError(f"the variance does not rise with the signal (slope {gain:.3g} V/e-)")
    return float(gain)


def log_slope(signal, shot_variance):
    """Slope of log shot noise against log signal."""
    slope, _ = np.polyfit(np.log(signal), 0.5 * np.log(shot_variance), 1)
    return float(slope)


# ---- whole curve -------------------------------------------------------------

def transfer(frames):
    """Transfer of a checked frame set (ptc.frames.Frames)."""
    volts = frames.volts
    variance = level_variance(volts)
    # Rounding alone leaves a variance near (eps * volts) ** 2 on constant reads
    rounding = (16 * np.finfo(float).eps * np.abs(volts[0]).max()) ** 2
    if variance[0] <= rounding:
        raise ValueError("the dark level's reads do not change from frame to frame, so the "
                         "frames carry no temporal noise (noise-free frames?)")
    means = volts.mean(axis=(1, 2))
    errors = level_errors(volts, variance)
    sign = output_sign(means, errors, frames.sign)
    signal = sign * (means - means[0])
    check_order(signal, errors)

    span, linear_levels = linear_range(frames.exposure.tolist(), signal.tolist())
    if linear_levels < 3:
        raise ValueError(f"the first three levels do not lie on a line within 1 % of their own "
                         f"span ({signal[2]:.3g} V), so there is no linear range (standard errors "
                         f"of their means {errors[1]:.2g} V and {errors[2]:.2g} V)")
    levels, saturation = fit_region(signal, variance, linear_levels)
    shot_variance = variance[levels] - variance[0]
    gain = gain_fit(signal[levels], shot_variance, variance[levels])
    return Transfer(
        exposure=frames.exposure,
        signal=signal,
        variance=variance,
        sign=sign,
        linear_range_v=float(span),
        linear_levels=linear_levels,
        saturation_level=saturation,
        fit_levels=levels,
        gain_v_per_e=gain,
        shot_slope=log_slope(signal[levels], shot_variance),
    )
