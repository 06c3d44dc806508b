"""Figures of the power bench: the channel's transistors from the deck, and the sequencer from the kit's Liberty tables."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "logic" / "sequencer_cells.v"
TESTBENCH = ROOT / "tests" / "logic" / "activity_tb.sv"
SCRIPT = ROOT / "logic" / "power.tcl"
CELL_LIBRARY = Path("sky130A", "libs.ref", "sky130_fd_sc_hd")
SCOPE = "activity_tb/dut"

FRAME_NS = 1_050_000        # the deck's averaging window
CLOCK_HZ = 1e6
SUPPLY_STEP = 0.005         # V, between a corner and a Liberty's supply
# The kit has tt tables at 25 C, and the specification sets power at 27 C. Those tables
# are taken for it, and a corner further than 2 C from every table gets no logic figure.
TEMPERATURE_STEP = 2.0
TIMEOUT = 300               # s, each tool

LIBERTY_NAME = re.compile(r"sky130_fd_sc_hd__(?P<process>[a-z]{2})_(?P<sign>n?)(?P<temp>\d+)C_(?P<volts>\d)v(?P<hundredths>\d\d)\.lib")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
PIN_CAPACITANCE = re.compile(rf"^\s*Pin capacitance:\s*({NUMBER})(?:-({NUMBER}))?\s*$")
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)\s*$")
ANNOTATED = re.compile(r"^vcd\s+(\d+)\s*$")


class PowerError(ValueError):
    pass


# DECK

def deck_value(text, name):
    """The deck's one value of name, or None with the deck's reasons where its checks did not hold."""
    values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    refusals = [line.strip().strip('"') for line in text.splitlines() if "so no figure" in line]
    if refusals and values:
        raise PowerError(f"the deck printed {name} and also refused it")
    if refusals:
        return None, refusals
    if len(values) != 1:
        raise PowerError(f"the deck printed {name} {len(values)} times and gave no reason")
    try:
        value = float(values[0])
    except ValueError:
        raise PowerError(f"{name} is {values[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise PowerError(f"{name} is {values[0]}")
    return value, []


def deck_power(text):
    """The deck's analog_power_uw, or None with the deck's reasons where its checks did not hold."""
    return deck_value(text, "analog_power_uw")


# LIBERTY

def liberty_for(folder, process, vdd, temp):
    """The kit's Liberty file for this process, supply and temperature, or None."""
    found = []
    for path in sorted(Path(folder).glob("sky130_fd_sc_hd__*.lib")):
        match = LIBERTY_NAME.fullmatch(path.name)
        if not match or match["process"] != process:
            continue
        volts = int(match["volts"]) + int(match["hundredths"]) / 100
        degrees = (-1 if match["sign"] else 1) * int(match["temp"])
        if abs(volts - vdd) <= SUPPLY_STEP and abs(degrees - temp) <= TEMPERATURE_STEP:
            found.append((abs(degrees - temp), path))
    return min(found)[1] if found else None


def parse_report(text):
    """Liberty power in W and the clock net's pin capacitance in pF from the OpenSTA log."""
    for line in text.splitlines():
        if re.match(r"^\s*(Error|Warning)\b", line):
            raise PowerError(f"OpenSTA: {line.strip()}")
    totals = [TOTAL.match(line) for line in text.splitlines() if line.startswith("Total")]
    if len(totals) != 1 or not totals[0]:
        raise PowerError("the power report has no single readable Total line")
    internal, switching, leakage, total = map(float, totals[0].groups())
    if not total > 0 or abs(internal + switching + leakage - total) > 1e-5 * total:
        raise PowerError(f"the power report's total {total:.6g} W is not the sum of its parts")

    unannotated = [int(match[1]) for match in map(UNANNOTATED.match, text.splitlines()) if match]
    annotated = [int(match[1]) for match in map(ANNOTATED.match, text.splitlines()) if match]
    if len(unannotated) != 1 or len(annotated) != 1:
        raise PowerError("the report has no activity annotation count")
    if unannotated[0] or not annotated[0]:
        raise PowerError(f"{unannotated[0]} pins have no activity from the VCD, {annotated[0]} have")

    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.strip() == "Net clk"]
    if len(starts) != 1:
        raise PowerError("the report has no clock net")
    capacitances = [PIN_CAPACITANCE.match(line) for line in lines[starts[0]:starts[0] + 4]]
    capacitances = [match for match in capacitances if match]
    if len(capacitances) != 1:
        raise PowerError("the clock net has no pin capacitance")
    low, high = capacitances[0].groups()
    clock_pf = float(low) if high is None else (float(low) + float(high)) / 2
    if not clock_pf > 0:
        raise PowerError(f"the clock net's pin capacitance is {clock_pf} pF")
    return total, clock_pf


