import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cells", ROOT / "logic" / "cells.py")
cells = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cells)

KIT = {
    "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
    "sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
    "sky130_fd_sc_hd__conb_1": ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"],
}
DIRECTIONS = {
    "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output"}, "LO": {"direction": "output"}}},
    "sky130_fd_sc_hd__nand2_1": {"ports": {"A": {"direction": "input"}, "B": {"direction": "input"},
                                           "Y": {"direction": "output"}}},
}


def design(cell_list, ports=None):
    """Module 'top': inputs clk (2), rst_n (3), d[0] (4), d[1] (5); outputs q (6) and p (6), one merged register."""
    ports = ports or {
        "clk": {"direction": "input", "bits": [2]},
        "rst_n": {"direction": "input", "bits": [3]},
        "d": {"direction": "input", "bits": [4, 5]},
        "q": {"direction": "output", "bits": [6]},
        "p": {"direction": "output", "bits": [6]},
    }
    netnames = {"state": {"bits": [6], "hide_name": 0}, "$abc$1": {"bits": [7], "hide_name": 1}}
    modules = {"top": {"ports": ports, "cells": dict(cell_list), "netnames": netnames}}
    modules.update(DIRECTIONS)
    return {"modules": modules}


FLOP = ("f", {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [2], "D": [7], "RESET_B": [3], "Q": [6]}})
NAND = ("g", {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [4], "B": [5], "Y": [7]}})


class ConvertTest(unittest.TestCase):
    def test_ports_then_supplies(self):
        text = cells.convert(design([FLOP, NAND]), "top", KIT)
        self.assertIn(".subckt top clk rst_n d_1 d_0 q p vdd vss\n", text)

    def test_pins_in_the_kit_order_with_supplies(self):
        text = cells.convert(design([FLOP, NAND]), "top", KIT)
        self.assertIn("x1 clk n7 rst_n vss vss vdd vdd q sky130_fd_sc_hd__dfrtp_1", text)
        self.assertIn("x2 d_0 d_1 vss vss vdd vdd n7 sky130_fd_sc_hd__nand2_1", text)

    def test_merged_register_drives_its_second_port_through_a_zero_volt_source(self):
        text = cells.convert(design([FLOP, NAND]), "top", KIT)
        self.assertIn("vp p q 0", text)

    def test_open_output_gets_a_node_of_its_own(self):
        tie = ("t", {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [7]}})
        flop = ("f", {"type": "sky130_fd_sc_hd__dfrtp_1", "connections": {"CLK": [2], "D": [7], "RESET_B": [3], "Q": [6]}})
        text = cells.convert(design([tie, flop]), "top", KIT)
        self.assertIn("x1 vss vss vdd vdd n7 open1_lo sky130_fd_sc_hd__conb_1", text)

    def test_open_input_fails(self):
        nand = ("g", {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [4], "Y": [7]}})
        with self.assertRaises(cells.NetlistError):
            cells.convert(design([FLOP, nand]), "top", KIT)

    def test_constant_pin_fails(self):
        nand = ("g", {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [4], "B": ["1"], "Y": [7]}})
        with self.assertRaises(cells.NetlistError):
            cells.convert(design([FLOP, nand]), "top", KIT)

    def test_cell_missing_from_the_kit_fails(self):
        latch = ("l", {"type": "sky130_fd_sc_hd__dlxtp_1", "connections": {"D": [7], "GATE": [2], "Q": [6]}})
        with self.assertRaises(cells.NetlistError):
            cells.convert(design([latch, NAND]), "top", KIT)

    def test_pin_that_the_kit_cell_lacks_fails(self):
        nand = ("g", {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [4], "B": [5], "C": [3], "Y": [7]}})
        with self.assertRaises(cells.NetlistError):
            cells.convert(design([FLOP, nand]), "top", KIT)

    def test_kit_ports_read_from_spice(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "kit.spice")
            path.write_text("* kit\n.subckt cell_a A B VGND VPWR Y\nm1 Y A VGND VGND n\n.ends\n.SUBCKT cell_b X\n.ends\n")
            self.assertEqual(cells.kit_ports(path), {"cell_a": ["A", "B", "VGND", "VPWR", "Y"], "cell_b": ["X"]})


if __name__ == "__main__":
    unittest.main()
