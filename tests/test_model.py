import json
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

from elkray import bench_paper, model
from elkray.model import Amplifier, Channel, Detector, Follower, ModelError

ROOT = Path(__file__).resolve().parents[1]
KELVIN_27 = 300.15
WINDOW = model.RESET_SAMPLE - model.RESET_OPEN      # reset opening to V_R


# SYNTHETIC CHANNELS

def flat_amplifier(gain, unity=1e11):
    return Amplifier(np.array([0.0, 3.0]), np.array([gain, gain]), unity)


def linear_follower(gain=0.98, offset=-0.47):
    hold = np.linspace(0.0, 3.0, 61)
    return Follower(hold, gain * hold + offset)


def channel(gain=1e9, unity=1e11, cint=20e-15, c_chip=0.0, bias=0.0, sample_bias=None, dark_current=0.0,
            junction_current=1e-12, noise=None, follower=None):
    return Channel(cint=cint, c_chip=c_chip, amplifier=flat_amplifier(gain, unity),
                   follower=follower or linear_follower(), bias=bias, bias_level=0.7,
                   sample_bias=bias if sample_bias is None else sample_bias, sample_level=0.7,
                   dark_current=dark_current, junction_current=junction_current, noise=noise or {}, temperature=27.0)


def closed_form_output(gain, cint, c_sum, rj, photocurrent, times):
    """y(t) of the node equation with x = -y/A from y(0) = 0: A Rj Iph (1 - exp(-t/tau))."""
    tau = rj * (c_sum + (1 + gain) * cint)      # c_sum: all on SUM but Cint
    return gain * rj * photocurrent * -np.expm1(-np.asarray(times) / tau)


# INJECTION EFFICIENCY

class Efficiency(unittest.TestCase):
    def test_published_cases(self):
        # Table 4 of the paper, rounded to 0.1 %
        for gain_db, published in ((78.9, 89.4), (72.2, 78.7), (60.2, 41.1)):
            value = 100 * model.published_efficiency(gain_db, 10e-15, 10e-3, 1e9, 1e-12)
            self.assertAlmostEqual(value, published, delta=0.05, msg=gain_db)

    def test_published_formula_by_hand(self):
        # 60 dB: tau = 1 GOhm (1 pF + 1001 x 10 fF) = 11.01 ms
        value = model.published_efficiency(60.0, 10e-15, 10e-3, 1e9, 1e-12)
        self.assertAlmostEqual(value, math.exp(-10e-3 / 11.01e-3), delta=1e-9)
        self.assertNotAlmostEqual(value, model.published_efficiency(60.0, 1e-12, 10e-3, 1e9, 10e-15), delta=0.1)

    def test_charge_share_against_first_order(self):
        # A = 1e4, Cint 20 fF, Cj 1 pF: 1 - Cj/(A Cint) - t/(2 Rj A Cint) = 1 - 0.005 - 0.0025
        share = model.charge_share(1e4, 20e-15, 1e-3, 1e9, 1e-12)
        self.assertAlmostEqual(1 - share, 0.0075, delta=0.0001)

    def test_charge_share_against_the_integrator(self):
        gain, cint, rj, cj, current = 1e3, 20e-15, 1e9, 1e-12, 5e-12
        chosen = channel(gain=gain, cint=cint)
        bias, level = model.integrate(chosen, Detector(cj, rj), current, [1e-3], [0.0, 0.7])[:, -1]
        share = cint * (level - 0.7) / (current * 1e-3)
        self.assertAlmostEqual(share / model.charge_share(gain, cint, 1e-3, rj, cj), 1, delta=1e-5)
        self.assertAlmostEqual(share, 0.92914, delta=1e-4)
        self.assertAlmostEqual(bias / (-(level - 0.7) / gain), 1, delta=1e-4)

    def test_integrator_output_over_time(self):
        gain, cint, rj, cj, current = 3e3, 20e-15, 1e9, 1e-12, 5e-12
        times = np.array([100e-6, 400e-6, 1e-3])
        levels = model.integrate(channel(gain=gain, cint=cint), Detector(cj, rj), current, times, [0.0, 0.7])[1]
        expected = closed_form_output(gain, cint, cj, rj, current, times)
        np.testing.assert_allclose(levels - 0.7, expected, rtol=2e-5)    # the loop lags by (C_s + Cint)/(Cint w_u)

    def test_efficiency_against_ideal_source(self):
        # both channels start at V_R; the ideal one sees only Cint/(Cint + (C_chip + Cint)/A)
        gain, cint, c_chip, rj, cj, current = 2e3, 20e-15, 0.5e-12, 1e9, 1e-12, 5e-12
        chosen = channel(gain=gain, cint=cint, c_chip=c_chip)
        tau = rj * (cj + c_chip + (1 + gain) * cint)
        detector = gain * rj * current * (math.exp(-WINDOW / tau) - math.exp(-(WINDOW + model.INTEGRATION) / tau))
        ideal = current * model.INTEGRATION / (cint + (c_chip + cint) / gain)
        value = model.efficiency(chosen, Detector(cj, rj), current)
        self.assertAlmostEqual(value / (detector / ideal), 1, delta=1e-5)
        self.assertLess(value, 0.99)


