import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from elkray import bench_model, bench_noise, model
from elkray.bench_noise import Device, Junction, NoiseError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/junctions"
DECK = ROOT / bench_model.DECKS["junction"]
NODES = bench_model.JUNCTION_NODES
CHARGE = 1.602176634e-19
BOLTZMANN = 1.380649e-23
KELVIN_27 = 300.15
THERMAL_VOLTAGE = BOLTZMANN * KELVIN_27 / CHARGE
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def found_in(netlist, deck=DECK):
    _, body = bench_model.read_deck(deck, netlist)
    return bench_noise.find_junctions(body, Path(netlist).read_text(), NODES)


def listing(junctions):
    return sorted((junction.node, ".".join(junction.device.path), junction.terminal) for junction in junctions)


def density(junction):
    return 2 * CHARGE * junction.gross


# FINDING THE JUNCTIONS

class Finding(unittest.TestCase):
    def test_schematic_devices_through_the_hierarchy(self):
        self.assertEqual(listing(found_in(CASES / "schematic.spice")), [
            ("INM", "xcore.xaz.xaz_n", "source"), ("INM", "xcore.xaz.xaz_p", "source"),
            ("SUM", "xcore.xaz.xsum_n", "source"), ("SUM", "xcore.xaz.xsum_p", "source"),
            ("SUM", "xcore.xrst.xrst_n", "source"), ("SUM", "xcore.xrst.xrst_p", "source"),
            ("SUM", "xtest.xt2_n", "source"), ("SUM", "xtest.xt2_p", "source")])

    def test_extracted_devices_by_their_numbers(self):
        junctions = found_in(CASES / "extracted.spice")
        self.assertEqual(listing(junctions), [
            ("INM", "xcore.x3", "source"), ("INM", "xcore.x47", "source"),
            ("SUM", "xcore.x19", "source"), ("SUM", "xcore.x46", "source"), ("SUM", "xcore.x56", "source"),
            ("SUM", "xcore.x72", "source"), ("SUM", "xtest.xt2_n", "source"), ("SUM", "xtest.xt2_p", "source")])
        device = next(junction.device for junction in junctions if junction.device.path == ("xcore", "x46"))
        self.assertEqual(device.name, f"m.xcore.x46.m{PFET}")
        self.assertEqual(device.sign, -1)
        self.assertIn("as=1.44025", device.parameters)

    def test_continued_line_keeps_its_parameters(self):
        device = next(junction.device for junction in found_in(CASES / "schematic.spice")
                      if junction.device.path[-1] == "xrst_p")
        self.assertEqual(device.parameters, ("w=1", "l=0.35", "ad=0.29", "as=1.43", "pd=2.58", "ps=13.1"))

    def test_sum_without_a_junction_fails(self):
        with self.assertRaisesRegex(NoiseError, "no junction found on SUM"):
            found_in(CASES / "no_sum_junction.spice")

    def body_case(self, lines):
        netlist = (".subckt core in vref vdd vss\n" + "\n".join(lines) + "\n"
                   "xaz out vss inm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6\n.ends core\n")
        body = "vsum in vref 0\nxcore in vref vdd 0 core\nlfb out xcore.inm 1e20\n.end\n"
        return bench_noise.find_junctions(body, netlist, NODES)

    def test_body_on_the_node(self):
        # an isolated p-well on SUM: both of the device's junctions have a side there
        junctions = self.body_case([f"xwell vref vss vdd in {NFET} w=1 l=0.15"])
        sides = sorted((junction.terminal, junction.side) for junction in junctions if junction.node == "SUM")
        self.assertEqual(sides, [("drain", "body"), ("source", "body")])

    def test_junction_inside_the_node_is_left_out(self):
        junctions = self.body_case([f"xwell in vss vref in {NFET} w=1 l=0.15"])
        self.assertEqual([(junction.terminal, junction.side) for junction in junctions if junction.node == "SUM"],
                         [("source", "body")])

    def test_gate_alone_is_no_junction(self):
        with self.assertRaisesRegex(NoiseError, "no junction found on SUM"):
            self.body_case([f"xpair tail in tail vdd {PFET} w=80 l=4"])

    def test_unreadable_devices_on_the_node_fail(self):
        for line in ("d1 vss in kit_diode", "m1 vref vss in vss nmos_model w=1u l=1u",
                     "xdiode vss in sky130_fd_pr__diode_pw2nd_05v5 area=1",
                     f"xiso vref vss in vss vss sky130_fd_pr__nfet_20v0_iso w=30 l=2"):
            with self.assertRaises(NoiseError, msg=line):
                self.body_case([line])

    def test_unreadable_devices_elsewhere_pass(self):
        junctions = self.body_case([f"xsw vref vss in vss {NFET} w=1 l=0.15", "d1 vss vref kit_diode"])
        self.assertEqual(len(junctions), 2)

    def test_missing_inner_node_fails(self):
        body = "vsum in vref 0\nxcore in vref vdd 0 core\n"
        netlist = f".subckt core in vref vdd vss\nx1 vref vss in vss {NFET} w=1 l=0.15\n.ends core\n"
        with self.assertRaisesRegex(NoiseError, "no node inm"):
            bench_noise.find_junctions(body, netlist, NODES)
        with self.assertRaisesRegex(NoiseError, "no such instance"):
            bench_noise.find_junctions("vsum in vref 0\n", netlist, NODES)

    def test_multiplier_and_port_count_fail(self):
        netlist = (f".subckt sw a b vss\nx1 a vss b vss {NFET} w=1 l=0.15\n.ends sw\n"
                   f".subckt core in vref vdd vss\nx1 vref vss inm vss {NFET} w=1 l=0.15\nXS in vref vss sw{{}}\n.ends core\n")
        body = "xcore in vref vdd 0 core\n"
        bench_noise.find_junctions(body, netlist.format(""), NODES)
        for text in (netlist.format(" m=2"), netlist.replace("XS in vref vss", "XS in vref")):
            with self.assertRaises(NoiseError, msg=text):
                bench_noise.find_junctions(body, text.format(""), NODES)

    def test_control_section_is_no_netlist(self):
        body = ("xcore in vref vdd 0 core\n.control\nlet d1 = 1\nprint d1 in\n.endc\n")
        netlist = (f".subckt core in vref vdd vss\nx1 vref vss in vss {NFET} w=1 l=0.15\n"
                   f"x2 vref vss inm vss {NFET} w=1 l=0.15\n.ends core\n")
        self.assertEqual(len(bench_noise.find_junctions(body, netlist, NODES)), 2)


