export PLATFORM        = asap7
export DESIGN_NAME     = dq_logic
export DESIGN_NICKNAME = dq_logic

export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang

# the per-bit datapath is hardened once from dq_bit/config.mk and placed 16 times
export BLOCKS = dq_bit

export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export DQ_SDC_FILE = $(SDC_FILE)

# Synthesis maps to the slow library, and both corners are timed and repaired together. The stock flow
# hands synthesis the blocks' typical view, which a block timed at corners does not write, so synthesis
# takes the slow one.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES) $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES) $(ADDITIONAL_FAST_LIBS)
export override ADDITIONAL_LIBS = $(BLOCK_SLOW_LIBS)
export HOLD_SLACK_MARGIN = 10

# Setup repair works on the worst 5 % of the failing endpoints. Over all of them, the floorplan step alone
# ran for more than 8 minutes on an engine path missing 2.6 ns, which no sizing closes.
export TNS_END_PERCENT = 5

# The last-gasp phase of setup repair ran some 900 iterations on paths that it could not move (doc note
# flow-top-repair-last-gasp), so it is skipped.
export SKIP_LAST_GASP = 1

# Two rows of 8 bits at a pitch of 31.1 um with a band of about 30 um for the engine between them
# (lanes.tcl checks that the block's footprint fits)
export DIE_AREA = 0 0 254 103
export CORE_AREA = 2 2 252 101
export PLACE_DENSITY = 0.60
export IO_CONSTRAINTS = $(FLOW_DIR)/io.tcl

# the kit's grid for a top with macros, with its straps at the pitch of the kit's flat grid
export PDN_TCL = $(FLOW_DIR)/pdn.tcl

# The top's ports meet the bits' own pins and the engine's cells a few microns away, so they get no buffer
# of their own.
export DONT_BUFFER_PORTS = 1

# detailed routing reuses the access points that global routing's pin access wrote to the database
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5

export MACRO_PLACEMENT_TCL = $(FLOW_DIR)/macros.tcl
export MACRO_PLACE_HALO = 2 2
export MACRO_ROWS_HALO_X = 2
export MACRO_ROWS_HALO_Y = 2

# timing repair after the tree waits for the port delays, which follow the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
