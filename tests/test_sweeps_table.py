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
        return path

    # FIGURE LINES

    def test_figures_of_a_run(self):
        path = self.write("a.txt", "residual ss_cold: step_mv=493.9, residual_mv=0.0015\nNot a sign-off.\n")
        bench, where, figures, verdicts = table.read_figures(path)
        self.assertEqual((bench, where), ("residual", "ss_cold"))
        self.assertEqual(figures, {"step_mv": "493.9", "residual_mv": "0.0015"})
        self.assertEqual(verdicts, [])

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


if __name__ == "__main__":
    unittest.main()
