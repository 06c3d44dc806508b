"""Figures of the standby bench: the channel's transistors in standby from the deck, and the
sequencer, whose frame counter keeps running, from the kit's Liberty tables, as supply currents.

The deck runs the sequencer as XSPICE gates, which draw no current, and prints
analog_current_ua (mean supply current over one whole standby frame, positive when drawn
from VDD) and vsup. This script runs the synthesized cells over one standby frame in Icarus,
prices them in OpenSTA as the power bench does (elkray/bench_power.py), and prints each part
in uA at the corner's VDD.
"""
import os
import re
import sys
from pathlib import Path

from elkray import bench_power
from elkray.bench_power import PowerError

FRAME_CYCLES = bench_power.FRAME_NS // 1000    # a standby frame keeps the normal length

SUPPLY_TOLERANCE = 0.001    # V, between the deck's vsup and the corner's VDD
# OpenSTA reports power in W. The sequencer's 130-odd cells at 1 MHz draw a few uW, so a
# total of 0.1 mW or more means the report is in another unit (uW or mW), not a real figure.
LIBERTY_LIMIT_W = 1e-4


# DECK

def deck_figures(text):
    """The deck's analog_current_ua and vsup, or None and the deck's reasons."""
    current_ua, refusals = bench_power.deck_value(text, "analog_current_ua")
    if current_ua is None:
        return None, None, refusals
    vsup, _ = bench_power.deck_value(text, "vsup")
    if not vsup > 0:
        raise PowerError(f"the deck's vsup is {vsup:g} V")
    return current_ua, vsup, []


# ACTIVITY

def standby_window(text):
    """Check the testbench's frame and window, as the power bench does, and that the
    sequencer was in standby over the whole window."""
    bench_power.activity_window(text)
    found = re.findall(r"(?m)^standby_cycles\s*=\s*(\S+)\s*$", text)
    if found != [str(FRAME_CYCLES)]:
        raise PowerError(f"the standby activity testbench found stby high in {found or 'no'} cycles "
                         f"of its window, not {FRAME_CYCLES}")


def liberty_power(folder, liberty, pdk_root):
    """The OpenSTA log of the sequencer's cells over one standby frame."""
    return bench_power.liberty_power(folder, liberty, pdk_root, plusargs=("+mode=3",), window=standby_window)


# FIGURES

def figures(analog_ua, liberty_w, clock_pf, vdd):
    """The power bench's logic figures (bench_power.figures) as currents at vdd, in uA."""
    if not 0 < liberty_w < LIBERTY_LIMIT_W:
        raise PowerError(f"the Liberty total is {liberty_w:g}, not a power in W")
    power = bench_power.figures(0.0, liberty_w, clock_pf, vdd)
    logic_ua = power["logic_power_uw"] / vdd
    return {"liberty_current_ua": power["liberty_power_uw"] / vdd,
            "clock_pins_current_ua": power["clock_pins_uw"] / vdd,
            "logic_current_ua": logic_ua, "current_ua": analog_ua + logic_ua}


def main(folder, environment, measure=liberty_power):
    log = Path(folder, "run.log")
    if not log.is_file():
        raise PowerError(f"{log} is missing")
    analog_ua, vsup, refusals = deck_figures(log.read_text())
    if analog_ua is None:
        for line in refusals:
            print(line)
        print("standby: the deck's checks did not hold, so no logic_current_ua and no current_ua")
        return

    process, vdd, temp, pdk_root = bench_power.corner_from(environment)
    if abs(vsup - vdd) > SUPPLY_TOLERANCE:
        raise PowerError(f"the deck ran at vsup = {vsup:g} V, and the corner's VDD is {vdd:g} V")
    liberty = bench_power.liberty_for(Path(pdk_root, bench_power.CELL_LIBRARY, "lib"), process, vdd, temp)
    if liberty is None:
        print(f"standby: sky130_fd_sc_hd has no Liberty at {process}, {vdd:g} V and {temp:g} C, so no "
              f"logic_current_ua and no current_ua here, only the transistors' analog_current_ua")
        return

    liberty_w, clock_pf = bench_power.parse_report(measure(folder, liberty, pdk_root))
    print(f"standby: sequencer from {liberty.name}, activity over one {bench_power.FRAME_NS / 1000:g} us "
          f"standby frame, currents at {vdd:g} V")
    for name, value in figures(analog_ua, liberty_w, clock_pf, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", sys.argv[1] if len(sys.argv) > 1 else "."), os.environ)
    except (OSError, PowerError) as error:
        sys.exit(f"standby: {error}")
