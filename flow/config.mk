export DESIGN_NAME = calibration
export DESIGN_NICKNAME = calibration
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/calibration.sv
export SDC_FILE = $(FLOW_DIR)/calibration.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners, repaired together
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# floorplan
# the die is larger than twenty flops need so that the met4 and met5 straps,
# 27 um apart, fall twice across the core
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5
