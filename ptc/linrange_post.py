# ==============================================================================
# linrange_post.py  linear range figure from the linrange bench log
# ==============================================================================
"""Reads read0..readN, level0..levelN and nstep from the bench's run.log and
prints range_v."""

import os
import re
import sys
from pathlib import Path

from ptc.linearity import linear_range

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def reads_from(text):
    """Charges and outputs of the reads: levelK units of nstep electrons each."""
    values = {}
    for name, value in re.findall(rf"(?m)^(read\d+|level\d+|nstep)\s*=\s*({NUMBER})(?=\s|$)", text):
        values[name] = float(value)
    if "nstep" not in values:
        raise ValueError("the log has no nstep")
    count = len([name for name in values if name.startswith("read")])
    if count < 3 or any(f"read{index}" not in values for index in range(count)):
        raise ValueError(f"the log has {count} reads, not a full run from read0")
    missing = [index for index in range(count) if f"level{index}" not in values]
    if missing:
        raise ValueError(f"the log has no light level for read {missing[0]}")
    charges = [values[f"level{index}"] * values["nstep"] for index in range(count)]
    return charges, [values[f"read{index}"] for index in range(count)]


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])
    charges, volts = reads_from((folder / "run.log").read_text())
    span, used = linear_range(charges, volts)
    print(f"range_v = {span:.6g}")
    print(f"range_reads = {used}")
    print(f"full_scale_v = {abs(volts[-1] - volts[0]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
