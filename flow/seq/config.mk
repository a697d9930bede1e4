# LINTU test sequencer on sky130hd

SEQ_HOME := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = lintu_seq
export DESIGN_NICKNAME = lintu_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(realpath $(SEQ_HOME)/../../rtl/lintu_seq.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_HOME)/constraint.sdc

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.55

# timing repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# routing
export OR_SEED = 7

# The final report gives one worst path over both corners. We add the worst
# setup and hold slack of each corner.
export POST_FINAL_REPORT_TCL = $(SEQ_HOME)/corner_slack.tcl
