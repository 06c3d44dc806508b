import hashlib
import importlib.util
import json
import os
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)

CONFIG = """
[[bench]]
name = "frame"
deck = "benches/frame.sp"

[[bench]]
name = "ota"
deck = "benches/ota.sp"

[[bench]]
name = "paper"
command = "python3 -m elkray.bench_paper"
no_corners = "the published cases fix every parameter"

[[bench]]
name = "logic"
command = "sh tests/logic/run.sh"
no_corners = "no process corner applies"

[[spec]]
name = "injection_efficiency"
figure = "frame.efficiency_pct"
min = 98.5
unit = "%"
about = "Injection efficiency at 5 pA"

[[spec]]
name = "gain"
figure = "ota.gain_swing_db"
min = 86
unit = "dB"
stretch = true
about = "Open-loop gain"

[[spec]]
name = "offset_before_az"
figure = "frame.before_mv"
unit = "mV"
stretch = true
about = "Offset before auto-zero"

[[spec]]
name = "paper_check"
figure = "paper.max_error_points"
max = 0.5
unit = "points"
about = "Model against the published cases"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "Sequencer bench failures"
"""

VALUES = """row,where,value,unit,netlist
injection_efficiency,tt,99.3,%,schematic
injection_efficiency,ff_hot,99.1,%,schematic
gain,tt,91.0,dB,schematic
gain,ss_hot,85.0,dB,schematic
offset_before_az,"tt, 3sigma of 30 samples",-3.5,mV,schematic
offset_before_az,"tt, 3sigma of 30 samples",1.5,mV,schematic
paper_check,tt,0.0148,points,schematic
logic_bench,tt,0,,schematic
"""

EXTRACTED = "* The cells of bench frame\n* core, extracted by Magic\n.subckt core in out\n.ends\n"
SCHEMATIC = "* The cells of bench ota\n.subckt bias vbn vbp vdd vss\n.ends\n"


def items(**states):
    return [{"name": name, "status": state, "text": ""} for name, state in states.items()]


class RunFolder(unittest.TestCase):
    """A project root with a configuration and the folder of one run of it, as signoff leaves them."""

    def setUp(self):
        self.root = Path(tempfile.mkdtemp())
        cwd = os.getcwd()
        os.chdir(self.root)
        self.addCleanup(os.chdir, cwd)
        Path("signoff").mkdir()
        Path("signoff/test.toml").write_text(CONFIG)
        self.run_folder = Path("build/signoff/test")
        for bench, corners, text in (("frame", ("tt", "ff_hot"), EXTRACTED), ("ota", ("tt", "ss_hot"), SCHEMATIC)):
            for corner in corners:
                folder = self.run_folder / "spec" / bench / corner
                folder.mkdir(parents=True)
                (folder / "cells.spice").write_text(text)
        (self.run_folder / "spec" / "values.csv").write_text(VALUES)
        self.report = {
            "verdict": "PASS",
            "figures": {"spec.injection_efficiency": 99.1, "spec.gain": 85.0, "spec.offset_before_az": -3.5,
                        "spec.paper_check": 0.0148, "spec.logic_bench": 0, "core.area_um2": 76444.2},
            "inputs": {"signoff/test.toml": hashlib.sha256(CONFIG.encode()).hexdigest()},
            "checks": {"spec": {"status": "pass", "seconds": 10.0, "notes": [], "figures": {},
                                "items": items(injection_efficiency="pass", paper_check="pass", logic_bench="pass")}},
        }
        self.save()

    def save(self):
        (self.run_folder / "report.json").write_text(json.dumps(self.report))

    def table(self):
        return results.table([("signoff/test.toml", self.run_folder)]).split("\n")