# DECKS FOR THE CURRENTS

class Decks(unittest.TestCase):
    def setUp(self):
        self.devices = [Device(("xcore", "x19"), NFET, ("w=1", "l=0.15", "as=0.29")),
                        Device(("xcore", "x46"), PFET, ("w=1", "l=0.35"))]
        self.point = {"device_0_vgs": -0.7, "device_0_vds": 0.0, "device_0_vbs": -0.7,
                      "device_1_vgs": -1.28, "device_1_vds": 0.002, "device_1_vbs": -1.28}

    def test_operating_point_prints(self):
        lines = bench_noise.operating_point_prints(self.devices)
        self.assertIn(f"let device_1_vbs = @m.xcore.x46.m{PFET}[vbs]", lines)
        self.assertIn("print device_0_vgs device_0_vds device_0_vbs", lines)

    def test_copies_take_each_polarity(self):
        deck = bench_noise.copy_deck(self.devices, self.point, "/models/header.spice").split("\n")
        self.assertIn(f"xop_0 op_0_d op_0_g 0 op_0_b {NFET} w=1 l=0.15 as=0.29", deck)
        self.assertIn("vop_0_b op_0_b 0 -0.7", deck)
        self.assertIn("vop_1_b op_1_b 0 1.28", deck)
        self.assertIn("vop_1_d op_1_d 0 -0.002", deck)
        self.assertIn("vreverse_0 reverse_0 0 1", deck)
        self.assertIn("vreverse_1 reverse_1 0 -1", deck)
        self.assertIn(f"let device_1_reverse_ibs = @m.xreverse_1.m{PFET}[ibs]", deck)
        self.assertLess(deck.index("option gmin=1e-30"), deck.index("op"))

    def test_garbled_operating_point_fails(self):
        text = "device_0_vgs = -7.0e-01\ndevice_0_vds = 0.0e+00\ndevice_0_vbs = -7.0.e-01\n" \
               "device_1_vgs = -1.28\ndevice_1_vds = 2e-3\ndevice_1_vbs = -1.28\n"
        with self.assertRaisesRegex(NoiseError, "device_0_vbs"):
            bench_noise.copy_deck(self.devices, bench_model.values(text), "header.spice")

    def test_control_lines_go_before_endc(self):
        body = "v1 a 0 1\n.control\nop\n.endc\n.end"
        self.assertEqual(bench_model.before_end_of_control(body, ["print a"]), "v1 a 0 1\n.control\nop\nprint a\n.endc\n.end")
        for text in ("v1 a 0 1\n.end", "v1 a 0 1\n.control\n.endc\n.control\n.endc\n"):
            with self.assertRaises(bench_model.BenchError):
                bench_model.before_end_of_control(text, ["print a"])


