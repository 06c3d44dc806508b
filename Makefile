PYTHON ?= python3
VENV = build/venv

.PHONY: all logic logic-bench flow sizing frame curves docs schematic gds picture test clean sweeps crossings mismatch frames powerup gmin power-cells settling

all: logic

logic: build/logic/sequencer_gates.spice build/logic/sequencer_cells.spice build/logic/sequencer_cells.v

# The sequencer as the channel benches run it: synthesized by Yosys to simple gates and
# flip-flops, and written by logic/xspice.py as XSPICE primitives, whose state ngspice
# saves and restores with the analog time step (Design failures, Switch edges lost in
# d_cosim). tests/logic/run.sh checks it against the RTL.
GATES  = read_slang logic/sequencer.sv;
GATES += synth -flatten -top sequencer;
GATES += abc -g AND,NAND,OR,NOR,XOR,XNOR;
GATES += opt_clean -purge;
GATES += check -assert;

build/logic/sequencer_gates.json: logic/sequencer.sv
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l build/logic/gates_yosys.log -p '$(GATES) write_json $@'

build/logic/sequencer_gates.spice: build/logic/sequencer_gates.json logic/xspice.py
	$(PYTHON) logic/xspice.py $< sequencer $@

# The sequencer as the kit's transistor-level cells, for make power-cells. The Liberty
# cells are read first so that the netlist knows the direction of a pin left open.
CELL_LIBRARY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY_TT = $(CELL_LIBRARY)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
DONT_USE = -dont_use sky130_fd_sc_hd__probe* -dont_use sky130_fd_sc_hd__lpflow_*

SYNTHESIS  = read_liberty -lib $(LIBERTY_TT);
SYNTHESIS += read_slang logic/sequencer.sv;
SYNTHESIS += synth -top sequencer;
SYNTHESIS += dfflibmap $(DONT_USE) -liberty $(LIBERTY_TT);
SYNTHESIS += abc $(DONT_USE) -liberty $(LIBERTY_TT);
SYNTHESIS += hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO;
SYNTHESIS += opt_clean;
SYNTHESIS += check -assert;

# The same netlist as Verilog, for the Liberty power estimate in Icarus and OpenSTA
build/logic/sequencer_cells.json build/logic/sequencer_cells.v &: logic/sequencer.sv
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -p '$(SYNTHESIS) write_json build/logic/sequencer_cells.json; write_verilog -noattr build/logic/sequencer_cells.v'

build/logic/sequencer_cells.spice: build/logic/sequencer_cells.json logic/cells.py
	$(PYTHON) logic/cells.py $< sequencer $(CELL_LIBRARY)/spice/sky130_fd_sc_hd.spice $@

# self-checking sequencer bench and reset test, printing failures and unknown outputs
logic-bench:
	sh tests/logic/run.sh

# the sequencer through OpenROAD-flow-scripts on sky130hd, routed in build/flow
flow:
	sh flow/run.sh

sizing:
	$(PYTHON) sizing/tables.py

# the drawn core, for signoff/core.toml
gds: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(PYTHON) layout/core.py $@

# the drawn core, plotted to doc/core_layout.png
picture: gds $(VENV)/bin/python
	$(VENV)/bin/python layout/picture.py build/gds/core.gds doc/core_layout.png

# one channel's frame at the typical corner, from the model bench, plotted to build/sweeps/frame/frame_tt.png
frame: logic gds $(VENV)/bin/python
	signoff sim signoff/elkray.toml model --corner tt --out build/sweeps/frame
	$(VENV)/bin/python doc/plot_frame.py build/sweeps/frame build/sweeps/frame/frame_tt.png

# the datasheet's curves from the last signoff run of signoff/elkray.toml
curves: $(VENV)/bin/python
	$(VENV)/bin/python doc/curves.py build/signoff/elkray doc

# the README's and the datasheet's tables, the worked example and the minutes by bench, from the
# last signoff run of each configuration, with the curves
docs: curves
	$(PYTHON) doc/results.py
	$(PYTHON) doc/example.py
	$(PYTHON) doc/runtime.py

# every circuit bench with each block as its schematic, the core included, for comparison with the sign-off run
schematic: logic gds
	signoff sim signoff/elkray.toml frame inl bias testmode stability ota startup power residual model --schematic -j 4 --out build/signoff/elkray_schematic

# RUNS OUTSIDE CI
# Each run keeps what signoff printed in build/sweeps/NAME.txt; sweeps/table.py turns
# them into doc/sweeps.md.
SWEEP = sh sweeps/run.sh
CROSSINGS = ss_cold_low_passives ff_hot_low_supply ff_cold_high_passives

# A crossing that misses a row is recorded like the others, and the target goes on.
crossings: logic
	for corner in $(CROSSINGS); do \
	    for bench in startup residual stability testmode ota; do \
	        $(SWEEP) crossing_$${bench}_$$corner $$bench --corner $$corner; \
	    done; \
	done
	-$(SWEEP) crossing_frame_12pA_ss_cold_low_passives power --corner ss_cold_low_passives --at iph=12p
	-$(SWEEP) crossing_inl_ss_cold_low_passives inl --corner ss_cold_low_passives

mismatch: logic
	$(SWEEP) mismatch_tt bias --corner tt --samples 300
	$(SWEEP) mismatch_ss_cold bias --corner ss_cold --samples 300

frames: logic
	$(SWEEP) two_frames_tt two_frames --corner tt

# power-up from zero with RST_N held for the datasheet's 1.5 ms, then two frames, at the
# four corners; and at ss_cold, the slowest to settle, with shorter holds
powerup: logic
	for corner in tt ss_cold ss_hot ff_hot; do $(SWEEP) powerup_$$corner powerup --corner $$corner; done
	$(SWEEP) powerup_ss_cold_hold_0.5ms powerup --corner ss_cold --at t_hold=0.5m
	$(SWEEP) powerup_ss_cold_hold_1ms powerup --corner ss_cold --at t_hold=1m

# the power bench's frame with the sequencer as the kit's transistor-level cells, 75 to
# 100 CPU-minutes, beside the CI bench's XSPICE gates and Liberty estimate
power-cells: logic
	$(SWEEP) power_cells_tt power_cells --corner tt

# frames at 5 pA at ss_cold after power-up (scenario 0), after waking from standby (1) and
# after a 120 pA overload frame (2), each from the same power-up; up to two hours a run
settling: logic
	$(SWEEP) settling_ss_cold_scenario0 settling --corner ss_cold --at scenario=0
	$(SWEEP) settling_ss_cold_scenario1 settling --corner ss_cold --at scenario=1
	$(SWEEP) settling_ss_cold_scenario2 settling --corner ss_cold --at scenario=2

gmin: logic
	$(SWEEP) gmin_frame_ff_hot frame --corner ff_hot --at gmin_run=1e-17
	$(SWEEP) gmin_bias_ff_hot bias --corner ff_hot --samples 0 --at gmin_run=1e-17
	$(SWEEP) base_frame_ff_hot frame --corner ff_hot
	$(SWEEP) base_bias_ff_hot bias --corner ff_hot --samples 0

sweeps: crossings mismatch frames powerup settling gmin
	$(PYTHON) sweeps/table.py build/sweeps doc/sweeps.md

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy matplotlib gdstk

test: logic
	$(PYTHON) -m unittest discover -s tests -v

clean:
	rm -rf build
