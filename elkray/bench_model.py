import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import bench_noise, model
from .model import ModelError

ROOT = Path(__file__).resolve().parents[1]
DECKS = {"frame": "benches/model_frame.sp", "core": "benches/model_core.sp", "follower": "benches/model_follower.sp",
         "dark": "benches/model_dark.sp", "noise": "benches/noise.sp", "junction": "benches/model_junction.sp"}
JUNCTION_NODES = {"SUM": "in", "INM": "xcore.inm"}     # as the junction deck names them
PHOTOCURRENT = model.PHOTOCURRENT["high"]
PHOTOCURRENT_LOW = model.PHOTOCURRENT["low"]

# LOW GAIN
# The core, dark and noise decks run again in low gain, with these lines at the start of
# their control sections: the core's range pins in the core and noise decks, the GAIN pin
# of the sequencer in the dark deck. The follower, the junctions on SUM and INM and the
# transistor frame are the high range's alone.
LOW_GAIN_SOURCES = ["alter vlg dc = $&vsup", "alter vlg_b dc = 0", "alter vhg dc = 0"]
LOW_GAIN = {"core": LOW_GAIN_SOURCES, "noise": LOW_GAIN_SOURCES, "dark": ["alter vgain dc = $&vsup"]}
CINT2_AGREEMENT = 0.1       # Cint2 in the feedback against Cint2 gone from the rest of SUM, share
CLOSED_LOOP_AGREEMENT = 0.1     # the noise deck's closed-loop Cint against the core's, share
GAIN_FREQUENCY = 1.0            # Hz of the open-loop gain run
UNITY_FREQUENCY = 1e3           # Hz of the roll-off run
FOLLOWER_FILE = "follower.dat"

VALUE = re.compile(r"^\s*([A-Za-z_][\w-]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|no such vector|"
                     r"measure .*failed|\bfailed!|unable to open", re.I)
INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)
PATH = re.compile(r"(?<![\w.])(x\w*)((?:\.\w+){2,})", re.I)


class BenchError(ValueError):
    pass


# DECKS

def inline(lines, root):
    """Deck lines with $ROOT set and the project's own includes read in."""
    result = []
    for line in lines:
        line = line.replace("$ROOT", str(root))
        match = INCLUDE.match(line)
        if match:
            path = Path(match[1])
            if not path.is_absolute() or root not in path.parents:
                raise BenchError(f"'{line.strip()}': a model deck includes project files alone")
            result += inline(path.read_text().split("\n"), root)
        else:
            result.append(line)
    return result


def subcircuits(text):
    """Lines of each subcircuit, by lower-case name."""
    found, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif words and words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current].append(line)
    return found


def instance_cells(text):
    """Subcircuit of each instance name, from lines 'xNAME nodes... CELL [params]'."""
    cells = {}
    for line in text.split("\n"):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0].lower().startswith("x"):
            cells.setdefault(words[0].lower(), set()).add(words[-1].lower())
    return cells


def map_inner_nets(body, netlist):
    """Write each path into a cell as the netlist names it.

    An extracted cell is flat, so its node xcore.xota.vbp_f is xcore.xota_vbp_f there.
    The path is kept where the cell still holds the instance, and a flat name that the
    cell does not have fails.
    """
    cells = subcircuits(netlist)
    owners = instance_cells(body + "\n" + netlist)

    def mapped(match):
        instance, rest = match[1], match[2][1:].split(".")
        cell = owners.get(instance.lower(), set())
        if len(cell) != 1:
            return match[0] if not cell else _ambiguous(instance, cell)
        cell = next(iter(cell))
        if cell not in cells:
            inner = PATH.sub(mapped, ".".join(rest))
            return f"{instance}.{inner}"
        lines = cells[cell]
        if any(line.split() and line.split()[0].lower() == rest[0].lower() for line in lines):
            return match[0]
        flat = "_".join(rest)
        if not re.search(rf"(?<![\w.]){re.escape(flat)}(?![\w.])", "\n".join(lines), re.I):
            raise BenchError(f"{match[0]}: the netlist of {cell} has no node {flat}")
        return f"{instance}.{flat}"

    return PATH.sub(mapped, body)


def _ambiguous(instance, cells):
    raise BenchError(f"instance {instance} stands for {', '.join(sorted(cells))}, so its inner nets can't be mapped")


