import argparse
import csv
import math
import sys
from dataclasses import dataclass, field

import numpy as np

DEFAULT_RESISTANCE = 150e6  # off-chip resistor on TIN, ohm
COLUMNS = ("record", "level_v", "time_s", "out_v")
KINDS = ("force", "inject", "slope")


@dataclass(frozen=True)
class Range:
    """What the tester applies and expects in test inject in one gain range."""
    steps: tuple            # TIN - Vref of the three inject frames, V
    cint: float             # nominal Cint, F
    cint_min: float         # Cint a ramp may imply, F
    cint_max: float

    def expected_slope(self, step, gain, resistance, cint=None):
        """Ramp slope k for a TIN step: the pad draws (Vref - TIN)/R out of SUM onto Cint."""
        return -gain * step / (resistance * (self.cint if cint is None else cint))


# The low range's steps are five times the high range's, as its Cint is, so both ranges
# ramp alike: with a follower gain of 0.98, about 3.2 V/ms for each 10 mV of high-range
# step or 50 mV of low-range step, 0.09 to 0.27 V over the 15 samples. The windows hold
# each range's Cint over the cap corners (17 to 24 fF; 86 to 115 fF with Cint2) with room
# for the summing node's offset, and lie far apart, so a file of the other range, or a
# die whose GAIN pin does not take, is refused.
RANGES = {
    "high": Range(steps=(-0.010, -0.020, -0.030), cint=20.5e-15, cint_min=12e-15, cint_max=40e-15),
    "low": Range(steps=(-0.050, -0.100, -0.150), cint=100e-15, cint_min=60e-15, cint_max=200e-15),
}
STEP_TOLERANCE = 0.1        # share of a nominal step by which a record's level may differ


class RecordError(ValueError):
    pass


# FITS

def _finite_array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional sequence")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains a non-finite value")
    return array


def _least_squares_slope(x, y, x_name, y_name, min_distinct):
    x = _finite_array(x, x_name)
    y = _finite_array(y, y_name)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} values but {y_name} has {y.size}")
    distinct = np.unique(x).size
    if distinct < min_distinct:
        raise ValueError(f"need at least {min_distinct} distinct {x_name} values, got {distinct}")
    dx = x - x.mean()
    return float(np.dot(dx, y - y.mean()) / np.dot(dx, dx))


def _positive(value, name):
    value = float(value)
    if not math.isfinite(value) or value <= 0.0:
        raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return value


def follower_gain(vref, vout):
    return _least_squares_slope(vref, vout, "Vref", "OUT", 3)


def ramp_slope(time_s, vout):
    return _least_squares_slope(time_s, vout, "time", "OUT", 3)


def cint_from_ramps(steps, gain, resistance=DEFAULT_RESISTANCE):
    gain = _positive(gain, "follower gain")
    resistance = _positive(resistance, "resistance")
    if len(steps) < 2:
        raise ValueError(f"need at least 2 injection steps, got {len(steps)}")
    levels = [level for level, _ in steps]
    slopes = [slope for _, slope in steps]

    # Fitting k against the TIN step removes the summing node's offset voltage
    # and any leakage into SUM, which equation 4 of "A test method for current
    # responsivity of UV FPA detector" (Section 3.2) needs to know as Vref0.
    dk_dv = _least_squares_slope(levels, slopes, "TIN step", "ramp slope", 2)
    cint = -gain / (resistance * dk_dv)
    if not cint > 0.0:
        raise ValueError(f"Cint came out non-positive ({cint:.4g} F); check the sign of the TIN steps and slopes")
    return cint


def _steps_match(levels, chosen):
    """Each nominal step of a range stands once among the levels, within STEP_TOLERANCE, and nothing else."""
    if len(levels) != len(chosen.steps):
        return False
    return all(sum(abs(abs(level) - abs(step)) <= STEP_TOLERANCE * abs(step) for level in levels) == 1
               for step in chosen.steps)


