export DESIGN_NAME = denlog_seq
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# SOURCES
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/denlog_seq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The clock edges pull VDDT about 0.1 V below the lowest VDD of 1.62 V behind the header, so the slow corner is
# timed at 1.44 V. The ss cells are slower at -40 C than at 100 C on this netlist.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The core is sized by hand for the platform's power grid, not for the logic, so that it holds two of the met4
# and met5 straps in each direction at their 27 um pitch.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# REPAIR AND ROUTING
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
export OR_SEED           = 42

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
