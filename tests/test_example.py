import importlib.util
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
SPEC = importlib.util.spec_from_file_location("example", ROOT / "doc" / "example.py")
example = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(example)
ResultsError = example.ResultsError

GAIN = 0.98
CINT = 20e-15
RESISTANCE = 150e6


def records(steps=(-0.01, -0.02, -0.03), levels=(0.7, 0.8, 0.9, 1.0)):
    lines = ["record,level_v,time_s,out_v"]
    for step in steps:
        slope = -GAIN * step / (RESISTANCE * CINT)
        for index in range(16):
            time = 47e-6 + 2e-6 * index
            lines.append(f"inject,{step},{time:.6g},{0.28 + slope * (time - 47e-6):.9g}")
    for level in levels:
        lines.append(f"force,{level},,{0.21 + GAIN * (level - 0.7):.9g}")
    return "\n".join(lines) + "\n"


class Example(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self.temporary.name)
        self.write(records(), "cint_ff = 20\ncint_reference_ff = 19.9\n", "vr = 0.2\nvs = 0.445\nswing_mv = 245\n")

    def tearDown(self):
        self.temporary.cleanup()

    def write(self, tester_records, testmode, power):
        for relative, text in ((example.RECORDS, tester_records), (example.TESTMODE_LOG, testmode),
                               (example.POWER_LOG, power)):
            path = self.folder / relative
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)

    def test_known_procedure(self):
        text = example.example(self.folder, "abc1234")
        self.assertIn("`gain = 0.98` and `cint_ff = 20`", text)
        self.assertIn("reads Cint +0.50 % from it", text)
        self.assertIn("V_R = 0.20000 V and V_S = 0.44500 V", text)
        self.assertIn("gives 5 pA for the 5 pA source", text)
        self.assertIn("commit abc1234", text)
        self.assertIn("52 records", text)

    def test_signal_below_reset_reads_negative(self):
        self.write(records(), "cint_reference_ff = 19.9\n", "vr = 0.445\nvs = 0.2\n")
        self.assertIn("gives -5 pA", example.example(self.folder, "abc1234"))

    def test_reference_above_reads_low(self):
        self.write(records(), "cint_reference_ff = 20.1\n", "vr = 0.2\nvs = 0.445\n")
        self.assertIn("reads Cint -0.50 % from it", example.example(self.folder, "abc1234"))

    def test_missing_level_fails(self):
        self.write(records(), "cint_reference_ff = 19.9\n", "vr = 0.2\n")
        with self.assertRaisesRegex(ResultsError, "vs is printed 0 times"):
            example.example(self.folder, "abc1234")

    def test_figure_printed_twice_fails(self):
        self.write(records(), "cint_reference_ff = 19.9\ncint_reference_ff = 20.2\n", "vr = 0.2\nvs = 0.445\n")
        with self.assertRaisesRegex(ResultsError, "printed 2 times"):
            example.example(self.folder, "abc1234")

    def test_garbled_figure_fails(self):
        self.write(records(), "cint_reference_ff = nan\n", "vr = 0.2\nvs = 0.445\n")
        with self.assertRaisesRegex(ResultsError, "cint_reference_ff is nan"):
            example.example(self.folder, "abc1234")

    def test_records_without_force_fail(self):
        self.write(records(levels=()), "cint_reference_ff = 19.9\n", "vr = 0.2\nvs = 0.445\n")
        with self.assertRaises(ResultsError):
            example.example(self.folder, "abc1234")


if __name__ == "__main__":
    unittest.main()