def read_deck(deck, netlist, root=ROOT):
    """Title and body of a deck, its includes read in and its inner nets named as the netlist names them."""
    lines = Path(deck).read_text().split("\n")
    body = "\n".join(inline(lines[1:], Path(root)))
    return lines[0], map_inner_nets(body, Path(netlist).read_text())


def before_end_of_control(body, lines):
    """The body with lines added at the end of its control section."""
    body = body.split("\n")
    place = [index for index, line in enumerate(body) if line.strip().lower() == ".endc"]
    if len(place) != 1:
        raise BenchError("the deck needs exactly one .endc for the lines that the bench adds")
    return "\n".join(body[:place[0]] + list(lines) + body[place[0]:])


def after_start_of_control(body, lines):
    """The body with lines added at the start of its control section, before its first analysis."""
    body = body.split("\n")
    place = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
    if len(place) != 1:
        raise BenchError("the deck needs exactly one .control for the lines that the bench adds")
    return "\n".join(body[:place[0] + 1] + list(lines) + body[place[0] + 1:])


def compose(deck, header, netlist, root=ROOT, control=(), first=()):
    title, body = read_deck(deck, netlist, root)
    if control:
        body = before_end_of_control(body, control)
    if first:
        body = after_start_of_control(body, first)
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


# RUNS

def values(text, source="log"):
    """The 'name = number' lines of a run's log; a name given twice must agree."""
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            continue
        name = match[1].lower()
        if not math.isfinite(number):
            raise BenchError(f"{source}: {name} is {match[2]}")
        if name in found and found[name] != number:
            raise BenchError(f"{source}: {name} is given as {found[name]:g} and {number:g}")
        found[name] = number
    return found


def failures(text):
    return [line.strip() for line in text.split("\n") if FAILURE.search(line)]


def need(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)}")
    return [found[name] for name in names]


def start(name, folder, header, netlist, gain_range="high"):
    """A deck's run in a folder of its name, with _low after it in low gain."""
    if gain_range == "high":
        return launch(Path(folder, name), compose(ROOT / DECKS[name], header, netlist))
    return launch(Path(folder, f"{name}_low"), compose(ROOT / DECKS[name], header, netlist, first=LOW_GAIN[name]))


def launch(place, deck):
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(deck)
    with open(place / "run.log", "w") as log:
        return place, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)


def finish(place, process):
    code = process.wait()
    text = (place / "run.log").read_text(errors="replace")
    problems = failures(text)
    if code != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit code {code}"
        raise BenchError(f"{place.name} run failed: {detail} (see {place / 'run.log'})")
    return values(text, f"{place.name} run")


# PARAMETERS FROM THE RUNS

def shifts(found):
    found = sorted(int(match[1]) for name in found if (match := re.fullmatch(r"level_(-?\d+)mv_v", name)))
    if len(found) < 2:
        raise BenchError("core run: fewer than two output levels")
    return found


def transfer(found, shift, frequency):
    real, imaginary = need(found, [f"open_{shift}mv_{frequency}_re", f"open_{shift}mv_{frequency}_im"], "core run")
    return complex(real, imaginary)


def amplifier(found):
    """Gain from SUM over the output levels, and the unity-gain frequency of its roll-off.

    With one pole, -1/H(jw) = 1/A + jw/w_u, so the real part at 1 Hz gives A and the
    imaginary part at 1 kHz gives w_u.
    """
    levels, gains = [], []
    for shift in shifts(found):
        inverse = -1 / transfer(found, shift, "1hz")
        if inverse.real <= 0:
            raise BenchError(f"core run: no gain at the {shift} mV shift (-1/H = {inverse:.4g})")
        levels.append(found[f"level_{shift}mv_v"])
        gains.append(1 / inverse.real)
    inverse = -1 / transfer(found, 0, "1khz")
    if inverse.imag <= 0:
        raise BenchError(f"core run: the 1 kHz transfer lags by no phase (-1/H = {inverse:.4g})")
    order = np.argsort(levels)
    try:
        return model.Amplifier(np.array(levels)[order], np.array(gains)[order],
                               2 * math.pi * UNITY_FREQUENCY / inverse.imag)
    except ModelError as error:
        raise BenchError(f"core run: {error}") from None


