import argparse
import json
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19

# FRAME TIMING
# times from the frame start: S_az opens, reset opens, then S_sh opens for V_R and V_S
AZ_OPEN = 20e-6
RESET_OPEN = 27e-6
RESET_SAMPLE = 42e-6
SIGNAL_SAMPLE = 1042e-6
INTEGRATION = SIGNAL_SAMPLE - RESET_SAMPLE

# BENCH DETECTOR
DETECTOR_CAPACITANCE = 1e-12
DETECTOR_RESISTANCE = 1e9

# KIT MIM CAPACITORS
# area capacitance (F/um2) and the growth of W and L (um) at each cap corner
MIM = {"low": (1.78e-15, 0.055), "typ": (2.0e-15, 0.15), "high": (2.23e-15, 0.245)}
CINT_PLATE = (3.05, 3.05)       # drawn W and L of Cint, um
CINT2_PLATE = (6.15, 6.15)      # drawn W and L of Cint2, um

# GAIN RANGES
# GAIN 0, high gain: Cint alone integrates, and Cint2 sits between SUM and Vref, where it
# only adds to the summing node's capacitance. GAIN 1, low gain: Cint2 joins Cint. Each
# range has its own capacitances, gain over the swing, offsets and noise terms, measured
# by block runs in that range; the follower, the junctions on SUM and INM and the
# temperature are shared. The low range's photocurrent gives about the same swing.
RANGES = ("high", "low")
PLATES = {"high": (CINT_PLATE,), "low": (CINT_PLATE, CINT2_PLATE)}
PHOTOCURRENT = {"high": 5e-12, "low": 25e-12}
RANGE_PARAMETERS = ("cint", "c_chip", "amplifier", "bias", "bias_level", "sample_bias", "sample_level",
                    "dark_current", "noise")

SOLVER_TOLERANCE = 1e-10
TRIAL_STEP = 1e-4               # reset step on SUM of the second trial, V
START_TOLERANCE = 1e-9          # V
START_ITERATIONS = 8
DEFAULT_PARAMETERS = Path("build/sweeps/frame/spec/model/tt/model_parameters.json")


class ModelError(ValueError):
    pass


# INJECTION EFFICIENCY

def published_efficiency(gain_db, cint, t_int, rj, cj):
    """exp(-t_int / (Rj (Cj + (1 + A) Cint))), the share of Iph reaching Cint as published."""
    gain = 10 ** (gain_db / 20)
    return math.exp(-t_int / (rj * (cj + (1 + gain) * cint)))


def charge_share(gain, cint, t_int, rj, cj, c_chip=0.0):
    """Share of the photocharge on Cint after t_int, for a constant gain A and no bias error.

    With x = -y/A at SUM, the node equation (Cint + (C_s + Cint)/A) dy/dt = Iph - y/(A Rj)
    has y(t) = A Rj Iph (1 - exp(-t/tau)) with tau = Rj (C_s + (1 + A) Cint), C_s = Cj + C_chip.
    """
    tau = rj * (cj + c_chip + (1 + gain) * cint)
    return gain * rj * cint * -math.expm1(-t_int / tau) / t_int


# CINT SPREAD

def mim_capacitance(width, length, corner):
    area, growth = MIM[corner]
    return area * (width + growth) * (length + growth)


def cint_spread(cint, corner, plates=(CINT_PLATE,)):
    """Cint at every cap corner, the stray measured at one corner kept as it is.

    plates are the drawn W and L of each MIM plate that integrates: Cint's alone in high
    gain, Cint's and Cint2's in low gain.
    """
    if corner not in MIM:
        raise ModelError(f"cap corner {corner!r} is not one of {', '.join(MIM)}")

    def drawn(at):
        return sum(mim_capacitance(width, length, at) for width, length in plates)

    stray = cint - drawn(corner)
    return {other: drawn(other) + stray for other in MIM}


# BLOCKS

