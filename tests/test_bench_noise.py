import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from elkray import bench_noise
from elkray.bench_noise import (
    AZ_OPEN,
    INTEGRATION,
    RESET_SAMPLE,
    SIGNAL_SAMPLE,
    NoiseError,
    Spectrum,
    cds,
    cds_mean,
    filtered_variance,
    flicker_cross,
    read_ac,
    read_spectrum,
    sample,
    sample_mean,
)

ROOT = Path(__file__).resolve().parents[1]
KT = 1.380649e-23 * 300.15
FREQUENCY = np.geomspace(1, 1e9, 181)     # dec 20, as the bench runs
GAIN = 50.0
FOLLOWER_GAIN = 0.98
CINT = INTEGRATION / (bench_noise.DETECTOR_RESISTANCE * GAIN)
PAIR_SOURCE = "onoise.m.{copy}.xcore.xota.xin1.msky130_fd_pr__pfet_01v8_lvt.{kind}"


# SYNTHETIC SPECTRA

def lorentzian(variance, tau, frequency=FREQUENCY):
    """One-sided PSD of an RC-filtered white noise of the given variance (kT/C) and time constant."""
    return 4 * variance * tau / (1 + (2 * np.pi * frequency * tau) ** 2)


def flicker(coefficient, frequency=FREQUENCY, corner=np.inf):
    return coefficient / frequency / (1 + (frequency / corner) ** 2)


def ornstein_uhlenbeck_sample(variance, tau):
    """Closed form of G^2 var(mean over the frame - value when S_az opens)."""
    ratio = tau / INTEGRATION
    mean = 2 * variance * (ratio - ratio ** 2 * (1 - math.exp(-1 / ratio)))
    shared = variance * ratio * (math.exp(-(RESET_SAMPLE - AZ_OPEN) / tau) - math.exp(-(SIGNAL_SAMPLE - AZ_OPEN) / tau))
    return GAIN ** 2 * (variance + mean - 2 * shared)


def cosine_integral(x):
    series = sum((-x * x) ** k / (2 * k * math.factorial(2 * k)) for k in range(1, 30))
    return 0.5772156649015329 + math.log(x) + series


def write_spectrum(path, sources, frequency=FREQUENCY, total=None):
    names = list(sources)
    columns = [frequency, frequency, np.ones_like(frequency)] + [np.sqrt(sources[name]) for name in names]
    columns.append(np.sqrt(sum(sources.values())) if total is None else total)
    lines = [" ".join(["frequency", "frequency", "inoise_spectrum"] + names + ["onoise_spectrum"])]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_ac(path, cint=CINT, gain=FOLLOWER_GAIN):
    Path(path).write_text(f"cint {cint:.9e}\nfollower_gain {gain:.9g}\n")


# TRANSFERS AND INTEGRALS

