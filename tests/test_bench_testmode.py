import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from elkray import bench_testmode

ROOT = Path(__file__).resolve().parents[1]
ENVIRONMENT = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}

CINT = 20e-15
LOW_CINT = 100e-15
GAIN = 0.85
RESISTANCE = 150e6
VREF = 0.70
FOLLOWER_OFFSET = -0.48
SUM_OFFSET = 0.4e-3
STEPS = (-0.010, -0.020, -0.030)
LOW_STEPS = (-0.050, -0.100, -0.150)
INJECT_STARTS = (60.5e-6, 140.5e-6, 220.5e-6)
FORCE_START = 300.5e-6
FORCE_STEPS = tuple(FORCE_START + (12.25 + 10 * n) * 1e-6 for n in range(6))
RANGE_CHANGE = 370e-6       # GAIN goes high and MODE back to 01
VREF_RETURN = 376.77e-6
LOW_STARTS = (380.5e-6, 460.5e-6, 540.5e-6)
STOP = 622e-6
GRID = 50e-9
LOGIC = 1.8


# SYNTHETIC TESTMODE.DAT

def inject_frame(wave, start, step, cint, scale, ramp_sign, tin_sign):
    """TIN steps in the first cycle, ramps from cycle 27, S_sh tracks 23 to 76."""
    time = wave["time"]
    frame = (time >= start) & (time < start + 80e-6)
    wave["tin_level"][time >= start + 1e-6] = VREF + tin_sign * step
    current = (SUM_OFFSET - step) / RESISTANCE
    elapsed = np.clip(time[frame] - start - 27e-6, 0.0, 53e-6)
    wave["ctia"][frame] = VREF + ramp_sign * current / cint * elapsed
    tracking = frame & (time >= start + 23e-6) & (time < start + 77e-6)
    wave["hold"][tracking] = wave["ctia"][tracking]
    held = (time >= start + 77e-6) & (time < start + 80e-6)
    wave["hold"][held] = VREF + ramp_sign * current / cint * 50e-6
    # the pad current splits between the two columns that the reference adds up
    integrating = frame & (time >= start + 27e-6)
    wave["i_test"][integrating] = 0.7 * scale * current
    wave["i_detector"][integrating] = 0.3 * scale * current


def waveform(cint=CINT, gain=GAIN, force_gain=None, steps=STEPS, charge_scale=(1.0, 1.0, 1.0),
             ramp_sign=1.0, tin_sign=1.0, force_steps=FORCE_STEPS, low_cint=LOW_CINT, low_steps=LOW_STEPS,
             low_charge_scale=(1.0, 1.0, 1.0), gain_high=((RANGE_CHANGE, STOP),), high_starts=INJECT_STARTS,
             low_starts=LOW_STARTS):
    """Columns of testmode.dat on a 50 ns grid: three high-gain inject frames, a force frame and three
    low-gain inject frames, with GAIN high over the spans of gain_high."""
    force_gain = gain if force_gain is None else force_gain
    time = np.arange(round(STOP / GRID) + 1) * GRID
    wave = {name: np.zeros_like(time) for name in bench_testmode.COLUMNS}
    wave["time"] = time
    wave["vref"][:] = VREF
    wave["tin_level"][:] = VREF
    wave["sum"][:] = VREF + SUM_OFFSET
    wave["ctia"][:] = VREF
    wave["hold"][:] = VREF

    for start in INJECT_STARTS + (FORCE_START,) + LOW_STARTS:
        wave["sync"][(time >= start - 1e-12) & (time < start + 1e-6)] = LOGIC
    force_mode = (time >= 260e-6) & (time < RANGE_CHANGE)
    wave["mode0"][~force_mode] = LOGIC
    wave["mode1"][force_mode] = LOGIC
    for first, last in gain_high:
        wave["gain"][(time >= first) & (time <= last)] = LOGIC

    # in time order, since TIN holds each level until the next frame changes it
    frames = [(start, step, cint, scale) for start, step, scale in zip(high_starts, steps, charge_scale)]
    frames += [(start, step, low_cint, scale) for start, step, scale in zip(low_starts, low_steps, low_charge_scale)]
    for start, step, frame_cint, scale in sorted(frames):
        inject_frame(wave, start, step, frame_cint, scale, ramp_sign, tin_sign)

    # force frame: Vref steps 0.1 V, OUT follows with a 50 ns lag, and Vref returns to 0.70 V
    force = (time >= FORCE_START) & (time < FORCE_START + 80e-6)
    level = np.full_like(time, VREF)
    for edge, size in [(edge, 0.1) for edge in force_steps] + [(VREF_RETURN, -0.1 * len(force_steps))]:
        level += np.where(time >= edge, size * (1.0 - np.exp(-np.maximum(time - edge, 0.0) / 50e-9)), 0.0)
        wave["vref"][time >= edge] += size
    wave["hold"][force] = wave["vref"][force]
    wave["out"] = gain * wave["hold"] + FOLLOWER_OFFSET
    wave["out"][force] = force_gain * level[force] + FOLLOWER_OFFSET
    return wave


