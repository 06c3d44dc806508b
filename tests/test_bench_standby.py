import contextlib
import io
import os
import tempfile
import unittest
from pathlib import Path

from elkray import bench_power, bench_standby
from elkray.bench_power import PowerError

ROOT = Path(__file__).resolve().parents[1]
# an OpenSTA report of the power bench's frame: 1.070507 uW and 37.5585 fF of clock pins
REPORT = (ROOT / "tests" / "cases" / "power_report.txt").read_text()
LIBERTY_TT = "sky130_fd_sc_hd__tt_025C_1v80.lib"

GOOD_LOG = """\
vsup = 1.800000e+00
analog_current_ua = 1.000000e-01
points = 2.100100e+04
"""
REFUSED_LOG = """\
vsup = 1.800000e+00
standby: the bias did not turn off (vbp 0.93 V), so no figure
"""
TT = {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}


def run_main(log, environment, measure=None):
    def refuse(*arguments):
        raise AssertionError("the Liberty part ran")

    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "run.log").write_text(log)
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            bench_standby.main(folder, {"PDK_ROOT": os.environ["PDK_ROOT"], **environment}, measure or refuse)
    return output.getvalue()


class FiguresTest(unittest.TestCase):
    def test_known_answer(self):
        # 1.070507 uW over 1.8 V is 0.594726 uA; 37.5585 fF at 1.8 V and 1 MHz is 0.0676053 uA
        output = run_main(GOOD_LOG, TT, lambda *arguments: REPORT)
        self.assertIn("liberty_current_ua = 0.594726\n", output)
        self.assertIn("clock_pins_current_ua = 0.0676053\n", output)
        self.assertIn("logic_current_ua = 0.662331\n", output)
        self.assertIn("current_ua = 0.762331\n", output)

    def test_currents_scale_with_the_supply(self):
        # a power over the supply, and the clock pins' charge C V f
        low = bench_standby.figures(0.0, 1e-6, 0.05, 1.0)
        high = bench_standby.figures(0.0, 1e-6, 0.05, 2.0)
        self.assertAlmostEqual(low["liberty_current_ua"], 1.0, places=9)
        self.assertAlmostEqual(high["liberty_current_ua"], 0.5, places=9)
        self.assertAlmostEqual(low["clock_pins_current_ua"], 0.05, places=9)
        self.assertAlmostEqual(high["clock_pins_current_ua"], 0.10, places=9)
        self.assertAlmostEqual(high["current_ua"], 0.6, places=9)

    def test_analog_part_is_added_with_its_sign(self):
        result = bench_standby.figures(-0.25, 1e-6, 0.05, 1.0)
        self.assertAlmostEqual(result["current_ua"], 0.80, places=9)

    def test_report_in_another_unit_is_refused(self):
        # the same total printed in uW, or in mW
        for scale in (1e6, 1e3):
            text = REPORT.replace("9.595831e-07 1.105186e-07 4.054490e-10 1.070507e-06",
                                  f"{9.595831e-07 * scale:e} {1.105186e-07 * scale:e} {4.054490e-10 * scale:e} "
                                  f"{1.070507e-06 * scale:e}")
            self.assertNotEqual(text, REPORT)
            with self.subTest(scale=scale), self.assertRaisesRegex(PowerError, "not a power in W"):
                run_main(GOOD_LOG, TT, lambda *arguments: text)


class DeckTest(unittest.TestCase):
    def test_figures_when_the_checks_held(self):
        self.assertEqual(bench_standby.deck_figures(GOOD_LOG), (0.1, 1.8, []))

    def test_missing_current_fails(self):
        with self.assertRaisesRegex(PowerError, "analog_current_ua 0 times"):
            bench_standby.deck_figures(GOOD_LOG.replace("analog_current_ua", "analog_current"))

    def test_garbled_current_fails(self):
        for value in ("nan", "1.0e-01,0.0", "failed", "inf"):
            with self.subTest(value=value), self.assertRaises(PowerError):
                bench_standby.deck_figures(GOOD_LOG.replace("1.000000e-01", value))

    def test_current_printed_twice_fails(self):
        with self.assertRaisesRegex(PowerError, "2 times"):
            bench_standby.deck_figures(GOOD_LOG + "analog_current_ua = 2.000000e-01\n")

    def test_missing_or_garbled_supply_fails(self):
        for log in (GOOD_LOG.replace("vsup = 1.800000e+00\n", ""), GOOD_LOG.replace("1.800000e+00", "-1.8")):
            with self.subTest(log=log), self.assertRaises(PowerError):
                bench_standby.deck_figures(log)

    def test_refusal_gives_no_figure(self):
        output = run_main(REFUSED_LOG, TT)
        self.assertIn("the bias did not turn off", output)
        self.assertNotIn("current_ua =", output)

    def test_supply_other_than_the_corner_fails(self):
        # a deck run at another supply, or printing it in mV
        for vsup in ("1.620000e+00", "1.800000e+03"):
            with self.subTest(vsup=vsup), self.assertRaisesRegex(PowerError, "corner's VDD"):
                run_main(GOOD_LOG.replace("1.800000e+00", vsup), TT, lambda *arguments: REPORT)


class CornerTest(unittest.TestCase):
    def test_corner_without_tables_prints_no_current_and_says_why(self):
        environment = {"SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "0"}
        output = run_main(GOOD_LOG.replace("1.800000e+00", "1.620000e+00"), environment)
        self.assertNotIn("current_ua =", output)
        self.assertIn("no Liberty at ss, 1.62 V and 0 C", output)

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(PowerError, "SIGNOFF_VDD"):
            run_main(GOOD_LOG, {"SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27"})

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(PowerError):
            bench_standby.main(folder, TT)


class WindowTest(unittest.TestCase):
    WINDOW = "window_ns = 1050000\nsync_period_ns = 1050000\n"

    def test_whole_standby_frame(self):
        bench_standby.standby_window(self.WINDOW + "standby_cycles = 1050\n")

    def test_window_not_all_in_standby_fails(self):
        for text in (self.WINDOW + "standby_cycles = 1049\n", self.WINDOW):
            with self.subTest(text=text), self.assertRaisesRegex(PowerError, "stby"):
                bench_standby.standby_window(text)

    def test_window_other_than_the_frame_fails(self):
        with self.assertRaisesRegex(PowerError, "sync_period_ns"):
            bench_standby.standby_window("window_ns = 1050000\nsync_period_ns = 80000\nstandby_cycles = 1050\n")


class SequencerTest(unittest.TestCase):
    """The Liberty part on the synthesized sequencer (make logic) in standby, in Icarus and OpenSTA."""

    def test_liberty_power_of_one_standby_frame(self):
        liberty = Path(os.environ["PDK_ROOT"], bench_power.CELL_LIBRARY, "lib", LIBERTY_TT)
        with tempfile.TemporaryDirectory() as folder:
            report = bench_standby.liberty_power(folder, liberty, os.environ["PDK_ROOT"])
            vvp = Path(folder, "vvp.log").read_text()
        total, clock_pf = bench_power.parse_report(report)
        self.assertIn("standby_cycles = 1050\n", vvp)
        # 1.31 uW and 48.3 fF (27 flip-flops) at the netlist of this writing, nearly all of it
        # the flip-flops' clocking, which runs on in standby
        self.assertGreater(total, 1.1e-6)
        self.assertLess(total, 1.5e-6)
        self.assertGreater(clock_pf, 0.040)
        self.assertLess(clock_pf, 0.056)


if __name__ == "__main__":
    unittest.main()