# CURRENTS FROM THE COPIES

def copies_log(at_point, reversed_bias, terminal="ibs"):
    return f"device_0_op_{terminal} = {at_point:.12e}\ndevice_0_reverse_{terminal} = {reversed_bias:.12e}\n"


class Currents(unittest.TestCase):
    SATURATION = 2e-15

    def read(self, text, terminal="source"):
        device = Device(("xcore", "x1"), NFET, ())
        junction = Junction("SUM", device, terminal, terminal)
        return bench_noise.read_copies([junction], [device], bench_model.values(text))[0]

    def ideal(self, volts):
        return self.SATURATION * math.expm1(volts / THERMAL_VOLTAGE)

    def test_zero_bias_reads_four_kt_g0(self):
        junction = self.read(copies_log(self.ideal(0.0), self.ideal(-1.0)))
        self.assertGreater(density(junction), 0)
        conductance = self.SATURATION / THERMAL_VOLTAGE
        self.assertAlmostEqual(density(junction) / (4 * BOLTZMANN * KELVIN_27 * conductance), 1, delta=1e-9)

    def test_reverse_bias_reads_two_q_is(self):
        junction = self.read(copies_log(self.ideal(-0.7), self.ideal(-1.0), "ibd"), "drain")
        self.assertAlmostEqual(density(junction) / (2 * CHARGE * self.SATURATION), 1, delta=1e-9)
        self.assertLess(junction.forward, 1e-9 * junction.reverse)

    def test_forward_bias_reads_both_currents(self):
        junction = self.read(copies_log(1e-12, self.ideal(-1.0)))
        self.assertAlmostEqual(junction.forward / (1e-12 + self.SATURATION), 1, delta=1e-9)
        self.assertAlmostEqual(junction.reverse / self.SATURATION, 1, delta=1e-9)

    def test_garbled_or_missing_copy_fails(self):
        good = copies_log(self.ideal(-0.7), self.ideal(-1.0))
        for text in (good.replace("reverse_ibs = -", "reverse_ibs = x"), good.split("\n")[0],
                     good.replace("ibs", "ibd"), copies_log(self.ideal(-0.7), 0.0),
                     copies_log(self.ideal(-0.7), -self.ideal(-1.0)), copies_log(-3e-15, self.ideal(-1.0))):
            with self.assertRaises(NoiseError, msg=text):
                self.read(text)


# THE NOISE AT OUT

