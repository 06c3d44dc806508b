import contextlib
import io
import os
import tempfile
import unittest
from pathlib import Path

from elkray import bench_power

ROOT = Path(__file__).resolve().parents[1]
REPORT = (ROOT / "tests" / "cases" / "power_report.txt").read_text()
LIBERTY_TT = "sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_LIBERTIES = [LIBERTY_TT, "sky130_fd_sc_hd__tt_100C_1v80.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib",
                 "sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib",
                 "sky130_fd_sc_hd__ff_100C_1v95.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib"]

GOOD_LOG = """\
swing_mv = 2.289500e+02
top_room_v = 4.210000e-01
az_level_mv = -9.100000e-01
swing_low_mv = 1.800000e+02
swing_high_mv = 3.100000e+02
frame_error_us = 1.600000e-03
analog_power_uw = 5.080000e+01
points = 5.300100e+04
"""
LEVELS_OFF_LOG = """\
swing_mv = 5.345500e+02
az_level_mv = -6.380000e+02
frame_error_us = 2.000000e-03
power: the channel's levels are off (CTIA -638 mV from Vref in auto-zero, swing 534.55 mV), so no figure
points = 5.300100e+04
"""
TT = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}


def with_total(line):
    return "\n".join(line if text.startswith("Total") else text for text in REPORT.splitlines())


class ReportTest(unittest.TestCase):
    def test_known_report(self):
        total, clock_pf = bench_power.parse_report(REPORT)
        self.assertAlmostEqual(total, 1.070507e-06, delta=1e-12)
        self.assertAlmostEqual(clock_pf, (0.035826 + 0.039291) / 2, delta=1e-9)

    def test_report_without_its_total_fails(self):
        text = "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total"))
        with self.assertRaisesRegex(bench_power.PowerError, "Total"):
            bench_power.parse_report(text)

    def test_garbled_total_fails(self):
        with self.assertRaisesRegex(bench_power.PowerError, "Total"):
            bench_power.parse_report(with_total("Total                9.595831e-07 1.105186e-07 -nan 1.070507e-06 100.0%"))

    def test_total_that_is_not_its_sum_fails(self):
        with self.assertRaisesRegex(bench_power.PowerError, "sum"):
            bench_power.parse_report(with_total("Total                9.595831e-07 1.105186e-07 4.054490e-10 2.141014e-06 100.0%"))

    def test_pins_without_activity_fail(self):
        # a wrong scope leaves OpenSTA's propagated guesses on the pins
        text = REPORT.replace("vcd           424", "vcd           13").replace("unannotated     0", "unannotated     411")
        with self.assertRaisesRegex(bench_power.PowerError, "411 pins"):
            bench_power.parse_report(text)

    def test_missing_clock_net_fails(self):
        with self.assertRaisesRegex(bench_power.PowerError, "clock net"):
            bench_power.parse_report(REPORT.replace("Net clk", "Net clock"))

    def test_tool_warning_fails(self):
        with self.assertRaisesRegex(bench_power.PowerError, "OpenSTA"):
            bench_power.parse_report("Warning: clock clk vcd period 2000 differs from SDC clock period 1000\n" + REPORT)


class FiguresTest(unittest.TestCase):
    def test_known_sum(self):
        # 37.56 fF of clock pins at 1.8 V and 1 MHz is 0.12169 uW
        result = bench_power.figures(50.0, 1.070507e-6, 0.0375585, 1.8)
        self.assertAlmostEqual(result["clock_pins_uw"], 0.1216895, places=6)
        self.assertAlmostEqual(result["logic_power_uw"], 1.1921965, places=6)
        self.assertAlmostEqual(result["power_uw"], 51.1921965, places=6)

    def test_sign_is_kept(self):
        result = bench_power.figures(-50.0, 1.070507e-6, 0.0375585, 1.8)
        self.assertAlmostEqual(result["power_uw"], -48.8078035, places=6)


class DeckTest(unittest.TestCase):
    def test_figure_when_the_checks_held(self):
        self.assertEqual(bench_power.deck_power(GOOD_LOG), (50.8, []))

    def test_failed_checks_give_none(self):
        value, reasons = bench_power.deck_power(LEVELS_OFF_LOG)
        self.assertIsNone(value)
        self.assertIn("levels are off", reasons[0])

    def test_figure_and_refusal_together_fail(self):
        with self.assertRaises(bench_power.PowerError):
            bench_power.deck_power(GOOD_LOG + "power: the sequencer's frame is off by 2 us, so no figure\n")

    def test_log_without_figure_or_reason_fails(self):
        with self.assertRaises(bench_power.PowerError):
            bench_power.deck_power(GOOD_LOG.replace("analog_power_uw", "analog_power"))

    def test_unreadable_figure_fails(self):
        for value in ("nan", "5.08e+01,0.0", "failed"):
            with self.subTest(value=value), self.assertRaises(bench_power.PowerError):
                bench_power.deck_power(GOOD_LOG.replace("5.080000e+01", value))

    def test_figure_printed_twice_fails(self):
        with self.assertRaises(bench_power.PowerError):
            bench_power.deck_power(GOOD_LOG + "analog_power_uw = 4.000000e+01\n")


class LibertyTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        for name in KIT_LIBERTIES:
            Path(self.folder.name, name).write_text("")

    def tearDown(self):
        self.folder.cleanup()

    def find(self, process, vdd, temp):
        path = bench_power.liberty_for(self.folder.name, process, vdd, temp)
        return path and path.name

    def test_typical_corner_takes_the_25_c_tables(self):
        self.assertEqual(self.find("tt", 1.8, 27), LIBERTY_TT)

    def test_other_tables_by_process_supply_and_temperature(self):
        self.assertEqual(self.find("tt", 1.8, 100), "sky130_fd_sc_hd__tt_100C_1v80.lib")
        self.assertEqual(self.find("ss", 1.6, -40), "sky130_fd_sc_hd__ss_n40C_1v60.lib")
        self.assertEqual(self.find("ff", 1.95, 100), "sky130_fd_sc_hd__ff_100C_1v95.lib")

    def test_the_project_corners_without_tables(self):
        self.assertIsNone(self.find("ss", 1.62, 0))
        self.assertIsNone(self.find("ss", 1.62, 70))
        self.assertIsNone(self.find("ff", 1.98, 70))
        self.assertIsNone(self.find("tt", 1.62, 27))
        self.assertIsNone(self.find("tt", 1.8, 30))
        self.assertIsNone(self.find("ss", 1.6, 40))

    def test_the_kit_has_the_typical_tables(self):
        folder = Path(os.environ["PDK_ROOT"], bench_power.CELL_LIBRARY, "lib")
        self.assertEqual(bench_power.liberty_for(folder, "tt", 1.8, 27).name, LIBERTY_TT)


class MainTest(unittest.TestCase):
    def run_main(self, log, environment, measure=None):
        def refuse(*arguments):
            raise AssertionError("the Liberty part ran")

        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "run.log").write_text(log)
            output = io.StringIO()
            with contextlib.redirect_stdout(output):
                bench_power.main(folder, {"PDK_ROOT": os.environ["PDK_ROOT"], **environment}, measure or refuse)
        return output.getvalue()

    def test_typical_corner_prints_both_figures(self):
        output = self.run_main(GOOD_LOG, TT, lambda *arguments: REPORT)
        self.assertIn("logic_power_uw = 1.1922\n", output)
        self.assertIn("power_uw = 51.9922\n", output)

    def test_failed_checks_print_no_figure(self):
        output = self.run_main(LEVELS_OFF_LOG, TT)
        self.assertNotIn("power_uw =", output)
        self.assertIn("levels are off", output)

    def test_corner_without_tables_prints_no_figure_and_says_why(self):
        output = self.run_main(GOOD_LOG, {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "0"})
        self.assertNotIn("power_uw =", output)
        self.assertIn("no Liberty at ss, 1.62 V and 0 C", output)

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(bench_power.PowerError, "SIGNOFF_TEMP"):
            self.run_main(GOOD_LOG, {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8"})

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(bench_power.PowerError):
            bench_power.main(folder, TT)


class SequencerTest(unittest.TestCase):
    """The Liberty part on the synthesized sequencer (make logic), in Icarus and OpenSTA."""

    def test_liberty_power_of_one_frame(self):
        liberty = Path(os.environ["PDK_ROOT"], bench_power.CELL_LIBRARY, "lib", LIBERTY_TT)
        with tempfile.TemporaryDirectory() as folder:
            total, clock_pf = bench_power.parse_report(bench_power.liberty_power(folder, liberty, os.environ["PDK_ROOT"]))
            vvp = Path(folder, "vvp.log").read_text()
        self.assertIn("standby_cycles = 0\n", vvp)
        # 1.32 uW and 48.3 fF (27 flip-flops) at the netlist of this writing
        self.assertGreater(total, 1.1e-6)
        self.assertLess(total, 1.5e-6)
        self.assertGreater(clock_pf, 0.040)
        self.assertLess(clock_pf, 0.056)

    def test_window_other_than_the_frame_fails(self):
        with self.assertRaisesRegex(bench_power.PowerError, "window_ns"):
            bench_power.activity_window("window_ns = 1049000\nsync_period_ns = 1050000\n")
        with self.assertRaisesRegex(bench_power.PowerError, "sync_period_ns"):
            bench_power.activity_window("window_ns = 1050000\nsync_period_ns = none\n")


if __name__ == "__main__":
    unittest.main()
