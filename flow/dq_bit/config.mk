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

# The last-gasp phase of setup repair ran 128 iterations without moving the rx_data path that fails (doc note
# flow-top-repair-last-gasp), so it is skipped.
export SKIP_LAST_GASP = 1

# A fixed footprint, taller than wide, keeps the two rows of bits in the top short. Its core holds the
# block's cells at about 56 %.
export DIE_AREA = 0 0 21.6 32.4
export CORE_AREA = 2 2 19.6 30.4
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(BLOCK_DIR)/io.tcl

# The block's grid and routing stop at M5, so the top's M6 straps reach its power pins and the top's wires
# can cross it on M6 and M7.
export PDN_TCL = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export MAX_ROUTING_LAYER = M5

# detailed routing reuses the access points that global routing's pin access wrote to the database
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