# OTA AND FOLLOWER

class Blocks(unittest.TestCase):
    def test_input_is_the_integral_of_inverse_gain(self):
        amplifier = Amplifier(np.array([0.0, 1.0]), np.array([1000.0, 2000.0]), 1e7)
        # 1/A falls linearly from 1e-3 to 5e-4: the integral to 0.5 V is 4.375e-4
        self.assertAlmostEqual(float(amplifier.input_for(np.array(0.5))), 4.375e-4, delta=1e-12)
        self.assertAlmostEqual(float(amplifier.input_for(np.array(1.0))), 7.5e-4, delta=1e-12)

    def test_level_outside_the_measured_gain_fails(self):
        amplifier = Amplifier(np.array([0.6, 1.4]), np.array([2e4, 1e4]), 1e7)
        for level in (0.5, 1.5):
            with self.assertRaises(ModelError):
                amplifier.gain_at(np.array(level))

    def test_lowest_gain_in_both_orders(self):
        for gains in ((3e4, 1e4), (1e4, 3e4)):
            chosen = channel()
            chosen.amplifier = Amplifier(np.array([0.6, 1.4]), np.array(gains), 1e11)
            lowest = model.lowest_gain(chosen, Detector(0.0, math.inf), 5e-12)
            reset, signal = model.held_levels(chosen, Detector(0.0, math.inf), 5e-12)
            expected = min(chosen.amplifier.gain_at(np.array([reset, signal])))
            self.assertAlmostEqual(lowest / expected, 1, delta=1e-9, msg=gains)

    def test_velocity_error(self):
        # a ramp dv/dt needs dv/dt / w_u at the input, below Vref for a rising output
        gain, unity, cint, current = 1e9, 1e7, 20e-15, 5e-12
        bias, _ = model.integrate(channel(gain=gain, unity=unity, cint=cint), Detector(1e-12, math.inf),
                                  current, [200e-6], [0.0, 0.7])[:, -1]
        slope = current / cint
        self.assertAlmostEqual(bias / (-slope / unity), 1, delta=1e-4)

    def test_follower_swing(self):
        chosen = channel(follower=linear_follower(gain=0.98))
        reset, signal = model.held_levels(chosen, Detector(0.0, math.inf), 5e-12)
        self.assertAlmostEqual(model.swing(chosen, Detector(0.0, math.inf), 5e-12), 0.98 * (signal - reset), delta=1e-9)
        self.assertAlmostEqual(signal - reset, 5e-12 * model.INTEGRATION / 20e-15, delta=1e-7)


# OFFSET AND DARK CURRENT

