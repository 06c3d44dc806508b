import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)


class WorstTest(unittest.TestCase):
    def test_min_row_takes_the_lowest(self):
        for values in ([(99.3, "tt", "layout"), (99.1, "ff_hot", "layout")],
                       [(99.1, "ff_hot", "layout"), (99.3, "tt", "layout")]):
            with self.subTest(values=values):
                self.assertEqual(results.worst({"min": 98.5}, values)[1], "ff_hot")

    def test_max_row_takes_the_highest(self):
        values = [(0.2, "tt", "layout"), (1.9, "ff_hot", "layout")]
        self.assertEqual(results.worst({"max": 2.0}, values)[0], 1.9)
        self.assertEqual(results.worst({"max": 2.0}, values[::-1])[0], 1.9)

    def test_window_takes_the_nearest_edge(self):
        values = [(200.0, "ss_cold", "layout"), (300.0, "ff_hot", "layout")]
        self.assertEqual(results.worst({"min": 180, "max": 310}, values)[1], "ff_hot")
        self.assertEqual(results.worst({"min": 190, "max": 320}, values)[1], "ss_cold")

    def test_reported_row_takes_the_largest_magnitude(self):
        values = [(1.4, "tt", "schematic"), (-3.1, "ss_cold", "schematic")]
        self.assertEqual(results.worst({}, values)[0], -3.1)


class LimitTextTest(unittest.TestCase):
    def test_texts(self):
        self.assertEqual(results.limit_text({"min": 98.5, "unit": "%"}), "at least 98.5 %")
        self.assertEqual(results.limit_text({"max": 1.0, "unit": "mV", "stretch": True}), "at most 1 mV (stretch)")
        self.assertEqual(results.limit_text({"min": 180, "max": 310, "unit": "mV"}), "180 to 310 mV")
        self.assertEqual(results.limit_text({"unit": "mV"}), "reported")


class ValuesTest(unittest.TestCase):
    def folder(self, text):
        folder = Path(tempfile.mkdtemp())
        (folder / "spec").mkdir()
        (folder / "spec" / "values.csv").write_text(text)
        return folder

    def test_reads_rows(self):
        folder = self.folder("row,where,value,unit,netlist\ninl,tt,0.03,%,layout\ninl,ff_hot,0.04,%,layout\n")
        self.assertEqual(results.read_values(folder)["inl"][1], (0.04, "ff_hot", "layout"))

    def test_garbled_or_empty_fails(self):
        for text in ("row,where,value,unit,netlist\ninl,tt,x,%,layout\n", "row,where,value,unit,netlist\n"):
            with self.subTest(text=text), self.assertRaises(results.ResultsError):
                results.read_values(self.folder(text))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            results.read_values(Path(tempfile.mkdtemp()))


if __name__ == "__main__":
    unittest.main()


class ExtractedCoreTest(unittest.TestCase):
    def folder(self, cells):
        """A run folder with one bench, frame, whose corners have the given cells files."""
        folder = Path(tempfile.mkdtemp())
        for corner, text in cells.items():
            run = folder / "spec" / "frame" / corner
            run.mkdir(parents=True)
            (run / "cells.spice").write_text(text)
        return folder

    EXTRACTED = "* The cells of bench frame\n* core, extracted by Magic\n.subckt core in out\n.ends\n"
    SCHEMATIC = "* The cells of bench frame\n* CTIA core\n.subckt core in out\n.ends\n"
    ROW = {"figure": "frame.efficiency_pct", "min": 98.5}
    VALUES = [(99.3, "tt", "schematic"), (99.1, "ff_hot", "schematic")]

    def test_every_run_extracted(self):
        folder = self.folder({"tt": self.EXTRACTED, "ff_hot": self.EXTRACTED})
        self.assertEqual(results.on_extracted_core(self.ROW, self.VALUES, folder), self.VALUES)

    def test_one_run_from_the_schematic_is_not_extracted(self):
        folder = self.folder({"tt": self.EXTRACTED, "ff_hot": self.SCHEMATIC})
        self.assertIsNone(results.on_extracted_core(self.ROW, self.VALUES, folder))

    def test_layout_label_stands(self):
        values = [(99.3, "tt", "layout")]
        self.assertEqual(results.on_extracted_core(self.ROW, values, Path(tempfile.mkdtemp())), values)

    def test_bench_without_runs_fails(self):
        with self.assertRaises(results.ResultsError):
            results.on_extracted_core(self.ROW, self.VALUES, Path(tempfile.mkdtemp()))

    def test_other_labels_and_missing_rows(self):
        folder = self.folder({"tt": self.EXTRACTED})
        self.assertIsNone(results.on_extracted_core(self.ROW, [(1.0, "tt", "configured")], folder))
        self.assertIsNone(results.on_extracted_core(self.ROW, None, folder))


class SourceTest(ExtractedCoreTest):
    def test_model_and_logic_benches_name_their_source(self):
        folder = Path(tempfile.mkdtemp())
        for figure, expected in (("model.noise_mv", "model"), ("paper.max_error_points", "model"),
                                 ("logic.failures", "RTL"), ("flow.slack_slow_ns", "routed")):
            with self.subTest(figure=figure):
                source = results.source({"figure": figure}, [(1.0, "tt", "schematic")], folder)
                self.assertIn(expected, source)

    def test_extracted_and_schematic_runs(self):
        self.assertEqual(results.source(self.ROW, self.VALUES, self.folder({"tt": self.EXTRACTED})), "extracted core")
        self.assertEqual(results.source(self.ROW, self.VALUES, self.folder({"tt": self.SCHEMATIC})), "schematic")


class StatusTest(unittest.TestCase):
    def test_pending_failure_is_marked_open(self):
        import json
        folder = Path(tempfile.mkdtemp())
        items = [{"name": "inl", "status": "pass"}, {"name": "noise", "status": "fail", "pending": "no model"},
                 {"name": "power", "status": "fail"}]
        (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
        _, status = results.statuses(folder)
        self.assertEqual(status, {"inl": "pass", "noise": "fail, open in signoff/pending", "power": "fail"})
