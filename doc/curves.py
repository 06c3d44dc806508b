"""Draw the datasheet's curves from the waveforms and logs of a `signoff run` of signoff/elkray.toml."""
import csv
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
INL_CURRENTS_PA = (0, 3, 6, 9, 12)
INL_LOW_CURRENTS_PA = (0, 15, 30, 45, 60)
# each range's currents and the names of its OUT samples (reset, signal) and follower gain in the inl run log
INL_RANGES = {
    "high": (INL_CURRENTS_PA, "vr", "vs", "gain"),
    "low": (INL_LOW_CURRENTS_PA, "lr", "ls", "gain_low"),
}
FULL_SWING = 0.6            # V at the integrator, the INL row's reference
MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
NOISE_TERMS = ("az_sample_mv", "integration_mv", "follower_mv", "flicker_cross_mv", "junction_mv")


class CurveError(ValueError):
    pass


# READING

def read_measures(path):
    """Every 'name = value' line of an ngspice log or a post script's output; a name seen twice is an error."""
    measures = {}
    for line in Path(path).read_text(errors="replace").split("\n"):
        match = MEASURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise CurveError(f"{path}: {name} = {text} is no number") from None
        if name in measures and measures[name] != value:
            raise CurveError(f"{path}: {name} printed twice with different values")
        measures[name] = value
    return measures


def require(measures, names, where):
    missing = [name for name in names if name not in measures]
    if missing:
        raise CurveError(f"{where}: no {', '.join(missing)}")
    return [measures[name] for name in names]


def read_wave(path):
    lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise CurveError(f"{path}: no waveform")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise CurveError(f"{path}: unreadable row ({error})") from None
    if data.shape[1] != len(names):
        raise CurveError(f"{path}: {data.shape[1]} values a row under {len(names)} names")
    return {name: data[:, column] for column, name in enumerate(names)}


def read_records(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise CurveError(f"{path}: no tester records")
    return rows


# INL

def inl_residuals(measures, where="inl", gain_range="high"):
    """Distance of each CDS swing of a range from the line through its first and last swings,
    in percent of that range's follower gain x 0.6 V."""
    if gain_range not in INL_RANGES:
        raise CurveError(f"{where}: no range {gain_range!r}")
    currents, reset_name, signal_name, gain_name = INL_RANGES[gain_range]
    swings = []
    for current in currents:
        reset, signal = require(measures, (f"{reset_name}{current}", f"{signal_name}{current}"), where)
        swings.append(signal - reset)
    (gain,) = require(measures, (gain_name,), where)
    if not gain > 0:
        raise CurveError(f"{where}: follower gain {gain_name} = {gain:g} is not positive")
    swings = np.array(swings)
    share = np.array(currents) / currents[-1]
    line = swings[0] + share * (swings[-1] - swings[0])
    return 100 * (swings - line) / (gain * FULL_SWING)


# PLOTS

def plot_frame(run, target, plt, frame=Path("spec") / "power" / "tt" / "frame.dat"):
    wave = read_wave(run / frame)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.plot(wave["time"] * 1e6, wave["ctia"], label="integrator output")
    axes.plot(wave["time"] * 1e6, wave["out"], label="OUT")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("One frame at 5 pA with the detector, tt")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    finish(figure, target)


def plot_inl(run, target, plt):
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=True)
    for axes, gain_range in zip(panels, ("high", "low")):
        currents = INL_RANGES[gain_range][0]
        for corner in CORNERS:
            log = run / "spec" / "inl" / corner / "run.log"
            residuals = inl_residuals(read_measures(log), str(log), gain_range)
            axes.plot(currents, residuals, marker="o", label=corner)
        axes.axhline(0.3, color="grey", linestyle="--", linewidth=0.8)
        axes.axhline(-0.3, color="grey", linestyle="--", linewidth=0.8)
        axes.set_xlabel("photocurrent (pA)")
        axes.set_title(f"{gain_range.capitalize()} gain, {currents[0]} to {currents[-1]} pA")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("residual (% of 0.6 V)")
    panels[0].legend(fontsize=8)
    figure.suptitle("INL: CDS swing against the end-point line", fontsize=11)
    finish(figure, target)


def plot_testmode(run, target, plt):
    rows = read_records(run / "spec" / "testmode" / "tt" / "tester_records.csv")
    figure, (ramps, sweep) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)

    steps = sorted({float(row["level_v"]) for row in rows if row["record"] == "inject"}, reverse=True)
    for step in steps:
        samples = [(float(row["time_s"]), float(row["out_v"])) for row in rows
                   if row["record"] == "inject" and float(row["level_v"]) == step]
        time, out = np.array(samples).T
        ramps.plot(time * 1e6, out, marker=".", label=f"TIN at Vref {1e3 * step:+.0f} mV")
    ramps.set_xlabel("time from frame start (us)")
    ramps.set_ylabel("OUT (V)")
    ramps.set_title("Test inject, 150 MOhm pad resistor")
    ramps.grid(alpha=0.3)
    ramps.legend(fontsize=8)

    force = np.array([(float(row["level_v"]), float(row["out_v"])) for row in rows if row["record"] == "force"])
    if len(force) < 3:
        raise CurveError("testmode: fewer than three force records")
    slope, offset = np.polyfit(force[:, 0], force[:, 1], 1)
    sweep.plot(force[:, 0], force[:, 1], "o", label="samples")
    sweep.plot(force[:, 0], slope * force[:, 0] + offset, "-", label=f"fit, gain {slope:.4f}")
    sweep.set_xlabel("Vref (V)")
    sweep.set_ylabel("OUT (V)")
    sweep.set_title("Test force, Vref sweep")
    sweep.grid(alpha=0.3)
    sweep.legend(fontsize=8)
    finish(figure, target)


def noise_terms(measures, where):
    values = require(measures, NOISE_TERMS + ("noise_mv",), where)
    return dict(zip(NOISE_TERMS + ("noise_mv",), values))


def plot_noise(run, target, plt, bench="model", log="command.log"):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    width = 0.8 / len(NOISE_TERMS + ("noise_mv",))
    for index, name in enumerate(NOISE_TERMS + ("noise_mv",)):
        values = []
        for corner in CORNERS:
            path = run / "spec" / bench / corner / log
            values.append(noise_terms(read_measures(path), str(path))[name])
        positions = np.arange(len(CORNERS)) + (index - len(NOISE_TERMS) / 2) * width
        axes.bar(positions, values, width, label="total" if name == "noise_mv" else name.removesuffix("_mv").replace("_", " "))
    axes.axhline(2.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(np.arange(len(CORNERS)), CORNERS)
    axes.set_ylabel("mV rms at OUT")
    axes.set_title("Noise after CDS by term (.noise estimate plus sampled kT/C)")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=7, ncol=3)
    finish(figure, target)


def finish(figure, target):
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target}")


def main(run, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, folder = Path(run), Path(folder)
    plot_frame(run, folder / "curve_frame.png", plt)
    plot_inl(run, folder / "curve_inl.png", plt)
    plot_testmode(run, folder / "curve_testmode.png", plt)
    plot_noise(run, folder / "curve_noise.png", plt)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: curves.py SIGNOFF_RUN_FOLDER OUTPUT_FOLDER")
    try:
        main(*sys.argv[1:])
    except (OSError, CurveError) as error:
        sys.exit(f"curves: {error}")
