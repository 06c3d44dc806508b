"""Turn the logs of the runs outside CI (build/sweeps) into doc/sweeps.md."""
import csv
import math
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<figures>.+)$")

# SETTLING
# The settling bench (make settling) runs frames at 5 pA after an event, each scenario from
# the same power-up. The event's own frames come first in the log (event_frames): none after
# power-up, the standby frame and the wake frames, or the overload frame. A frame after the
# event is timed by its end from the origin, after which origin_frames of the event's own
# frames still run (the wake frames, after the frame start that ends standby).
Scenario = namedtuple("Scenario", "title event_frames origin origin_frames")
SCENARIOS = {
    0: Scenario("After power-up", 0, "RST_N rises", 0),
    1: Scenario("After waking from standby", 3, "the frame start that ends standby", 2),
    2: Scenario("After an overload frame", 1, "the overload frame ends", 0),
}
SETTLING_LOG = re.compile(r"^settling_(?P<corner>\w+?)_scenario(?P<scenario>\d+)$")
SETTLING_WHERE = re.compile(r"scenario[_=]?(?P<value>[-+0-9.eE]+)")
CUT_SHORT = re.compile(r"\sand \d+ more$")          # signoff prints the first 30 figures of a run
FRAME_FIGURE = re.compile(r"^frame(?P<number>\d+)_(?P<unit>mv|pct)$")
SETTLED_PCT = 0.05
FRAME_MS = 1.05         # 1050 cycles of the 1 MHz clock
NEAR_ZERO = 0.25        # of the last frame's swing: a frame with no samples reads below, a 5 pA frame above


class SweepError(ValueError):
    pass


def read_figures(path):
    """The figures that signoff sim printed on the first line of a run's log, and its row verdicts."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise SweepError(f"{path}: empty log")
    verdicts = [line for line in lines if line.startswith("row ")]
    match = FIGURES.match(lines[0])
    if not match:
        raise SweepError(f"{path}: no figure line: {lines[0][:120]!r}")
    # A run that failed prints its error where the figures stand and leaves a row with no
    # value; a run whose figures stand keeps them even when one of its rows gave no value.
    figures = {}
    for item in match["figures"].split(", "):
        name, separator, value = item.partition("=")
        if not separator:
            if any("gave no value" in line for line in verdicts):
                return match["bench"], match["where"], {}, verdicts
            raise SweepError(f"{path}: garbled figure {item!r}")
        figures[name.strip()] = value.strip()
    return match["bench"], match["where"], figures, verdicts


def sample_values(path, row):
    """Per-sample values of one row from a run's spec/values.csv, by sample number."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] != row:
                continue
            sample = re.search(r"sample (\d+)", record["where"])
            if not sample:
                raise SweepError(f"{path}: row {row} without a sample number: {record['where']!r}")
            value = float(record["value"])
            if not math.isfinite(value):
                raise SweepError(f"{path}: non-finite value in sample {sample[1]}")
            values[int(sample[1])] = value
    if len(values) < 2:
        raise SweepError(f"{path}: fewer than two samples of {row}")
    return values


def distribution(values):
    numbers = list(values.values())
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))
    worst_sample = max(values, key=lambda sample: abs(values[sample]))
    return {"count": len(numbers), "mean": mean, "sigma": sigma,
            "worst": values[worst_sample], "worst_sample": worst_sample}


def run_commit(log):
    """The commit that sweeps/run.sh recorded beside a run's log."""
    path = Path(log).with_suffix(".commit")
    if not path.is_file():
        raise SweepError(f"{path}: no record of the run's commit")
    text = path.read_text().strip()
    if not text or "\n" in text:
        raise SweepError(f"{path}: no single commit line")
    return text


def figure_table(logs):
    lines = ["| Run | Commit | Bench | Where | Figures | Rows |", "|---|---|---|---|---|---|"]
    for log in logs:
        bench, where, figures, verdicts = read_figures(log)
        text = ", ".join(f"{name} = {value}" for name, value in figures.items()) or "no figures"
        rows = "; ".join(verdict.removeprefix("row ") for verdict in verdicts) or "no row"
        lines.append(f"| {log.stem} | {run_commit(log)} | {bench} | {where} | {text} | {rows} |")
    return "\n".join(lines)


