# ==============================================================================
# coupling.py  electrode coupling of the tile from an extraction
# ==============================================================================
"""Usage: python3 layout/coupling.py NETLIST [LIMIT_FF]

Prints the capacitance between every pair of the tile's four nodes and exits
non-zero when a side pair exceeds the limit (0.08 fF by default), or when the
netlist is missing, unreadable or lacks a node."""

import re
import sys
from itertools import combinations
from pathlib import Path

NODES = ("PIX0", "PIX1", "PIX2", "PIX3")
SIDE_PAIRS = (("PIX0", "PIX1"), ("PIX0", "PIX2"), ("PIX1", "PIX3"), ("PIX2", "PIX3"))
UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def farads(text):
    match = re.fullmatch(r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fap]?)F?", text)
    if not match:
        raise ValueError(f"not a capacitance: {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def couplings(text):
    """Capacitance in fF between each pair of the four nodes."""
    seen = set()
    pairs = {frozenset(pair): 0.0 for pair in combinations(NODES, 2)}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            seen.update(field for field in fields if field in NODES)
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: a capacitor needs two nodes and a value")
        first, second = fields[1], fields[2]
        seen.update(node for node in (first, second) if node in NODES)
        if first in NODES and second in NODES and first != second:
            pairs[frozenset((first, second))] += farads(fields[3]) * 1e15
    missing = [node for node in NODES if node not in seen]
    if missing:
        raise ValueError(f"the netlist has no node {missing[0]}")
    return pairs


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    limit = float(argv[2]) if len(argv) == 3 else 0.08
    pairs = couplings(Path(argv[1]).read_text())
    for pair in combinations(NODES, 2):
        name = "couple" + pair[0][-1] + pair[1][-1] + "_ff"
        print(f"{name} = {pairs[frozenset(pair)]:.4g}")
    worst = max(pairs[frozenset(pair)] for pair in SIDE_PAIRS)
    print(f"side_worst_ff = {worst:.4g}")
    if worst > limit:
        print(f"a side pair couples {worst:.4g} fF, more than {limit} fF", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
