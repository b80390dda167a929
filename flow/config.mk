FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

ifeq ($(strip $(PDK_ROOT)),)
  $(error PDK_ROOT is not set)
endif
SC_HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = fogwake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/fogwake_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Hold is repaired to 50 ps past zero at both corners, to cover the spread
# between the flow's extraction and a sign-off extraction.
export HOLD_SLACK_MARGIN = 0.05