def mismatch_table(folder):
    lines = ["| Run | Commit | Samples | Row | Mean | Sigma | Worst | Worst sample |", "|---|---|---|---|---|---|---|---|"]
    for log in sorted(folder.glob("mismatch_*.txt")):
        values_csv = folder / log.stem / "spec" / "values.csv"
        for row in ("bias_error", "offset_before_az"):
            try:
                result = distribution(sample_values(values_csv, row))
            except SweepError:
                if row == "bias_error":
                    raise
                continue
            lines.append(f"| {log.stem} | {run_commit(log)} | {result['count']} | {row} | {result['mean']:.4g} | {result['sigma']:.4g} "
                         f"| {result['worst']:.4g} | {result['worst_sample']} |")
    return "\n".join(lines)


def rounding(value):
    """The most that signoff's printing of a figure, to five significant digits, can have moved it."""
    return 0.0 if value == 0 else 0.5 * 10.0 ** (math.floor(math.log10(abs(value))) - 4)


def read_settling(path):
    """A settling run's scenario and corner, and its frames in order as (mV text, % text, mV, %)."""
    path = Path(path)
    name = SETTLING_LOG.match(path.stem)
    if not name:
        raise SweepError(f"{path}: not a settling run's log (settling_CORNER_scenarioN.txt)")
    scenario = int(name["scenario"])
    if scenario not in SCENARIOS:
        raise SweepError(f"{path}: no scenario {scenario} in the settling bench")
    bench, where, figures, _ = read_figures(path)
    if bench != "settling":
        raise SweepError(f"{path}: a run of bench {bench}, not settling")
    named = SETTLING_WHERE.search(where)
    try:
        same = named is not None and float(named["value"]) == scenario
    except ValueError:
        same = False
    if not same:
        raise SweepError(f"{path}: the run's parameters {where!r} do not name scenario {scenario}")
    texts = {}
    for figure, value in figures.items():
        if CUT_SHORT.search(value):
            raise SweepError(f"{path}: the figure line ends in {value!r}, so frames may be missing from it")
        match = FRAME_FIGURE.match(figure)
        if match:
            texts[(int(match["number"]), match["unit"])] = value
    count = max((number for number, _ in texts), default=0)
    if count == 0:
        raise SweepError(f"{path}: no frame figures")
    frames = []
    for number in range(1, count + 1):
        if (number, "mv") not in texts or (number, "pct") not in texts:
            raise SweepError(f"{path}: frame {number} of {count} has no frame{number}_mv or frame{number}_pct")
        mv_text, pct_text = texts[(number, "mv")], texts[(number, "pct")]
        try:
            mv, pct = float(mv_text), float(pct_text)
        except ValueError:
            raise SweepError(f"{path}: frame {number}: {mv_text!r} or {pct_text!r} is no number") from None
        if not (math.isfinite(mv) and math.isfinite(pct)):
            raise SweepError(f"{path}: frame {number}: non-finite figure")
        frames.append((mv_text, pct_text, mv, pct))
    check_settling(path, scenario, frames)
    return scenario, name["corner"], frames


def check_settling(path, scenario, frames):
    """The frames must be what the table says: each difference from the last frame as its swings
    give it within their printing, the event's frames where the scenario puts them, and at least
    two frames at 5 pA after them."""
    event = SCENARIOS[scenario].event_frames
    if len(frames) < event + 2:
        raise SweepError(f"{path}: {len(frames)} frames, fewer than two after the event's {event}")
    last_text, _, last, _ = frames[-1]
    if last <= 0:
        raise SweepError(f"{path}: the last frame's swing {last_text} mV is not positive")
    for number, (mv_text, pct_text, mv, pct) in enumerate(frames, 1):
        difference = 100 * (mv - last) / last
        room = 100 * (rounding(mv) + rounding(last) * abs(mv) / last) / last + rounding(pct)
        if abs(pct - difference) > 1.01 * room + 1e-12:
            raise SweepError(f"{path}: frame {number} reads {pct_text} % from the last frame, "
                             f"but its swing {mv_text} mV gives {difference:.4g} %")
        if number <= event and scenario == 1 and abs(mv) >= NEAR_ZERO * last:
            raise SweepError(f"{path}: standby or wake frame {number} reads {mv_text} mV, not near zero")
        if number <= event and scenario == 2 and mv <= last:
            raise SweepError(f"{path}: overload frame {number} reads {mv_text} mV, no more than the last frame")
        if number > event and abs(mv) < NEAR_ZERO * last:
            raise SweepError(f"{path}: frame {number}, after the event, reads {mv_text} mV, near zero")


def settled_from(differences):
    """The first frame, counted from 1, from which every frame agrees with the last within
    SETTLED_PCT; None when only the last frame, the reference itself, does."""
    first = len(differences)
    while first > 1 and abs(differences[first - 2]) <= SETTLED_PCT:
        first -= 1
    return None if first == len(differences) else first