class Offset(unittest.TestCase):
    def test_bias_through_rj(self):
        # 20 uV held across 1 GOhm for 1 ms onto 20 fF: 1 mV, upward
        chosen = channel(bias=20e-6)
        reset, signal = model.held_levels(chosen, Detector(0.0, 1e9), 0.0)
        self.assertAlmostEqual(signal - reset, 1e-3, delta=1e-8)
        chosen = channel(bias=-20e-6)
        reset, signal = model.held_levels(chosen, Detector(0.0, 1e9), 0.0)
        self.assertAlmostEqual(signal - reset, -1e-3, delta=1e-8)

    def test_dark_current(self):
        chosen = channel(dark_current=10e-15)
        reset, signal = model.held_levels(chosen, Detector(1e-12, math.inf), 0.0)
        self.assertAlmostEqual(signal - reset, 10e-15 * model.INTEGRATION / 20e-15, delta=1e-8)

    def test_reset_step_left_at_v_r(self):
        # 10 uV below the settled bias at V_R moves the output (C_s + Cint)/Cint times that, upward
        cint, c_chip, cj = 20e-15, 0.5e-12, 1e-12
        chosen = channel(cint=cint, c_chip=c_chip, unity=1e7, sample_bias=-10e-6)
        reset, signal = model.held_levels(chosen, Detector(cj, math.inf), 0.0)
        self.assertAlmostEqual((signal - reset) / (10e-6 * (cj + c_chip + cint) / cint), 1, delta=1e-4)


# CINT SPREAD AND NOISE

class SpreadAndNoise(unittest.TestCase):
    def test_cint_spread(self):
        # 3.05 um plate: 1.78 fF/um2 x 3.105^2, 2.0 x 3.2^2, 2.23 x 3.295^2
        spread = model.cint_spread(20.48e-15 + 1e-15, "typ")
        self.assertAlmostEqual(spread["low"], 17.16102e-15 + 1e-15, delta=1e-20)
        self.assertAlmostEqual(spread["typ"], 21.48e-15, delta=1e-20)
        self.assertAlmostEqual(spread["high"], 24.21117e-15 + 1e-15, delta=1e-20)
        with self.assertRaises(ModelError):
            model.cint_spread(20e-15, "fast")

    def test_detector_noise(self):
        # sqrt(2 kT 1 ms / 1 GOhm) / 20 fF at 27 C is 4.552 mV
        value = model.detector_noise(channel(), Detector(1e-12, 1e9), 1.0)
        self.assertAlmostEqual(value, 4.552e-3, delta=1e-6)
        self.assertAlmostEqual(model.detector_noise(channel(), Detector(1e-12, 1e9), 0.5), value / 2, delta=1e-12)

    def test_noise_scales_with_the_detector(self):
        terms = {"az_sample": 1e-6, "integration": 2e-6, "follower": 0.1e-6, "flicker_cross": 0.2e-6}
        chosen = channel(c_chip=0.5e-12, noise=terms)
        # 1 pA of junction current: q 1 pA 1 ms / (20 fF)^2 through the follower's 0.98
        junction = 1.602176634e-34 / 20e-15 ** 2 * 0.98 ** 2
        bench = model.output_noise(chosen, Detector())
        self.assertAlmostEqual(bench, math.sqrt(3.3e-6 + junction), delta=1e-12)
        # Rj halved doubles the gain through Rj; Cj 2 pF takes the noise gain from 76 to 126
        scaled = model.output_noise(chosen, Detector(2e-12, 0.5e9))
        ratio = (1 + 2.5e-12 / 20e-15) / (1 + 1.5e-12 / 20e-15)
        expected = 4e-6 + 2e-6 * ratio ** 2 + 0.1e-6 + 0.2e-6 * 2 * ratio + junction
        self.assertAlmostEqual(scaled, math.sqrt(expected), delta=1e-12)

    def test_junction_noise(self):
        self.assertAlmostEqual(model.junction_noise(channel()), math.sqrt(1.602176634e-34) / 20e-15 * 0.98, delta=1e-12)
        self.assertAlmostEqual(model.junction_noise(channel(junction_current=4e-12)) / model.junction_noise(channel()), 2,
                               delta=1e-12)
        for current in (0.0, -1e-12, float("nan")):
            with self.assertRaises(ModelError, msg=current):
                channel(junction_current=current)

    def test_missing_noise_term_fails(self):
        with self.assertRaises(ModelError):
            model.output_noise(channel(noise={"az_sample": 1e-6}), Detector())


