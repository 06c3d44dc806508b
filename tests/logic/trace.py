"""Compares the sequencer's gate-level trace from ngspice with its RTL trace from Icarus.

usage: trace.py GATES.dat RTL.log
GATES.dat is the wrdata table of tests/logic/gates.sp (time and twelve outputs between 0
and 1, one row a microsecond); RTL.log is the output of tests/logic/trace_tb.sv (a header,
then the sample number and twelve bits a row). Prints gate_mismatches = N, the number of
samples after the first clock edge where any output differs, and exits 1 when either
trace cannot be read in full.
"""

import sys

OUTPUTS = ["sync", "az_n", "sum_n", "rst", "sh", "t1", "t2", "t3_n", "frc_n", "lg", "hg_n", "stby"]
FIRST = 1     # sample 0 comes before the first clock edge, where neither simulator has reset yet
REPORT = 10


class TraceError(Exception):
    pass


def read_gates(text, samples):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != ["time", *OUTPUTS]:
        raise TraceError(f"gate trace header is not time and {' '.join(OUTPUTS)}")
    rows = []
    for number, words in enumerate(lines[1:]):
        if len(words) != len(OUTPUTS) + 1:
            raise TraceError(f"gate trace row {number} has {len(words)} columns")
        try:
            time, *levels = map(float, words)
        except ValueError:
            raise TraceError(f"gate trace row {number} is not numbers") from None
        if abs(time - number * 1e-6) > 1e-9:
            raise TraceError(f"gate trace row {number} is at {time:g} s, not {number} us")
        bits = []
        for name, level in zip(OUTPUTS, levels):
            if 0.1 < level < 0.9 or not -0.1 <= level <= 1.1:
                raise TraceError(f"gate trace row {number}: {name} is at {level:g}, neither 0 nor 1")
            bits.append(int(level > 0.5))
        rows.append(bits)
    if len(rows) != samples:
        raise TraceError(f"gate trace has {len(rows)} rows, not {samples}")
    return rows


def read_rtl(text, samples):
    lines = [line.split() for line in text.splitlines() if line.strip() and "$finish" not in line]
    if not lines or lines[0] != ["time", *OUTPUTS]:
        raise TraceError(f"RTL trace header is not time and {' '.join(OUTPUTS)}")
    rows = []
    for number, words in enumerate(lines[1:]):
        if len(words) != len(OUTPUTS) + 1 or words[0] != str(number):
            raise TraceError(f"RTL trace row {number} is {' '.join(words)!r}")
        if number >= FIRST and any(word not in ("0", "1") for word in words[1:]):
            raise TraceError(f"RTL trace row {number} has an unknown output: {' '.join(words)}")
        rows.append([int(word) if word in ("0", "1") else None for word in words[1:]])
    if len(rows) != samples:
        raise TraceError(f"RTL trace has {len(rows)} rows, not {samples}")
    return rows


def mismatches(gates, rtl):
    """(sample, names of the outputs that differ) for each sample from FIRST on."""
    found = []
    for number in range(FIRST, len(rtl)):
        names = [name for name, g, r in zip(OUTPUTS, gates[number], rtl[number]) if g != r]
        if names:
            found.append((number, names))
    return found


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as gates_file, open(argv[1]) as rtl_file:
            gates_text, rtl_text = gates_file.read(), rtl_file.read()
        rtl_lines = [line for line in rtl_text.splitlines() if line.strip() and "$finish" not in line]
        samples = len(rtl_lines) - 1
        if samples <= FIRST:
            raise TraceError("RTL trace has no samples")
        rtl = read_rtl(rtl_text, samples)
        gates = read_gates(gates_text, samples)
    except (OSError, TraceError) as error:
        print(f"trace.py: {error}", file=sys.stderr)
        return 1
    found = mismatches(gates, rtl)
    for number, names in found[:REPORT]:
        print(f"MISMATCH at {number} us: {' '.join(names)}", file=sys.stderr)
    print(f"gate_mismatches = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
