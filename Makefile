IVERILOG ?= iverilog
PYTHON ?= python3
VENV = build/venv

.PHONY: all logic logic-bench sizing frame gds picture test clean

all: logic

logic: build/logic/sequencer.vvp

build/logic/sequencer.vvp: logic/sequencer.sv
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $<

# self-checking sequencer bench and reset test, printing failures and unknown outputs
logic-bench:
	sh tests/logic/run.sh

sizing:
	$(PYTHON) sizing/tables.py

# the drawn core, for signoff/core.toml
gds: build/gds/core.gds

build/gds/core.gds: layout/core.py
	$(PYTHON) layout/core.py $@

# the drawn core, plotted to doc/core_layout.png
picture: gds
	$(PYTHON) layout/picture.py build/gds/core.gds doc/core_layout.png

# one frame at the typical corner, plotted to doc/frame_tt.png
frame: logic $(VENV)/bin/python
	signoff sim signoff/elkray.toml frame --corner tt
	$(VENV)/bin/python doc/plot_frame.py build/signoff/elkray.sim.frame doc/frame_tt.png

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet numpy matplotlib

test: logic
	$(PYTHON) -m unittest discover -s tests -v

clean:
	rm -rf build
