import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from elkray import bench_model, bench_noise, model
from elkray.bench_model import BenchError
from elkray.model import ModelError

SHIFTS = (-50, 0, 100, 300, 600)
GAINS = (2.6e4, 2.7e4, 2.72e4, 2.65e4, 2.2e4)
UNITY = 2 * math.pi * 2.3e6
CINT = 21.5e-15
REST = 0.48e-12

FLAT_CORE = """* core, extracted by Magic
.subckt core in vref out az az_b sum_az sum_az_b rst rst_b cc vbp vdd vss
X0 xota_tail xota_vbp_h vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2
X1 xota_vbp_h az_b xota_vbp_f vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X2 inm in sky130_fd_pr__cap_mim_m3_2 l=112 w=112
.ends core
"""

HIERARCHICAL_CORE = """.subckt ota inp inm out az az_b rst cc vbp vdd vss
xbias_sw vbp_f az_b vbp_h vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
.ends ota
.subckt core in vref out az az_b sum_az sum_az_b rst rst_b cc vbp vdd vss
xota vref inm out az az_b rst cc vbp vdd vss ota
.ends core
"""

DECK = """.subckt held vdd in out
xcore in vref out 0 vdd 0 vdd 0 vdd vdd vbp vdd 0 core
lfb out xcore.inm 1e20
lbias xcore.xota.vbp_f xcore.xota.vbp_h 1e20
.ends held
"""


# SYNTHETIC CORE RUN

def one_pole(gain, frequency):
    """H = v(out)/v(SUM) of an inverting amplifier with -1/H = 1/A + jw/w_u."""
    return -1 / (1 / gain + 1j * 2 * math.pi * frequency / UNITY)


def core_log(shifts=SHIFTS, gains=GAINS, cint=CINT, rest=REST, leak_sum=-3.8e-15, leak_inm=2.6e-15):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for shift, gain in zip(shifts, gains):
        lines += [f"level_{shift}mv_v = {0.699 + shift / 1000:.6f}", f"leak_sum_{shift}mv_a = {leak_sum:.6e}",
                  f"leak_inm_{shift}mv_a = {leak_inm:.6e}"]
        for label, frequency in (("1hz", 1.0), ("1khz", 1e3)):
            response = one_pole(gain, frequency)
            lines += [f"open_{shift}mv_{label}_re = {response.real:.9e}", f"open_{shift}mv_{label}_im = {response.imag:.9e}"]
    omega = 2 * math.pi
    free = 1j * omega * (rest + cint * (1 - one_pole(GAINS[SHIFTS.index(0)], 1.0)))
    held = 1j * omega * (rest + cint)
    lines += [f"drive_0mv_1hz_re = {free.real:.12e}", f"drive_0mv_1hz_im = {free.imag:.12e}",
              f"held_1hz_re = {held.real:.12e}", f"held_1hz_im = {held.imag:.12e}"]
    return "\n".join(lines) + "\n"


# RUN LOGS

class Logs(unittest.TestCase):
    def test_values(self):
        text = "frame_swing_mv = 2.2865920000e+02\nvr                  =  2.266892e-01\n" \
               "bias_early          =  -4.19e-05 from=  3.74e-05 to=  4.74e-05\nlevel_-50mv_v = 0.649\n"
        found = bench_model.values(text)
        self.assertEqual(found, {"frame_swing_mv": 228.6592, "vr": 0.2266892, "level_-50mv_v": 0.649})

    def test_value_given_twice_must_agree(self):
        self.assertEqual(bench_model.values("x = 1\nx = 1.0\n"), {"x": 1.0})
        with self.assertRaises(BenchError):
            bench_model.values("x = 1\nx = 2\n")

    def test_non_finite_value_fails(self):
        for word in ("nan", "inf"):
            with self.assertRaises(BenchError, msg=word):
                bench_model.values(f"noise_mv = {word}\n")

    def test_failures(self):
        text = "Note: Starting dynamic gmin stepping\nWarning: singular matrix: check node x\n"
        self.assertEqual(bench_model.failures(text), [])
        for line in ("Error: Transient op failed, timestep too small", "Error: no such vector v(ctia)",
                     "meas tran vr find v(out) at= 1e-3 failed!", "doAnalyses: TRAN:  Timestep too small"):
            self.assertEqual(bench_model.failures(text + line + "\n"), [line], line)

    def test_missing_value_fails(self):
        with self.assertRaises(BenchError):
            bench_model.need({"a": 1.0}, ["a", "b"], "frame run")


