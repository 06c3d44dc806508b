import io
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from elkray.tester import (
    RANGES,
    RecordError,
    check_range,
    cint_from_ramps,
    cint_single,
    follower_gain,
    parse_records,
    photocurrent,
    ramp_slope,
    read_records,
)

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "responsivity_table2.csv"

CINT = 20e-15
RESISTANCE = 150e6
GAIN = 0.85
VREF = 0.70
FOLLOWER_OFFSET = -0.48
SUM_OFFSET_VOLTAGE = 0.4e-3
SUM_OFFSET_CURRENT = 3e-12
STEPS = (-0.010, -0.020, -0.030)
LOW_STEPS = (-0.050, -0.100, -0.150)
LOW_CINT = 100e-15
SAMPLE_TIMES = np.arange(47, 77, 2) * 1e-6


# SYNTHETIC SIGNALS

def force_sweep(gain=GAIN):
    vref = np.linspace(0.70, 1.30, 7)
    return vref, gain * vref + FOLLOWER_OFFSET


def ramp(step, cint=CINT, resistance=RESISTANCE, gain=GAIN, offset_current=SUM_OFFSET_CURRENT,
         offset_voltage=SUM_OFFSET_VOLTAGE):
    # SUM sits at Vref + offset_voltage, so the resistor draws (offset_voltage - step)/R
    # out of it, and the leakage adds a current of its own.
    current = (offset_voltage - step) / resistance + offset_current
    integrator = VREF + current / cint * (SAMPLE_TIMES - 27e-6)
    return SAMPLE_TIMES.copy(), gain * integrator + FOLLOWER_OFFSET


def ramp_steps(**options):
    return [(step, ramp_slope(*ramp(step, **options))) for step in STEPS]


def records_csv(force=True, steps=STEPS, order=1, cint=CINT):
    lines = ["record,level_v,time_s,out_v"]
    if force:
        for vref, vout in zip(*force_sweep()):
            lines.append(f"force,{float(vref)!r},,{float(vout)!r}")
    for step in steps[::order]:
        for time, out in zip(*ramp(step, cint=cint)):
            lines.append(f"inject,{step!r},{float(time)!r},{float(out)!r}")
    return "\n".join(lines) + "\n"


def parse_text(text):
    return parse_records(io.StringIO(text))


# FOLLOWER GAIN

class FollowerGainTest(unittest.TestCase):
    def test_known_gain(self):
        self.assertAlmostEqual(follower_gain(*force_sweep()), GAIN, places=12)

    def test_gain_tracks_follower(self):
        for gain in (0.425, 0.85, 0.97):
            self.assertAlmostEqual(follower_gain(*force_sweep(gain)), gain, places=12)

    def test_levels_in_either_order(self):
        vref, vout = force_sweep()
        order = [3, 0, 6, 1, 5, 2, 4]
        self.assertAlmostEqual(follower_gain(vref[::-1], vout[::-1]), GAIN, places=12)
        self.assertAlmostEqual(follower_gain(vref[order], vout[order]), GAIN, places=12)

    def test_noisy_readings(self):
        vref, vout = force_sweep()
        noise = np.random.default_rng(7).normal(0.0, 0.2e-3, vout.size)
        self.assertAlmostEqual(follower_gain(vref, vout + noise), GAIN, delta=0.002)

    def test_swapped_sign(self):
        vref, vout = force_sweep()
        self.assertAlmostEqual(follower_gain(vref, -vout), -GAIN, places=12)

    def test_too_few_levels(self):
        with self.assertRaises(ValueError):
            follower_gain([0.7, 0.7, 1.0, 1.0], [0.1, 0.1, 0.35, 0.35])

    def test_bad_data(self):
        vref, vout = force_sweep()
        broken = vout.copy()
        broken[2] = math.nan
        with self.assertRaises(ValueError):
            follower_gain(vref, broken)
        broken[2] = math.inf
        with self.assertRaises(ValueError):
            follower_gain(vref, broken)
        with self.assertRaises(ValueError):
            follower_gain(vref, vout[:-1])


