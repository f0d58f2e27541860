# ----------------------------------------------------------------------------
# config.mk   ORFS settings of the trim register
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = trim_reg
export DESIGN_NICKNAME    = trim_reg
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/trim_reg.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Repair and the final report see both library corners. Hold is repaired to
# 0.1 ns to cover the step from estimated to extracted parasitics.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# 120 sites by 15 rows, about 55% used, inside the platform's 17.5 um
# margin for the supply ring
export DIE_AREA       = 0 0 93.12 94.50
export CORE_AREA      = 17.76 18.90 75.36 75.60
export PLACE_DENSITY  = 0.60
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# Tracks on the cell grid replace the platform's, which miss it and slow the
# detailed router.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock net too. A single buffer
# type halves the tree builder's characterization time.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST     = sg13g2_buf_4

# ----------------------------------------------------------------------------
# Route and finish
# ----------------------------------------------------------------------------

# filler only, no decaps
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/slack.tcl

# one thread a run
export NUM_CORES = 1
