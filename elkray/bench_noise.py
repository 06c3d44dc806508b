import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model import AZ_OPEN, BOLTZMANN, DETECTOR_RESISTANCE, INTEGRATION, RESET_SAMPLE, SIGNAL_SAMPLE

# INTEGRATION GRID
# Below SPLIT the transfers are resolved point by point; above it their ripple (period
# near 1/INTEGRATION) is replaced by its mean, which moves no figure by more than 0.5 %.
SPLIT = 1000 / INTEGRATION
LINEAR_STEP = 1 / (64 * SIGNAL_SAMPLE)
LOG_POINTS = 400    # a decade
LATEST_START = 10.0
EARLIEST_STOP = 1e8
SUM_TOLERANCE = 1e-3
TAIL_TOLERANCE = 1e-2    # share of a term left above the sweep, for a one-pole roll-off

SPECTRA = {"sample": "noise_sample.dat", "track": "noise_track.dat", "held": "noise_held.dat"}
COPIES = ("xsample", "xtrack", "xheld")
SOURCE_KIND = re.compile(r"[._](1overf|thermal|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")


class NoiseError(ValueError):
    pass


@dataclass
class Spectrum:
    frequency: np.ndarray
    total: np.ndarray       # V^2/Hz
    sources: dict           # (device, kind): V^2/Hz


# READING

def read_spectrum(path):
    lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{path}: no spectrum")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise NoiseError(f"{path}:{number}: {len(fields)} fields against {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}:{number}: unreadable number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: non-finite values")
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError(f"{path}: frequency or onoise_spectrum column missing")

    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies not positive and rising")
    if frequency[0] > LATEST_START or frequency[-1] < EARLIEST_STOP:
        raise NoiseError(f"{path}: spectrum spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {LATEST_START:g} to {EARLIEST_STOP:g} Hz")

    # ngspice lists each device's sum beside its sources; keep the sources alone
    noise = [name for name in names if name.startswith("onoise") and name != "onoise_spectrum"]
    parents = {other[:index] for other in noise for index, letter in enumerate(other) if letter in "._"}
    leaves = [name for name in noise if name not in parents]
    if not leaves:
        raise NoiseError(f"{path}: no noise sources")
    sources = {}
    for name in leaves:
        density = data[:, names.index(name)]
        if np.any(density < 0):
            raise NoiseError(f"{path}: negative density in {name}")
        key = source_key(name)
        sources[key] = sources.get(key, 0) + density ** 2

    total = data[:, names.index("onoise_spectrum")] ** 2
    summed = sum(sources.values())
    if np.any(np.abs(summed - total) > SUM_TOLERANCE * total):
        raise NoiseError(f"{path}: the sources do not add up to onoise_spectrum")
    return Spectrum(frequency, total, sources)


def source_key(name):
    """(device, kind) of an ngspice noise vector, the device named inside its bench copy."""
    kind = SOURCE_KIND.search(name)
    kind = kind[1] if kind else "total"
    device = SOURCE_KIND.sub("", re.sub(r"^onoise[._]", "", name))
    device = re.sub(r"^[a-z]\.", "", device)
    device = re.sub(rf"^({'|'.join(COPIES)})\.", "", device)
    device = re.sub(r"\.(msky130_\w+|rbody|rhead)$", "", device)
    device = re.sub(rf"_({'|'.join(copy[1:] for copy in COPIES)})$", "", device)
    return device, kind


