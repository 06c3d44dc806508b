import math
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


# JUNCTIONS
# BSIM4 in ngspice gives a junction no noise source, so the model bench adds the shot
# noise of every MOSFET junction on SUM and INM. Charge into INM reaches SUM through Caz.

MOSFET = re.compile(r"(?:^|_)([np])fet(?:_|$)")
JUNCTION_FREE_CELLS = re.compile(r"^sky130_fd_pr__(cap_mim_m3_[12]|cap_vpp\w*|res_(x?high|generic)_po\w*)$")
JUNCTION_FREE_ELEMENTS = set("bcefghiklrv")
REVERSE_BIAS = 1.0          # V across each junction of the reverse-biased copy
FORWARD_TOLERANCE = 1e-6    # share of the reverse current that rounding may leave negative


@dataclass(frozen=True)
class Device:
    path: tuple             # instance names from the top level
    cell: str               # kit cell
    parameters: tuple       # instance parameters as the netlist gives them

    @property
    def name(self):
        """The BSIM4 element inside the kit cell, as ngspice names it."""
        return f"m.{'.'.join(self.path)}.m{self.cell}"

    @property
    def sign(self):
        """+1 for an NMOS, -1 for a PMOS: ngspice reports vgs, vds, vbs and the junction currents times this."""
        return 1 if MOSFET.search(self.cell)[1] == "n" else -1


@dataclass
class Junction:
    node: str               # SUM or INM
    device: Device
    terminal: str           # drain or source, the diffusion of the junction
    side: str               # the junction's side on the node: the diffusion or the body
    forward: float = math.nan   # Is exp(V/(n Vt)), A
    reverse: float = math.nan   # Is, A

    @property
    def gross(self):
        return abs(self.forward) + abs(self.reverse)


def spice_lines(text):
    """Word lists of a netlist's element and subcircuit lines, lower case, continuations joined."""
    joined = []
    for line in text.split("\n"):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    lines, control = [], False
    for line in joined:
        words = re.sub(r"\s*=\s*", "=", line).lower().split()
        if words[0] == ".end":
            break
        if words[0] in (".control", ".endc"):
            control = words[0] == ".control"
        elif not control:
            lines.append(words)
    return lines


def netlist_cells(text):
    """Ports and element lines of each subcircuit, and the top level's element lines."""
    cells, top, current = {}, [], None
    for words in spice_lines(text):
        if words[0] == ".subckt":
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and not word.endswith(":")]
            cells[current] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif not words[0].startswith("."):
            (cells[current][1] if current else top).append(words)
    return cells, top


def _nets(cell_elements, ports):
    nets = set(ports)
    for words in cell_elements:
        nets.update(word for word in words[1:] if "=" not in word)
    return nets


def find_junctions(body, netlist, nodes):
    """Every MOSFET junction with one side on a node of a deck.

    nodes maps a label to the node's name at the deck's top level, where a name such as
    xcore.inm is a net inside an instance. The walk follows the hierarchy of the netlist,
    so a flat extracted cell and a schematic give their own devices.
    """
    cells, top = netlist_cells(netlist + "\n" + body)
    labels, paths = {}, {}
    for label, net in nodes.items():
        net = net.lower()
        labels[net] = label
        instance, dot, rest = net.partition(".")
        if dot:
            paths.setdefault(instance, {})[rest] = label

    found = []
    _visit(top, labels, paths, (), cells, found)
    for label in nodes:
        if not any(junction.node == label for junction in found):
            raise NoiseError(f"no junction found on {label} ({nodes[label]})")
    return found


def _visit(elements, labels, paths, prefix, cells, found):
    names = {words[0] for words in elements}
    for instance in paths:
        if instance not in names:
            raise NoiseError(f"{'.'.join(prefix + (instance,))}: no such instance")

    for words in elements:
        name, kind = words[0], words[0][0]
        where = ".".join(prefix + (name,))
        nets = [word for word in words[1:] if "=" not in word]
        if kind in JUNCTION_FREE_ELEMENTS:
            continue
        if kind != "x":
            touched = sorted({labels[word.strip("[]")] for word in nets if word.strip("[]") in labels})
            if touched:
                raise NoiseError(f"{where} on {', '.join(touched)}: its junctions can't be read")
            continue

        cell = nets.pop()
        if cell in cells:
            ports, inner = cells[cell]
            if len(nets) != len(ports):
                raise NoiseError(f"{where}: {len(nets)} nets for the {len(ports)} ports of {cell}")
            local = {}
            for port, net in zip(ports, nets):
                if net in labels:
                    _label(local, port, labels[net], where)
            below = {}
            for rest, label in paths.get(name, {}).items():
                first, dot, deeper = rest.partition(".")
                if dot and any(line[0] == first for line in inner):
                    below.setdefault(first, {})[deeper] = label
                    continue
                net = rest.replace(".", "_")
                if net not in _nets(inner, ports):
                    raise NoiseError(f"{where}: {cell} has no node {net}")
                _label(local, net, label, where)
            if not local and not below:
                continue
            if any(word.startswith("m=") for word in words):
                raise NoiseError(f"{where}: a multiplier on an instance of {cell} is not handled")
            _visit(inner, local, below, prefix + (name,), cells, found)
            continue

        touched = sorted({labels[net] for net in nets if net in labels})
        if not touched or JUNCTION_FREE_CELLS.match(cell):
            continue
        if not MOSFET.search(cell):
            raise NoiseError(f"{where} ({cell}) on {', '.join(touched)}: its junctions can't be read")
        if len(nets) != 4:
            raise NoiseError(f"{where} ({cell}): {len(nets)} terminals, not drain, gate, source and body")
        device = Device(prefix + (name,), cell, tuple(word for word in words[1:] if "=" in word))
        drain, _, source, body = nets
        for terminal, diffusion in (("drain", drain), ("source", source)):
            # a junction with both sides on SUM and INM moves no charge onto Cint
            if (diffusion in labels) == (body in labels):
                continue
            side, net = (terminal, diffusion) if diffusion in labels else ("body", body)
            found.append(Junction(labels[net], device, terminal, side))