def check_range(steps, gain, resistance, name):
    """Refuse inject steps and ramps that are not those of a gain range.

    steps holds (TIN - Vref, ramp slope k) pairs. The TIN levels must be the range's steps
    (_steps_match); their sign is free, since a pad above Vref ramps the other way and the
    law holds. Each ramp must imply a Cint, -G (TIN - Vref)/(R k), inside the range's window.
    """
    if name not in RANGES:
        raise ValueError(f"unknown range {name!r}; expected one of {', '.join(RANGES)}")
    chosen = RANGES[name]
    gain = _positive(gain, "follower gain")
    resistance = _positive(resistance, "resistance")
    levels = [level for level, _ in steps]
    if not _steps_match(levels, chosen):
        found = ", ".join(f"{1e3 * level:+.4g}" for level in sorted(levels, key=abs))
        wanted = ", ".join(f"{1e3 * step:+.4g}" for step in chosen.steps)
        others = [other for other, item in RANGES.items() if other != name and _steps_match(levels, item)]
        hint = f"; they are the {others[0]} range's, give --range {others[0]}" if others else ""
        raise ValueError(f"inject steps {found} mV from Vref are not the {name} range's {wanted} mV{hint}")
    for level, slope in steps:
        if slope == 0.0:
            raise ValueError(f"the ramp of the {1e3 * level:+.4g} mV step is flat")
        implied = -gain * level / (resistance * slope)
        if not chosen.cint_min <= implied <= chosen.cint_max:
            low, high = sorted(abs(chosen.expected_slope(level, gain, resistance, cint))
                               for cint in (chosen.cint_max, chosen.cint_min))
            raise ValueError(f"the {1e3 * level:+.4g} mV step ramps at {slope * 1e-3:.4g} V/ms, where the {name} range "
                             f"expects {low * 1e-3:.3g} to {high * 1e-3:.3g} V/ms in magnitude (Cint "
                             f"{chosen.cint_min * 1e15:.3g} to {chosen.cint_max * 1e15:.3g} fF; the ramp implies "
                             f"{implied * 1e15:.4g} fF)")


def cint_single(v_in, v_ref0, k, resistance, gain):
    resistance = _positive(resistance, "resistance")
    gain = _positive(gain, "follower gain")
    values = (float(v_in), float(v_ref0), float(k))
    if not all(math.isfinite(value) for value in values):
        raise ValueError("v_in, v_ref0 and k must be finite")
    v_in, v_ref0, k = values
    if k == 0.0:
        raise ValueError("ramp slope is zero")
    cint = -(v_in - v_ref0) / resistance * gain / k
    if not cint > 0.0:
        raise ValueError(f"Cint came out non-positive ({cint:.4g} F); check the sign of Vin - Vref0 and k")
    return cint


def photocurrent(v_reset, v_signal, cint, gain, t_int, detector_capacitance=0.0, amplifier_gain=math.inf):
    cint = _positive(cint, "Cint")
    gain = _positive(gain, "follower gain")
    t_int = _positive(t_int, "integration time")
    amplifier_gain = float(amplifier_gain)
    if not amplifier_gain > 0.0:
        raise ValueError(f"amplifier gain must be positive, got {amplifier_gain!r}")
    detector_capacitance = float(detector_capacitance)
    if not (math.isfinite(detector_capacitance) and detector_capacitance >= 0.0):
        raise ValueError(f"detector capacitance must be zero or positive, got {detector_capacitance!r}")

    # The integrator output rises with photocurrent, so the CDS signal is
    # V_S - V_R. The readout of "A test method for current responsivity of UV
    # FPA detector" (Section 2) falls instead and takes V_R - V_S.
    swing = np.asarray(v_signal, dtype=float) - np.asarray(v_reset, dtype=float)
    feedback = cint + (cint + detector_capacitance) / amplifier_gain
    current = swing * feedback / (gain * t_int)
    return float(current) if current.ndim == 0 else current


# RECORDS

@dataclass
class Records:
    force: list = field(default_factory=list)   # (Vref, OUT)
    inject: dict = field(default_factory=dict)  # TIN step -> [(time, OUT)]
    slope: list = field(default_factory=list)   # (Vin or TIN level, k)

    def force_levels(self):
        return [vref for vref, _ in self.force], [vout for _, vout in self.force]

    def inject_steps(self):
        steps = []
        for level in sorted(self.inject):
            times, outs = zip(*self.inject[level])
            steps.append((level, ramp_slope(times, outs)))
        return steps


def _number(text, column, line):
    text = text.strip()
    if not text:
        raise RecordError(f"line {line}: {column} is empty")
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"line {line}: {column} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RecordError(f"line {line}: {column} is not finite: {text!r}")
    return value


def _rows(lines):
    # Blank out comment lines rather than drop them, so that csv keeps the
    # file's own line numbers and a quote inside a comment opens no field.
    reader = csv.reader(("\n" if line.lstrip().startswith("#") else line for line in lines), strict=True)
    try:
        for row in reader:
            if any(cell.strip() for cell in row):
                yield reader.line_num, row
    except csv.Error as error:
        raise RecordError(f"line {reader.line_num}: {error}") from None