def write(folder, wave, names=bench_testmode.COLUMNS):
    rows = np.column_stack([wave[name] for name in names])
    text = " ".join(f"{name:>18}" for name in names) + "\n"
    text += "\n".join(" ".join(f"{value: .11e}" for value in row) for row in rows) + "\n"
    Path(folder, "testmode.dat").write_text(text)


def run(wave, names=bench_testmode.COLUMNS, low=False):
    with tempfile.TemporaryDirectory() as folder:
        write(folder, wave, names)
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            bench_testmode.main(folder)
        records = Path(folder, "tester_records_low.csv" if low else "tester_records.csv").read_text()
    figures = {}
    for line in printed.getvalue().splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures, records


# KNOWN ANSWERS

class KnownAnswerTest(unittest.TestCase):
    def test_recovers_cint_and_gain(self):
        figures, _ = run(waveform())
        self.assertAlmostEqual(figures["cint_ff"] / (CINT * 1e15), 1.0, delta=1e-3)
        self.assertAlmostEqual(figures["cint_reference_ff"] / (CINT * 1e15), 1.0, delta=1e-3)
        self.assertAlmostEqual(figures["gain"], GAIN, delta=1e-4)
        self.assertAlmostEqual(figures["gain_reference"], GAIN, delta=1e-4)
        self.assertLess(figures["cint_error_pct"], 0.05)
        self.assertLess(figures["gain_error_pct"], 0.01)

    def test_tracks_other_values(self):
        for cint, gain in ((40e-15, GAIN), (CINT, GAIN / 2), (10e-15, 0.97)):
            figures, _ = run(waveform(cint=cint, gain=gain))
            self.assertAlmostEqual(figures["cint_ff"] / (cint * 1e15), 1.0, delta=1e-3)
            self.assertAlmostEqual(figures["cint_reference_ff"] / (cint * 1e15), 1.0, delta=1e-3)
            self.assertAlmostEqual(figures["gain"] / gain, 1.0, delta=1e-4)
            self.assertAlmostEqual(figures["gain_reference"] / gain, 1.0, delta=1e-4)

    def test_force_records_cover_every_level_once(self):
        _, records = run(waveform())
        levels = [float(line.split(",")[1]) for line in records.splitlines() if line.startswith("force")]
        np.testing.assert_allclose(levels, [0.70, 0.80, 0.90, 1.00, 1.10, 1.20, 1.30], atol=1e-9)

    def test_reference_adds_every_current(self):
        wave = waveform()
        wave["i_detector"][:] = 0.0
        figures, _ = run(wave)
        self.assertAlmostEqual(figures["cint_reference_ff"] / (CINT * 1e15), 0.7, delta=1e-3)


# LOW GAIN