# GAIN RANGES

LOW_TERMS = {"az_sample": 0.04e-6, "integration": 0.1e-6, "follower": 0.02e-6, "flicker_cross": 0.002e-6}
HIGH_TERMS = {"az_sample": 1e-6, "integration": 2e-6, "follower": 0.02e-6, "flicker_cross": 0.2e-6}


def low_parameters(cint=100e-15, c_chip=90e-15, gain=1e9, unity=1e11, noise=None):
    return {"cint": cint, "c_chip": c_chip, "amplifier": flat_amplifier(gain, unity), "bias": 0.0, "bias_level": 0.7,
            "sample_bias": 0.0, "sample_level": 0.7, "dark_current": 0.0, "noise": dict(noise or LOW_TERMS)}


def two_ranges(**low):
    chosen = channel(c_chip=170e-15, noise=dict(HIGH_TERMS))
    return Channel(**{**chosen.__dict__, "low": low_parameters(**low)})


class GainRanges(unittest.TestCase):
    def test_low_range_takes_its_own_parameters_and_shares_the_rest(self):
        both = two_ranges()
        low = both.in_range("low")
        self.assertIs(both.in_range("high"), both)
        self.assertEqual((low.gain_range, low.cint, low.c_chip, low.noise), ("low", 100e-15, 90e-15, LOW_TERMS))
        self.assertIs(low.follower, both.follower)
        self.assertEqual((low.junction_current, low.temperature), (both.junction_current, both.temperature))
        self.assertEqual(both.cint, 20e-15)

    def test_missing_or_unknown_range_fails(self):
        with self.assertRaisesRegex(ModelError, "no low range"):
            channel().in_range("low")
        with self.assertRaises(ModelError):
            two_ranges().in_range("medium")
        parameters = low_parameters()
        del parameters["noise"]
        with self.assertRaises(ModelError):
            Channel(**{**channel().__dict__, "low": parameters})
        with self.assertRaises(ModelError):
            Channel(**{**channel().__dict__, "low": low_parameters(cint=-1e-15)})

    def test_low_range_swing(self):
        # 25 pA for 1 ms onto 100 fF is 250 mV at the integrator, 245 mV through the follower's 0.98
        low = two_ranges().in_range("low")
        reset, signal = model.held_levels(low, Detector(0.0, math.inf), 25e-12)
        self.assertAlmostEqual(signal - reset, 0.25, delta=1e-7)
        self.assertAlmostEqual(model.swing(low, Detector(0.0, math.inf), 25e-12), 0.245, delta=1e-7)

    def test_low_range_efficiency(self):
        # as in the high range, with Cint + Cint2 = 100 fF and the rest of SUM 90 fF
        gain, rj, cj, current = 2e3, 1e9, 1e-12, 25e-12
        low = two_ranges(gain=gain).in_range("low")
        tau = rj * (cj + 90e-15 + (1 + gain) * 100e-15)
        detector = gain * rj * current * (math.exp(-WINDOW / tau) - math.exp(-(WINDOW + model.INTEGRATION) / tau))
        ideal = current * model.INTEGRATION / (100e-15 + 190e-15 / gain)
        self.assertAlmostEqual(model.efficiency(low, Detector(cj, rj), current) / (detector / ideal), 1, delta=1e-5)

    def test_low_range_noise(self):
        low = two_ranges().in_range("low")
        # 1 pA of junction current: q 1 pA 1 ms / (100 fF)^2 through 0.98, 25 times less than on 20 fF
        junction = 1.602176634e-34 / 100e-15 ** 2 * 0.98 ** 2
        self.assertAlmostEqual(model.junction_noise(low) ** 2, junction, delta=1e-18)
        noise = model.output_noise(low, Detector())
        self.assertAlmostEqual(noise, math.sqrt(0.162e-6 + junction), delta=1e-12)
        self.assertAlmostEqual(model.input_electrons(low, noise), noise / 0.98 * 100e-15 / 1.602176634e-19, delta=1e-6)
        # Rj halved doubles the auto-zero term's gain; Cj 2 pF takes the noise gain from 1 + 1.09/0.1 to 1 + 2.09/0.1
        ratio = (1 + 2.09e-12 / 100e-15) / (1 + 1.09e-12 / 100e-15)
        expected = 0.16e-6 + 0.1e-6 * ratio ** 2 + 0.02e-6 + 0.002e-6 * 2 * ratio + junction
        self.assertAlmostEqual(model.output_noise(low, Detector(2e-12, 0.5e9)), math.sqrt(expected), delta=1e-12)

    def test_low_range_cint_spread(self):
        # plates of 3.05 and 6.15 um: 1.78 fF/um2 x (3.105^2 + 6.205^2), 2.0 x (3.2^2 + 6.3^2), 2.23 x (3.295^2 + 6.395^2)
        spread = model.cint_spread(99.86e-15 + 1e-15, "typ", model.PLATES["low"])
        self.assertAlmostEqual(spread["low"], 85.694629e-15 + 1e-15, delta=1e-21)
        self.assertAlmostEqual(spread["typ"], 100.86e-15, delta=1e-21)
        self.assertAlmostEqual(spread["high"], 115.4093015e-15 + 1e-15, delta=1e-21)
        self.assertEqual(model.cint_spread(21.48e-15, "typ"), model.cint_spread(21.48e-15, "typ", model.PLATES["high"]))

    def test_plates_are_the_drawn_ones(self):
        text = (ROOT / "circuits" / "core.spice").read_text()
        for name, plate in (("xcint", model.CINT_PLATE), ("xcint2", model.CINT2_PLATE)):
            line = next(line for line in text.split("\n") if line.split()[:1] == [name])
            sizes = dict(word.split("=") for word in line.split() if "=" in word)
            self.assertEqual((float(sizes["w"]), float(sizes["l"])), plate, name)

    def test_round_trip_with_the_low_range(self):
        data = model.to_dict(two_ranges())
        self.assertEqual(data["low"]["cint"], 100e-15)
        again = model.from_dict(json.loads(json.dumps(data)))
        self.assertEqual(model.to_dict(again), data)
        self.assertEqual(again.in_range("low").noise, LOW_TERMS)
        with self.assertRaises(ModelError):
            model.to_dict(two_ranges().in_range("low"))

    def test_garbled_low_range_fails(self):
        data = json.loads(json.dumps(model.to_dict(two_ranges())))
        del data["low"]["c_chip"]
        with self.assertRaisesRegex(ModelError, "low range parameter 'c_chip'"):
            model.from_dict(data)
        data = json.loads(json.dumps(model.to_dict(two_ranges())))
        data["low"]["cint"] = "ninety"
        with self.assertRaises(ModelError):
            model.from_dict(data)


