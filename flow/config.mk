# -----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of the trim logic
# -----------------------------------------------------------------------------

FLOW_DIR := $(realpath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(realpath $(FLOW_DIR)/..)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------

export DESIGN_NAME                  = ldo_trim
export PLATFORM                     = ihp-sg13g2
export VERILOG_FILES                = $(ROOT_DIR)/rtl/ldo_trim.sv
export SDC_FILE                     = $(FLOW_DIR)/ldo_trim.sdc
export TRIM_SDC                     = $(FLOW_DIR)/ldo_trim.sdc
export SYNTH_HDL_FRONTEND           = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

export CORNERS                      = slow fast
export SLOW_LIB_FILES               = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES               = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN            = 0.1
export TNS_END_PERCENT              = 100

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION             = 30
export PLACE_DENSITY                = 0.6
export MAKE_TRACKS                  = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL                = $(FLOW_DIR)/fastroute.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE             = 8
export CTS_BUF_DISTANCE             = 100

# The tree's own repair is replaced by post_cts.tcl, which first reads the SDC
# again so that the port budgets follow the tree
export SKIP_CTS_REPAIR_TIMING       = 1
export POST_CTS_TCL                 = $(FLOW_DIR)/post_cts.tcl

# -----------------------------------------------------------------------------
# Routing and fill
# -----------------------------------------------------------------------------

# The router stops after this many passes, with what is left counted as violations
export DETAILED_ROUTE_END_ITERATION = 20

# Fill after routing takes plain fillers only. Decap cells would have to be
# placed before detailed routing to come out clean.
export FILL_CELLS                   = sg13g2_fill_1 sg13g2_fill_2