class LowRangeTest(unittest.TestCase):
    HIGH = ("cint_ff", "cint_reference_ff", "gain", "gain_reference", "cint_error_pct", "gain_error_pct")

    def test_recovers_low_range_cint(self):
        figures, _ = run(waveform())
        self.assertAlmostEqual(figures["cint_low_ff"] / (LOW_CINT * 1e15), 1.0, delta=1e-3)
        self.assertAlmostEqual(figures["cint_low_reference_ff"] / (LOW_CINT * 1e15), 1.0, delta=1e-3)
        self.assertLess(figures["cint_low_error_pct"], 0.05)
        for cint in (80e-15, 120e-15):
            figures, _ = run(waveform(low_cint=cint))
            self.assertAlmostEqual(figures["cint_low_ff"] / (cint * 1e15), 1.0, delta=1e-3)

    def test_low_range_error_against_the_ammeter(self):
        # the same law and reference as the high range: 2 % more charge reads 2 % more reference Cint
        figures, _ = run(waveform(low_charge_scale=(1.02, 1.02, 1.02)))
        self.assertAlmostEqual(figures["cint_low_reference_ff"] / (LOW_CINT * 1e15), 1.02, delta=1e-3)
        self.assertAlmostEqual(figures["cint_low_error_pct"], 100 * (1 - 1 / 1.02), delta=0.05)

    def test_high_range_figures_do_not_see_the_low_frames(self):
        plain, _ = run(waveform())
        other, _ = run(waveform(low_cint=150e-15, low_charge_scale=(0.9, 1.1, 1.0)))
        for name in self.HIGH:
            self.assertEqual(plain[name], other[name], name)
        self.assertNotEqual(plain["cint_low_ff"], other["cint_low_ff"])

    def test_frames_picked_by_the_gain_column(self):
        # the low-gain frames come first: GAIN high over them, and low over the last three
        figures, _ = run(waveform(gain_high=((50e-6, 300e-6),), high_starts=LOW_STARTS, low_starts=INJECT_STARTS))
        self.assertAlmostEqual(figures["cint_ff"] / (CINT * 1e15), 1.0, delta=1e-3)
        self.assertAlmostEqual(figures["cint_low_ff"] / (LOW_CINT * 1e15), 1.0, delta=1e-3)

    def test_records_of_each_range(self):
        _, high = run(waveform())
        _, low = run(waveform(), low=True)
        for text, steps in ((high, STEPS), (low, LOW_STEPS)):
            lines = text.splitlines()
            self.assertEqual(lines[0], "record,level_v,time_s,out_v")
            levels = sorted({float(line.split(",")[1]) for line in lines if line.startswith("inject")})
            np.testing.assert_allclose(levels, sorted(steps), atol=1e-6)
            self.assertEqual(sum(line.startswith("force") for line in lines), 7)
            self.assertEqual(sum(line.startswith("inject") for line in lines), 45)

    def test_gain_never_high_fails(self):
        with self.assertRaisesRegex(ValueError, "6 in high gain, 0 in low gain"):
            run(waveform(gain_high=()))

    def test_missing_low_frame_fails(self):
        wave = waveform()
        wave["sync"][(wave["time"] >= 460e-6) & (wave["time"] < 462e-6)] = 0.0
        with self.assertRaisesRegex(ValueError, "2 in low gain"):
            run(wave)

    def test_run_cut_short_fails(self):
        wave = waveform()
        keep = wave["time"] <= 600e-6
        with self.assertRaisesRegex(ValueError, "2 in low gain"):
            run({name: values[keep] for name, values in wave.items()})


# SWAPPED SIGNS

class SwappedSignTest(unittest.TestCase):
    def test_tin_above_vref_with_the_same_ramps_fails(self):
        with self.assertRaises(ValueError):
            run(waveform(tin_sign=-1.0))

    def test_falling_ramps_fail(self):
        with self.assertRaises(ValueError):
            run(waveform(ramp_sign=-1.0))

    def test_tin_above_vref_and_falling_ramps_agree(self):
        # a pad above Vref pulls the integrator down, and the procedure still holds
        figures, _ = run(waveform(steps=tuple(-step for step in STEPS)))
        self.assertAlmostEqual(figures["cint_ff"] / (CINT * 1e15), 1.0, delta=1e-3)
        self.assertLess(figures["cint_error_pct"], 0.05)

    def test_reversed_ammeter_fails(self):
        wave = waveform()
        for name in ("i_test", "i_detector"):
            wave[name] = -wave[name]
        with self.assertRaises(ValueError):
            run(wave)

    def test_inverted_follower_fails(self):
        with self.assertRaises(ValueError):
            run(waveform(gain=-GAIN))


# UNEQUAL VALUES