# DECKS

class Decks(unittest.TestCase):
    def test_flat_core_takes_underscored_names(self):
        body = bench_model.map_inner_nets(DECK, FLAT_CORE)
        self.assertIn("lbias xcore.xota_vbp_f xcore.xota_vbp_h 1e20", body)
        self.assertIn("lfb out xcore.inm 1e20", body)

    def test_hierarchical_core_keeps_its_paths(self):
        self.assertEqual(bench_model.map_inner_nets(DECK, HIERARCHICAL_CORE), DECK)

    def test_missing_inner_net_fails(self):
        with self.assertRaises(BenchError):
            bench_model.map_inner_nets(DECK.replace("xota.vbp_f", "xota.vbp_x"), FLAT_CORE)

    def test_project_include_is_read_in(self):
        root = Path(tempfile.mkdtemp())
        (root / "circuits").mkdir()
        (root / "circuits/top.spice").write_text('.model seq d_cosim simulation="$ROOT/build/seq.so"\n')
        lines = [line for line in bench_model.inline([".include $ROOT/circuits/top.spice", "vdd vdd 0 1.8"], root) if line]
        self.assertEqual(lines, [f'.model seq d_cosim simulation="{root}/build/seq.so"', "vdd vdd 0 1.8"])
        with self.assertRaises(BenchError):
            bench_model.inline([".include /opt/elsewhere/models.spice"], root)


# PARAMETERS FROM THE RUNS

class Parameters(unittest.TestCase):
    def test_gain_and_unity_frequency(self):
        amplifier = bench_model.amplifier(bench_model.values(core_log()))
        np.testing.assert_allclose(amplifier.levels, [0.649, 0.699, 0.799, 0.999, 1.299])
        np.testing.assert_allclose(amplifier.gain, GAINS, rtol=1e-7)
        self.assertAlmostEqual(amplifier.unity / UNITY, 1, delta=1e-6)

    def test_levels_out_of_order_are_sorted(self):
        log = core_log(shifts=(600, 0, 100, -50, 300), gains=(2.2e4, 2.7e4, 2.72e4, 2.6e4, 2.65e4))
        amplifier = bench_model.amplifier(bench_model.values(log))
        np.testing.assert_allclose(amplifier.gain, GAINS, rtol=1e-7)

    def test_non_inverting_response_fails(self):
        text = core_log().replace("open_100mv_1hz_re = -", "open_100mv_1hz_re = ")
        with self.assertRaises(BenchError):
            bench_model.amplifier(bench_model.values(text))

    def test_missing_level_fails(self):
        text = "\n".join(line for line in core_log().split("\n") if not line.startswith("open_300mv_1khz"))
        bench_model.amplifier(bench_model.values(text))
        text = "\n".join(line for line in core_log().split("\n") if not line.startswith("open_0mv_1khz"))
        with self.assertRaises(BenchError):
            bench_model.amplifier(bench_model.values(text))

    def test_capacitances(self):
        cint, rest = bench_model.capacitances(bench_model.values(core_log()))
        self.assertAlmostEqual(cint / CINT, 1, delta=1e-6)
        self.assertAlmostEqual(rest / REST, 1, delta=1e-5)

    def test_free_and_held_swapped_fails(self):
        text = core_log().replace("drive_0mv", "swap").replace("held_1hz", "drive_0mv_1hz").replace("swap_1hz", "held_1hz")
        with self.assertRaises(BenchError):
            bench_model.capacitances(bench_model.values(text))

    def test_dark_current_adds_sum_and_inm(self):
        # the drive sources 3.8 fA into SUM, the DC loop 2.6 fA into INM: 6.4 fA leaves through SUM
        self.assertAlmostEqual(bench_model.dark_current(bench_model.values(core_log())), 6.4e-15, delta=1e-21)
        log = core_log(leak_sum=3.8e-15, leak_inm=-2.6e-15)
        self.assertAlmostEqual(bench_model.dark_current(bench_model.values(log)), -6.4e-15, delta=1e-21)


