export PLATFORM    = asap7
export DESIGN_NAME ?= dq_logic

export FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

RTL_FILES = dq_logic_pkg dq_reset_sync dq_delay_step dq_bit dq_prbs_check dq_rx_lane dq_tx_serial dq_regs \
            dq_sequencer dq_logic
export VERILOG_FILES ?= $(foreach name,$(RTL_FILES),$(PROJECT_DIR)/rtl/$(name).sv)
export SYNTH_HDL_FRONTEND = slang

export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export DQ_SDC_FILE = $(SDC_FILE)

# synthesis maps to the slow library, and both corners are timed and repaired together
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# timing repair after the tree waits for the port delays, which follow the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