class UnequalTest(unittest.TestCase):
    def test_cint_error_either_side_of_the_reference(self):
        low, _ = run(waveform(charge_scale=(1.03, 1.03, 1.03)))
        high, _ = run(waveform(charge_scale=(0.97, 0.97, 0.97)))
        self.assertAlmostEqual(low["cint_reference_ff"] / (CINT * 1e15), 1.03, delta=1e-3)
        self.assertAlmostEqual(high["cint_reference_ff"] / (CINT * 1e15), 0.97, delta=1e-3)
        self.assertAlmostEqual(low["cint_error_pct"], 100 * (1 - 1 / 1.03), delta=0.05)
        self.assertAlmostEqual(high["cint_error_pct"], 100 * (1 / 0.97 - 1), delta=0.05)

    def test_gain_error_either_side_of_the_reference(self):
        high, _ = run(waveform(force_gain=GAIN * 1.01))
        low, _ = run(waveform(force_gain=GAIN * 0.99))
        self.assertAlmostEqual(high["gain_error_pct"], 1.0, delta=0.01)
        self.assertAlmostEqual(low["gain_error_pct"], 1.0, delta=0.01)
        self.assertAlmostEqual(high["cint_ff"] / low["cint_ff"], 1.01 / 0.99, delta=1e-4)

    def test_unequal_ramps_in_either_order(self):
        forward, _ = run(waveform(steps=STEPS, charge_scale=(0.98, 1.0, 1.02)))
        backward, _ = run(waveform(steps=STEPS[::-1], charge_scale=(1.02, 1.0, 0.98)))
        for name in forward:
            self.assertAlmostEqual(forward[name], backward[name], delta=1e-6 * abs(forward[name]) + 1e-9)
        self.assertAlmostEqual(forward["cint_reference_ff"] / (CINT * 1e15), 1.0, delta=2e-3)


# FORCE SAMPLES

class ForceSampleTest(unittest.TestCase):
    def test_sweep_without_its_lowest_level_fails(self):
        early = tuple(FORCE_START + (2.5 + 10 * n) * 1e-6 for n in range(6))
        with self.assertRaises(ValueError):
            run(waveform(force_steps=early))

    def test_sample_on_a_vref_step_fails(self):
        late = tuple(edge + 7.4e-6 for edge in FORCE_STEPS)
        with self.assertRaises(ValueError):
            run(waveform(force_steps=late))


# BROKEN INPUT

class BrokenInputTest(unittest.TestCase):
    def test_each_missing_column_fails(self):
        wave = waveform()
        for name in bench_testmode.COLUMNS:
            with self.subTest(column=name):
                names = tuple(column for column in bench_testmode.COLUMNS if column != name)
                with self.assertRaisesRegex(ValueError, name):
                    run(wave, names)

    def test_garbled_row_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waveform())
            path = Path(folder, "testmode.dat")
            lines = path.read_text().splitlines()
            for broken in (lines[500].replace("e-", "x-", 1), " ".join(lines[500].split()[:-1]),
                           lines[500].replace(lines[500].split()[4], "nan")):
                with self.subTest(row=broken[:40]):
                    path.write_text("\n".join(lines[:500] + [broken] + lines[501:]) + "\n")
                    with self.assertRaises(ValueError):
                        bench_testmode.main(folder)

    def test_header_only_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "testmode.dat").write_text(" ".join(bench_testmode.COLUMNS) + "\n")
            with self.assertRaises(ValueError):
                bench_testmode.main(folder)

    def test_missing_file_exits_nonzero(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, "-m", "elkray.bench_testmode", folder], cwd=ROOT,
                                    capture_output=True, text=True, env=ENVIRONMENT)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("=", result.stdout)

    def test_missing_column_exits_nonzero(self):
        names = tuple(column for column in bench_testmode.COLUMNS if column != "i_detector")
        with tempfile.TemporaryDirectory() as folder:
            write(folder, waveform(), names)
            result = subprocess.run([sys.executable, "-m", "elkray.bench_testmode", folder], cwd=ROOT,
                                    capture_output=True, text=True, env=ENVIRONMENT)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("i_detector", result.stderr)
        self.assertNotIn("=", result.stdout)

    def test_missing_frame_fails(self):
        wave = waveform()
        wave["sync"][(wave["time"] >= 140e-6) & (wave["time"] < 142e-6)] = 0.0
        with self.assertRaises(ValueError):
            run(wave)


if __name__ == "__main__":
    unittest.main()