# RAMP SLOPE

class RampSlopeTest(unittest.TestCase):
    def test_known_slope(self):
        times = SAMPLE_TIMES
        self.assertAlmostEqual(ramp_slope(times, 0.3 + 2833.0 * times), 2833.0, places=6)

    def test_reversed_time_negates(self):
        times, outs = ramp(-0.01)
        self.assertAlmostEqual(ramp_slope(times[::-1], outs), -ramp_slope(times, outs), places=6)

    def test_sample_order_does_not_matter(self):
        times, outs = ramp(-0.02)
        self.assertAlmostEqual(ramp_slope(times[::-1], outs[::-1]), ramp_slope(times, outs), places=6)

    def test_too_few_samples(self):
        with self.assertRaises(ValueError):
            ramp_slope([47e-6, 49e-6], [0.30, 0.31])
        with self.assertRaises(ValueError):
            ramp_slope([47e-6, 47e-6, 49e-6], [0.30, 0.30, 0.31])
        with self.assertRaises(ValueError):
            ramp_slope([47e-6, 49e-6, 51e-6], [0.30, math.nan, 0.32])


# INTEGRATION CAPACITANCE

class CintFromRampsTest(unittest.TestCase):
    def test_known_cint(self):
        cint = cint_from_ramps(ramp_steps(), GAIN, RESISTANCE)
        self.assertAlmostEqual(cint / CINT, 1.0, places=9)

    def test_default_resistance(self):
        self.assertAlmostEqual(cint_from_ramps(ramp_steps(), GAIN) / CINT, 1.0, places=9)

    def test_scales_with_cint(self):
        for cint in (10e-15, 20e-15, 40e-15):
            found = cint_from_ramps(ramp_steps(cint=cint), GAIN, RESISTANCE)
            self.assertAlmostEqual(found / cint, 1.0, places=9)

    def test_offsets_drop_out(self):
        plain = cint_from_ramps(ramp_steps(offset_current=0.0, offset_voltage=0.0), GAIN, RESISTANCE)
        offset = cint_from_ramps(ramp_steps(offset_current=20e-12, offset_voltage=-2e-3), GAIN, RESISTANCE)
        self.assertAlmostEqual(plain / CINT, 1.0, places=9)
        self.assertAlmostEqual(offset / CINT, 1.0, places=9)

    def test_steps_in_either_order(self):
        steps = ramp_steps()
        forward = cint_from_ramps(steps, GAIN, RESISTANCE)
        self.assertAlmostEqual(cint_from_ramps(steps[::-1], GAIN, RESISTANCE), forward, delta=1e-24)
        self.assertAlmostEqual(cint_from_ramps([steps[1], steps[2], steps[0]], GAIN, RESISTANCE), forward,
                               delta=1e-24)

    def test_unequal_steps_are_not_interchangeable(self):
        steps = ramp_steps()
        crossed = [(steps[0][0], steps[2][1]), (steps[1][0], steps[1][1]), (steps[2][0], steps[0][1])]
        with self.assertRaises(ValueError):
            cint_from_ramps(crossed, GAIN, RESISTANCE)

    def test_time_reversed_ramps_rejected(self):
        steps = []
        for step in STEPS:
            times, outs = ramp(step)
            steps.append((step, ramp_slope(times[::-1], outs)))
        with self.assertRaises(ValueError):
            cint_from_ramps(steps, GAIN, RESISTANCE)

    def test_swapped_step_sign_rejected(self):
        steps = [(-step, slope) for step, slope in ramp_steps()]
        with self.assertRaises(ValueError):
            cint_from_ramps(steps, GAIN, RESISTANCE)

    def test_needs_two_steps(self):
        with self.assertRaises(ValueError):
            cint_from_ramps(ramp_steps()[:1], GAIN, RESISTANCE)
        step, slope = ramp_steps()[0]
        with self.assertRaises(ValueError):
            cint_from_ramps([(step, slope), (step, slope)], GAIN, RESISTANCE)

    def test_bad_gain_or_resistance(self):
        for gain in (0.0, -GAIN, math.nan):
            with self.assertRaises(ValueError):
                cint_from_ramps(ramp_steps(), gain, RESISTANCE)
        with self.assertRaises(ValueError):
            cint_from_ramps(ramp_steps(), GAIN, 0.0)


