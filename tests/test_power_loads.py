"""The clock slew and output loads that logic/power.tcl gives OpenSTA, against circuits/drivers.spice in ngspice at tt."""
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = (ROOT / "logic" / "power.tcl").read_text()
MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A", "libs.tech", "combined")
MODEL_FILES = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice",
    "continuous/models_global.spice", "continuous/models_fet.spice", "continuous/models_bjt.spice",
    "continuous/models_diodes.spice", "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
    "corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
PARAMETERS = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]

# The phase and sync inputs step from an ideal source in 0.1 ns, and the charge each edge
# draws over 0.2 us, divided by the step, is the load. The clock buffer drives its 10 fF
# wire and the 21 dfrtp_1 clock pins of 1.788 fF in the tt Liberty.
DECK = """\
* driver loads for the Liberty power estimate
{models}
.include {drivers}
.param vdd=1.8
.temp 27
vdd vdd 0 1.8
vclk clk_s 0 pulse(0 1.8 0.1u 5n 5n 0.3u 1u)
rclk clk_s clk_in 1k
cwire clk 0 10f
cpins clk 0 37.55f
vaz az_dn 0 pulse(0 1.8 0.6u 100p 100p 0.3u 1u)
vsync sync_d 0 pulse(0 1.8 0.6u 100p 100p 0.3u 1u)
vsum sum_dn 0 0
vrst rst_d 0 0
vsh sh_d 0 0
vt1 t1_d 0 0
vt2 t2_d 0 0
vt3 t3_dn 0 0
vfrc frc_dn 0 0
vlg lg_d 0 0
vhg hg_dn 0 0
vstby stby_d 0 0
xdrv clk_in clk az_dn sum_dn rst_d sh_d t1_d t2_d t3_dn frc_dn lg_d hg_dn stby_d sync_d
+ az az_b sum_az sum_az_b rst rst_b sh sh_b t1 t1_b t2 t2_b t3 t3_b frc frc_b lg lg_b hg hg_b en en_b sync vdd 0 drivers
caz az 0 20f
caz_b az_b 0 20f
csync sync 0 5p
.control
set num_threads=1
tran 0.1n 1.1u 0 50p
meas tran q_az_rise integ i(vaz) from=0.55u to=0.75u
meas tran q_az_fall integ i(vaz) from=0.85u to=1.05u
meas tran q_sync_rise integ i(vsync) from=0.55u to=0.75u
meas tran q_sync_fall integ i(vsync) from=0.85u to=1.05u
let phase_rise_pf = -1e12 * q_az_rise / 1.8
let phase_fall_pf = 1e12 * q_az_fall / 1.8
let sync_rise_pf = -1e12 * q_sync_rise / 1.8
let sync_fall_pf = 1e12 * q_sync_fall / 1.8
meas tran rise_low when v(clk)=0.36 rise=1
meas tran rise_high when v(clk)=1.44 rise=1
meas tran fall_high when v(clk)=1.44 fall=1
meas tran fall_low when v(clk)=0.36 fall=1
let clock_rise_ns = 1e9 * (rise_high - rise_low)
let clock_fall_ns = 1e9 * (fall_low - fall_high)
print phase_rise_pf phase_fall_pf sync_rise_pf sync_fall_pf clock_rise_ns clock_fall_ns
.endc
.end
"""


def script_value(pattern):
    values = re.findall(pattern, SCRIPT, re.M)
    if len(values) != 1:
        raise ValueError(f"logic/power.tcl: {len(values)} lines match {pattern!r}")
    return float(values[0])


def measure():
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    missing = [name for name in MODEL_FILES if not (MODELS / name).is_file()]
    if missing:
        raise RuntimeError(f"kit model files missing under {MODELS}: {missing[0]}")
    models = "\n".join([f".param {item}" for item in PARAMETERS] + [f".include {MODELS / name}" for name in MODEL_FILES])
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder, "loads.sp")
        path.write_text(DECK.format(models=models, drivers=ROOT / "circuits" / "drivers.spice"))
        done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=300, cwd=folder)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error|failed", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice: {(done.stdout + done.stderr)[-500:]}")
    values = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return {name: float(value) for name, value in values.items()}


class LoadsTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.measured = measure()

    def assertNear(self, given, measured, tolerance):
        self.assertLess(abs(given - measured), tolerance * measured, f"{given} against {measured} measured")

    def test_phase_output_load(self):
        given = script_value(r"^set_load (\S+) \[get_ports \{az_n sum_n rst sh t1 t2 t3_n frc_n\}\]")
        self.assertNear(given, self.measured["phase_rise_pf"], 0.05)
        self.assertNear(given, self.measured["phase_fall_pf"], 0.05)

    def test_sync_output_load(self):
        given = script_value(r"^set_load (\S+) \[get_ports sync\]")
        self.assertNear(given, self.measured["sync_rise_pf"], 0.05)
        self.assertNear(given, self.measured["sync_fall_pf"], 0.05)

    def test_clock_slew(self):
        self.assertNear(script_value(r"^set_input_transition -rise (\S+) \[get_ports clk\]"), self.measured["clock_rise_ns"], 0.1)
        self.assertNear(script_value(r"^set_input_transition -fall (\S+) \[get_ports clk\]"), self.measured["clock_fall_ns"], 0.1)

    def test_loads_are_not_swapped(self):
        self.assertGreater(self.measured["phase_rise_pf"], 1.2 * self.measured["sync_rise_pf"])


if __name__ == "__main__":
    unittest.main()