@dataclass
class Amplifier:
    """The OTA seen from SUM: gain A over the output level, and a one-pole roll-off."""
    levels: np.ndarray      # output level, V
    gain: np.ndarray        # A at each level
    unity: float            # unity-gain angular frequency, rad/s

    def __post_init__(self):
        self.levels = _table(self.levels, "amplifier levels", rising=True)
        self.gain = _table(self.gain, "amplifier gain", positive=True, size=len(self.levels))
        self.unity = _positive(self.unity, "amplifier unity-gain frequency")
        step = np.diff(self.levels)
        inverse = 1 / self.gain
        self._input = np.concatenate([[0.0], np.cumsum(step * (inverse[1:] + inverse[:-1]) / 2)])

    def check(self, level):
        low, high = self.levels[0], self.levels[-1]
        if not np.all((level >= low) & (level <= high)):
            raise ModelError(f"the integrator output reaches {np.min(level) if np.min(level) < low else np.max(level):.4g} V, "
                             f"outside the gain measured from {low:.4g} to {high:.4g} V")

    def gain_at(self, level):
        self.check(level)
        return 1 / np.interp(level, self.levels, 1 / self.gain)

    def input_for(self, level):
        """Input that holds the output at a level, less the input at the lowest level: the integral of dv/A."""
        self.check(level)
        inverse = 1 / self.gain
        index = np.clip(np.searchsorted(self.levels, level, side="right") - 1, 0, len(self.levels) - 2)
        step = level - self.levels[index]
        slope = (inverse[index + 1] - inverse[index]) / (self.levels[index + 1] - self.levels[index])
        return self._input[index] + step * (inverse[index] + slope * step / 2)


@dataclass
class Follower:
    hold: np.ndarray        # V
    out: np.ndarray         # V

    def __post_init__(self):
        self.hold = _table(self.hold, "follower hold levels", rising=True)
        self.out = _table(self.out, "follower output", size=len(self.hold))
        if np.any(np.diff(self.out) <= 0):
            raise ModelError("follower output does not rise with its input")
        self._spline = CubicSpline(self.hold, self.out)

    def _check(self, hold):
        if not np.all((hold >= self.hold[0]) & (hold <= self.hold[-1])):
            raise ModelError(f"hold level {np.min(hold):.4g} to {np.max(hold):.4g} V leaves the follower's "
                             f"measured range {self.hold[0]:.4g} to {self.hold[-1]:.4g} V")

    def __call__(self, hold):
        self._check(hold)
        return self._spline(hold)

    def slope(self, hold):
        self._check(hold)
        return self._spline(hold, 1)


@dataclass
class Detector:
    cj: float = DETECTOR_CAPACITANCE
    rj: float = DETECTOR_RESISTANCE     # math.inf for an ideal source

    def __post_init__(self):
        self.cj = _at_least_zero(self.cj, "detector Cj")
        self.rj = _positive(self.rj, "detector Rj")


@dataclass
class Channel:
    """Parameters of one channel at one corner."""
    cint: float             # effective Cint, F
    c_chip: float           # capacitance on SUM besides Cint and the detector, F
    amplifier: Amplifier
    follower: Follower
    bias: float             # detector bias once settled after reset, dark, V
    bias_level: float       # integrator output where it was measured, V
    sample_bias: float      # detector bias where S_sh opens for V_R, dark, V
    sample_level: float     # integrator output there, V
    dark_current: float     # leakage out of SUM and INM, A
    junction_current: float     # sum of |I_forward| + |I_reverse| over the junctions on SUM and INM, A
    noise: dict = field(default_factory=dict)      # variance of each .noise term at OUT, V^2
    temperature: float = 27.0
    cap_corner: str = "typ"
    gain_range: str = "high"
    low: dict = None        # the low range's RANGE_PARAMETERS, on a high-range channel that has them

    def __post_init__(self):
        if self.gain_range not in RANGES:
            raise ModelError(f"gain range {self.gain_range!r} is not one of {', '.join(RANGES)}")
        if self.low is not None:
            if self.gain_range != "high":
                raise ModelError("only a high-range channel holds the low range's parameters")
            if not isinstance(self.low, dict):
                raise ModelError("the low range's parameters are not a table of names")
            missing = [name for name in RANGE_PARAMETERS if name not in self.low]
            unknown = [name for name in self.low if name not in RANGE_PARAMETERS]
            if missing or unknown:
                raise ModelError(f"the low range's parameters lack {', '.join(missing) or 'nothing'} "
                                 f"and hold unknown {', '.join(unknown) or 'nothing'}")
            self.in_range("low")
        self.cint = _positive(self.cint, "Cint")
        self.c_chip = _at_least_zero(self.c_chip, "SUM capacitance")
        self.junction_current = _finite(self.junction_current, "junction current")
        if self.junction_current <= 0:
            raise ModelError(f"junction current must be positive, got {self.junction_current:g}")
        for name in ("bias", "bias_level", "sample_bias", "sample_level", "dark_current", "temperature"):
            setattr(self, name, _finite(getattr(self, name), name.replace("_", " ")))
        for name, value in self.noise.items():
            self.noise[name] = _finite(value, f"noise term {name}")

    def in_range(self, name):
        """The channel in a gain range: itself, or its low range's parameters with the shared ones."""
        if name not in RANGES:
            raise ModelError(f"gain range {name!r} is not one of {', '.join(RANGES)}")
        if name == self.gain_range:
            return self
        if self.low is None:
            raise ModelError(f"the parameters hold no {name} range: the model bench of this commit measures it")
        try:
            return Channel(**{**self.__dict__, **self.low, "gain_range": name, "low": None})
        except ModelError as error:
            raise ModelError(f"low range: {error}") from None