def spoken(items):
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def settling_section(logs):
    """The settling table, one row for each frame after the event and one column for each
    scenario, and for each scenario the frame from which its swing agrees with the last frame."""
    runs = {}
    corners = set()
    for log in logs:
        scenario, corner, frames = read_settling(log)
        if scenario in runs:
            raise SweepError(f"two settling runs of scenario {scenario}: {runs[scenario][0]} and {log}")
        runs[scenario] = (log, frames)
        corners.add(corner)
    missing = [str(scenario) for scenario in SCENARIOS if scenario not in runs]
    if missing:
        raise SweepError(f"no settling run of scenario {', '.join(missing)}")
    if len(corners) != 1:
        raise SweepError(f"settling runs at more than one corner: {', '.join(sorted(corners))}")
    after = {scenario: frames[SCENARIOS[scenario].event_frames:] for scenario, (_, frames) in runs.items()}
    standby = runs[1][1][:SCENARIOS[1].event_frames]
    overload = runs[2][1][:SCENARIOS[2].event_frames]
    commits = sorted({run_commit(log) for log, _ in runs.values()})
    text = [f"Frames at 5 pA at {corners.pop()} (`make settling`, at {' and '.join(commits)}), each scenario from the same power-up: "
            "after power-up, after waking from standby and after an overload frame.",
            "Frame n is the nth frame at 5 pA after the event's own frames, which come first in the run: "
            f"a standby frame and {len(standby) - 1} wake frames, reading {spoken([frame[0] for frame in standby])} mV, "
            f"or the overload frame, reading {spoken([frame[0] for frame in overload])} mV.",
            "Each cell gives the frame's CDS swing and its difference from the last frame of its run.", "",
            "| Frame | " + " | ".join(SCENARIOS[scenario].title for scenario in SCENARIOS) + " |",
            "|---|" + "---|" * len(SCENARIOS)]
    for row in range(max(len(frames) for frames in after.values())):
        cells = [f"{after[scenario][row][0]} mV, {after[scenario][row][1]} %" if row < len(after[scenario]) else "none"
                 for scenario in SCENARIOS]
        text.append(f"| {row + 1} | " + " | ".join(cells) + " |")
    text.append("")
    for scenario, (title, _, origin, origin_frames) in SCENARIOS.items():
        frames = after[scenario]
        first = settled_from([frame[3] for frame in frames])
        if first is None:
            text.append(f"{title}, no frame before the last (frame {len(frames)}) agrees with it within {SETTLED_PCT:g} %, "
                        f"so the run does not show the swing settled.")
        else:
            time_ms = round((origin_frames + first) * FRAME_MS, 3)
            text.append(f"{title}, every frame from frame {first} on agrees with the last (frame {len(frames)}) "
                        f"within {SETTLED_PCT:g} %; frame {first} ends {time_ms:g} ms after {origin}.")
    return "\n".join(text)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"git: {error}")
    return head + (" with uncommitted changes" if dirty else "")


def main(folder, target):
    folder = Path(folder)
    sections = {
        "Crossings": sorted(folder.glob("crossing_*.txt")),
        "Two frames": sorted(folder.glob("two_frames_*.txt")),
        "Power-up": sorted(folder.glob("powerup_*.txt")),
        "Gmin": sorted(folder.glob("gmin_*.txt")) + sorted(folder.glob("base_*.txt")),
    }
    settling = sorted(folder.glob("settling_*.txt"))
    missing = [name for name, logs in sections.items() if not logs] + ([] if list(folder.glob("mismatch_*.txt")) else ["Mismatch"])
    missing += [] if settling else ["Settling"]
    if missing:
        raise SweepError(f"{folder}: no runs for {', '.join(missing)}")
    text = [f"<!-- generated by sweeps/table.py at {commit()} from build/sweeps, the runs of `make sweeps` -->",
            "# Runs outside CI", "",
            "Each table below is generated from the logs of `make sweeps`, which runs the benches through `signoff sim` on sweeps/sweeps.toml.",
            "Nothing here is judged by signoff; the rows that matter are discussed in the design notes.",
            "Each run names the commit that it simulated, which sweeps/run.sh records beside its log.", ""]
    for name, logs in sections.items():
        text += [f"## {name}", "", figure_table(logs), ""]
    text += ["## Mismatch", "", mismatch_table(folder), ""]
    text += ["## Settling", "", settling_section(settling), ""]
    Path(target).write_text("\n".join(text))
    print(f"wrote {target}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (OSError, SweepError, TypeError) as error:
        sys.exit(f"sweeps: {error}")