def channel(junction_current, cint=20e-15, gain=1.0):
    hold = np.linspace(0.0, 2.0, 41)
    return model.Channel(cint=cint, c_chip=0.0, amplifier=model.Amplifier(np.array([0.0, 2.0]), np.array([1e5, 1e5]), 1e9),
                         follower=model.Follower(hold, gain * hold - 0.4), bias=0.0, bias_level=0.7,
                         sample_bias=0.0, sample_level=0.7, dark_current=0.0, junction_current=junction_current,
                         noise={"az_sample": 0.0, "integration": 0.0, "follower": 0.0, "flicker_cross": 0.0})


class NoiseAtOut(unittest.TestCase):
    def test_one_junction_at_one_picoampere(self):
        # q 1 pA 1 ms on 20 fF: sqrt(1.602e-34 C^2) / 20 fF = 0.632886 mV
        value = model.junction_noise(channel(1e-12))
        self.assertAlmostEqual(value * 1e3, 0.632886, delta=1e-5)
        self.assertAlmostEqual(model.junction_noise(channel(1e-12, gain=0.98)) / value, 0.98, delta=1e-9)
        self.assertAlmostEqual(model.junction_noise(channel(1e-12), 0.5e-3) / value, math.sqrt(0.5), delta=1e-12)
        self.assertAlmostEqual(model.junction_noise(channel(1e-12, cint=40e-15)) / value, 0.5, delta=1e-12)

    def test_in_electrons(self):
        # the junction term alone is sqrt(I t_int / q) electrons: 79.0 at 1 pA and 1 ms
        chosen = channel(1e-12, gain=0.98)
        electrons = model.input_electrons(chosen, model.junction_noise(chosen))
        self.assertAlmostEqual(electrons, math.sqrt(1e-12 * 1e-3 / CHARGE), delta=1e-6)

    def test_junction_term_does_not_see_the_detector(self):
        chosen = channel(1e-12)
        for detector in (model.Detector(), model.Detector(5e-12, 0.2e9)):
            self.assertAlmostEqual(model.output_noise(chosen, detector), model.junction_noise(chosen), delta=1e-15)


# IN NGSPICE

class IdealJunctions(unittest.TestCase):
    """The deck, the copies and their readings on junctions of emission coefficient 1 and Is = 1 fA per um2."""

    @classmethod
    def setUpClass(cls):
        cls.folder = Path(tempfile.mkdtemp())
        netlist = CASES / "ideal.spice"
        found = found_in(netlist, CASES / "ideal.sp")
        bench_model.junction_currents(cls.folder, CASES / "ideal_models.spice", netlist, found, CASES / "ideal.sp")
        cls.junctions = {junction.device.path[-1]: junction for junction in found}

    def test_zero_bias_against_the_conductance(self):
        found = bench_model.values((self.folder / "junction/run.log").read_text())
        conductance = found["zero_conductance"] - 1e-18         # less the deck's gmin
        junction = self.junctions["xzero"]
        self.assertAlmostEqual(junction.forward / 1e-15, 1, delta=1e-6)
        self.assertAlmostEqual(density(junction) / (4 * BOLTZMANN * KELVIN_27 * conductance), 1, delta=1e-4)

    def test_reverse_bias(self):
        junction = self.junctions["xreverse"]
        self.assertAlmostEqual(density(junction) / (2 * CHARGE * 4e-15), 1, delta=1e-6)

    def test_one_picoampere_forward(self):
        junction = self.junctions["xforward"]
        self.assertEqual(junction.node, "INM")
        self.assertAlmostEqual(junction.forward / 1.001e-12, 1, delta=1e-5)
        self.assertAlmostEqual(junction.reverse / 1e-15, 1, delta=1e-6)
        value = model.junction_noise(channel(junction.gross))
        self.assertAlmostEqual(value * 1e3, 0.632886 * math.sqrt(1.002), delta=1e-5)


if __name__ == "__main__":
    unittest.main()