# INTEGRATOR

def _static_bias(channel, level):
    """Detector bias at which the OTA holds its output at a level."""
    amplifier = channel.amplifier
    return channel.bias - (amplifier.input_for(level) - amplifier.input_for(channel.bias_level))


def integrate(channel, detector, photocurrent, times, start):
    """Detector bias x and integrator output v at the given times after reset opens.

    SUM:  (C_s + Cint) dx/dt = Cint dv/dt - Iph - x/Rj - I_dark,  C_s = Cj + C_chip
    OTA:  dv/dt = w_u (x_static(v) - x), where x_static(v) = bias - integral of dv/A
    """
    c_sum = detector.cj + channel.c_chip + channel.cint
    conductance = 0.0 if math.isinf(detector.rj) else 1 / detector.rj
    unity = channel.amplifier.unity

    def slopes(_, state):
        bias, level = state
        rise = unity * (_static_bias(channel, level) - bias)
        return [(channel.cint * rise - photocurrent - bias * conductance - channel.dark_current) / c_sum, rise]

    times = np.atleast_1d(np.asarray(times, dtype=float))
    solution = solve_ivp(slopes, (0.0, times[-1]), start, method="LSODA", t_eval=times,
                         rtol=SOLVER_TOLERANCE, atol=[1e-12, 1e-12])
    if not solution.success:
        raise ModelError(f"integrator solution failed: {solution.message}")
    return solution.y


def reset_start(channel, detector):
    """Bias and level just after reset opens that give the dark bias and level measured at V_R.

    The reset switch leaves a step on SUM that the loop removes with its own time
    constant, and what is left of it at V_R moves the output during the frame. The
    bias at V_R is nearly linear in the step, so a few secant steps find it.
    """
    sample = RESET_SAMPLE - RESET_OPEN
    level = channel.sample_level

    def at_sample(bias):
        return integrate(channel, detector, 0.0, [sample], [bias, level])[:, -1]

    trials = [channel.bias, channel.bias - TRIAL_STEP]
    reached = [at_sample(bias) for bias in trials]
    for _ in range(START_ITERATIONS):
        if abs(reached[-1][0] - channel.sample_bias) <= START_TOLERANCE:
            return [trials[-1], 2 * level - reached[-1][1]]
        if reached[-1][0] == reached[-2][0]:
            break
        slope = (trials[-1] - trials[-2]) / (reached[-1][0] - reached[-2][0])
        trials.append(trials[-1] + (channel.sample_bias - reached[-1][0]) * slope)
        reached.append(at_sample(trials[-1]))
    raise ModelError(f"no reset step on SUM meets the bias at V_R (last miss {reached[-1][0] - channel.sample_bias:.3g} V)")


