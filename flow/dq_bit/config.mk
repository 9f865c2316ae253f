export PLATFORM         = asap7
export DESIGN_NAME      = dq_bit
export DESIGN_NICKNAME  = dq_logic_dq_bit

export BLOCK_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export FLOW_DIR := $(abspath $(BLOCK_DIR)/..)
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

export SDC_FILE = $(BLOCK_DIR)/constraint.sdc
export DQ_SDC_FILE = $(SDC_FILE)

export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# the block's grid stops at M5, so the top's M6 straps can cross it
export PDN_TCL = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
