export DESIGN_NAME = sith_trim
export PLATFORM = sky130hd

SITH_FLOW_DIR := $(patsubst %/,%,$(dir $(lastword $(MAKEFILE_LIST))))
SITH_ROOT := $(abspath $(SITH_FLOW_DIR)/../..)

export VERILOG_FILES = $(SITH_ROOT)/rtl/sith_trim.sv
export SDC_FILE = $(SITH_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# the libraries nearest the channel corners, ss at 1.62 V and -20 C and ff at
# 1.98 V and 100 C. no ff library goes above 1.95 V.
SITH_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SITH_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SITH_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# one thread keeps the CI time down
export NUM_CORES = 1
