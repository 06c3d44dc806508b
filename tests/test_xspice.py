import importlib.util
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("xspice", ROOT / "logic" / "xspice.py")
xspice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(xspice)


def design(cells, ports=None):
    """A Yosys JSON design of one module 'top': inputs clk (2), rst_n (3), d[0] (4) and d[1] (5), outputs q (6), p (6)."""
    ports = ports or {
        "clk": {"direction": "input", "bits": [2]},
        "rst_n": {"direction": "input", "bits": [3]},
        "d": {"direction": "input", "bits": [4, 5]},
        "q": {"direction": "output", "bits": [6]},
        "p": {"direction": "output", "bits": [6]},
    }
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": {}}}}


FLOP = {"type": "$_DFF_PN0_", "connections": {"C": [2], "D": [7], "Q": [6], "R": [3]}}
NAND = {"type": "$_NAND_", "connections": {"A": [4], "B": [5], "Y": [7]}}


class ConvertTest(unittest.TestCase):
    def test_ports_in_module_order_highest_bit_first(self):
        text = xspice.convert(design({"f": FLOP, "g": NAND}), "top")
        self.assertIn(".subckt top_gates clk rst_n d_1 d_0 q p\n", text)
        self.assertIn(".ends top_gates", text)

    def test_gate_takes_a_vector_input(self):
        text = xspice.convert(design({"f": FLOP, "g": NAND}), "top")
        self.assertIn("a2 [d_0 d_1] n7 seq_nand", text)

    def test_inverter_takes_a_scalar_input(self):
        cells = {"f": FLOP, "g": {"type": "$_NOT_", "connections": {"A": [4], "Y": [7]}}}
        self.assertIn("a2 d_0 n7 seq_inv", xspice.convert(design(cells), "top"))

    def test_flop_resets_through_one_inverter(self):
        text = xspice.convert(design({"f": FLOP, "g": NAND}), "top")
        self.assertIn("a1 n7 clk null rst_n_b n6 null seq_dff", text)
        self.assertEqual(text.count("rst_n rst_n_b seq_inv"), 1)

    def test_merged_outputs_each_get_a_buffer(self):
        text = xspice.convert(design({"f": FLOP, "g": NAND}), "top")
        self.assertIn("aq_port n6 q seq_port", text)
        self.assertIn("ap_port n6 p seq_port", text)

    def test_constant_input_uses_a_pull_up(self):
        flop = {"type": "$_DFF_PN0_", "connections": {"C": [2], "D": ["1"], "Q": [6], "R": [3]}}
        text = xspice.convert(design({"f": flop}), "top")
        self.assertIn("aone const1 seq_one", text)
        self.assertIn("a1 const1 clk null rst_n_b n6 null seq_dff", text)

    def test_models_are_inside_the_subcircuit(self):
        text = xspice.convert(design({"f": FLOP, "g": NAND}), "top")
        self.assertLess(text.index(".model seq_dff d_dff"), text.index(".ends top_gates"))

    def test_unknown_cell_fails(self):
        cells = {"f": FLOP, "g": {"type": "$_MUX_", "connections": {"A": [4], "B": [5], "S": [2], "Y": [7]}}}
        with self.assertRaises(xspice.NetlistError):
            xspice.convert(design(cells), "top")

    def test_undriven_net_fails(self):
        flop = {"type": "$_DFF_PN0_", "connections": {"C": [2], "D": [9], "Q": [6], "R": [3]}}
        with self.assertRaises(xspice.NetlistError):
            xspice.convert(design({"f": flop}), "top")

    def test_undriven_output_fails(self):
        with self.assertRaises(xspice.NetlistError):
            xspice.convert(design({"g": NAND}), "top")

    def test_undefined_bit_fails(self):
        flop = {"type": "$_DFF_PN0_", "connections": {"C": [2], "D": ["x"], "Q": [6], "R": [3]}}
        with self.assertRaises(xspice.NetlistError):
            xspice.convert(design({"f": flop}), "top")

    def test_inout_port_fails(self):
        ports = {"clk": {"direction": "input", "bits": [2]}, "bus": {"direction": "inout", "bits": [6]}}
        with self.assertRaises(xspice.NetlistError):
            xspice.convert(design({}, ports), "top")

    def test_missing_module_fails(self):
        with self.assertRaises(xspice.NetlistError):
            xspice.convert(design({"f": FLOP, "g": NAND}), "other")


if __name__ == "__main__":
    unittest.main()
