# gain_sequencer on sky130hd through the stock OpenROAD-flow-scripts
export DESIGN_NAME = gain_sequencer
export DESIGN_NICKNAME = gain_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/gain_sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# The port delays follow the tree, so repair waits until the SDC is read again on it.
export SEQUENCER_SDC = $(PROJECT_ROOT)/flow/constraint.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl

# both corners repaired, as they are judged
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export NUM_CORES = 2