def held_levels(channel, detector, photocurrent, t_int=INTEGRATION, start=None):
    """Integrator output where S_sh opens for V_R and for V_S."""
    start = reset_start(channel, detector) if start is None else start
    sample = RESET_SAMPLE - RESET_OPEN
    return integrate(channel, detector, photocurrent, [sample, sample + t_int], start)[1]


def swing(channel, detector, photocurrent, t_int=INTEGRATION):
    """CDS swing at OUT, V_S - V_R."""
    reset, signal = held_levels(channel, detector, photocurrent, t_int)
    return float(channel.follower(signal) - channel.follower(reset))


def efficiency(channel, detector, photocurrent, t_int=INTEGRATION):
    """Share of the photocharge reaching Cint, against an ideal source, both less their dark swing.

    Every run starts from the detector channel's reset step, which the differences remove.
    """
    ideal = Detector(cj=0.0, rj=math.inf)
    start = reset_start(channel, detector)
    step = [np.diff(held_levels(channel, source, current, t_int, start))[0]
            for source in (detector, ideal) for current in (photocurrent, 0.0)]
    return (step[0] - step[1]) / (step[2] - step[3])


def lowest_gain(channel, detector, photocurrent, t_int=INTEGRATION, points=50):
    """Lowest OTA gain between the two held levels."""
    reset, signal = held_levels(channel, detector, photocurrent, t_int)
    return float(np.min(channel.amplifier.gain_at(np.linspace(reset, signal, points))))


def follower_gain(channel, detector, photocurrent, t_int=INTEGRATION):
    reset, signal = held_levels(channel, detector, photocurrent, t_int)
    return float((channel.follower(signal) - channel.follower(reset)) / (signal - reset))


# NOISE AFTER CDS

def auto_zero_gain(cint, rj, t_int=INTEGRATION):
    """A bias held on SUM draws bias/Rj, which reaches the output t_int/(Rj Cint) fold."""
    return t_int / (rj * cint)


def noise_gain(channel, detector):
    return 1 + (detector.cj + channel.c_chip) / channel.cint


def dark_follower_gain(channel):
    """The follower's slope where HOLD sits at V_R, dark."""
    return float(channel.follower.slope(channel.sample_level))


def junction_noise(channel, t_int=INTEGRATION):
    """Shot noise of the junctions on SUM and INM after CDS at OUT, V rms.

    Each junction's noise current, 2q(|I_forward| + |I_reverse|) per hertz, is integrated
    on Cint between the two samples, which gives q I t_int / Cint^2 for the sum I of
    those currents, and reaches OUT through the follower.
    """
    charge = math.sqrt(ELEMENTARY_CHARGE * channel.junction_current * t_int)
    return charge / channel.cint * abs(dark_follower_gain(channel))


def input_electrons(channel, noise):
    """Noise at OUT referred to the charge on Cint, in electrons."""
    return noise / abs(dark_follower_gain(channel)) * channel.cint / ELEMENTARY_CHARGE


def output_noise(channel, detector, t_int=INTEGRATION):
    """Noise after CDS at OUT, V rms, from the terms measured with the bench detector.

    The auto-zero sample scales with the gain through Rj, the OTA's integration noise
    with the noise gain, and their shared 1/f part with both. The hold, follower and
    junction terms do not see the detector.
    """
    if t_int != INTEGRATION:
        raise ModelError("the noise terms were measured for the normal frame's integration alone")
    bench = Detector()
    missing = [name for name in ("az_sample", "integration", "follower", "flicker_cross") if name not in channel.noise]
    if missing:
        raise ModelError(f"noise terms missing: {', '.join(missing)}")
    through_rj = auto_zero_gain(channel.cint, detector.rj, t_int) / auto_zero_gain(channel.cint, bench.rj)
    through_sum = noise_gain(channel, detector) / noise_gain(channel, bench)
    variance = (channel.noise["az_sample"] * through_rj ** 2 + channel.noise["integration"] * through_sum ** 2
                + channel.noise["flicker_cross"] * through_rj * through_sum + channel.noise["follower"]
                + junction_noise(channel, t_int) ** 2)
    return math.copysign(math.sqrt(abs(variance)), variance)