# LOW GAIN

DARK = {"dark_sample_uv": 11.0, "dark_settled_uv": 16.4, "dark_sample_v": 0.706, "dark_settled_v": 0.7065,
        "dark_lg_level": 0.0}
CINT2 = 79.4e-15


def noise_run(cint, variance=1e-7):
    terms = [bench_noise.Term(name, variance, {}) for name in ("az_sample", "integration", "follower", "flicker_cross")]
    return {"cint": cint, "terms": terms}


class LowGain(unittest.TestCase):
    def runs(self, cint2=CINT2, rest_drop=CINT2, noise_cint=None, lg_level=1.0):
        high = bench_model.range_parameters(bench_model.values(core_log()), DARK, noise_run(CINT))
        core_low = bench_model.values(core_log(cint=CINT + cint2, rest=REST - rest_drop))
        dark_low = dict(DARK, dark_sample_uv=16.8, dark_lg_level=lg_level)
        noise_low = noise_run(CINT + cint2 if noise_cint is None else noise_cint, 2e-8)
        return high, core_low, dark_low, noise_low

    def test_low_range_parameters(self):
        high, core_low, dark_low, noise_low = self.runs()
        low = bench_model.range_parameters(core_low, dark_low, noise_low, "low")
        bench_model.check_low_range(high, low, noise_low)
        self.assertAlmostEqual(low["cint"] / (CINT + CINT2), 1, delta=1e-6)
        self.assertAlmostEqual(low["c_chip"] / (REST - CINT2), 1, delta=1e-5)
        self.assertAlmostEqual(low["sample_bias"], 16.8e-6, delta=1e-15)
        self.assertEqual(low["noise"]["integration"], 2e-8)

    def test_cint2_must_leave_sum_for_the_feedback(self):
        for cint2, drop in ((0.0, 0.0), (CINT2, 0.0), (CINT2, 0.8 * CINT2)):
            high, core_low, dark_low, noise_low = self.runs(cint2=cint2, rest_drop=drop, noise_cint=CINT + CINT2)
            low = bench_model.range_parameters(core_low, dark_low, noise_low, "low")
            with self.assertRaisesRegex(BenchError, "not one Cint2", msg=(cint2, drop)):
                bench_model.check_low_range(high, low, noise_low)

    def test_noise_run_must_be_in_low_gain(self):
        high, core_low, dark_low, noise_low = self.runs(noise_cint=CINT)
        low = bench_model.range_parameters(core_low, dark_low, noise_low, "low")
        with self.assertRaisesRegex(BenchError, "low-gain noise run"):
            bench_model.check_low_range(high, low, noise_low)

    def test_dark_run_must_be_in_its_range(self):
        high, core_low, dark_low, noise_low = self.runs(lg_level=0.0)
        with self.assertRaisesRegex(BenchError, "not in low gain"):
            bench_model.range_parameters(core_low, dark_low, noise_low, "low")
        with self.assertRaisesRegex(BenchError, "not in high gain"):
            bench_model.range_parameters(core_low, dict(DARK, dark_lg_level=1.0), noise_low)

    def test_channel_holds_both_ranges(self):
        high, core_low, dark_low, noise_low = self.runs()
        follower = model.Follower(np.linspace(0.5, 1.6, 12), 0.98 * np.linspace(0.5, 1.6, 12) - 0.46)
        junction = bench_noise.Junction("SUM", None, "source", "source", 1e-15, 1e-15)
        chosen = bench_model.channel(bench_model.values(core_log()), DARK, follower, noise_run(CINT), [junction],
                                     27.0, "typ", low=(core_low, dark_low, noise_low))
        self.assertAlmostEqual(chosen.in_range("low").cint / (CINT + CINT2), 1, delta=1e-6)
        self.assertIs(chosen.in_range("low").follower, chosen.follower)
        self.assertIsNone(bench_model.channel(bench_model.values(core_log()), DARK, follower, noise_run(CINT), [junction],
                                              27.0, "typ").low)

    def test_control_lines_go_first(self):
        body = "v1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end"
        self.assertEqual(bench_model.after_start_of_control(body, ["alter v1 dc = 2"]),
                         "v1 a 0 1\n.control\nalter v1 dc = 2\nop\nprint v(a)\n.endc\n.end")
        with self.assertRaises(BenchError):
            bench_model.after_start_of_control("v1 a 0 1\n.end", ["alter v1 dc = 2"])

    def test_decks_hold_what_the_low_gain_lines_alter(self):
        for name, lines in bench_model.LOW_GAIN.items():
            deck = bench_model.inline((bench_model.ROOT / bench_model.DECKS[name]).read_text().split("\n"),
                                      bench_model.ROOT)
            elements = {line.split()[0].lower() for line in deck if line.split()}
            self.assertIn(".csparam vsup={vdd}", [line.strip() for line in deck], name)
            for line in lines:
                self.assertIn(line.split()[1], elements, (name, line))


