# ORFS design config for gsl_block on the ihp-sg13g2 platform, with gaslice cells added.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk WORK_HOME=build/block
# The repository's Makefile runs this (target `block`); outputs land under build/block/.
GASLICE := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = gsl_block
export DESIGN_NICKNAME = gsl_block
export PLATFORM        = ihp-sg13g2

# hand-instantiated netlist of gaslice cells: no synthesis
export VERILOG_FILES       = $(GASLICE)/block/gsl_block.v
export SYNTH_NETLIST_FILES = $(GASLICE)/block/gsl_block.v
export SDC_FILE            = $(GASLICE)/block/constraint.sdc

# --- gaslice in an ORFS design (README: "gaslice in your own ORFS design") ---
GSL_LIB_TT ?= $(GASLICE)/lib/gaslice_tt.lib
GSL_LIB_SS ?= $(GASLICE)/lib/gaslice_ss.lib
export ADDITIONAL_LEFS      += $(GASLICE)/lef/gaslice.lef
GSL_GDS    ?= $(GASLICE)/build/gds/gaslice.gds
export ADDITIONAL_GDS       += $(GSL_GDS)
export ADDITIONAL_TYP_LIBS  += $(GSL_LIB_TT)
export ADDITIONAL_SLOW_LIBS += $(GSL_LIB_SS)
# override: the platform sets PLACE_SITE = CoreSite after this file is read
override export PLACE_SITE = GslSite
export FILL_CELLS            = gsl_fill_1 gsl_fill_2 gsl_fill_4
export TAPCELL_TCL           = $(GASLICE)/block/tapcell.tcl
export GSL_TAP_PITCH         = $(shell awk '$$1=="tap_max_pitch"{print $$2}' $(GASLICE)/tech/gaslice.tmpl)
# --------------------------------------------------------------------------------

# a 24-row block is too small for the platform's TopMetal ring (it wants a 100 um core)
export PDN_TCL     = $(GASLICE)/block/pdn.tcl
export POST_TAPCELL_TCL = $(GASLICE)/block/segments.tcl
# 69.12 um (144 sites) wide: room for gsl_mux4_1, gsl_tgmux2 and the placement padding below;
# six rows as before, so the driver row (top) keeps its orientation
export DIE_AREA    = 0 0 90.16 46
export CORE_AREA   = 10.08 11.34 79.20 34.02
export PLACE_DENSITY = 0.6
# one free site beside every placed logic cell (block/pad.tcl says why and which)
export PRE_DETAIL_PLACE_TCL = $(GASLICE)/block/pad.tcl

# keep the netlist as written: no kit cell is inserted, no gaslice instance resized or removed
# (tests/cases/test_block_flow.sh compares the routed netlist with gsl_block.v)
export DONT_USE_CELLS        += sg13g2_*
# (floorplan's eliminate_dead_logic would drop all but one tri-state driver of a shared line):
# every instance is dont_touch, but for the PDN step, whose global_connect skips dont_touch ones
export PRE_FLOORPLAN_TCL      = $(GASLICE)/block/keep.tcl
export PRE_PDN_TCL            = $(GASLICE)/block/release.tcl
export POST_PDN_TCL           = $(GASLICE)/block/keep.tcl
# the clock ck: no clock tree (block/cts_pre.tcl, cts_post.tcl)
export PRE_CTS_TCL            = $(GASLICE)/block/cts_pre.tcl
export POST_CTS_TCL           = $(GASLICE)/block/cts_post.tcl
export GPL_TIMING_DRIVEN      = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS      = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_LAST_GASP         = 1
export SKIP_ANTENNA_REPAIR    = 1
export REMOVE_ABC_BUFFERS     = 0
export TNS_END_PERCENT        = 100
