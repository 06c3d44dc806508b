import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("curves", ROOT / "doc" / "curves.py")
curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(curves)


def inl_log(swings, gain=1.0, reset=0.2):
    lines = [f"vr{current}                =  {reset:.9e}" for current in curves.INL_CURRENTS_PA]
    lines += [f"vs{current}                =  {reset + swing:.9e}" for current, swing in zip(curves.INL_CURRENTS_PA, swings)]
    return "\n".join(lines + [f"gain = {gain:.10e}", "Circuit: * inl"]) + "\n"


def measures(text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder, "run.log")
        path.write_text(text)
        return curves.read_measures(path)


class InlTest(unittest.TestCase):
    def test_straight_line_has_no_residual(self):
        swings = [0.001 + 0.02 * current for current in curves.INL_CURRENTS_PA]
        residuals = curves.inl_residuals(measures(inl_log(swings)))
        self.assertTrue(all(abs(value) < 1e-9 for value in residuals))

    def test_bump_keeps_its_sign_and_size(self):
        # 1 mV above the line at 6 pA with a gain of 0.5 is 1 mV / 0.3 V
        for bump in (1e-3, -1e-3):
            with self.subTest(bump=bump):
                swings = [0.02 * current for current in curves.INL_CURRENTS_PA]
                swings[2] += bump
                residuals = curves.inl_residuals(measures(inl_log(swings, gain=0.5)))
                self.assertAlmostEqual(residuals[2], 100 * bump / 0.3, places=6)
                self.assertAlmostEqual(residuals[1], 0.0, places=9)

    def test_missing_swing_fails(self):
        text = "\n".join(line for line in inl_log([0.0] * 5).split("\n") if not line.startswith("vs9"))
        with self.assertRaises(curves.CurveError):
            curves.inl_residuals(measures(text))

    def test_negative_gain_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.inl_residuals(measures(inl_log([0.0] * 5, gain=-0.98)))


class MeasureTest(unittest.TestCase):
    def test_name_printed_twice_with_two_values_fails(self):
        with self.assertRaises(curves.CurveError):
            measures("noise_mv = 1.2\nnoise_mv = 1.3\n")

    def test_missing_noise_term_fails(self):
        found = measures("az_sample_mv = 0.8\nintegration_mv = 1.0\nnoise_mv = 1.3\n")
        with self.assertRaises(curves.CurveError):
            curves.noise_terms(found, "noise")

    def test_signed_noise_term_is_kept(self):
        found = measures("az_sample_mv = 0.8\nintegration_mv = 1.0\nfollower_mv = 0.2\n"
                         "flicker_cross_mv = -0.3\njunction_mv = 0.5\nnoise_mv = 1.3\n")
        terms = curves.noise_terms(found, "noise")
        self.assertEqual(terms["flicker_cross_mv"], -0.3)
        self.assertEqual(terms["junction_mv"], 0.5)

    def test_missing_junction_term_fails(self):
        found = measures("az_sample_mv = 0.8\nintegration_mv = 1.0\nfollower_mv = 0.2\n"
                         "flicker_cross_mv = -0.3\nnoise_mv = 1.3\n")
        with self.assertRaises(curves.CurveError):
            curves.noise_terms(found, "noise")


if __name__ == "__main__":
    unittest.main()
