# ------------------------------------------------------------------------------
#  config.mk  Sequencer design configuration for ORFS
# ------------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ---- Design ------------------------------------------------------------------
export DESIGN_NAME        = kaimir_seq
export DESIGN_NICKNAME    = kaimir_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT_DIR)/rtl/kaimir_seq.sv
export SDC_FILE           = $(FLOW_DIR)/kaimir_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- Corners -----------------------------------------------------------------
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ---- Floorplan and placement -------------------------------------------------
export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ---- Clock tree --------------------------------------------------------------
# Liberty's fanout limit of 8 also binds the tree, so leaves hold 8 sinks.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- Routing and fill --------------------------------------------------------
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
