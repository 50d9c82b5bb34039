# Healm sequencer in the stock OpenROAD flow (DESIGN_CONFIG of $FLOW_HOME/Makefile)

HEALM_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
HEALM_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = healm_seq
export PLATFORM = sky130hd

# The flow places and routes the project's own Yosys netlist instead of synthesising again
export VERILOG_FILES = $(HEALM_ROOT)/rtl/healm_seq.sv
export SYNTH_NETLIST_FILES = $(HEALM_ROOT)/build/healm_seq.v
export SDC_FILE = $(HEALM_ROOT)/flow/healm_seq.sdc

# Corners
# The kit has no view at 1.62 V or 125 C, so the nearest ones (1.60 V at -40 C and
# 1.95 V at 100 C) stand for ss_cold and ff_hot.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HEALM_CELLS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HEALM_CELLS)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45

# Repair
export HOLD_SLACK_MARGIN = 0.1

# Reports
export POST_FINAL_REPORT_TCL = $(HEALM_ROOT)/flow/corner_slack.tcl
