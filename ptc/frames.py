# ==============================================================================
# frames.py  photon-transfer frame sets, archive and text forms
# ==============================================================================
"""Frame sets of a photon-transfer sweep.

A sweep holds a number of light levels. At every level the same pixels are
read in a number of frames, one read of each pixel a frame. The first level
is dark. A sweep is stored in one of two forms, and both read into the same
arrays.

The archive form is a NumPy .npz file with these arrays and no others:

========  =======  ========================  ====================================
Name      Type     Shape                     Contents
========  =======  ========================  ====================================
volts     float64  (levels, frames, pixels)  output of each read, in V
exposure  float64  (levels,)                 exposure of each level (lux-seconds
                                             or any unit proportional to light)
sign      integer  () (optional)             +1 if the output rises with light,
                                             -1 if it falls
========  =======  ========================  ====================================

The text form carries one read a line, as five fields separated by white
space::

    # LEVEL FRAME PIXEL EXPOSURE VOLTS
    0 0 0 0.0 1.40213
    0 0 1 0.0 1.39987

LEVEL, FRAME and PIXEL are integers counted from 0, and EXPOSURE and VOLTS
are decimal numbers. Text from a ``#`` to the end of its line is a comment,
and blank lines are skipped. Every (LEVEL, FRAME, PIXEL) triple of the full
grid must appear exactly once, and every line of a level must give the same
exposure. The text form has no sign.

Both forms must meet these rules:

* there are at least 3 levels, 2 frames and 1 pixel,
* every value is finite,
* the exposure of the first level is 0 and the exposures rise strictly.

A file that starts with the ZIP signature is read as an archive, and any
other file as text. Anything that breaks a rule raises ValueError with the
place and the reason.
"""

import math
import re
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_LEVELS = 3
MIN_FRAMES = 2
MIN_PIXELS = 1

ARCHIVE_NAMES = {"volts", "exposure", "sign"}
ZIP_SIGNATURE = b"PK\x03\x04"
NPY_SIGNATURE = b"\x93NUMPY"

INTEGER = re.compile(r"\d+")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
FIELDS = ("LEVEL", "FRAME", "PIXEL", "EXPOSURE", "VOLTS")


@dataclass
class Frames:
    volts: np.ndarray
    exposure: np.ndarray
    sign: int | None = None

    @property
    def levels(self):
        return self.volts.shape[0]

    @property
    def frames(self):
        return self.volts.shape[1]

    @property
    def pixels(self):
        return self.volts.shape[2]


# ---- checks ------------------------------------------------------------------

def checked(volts, exposure, sign=None):
    """Frames of the arrays once they meet the format's rules."""
    volts = np.asarray(volts)
    exposure = np.asarray(exposure)
    if volts.dtype != np.float64:
        raise ValueError(f"volts is {volts.dtype}, not float64")
    if exposure.dtype != np.float64:
        raise ValueError(f"exposure is {exposure.dtype}, not float64")
    if volts.ndim != 3:
        raise ValueError(f"volts has shape {volts.shape}, not (levels, frames, pixels)")
    levels, frames, pixels = volts.shape
    if exposure.shape != (levels,):
        raise ValueError(f"exposure has shape {exposure.shape}, not ({levels},) for {levels} levels")
    if levels < MIN_LEVELS:
        raise ValueError(f"{levels} levels, at least {MIN_LEVELS} are needed")
    if frames < MIN_FRAMES:
        raise ValueError(f"{frames} frames a level, at least {MIN_FRAMES} are needed")
    if pixels < MIN_PIXELS:
        raise ValueError("no pixels")

    bad = np.argwhere(~np.isfinite(volts))
    if len(bad):
        level, frame, pixel = bad[0]
        raise ValueError(f"volts is not finite at level {level} frame {frame} pixel {pixel} "
                         f"({volts[level, frame, pixel]})")
    bad = np.flatnonzero(~np.isfinite(exposure))
    if len(bad):
        raise ValueError(f"exposure of level {bad[0]} is not finite ({exposure[bad[0]]})")
    if exposure[0] != 0:
        raise ValueError(f"the first level must be dark (exposure 0), not {exposure[0]:g}")
    falls = np.flatnonzero(np.diff(exposure) <= 0)
    if len(falls):
        level = falls[0] + 1
        raise ValueError(f"exposures do not rise strictly: level {level} has {exposure[level]:g} "
                         f"after {exposure[level - 1]:g}")

    if sign is not None:
        sign = np.asarray(sign)
        if sign.shape != () or sign.dtype.kind not in "iu" or int(sign) not in (-1, 1):
            raise ValueError(f"sign must be the integer +1 or -1, not {sign!r}")
        sign = int(sign)
    return Frames(volts, exposure, sign)


