"""Figures of the test-mode bench: the tester's Cint and follower gain against the bench's own references."""
import os
import sys
from pathlib import Path

import numpy as np

from . import tester

RESISTANCE = 150e6          # bench resistor on TIN
CYCLE = 1e-6
INJECT_SAMPLES = [47 + 2 * n for n in range(15)]   # tester samples, cycles from frame start
FORCE_SAMPLES = [11 + 10 * n for n in range(7)]    # 9 us after each Vref step of the bench


def load(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 100:
        raise ValueError(f"{path}: expected {len(names)} columns and a transient, got {data.shape}")
    return {name: data[:, column] for column, name in enumerate(names)}


def frame_starts(wave):
    sync = wave["sync"]
    high = sync > 0.5 * sync.max()
    edges = np.flatnonzero(~high[:-1] & high[1:]) + 1
    return wave["time"][edges]


def at(wave, name, times):
    return np.interp(times, wave["time"], wave[name])


def window_slope(wave, x_name, y_name, start, stop):
    keep = (wave["time"] >= start) & (wave["time"] <= stop)
    return np.polyfit(wave[x_name][keep], wave[y_name][keep], 1)[0]


def main(folder):
    wave = load(Path(folder) / "testmode.dat")
    # Charge through the feedback: the bench ammeter's, less what Cj, Rj, the pad and
    # Caz gave up, so charge still settling into the summing node is left out
    feedback = wave["i_test"] + wave["i_detector"] + wave["i_caz"]
    wave["q_feedback"] = np.concatenate([[0.0], np.cumsum(np.diff(wave["time"]) * 0.5 * (feedback[1:] + feedback[:-1]))])

    # TESTER RECORDS
    lines = ["record,level_v,time_s,out_v"]
    inject, force = [], []
    for start in frame_starts(wave):
        if start + 80 * CYCLE > wave["time"][-1]:
            continue
        mode0, mode1 = at(wave, "mode0", start) > 0.5 * wave["sync"].max(), at(wave, "mode1", start) > 0.5 * wave["sync"].max()
        if mode0 and not mode1:
            times = start + np.array(INJECT_SAMPLES) * CYCLE
            step = float(np.mean(at(wave, "tin_level", times) - at(wave, "vref", times)))
            lines += [f"inject,{step:.6g},{time - start:.9g},{out:.9g}" for time, out in zip(times, at(wave, "out", times))]
            inject.append((start, times[0], times[-1]))
        elif mode1 and not mode0:
            times = start + np.array(FORCE_SAMPLES) * CYCLE
            lines += [f"force,{vref:.9g},,{out:.9g}" for vref, out in zip(at(wave, "vref", times), at(wave, "out", times))]
            force.append(start)
    if len(inject) < 3 or not force:
        raise ValueError(f"expected three inject frames and a force frame, found {len(inject)} and {len(force)}")
    Path(folder, "tester_records.csv").write_text("\n".join(lines) + "\n")

    records = tester.parse_records(lines)
    gain = tester.follower_gain(*records.force_levels())
    cint = tester.cint_from_ramps(records.inject_steps(), gain, RESISTANCE)

    # BENCH REFERENCES
    cint_ref = np.mean([window_slope(wave, "ctia", "q_feedback", first, last) for _, first, last in inject])
    gain_ref = np.mean([window_slope(wave, "hold", "out", first, last) for _, first, last in inject])

    print(f"cint_ff = {cint * 1e15:.5g}")
    print(f"cint_reference_ff = {cint_ref * 1e15:.5g}")
    print(f"gain = {gain:.6g}")
    print(f"gain_reference = {gain_ref:.6g}")
    print(f"cint_error_pct = {100 * abs(cint - cint_ref) / cint_ref:.4g}")
    print(f"gain_error_pct = {100 * abs(gain - gain_ref) / gain_ref:.4g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."))
    except (OSError, ValueError) as error:
        sys.exit(f"testmode: {error}")
