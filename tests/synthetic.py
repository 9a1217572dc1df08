# ==============================================================================
# synthetic.py  photon-transfer sweeps of known gain for the tests
# ==============================================================================
import numpy as np

from ptc.frames import Frames, checked

# Light levels as shares of full well. The level at 0.99 keeps the top of the
# linear range within 1 % of full well, and the levels past 1 clip
SHARES = (0, 0.001, 0.003, 0.01, 0.03, 0.06, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9,
          0.95, 0.99, 1.05, 1.1, 1.2, 1.3)

ELECTRONS_PER_UNIT = 1000.0


def sweep(**options):
    return checked(*sweep_arrays(**options))


def sweep_arrays(gain_uv=22.0, full_well=30000, read_uv=60.0, frames=32, pixels=256, sign=-1, seed=1,
                 shares=SHARES, offset=1.4):
    """Volts and exposure of Poisson electrons clipped at full well, with Gaussian read noise."""
    rng = np.random.default_rng(seed)
    exposure = np.array(shares, dtype=float) * full_well / ELECTRONS_PER_UNIT
    shape = (len(exposure), frames, pixels)
    electrons = np.minimum(rng.poisson(exposure[:, None, None] * ELECTRONS_PER_UNIT, size=shape),
                           full_well)
    read = rng.normal(0.0, read_uv * 1e-6, size=shape)
    return offset + sign * gain_uv * 1e-6 * electrons + read, exposure


def exchanged(frames, first, second):
    """The frames with the reads of two levels exchanged."""
    volts = frames.volts.copy()
    volts[[first, second]] = volts[[second, first]]
    return Frames(volts, frames.exposure.copy(), frames.sign)


def relative(measured, expected):
    return abs(measured / expected - 1)