def read_ac(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().split("\n"), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            values[fields[0]] = float(fields[1])
        except (IndexError, ValueError):
            raise NoiseError(f"{path}:{number}: unreadable line") from None
    for name in ("cint", "follower_gain"):
        if name not in values or not np.isfinite(values[name]):
            raise NoiseError(f"{path}: {name} missing or not finite")
    if values["cint"] <= 0:
        raise NoiseError(f"{path}: Cint {values['cint']:g} is not positive")
    return values["cint"], values["follower_gain"]


# TRANSFERS
# each takes frequency in Hz and returns |H|^2, or its mean where the ripple is averaged

def cds(frequency):
    return 4 * np.sin(np.pi * frequency * INTEGRATION) ** 2


def cds_mean(frequency):
    return np.full_like(frequency, 2.0)


def sample(frequency, gain):
    """|H|^2 of the auto-zero error: the mean of vn over the frame through Rj, less its value when S_az opens."""
    omega = 2 * np.pi * frequency
    window = (np.exp(1j * omega * SIGNAL_SAMPLE) - np.exp(1j * omega * RESET_SAMPLE)) / (1j * omega * INTEGRATION)
    return gain ** 2 * np.abs(window - np.exp(1j * omega * AZ_OPEN)) ** 2


def sample_mean(frequency, gain):
    return gain ** 2 * (1 + 2 / (2 * np.pi * frequency * INTEGRATION) ** 2)


def cross(frequency, gain):
    """2 Re(H_cds conj(H_sample)) / gain for a source that reaches both states in phase."""
    omega = 2 * np.pi * frequency
    return 2 * gain * (np.cos(omega * (RESET_SAMPLE - AZ_OPEN)) - np.cos(omega * (SIGNAL_SAMPLE - AZ_OPEN)))


def cross_mean(frequency, gain):
    return np.zeros_like(frequency)


# INTEGRATION

def weights(frequency, transfer, mean):
    """w such that w @ psd is the integral of psd times the transfer, psd taken linear in log f between points."""
    low_end = min(SPLIT, frequency[-1])
    low = np.geomspace(frequency[0], low_end, max(2, int(LOG_POINTS * np.log10(low_end / frequency[0])) + 1))
    low = np.unique(np.concatenate([low, np.arange(frequency[0], low_end, LINEAR_STEP), [low_end]]))
    parts = [(low, transfer(low))]
    if frequency[-1] > SPLIT:
        high = np.geomspace(SPLIT, frequency[-1], int(LOG_POINTS * np.log10(frequency[-1] / SPLIT)) + 2)
        parts.append((high, mean(high)))

    log_frequency = np.log(frequency)
    result = np.zeros(len(frequency))
    for grid, values in parts:
        step = np.diff(grid)
        trapezoid = np.zeros(len(grid))
        trapezoid[:-1] += step / 2
        trapezoid[1:] += step / 2
        position = np.log(grid)
        index = np.clip(np.searchsorted(log_frequency, position, side="right") - 1, 0, len(frequency) - 2)
        fraction = (position - log_frequency[index]) / (log_frequency[index + 1] - log_frequency[index])
        np.add.at(result, index, trapezoid * values * (1 - fraction))
        np.add.at(result, index + 1, trapezoid * values * fraction)
    return result


def filtered_variance(frequency, psd, transfer, mean):
    return float(weights(frequency, transfer, mean) @ psd)


# TERMS

@dataclass
class Term:
    name: str
    variance: float
    sources: dict           # (device, kind): variance

    def flicker(self):
        return sum(value for (_, kind), value in self.sources.items() if kind == "1overf")


def term(name, spectrum, transfer, mean, scale):
    weight = weights(spectrum.frequency, transfer, mean) * scale
    top = spectrum.frequency[-1:]
    beyond = float(mean(top)[0] * spectrum.total[-1] * top[0]) * scale
    if beyond > TAIL_TOLERANCE * float(weight @ spectrum.total):
        raise NoiseError(f"{name}: the spectrum is still high at {top[0]:g} Hz")
    sources = {key: float(weight @ psd) for key, psd in spectrum.sources.items()}
    return Term(name, float(weight @ spectrum.total), sources)


def flicker_cross(sample_spectrum, track_spectrum, gain, scale):
    """Variance shared by the auto-zero and integration terms through each device's 1/f noise.

    Each device is taken to reach both states in phase, as an input-referred noise does
    below both loops' bandwidths, where this term lives. Thermal sources share nothing.
    """
    if not np.array_equal(sample_spectrum.frequency, track_spectrum.frequency):
        raise NoiseError("the auto-zero and integration spectra have different frequencies")
    weight = weights(sample_spectrum.frequency, lambda f: cross(f, gain), lambda f: cross_mean(f, gain)) * scale
    shared = {}
    for key, psd in sample_spectrum.sources.items():
        if key[1] == "1overf" and key in track_spectrum.sources:
            shared[key] = float(weight @ np.sqrt(psd * track_spectrum.sources[key]))
    return Term("flicker_cross", sum(shared.values()), shared)


def estimate(folder, temperature):
    folder = Path(folder)
    cint, follower_gain = read_ac(folder / "noise_ac.txt")
    spectra = {name: read_spectrum(folder / file) for name, file in SPECTRA.items()}
    gain = INTEGRATION / (DETECTOR_RESISTANCE * cint)
    to_out = follower_gain ** 2

    terms = [
        term("az_sample", spectra["sample"], lambda f: sample(f, gain), lambda f: sample_mean(f, gain), to_out),
        term("integration", spectra["track"], cds, cds_mean, to_out),
        term("follower", spectra["held"], cds, cds_mean, 1.0),
        flicker_cross(spectra["sample"], spectra["track"], gain, to_out),
    ]
    kelvin = temperature + 273.15
    detector = np.sqrt(2 * BOLTZMANN * kelvin * INTEGRATION / DETECTOR_RESISTANCE) / cint * abs(follower_gain)
    return {"cint": cint, "gain": gain, "follower_gain": follower_gain, "detector": detector, "terms": terms}


def millivolts(variance):
    return 1e3 * np.sign(variance) * np.sqrt(abs(variance))


# REPORT

def report(result, top=6):
    terms = {item.name: item for item in result["terms"]}
    total = sum(item.variance for item in result["terms"])
    lines = [
        "noise figures: a .noise estimate plus sampled kT/C from the auto-zero, integration and hold states, "
        "referred to OUT, in mV rms",
        f"cint_ff = {result['cint'] * 1e15:.5g}",
        f"gain_g = {result['gain']:.5g}",
        f"follower_gain = {result['follower_gain']:.5g}",
    ]
    for name, label in (("az_sample", "az_sample"), ("integration", "integration")):
        item = terms[name]
        lines += [f"{label}_mv = {millivolts(item.variance):.4g}",
                  f"{label}_thermal_mv = {millivolts(item.variance - item.flicker()):.4g}",
                  f"{label}_flicker_mv = {millivolts(item.flicker()):.4g}"]
    lines += [f"follower_mv = {millivolts(terms['follower'].variance):.4g}",
              f"flicker_cross_mv = {millivolts(terms['flicker_cross'].variance):.4g}",
              f"total_mv = {millivolts(total):.4g}",
              f"detector_noise_mv = {result['detector'] * 1e3:.4g}"]

    for item in result["terms"]:
        if item.variance == 0:
            continue
        lines.append(f"{item.name} share of its variance by block, then by device and source:")
        blocks = {}
        for (device, _), value in item.sources.items():
            block = device.rsplit(".", 1)[0] if "." in device else device
            blocks[block] = blocks.get(block, 0) + value
        for block, value in sorted(blocks.items(), key=lambda pair: -abs(pair[1])):
            if abs(value) >= 0.01 * abs(item.variance):
                lines.append(f"    {block:24s} {100 * value / item.variance:7.1f} %")
        for (device, kind), value in sorted(item.sources.items(), key=lambda pair: -abs(pair[1]))[:top]:
            lines.append(f"    {device + ' ' + kind:24s} {100 * value / item.variance:7.1f} %")
    return lines


def contributions_csv(result):
    lines = ["term,device,source,variance_mv2"]
    for item in result["terms"]:
        for (device, kind), value in sorted(item.sources.items(), key=lambda pair: -abs(pair[1])):
            if value != 0:
                lines.append(f"{item.name},{device},{kind},{value * 1e6:.6g}")
    return "\n".join(lines) + "\n"


def main(folder, temperature):
    result = estimate(folder, temperature)
    Path(folder, "noise_contributions.csv").write_text(contributions_csv(result))
    print("\n".join(report(result)))


if __name__ == "__main__":
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."), temperature)
    except KeyError:
        sys.exit("noise: SIGNOFF_TEMP is not set")
    except (OSError, ValueError) as error:
        sys.exit(f"noise: {error}")
