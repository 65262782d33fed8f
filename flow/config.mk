FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = whaslice_counter
export DESIGN_NICKNAME = whaslice_counter
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/whaslice_counter.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# CORNERS
# Repair runs at both corners at once. The slow view is below the 1.7 V
# supply floor and the fast one above 1.9 V, because the kit has no
# library at the range's own ends.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