class TableTest(RunFolder):
    def test_known_lines(self):
        lines = self.table()
        self.assertEqual(lines[0], "| Parameter | Limit | Worst (corner) | From | Status |")
        self.assertEqual(lines[2], "| Injection efficiency at 5 pA | at least 98.5 % | 99.1 (ff_hot) "
                                   "| extracted core with schematic blocks | met |")
        self.assertEqual(lines[3], "| Open-loop gain | at least 86 dB (stretch) | 85 (ss_hot) | schematic | missed, gates nothing |")
        self.assertEqual(lines[4], "| Offset before auto-zero | reported | -3.5 (tt, 3sigma of 30 samples) "
                                   "| extracted core with schematic blocks | reported; understated: the samples vary threshold only |")

    def test_rows_without_corners_get_their_figure(self):
        lines = self.table()
        self.assertEqual(lines[5], "| Model against the published cases | at most 0.5 points | 0.0148 (run once) "
                                   "| model with the published parameters | met |")
        self.assertEqual(lines[6], "| Sequencer bench failures | at most 0 | 0 (run once) | RTL | met |")

    def test_every_judged_row_has_a_figure(self):
        for line in self.table()[2:]:
            figure = line.split(" | ")[2]
            self.assertRegex(figure, r"^-?[0-9.e+-]+ \(")

    def test_failed_and_pending_rows(self):
        self.report["checks"]["spec"]["items"] = items(injection_efficiency="fail", paper_check="pass", logic_bench="error")
        self.report["checks"]["spec"]["items"][0]["pending"] = "listed"
        self.save()
        lines = self.table()
        self.assertTrue(lines[2].endswith("| failed, on the open list |"))
        self.assertTrue(lines[6].endswith("| error |"))

    def test_row_the_run_did_not_judge_fails(self):
        self.report["checks"]["spec"]["items"] = items(injection_efficiency="pass", paper_check="pass")
        self.save()
        with self.assertRaises(results.ResultsError):
            self.table()

    def test_worst_that_differs_from_the_report_fails(self):
        for value in (99.3, -99.1, 2 * 99.1):
            with self.subTest(value=value):
                self.report["figures"]["spec.injection_efficiency"] = value
                self.save()
                with self.assertRaises(results.ResultsError):
                    self.table()

    def test_row_without_limit_takes_any_of_its_values_from_the_report(self):
        self.report["figures"]["spec.offset_before_az"] = 1.5
        self.save()
        self.assertIn("| -3.5 (tt, 3sigma of 30 samples) |", self.table()[4])
        for value in (3.5, -1.5, 0.0):
            with self.subTest(value=value):
                self.report["figures"]["spec.offset_before_az"] = value
                self.save()
                with self.assertRaises(results.ResultsError):
                    self.table()

    def test_missing_report_sections_fail(self):
        for key in ("verdict", "figures", "inputs", "checks"):
            with self.subTest(key=key):
                report = dict(self.report)
                del report[key]
                (self.run_folder / "report.json").write_text(json.dumps(report))
                with self.assertRaises(results.ResultsError):
                    results.read_report(self.run_folder)
        for checks in ({}, {"spec": {"status": "pass"}}, {"spec": {"items": "none"}}):
            with self.subTest(checks=checks):
                (self.run_folder / "report.json").write_text(json.dumps(dict(self.report, checks=checks)))
                with self.assertRaises(results.ResultsError):
                    results.read_report(self.run_folder)

    def test_missing_figure_of_a_row_fails(self):
        del self.report["figures"]["spec.paper_check"]
        self.save()
        with self.assertRaises(results.ResultsError):
            self.table()

    def test_schematic_figure_name_is_read(self):
        self.report["figures"]["spec.paper_check.schematic"] = self.report["figures"].pop("spec.paper_check")
        self.save()
        self.assertIn("0.0148 (run once)", self.table()[5])

    def test_garbled_or_missing_report_fails(self):
        (self.run_folder / "report.json").write_text("{\"verdict\": ")
        with self.assertRaises(json.JSONDecodeError):
            results.read_report(self.run_folder)
        (self.run_folder / "report.json").unlink()
        with self.assertRaises(OSError):
            results.read_report(self.run_folder)

    def test_changed_input_fails(self):
        results.check_inputs(self.report, self.run_folder)
        Path("signoff/test.toml").write_text(CONFIG + "\n")
        with self.assertRaises(results.ResultsError):
            results.check_inputs(self.report, self.run_folder)

    def test_header_names_the_run(self):
        block = results.results_block([("signoff/test.toml", self.run_folder)], "abc1234")
        self.assertTrue(block.startswith("From `signoff run signoff/test.toml` (SIGNOFF PASS) at commit abc1234, "
                                         "whose inputs are unchanged in the tree. The drawn core is 76,444 um2.\n\n|"))

    def test_one_body_in_both_documents(self):
        for name, markers in (("readme.md", results.RESULTS), ("sheet.md", results.ELECTRICAL)):
            Path(name).write_text(f"# Head\n\n{markers[0]}\nold table\n{markers[1]}\n\nTail\n")
        body = results.results_block([("signoff/test.toml", self.run_folder)], "abc1234")
        results.write("readme.md", [(results.RESULTS, body)])
        results.write("sheet.md", [(results.ELECTRICAL, body)])
        readme = results.between(Path("readme.md").read_text(), results.RESULTS, "readme.md")
        sheet = results.between(Path("sheet.md").read_text(), results.ELECTRICAL, "sheet.md")
        self.assertEqual(readme, sheet)
        self.assertNotIn("old table", readme)
        self.assertTrue(Path("readme.md").read_text().endswith("\n\nTail\n"))

    def test_missing_markers_fail(self):
        Path("plain.md").write_text("# Head\n")
        with self.assertRaises(results.ResultsError):
            results.write("plain.md", [(results.RESULTS, "table")])