def detector_noise(channel, detector, gain, t_int=INTEGRATION):
    """The detector's own noise at OUT: sqrt(2 kT t_int / Rj) / Cint through the follower."""
    kelvin = channel.temperature + 273.15
    return math.sqrt(2 * BOLTZMANN * kelvin * t_int / detector.rj) / channel.cint * abs(gain)


# PARAMETERS

def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite: {value!r}")
    return value


def _positive(value, name):
    value = float(value) if value == math.inf else _finite(value, name)
    if value <= 0:
        raise ModelError(f"{name} must be positive, got {value:g}")
    return value


def _at_least_zero(value, name):
    value = _finite(value, name)
    if value < 0:
        raise ModelError(f"{name} must not be negative, got {value:g}")
    return value


def _table(values, name, rising=False, positive=False, size=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise ModelError(f"{name} needs at least two values")
    if size is not None and array.size != size:
        raise ModelError(f"{name} has {array.size} values, against {size} levels")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} holds a value that is not finite")
    if rising and np.any(np.diff(array) <= 0):
        raise ModelError(f"{name} does not rise")
    if positive and np.any(array <= 0):
        raise ModelError(f"{name} holds a value that is not positive")
    return array


def _range_dict(parameters):
    """A range's parameters as plain numbers and lists."""
    amplifier = parameters["amplifier"]
    return {
        "cint": parameters["cint"], "c_chip": parameters["c_chip"],
        "amplifier": {"levels": amplifier.levels.tolist(), "gain": amplifier.gain.tolist(), "unity": amplifier.unity},
        "bias": parameters["bias"], "bias_level": parameters["bias_level"],
        "sample_bias": parameters["sample_bias"], "sample_level": parameters["sample_level"],
        "dark_current": parameters["dark_current"], "noise": dict(parameters["noise"]),
    }


def to_dict(channel):
    """The high range's parameters and the shared ones at the top, and the low range's under "low"."""
    if channel.gain_range != "high":
        raise ModelError("the parameters are written from the high-range channel")
    data = _range_dict(channel.__dict__)
    data.update({
        "follower": {"hold": channel.follower.hold.tolist(), "out": channel.follower.out.tolist()},
        "junction_current": channel.junction_current,
        "temperature": channel.temperature, "cap_corner": channel.cap_corner,
    })
    if channel.low is not None:
        data["low"] = _range_dict(channel.low)
    return data


def _range_from_dict(data):
    amplifier = data["amplifier"]
    return {
        "cint": data["cint"], "c_chip": data["c_chip"],
        "amplifier": Amplifier(np.asarray(amplifier["levels"]), np.asarray(amplifier["gain"]), amplifier["unity"]),
        "bias": data["bias"], "bias_level": data["bias_level"],
        "sample_bias": data["sample_bias"], "sample_level": data["sample_level"],
        "dark_current": data["dark_current"], "noise": dict(data["noise"]),
    }


def from_dict(data):
    """A channel from to_dict's table; one written before the low range was measured has no "low"."""
    if not isinstance(data, dict):
        raise ModelError("the parameters are not a table of names")
    where = "parameter"
    try:
        follower = data["follower"]
        parameters = _range_from_dict(data)
        where = "low range parameter"
        low = None if data.get("low") is None else _range_from_dict(data["low"])
        return Channel(
            **parameters, follower=Follower(np.asarray(follower["hold"]), np.asarray(follower["out"])),
            junction_current=data["junction_current"],
            temperature=data["temperature"], cap_corner=str(data["cap_corner"]), low=low)
    except KeyError as error:
        raise ModelError(f"{where} {error.args[0]!r} is missing") from None
    except (TypeError, AttributeError):
        raise ModelError("a parameter group is not a table of names") from None


def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    try:
        return from_dict(data)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


# COMMAND LINE

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
QUANTITY = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.I)