# PARAMETERS

class Parameters(unittest.TestCase):
    def setUp(self):
        self.data = model.to_dict(channel(noise={"az_sample": 1e-6, "integration": 1e-6, "follower": 1e-8,
                                                 "flicker_cross": 1e-7}))

    def test_round_trip(self):
        again = model.from_dict(json.loads(json.dumps(self.data)))
        self.assertEqual(model.to_dict(again), self.data)

    def test_missing_parameter_fails(self):
        for name in ("cint", "amplifier", "bias", "junction_current", "noise"):
            data = dict(self.data)
            del data[name]
            with self.assertRaises(ModelError, msg=name):
                model.from_dict(data)

    def test_garbled_parameter_fails(self):
        for name, value in (("cint", "twenty"), ("cint", -2e-14), ("bias", float("nan")), ("c_chip", None),
                            ("junction_current", 0.0), ("junction_current", "x")):
            data = dict(self.data, **{name: value})
            with self.assertRaises(ModelError, msg=(name, value)):
                model.from_dict(data)
        for table, column, value in (("amplifier", "gain", [1e4, 0.0]), ("amplifier", "levels", [1.0, 0.5]),
                                     ("follower", "out", [0.5]), ("amplifier", "gain", ["x", 1e4])):
            data = json.loads(json.dumps(self.data))
            data[table][column] = value
            with self.assertRaises(ModelError, msg=(table, column)):
                model.from_dict(data)

    def test_garbled_file_fails(self):
        path = Path(tempfile.mkdtemp()) / "parameters.json"
        path.write_text("{\"cint\": ")
        with self.assertRaises(ModelError):
            model.load(path)


