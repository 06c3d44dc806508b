"""Figures of the test-mode bench: the tester's Cint of each gain range and follower gain against the bench's own references."""
import os
import sys
from pathlib import Path

import numpy as np

from . import tester

RESISTANCE = 150e6          # bench resistor on TIN
CYCLE = 1e-6
FRAME = 80                  # cycles of a test frame
COLUMNS = ("time", "sync", "mode0", "mode1", "gain", "out", "tin_level", "vref", "sum", "ctia", "hold",
           "i_test", "i_detector")
INJECT_SAMPLES = [47 + 2 * n for n in range(15)]      # tester samples, cycles from frame start
FORCE_SAMPLES = [9.75 + 10 * n for n in range(7)]     # one a Vref level, 2.5 cycles before the next step
FORCE_LEVELS = [0.70 + 0.10 * n for n in range(7)]

# FORCE SAMPLE CHECKS
LEVEL_TOLERANCE = 5e-3      # sampled Vref against its nominal level, V
FLAT_BEFORE = 2e-6          # Vref must hold this long before a sample
FLAT_AFTER = 1e-6           # and this long after it
FLAT_LIMIT = 1e-3           # peak to peak of Vref over that span, V
SETTLE_SPAN = 1e-6
SETTLE_LIMIT = 0.1e-3       # change of OUT over the last microsecond, V


def load(path):
    text = Path(path).read_text()
    lines = [line for line in text.split("\n") if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: a column name repeats")
    if len(lines) < 101:
        raise ValueError(f"{path}: {len(lines) - 1} rows, expected a transient")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})") from None
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} values a row under {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")
    wave = {name: data[:, column] for column, name in enumerate(names)}
    if np.any(np.diff(wave["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return wave


def frame_starts(wave):
    sync = wave["sync"]
    high = sync > 0.5 * sync.max()
    edges = np.flatnonzero(~high[:-1] & high[1:]) + 1
    return wave["time"][edges]


def at(wave, name, times):
    return np.interp(times, wave["time"], wave[name])


def span(wave, name, start, stop):
    keep = (wave["time"] >= start) & (wave["time"] <= stop)
    values = np.concatenate([wave[name][keep], at(wave, name, [start, stop])])
    return values.max() - values.min()


def window_slope(wave, x_name, y_name, start, stop):
    keep = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(keep) < 3:
        raise ValueError(f"fewer than 3 points between {start:.6g} and {stop:.6g} s")
    return np.polyfit(wave[x_name][keep], wave[y_name][keep], 1)[0]


def check_force_samples(wave, times):
    levels = at(wave, "vref", times)
    for time, level, nominal in zip(times, levels, FORCE_LEVELS):
        if abs(level - nominal) > LEVEL_TOLERANCE:
            raise ValueError(f"force sample at {time:.6g} s reads Vref {level:.4f} V, expected {nominal:.2f} V")
        if span(wave, "vref", time - FLAT_BEFORE, time + FLAT_AFTER) > FLAT_LIMIT:
            raise ValueError(f"force sample at {time:.6g} s is too near a Vref step")
        settling = abs(at(wave, "out", time) - at(wave, "out", time - SETTLE_SPAN))
        if settling > SETTLE_LIMIT:
            raise ValueError(f"OUT still moves {settling * 1e3:.3g} mV a microsecond before the force sample at {time:.6g} s")


def figures(wave, folder=None):
    # Charge through the feedback: the bench ammeter's, less what Cj, Rj and the pad gave
    # up, so charge still settling into the summing node is left out. Caz passes on only
    # what INM's own capacitance takes as INM follows the output over the gain, well under
    # 1 fA in the fit window.
    feedback = wave["i_test"] + wave["i_detector"]
    q_feedback = np.concatenate([[0.0], np.cumsum(np.diff(wave["time"]) * 0.5 * (feedback[1:] + feedback[:-1]))])
    wave = dict(wave, q_feedback=q_feedback)

    # TESTER RECORDS
    # An inject frame's range is the GAIN pin's level at its start, where the sequencer reads it
    force_lines = []
    inject = {"high": ([], []), "low": ([], [])}     # range: (record lines, (start, first, last sample))
    force = []
    logic_high = 0.5 * wave["sync"].max()
    for start in frame_starts(wave):
        if start + FRAME * CYCLE > wave["time"][-1]:
            continue
        mode0, mode1 = at(wave, "mode0", start) > logic_high, at(wave, "mode1", start) > logic_high
        if mode0 and not mode1:
            lines, frames = inject["low" if at(wave, "gain", start) > logic_high else "high"]
            times = start + np.array(INJECT_SAMPLES) * CYCLE
            step = float(np.mean(at(wave, "tin_level", times) - at(wave, "vref", times)))
            lines += [f"inject,{step:.6g},{time - start:.9g},{out:.9g}" for time, out in zip(times, at(wave, "out", times))]
            frames.append((start, times[0], times[-1]))
        elif mode1 and not mode0:
            times = start + np.array(FORCE_SAMPLES) * CYCLE
            check_force_samples(wave, times)
            force_lines += [f"force,{vref:.9g},,{out:.9g}"
                            for vref, out in zip(at(wave, "vref", times), at(wave, "out", times))]
            force.append(start)
    high, low = (len(inject[name][1]) for name in ("high", "low"))
    if high != 3 or low != 3 or len(force) != 1:
        raise ValueError(f"expected three inject frames in each gain range and a force frame, found {high} in high "
                         f"gain, {low} in low gain and {len(force)} force frame(s)")

    # one file a range, as the tester reads it (--range), the force records in both
    header = ["record,level_v,time_s,out_v"]
    files = {"high": header + inject["high"][0] + force_lines, "low": header + force_lines + inject["low"][0]}
    if folder is not None:
        for name, file in (("high", "tester_records.csv"), ("low", "tester_records_low.csv")):
            Path(folder, file).write_text("\n".join(files[name]) + "\n")

    records = {name: tester.parse_records(lines) for name, lines in files.items()}
    gain = tester.follower_gain(*records["high"].force_levels())
    cint = {name: tester.cint_from_ramps(records[name].inject_steps(), gain, RESISTANCE) for name in files}

    # BENCH REFERENCES
    cint_ref = {name: np.mean([window_slope(wave, "ctia", "q_feedback", first, last)
                               for _, first, last in inject[name][1]]) for name in files}
    gain_ref = np.mean([window_slope(wave, "hold", "out", first, last) for _, first, last in inject["high"][1]])
    for name, value in cint_ref.items():
        if not value > 0:
            raise ValueError(f"reference Cint of the {name} range came out non-positive ({value:.4g} F)")
    if not gain_ref > 0:
        raise ValueError(f"reference gain came out non-positive ({gain_ref:.4g})")

    return {
        "cint_ff": cint["high"] * 1e15,
        "cint_reference_ff": cint_ref["high"] * 1e15,
        "gain": gain,
        "gain_reference": gain_ref,
        "cint_error_pct": 100 * abs(cint["high"] - cint_ref["high"]) / cint_ref["high"],
        "gain_error_pct": 100 * abs(gain - gain_ref) / gain_ref,
        "cint_low_ff": cint["low"] * 1e15,
        "cint_low_reference_ff": cint_ref["low"] * 1e15,
        "cint_low_error_pct": 100 * abs(cint["low"] - cint_ref["low"]) / cint_ref["low"],
    }


def main(folder):
    results = figures(load(Path(folder) / "testmode.dat"), folder)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except (OSError, ValueError) as error:
        sys.exit(f"testmode: {error}")