class CintSingleTest(unittest.TestCase):
    def test_known_cint(self):
        for step in STEPS:
            k = ramp_slope(*ramp(step, offset_current=0.0))
            cint = cint_single(step, SUM_OFFSET_VOLTAGE, k, RESISTANCE, GAIN)
            self.assertAlmostEqual(cint / CINT, 1.0, places=9)

    def test_offset_spoils_one_record(self):
        k = ramp_slope(*ramp(STEPS[0]))
        self.assertGreater(abs(cint_single(STEPS[0], 0.0, k, RESISTANCE, GAIN) / CINT - 1.0), 0.02)

    def test_swapped_sign_rejected(self):
        k = ramp_slope(*ramp(STEPS[1], offset_current=0.0))
        with self.assertRaises(ValueError):
            cint_single(-STEPS[1], SUM_OFFSET_VOLTAGE, k, RESISTANCE, GAIN)
        with self.assertRaises(ValueError):
            cint_single(STEPS[1], SUM_OFFSET_VOLTAGE, -k, RESISTANCE, GAIN)

    def test_zero_slope_rejected(self):
        with self.assertRaises(ValueError):
            cint_single(-0.01, 0.0, 0.0, RESISTANCE, GAIN)


# PHOTOCURRENT

class PhotocurrentTest(unittest.TestCase):
    def test_full_swing(self):
        swing = GAIN * 12e-12 * 1e-3 / CINT
        self.assertAlmostEqual(swing, 0.51, places=12)
        current = photocurrent(0.22, 0.22 + swing, CINT, GAIN, 1e-3)
        self.assertAlmostEqual(current / 12e-12, 1.0, places=9)

    def test_swapped_samples_give_negative_current(self):
        self.assertAlmostEqual(photocurrent(0.73, 0.22, CINT, GAIN, 1e-3) / -12e-12, 1.0, places=9)

    def test_arrays(self):
        currents = np.array([0.0, 3e-12, 6e-12, 9e-12, 12e-12])
        signal = 0.22 + GAIN * currents * 1e-3 / CINT
        found = photocurrent(np.full(5, 0.22), signal, CINT, GAIN, 1e-3)
        np.testing.assert_allclose(found, currents, rtol=1e-9, atol=1e-20)

    def test_finite_amplifier_gain(self):
        exact = photocurrent(0.22, 0.73, CINT, GAIN, 1e-3)
        loaded = photocurrent(0.22, 0.73, CINT, GAIN, 1e-3, detector_capacitance=1e-12, amplifier_gain=1e4)
        self.assertAlmostEqual(loaded / exact, 1.0 + 1.02e-12 / 1e4 / CINT, places=12)

    def test_bad_arguments(self):
        for arguments in ((0.0, GAIN, 1e-3), (CINT, 0.0, 1e-3), (CINT, GAIN, 0.0), (CINT, GAIN, math.nan)):
            with self.assertRaises(ValueError):
                photocurrent(0.22, 0.73, *arguments)


# RECORD FILES