# COMMAND LINE

class CommandLine(unittest.TestCase):
    def setUp(self):
        self.path = Path(tempfile.mkdtemp()) / "parameters.json"
        follower = linear_follower()
        chosen = Channel(cint=20e-15, c_chip=0.5e-12, amplifier=Amplifier(np.array([0.5, 1.5]), np.array([3e4, 2e4]), 1e7),
                         follower=follower, bias=5e-6, bias_level=0.71, sample_bias=-5e-6, sample_level=0.71,
                         dark_current=5e-15, junction_current=0.9e-12,
                         noise={"az_sample": 1e-6, "integration": 1e-6, "follower": 1e-8, "flicker_cross": 1e-7},
                         temperature=27.0)
        self.path.write_text(json.dumps(model.to_dict(chosen)))

    def run_model(self, *arguments):
        return subprocess.run([sys.executable, "-m", "elkray.model", *arguments], cwd=ROOT,
                              capture_output=True, text=True)

    def test_prints_efficiency_swing_and_noise(self):
        done = self.run_model("--cj", "1p", "--rj", "1g", "--iph", "5p", "--parameters", str(self.path))
        self.assertEqual(done.returncode, 0, done.stderr)
        found = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
        self.assertAlmostEqual(float(found["swing_mv"]), 0.98 * 250, delta=5)
        self.assertGreater(float(found["swing_cap_low_mv"]), float(found["swing_cap_high_mv"]))
        self.assertIn(".noise estimate plus sampled kT/C", done.stdout)
        self.assertIn("junctions' shot noise", done.stdout)
        # 0.9 pA on 20 fF through the follower's 0.98: 0.5884 mV, in quadrature with 1.453 mV of the rest
        junction = math.sqrt(1.602176634e-19 * 0.9e-12 * 1e-3) / 20e-15 * 0.98
        self.assertAlmostEqual(float(found["junction_mv"]), 1e3 * junction, delta=1e-4)
        noise = float(found["noise_mv"])
        self.assertAlmostEqual(noise, 1e3 * math.sqrt(2.11e-6 + junction ** 2), delta=1e-4)
        self.assertAlmostEqual(float(found["noise_electrons"]), noise * 1e-3 / 0.98 * 20e-15 / 1.602176634e-19, delta=0.1)

    def test_junction_term_follows_the_integration_time(self):
        arguments = ("--cj", "1p", "--rj", "1g", "--iph", "5p", "--parameters", str(self.path))
        found = [dict(line.split(" = ") for line in self.run_model(*arguments, *more).stdout.split("\n") if " = " in line)
                 for more in ((), ("--t-int", "0.25m"))]
        self.assertAlmostEqual(float(found[1]["junction_mv"]) / float(found[0]["junction_mv"]), 0.5, delta=1e-3)
        self.assertNotIn("noise_mv", found[1])

    def test_missing_or_garbled_argument_fails(self):
        for arguments in (("--rj", "1g", "--iph", "5p"), ("--cj", "1p", "--rj", "1q", "--iph", "5p"),
                          ("--cj", "1p", "--rj", "-1g", "--iph", "5p"), ("--cj", "1p", "--rj", "1g", "--iph", "five")):
            done = self.run_model(*arguments, "--parameters", str(self.path))
            self.assertNotEqual(done.returncode, 0, arguments)
            self.assertNotIn("swing_mv", done.stdout)

    def test_photocurrent_defaults_to_5_pa_in_high_gain(self):
        done = self.run_model("--cj", "1p", "--rj", "1g", "--parameters", str(self.path))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("Iph 5 pA", done.stdout)
        self.assertIn("gain range high", done.stdout)

    def test_low_gain(self):
        data = json.loads(self.path.read_text())
        # the loop settles five times faster in low gain, so the bias at V_R is the settled one
        data["low"] = {**{name: data[name] for name in model.RANGE_PARAMETERS}, "cint": 100e-15, "c_chip": 0.42e-12,
                       "sample_bias": data["bias"],
                       "noise": {"az_sample": 0.04e-6, "integration": 0.2e-6, "follower": 1e-8, "flicker_cross": 4e-9}}
        self.path.write_text(json.dumps(data))
        done = self.run_model("--gain", "low", "--cj", "1p", "--rj", "1g", "--parameters", str(self.path))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertIn("Iph 25 pA", done.stdout)
        self.assertIn("Cint + Cint2 100 fF", done.stdout)
        found = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
        # 25 pA for 1 ms onto 100 fF through the follower's 0.98
        self.assertAlmostEqual(float(found["swing_mv"]), 0.98 * 250, delta=5)
        self.assertGreater(float(found["efficiency_pct"]), 99.0)
        junction = math.sqrt(1.602176634e-19 * 0.9e-12 * 1e-3) / 100e-15 * 0.98
        self.assertAlmostEqual(float(found["junction_mv"]), 1e3 * junction, delta=1e-4)
        noise = float(found["noise_mv"])
        self.assertAlmostEqual(noise, 1e3 * math.sqrt(0.254e-6 + junction ** 2), delta=1e-4)
        self.assertAlmostEqual(float(found["noise_electrons"]), noise * 1e-3 / 0.98 * 100e-15 / 1.602176634e-19, delta=0.1)
        self.assertGreater(float(found["swing_cap_low_mv"]), float(found["swing_cap_high_mv"]))
        done = self.run_model("--gain", "low", "--cj", "1p", "--rj", "1g", "--iph", "5p", "--parameters", str(self.path))
        found = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
        self.assertAlmostEqual(float(found["swing_mv"]), 0.98 * 50, delta=1)

    def test_low_gain_without_its_parameters_fails(self):
        done = self.run_model("--gain", "low", "--cj", "1p", "--rj", "1g", "--parameters", str(self.path))
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no low range", done.stderr)
        self.assertNotIn("swing_mv", done.stdout)
        done = self.run_model("--gain", "medium", "--cj", "1p", "--rj", "1g", "--parameters", str(self.path))
        self.assertNotEqual(done.returncode, 0)

    def test_missing_parameter_file_fails(self):
        done = self.run_model("--cj", "1p", "--rj", "1g", "--iph", "5p", "--parameters", str(self.path) + ".absent")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("No such file", done.stderr)


