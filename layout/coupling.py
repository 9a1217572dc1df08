# ==============================================================================
# coupling.py  electrode coupling of a 3 x 3 tile array
# ==============================================================================
"""Usage: python3 layout/coupling.py NETLIST [LIMIT_FF]

Reads the extracted 3 x 3 array, whose tiles are named by their place around
the centre tile c. Prints every pair of the centre tile's electrodes with each
other and with its neighbours' electrodes, the centre tile's four node
capacitances and the worst electrode pair of the whole array. Exits non-zero
when that pair exceeds the limit (0.08 fF by default), or when the netlist is
missing, unreadable or lacks an electrode."""

import re
import sys
from itertools import combinations
from pathlib import Path

TILES = ("c", "n", "ne", "e", "se", "s", "sw", "w", "nw")
ELECTRODES = tuple(tile + str(pixel) for tile in TILES for pixel in range(4))
CENTRE = ELECTRODES[:4]
UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
NODE = re.compile(r"(%s)\.PIX([0-3])" % "|".join(TILES))


def farads(text):
    match = re.fullmatch(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fap]?)F?", text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def electrode(node):
    match = NODE.fullmatch(node)
    return match.group(1) + match.group(2) if match else None


def couplings(text):
    """Capacitance in fF between electrode pairs, and each electrode's total."""
    seen = set()
    pairs = {}
    totals = dict.fromkeys(ELECTRODES, 0.0)
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            seen.update(filter(None, map(electrode, fields)))
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: a capacitor needs two nodes and a value")
        first, second = electrode(fields[1]), electrode(fields[2])
        value = farads(fields[3]) * 1e15
        for name in (first, second):
            if name:
                seen.add(name)
                totals[name] += value
        if first and second and first != second:
            key = frozenset((first, second))
            pairs[key] = pairs.get(key, 0.0) + value
    missing = [name for name in ELECTRODES if name not in seen]
    if missing:
        raise ValueError(f"the netlist has no electrode {missing[0]}")
    return pairs, totals


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    limit = float(argv[2]) if len(argv) == 3 else 0.08
    pairs, totals = couplings(Path(argv[1]).read_text())

    # ---- centre tile -------------------------------------------------------------
    for first in CENTRE:
        for second in ELECTRODES:
            if second in CENTRE and second <= first:
                continue
            print(f"{first}_{second}_ff = {pairs.get(frozenset((first, second)), 0.0):.4g}")
    for name in CENTRE:
        print(f"{name}_node_ff = {totals[name]:.4g}")

    # ---- whole array -------------------------------------------------------------
    worst = max(combinations(ELECTRODES, 2), key=lambda pair: pairs.get(frozenset(pair), 0.0))
    value = pairs.get(frozenset(worst), 0.0)
    print(f"worst pair: {worst[0]} {worst[1]}")
    print(f"worst_ff = {value:.4g}")
    if value > limit:
        print(f"electrodes {worst[0]} and {worst[1]} couple {value:.4g} fF, more than {limit} fF",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