class Transfers(unittest.TestCase):
    def test_cds_of_fast_rc_is_twice_kt_over_c(self):
        variance = KT / 1e-12
        result = filtered_variance(FREQUENCY, lorentzian(variance, 100e-9), cds, cds_mean)
        self.assertAlmostEqual(result / (2 * variance), 1, delta=2e-3)

    def test_cds_of_slow_rc_keeps_the_correlation(self):
        # tau = 300 us: the two samples are still correlated, var = 2 kT/C (1 - exp(-T/tau))
        variance = KT / 1e-12
        result = filtered_variance(FREQUENCY, lorentzian(variance, 300e-6), cds, cds_mean)
        expected = 2 * variance * (1 - math.exp(-INTEGRATION / 300e-6))
        self.assertAlmostEqual(result / expected, 1, delta=2e-3)

    def test_sample_of_fast_rc_is_gain_squared_kt_over_c(self):
        variance = KT / 25e-12
        psd = lorentzian(variance, 100e-9)
        result = filtered_variance(FREQUENCY, psd, lambda f: sample(f, GAIN), lambda f: sample_mean(f, GAIN))
        self.assertAlmostEqual(result / (GAIN ** 2 * variance), 1, delta=2e-3)

    def test_sample_of_slow_rc_against_closed_form(self):
        # tau = 30 us lets the frozen sample correlate with the start of the frame, which
        # moves the answer by 3 %, so a wrong sampling instant shows
        variance = KT / 25e-12
        psd = lorentzian(variance, 30e-6)
        result = filtered_variance(FREQUENCY, psd, lambda f: sample(f, GAIN), lambda f: sample_mean(f, GAIN))
        expected = ornstein_uhlenbeck_sample(variance, 30e-6)
        self.assertAlmostEqual(result / expected, 1, delta=2e-3)
        self.assertGreater(abs(expected / (GAIN ** 2 * variance) - 1), 0.02)

    def test_sample_transfer_low_frequency_limit(self):
        # |H|^2 -> G^2 w^2 (t_mid - t_az)^2, since the frozen sample follows slow noise
        delay = (RESET_SAMPLE + SIGNAL_SAMPLE) / 2 - AZ_OPEN
        frequency = np.array([1e-3, 1e-2, 0.1])
        limit = GAIN ** 2 * (2 * np.pi * frequency * delay) ** 2
        np.testing.assert_allclose(sample(frequency, GAIN), limit, rtol=1e-3)

    def test_flicker_below_the_frame_rate(self):
        delay = (RESET_SAMPLE + SIGNAL_SAMPLE) / 2 - AZ_OPEN
        frequency = np.geomspace(0.01, 1, 41)
        coefficient = 1e-12
        result = filtered_variance(frequency, flicker(coefficient, frequency),
                                   lambda f: sample(f, GAIN), lambda f: sample_mean(f, GAIN))
        expected = 2 * np.pi ** 2 * coefficient * GAIN ** 2 * delay ** 2 * (1 - 0.01 ** 2)
        self.assertAlmostEqual(result / expected, 1, delta=2e-3)

    def test_flicker_cross_term(self):
        # 1/f through both terms, the integration one N times larger: 2 G N K (Ci(w1 b) - Ci(w1 a))
        noise_gain = 118.0
        coefficient = 1e-13
        key = ("xcore.xota.xld1", "1overf")
        az = Spectrum(FREQUENCY, flicker(coefficient), {key: flicker(coefficient)})
        track = Spectrum(FREQUENCY, noise_gain ** 2 * flicker(coefficient), {key: noise_gain ** 2 * flicker(coefficient)})
        result = flicker_cross(az, track, GAIN, 1.0).variance
        lowest = 2 * np.pi * FREQUENCY[0]
        expected = 2 * GAIN * noise_gain * coefficient * (
            cosine_integral(lowest * (SIGNAL_SAMPLE - AZ_OPEN)) - cosine_integral(lowest * (RESET_SAMPLE - AZ_OPEN)))
        self.assertGreater(expected, 0)
        self.assertAlmostEqual(result / expected, 1, delta=1e-2)

    def test_spectrum_cut_while_high_fails(self):
        # a 10 ns pole leaves 1 % of kT/C above 1 GHz
        key = ("xcds.xsh_n", "id")
        psd = lorentzian(KT / 1e-12, 10e-9)
        with self.assertRaises(NoiseError):
            bench_noise.term("integration", Spectrum(FREQUENCY, psd, {key: psd}), cds, cds_mean, 1.0)

    def test_thermal_sources_share_nothing(self):
        key = ("xcore.xota.xin1", "id")
        psd = lorentzian(KT / 25e-12, 20e-9)
        az = Spectrum(FREQUENCY, psd, {key: psd})
        self.assertEqual(flicker_cross(az, az, GAIN, 1.0).variance, 0)


# READING

