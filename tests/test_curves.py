import contextlib
import importlib.util
import io
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("curves", ROOT / "doc" / "curves.py")
curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(curves)


def inl_log(swings, gain=1.0, reset=0.2, low_swings=None, gain_low=0.98):
    """An inl run log; the low-gain lines are written as the deck prints them when low_swings is given."""
    lines = [f"vr{current}                =  {reset:.9e}" for current in curves.INL_CURRENTS_PA]
    lines += [f"vs{current}                =  {reset + swing:.9e}" for current, swing in zip(curves.INL_CURRENTS_PA, swings)]
    lines += [f"gain = {gain:.10e}"]
    if low_swings is not None:
        for current, swing in zip(curves.INL_LOW_CURRENTS_PA, low_swings):
            lines += [f"lr{current}                =  {reset:.9e}", f"ls{current}                =  {reset + swing:.9e}"]
        lines += [f"gain_low = {gain_low:.10e}"]
    return "\n".join(lines + ["Circuit: * inl"]) + "\n"


def straight(currents, slope=0.004, offset=0.001):
    return [offset + slope * current for current in currents]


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


class InlLowTest(unittest.TestCase):
    def test_low_range_reads_its_own_lines(self):
        # 1.47 mV above the line at 30 pA with a low-gain follower gain of 0.98 is 1.47 mV / 0.588 V
        low = straight(curves.INL_LOW_CURRENTS_PA)
        low[2] += 1.47e-3
        found = measures(inl_log(straight(curves.INL_CURRENTS_PA, 0.02), gain=0.5, low_swings=low, gain_low=0.98))
        residuals = curves.inl_residuals(found, gain_range="low")
        self.assertAlmostEqual(residuals[2], 0.25, places=6)
        self.assertAlmostEqual(residuals[1], 0.0, places=9)
        self.assertTrue(all(abs(value) < 1e-9 for value in curves.inl_residuals(found, gain_range="high")))

    def test_missing_low_gain_line_fails(self):
        low = straight(curves.INL_LOW_CURRENTS_PA)
        for name in ("ls45 ", "lr0 ", "gain_low "):
            with self.subTest(name=name):
                text = "\n".join(line for line in inl_log([0.0] * 5, low_swings=low).split("\n") if not line.startswith(name))
                with self.assertRaises(curves.CurveError):
                    curves.inl_residuals(measures(text), gain_range="low")

    def test_high_gain_log_alone_has_no_low_curve(self):
        with self.assertRaises(curves.CurveError):
            curves.inl_residuals(measures(inl_log([0.0] * 5)), gain_range="low")

    def test_garbled_or_negative_low_gain_fails(self):
        low = straight(curves.INL_LOW_CURRENTS_PA)
        for text in (inl_log([0.0] * 5, low_swings=low, gain_low=-0.98),
                     inl_log([0.0] * 5, low_swings=low).replace("ls30                =  ", "ls30 = x")):
            with self.subTest(text=text[-80:]), self.assertRaises(curves.CurveError):
                curves.inl_residuals(measures(text), gain_range="low")

    def test_unknown_range_fails(self):
        with self.assertRaises(curves.CurveError):
            curves.inl_residuals(measures(inl_log([0.0] * 5)), gain_range="medium")


class FakeAxes:
    def __init__(self):
        self.lines, self.title = [], None

    def plot(self, x, y, **options):
        self.lines.append((list(x), list(y), options.get("label")))

    def set_title(self, title):
        self.title = title

    def __getattr__(self, name):
        return lambda *args, **options: None


class FakeFigure:
    def __init__(self):
        self.saved = None

    def savefig(self, target):
        self.saved = target

    def __getattr__(self, name):
        return lambda *args, **options: None


class FakePyplot:
    """Records what plot_inl draws, in place of matplotlib."""

    def subplots(self, rows, columns, **options):
        self.figure, self.panels = FakeFigure(), [FakeAxes() for _ in range(rows * columns)]
        return self.figure, self.panels


class PlotInlTest(unittest.TestCase):
    def setUp(self):
        self.run = Path(tempfile.mkdtemp())
        self.low = straight(curves.INL_LOW_CURRENTS_PA)
        self.low[3] -= 0.588e-3       # -0.1 % at 45 pA with gain_low 0.98
        for corner in curves.CORNERS:
            self.log(corner).parent.mkdir(parents=True)
            self.log(corner).write_text(inl_log(straight(curves.INL_CURRENTS_PA), low_swings=self.low))

    def log(self, corner):
        return self.run / "spec" / "inl" / corner / "run.log"

    def test_both_ranges_at_every_corner(self):
        plt = FakePyplot()
        with contextlib.redirect_stdout(io.StringIO()):
            curves.plot_inl(self.run, self.run / "curve_inl.png", plt)
        high, low = plt.panels
        self.assertEqual([label for _, _, label in low.lines], list(curves.CORNERS))
        self.assertEqual(low.lines[0][0], list(curves.INL_LOW_CURRENTS_PA))
        self.assertAlmostEqual(low.lines[0][1][3], -0.1, places=6)
        self.assertEqual(high.lines[0][0], list(curves.INL_CURRENTS_PA))
        self.assertTrue(all(abs(value) < 1e-9 for value in high.lines[0][1]))
        self.assertEqual((high.title, low.title), ("High gain, 0 to 12 pA", "Low gain, 0 to 60 pA"))
        self.assertEqual(plt.figure.saved, self.run / "curve_inl.png")

    def test_corner_without_low_gain_lines_fails(self):
        self.log("ff_hot").write_text(inl_log(straight(curves.INL_CURRENTS_PA)))
        plt = FakePyplot()
        with self.assertRaises(curves.CurveError):
            curves.plot_inl(self.run, self.run / "curve_inl.png", plt)
        self.assertIsNone(plt.figure.saved)

    def test_missing_corner_fails(self):
        self.log("ss_hot").unlink()
        with self.assertRaises(OSError):
            curves.plot_inl(self.run, self.run / "curve_inl.png", FakePyplot())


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