class SourceTest(RunFolder):
    def test_deck_sources(self):
        _, benches = results.load_config("signoff/test.toml")
        self.assertEqual(results.source("frame", benches, self.run_folder), results.EXTRACTED)
        self.assertEqual(results.source("ota", benches, self.run_folder), results.SCHEMATIC)

    def test_one_run_from_the_schematic_is_not_extracted(self):
        (self.run_folder / "spec" / "frame" / "ff_hot" / "cells.spice").write_text(SCHEMATIC)
        self.assertFalse(results.core_extracted(self.run_folder, "frame"))

    def test_bench_without_runs_fails(self):
        with self.assertRaises(results.ResultsError):
            results.core_extracted(self.run_folder, "inl")

    def test_command_benches(self):
        benches = {name: {"command": "true"} for name in ("model", "paper", "logic", "flow", "sweep")}
        self.assertIn("block runs", results.source("model", benches, self.run_folder))
        self.assertIn("published", results.source("paper", benches, self.run_folder))
        self.assertEqual(results.source("logic", benches, self.run_folder), "RTL")
        self.assertEqual(results.source("flow", benches, self.run_folder), "routed sequencer")
        with self.assertRaises(results.ResultsError):
            results.source("sweep", benches, self.run_folder)
        with self.assertRaises(results.ResultsError):
            results.source("missing", benches, self.run_folder)


class WorstTest(unittest.TestCase):
    def test_min_row_takes_the_lowest(self):
        for values in ([(99.3, "tt"), (99.1, "ff_hot")], [(99.1, "ff_hot"), (99.3, "tt")]):
            with self.subTest(values=values):
                self.assertEqual(results.worst({"min": 98.5}, values)[1], "ff_hot")

    def test_max_row_takes_the_highest(self):
        values = [(0.2, "tt"), (1.9, "ff_hot")]
        self.assertEqual(results.worst({"max": 2.0}, values)[0], 1.9)
        self.assertEqual(results.worst({"max": 2.0}, values[::-1])[0], 1.9)

    def test_window_takes_the_nearest_edge(self):
        values = [(200.0, "ss_cold"), (300.0, "ff_hot")]
        self.assertEqual(results.worst({"min": 180, "max": 310}, values)[1], "ff_hot")
        self.assertEqual(results.worst({"min": 190, "max": 320}, values)[1], "ss_cold")

    def test_reported_row_takes_the_largest_magnitude(self):
        values = [(1.4, "tt"), (-3.1, "ss_cold")]
        self.assertEqual(results.worst({}, values)[0], -3.1)
        self.assertEqual(results.worst({}, values[::-1])[0], -3.1)


class LimitTextTest(unittest.TestCase):
    def test_texts(self):
        self.assertEqual(results.limit_text({"min": 98.5, "unit": "%"}), "at least 98.5 %")
        self.assertEqual(results.limit_text({"max": 1.0, "unit": "mV", "stretch": True}), "at most 1 mV (stretch)")
        self.assertEqual(results.limit_text({"min": 180, "max": 310, "unit": "mV"}), "180 to 310 mV")
        self.assertEqual(results.limit_text({"unit": "mV", "stretch": True}), "reported")


class ValuesTest(unittest.TestCase):
    def folder(self, text):
        folder = Path(tempfile.mkdtemp())
        (folder / "spec").mkdir()
        (folder / "spec" / "values.csv").write_text(text)
        return folder

    def test_reads_rows(self):
        folder = self.folder("row,where,value,unit,netlist\ninl,tt,0.03,%,layout\ninl,ff_hot,0.04,%,layout\n")
        self.assertEqual(results.read_values(folder)["inl"][1], (0.04, "ff_hot"))

    def test_garbled_or_empty_fails(self):
        for text in ("row,where,value,unit,netlist\ninl,tt,x,%,layout\n", "row,where,value,unit,netlist\n",
                     "row,where,value,unit,netlist\ninl,tt\n"):
            with self.subTest(text=text), self.assertRaises(results.ResultsError):
                results.read_values(self.folder(text))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            results.read_values(Path(tempfile.mkdtemp()))


class PinTest(unittest.TestCase):
    def write(self, text):
        path = Path(tempfile.mkdtemp()) / "pins.csv"
        path.write_text(text)
        return path

    def test_known_table(self):
        path = self.write('pin,kind,range,use\nVREF,analog input,"0.70 V, 50 ohm source",reference\n')
        self.assertEqual(results.pin_table(path).split("\n")[2], "| VREF | analog input | 0.70 V, 50 ohm source | reference |")

    def test_garbled_pins_fail(self):
        for text in ("pin,kind,range\nVREF,analog input,0.70 V\n", "pin,kind,range,use\nVREF,analog input,,reference\n",
                     "pin,kind,range,use\nVREF,analog input,0.70 V,reference,extra\n", "pin,kind,range,use\n"):
            with self.subTest(text=text), self.assertRaises(results.ResultsError):
                results.pin_table(self.write(text))


