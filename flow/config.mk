# =============================================================================
# config.mk : ORFS design configuration of ctrl
# =============================================================================
PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME          = ctrl
export DESIGN_NICKNAME      = ctrl
export PLATFORM             = ihp-sg13g2

export VERILOG_FILES        = $(PROJECT)/rtl/ctrl.sv
export SDC_FILE             = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND   = slang

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES       = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# The platform's supply ring takes 17.5 um on each side, so the die is
# mostly ring around a core of six rows.
export DIE_AREA             = 0 0 60 60
export CORE_AREA            = 17.5 17.5 42.5 42.5
export PLACE_DENSITY        = 0.65
export PDN_TCL              = $(PROJECT)/flow/pdn.tcl

# No port buffers. The inputs are straps and en from the regulator's own
# wiring, the outputs drive switch gates next to the block, and the regulator
# with buffered ports met no operating point at ss_cold.
export DONT_BUFFER_PORTS    = 1

# ---------------------------------------------------------------------------
# Tracks, routing and fill
# ---------------------------------------------------------------------------
# The platform's tracks miss the cell grid, so tracks on the site pitch are
# made here.
export MAKE_TRACKS          = $(PROJECT)/flow/tracks.tcl
export FASTROUTE_TCL        = $(PROJECT)/flow/fastroute.tcl

# Fill goes in ahead of detailed routing, so the router sees it, and holds
# no decap cells.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT)/flow/fill.tcl
