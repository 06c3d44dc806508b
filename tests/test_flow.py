import contextlib
import io
import tempfile
import unittest
from pathlib import Path

from elkray import flow_report
from elkray.flow_report import FlowReportError, count_violations, read_slacks, worst_slack


def path_text(slack):
    verdict = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: cycle[3]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: cycle[4]$_DFF_PN0_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min
Corner: x

  Delay    Time   Description
---------------------------------------------------------
   0.000   0.000   clock clk (rise edge)
   0.312   0.312 ^ cycle[3]$_DFF_PN0_/CLK (sky130_fd_sc_hd__dfrtp_1)
---------------------------------------------------------
           0.512   data arrival time
---------------------------------------------------------
{slack:9.3f}   slack ({verdict})

"""


def timing_text(slacks):
    """A report in flow/report.tcl's layout; slacks maps (corner, check) to a list of path slacks."""
    parts = []
    for (corner, check), values in slacks.items():
        parts.append(f"corner {corner} {check}\n")
        parts.extend(path_text(value) for value in values)
    return "".join(parts)


KNOWN = {
    ("slow", "setup"): [797.231],
    ("slow", "hold"): [0.612],
    ("fast", "setup"): [799.104],
    ("fast", "hold"): [0.364],
}

DRC_TWO = """violation type: Short
\tsrcs: net:cycle\\[0\\] inst:cycle\\[0\\]$_DFF_PN0_
\tbbox = (19.0050, 43.9450) - (19.1750, 44.1150) on Layer li1
violation type: Metal Spacing
\tsrcs: net:next_cycle\\[10\\]
\tbbox = (42.1750, 11.9350) - (42.2950, 11.9850) on Layer li1
"""


class SlackTest(unittest.TestCase):

    def test_known_values(self):
        slacks = read_slacks(timing_text(KNOWN))
        self.assertEqual(slacks[("slow", "setup")], 797.231)
        self.assertEqual(slacks[("fast", "hold")], 0.364)
        self.assertEqual(worst_slack(slacks, "slow"), 0.612)
        self.assertEqual(worst_slack(slacks, "fast"), 0.364)

    def test_negative_slack_stays_negative(self):
        report = dict(KNOWN)
        report[("fast", "hold")] = [-0.042]
        self.assertEqual(worst_slack(read_slacks(timing_text(report)), "fast"), -0.042)

    def test_worst_of_setup_and_hold_in_either_order(self):
        report = dict(KNOWN)
        report[("slow", "setup")] = [-1.5]
        report[("slow", "hold")] = [0.2]
        self.assertEqual(worst_slack(read_slacks(timing_text(report)), "slow"), -1.5)
        report[("slow", "setup")] = [0.2]
        report[("slow", "hold")] = [-1.5]
        self.assertEqual(worst_slack(read_slacks(timing_text(report)), "slow"), -1.5)

    def test_worst_of_several_paths_in_either_order(self):
        for values in ([0.9, 0.3, 0.5], [0.3, 0.9, 0.5], [0.5, 0.9, 0.3]):
            report = dict(KNOWN)
            report[("fast", "hold")] = values
            self.assertEqual(read_slacks(timing_text(report))[("fast", "hold")], 0.3)

    def test_missing_section_fails(self):
        report = dict(KNOWN)
        del report[("fast", "setup")]
        with self.assertRaisesRegex(FlowReportError, "no section for setup at the fast corner"):
            read_slacks(timing_text(report))

    def test_section_without_paths_fails(self):
        text = timing_text(KNOWN).replace("corner slow hold\n", "corner slow hold\nNo paths found.\n")
        text = text.replace(path_text(0.612), "")
        with self.assertRaisesRegex(FlowReportError, "no slack in the hold section"):
            read_slacks(text)

    def test_garbled_number_fails(self):
        text = timing_text(KNOWN).replace("0.364   slack", "0.3.4   slack")
        with self.assertRaisesRegex(FlowReportError, "unreadable slack"):
            read_slacks(text)

    def test_sign_against_verdict_fails(self):
        text = timing_text(KNOWN).replace("0.364   slack (MET)", "-0.364   slack (MET)")
        with self.assertRaisesRegex(FlowReportError, "disagrees"):
            read_slacks(text)

    def test_unreadable_slack_line_fails(self):
        text = timing_text(KNOWN).replace("0.364   slack (MET)", "0.364   slack (MET) 12")
        with self.assertRaisesRegex(FlowReportError, "unreadable slack line"):
            read_slacks(text)


class ViolationTest(unittest.TestCase):

    def test_counts(self):
        self.assertEqual(count_violations(DRC_TWO), 2)
        self.assertEqual(count_violations(""), 0)

    def test_unknown_line_fails(self):
        with self.assertRaises(FlowReportError):
            count_violations("Segmentation fault\n" + DRC_TWO)


class MainTest(unittest.TestCase):

    def run_main(self, timing, drc):
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for name, text in (("corner_slack.rpt", timing), ("final_drc.rpt", drc)):
                if text is not None:
                    Path(folder, name).write_text(text)
                paths.append(str(Path(folder, name)))
            output, errors = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
                status = flow_report.main(paths)
        return status, output.getvalue()

    def test_prints_figures(self):
        report = dict(KNOWN)
        report[("slow", "hold")] = [-0.25]
        status, output = self.run_main(timing_text(report), DRC_TWO)
        self.assertEqual(status, 0)
        self.assertEqual(output, "violations = 2\nslack_slow_ns = -0.250\nslack_fast_ns = 0.364\n")

    def test_missing_report_fails(self):
        status, output = self.run_main(timing_text(KNOWN), None)
        self.assertEqual(status, 1)
        self.assertEqual(output, "")

    def test_broken_report_prints_nothing(self):
        report = dict(KNOWN)
        del report[("slow", "hold")]
        status, output = self.run_main(timing_text(report), "")
        self.assertEqual(status, 1)
        self.assertEqual(output, "")


if __name__ == "__main__":
    unittest.main()
