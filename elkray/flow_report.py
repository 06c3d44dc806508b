import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

SECTION = re.compile(r"^corner (\S+) (setup|hold)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATION = re.compile(r"^violation type:")


class FlowReportError(Exception):
    pass


def read_slacks(text):
    """Worst slack of each corner and check, in ns, from the per-corner report_checks sections."""
    sections = {}
    key = None
    for line in text.splitlines():
        header = SECTION.match(line)
        if header:
            key = (header.group(1), header.group(2))
            if key in sections:
                raise FlowReportError(f"section '{line.strip()}' appears twice")
            sections[key] = []
            continue
        if key is None:
            continue
        if "slack" in line:
            sections[key].append(parse_slack(line, key))

    slacks = {}
    for corner in CORNERS:
        for check in CHECKS:
            key = (corner, check)
            if key not in sections:
                raise FlowReportError(f"no section for {check} at the {corner} corner")
            if not sections[key]:
                raise FlowReportError(f"no slack in the {check} section of the {corner} corner")
            slacks[key] = min(sections[key])
    return slacks


def parse_slack(line, key):
    match = SLACK.match(line)
    if not match:
        raise FlowReportError(f"unreadable slack line in {key[0]} {key[1]}: {line.strip()!r}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise FlowReportError(f"unreadable slack {match.group(1)!r} in {key[0]} {key[1]}") from None
    if not math.isfinite(value):
        raise FlowReportError(f"slack {match.group(1)} in {key[0]} {key[1]} is not a number")

    # the verdict guards against a number cut or mangled on its way into the report
    if (match.group(2) == "MET") != (value >= 0):
        raise FlowReportError(f"slack {value} in {key[0]} {key[1]} disagrees with its verdict {match.group(2)}")
    return value


def worst_slack(slacks, corner):
    return min(slacks[(corner, check)] for check in CHECKS)


def count_violations(text):
    """Violations in a check_drc report, which is empty when there are none."""
    count = 0
    for line in text.splitlines():
        if VIOLATION.match(line):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise FlowReportError(f"unexpected line in the DRC report: {line.strip()!r}")
    return count


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m elkray.flow_report CORNER_SLACK_REPORT DRC_REPORT", file=sys.stderr)
        return 2
    timing_path, drc_path = (Path(arg) for arg in argv)
    try:
        slacks = read_slacks(timing_path.read_text())
        violations = count_violations(drc_path.read_text())
    except (OSError, FlowReportError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {worst_slack(slacks, corner):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
