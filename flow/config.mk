# ==============================================================================
# config.mk  stock OpenROAD flow settings of biaxo_logic
# ==============================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ------------------------------------------------------------------------------
# Design and sources
# ------------------------------------------------------------------------------
export DESIGN_NAME                        = biaxo_logic
export PLATFORM                           = ihp-sg13g2
export SYNTH_HDL_FRONTEND                 = slang
export VERILOG_FILES                      = $(addprefix $(RTL_DIR)/,$(filter %.sv,$(shell cat $(RTL_DIR)/files.f)))
export SDC_FILE                           = $(FLOW_DIR)/biaxo_logic.sdc

# The stock CTS step clears SDC_FILE, so the post-CTS script reads it here.
export BIAXO_SDC                          = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# One free site on each side of every cell leaves room for the Via1 landings
# on Metal2, where the cells' Metal1 pins crowded the router.
export CORE_UTILIZATION                   = 40
export PLACE_DENSITY                      = 0.56
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The platform's tracks miss the cells' pin grid, which slows the router.
export MAKE_TRACKS                        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL                      = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Timing corners and repair
# ------------------------------------------------------------------------------
# Both Liberty corners are loaded, so that setup is repaired at slow and hold
# at fast in one pass.
export CORNERS                            = slow fast
export SETUP_SLACK_MARGIN                 = 0.05
export HOLD_SLACK_MARGIN                  = 0.05
export TNS_END_PERCENT                    = 100

# Port delays count from the tree's mean arrival, so the SDC is read again
# once the tree exists, and timing is repaired after that.
export SKIP_CTS_REPAIR_TIMING             = 1
export POST_CTS_TCL                       = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The Liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE                   = 8
export CTS_BUF_DISTANCE                   = 100

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------
export OR_SEED                            = 1

# Fill without decoupling cells, which are clean only when placed before
# detailed routing.
export FILL_CELLS                         = sg13g2_fill_1 sg13g2_fill_2