# ---- archive form ------------------------------------------------------------

def read_archive(path):
    # A cut or corrupt archive raises zipfile's and numpy's own errors, from
    # the directory read on opening or from a member's read later
    broken = (OSError, ValueError, EOFError, zipfile.BadZipFile)
    with open(path, "rb") as handle:
        try:
            archive = np.load(handle, allow_pickle=False)
        except broken as error:
            raise ValueError(f"not a readable .npz archive: {error}") from None
        with archive:
            names = set(archive.files)
            unknown = sorted(names - ARCHIVE_NAMES)
            if unknown:
                raise ValueError(f"unknown arrays in the archive: {', '.join(unknown)}")
            for needed in ("volts", "exposure"):
                if needed not in names:
                    raise ValueError(f"the archive has no {needed} array")
            try:
                arrays = {name: archive[name] for name in names}
            except broken as error:
                raise ValueError(f"unreadable array in the archive: {error}") from None
    return checked(arrays["volts"], arrays["exposure"], arrays.get("sign"))


def write_archive(path, frames):
    arrays = {"volts": frames.volts, "exposure": frames.exposure}
    if frames.sign is not None:
        arrays["sign"] = np.int64(frames.sign)
    with open(path, "wb") as handle:
        np.savez(handle, **arrays)


# ---- text form ---------------------------------------------------------------

def _integer(text, field, number):
    if not INTEGER.fullmatch(text):
        raise ValueError(f"line {number}: {field} is not a whole number: {text!r}")
    return int(text)


def _real(text, field, number):
    if NUMBER.fullmatch(text):
        return float(text)
    try:
        value = float(text)
    except ValueError:
        value = None
    if value is not None and not math.isfinite(value):
        raise ValueError(f"line {number}: {field} is not finite: {text!r}")
    raise ValueError(f"line {number}: {field} is not a number: {text!r}")


def parse_text(text):
    """Frames of the text form."""
    reads = {}
    exposures = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != len(FIELDS):
            raise ValueError(f"line {number}: {len(fields)} fields, not 5 ({' '.join(FIELDS)})")
        level, frame, pixel = (_integer(text, field, number) for text, field in zip(fields[:3], FIELDS))
        exposure = _real(fields[3], "EXPOSURE", number)
        volts = _real(fields[4], "VOLTS", number)

        key = (level, frame, pixel)
        if key in reads:
            raise ValueError(f"line {number}: level {level} frame {frame} pixel {pixel} "
                             f"was already read on line {reads[key][1]}")
        reads[key] = (volts, number)
        if level not in exposures:
            exposures[level] = (exposure, number)
        elif exposures[level][0] != exposure:
            raise ValueError(f"line {number}: level {level} has exposure {fields[3]}, but "
                             f"{exposures[level][0]:g} on line {exposures[level][1]}")
    if not reads:
        raise ValueError("no reads")

    shape = tuple(1 + max(key[axis] for key in reads) for axis in range(3))
    if len(reads) != shape[0] * shape[1] * shape[2]:
        for key in np.ndindex(shape):
            if key not in reads:
                raise ValueError(f"no read of level {key[0]} frame {key[1]} pixel {key[2]} "
                                 f"in a grid of {shape[0]} levels, {shape[1]} frames and "
                                 f"{shape[2]} pixels")
    volts = np.empty(shape)
    for (level, frame, pixel), (value, _) in reads.items():
        volts[level, frame, pixel] = value
    exposure = np.array([exposures[level][0] for level in range(shape[0])])
    return checked(volts, exposure)


def format_text(frames):
    lines = ["# LEVEL FRAME PIXEL EXPOSURE VOLTS"]
    for (level, frame, pixel), value in np.ndenumerate(frames.volts):
        lines.append(f"{level} {frame} {pixel} {float(frames.exposure[level])!r} {float(value)!r}")
    return "\n".join(lines) + "\n"


# ---- either form -------------------------------------------------------------

def read_frames(path):
    path = Path(path)
    with open(path, "rb") as handle:
        start = handle.read(len(NPY_SIGNATURE))
    if start.startswith(ZIP_SIGNATURE):
        return read_archive(path)
    if start.startswith(NPY_SIGNATURE):
        raise ValueError("a single .npy array, not a .npz archive of volts and exposure")
    try:
        text = path.read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        raise ValueError(f"neither a .npz archive nor ASCII text (byte {error.start})") from None
    return parse_text(text)