def activity_window(text):
    """Check the testbench's frame and window, in ns."""
    found = dict(re.findall(r"(?m)^(window_ns|sync_period_ns)\s*=\s*(\S+)\s*$", text))
    for name in ("window_ns", "sync_period_ns"):
        if found.get(name) != str(FRAME_NS):
            raise PowerError(f"the activity testbench gave {name} {found.get(name)}, not {FRAME_NS}")


def run_tool(argv, folder, environment=None):
    if shutil.which(argv[0]) is None:
        raise PowerError(f"{argv[0]} is not installed")
    try:
        done = subprocess.run(argv, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                              env=None if environment is None else os.environ | environment)
    except subprocess.TimeoutExpired:
        raise PowerError(f"{argv[0]} ran over {TIMEOUT} s") from None
    output = done.stdout + done.stderr
    Path(folder, f"{Path(argv[0]).name}.log").write_text(output)
    if done.returncode != 0:
        raise PowerError(f"{argv[0]} exited with {done.returncode}: {output[-300:]}")
    return output


def liberty_power(folder, liberty, pdk_root, plusargs=(), window=activity_window):
    """Run the gates over the frame in Icarus and OpenSTA on the activity; the OpenSTA log.
    The testbench writes activity.vcd, and window checks what it printed."""
    models = Path(pdk_root, CELL_LIBRARY, "verilog")
    for path in (NETLIST, TESTBENCH, SCRIPT, models / "primitives.v", models / "sky130_fd_sc_hd.v"):
        if not path.is_file():
            raise PowerError(f"{path} is missing")
    vcd = Path(folder, "activity.vcd")
    vcd.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "activity.vvp",
              str(models / "primitives.v"), str(models / "sky130_fd_sc_hd.v"), str(NETLIST), str(TESTBENCH)], folder)
    window(run_tool(["vvp", "-n", "activity.vvp", *plusargs], folder))
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise PowerError("the activity testbench wrote no VCD")
    environment = {"LIBERTY": str(liberty), "NETLIST": str(NETLIST), "SCOPE": SCOPE, "VCD": str(vcd)}
    return run_tool(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPT)], folder, environment)


# FIGURES

def figures(analog_uw, liberty_w, clock_pf, vdd):
    """The logic part adds the charge that the channel's clock buffer puts on the flip-flops'
    clock pins, which OpenSTA leaves out for a net driven by a port."""
    clock_pins_uw = 1e6 * clock_pf * 1e-12 * vdd ** 2 * CLOCK_HZ
    logic_uw = 1e6 * liberty_w + clock_pins_uw
    return {"liberty_power_uw": 1e6 * liberty_w, "clock_pins_uw": clock_pins_uw,
            "logic_power_uw": logic_uw, "power_uw": analog_uw + logic_uw}


def corner_from(environment):
    try:
        return (environment["SIGNOFF_PROCESS"], float(environment["SIGNOFF_VDD"]),
                float(environment["SIGNOFF_TEMP"]), environment["PDK_ROOT"])
    except KeyError as error:
        raise PowerError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise PowerError(f"unreadable corner: {error}") from None


def main(folder, environment, measure=liberty_power):
    log = Path(folder, "run.log")
    if not log.is_file():
        raise PowerError(f"{log} is missing")
    analog_uw, refusals = deck_power(log.read_text())
    if analog_uw is None:
        for line in refusals:
            print(line)
        print("power: the deck's checks did not hold, so no logic_power_uw and no power_uw")
        return

    process, vdd, temp, pdk_root = corner_from(environment)
    liberty = liberty_for(Path(pdk_root, CELL_LIBRARY, "lib"), process, vdd, temp)
    if liberty is None:
        print(f"power: sky130_fd_sc_hd has no Liberty at {process}, {vdd:g} V and {temp:g} C, so no logic_power_uw "
              "and no power_uw here (the power row stands at tt alone)")
        return

    liberty_w, clock_pf = parse_report(measure(folder, liberty, pdk_root))
    print(f"power: sequencer from {liberty.name}, activity over {FRAME_NS / 1000:g} us")
    for name, value in figures(analog_uw, liberty_w, clock_pf, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."), os.environ)
    except (OSError, PowerError) as error:
        sys.exit(f"power: {error}")
