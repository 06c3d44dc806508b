PYTHON ?= python3
VENV = build/venv

.PHONY: all logic logic-bench flow sizing frame curves schematic gds picture test clean sweeps crossings mismatch frames gmin

all: logic

logic: build/logic/sequencer_cosim.so

# The sequencer compiled by Verilator into a library that ngspice's d_cosim calls in
# the simulator's own thread, so that a bench's result depends on its inputs alone
# (doc/failures.md, a stability run that did not repeat). vlnggen exits 0 when it
# fails, so the recipe checks for the library.
build/logic/sequencer_cosim.so: logic/sequencer_cosim.v logic/sequencer.sv
	rm -rf $@ build/logic/sequencer_cosim_obj_dir
	mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen $(CURDIR)/logic/sequencer_cosim.v $(CURDIR)/logic/sequencer.sv > vlnggen.log 2>&1
	test -f $@ || { cat build/logic/vlnggen.log; false; }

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
picture: gds
	$(PYTHON) layout/picture.py build/gds/core.gds doc/core_layout.png

# one channel's frame at the typical corner, from the model bench, plotted to doc/frame_tt.png
frame: logic gds $(VENV)/bin/python
	signoff sim signoff/elkray.toml model --corner tt --out build/sweeps/frame
	$(VENV)/bin/python doc/plot_frame.py build/sweeps/frame doc/frame_tt.png

# the datasheet's curves from the last signoff run of signoff/elkray.toml
curves: $(VENV)/bin/python
	$(VENV)/bin/python doc/curves.py build/signoff/elkray doc

# the README's schematic column: every circuit bench with each block as its schematic
schematic: logic gds
	signoff sim signoff/elkray.toml frame inl bias testmode stability ota startup power residual model --schematic -j 4 --out build/signoff/elkray_schematic

# RUNS OUTSIDE CI
# Each run keeps what signoff printed in build/sweeps/NAME.txt; sweeps/table.py turns
# them into doc/sweeps.md.
SWEEP = sh sweeps/run.sh
CROSSINGS = ss_cold_low_passives ff_hot_low_supply ff_cold_high_passives

# A crossing that misses a row is recorded like the others, and the target goes on.
# The stability crossing at ss_cold_low_passives runs a second time, because its first
# run once did not repeat (doc/failures.md).
crossings: logic
	for corner in $(CROSSINGS); do \
	    for bench in startup residual stability testmode ota; do \
	        $(SWEEP) crossing_$${bench}_$$corner $$bench --corner $$corner; \
	    done; \
	done
	-$(SWEEP) crossing_frame_12pA_ss_cold_low_passives power --corner ss_cold_low_passives --at iph=12p
	-$(SWEEP) crossing_stability_ss_cold_low_passives_again stability --corner ss_cold_low_passives

mismatch: logic
	$(SWEEP) mismatch_tt bias --corner tt --samples 300
	$(SWEEP) mismatch_ss_cold bias --corner ss_cold --samples 300

frames: logic
	$(SWEEP) two_frames_tt two_frames --corner tt

gmin: logic
	$(SWEEP) gmin_frame_ff_hot frame --corner ff_hot --at gmin_run=1e-17
	$(SWEEP) gmin_bias_ff_hot bias --corner ff_hot --samples 0 --at gmin_run=1e-17
	$(SWEEP) base_frame_ff_hot frame --corner ff_hot
	$(SWEEP) base_bias_ff_hot bias --corner ff_hot --samples 0

sweeps: crossings mismatch frames gmin
	$(PYTHON) sweeps/table.py build/sweeps doc/sweeps.md

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy matplotlib

test: logic
	$(PYTHON) -m unittest discover -s tests -v

clean:
	rm -rf build