def quantity(text):
    """A number with an optional SPICE prefix (1p, 2.5meg, 1e-12)."""
    match = QUANTITY.fullmatch(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number with an optional prefix (f p n u m k meg g)")
    value = float(match[1]) * PREFIXES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not finite")
    return value


def report(channel, detector, photocurrent, t_int):
    """The figures of a channel in its gain range (channel.in_range gives it)."""
    integrating = "Cint" if channel.gain_range == "high" else "Cint + Cint2"
    lines = [f"gain range {channel.gain_range} (GAIN {RANGES.index(channel.gain_range)}): {integrating} "
             f"{channel.cint * 1e15:.4g} fF, the rest of SUM {channel.c_chip * 1e15:.4g} fF",
             f"detector Cj {detector.cj * 1e12:.4g} pF, Rj {detector.rj / 1e9:.4g} GOhm, "
             f"Iph {photocurrent * 1e12:.4g} pA, t_int {t_int * 1e6:.6g} us",
             f"parameters measured at {channel.temperature:g} C, cap corner {channel.cap_corner}"]
    lowest = lowest_gain(channel, detector, photocurrent, t_int)
    share = efficiency(channel, detector, photocurrent, t_int)
    published = published_efficiency(20 * math.log10(lowest), channel.cint, t_int, detector.rj, detector.cj)
    volts = swing(channel, detector, photocurrent, t_int)
    gain = follower_gain(channel, detector, photocurrent, t_int)
    lines += [f"efficiency_pct = {100 * share:.4f}",
              f"published_efficiency_pct = {100 * published:.4f}",
              f"swing_mv = {1e3 * volts:.4f}"]

    spread = cint_spread(channel.cint, channel.cap_corner, PLATES[channel.gain_range])
    for corner, cint in spread.items():
        other = Channel(**{**channel.__dict__, "cint": cint})
        lines.append(f"swing_cap_{corner}_mv = {1e3 * swing(other, detector, photocurrent, t_int):.4f}")

    lines.append(f"junction_mv = {1e3 * junction_noise(channel, t_int):.4f}")
    if t_int == INTEGRATION:
        noise = output_noise(channel, detector, t_int)
        lines += [f"noise_mv = {1e3 * noise:.4f}", f"noise_electrons = {input_electrons(channel, noise):.1f}"]
    else:
        lines.append("noise_mv: not given, the .noise terms hold for the normal frame's integration alone")
    lines.append(f"detector_noise_mv = {1e3 * detector_noise(channel, detector, gain, t_int):.4f}")
    lines.append("noise is a .noise estimate plus sampled kT/C, scaled from the bench detector, plus the junctions' "
                 "shot noise, which scales with t_int and not with the detector; detector_noise is the detector's own")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m elkray.model",
                                     description="Expected efficiency, swing and noise of the channel with a given detector")
    parser.add_argument("--cj", type=quantity, required=True, help="detector capacitance, F (1p)")
    parser.add_argument("--rj", type=quantity, required=True, help="detector shunt resistance, ohm (1g)")
    parser.add_argument("--gain", choices=RANGES, default="high",
                        help="gain range: high (GAIN 0, Cint) or low (GAIN 1, Cint + Cint2); default high")
    parser.add_argument("--iph", type=quantity,
                        help="photocurrent leaving IN, A (default 5p in high gain, 25p in low gain)")
    parser.add_argument("--t-int", type=quantity, default=INTEGRATION, help="integration time, s (default 1m)")
    parser.add_argument("--parameters", type=Path, default=DEFAULT_PARAMETERS,
                        help=f"a corner's parameters written by the model bench (default {DEFAULT_PARAMETERS}, from make frame)")
    options = parser.parse_args(arguments)
    if options.iph is None:
        options.iph = PHOTOCURRENT[options.gain]
    try:
        if options.iph < 0:
            raise ModelError("the photocurrent must not be negative")
        _positive(options.t_int, "t_int")
        if options.parameters == DEFAULT_PARAMETERS and not DEFAULT_PARAMETERS.exists():
            raise ModelError(f"{DEFAULT_PARAMETERS} is missing: make frame writes it, or give --parameters")
        channel = load(options.parameters).in_range(options.gain)
        detector = Detector(options.cj, options.rj)
        print("\n".join(report(channel, detector, options.iph, options.t_int)))
    except ModelError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
