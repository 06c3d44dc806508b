import importlib.util
import math
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("sweeps_table", ROOT / "sweeps" / "table.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)


class SweepTableTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def write(self, name, text):
        path = self.folder / name
        path.write_text(text)
        if path.suffix == ".txt":
            path.with_suffix(".commit").write_text("abc1234\n")
        return path

    # FIGURE LINES

    def test_figures_of_a_run(self):
        path = self.write("a.txt", "residual ss_cold: step_mv=493.9, residual_mv=0.0015\nNot a sign-off.\n")
        bench, where, figures, verdicts = table.read_figures(path)
        self.assertEqual((bench, where), ("residual", "ss_cold"))
        self.assertEqual(figures, {"step_mv": "493.9", "residual_mv": "0.0015"})
        self.assertEqual(verdicts, [])

    # COMMITS

    def test_commit_of_a_run(self):
        log = self.write("c.txt", "residual tt: residual_mv=0.0015\n")
        self.write("c.commit", "abc1234\n")
        self.assertEqual(table.run_commit(log), "abc1234")
        self.assertIn("| c | abc1234 | residual | tt |", table.figure_table([log]))

    def test_missing_or_garbled_commit_fails(self):
        log = self.write("d.txt", "residual tt: residual_mv=0.0015\n")
        log.with_suffix(".commit").unlink()
        with self.assertRaises(table.SweepError):
            table.run_commit(log)
        for text in ("", "abc\ndef\n"):
            self.write("d.commit", text)
            with self.subTest(text=text), self.assertRaises(table.SweepError):
                table.run_commit(log)

    def test_failed_run_is_recorded_as_failed(self):
        path = self.write("b.txt", "power tt: ngspice: Error: x\nrow power, not measured: 1 of 1 runs gave no value\n")
        _, _, figures, verdicts = table.read_figures(path)
        self.assertEqual(figures, {})
        self.assertIn("gave no value", verdicts[0])
        self.assertIn("no figures", table.figure_table([path]))

    def test_figures_kept_beside_a_row_with_no_value(self):
        path = self.write("e.txt", "power ss_cold_low_passives iph=12p: swing_mv=645.87, analog_power_uw=48.512\n"
                                   "row power, not measured: 1 of 1 runs gave no value: no Liberty at ss\n")
        _, _, figures, verdicts = table.read_figures(path)
        self.assertEqual(figures, {"swing_mv": "645.87", "analog_power_uw": "48.512"})
        self.assertIn("gave no value", verdicts[0])

    def test_missed_row_is_kept(self):
        path = self.write("d.txt", "testmode x: cint_error_pct=18.2\nrow cint_recovery_pad_5pf, missed on the schematic: 18.2 %\n")
        self.assertIn("missed", table.figure_table([path]))

    def test_garbled_or_empty_log_fails(self):
        for text in ("", "no figures here\n", "power tt: power_uw 50.2\n"):
            with self.subTest(text=text), self.assertRaises(table.SweepError):
                table.read_figures(self.write("c.txt", text))

    # MISMATCH

    def values(self, rows):
        lines = ["row,where,value,unit,netlist"] + [f"{row},tt sample {sample},{value},mV,schematic" for row, sample, value in rows]
        return self.write("values.csv", "\n".join(lines) + "\n")

    def test_distribution_known_answer(self):
        path = self.values([("bias_error", 1, 1.0), ("bias_error", 2, 3.0), ("bias_error", 3, 5.0)])
        result = table.distribution(table.sample_values(path, "bias_error"))
        self.assertAlmostEqual(result["mean"], 3.0)
        self.assertAlmostEqual(result["sigma"], 2.0)
        self.assertEqual((result["worst"], result["worst_sample"]), (5.0, 3))

    def test_worst_is_largest_magnitude_in_either_order(self):
        for rows in ([("offset_before_az", 1, -4.0), ("offset_before_az", 2, 3.0)],
                     [("offset_before_az", 1, 3.0), ("offset_before_az", 2, -4.0)]):
            with self.subTest(rows=rows):
                result = table.distribution(table.sample_values(self.values(rows), "offset_before_az"))
                self.assertEqual(result["worst"], -4.0)

    def test_missing_row_or_bad_value_fails(self):
        with self.assertRaises(table.SweepError):
            table.sample_values(self.values([("bias_error", 1, 1.0), ("bias_error", 2, 2.0)]), "offset_before_az")
        with self.assertRaises(table.SweepError):
            table.sample_values(self.values([("bias_error", 1, 1.0), ("bias_error", 2, math.nan)]), "bias_error")
        with self.assertRaises(ValueError):
            table.sample_values(self.values([("bias_error", 1, "x"), ("bias_error", 2, 2.0)]), "bias_error")


def settling_line(swings, where="ss_cold scenario=0", pct=None):
    """A settling run's figure line as signoff sim prints it, five significant digits a figure."""
    last = swings[-1]
    pct = pct or [100 * (swing - last) / last for swing in swings]
    items = ["t1=0.0015115"]
    for number, (swing, difference) in enumerate(zip(swings, pct), 1):
        items += [f"frame{number}_mv={swing:.5g}", f"frame{number}_pct={difference:.5g}"]
    return f"settling {where}: " + ", ".join(items) + "\nNot a sign-off: signoff run judges the rows.\n"


POWER_UP = [199.0, 199.8, 199.95, 200.0, 200.02, 200.01, 200.0]
WAKE = [0.21, 0.12, 0.11, 198.0, 199.95, 200.0, 200.0]
OVERLOAD = [712.4, 200.05, 200.0, 200.0]


class SettlingTest(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def write(self, scenario, swings, where=None, corner="ss_cold", **options):
        path = self.folder / f"settling_{corner}_scenario{scenario}.txt"
        path.write_text(settling_line(swings, where or f"{corner} scenario={scenario}", **options))
        path.with_suffix(".commit").write_text("abc1234\n")
        return path

    def runs(self, power_up=POWER_UP, wake=WAKE, overload=OVERLOAD):
        return [self.write(0, power_up), self.write(1, wake), self.write(2, overload)]

    def test_known_answer(self):
        text = table.settling_section(self.runs())
        self.assertIn("| Frame | After power-up | After waking from standby | After an overload frame |", text)
        self.assertIn("| 1 | 199 mV, -0.5 % | 198 mV, -1 % | 200.05 mV, 0.025 % |", text)
        self.assertIn("| 4 | 200 mV, 0 % | 200 mV, 0 % | none |", text)
        self.assertIn("| 7 | 200 mV, 0 % | none | none |", text)
        self.assertIn("After power-up, every frame from frame 3 on agrees with the last (frame 7) within 0.05 %; "
                      "frame 3 ends 3.15 ms after RST_N rises.", text)
        self.assertIn("After waking from standby, every frame from frame 2 on agrees with the last (frame 4) within 0.05 %; "
                      "frame 2 ends 4.2 ms after the frame start that ends standby.", text)
        self.assertIn("After an overload frame, every frame from frame 1 on agrees with the last (frame 3) within 0.05 %; "
                      "frame 1 ends 1.05 ms after the overload frame ends.", text)
        self.assertIn("a standby frame and 2 wake frames, reading 0.21, 0.12 and 0.11 mV, or the overload frame, reading 712.4 mV", text)
        self.assertIn("(`make settling`, at abc1234)", text)

    def test_no_frame_within_the_limit_says_so(self):
        text = table.settling_section(self.runs(overload=[712.4, 199.0, 199.5, 199.8, 200.0]))
        self.assertIn("After an overload frame, no frame before the last (frame 4) agrees with it within 0.05 %, "
                      "so the run does not show the swing settled.", text)
        self.assertNotIn("After an overload frame, every frame", text)

    def test_settled_from(self):
        for differences, first in (([0.2, 0.04, -0.05, 0.0], 2), ([0.01, 0.0], 1), ([0.06, 0.0], None),
                                   ([0.01, 0.2, 0.0], None), ([0.3, -0.051, 0.0], None)):
            with self.subTest(differences=differences):
                self.assertEqual(table.settled_from(differences), first)

    def test_both_ways_of_naming_the_scenario(self):
        for where in ("ss_cold scenario=1", "ss_cold_scenario_1.0"):
            with self.subTest(where=where):
                scenario, corner, frames = table.read_settling(self.write(1, WAKE, where=where))
                self.assertEqual((scenario, corner, len(frames)), (1, "ss_cold", 7))
                self.assertEqual(frames[4][:2], ("199.95", "-0.025"))

    def test_garbled_runs_fail(self):
        good = settling_line(POWER_UP)
        for text in ("", "settling ss_cold scenario=0: ngspice: Error: x\n",
                     good.replace("frame3_pct=-0.025, ", ""),
                     good.replace("frame3_mv=199.95", "frame3_mv=x"),
                     good.replace("frame3_mv=199.95", "frame3_mv=nan"),
                     good.replace("frame7_pct=0", "frame7_pct=0 and 3 more"),
                     good.replace("settling ss_cold", "powerup ss_cold"),
                     good.replace("scenario=0", "scenario=2"),
                     good.replace("scenario=0", "t_hold=1m"),
                     good.replace("frame2_pct=-0.1", "frame2_pct=-0.01"),
                     settling_line([199.0, 200.0, -200.0])):
            with self.subTest(text=text[:90]), self.assertRaises(table.SweepError):
                path = self.folder / "settling_ss_cold_scenario0.txt"
                path.write_text(text)
                table.read_settling(path)

    def test_event_frames_out_of_place_fail(self):
        for scenario, swings in ((1, [0.21, 0.12, 150.0, 198.0, 200.0]),     # a wake frame with samples
                                 (1, [0.21, 0.12, 0.11, 0.1, 200.0]),        # a third wake frame
                                 (1, [0.21, 0.12, 0.11, 200.0]),             # one frame after the wake frames
                                 (2, [150.0, 200.05, 200.0]),                # an overload frame below the last
                                 (0, [20.0, 200.0, 200.0])):                 # a 5 pA frame near zero
            with self.subTest(scenario=scenario, swings=swings), self.assertRaises(table.SweepError):
                table.read_settling(self.write(scenario, swings))

    def test_missing_doubled_or_mixed_runs_fail(self):
        runs = self.runs()
        for logs in (runs[:2], runs + [runs[0]], runs[:2] + [self.write(2, OVERLOAD, corner="tt")],
                     runs + [self.write(3, POWER_UP)], [self.folder / "settling_ss_cold.txt"]):
            with self.subTest(logs=[log.name for log in logs]), self.assertRaises((table.SweepError, OSError)):
                table.settling_section(logs)

    def test_main_needs_the_settling_runs(self):
        for name in ("crossing_a.txt", "two_frames_tt.txt", "powerup_tt.txt", "gmin_a.txt", "mismatch_tt.txt"):
            (self.folder / name).write_text("residual tt: residual_mv=0.0015\n")
        with self.assertRaisesRegex(table.SweepError, "Settling"):
            table.main(self.folder, self.folder / "sweeps.md")
        self.assertFalse((self.folder / "sweeps.md").exists())


if __name__ == "__main__":
    unittest.main()