class TimingTest(unittest.TestCase):
    def sequencer(self, *replacements):
        text = (ROOT / "logic" / "sequencer.sv").read_text()
        for old, new in replacements:
            self.assertIn(old, text)
            text = text.replace(old, new)
        path = Path(tempfile.mkdtemp()) / "sequencer.sv"
        path.write_text(text)
        return path

    def test_sequencer_phases(self):
        lines = results.timing_tables(ROOT / "logic" / "sequencer.sv").split("\n")
        self.assertEqual(lines[0], "| Switch | Normal (1050 cycles) | Test inject (80 cycles) | Test force (80 cycles) "
                                   "| Standby and wake (1050 cycles) |")
        self.assertIn("| S_rst | 22 to 26, 1043 to 1048 | 22 to 26 | open | open |", lines)
        self.assertIn("| S_g1, Cint2 to the integrator output | closed in low gain | closed in low gain | closed in low gain "
                      "| open |", lines)
        self.assertIn("| S_g2, Cint2 to Vref | closed in high gain | closed in high gain | closed in high gain | closed |", lines)
        self.assertIn("| Bias | on | on | on | off in standby, on in the wake frames |", lines)
        self.assertIn("| integration | cycle 27 to 1042, 1000 us between the samples | cycle 27 to 77, 50 us | none | none |", lines)
        self.assertIn("| V_S held on OUT | cycle 1042 to cycle 22 of the next frame | none | none | none |", lines)
        self.assertIn("| integrator cleared after V_S | cycles 1043 to 1048, before the next auto-zero | none | none | none |", lines)
        self.assertIn("| into low gain (GAIN 1), after high gain, standby, wake or RST_N low | S_g2 opens | S_g1 closed |", lines)
        self.assertIn("| standby | 11 | reset state, 1050 cycles, SYNC in cycle 0 | off |", lines)
        self.assertIn("| wake, 2 frames (2.1 ms) | other than 11, after a standby frame; 11 returns to standby "
                      "| reset state, 1050 cycles each, SYNC in cycle 0 | on |", lines)

    def test_other_values_move_the_table(self):
        path = self.sequencer(("11'd1041;", "11'd1031;"), ("11'd1043;", "11'd1040;"), ("11'd1048;", "11'd1045;"),
                              ("WAKE_FRAMES = 2'd2;", "WAKE_FRAMES = 2'd3;"))
        table = results.timing_tables(path)
        self.assertIn("1002 to 1031 (V_S)", table)
        self.assertIn("cycle 27 to 1032, 990 us between the samples", table)
        self.assertIn("| S_rst | 22 to 26, 1040 to 1045 |", table)
        self.assertIn("| wake, 3 frames (3.15 ms) |", table)

    def test_missing_phase_fails(self):
        for old, new in (("SH_TEST_LAST", "SH_TEST_END"), ("CLEAR_LAST ", "CLEAR_END "), ("WAKE_FRAMES = 2'd2", "WAKE_FRAMES = 2'b10")):
            with self.subTest(old=old), self.assertRaises(results.ResultsError):
                results.timing_tables(self.sequencer((old, new)))

    def test_second_reset_window_outside_its_place_fails(self):
        # S_rst closing on the edge that holds V_S, reversed, or running to the frame's last cycle
        for first, last in (("11'd1042", "11'd1048"), ("11'd1046", "11'd1044"), ("11'd1043", "11'd1049")):
            with self.subTest(first=first, last=last), self.assertRaises(results.ResultsError):
                results.timing_tables(self.sequencer(("11'd1043;", f"{first};"), ("11'd1048;", f"{last};")))

    def test_change_of_range_outside_auto_zero_fails(self):
        with self.assertRaises(results.ResultsError):
            results.timing_tables(self.sequencer(("AZ_LAST       = 11'd19;", "AZ_LAST       = 11'd0;")))


class DocumentsTest(unittest.TestCase):
    """The README's and the datasheet's pin tables and the datasheet's timing are as generated now."""

    def setUp(self):
        cwd = os.getcwd()
        os.chdir(ROOT)
        self.addCleanup(os.chdir, cwd)

    def test_pin_tables(self):
        pins = results.pin_table()
        for path in ("README.md", "doc/datasheet.md"):
            with self.subTest(path=path):
                self.assertEqual(results.between(Path(path).read_text(), results.PINS, path), pins)

    def test_timing_tables(self):
        sheet = Path("doc/datasheet.md").read_text()
        self.assertEqual(results.between(sheet, results.TIMING, "doc/datasheet.md"), results.timing_tables())


if __name__ == "__main__":
    unittest.main()