class Reading(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.path = self.folder / "noise_track.dat"

    def good(self, **options):
        write_spectrum(self.path, {PAIR_SOURCE.format(copy="xtrack", kind="id"): lorentzian(KT / 1e-12, 1e-8),
                                   PAIR_SOURCE.format(copy="xtrack", kind="1overf"): flicker(1e-13)}, **options)

    def test_reads_sources_by_device(self):
        self.good()
        spectrum = read_spectrum(self.path)
        self.assertEqual(sorted(spectrum.sources), [("xcore.xota.xin1", "1overf"), ("xcore.xota.xin1", "id")])
        np.testing.assert_allclose(spectrum.total, sum(spectrum.sources.values()), rtol=1e-9)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            read_spectrum(self.path)

    def test_missing_total_column_fails(self):
        self.good()
        text = self.path.read_text().replace("onoise_spectrum", "onoise_other", 1)
        self.path.write_text(text)
        with self.assertRaises(NoiseError):
            read_spectrum(self.path)

    def test_missing_field_fails(self):
        self.good()
        lines = self.path.read_text().split("\n")
        lines[5] = " ".join(lines[5].split()[:-1])
        self.path.write_text("\n".join(lines))
        with self.assertRaises(NoiseError):
            read_spectrum(self.path)

    def test_garbled_line_fails(self):
        self.good()
        lines = self.path.read_text().split("\n")
        lines[7] = lines[7].replace("e", "x", 1)
        self.path.write_text("\n".join(lines))
        with self.assertRaises(NoiseError):
            read_spectrum(self.path)

    def test_non_finite_values_fail(self):
        for word in ("nan", "inf"):
            self.good()
            lines = self.path.read_text().split("\n")
            fields = lines[9].split()
            fields[3] = word
            lines[9] = " ".join(fields)
            self.path.write_text("\n".join(lines))
            with self.assertRaises(NoiseError, msg=word):
                read_spectrum(self.path)

    def test_sources_that_miss_the_total_fail(self):
        self.good(total=np.sqrt(2 * lorentzian(KT / 1e-12, 1e-8) + flicker(1e-13)))
        with self.assertRaises(NoiseError):
            read_spectrum(self.path)

    def test_narrow_sweep_fails(self):
        self.good(frequency=np.geomspace(100, 1e9, 161))
        with self.assertRaises(NoiseError):
            read_spectrum(self.path)

    def test_ac_file(self):
        path = self.folder / "noise_ac.txt"
        write_ac(path)
        self.assertEqual(read_ac(path), (float(f"{CINT:.9e}"), FOLLOWER_GAIN))
        for text in ("cint 2e-14\n", "cint nan\nfollower_gain 0.98\n", "cint -2e-14\nfollower_gain 0.98\n",
                     "cint 2e-14 \nfollower_gain x\n", "cint\nfollower_gain 0.98\n"):
            path.write_text(text)
            with self.assertRaises(NoiseError, msg=text):
                read_ac(path)


# WHOLE SCRIPT

class Script(unittest.TestCase):
    # three distinct capacitors, so a swap of two states changes every printed term
    AZ_CAP, TRACK_CAP, HELD_CAP = 25e-12, 1e-12, 4e-12

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        write_ac(self.folder / "noise_ac.txt")
        write_spectrum(self.folder / "noise_sample.dat", {
            PAIR_SOURCE.format(copy="xsample", kind="id"): lorentzian(KT / self.AZ_CAP, 100e-9),
            PAIR_SOURCE.format(copy="xsample", kind="1overf"): flicker(1e-13, corner=1e6)})
        write_spectrum(self.folder / "noise_track.dat", {
            PAIR_SOURCE.format(copy="xtrack", kind="id"): lorentzian(KT / self.TRACK_CAP, 100e-9),
            PAIR_SOURCE.format(copy="xtrack", kind="1overf"): 118 ** 2 * flicker(1e-13, corner=1e6)})
        write_spectrum(self.folder / "noise_held.dat", {
            "onoise.m.xheld.xfol.xsf.msky130_fd_pr__nfet_01v8_lvt.id": lorentzian(KT / self.HELD_CAP, 100e-9)})

    def run_script(self, temperature="27"):
        environment = dict(os.environ, SIGNOFF_DIR=str(self.folder), PYTHONPATH=str(ROOT))
        environment.pop("SIGNOFF_TEMP", None)
        if temperature is not None:
            environment["SIGNOFF_TEMP"] = temperature
        return subprocess.run([sys.executable, "-m", "elkray.bench_noise"], cwd=ROOT, env=environment,
                              capture_output=True, text=True)

    def figures(self, text):
        found = {}
        for line in text.split("\n"):
            name, equals, value = line.partition(" = ")
            if equals:
                found[name] = float(value)
        return found

    def test_figures_against_closed_forms(self):
        done = self.run_script()
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn(".noise estimate plus sampled kT/C", done.stdout)
        figures = self.figures(done.stdout)
        az_thermal = 1e3 * FOLLOWER_GAIN * GAIN * math.sqrt(KT / self.AZ_CAP)
        integration_thermal = 1e3 * FOLLOWER_GAIN * math.sqrt(2 * KT / self.TRACK_CAP)
        follower = 1e3 * math.sqrt(2 * KT / self.HELD_CAP)
        detector = 1e3 * math.sqrt(2 * KT * INTEGRATION / 1e9) / CINT * FOLLOWER_GAIN
        self.assertAlmostEqual(figures["gain_g"] / GAIN, 1, delta=1e-6)
        self.assertAlmostEqual(figures["az_sample_thermal_mv"] / az_thermal, 1, delta=2e-3)
        self.assertAlmostEqual(figures["integration_thermal_mv"] / integration_thermal, 1, delta=2e-3)
        self.assertAlmostEqual(figures["follower_mv"] / follower, 1, delta=2e-3)
        self.assertAlmostEqual(figures["detector_noise_mv"] / detector, 1, delta=1e-3)
        self.assertGreater(figures["flicker_cross_mv"], 0)
        for name in ("az_sample", "integration"):
            parts = figures[f"{name}_thermal_mv"] ** 2 + figures[f"{name}_flicker_mv"] ** 2
            self.assertAlmostEqual(parts / figures[f"{name}_mv"] ** 2, 1, delta=1e-3)
        total = math.sqrt(figures["az_sample_mv"] ** 2 + figures["integration_mv"] ** 2
                          + figures["follower_mv"] ** 2 + figures["flicker_cross_mv"] ** 2)
        self.assertAlmostEqual(figures["total_mv"] / total, 1, delta=1e-3)
        self.assertTrue((self.folder / "noise_contributions.csv").exists())

    def test_detector_noise_follows_the_temperature(self):
        cold, hot = (self.figures(self.run_script(degrees).stdout)["detector_noise_mv"] for degrees in ("0", "70"))
        self.assertAlmostEqual((hot / cold) ** 2, 343.15 / 273.15, delta=1e-3)

    def test_missing_spectrum_fails(self):
        (self.folder / "noise_held.dat").unlink()
        done = self.run_script()
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("total_mv", done.stdout)

    def test_missing_temperature_fails(self):
        self.assertNotEqual(self.run_script(temperature=None).returncode, 0)


if __name__ == "__main__":
    unittest.main()