def parse_records(lines):
    rows = _rows(lines)

    # Header
    try:
        line, header = next(rows)
    except StopIteration:
        raise RecordError("file is empty: no header and no records") from None
    header = [name.strip() for name in header]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise RecordError(f"line {line}: header lacks column(s) {', '.join(missing)}; expected {','.join(COLUMNS)}")
    if len(header) != len(COLUMNS):
        raise RecordError(f"line {line}: header has unexpected column(s); expected {','.join(COLUMNS)}")
    index = {name: header.index(name) for name in COLUMNS}

    # Rows
    records = Records()
    count = 0
    for line, row in rows:
        if len(row) != len(COLUMNS):
            raise RecordError(f"line {line}: expected {len(COLUMNS)} fields, got {len(row)}")
        cell = {name: row[index[name]].strip() for name in COLUMNS}
        kind = cell["record"]
        level = _number(cell["level_v"], "level_v", line)
        out = _number(cell["out_v"], "out_v", line)

        if kind == "force":
            if cell["time_s"] and _number(cell["time_s"], "time_s", line) != 0.0:
                raise RecordError(f"line {line}: force record must have time_s empty or 0")
            records.force.append((level, out))
        elif kind == "inject":
            time = _number(cell["time_s"], "time_s", line)
            records.inject.setdefault(level, []).append((time, out))
        elif kind == "slope":
            if cell["time_s"]:
                raise RecordError(f"line {line}: slope record must have time_s empty")
            records.slope.append((level, out))
        else:
            raise RecordError(f"line {line}: unknown record kind {kind!r}; expected one of {', '.join(KINDS)}")
        count += 1

    # Completeness
    if count == 0:
        raise RecordError("file has a header but no records")
    if records.force:
        levels = len({vref for vref, _ in records.force})
        if levels < 3:
            raise RecordError(f"force records cover {levels} Vref level(s); at least 3 are needed")
    if records.inject and records.slope:
        raise RecordError("inject and slope records cannot be mixed in one file")
    if records.inject:
        if len(records.inject) < 2:
            raise RecordError(f"inject records cover {len(records.inject)} TIN step(s); at least 2 are needed")
        for level, samples in records.inject.items():
            times = [time for time, _ in samples]
            if len(samples) < 3:
                raise RecordError(f"inject step {level:g} V has {len(samples)} sample(s); at least 3 are needed")
            if len(set(times)) != len(times):
                raise RecordError(f"inject step {level:g} V repeats a sample time")
    if records.slope and len(records.slope) < 2:
        raise RecordError("slope records: at least 2 are needed")
    return records


def read_records(path):
    try:
        with open(path, newline="", encoding="utf-8") as stream:
            return parse_records(stream)
    except UnicodeDecodeError as error:
        raise RecordError(f"{path}: not UTF-8 text ({error.reason})") from None


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m elkray.tester")
    parser.add_argument("records", help="CSV with columns record,level_v,time_s,out_v")
    parser.add_argument("--range", choices=tuple(RANGES), default="high",
                        help="gain range of the inject records, whose TIN steps and ramps are checked (default high)")
    parser.add_argument("--resistance", type=float, default=DEFAULT_RESISTANCE, help="TIN series resistor, ohm")
    parser.add_argument("--gain", type=float, help="follower gain; overrides the force records for Cint")
    parser.add_argument("--vref0", type=float, help="summing node voltage for equation 4 on slope records, V")
    args = parser.parse_args(argv)

    try:
        records = read_records(args.records)
        results = []
        gain = args.gain
        if records.force:
            measured = follower_gain(*records.force_levels())
            results.append(("gain", measured))
            if gain is None:
                gain = measured
        if (records.inject or records.slope) and gain is None:
            raise ValueError("no follower gain: give --gain or include force records")

        if records.inject:
            steps = records.inject_steps()
            cint = cint_from_ramps(steps, gain, args.resistance)
            check_range(steps, gain, args.resistance, args.range)
            results.append(("cint_ff", cint * 1e15))

        if records.slope:
            if args.vref0 is not None:
                for number, (level, k) in enumerate(records.slope, start=1):
                    cint = cint_single(level, args.vref0, k, args.resistance, gain)
                    results.append((f"cint_pf_{number}", cint * 1e12))
            cint = cint_from_ramps(records.slope, gain, args.resistance)
            results.append(("cint_pf", cint * 1e12))
    except (OSError, ValueError) as error:
        print(f"{parser.prog}: error: {error}", file=sys.stderr)
        return 1

    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