class RecordReaderTest(unittest.TestCase):
    def test_good_file(self):
        records = parse_text(records_csv())
        self.assertEqual(len(records.force), 7)
        self.assertEqual(sorted(records.inject), sorted(STEPS))
        self.assertEqual(records.slope, [])
        self.assertAlmostEqual(follower_gain(*records.force_levels()), GAIN, places=12)
        self.assertAlmostEqual(cint_from_ramps(records.inject_steps(), GAIN) / CINT, 1.0, places=9)

    def test_step_order_in_file(self):
        forward = cint_from_ramps(parse_text(records_csv(order=1)).inject_steps(), GAIN)
        backward = cint_from_ramps(parse_text(records_csv(order=-1)).inject_steps(), GAIN)
        self.assertAlmostEqual(backward, forward, delta=1e-24)

    def test_interleaved_rows(self):
        lines = records_csv(force=False).splitlines()
        shuffled = [lines[0]] + lines[1:][::-1]
        records = parse_text("\n".join(shuffled))
        self.assertAlmostEqual(cint_from_ramps(records.inject_steps(), GAIN) / CINT, 1.0, places=9)

    def test_comments_and_blank_lines(self):
        text = '# chip "A, lot 3"\n\n' + records_csv().replace("\nforce", "\n  # skipped, \"quoted\n\nforce", 1)
        self.assertEqual(len(parse_text(text).force), 7)

    def test_slope_records(self):
        records = parse_text("record,level_v,time_s,out_v\nslope,-0.01,,2900\nslope,-0.02,,5700\n")
        self.assertEqual(records.slope, [(-0.01, 2900.0), (-0.02, 5700.0)])

    def assertRecordError(self, text, words):
        with self.assertRaises(RecordError) as caught:
            parse_text(text)
        self.assertIsInstance(caught.exception, ValueError)
        self.assertIn(words, str(caught.exception))

    def test_empty(self):
        self.assertRecordError("", "empty")
        self.assertRecordError("# comment only\n\n", "empty")
        self.assertRecordError("record,level_v,time_s,out_v\n", "no records")

    def test_missing_column(self):
        text = records_csv().replace("record,level_v,time_s,out_v", "record,level_v,out_v")
        self.assertRecordError(text, "time_s")
        self.assertRecordError(records_csv().replace("out_v", "out", 1), "out_v")

    def test_extra_column(self):
        self.assertRecordError(records_csv().replace("out_v", "out_v,note", 1), "unexpected")

    def test_unknown_kind(self):
        self.assertRecordError(records_csv().replace("inject", "injekt", 1), "unknown record kind")

    def test_not_a_number(self):
        lines = records_csv().splitlines()
        lines[3] = "force,0.8O,,0.2"
        self.assertRecordError("\n".join(lines), "not a number")
        lines[3] = "force,0.80,,nan"
        self.assertRecordError("\n".join(lines), "not finite")
        lines[3] = "force,,,0.2"
        self.assertRecordError("\n".join(lines), "empty")

    def test_truncated_row(self):
        text = records_csv()
        self.assertRecordError(text[: text.rindex(",")], "expected 4 fields")
        self.assertRecordError(text.rstrip() + ',"0.71', "unexpected end of data")

    def test_truncated_file(self):
        lines = records_csv().splitlines()
        cut = next(index for index, line in enumerate(lines) if line.startswith(f"inject,{STEPS[1]!r}"))
        self.assertRecordError("\n".join(lines[: cut + 2]), "sample")
        self.assertRecordError("\n".join(lines[:cut]), "at least 2")

    def test_too_few_force_levels(self):
        lines = [line for line in records_csv().splitlines() if not line.startswith("force")]
        lines += ["force,0.70,,0.115", "force,1.00,,0.370", "force,0.70,0,0.115"]
        self.assertRecordError("\n".join(lines), "at least 3")

    def test_time_on_force_or_slope(self):
        self.assertRecordError(records_csv().replace("force,0.7,,", "force,0.7,2e-6,", 1), "time_s")
        self.assertRecordError("record,level_v,time_s,out_v\nslope,-0.01,0,2900\nslope,-0.02,,5700\n", "time_s")

    def test_repeated_sample_time(self):
        lines = records_csv(force=False).splitlines()
        first = lines[1].split(",")
        lines.append(",".join(first[:3] + ["0.5"]))
        self.assertRecordError("\n".join(lines), "repeats")

    def test_inject_and_slope_mixed(self):
        self.assertRecordError(records_csv() + "slope,-0.01,,2900\nslope,-0.02,,5700\n", "mixed")

    def test_one_slope_record(self):
        self.assertRecordError("record,level_v,time_s,out_v\nslope,-0.01,,2900\n", "at least 2")

    def test_binary_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "records.csv"
            path.write_bytes(b"record,level_v,time_s,out_v\n\xff\xfe\x00force")
            with self.assertRaises(RecordError):
                read_records(path)