def _label(local, net, label, where):
    if local.get(net, label) != label:
        raise NoiseError(f"{where}: net {net} is both {local[net]} and {label}")
    local[net] = label


def junction_devices(junctions):
    devices = []
    for junction in junctions:
        if junction.device not in devices:
            devices.append(junction.device)
    return devices


# JUNCTION CURRENTS
# A junction I = Is (exp(V/(n Vt)) - 1) is counted as 2q(I_forward + I_reverse), with
# I_forward = Is exp(V/(n Vt)) and I_reverse = Is. Is comes from a second operating
# point of each device: a copy with the same cell and instance parameters is solved at
# the channel's terminal voltages and again with both diffusions 1 V in reverse, where
# it carries -Is. The ibd and ibs of the channel's own op hold gmin V besides, and
# would give I_forward only through n from the model card. Every node of the copies is
# driven, so their deck sets gmin to nothing.
# At zero bias the count is 4q Is, which is 4kT g0 only for n = 1. The kit's junctions
# have n = 1.29 (nfet_01v8 and nfet_01v8_lvt) and 1.36 (pfet_01v8_lvt), so at zero bias they are counted
# at 1.29 and 1.36 times 4kT g0.

def operating_point_prints(devices):
    lines = []
    for index, device in enumerate(devices):
        names = []
        for quantity in ("vgs", "vds", "vbs"):
            names.append(f"device_{index}_{quantity}")
            lines.append(f"let {names[-1]} = @{device.name}[{quantity}]")
        lines.append("print " + " ".join(names))
    return lines


def _need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise NoiseError(f"{source}: no {', '.join(missing)}")
    return [found[name] for name in names]


def copy_deck(devices, operating_point, header):
    lines = ["Elkray model: each junction device copied at its operating point and reverse-biased",
             f".include {header}"]
    for index, device in enumerate(devices):
        names = [f"device_{index}_{quantity}" for quantity in ("vgs", "vds", "vbs")]
        vgs, vds, vbs = _need(operating_point, names, "junction run")
        parameters = " ".join(device.parameters)
        lines += [f"* {'.'.join(device.path)}",
                  f"xop_{index} op_{index}_d op_{index}_g 0 op_{index}_b {device.cell} {parameters}",
                  f"vop_{index}_d op_{index}_d 0 {device.sign * vds:.12g}",
                  f"vop_{index}_g op_{index}_g 0 {device.sign * vgs:.12g}",
                  f"vop_{index}_b op_{index}_b 0 {device.sign * vbs:.12g}",
                  f"xreverse_{index} reverse_{index} 0 reverse_{index} 0 {device.cell} {parameters}",
                  f"vreverse_{index} reverse_{index} 0 {device.sign * REVERSE_BIAS:g}"]
    lines += [".control", "set numdgt=12", "option gmin=1e-30", "op"]
    for index, device in enumerate(devices):
        names = []
        for copy in ("op", "reverse"):
            for quantity in ("ibd", "ibs"):
                names.append(f"device_{index}_{copy}_{quantity}")
                lines.append(f"let {names[-1]} = @m.x{copy}_{index}.m{device.cell}[{quantity}]")
        lines.append("print " + " ".join(names))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_copies(junctions, devices, found):
    """Set each junction's forward and reverse current from the copies' operating points."""
    for junction in junctions:
        index = devices.index(junction.device)
        quantity = "ibd" if junction.terminal == "drain" else "ibs"
        at_point, reversed_bias = _need(found, [f"device_{index}_op_{quantity}", f"device_{index}_reverse_{quantity}"],
                                        "junction copies")
        where = f"{'.'.join(junction.device.path)} {junction.terminal}"
        reverse = -reversed_bias
        if not reverse > 0:
            raise NoiseError(f"{where}: the reverse-biased copy reads {reversed_bias:.4g} A, no saturation current")
        forward = at_point + reverse
        if forward < -FORWARD_TOLERANCE * reverse:
            raise NoiseError(f"{where}: {at_point:.6g} A at the operating point is beyond the saturation "
                             f"current {reverse:.6g} A, so it is no junction of that form")
        junction.forward, junction.reverse = forward, reverse
    return junctions


def junction_lines(junctions):
    lines = []
    for junction in junctions:
        lines.append(f"    {junction.node:4s} {'.'.join(junction.device.path):24s} {junction.terminal:6s} "
                     f"{junction.device.cell:28s} forward {junction.forward:10.4g} A  reverse {junction.reverse:10.4g} A")
    return lines


def junctions_csv(junctions):
    lines = ["node,device,cell,terminal,side,forward_a,reverse_a"]
    for junction in junctions:
        lines.append(f"{junction.node},{'.'.join(junction.device.path)},{junction.device.cell},{junction.terminal},"
                     f"{junction.side},{junction.forward:.9g},{junction.reverse:.9g}")
    return "\n".join(lines) + "\n"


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
