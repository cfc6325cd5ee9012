# APC counter on sky130hd

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = apc_ctrl
export DESIGN_NICKNAME = apc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/apc_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/apc_ctrl.sdc

# Corners
# Slow is the specification's slow and cold corner with the kit's nearest
# supply below 1.62 V; fast has the shortest clock to output times.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# Two pitches of the met4 and met5 straps fit in the core.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

export HOLD_SLACK_MARGIN = 0.1
export NUM_CORES = 2

# Clock
# The counter gates its own clocks with the kit's gate cells; the hook keeps
# the clock tree out.
export PRE_CTS_TCL = $(FLOW_DIR)/clock_nets.tcl
