# ==============================================================================
# leak_post.py  plain device against the tile's M1a diffusion
# ==============================================================================
"""Finds pixel 0's M1a (gate RSTN0, one side on PIX0) in the netlist that the
leak bench simulated, prints its node-side diffusion beside the plain
device's, and fails when the two differ by more than 1%."""

import os
import re
import sys
from pathlib import Path

TOLERANCE = 0.01

# The kit's sg13_hv_nmos computes all four diffusions from w when as is zero:
# w * z1 and 2 (w + z1) for one finger, with z1 = 0.34 um.
Z1 = 0.34e-6

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
LOG_VALUE = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Map of subcircuit name to (ports, element lines), in lower case."""
    circuits = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"garbled subcircuit line: {line!r}")
            current = words[1]
            circuits[current] = (words[2:], [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            circuits[current][1].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return circuits


def split_instance(words):
    """Nodes, model and parameters of an X line."""
    nodes = [word for word in words[1:] if "=" not in word]
    settings = [word for word in words[1:] if "=" in word]
    if len(nodes) < 2:
        raise ValueError(f"garbled instance: {' '.join(words)!r}")
    parameters = {}
    for setting in settings:
        key, _, value = setting.partition("=")
        if not key or not value:
            raise ValueError(f"garbled parameter {setting!r} in {words[0]}")
        parameters[key] = value
    return nodes[:-1], nodes[-1], parameters


def leaf_devices(circuits, name, mapping, path=""):
    """Flattened (path, nodes, model, parameters) of the leaf instances of a
    subcircuit, with nodes named at the top."""
    ports, elements = circuits[name]
    devices = []
    for words in elements:
        if not words[0].startswith("x"):
            continue
        nodes, model, parameters = split_instance(words)
        nodes = [mapping.get(node, f"{path}{node}") for node in nodes]
        if model in circuits:
            child_ports = circuits[model][0]
            if len(child_ports) != len(nodes):
                raise ValueError(f"{words[0]} has {len(nodes)} nodes for {model}'s {len(child_ports)} ports")
            devices += leaf_devices(circuits, model, dict(zip(child_ports, nodes)),
                                    f"{path}{words[0]}.")
        else:
            devices.append((path + words[0], nodes, model, parameters))
    return devices


def node_diffusion(text, tile="pixtile", node="pix0", gate="rstn0"):
    """Area (m2), perimeter (m) and origin of the node-side diffusion of the
    NMOS with its gate on `gate` and one side on `node`."""
    circuits = subcircuits(text)
    if tile not in circuits:
        raise ValueError(f"no subcircuit {tile} in the netlist")
    ports = circuits[tile][0]
    found = [device for device in leaf_devices(circuits, tile, {port: port for port in ports})
             if device[2] == "sg13_hv_nmos" and len(device[1]) == 4
             and device[1][1] == gate and node in (device[1][0], device[1][2])]
    if not found:
        raise ValueError(f"no sg13_hv_nmos with its gate on {gate.upper()} and a side on {node.upper()}")
    if len(found) > 1:
        names = ", ".join(device[0] for device in found)
        raise ValueError(f"{len(found)} devices take {node.upper()} through {gate.upper()}: {names}")
    path, nodes, _, parameters = found[0]
    side = "d" if nodes[0] == node else "s"
    if spice_number(parameters.get("as", "0")) <= 1e-50:
        width = spice_number(parameters["w"])
        fingers = spice_number(parameters.get("ng", "1"))
        if fingers != 1:
            raise ValueError(f"{path} has {fingers:g} fingers; only one is expected")
        return width * Z1, 2 * (width + Z1), f"{path}, the model's default from w"
    area = spice_number(parameters.get(f"a{side}", "0"))
    perimeter = spice_number(parameters.get(f"p{side}", "0"))
    if area <= 0 or perimeter <= 0:
        raise ValueError(f"{path} gives no a{side} and p{side} for its side on {node.upper()}")
    return area, perimeter, f"{path}, a{side} and p{side} as extracted"


def plain_diffusion(log):
    """Last plain_ad_um2 and plain_pd_um that the deck printed."""
    values = {}
    for name in ("plain_ad_um2", "plain_pd_um"):
        found = re.findall(rf"(?m)^\s*{name}\s*=\s*({LOG_VALUE})\s*$", log)
        if not found:
            raise ValueError(f"the log has no {name}")
        values[name] = float(found[-1])
    return values["plain_ad_um2"] * 1e-12, values["plain_pd_um"] * 1e-6


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ["SIGNOFF_DIR"])
    try:
        area, perimeter, origin = node_diffusion((folder / "cells.spice").read_text())
        plain_area, plain_perimeter = plain_diffusion((folder / "run.log").read_text())
    except (OSError, ValueError, KeyError) as error:
        print(f"leak_post: {error}", file=sys.stderr)
        return 1

    print(f"leak_post: M1a of pixel 0 is {origin}")
    print(f"m1a_node_area_um2 = {area * 1e12:.6g}")
    print(f"m1a_node_perim_um = {perimeter * 1e6:.6g}")
    mismatch = max(abs(plain_area - area) / area, abs(plain_perimeter - perimeter) / perimeter)
    if mismatch > TOLERANCE:
        print(f"leak_post: the plain device's {plain_area * 1e12:.4g} um2 and "
              f"{plain_perimeter * 1e6:.4g} um differ from M1a's by {mismatch:.1%}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