def capacitances(found):
    """Cint and the rest of SUM, from the drive admittance with the output free and held.

    Free, Y = jw (C_rest + Cint (1 - H)); held, Y = jw (C_rest + Cint).
    """
    names = ["drive_0mv_1hz_re", "drive_0mv_1hz_im", "held_1hz_re", "held_1hz_im"]
    free_re, free_im, held_re, held_im = need(found, names, "core run")
    omega = 2 * math.pi * GAIN_FREQUENCY
    free, held = complex(free_re, free_im), complex(held_re, held_im)
    cint = ((free - held) / (1j * omega) / -transfer(found, 0, "1hz")).real
    rest = held.imag / omega - cint
    if not cint > 0:
        raise BenchError(f"core run: Cint reads {cint:.4g} F")
    if not rest >= 0:
        raise BenchError(f"core run: the capacitance on SUM besides Cint reads {rest:.4g} F")
    return cint, rest


def dark_current(found):
    """Current out of SUM and INM at zero detector bias; INM's reaches SUM through Caz."""
    into_sum, into_inm = need(found, ["leak_sum_0mv_a", "leak_inm_0mv_a"], "core run")
    return -into_sum + into_inm


def read_follower(path):
    try:
        lines = [line for line in Path(path).read_text().split("\n") if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise BenchError(f"{path}: no sweep")
    names = lines[0].split()
    if "hold" not in names or "out" not in names:
        raise BenchError(f"{path}: no hold or out column")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise BenchError(f"{path}: unreadable number") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: rows and names differ in length")
    try:
        return model.Follower(data[:, names.index("hold")], data[:, names.index("out")])
    except ModelError as error:
        raise BenchError(f"{path}: {error}") from None


def range_parameters(core, dark, noise, gain_range="high"):
    """The parameters of one gain range from its core, dark and noise runs."""
    cint, rest = capacitances(core)
    source = "dark run" if gain_range == "high" else "low-gain dark run"
    sample, settled, sample_level, settled_level, lg_level = need(
        dark, ["dark_sample_uv", "dark_settled_uv", "dark_sample_v", "dark_settled_v", "dark_lg_level"], source)
    if (lg_level > 0.5) != (gain_range == "low"):
        raise BenchError(f"{source}: S_g1's gate sits at {lg_level:.3g} of VDD, so the frame was not in {gain_range} gain")
    return {"cint": cint, "c_chip": rest, "amplifier": amplifier(core), "bias": settled * 1e-6,
            "bias_level": settled_level, "sample_bias": sample * 1e-6, "sample_level": sample_level,
            "dark_current": dark_current(core), "noise": {item.name: item.variance for item in noise["terms"]}}


def check_low_range(high, low, noise_low):
    """The low-gain runs were in low gain: Cint2 left SUM for the feedback, and the noise deck saw it too."""
    into_feedback = low["cint"] - high["cint"]
    out_of_sum = high["c_chip"] - low["c_chip"]
    if not into_feedback > 0 or abs(out_of_sum - into_feedback) > CINT2_AGREEMENT * into_feedback:
        raise BenchError(f"low-gain core run: Cint grows by {into_feedback * 1e15:.4g} fF but the rest of SUM falls by "
                         f"{out_of_sum * 1e15:.4g} fF, not one Cint2")
    if abs(noise_low["cint"] - low["cint"]) > CLOSED_LOOP_AGREEMENT * low["cint"]:
        raise BenchError(f"low-gain noise run: Cint reads {noise_low['cint'] * 1e15:.4g} fF against "
                         f"{low['cint'] * 1e15:.4g} fF in the low-gain core run")


def channel(core, dark, follower, noise, junctions, temperature, cap_corner, low=None):
    """The channel's parameters; low holds the low-gain core, dark and noise runs, when there are any."""
    parameters = range_parameters(core, dark, noise)
    if low is not None:
        core_low, dark_low, noise_low = low
        low = range_parameters(core_low, dark_low, noise_low, "low")
        check_low_range(parameters, low, noise_low)
    try:
        return model.Channel(**parameters, follower=follower,
                             junction_current=sum(junction.gross for junction in junctions),
                             temperature=temperature, cap_corner=cap_corner, low=low)
    except ModelError as error:
        raise BenchError(str(error)) from None


# FIGURES

def figures(channel_model, frame, noise):
    detector = model.Detector()
    frame_swing, frame_integrator = need(frame, ["frame_swing_mv", "frame_integrator_mv"], "frame run")
    if frame_swing == 0:
        raise BenchError("frame run: the swing is zero")
    reset, signal = model.held_levels(channel_model, detector, PHOTOCURRENT)
    swing = 1e3 * model.swing(channel_model, detector, PHOTOCURRENT)
    gain = model.follower_gain(channel_model, detector, PHOTOCURRENT)
    lowest = model.lowest_gain(channel_model, detector, PHOTOCURRENT)
    share = model.efficiency(channel_model, detector, PHOTOCURRENT)
    published = model.published_efficiency(20 * math.log10(lowest), channel_model.cint, model.INTEGRATION,
                                           detector.rj, detector.cj)
    terms = channel_model.noise
    total = model.output_noise(channel_model, detector)
    return [
        ("cint_ff", 1e15 * channel_model.cint),
        ("cint_closed_loop_ff", 1e15 * noise["cint"]),
        ("sum_capacitance_ff", 1e15 * channel_model.c_chip),
        ("gain_frame_low_db", 20 * math.log10(lowest)),
        ("unity_mhz", channel_model.amplifier.unity / (2 * math.pi) / 1e6),
        ("dark_current_fa", 1e15 * channel_model.dark_current),
        ("bias_settled_uv", 1e6 * channel_model.bias),
        ("bias_at_reset_sample_uv", 1e6 * channel_model.sample_bias),
        ("follower_gain", gain),
        ("follower_gain_dark", model.dark_follower_gain(channel_model)),
        ("model_efficiency_pct", 100 * share),
        ("published_efficiency_pct", 100 * published),
        ("model_integrator_mv", 1e3 * (signal - reset)),
        ("frame_integrator_mv", frame_integrator),
        ("model_swing_mv", swing),
        ("frame_swing_mv", frame_swing),
        # the row judges the magnitude; the signed figure says which way the model errs
        ("swing_error_signed_pct", 100 * (swing - frame_swing) / frame_swing),
        ("swing_error_pct", abs(100 * (swing - frame_swing) / frame_swing)),
        ("az_sample_mv", _millivolts(terms["az_sample"])),
        ("integration_mv", _millivolts(terms["integration"])),
        ("follower_mv", _millivolts(terms["follower"])),
        ("flicker_cross_mv", _millivolts(terms["flicker_cross"])),
        ("junction_current_fa", 1e15 * channel_model.junction_current),
        ("junction_mv", 1e3 * model.junction_noise(channel_model)),
        ("noise_mv", 1e3 * total),
        ("noise_electrons", model.input_electrons(channel_model, total)),
        ("detector_noise_mv", 1e3 * model.detector_noise(channel_model, detector, gain)),
    ]


def low_figures(channel_model, noise_low):
    """The low range's model figures at PHOTOCURRENT_LOW, with no transistor frame of its own."""
    detector = model.Detector()
    high = channel_model
    low = channel_model.in_range("low")
    reset, signal = model.held_levels(low, detector, PHOTOCURRENT_LOW)
    gain = model.follower_gain(low, detector, PHOTOCURRENT_LOW)
    lowest = model.lowest_gain(low, detector, PHOTOCURRENT_LOW)
    published = model.published_efficiency(20 * math.log10(lowest), low.cint, model.INTEGRATION,
                                           detector.rj, detector.cj)
    terms = low.noise
    total = model.output_noise(low, detector)
    return [
        ("cint_low_ff", 1e15 * low.cint),
        ("cint2_ff", 1e15 * (low.cint - high.cint)),
        ("cint_closed_loop_low_ff", 1e15 * noise_low["cint"]),
        ("sum_capacitance_low_ff", 1e15 * low.c_chip),
        ("gain_frame_low_range_db", 20 * math.log10(lowest)),
        ("unity_low_mhz", low.amplifier.unity / (2 * math.pi) / 1e6),
        ("dark_current_low_fa", 1e15 * low.dark_current),
        ("bias_settled_low_uv", 1e6 * low.bias),
        ("bias_at_reset_sample_low_uv", 1e6 * low.sample_bias),
        ("follower_gain_low", gain),
        ("efficiency_low_pct", 100 * model.efficiency(low, detector, PHOTOCURRENT_LOW)),
        ("published_efficiency_low_pct", 100 * published),
        ("integrator_low_mv", 1e3 * (signal - reset)),
        ("swing_low_mv", 1e3 * model.swing(low, detector, PHOTOCURRENT_LOW)),
        ("az_sample_low_mv", _millivolts(terms["az_sample"])),
        ("integration_low_mv", _millivolts(terms["integration"])),
        ("follower_low_mv", _millivolts(terms["follower"])),
        ("flicker_cross_low_mv", _millivolts(terms["flicker_cross"])),
        ("junction_low_mv", 1e3 * model.junction_noise(low)),
        ("noise_low_mv", 1e3 * total),
        ("noise_low_electrons", model.input_electrons(low, total)),
        ("detector_noise_low_mv", 1e3 * model.detector_noise(low, detector, gain)),
    ]


def _millivolts(variance):
    return 1e3 * math.copysign(math.sqrt(abs(variance)), variance)


def noise_estimate(folder, header, netlist, temperature, gain_range="high"):
    place, process = start("noise", folder, header, netlist, gain_range)
    finish(place, process)
    return bench_noise.estimate(place, temperature)


def junction_currents(folder, header, netlist, junctions, deck=ROOT / DECKS["junction"]):
    """Forward and reverse current of each junction, from the channel's operating point and the devices' copies."""
    devices = bench_noise.junction_devices(junctions)
    prints = bench_noise.operating_point_prints(devices)
    operating_point = finish(*launch(Path(folder, "junction"), compose(deck, header, netlist, control=prints)))
    copies = finish(*launch(Path(folder, "junction_copies"), bench_noise.copy_deck(devices, operating_point, header)))
    return bench_noise.read_copies(junctions, devices, copies)


def main(folder, header, netlist, temperature, cap_corner):
    folder = Path(folder)
    _, body = read_deck(ROOT / DECKS["junction"], netlist)
    junctions = bench_noise.find_junctions(body, Path(netlist).read_text(), JUNCTION_NODES)
    frame = start("frame", folder, header, netlist)
    try:
        junctions = junction_currents(folder, header, netlist, junctions)
        core = finish(*start("core", folder, header, netlist))
        finish(*start("follower", folder, header, netlist))
        follower = read_follower(folder / "follower" / FOLLOWER_FILE)
        dark = finish(*start("dark", folder, header, netlist))
        noise = noise_estimate(folder, header, netlist, temperature)
        core_low = finish(*start("core", folder, header, netlist, "low"))
        dark_low = finish(*start("dark", folder, header, netlist, "low"))
        noise_low = noise_estimate(folder, header, netlist, temperature, "low")
    except BaseException:
        frame[1].kill()
        raise
    frame_values = finish(*frame)

    channel_model = channel(core, dark, follower, noise, junctions, temperature, cap_corner,
                            low=(core_low, dark_low, noise_low))
    (folder / "model_parameters.json").write_text(json.dumps(model.to_dict(channel_model), indent=1) + "\n")
    (folder / "junctions.csv").write_text(bench_noise.junctions_csv(junctions))
    print("junctions on SUM and INM in normal integration, from the devices' copies at the operating point:")
    print("\n".join(bench_noise.junction_lines(junctions)))
    print("model figures at OUT: the swing from the node equation with this corner's measured parameters, "
          "against the transistor frame; noise_mv is a .noise estimate plus sampled kT/C plus the junctions' "
          "shot noise (junction_mv), noise_electrons the same referred to the input in electrons, "
          "and detector_noise_mv the detector's own noise")
    for name, value in figures(channel_model, frame_values, noise):
        print(f"{name} = {value:.6g}")
    print(f"low-gain model figures (GAIN 1, Cint + Cint2) at {PHOTOCURRENT_LOW * 1e12:g} pA, from the core, dark and noise "
          "decks run again in low gain with the same follower and junctions; no transistor frame checks them")
    for name, value in low_figures(channel_model, noise_low):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        environment = [os.environ[name] for name in
                       ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_CAP")]
    except KeyError as error:
        sys.exit(f"model: {error.args[0]} is not set; run the bench through signoff")
    directory, header, netlist, temperature, cap_corner = environment
    try:
        main(directory, header, netlist, float(temperature), cap_corner)
    except (OSError, ValueError) as error:
        sys.exit(f"model: {error}")