# FOLLOWER SWEEP

class Follower(unittest.TestCase):
    def setUp(self):
        self.path = Path(tempfile.mkdtemp()) / "follower.dat"

    def write(self, hold, out, names=" v-sweep hold out"):
        rows = [f" {h:.10e} {h:.10e} {o:.10e}" for h, o in zip(hold, out)]
        self.path.write_text(names + "\n" + "\n".join(rows) + "\n")

    def test_reads_the_transfer(self):
        hold = np.linspace(0.5, 1.6, 221)
        self.write(hold, 0.98 * hold - 0.46)
        follower = bench_model.read_follower(self.path)
        self.assertAlmostEqual(float(follower(1.0) - follower(0.7)), 0.98 * 0.3, delta=1e-9)

    def test_missing_or_garbled_sweep_fails(self):
        hold = np.linspace(0.5, 1.6, 221)
        cases = [(hold, 0.98 * hold, " v-sweep hold output"), (hold, -0.98 * hold, " v-sweep hold out")]
        for hold_values, out, names in cases:
            self.write(hold_values, out, names)
            with self.assertRaises(BenchError, msg=names):
                bench_model.read_follower(self.path)
        self.write(hold, 0.98 * hold)
        self.path.write_text(self.path.read_text().replace("e-01", "x-01", 1))
        with self.assertRaises(BenchError):
            bench_model.read_follower(self.path)
        self.path.unlink()
        with self.assertRaises(BenchError):
            bench_model.read_follower(self.path)


# FIGURES

