# ==============================================================================
# test_gate_netlist.py  gate netlist written as a SPICE subcircuit
# ==============================================================================
import json
import unittest

from rtl.gate_netlist import cell_ports, subcircuit

LIBRARY = """\
.subckt inv Y A VDD VSS
.ends
.subckt dff Q CLK D
+ RESET_B VDD VSS
.ends
"""


def netlist(cells, ports=None):
    ports = ports or {
        "clk": {"direction": "input", "bits": [2]},
        "row": {"direction": "input", "bits": [3, 4]},
        "q": {"direction": "output", "bits": [5]},
    }
    return {"modules": {"top": {"attributes": {"top": "00000000000000000000000000000001"},
                                "ports": ports, "cells": cells,
                                "netnames": {"mid": {"hide_name": 0, "bits": [6]}}}}}


FLOP = {"type": "dff", "connections": {"Q": [5], "CLK": [2], "D": [6], "RESET_B": [4]}}
INVERTER = {"type": "inv", "connections": {"A": [3], "Y": [6]}}


class Ports(unittest.TestCase):

    def test_continued_lines_keep_their_order(self):
        self.assertEqual(cell_ports(LIBRARY)["dff"], ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"])

    def test_a_library_without_cells_fails(self):
        with self.assertRaises(ValueError):
            cell_ports("* nothing here\n")


class Subcircuit(unittest.TestCase):

    def lines(self, cells):
        return subcircuit(netlist(cells), LIBRARY, "/kit/cells.spice").splitlines()

    def test_ports_sorted_and_bits_from_the_top_down(self):
        header = self.lines({"a": FLOP})[1]
        self.assertEqual(header, ".subckt top_gates clk q row_1 row_0 VDD VSS")

    def test_pins_follow_the_library_order(self):
        lines = self.lines({"a": FLOP, "b": INVERTER})
        self.assertIn("X0 q clk mid row_1 VDD VSS dff", lines)
        self.assertIn("X1 mid row_0 VDD VSS inv", lines)
        self.assertEqual(lines[0], ".include /kit/cells.spice")

    def test_an_unknown_cell_fails(self):
        with self.assertRaises(ValueError):
            self.lines({"a": {"type": "nand9", "connections": {}}})

    def test_an_open_pin_fails(self):
        with self.assertRaises(ValueError):
            self.lines({"a": {"type": "inv", "connections": {"A": [3]}}})

    def test_a_constant_on_a_pin_fails(self):
        with self.assertRaises(ValueError):
            self.lines({"a": {"type": "inv", "connections": {"A": ["1"], "Y": [6]}}})

    def test_a_netlist_without_modules_fails(self):
        with self.assertRaises(ValueError):
            subcircuit(json.loads('{"creator": "yosys"}'), LIBRARY, "/kit/cells.spice")


if __name__ == "__main__":
    unittest.main()
