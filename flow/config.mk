FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cal_fsm
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/cal_fsm.sv
export SDC_FILE      = $(FLOW_DIR)/cal_fsm.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A margin between core and die keeps the edge pins on met3 clear of the via stacks under the outer met4 stripes.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.55