class Figures(unittest.TestCase):
    def setUp(self):
        hold = np.linspace(0.5, 1.6, 111)
        self.channel = model.Channel(
            cint=20e-15, c_chip=0.5e-12, amplifier=model.Amplifier(np.array([0.6, 1.4]), np.array([3e4, 2.5e4]), UNITY),
            follower=model.Follower(hold, 0.98 * hold - 0.46), bias=5e-6, bias_level=0.71, sample_bias=-5e-6,
            sample_level=0.71, dark_current=5e-15, junction_current=0.9e-12,
            noise={"az_sample": 0.8e-6, "integration": 1e-6, "follower": 0.02e-6, "flicker_cross": 0.1e-6})
        self.noise = {"cint": 20.05e-15}

    def found(self, frame_swing):
        frame = {"frame_swing_mv": frame_swing, "frame_integrator_mv": frame_swing / 0.98}
        return dict(bench_model.figures(self.channel, frame, self.noise))

    def test_swing_error_is_signed(self):
        model_swing = self.found(240.0)["model_swing_mv"]
        self.assertAlmostEqual(self.found(model_swing / 1.02)["swing_error_signed_pct"], 2.0, delta=1e-9)
        self.assertAlmostEqual(self.found(model_swing / 0.98)["swing_error_signed_pct"], -2.0, delta=1e-9)

    def test_swing_error_magnitude_for_the_row(self):
        model_swing = self.found(240.0)["model_swing_mv"]
        self.assertAlmostEqual(self.found(model_swing / 1.02)["swing_error_pct"], 2.0, delta=1e-9)
        self.assertAlmostEqual(self.found(model_swing / 0.98)["swing_error_pct"], 2.0, delta=1e-9)
        # a frame whose swing has the wrong sign is far off, not within the row
        self.assertGreater(self.found(-model_swing)["swing_error_pct"], 150)

    def test_noise_figures(self):
        found = self.found(240.0)
        # 0.9 pA of junction current on 20 fF for 1 ms, through the follower's 0.98
        junction = math.sqrt(1.602176634e-19 * 0.9e-12 * 1e-3) / 20e-15 * 0.98
        self.assertAlmostEqual(found["junction_mv"], 1e3 * junction, delta=1e-9)
        self.assertAlmostEqual(found["noise_mv"], 1e3 * math.sqrt(1.92e-6 + junction ** 2), delta=1e-9)
        self.assertAlmostEqual(found["integration_mv"], 1.0, delta=1e-9)
        self.assertAlmostEqual(found["junction_current_fa"], 900.0, delta=1e-9)
        self.assertAlmostEqual(found["noise_electrons"], found["noise_mv"] * 1e-3 / 0.98 * 20e-15 / 1.602176634e-19,
                               delta=1e-6)

    def test_low_range_figures(self):
        # an amplifier of nearly endless gain and no offset or dark current, so the swing is Iph t_int / Cint
        low = {"cint": 100e-15, "c_chip": 0.42e-12, "amplifier": model.Amplifier(np.array([0.6, 1.4]), np.array([1e9, 1e9]),
                                                                                  1e11),
               "bias": 0.0, "bias_level": 0.71, "sample_bias": 0.0, "sample_level": 0.71, "dark_current": 0.0,
               "noise": {"az_sample": 0.04e-6, "integration": 0.2e-6, "follower": 0.02e-6, "flicker_cross": 4e-9}}
        both = model.Channel(**{**self.channel.__dict__, "low": low})
        found = dict(bench_model.low_figures(both, {"cint": 100.1e-15}))
        self.assertAlmostEqual(found["cint_low_ff"], 100.0, delta=1e-9)
        self.assertAlmostEqual(found["cint2_ff"], 80.0, delta=1e-9)
        self.assertAlmostEqual(found["sum_capacitance_low_ff"], 420.0, delta=1e-9)
        # 25 pA for 1 ms onto 100 fF
        self.assertAlmostEqual(found["integrator_low_mv"], 250.0, delta=1e-3)
        self.assertAlmostEqual(found["swing_low_mv"], 0.98 * found["integrator_low_mv"], delta=1e-6)
        junction = math.sqrt(1.602176634e-19 * 0.9e-12 * 1e-3) / 100e-15 * 0.98
        self.assertAlmostEqual(found["junction_low_mv"], 1e3 * junction, delta=1e-9)
        self.assertAlmostEqual(found["noise_low_mv"], 1e3 * math.sqrt(0.264e-6 + junction ** 2), delta=1e-9)
        self.assertAlmostEqual(found["noise_low_electrons"],
                               found["noise_low_mv"] * 1e-3 / 0.98 * 100e-15 / 1.602176634e-19, delta=1e-6)
        self.assertGreater(found["efficiency_low_pct"], 99.99)
        self.assertEqual(dict(bench_model.figures(both, {"frame_swing_mv": 240.0, "frame_integrator_mv": 240.0 / 0.98},
                                                  self.noise)), self.found(240.0))
        with self.assertRaises(ModelError):
            bench_model.low_figures(self.channel, {"cint": 100e-15})

    def test_zero_frame_swing_fails(self):
        with self.assertRaises(BenchError):
            self.found(0.0)


if __name__ == "__main__":
    unittest.main()