# COMMAND LINE

def run_tester(*arguments):
    return subprocess.run([sys.executable, "-m", "elkray.tester", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise AssertionError(f"unparsed output line {line!r}")
        result[name] = float(value)
    return result


class CommandLineTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = Path(self.folder.name) / "records.csv"
        path.write_text(text)
        return path

    def test_gain_and_cint(self):
        result = run_tester(self.write(records_csv()))
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result.stdout)
        self.assertEqual(sorted(found), ["cint_ff", "gain"])
        self.assertAlmostEqual(found["gain"], GAIN, places=5)
        self.assertAlmostEqual(found["cint_ff"], 20.0, places=3)

    def test_gain_option(self):
        result = run_tester(self.write(records_csv(force=False)), "--gain", GAIN * 0.8, "--resistance", RESISTANCE)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures(result.stdout)["cint_ff"], 16.0, places=3)

    def test_no_gain(self):
        result = run_tester(self.write(records_csv(force=False)))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("gain", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_bad_file(self):
        result = run_tester(self.write(records_csv().replace("inject", "injekt", 1)))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("unknown record kind", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_missing_file(self):
        result = run_tester(Path(self.folder.name) / "absent.csv")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_swapped_sign(self):
        text = records_csv(force=False).replace("inject,-", "inject,")
        result = run_tester(self.write(text), "--gain", GAIN)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("non-positive", result.stderr)


# GAIN RANGES

class RangeTest(unittest.TestCase):
    def low_steps(self, cint=LOW_CINT, steps=LOW_STEPS):
        return [(step, ramp_slope(*ramp(step, cint=cint))) for step in steps]

    def test_nominal_steps_and_ramps(self):
        self.assertEqual(RANGES["high"].steps, STEPS)
        self.assertEqual(RANGES["low"].steps, LOW_STEPS)
        # 50 mV through 150 MOhm onto 100 fF, through the follower's 0.85: 2.833 V/ms, as 10 mV onto 20 fF
        self.assertAlmostEqual(RANGES["low"].expected_slope(-0.05, GAIN, RESISTANCE, 100e-15), 2833.33, delta=0.01)
        self.assertAlmostEqual(RANGES["high"].expected_slope(-0.01, GAIN, RESISTANCE, 20e-15), 2833.33, delta=0.01)

    def test_low_range_cint_is_the_same_law(self):
        steps = self.low_steps()
        self.assertAlmostEqual(cint_from_ramps(steps, GAIN, RESISTANCE) / LOW_CINT, 1.0, places=9)
        check_range(steps, GAIN, RESISTANCE, "low")
        check_range(steps[::-1], GAIN, RESISTANCE, "low")

    def test_each_range_refuses_the_others_steps(self):
        with self.assertRaisesRegex(ValueError, "give --range low"):
            check_range(self.low_steps(), GAIN, RESISTANCE, "high")
        with self.assertRaisesRegex(ValueError, "give --range high"):
            check_range(ramp_steps(), GAIN, RESISTANCE, "low")

    def test_missing_or_extra_step_refused(self):
        steps = self.low_steps()
        for broken in (steps[:2], steps + [(-0.2, 2 * steps[2][1])], [steps[0], steps[0], steps[2]]):
            with self.assertRaisesRegex(ValueError, "not the low range's"):
                check_range(broken, GAIN, RESISTANCE, "low")

    def test_ramps_of_the_other_range_refused(self):
        # low-range steps on a die whose Cint2 never joined: ramps five times too steep
        with self.assertRaisesRegex(ValueError, "ramps at"):
            check_range(self.low_steps(cint=CINT), GAIN, RESISTANCE, "low")
        with self.assertRaisesRegex(ValueError, "ramps at"):
            check_range(ramp_steps(cint=LOW_CINT), GAIN, RESISTANCE, "high")

    def test_unknown_range(self):
        with self.assertRaises(ValueError):
            check_range(ramp_steps(), GAIN, RESISTANCE, "medium")


class RangeCommandLineTest(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.low = Path(self.folder.name) / "low.csv"
        self.low.write_text(records_csv(steps=LOW_STEPS, cint=LOW_CINT))

    def test_low_range(self):
        result = run_tester("--range", "low", self.low)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result.stdout)
        self.assertEqual(sorted(found), ["cint_ff", "gain"])
        self.assertAlmostEqual(found["gain"], GAIN, places=5)
        self.assertAlmostEqual(found["cint_ff"], 100.0, places=2)

    def test_default_range_is_high(self):
        result = run_tester(self.low)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("give --range low", result.stderr)
        self.assertEqual(result.stdout, "")
        high = Path(self.folder.name) / "high.csv"
        high.write_text(records_csv())
        for arguments in ((high,), ("--range", "high", high)):
            result = run_tester(*arguments)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(figures(result.stdout)["cint_ff"], 20.0, places=3)

    def test_stuck_gain_refused(self):
        self.low.write_text(records_csv(steps=LOW_STEPS, cint=CINT))
        result = run_tester("--range", "low", self.low)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("ramps at", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_unknown_range(self):
        result = run_tester("--range", "medium", self.low)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


# PUBLISHED DATA

# "A test method for current responsivity of UV FPA detector", Section 3.2 and
# Table 2, chip odd-T1, pixel 74. The published Cint values are reproduced by
# the mean follower gain of Section 3.1 (0.779). The odd-T1 gain of Table 1
# (0.77968) gives 1.1552 pF for the 2.54 V record, outside the rounding of 1.15.
PUBLISHED_RESISTANCE = 152.2e6
PUBLISHED_VREF0 = 2.503
PUBLISHED_GAIN = 0.779
PUBLISHED_CINT_PF = (1.16, 1.15, 1.17)


class PublishedTable2Test(unittest.TestCase):
    def setUp(self):
        self.records = read_records(FIXTURE)

    def test_fixture(self):
        self.assertEqual([level for level, _ in self.records.slope], [2.599, 2.54, 2.48])
        self.assertEqual(self.records.force, [])
        self.assertEqual(self.records.inject, {})

    def test_each_record(self):
        for (level, k), published in zip(self.records.slope, PUBLISHED_CINT_PF, strict=True):
            cint = cint_single(level, PUBLISHED_VREF0, k, PUBLISHED_RESISTANCE, PUBLISHED_GAIN)
            self.assertAlmostEqual(cint * 1e12, published, delta=0.005, msg=f"Vin = {level} V")

    def test_differential(self):
        cint = cint_from_ramps(self.records.slope, PUBLISHED_GAIN, PUBLISHED_RESISTANCE) * 1e12
        self.assertGreaterEqual(cint, min(PUBLISHED_CINT_PF))
        self.assertLessEqual(cint, max(PUBLISHED_CINT_PF))
        self.assertAlmostEqual(cint, 1.1637, delta=0.0005)

    def test_command_line(self):
        result = run_tester(FIXTURE, "--resistance", PUBLISHED_RESISTANCE, "--gain", PUBLISHED_GAIN,
                            "--vref0", PUBLISHED_VREF0)
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result.stdout)
        self.assertEqual(sorted(found), ["cint_pf", "cint_pf_1", "cint_pf_2", "cint_pf_3"])
        for number, published in enumerate(PUBLISHED_CINT_PF, start=1):
            self.assertAlmostEqual(found[f"cint_pf_{number}"], published, delta=0.005)


if __name__ == "__main__":
    unittest.main()