# PUBLISHED CASES

class Paper(unittest.TestCase):
    def write(self, text):
        path = Path(tempfile.mkdtemp()) / "cases.csv"
        path.write_text(text)
        return path

    def test_fixture_meets_the_published_figures(self):
        results = bench_paper.errors(bench_paper.read_cases(bench_paper.CASES))
        self.assertEqual([circuit for circuit, _, _ in results], ["A1", "A4", "A7"])
        for circuit, value, published in results:
            self.assertAlmostEqual(value, published, delta=0.05, msg=circuit)

    def test_largest_error_in_both_orders(self):
        # 65.3744 dB gives 60.0 % at the published test circuit
        for rows in (("A,65.3744,59.0", "B,65.3744,61.5"), ("B,65.3744,61.5", "A,65.3744,59.0")):
            path = self.write("circuit,gain_db,efficiency_pct\n" + "\n".join(rows) + "\n")
            done = subprocess.run([sys.executable, "-m", "elkray.bench_paper", str(path)], cwd=ROOT,
                                  capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stderr)
            found = dict(line.split(" = ") for line in done.stdout.split("\n") if " = " in line)
            self.assertAlmostEqual(float(found["max_error_points"]), 1.5, delta=0.02, msg=rows)

    def test_missing_or_garbled_case_fails(self):
        for text in ("circuit,gain_db\nA1,78.9\n", "circuit,gain_db,efficiency_pct\nA1,78.9,x\n",
                     "circuit,gain_db,efficiency_pct\nA1,78.9\n", "# comment only\n"):
            with self.assertRaises(ValueError, msg=text):
                bench_paper.read_cases(self.write(text))


if __name__ == "__main__":
    unittest.main()
