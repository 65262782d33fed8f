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
# Repair runs at both corners at once. The kit has no library at the ends of
# the 1.7 to 1.9 V range, so the slow view is at 1.6 V and the fast one at
# 1.95 V. Both are cold, because at 1.6 V the cells are slower at -40 C than
# at 100 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
