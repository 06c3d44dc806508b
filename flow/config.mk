export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ELKRAY_ROOT)/logic/sequencer.sv
export SDC_FILE           = $(ELKRAY_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# CORNERS
# The kit has no views at the channel's 1.62 V and 1.98 V supply limits; the nearest are
# the slow one at 1.60 V and 100 C and the fast one at 1.95 V and -40 C.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
export OR_SEED   = 1

# REPORTS READ BY THE FLOW BENCH
export POST_FINAL_REPORT_TCL = $(ELKRAY_ROOT)/flow/report.tcl
