# ==============================================================================
# config.mk  ORFS design configuration for the trim logic
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = kairel_trim
export DESIGN_NICKNAME    = kairel_trim
export PLATFORM           = ihp-sg13g2

# flow.tcl exports TRIM_RTL as an absolute path
export VERILOG_FILES      = $(TRIM_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export TRIM_SDC           = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The kit's own Liberty, which sign-off times against, in place of the
# platform's older copy.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(STDCELL)_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(STDCELL)_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(STDCELL)_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The power ring needs a core of 100 um and 20 um around it. The core is
# given on the site and row grid (0.48 um by 3.78 um) to avoid snapping.
export DIE_AREA           = 0 0 140.64 147.42
export CORE_AREA          = 20.16 22.68 120.48 124.74
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty allows a fanout of 8, clock nets included.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Port delays follow the built tree, so timing is repaired after the SDC is
# read again in post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Route and finish
# ------------------------------------------------------------------------------

# Decap cells are left out of the fill. They carry Metal1 inside the row, and
# the fill is placed after detailed routing.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED            = 7
