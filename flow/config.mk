# Baolift control logic on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = baolift_ctrl
export DESIGN_NICKNAME = baolift_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/baolift_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Repair timing at both Liberty corners
# The logic runs from vlogic, about 0.15 V below vdd, which falls to 1.42 V at the lowest
# supply, so the slow corner is the 1.40 V library. Cold is the slower side at low supply.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core is wider than one 27 um pitch of the met4 and met5 straps, so each
# carries at least one stripe of both supplies.
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5.52 5.44 39.56 39.44
export PLACE_DENSITY = 0.3

export NUM_CORES = 2
