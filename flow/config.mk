FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = bantel_ctrl
export DESIGN_NICKNAME = bantel_ctrl

export VERILOG_FILES = $(PROJECT_DIR)/rtl/bantel_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/bantel_ctrl.sdc

# kit liberty, as timed at sign-off
PDK_ROOT ?= /opt/pdk
STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BANTEL_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
