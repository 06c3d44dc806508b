"""The power bench's two checks before its figure, run in ngspice on set values.

The test takes the level test and the final decision from benches/power.sp as they stand,
so that the deck and its test cannot drift apart.
"""
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from elkray import bench_power

ROOT = Path(__file__).resolve().parent.parent
DECK = (ROOT / "benches" / "power.sp").read_text().splitlines()


def level_line():
    lines = [line for line in DECK if line.startswith("let level_ok = ")]
    if len(lines) != 1:
        raise ValueError(f"benches/power.sp: {len(lines)} level_ok lines")
    return lines[0]


def decision_block():
    """From the top-level 'if frame_error_us' to its 'end' in column 0."""
    start = [number for number, line in enumerate(DECK) if line.startswith("if frame_error_us")]
    if len(start) != 1:
        raise ValueError(f"benches/power.sp: {len(start)} frame decisions")
    for number in range(start[0] + 1, len(DECK)):
        if DECK[number] == "end":
            return DECK[start[0]:number + 1]
    raise ValueError("benches/power.sp: the frame decision has no end")


def run(values):
    """ngspice's output for the deck's checks with these vectors set; a name set to None stays undefined."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    lets = [f"let {name} = {value}" for name, value in values.items() if value is not None]
    text = "\n".join(["* power bench checks on set values", "v1 a 0 1", "r1 a 0 1k", ".control", "op",
                      "let analog_power_uw = 51.4", *lets, level_line(), *decision_block(), ".endc", ".end", ""])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "checks.sp"
        path.write_text(text)
        result = subprocess.run(["ngspice", "-n", "-b", str(path)], capture_output=True, text=True,
                                timeout=60, cwd=folder)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}: {result.stderr[-400:]}")
    return result.stdout


NORMAL = {"frame_error_us": 0.0016, "az_level_mv": -0.91, "swing_mv": 228.95,
          "swing_low_mv": 180, "swing_high_mv": 310}


def with_(**changes):
    values = dict(NORMAL)
    values.update(changes)
    return values


class PowerChecksTest(unittest.TestCase):
    def assertFigure(self, values):
        self.assertIn("analog_power_uw = 5.14", run(values))

    def assertNoFigure(self, values, reason):
        output = run(values)
        self.assertNotIn("analog_power_uw =", output)
        self.assertIn(reason, output)

    def test_normal_frame_prints_the_figure(self):
        self.assertFigure(NORMAL)

    def test_channel_off_as_at_the_crossing_gives_none(self):
        # CTIA 638 mV under Vref in auto-zero, the run that the operating point left off
        self.assertNoFigure(with_(az_level_mv=-638, swing_mv=534.55, swing_low_mv=432, swing_high_mv=744),
                            "levels are off")

    def test_auto_zero_level_is_judged_both_ways(self):
        self.assertFigure(with_(az_level_mv=49))
        self.assertFigure(with_(az_level_mv=-49))
        self.assertNoFigure(with_(az_level_mv=51), "levels are off")
        self.assertNoFigure(with_(az_level_mv=-51), "levels are off")

    def test_swing_outside_the_window_gives_none(self):
        self.assertNoFigure(with_(swing_mv=179), "levels are off")
        self.assertNoFigure(with_(swing_mv=311), "levels are off")
        self.assertNoFigure(with_(swing_mv=-228.95), "levels are off")

    def test_frame_off_gives_none(self):
        self.assertNoFigure(with_(frame_error_us=0.2), "frame is off")

    def test_a_failed_measurement_gives_none(self):
        self.assertNoFigure(with_(frame_error_us=None), "no figure")
        self.assertNoFigure(with_(az_level_mv=None), "no figure")
        self.assertNoFigure(with_(swing_mv=None), "no figure")


class ExtractTest(unittest.TestCase):
    def test_deck_has_one_level_test_and_one_decision(self):
        self.assertIn("abs(az_level_mv) lt 50", level_line())
        block = decision_block()
        self.assertIn("print analog_power_uw", "\n".join(block))
        self.assertEqual(block[-1], "end")

    def test_deck_leaves_power_uw_to_the_post_script(self):
        # the sum with the sequencer's Liberty share is elkray/bench_power.py's
        printed = [line for line in DECK if re.match(r"\s*(print|echo|meas|let)\b.*\bpower_uw\b", line)]
        self.assertEqual(printed, [])


class PostScriptTest(unittest.TestCase):
    """elkray/bench_power.py reads the decision from the deck's own output."""

    def test_figure_reaches_the_post_script(self):
        self.assertEqual(bench_power.deck_power(run(NORMAL)), (51.4, []))

    def test_refusals_reach_the_post_script(self):
        for values in (with_(az_level_mv=-638), with_(frame_error_us=0.2), with_(swing_mv=None)):
            with self.subTest(values=values):
                value, reasons = bench_power.deck_power(run(values))
                self.assertIsNone(value)
                self.assertEqual(len(reasons), 1)


if __name__ == "__main__":
    unittest.main()
