# OpenROAD-flow-scripts design config for the scarp-shift block (make block).
# The ihp-sg13g2 platform is used untouched; everything that differs lives in block/.
SCARP_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SCARP_BUILD  ?= $(SCARP_ROOT)/build
# our Liberty per corner (the views' lib/scarp_{tt,ss,ff}.lib unless overridden)
SCARP_LIB_TT ?= $(SCARP_ROOT)/lib/scarp_tt.lib
SCARP_LIB_SS ?= $(SCARP_ROOT)/lib/scarp_ss.lib
SCARP_LIB_FF ?= $(SCARP_ROOT)/lib/scarp_ff.lib

export PLATFORM     = ihp-sg13g2
export DESIGN_NAME  = scarp_block
export DESIGN_NICKNAME = scarp_block
export FLOW_VARIANT ?= base

export VERILOG_FILES = $(SCARP_ROOT)/block/scarp_block.v
export SDC_FILE      = $(SCARP_ROOT)/block/scarp_block.sdc

# our cells: LEF (with SITE scarp_dh_site), GDS, Liberty per corner
export ADDITIONAL_LEFS     = $(SCARP_ROOT)/lib/scarp_dh.lef
export ADDITIONAL_GDS      = $(sort $(wildcard $(SCARP_BUILD)/gds/scarp_*.gds))
export ADDITIONAL_TYP_LIBS = $(SCARP_LIB_TT)
export ADDITIONAL_SLOW_LIBS = $(SCARP_LIB_SS)
export ADDITIONAL_FAST_LIBS = $(SCARP_LIB_FF)
export ADDITIONAL_SITES    = scarp_dh_site

# never let synthesis or the resizer use our cells; the instances are dont-touch (block/dont_touch.tcl)
export DONT_USE_CELLS += scarp_*
export PRE_FLOORPLAN_TCL = $(SCARP_ROOT)/block/dont_touch.tcl
export POST_FLOORPLAN_TCL = $(SCARP_ROOT)/block/io_pins.tcl

# power: VSS/VDD as the platform, plus VDD2 (2.4 V) and VDDH (3.3 V) on Metal5 stripes
export PDN_TCL     = $(SCARP_ROOT)/block/pdn.tcl

# scarp_trxtol3 is 384.0 um wide: the core is 403.2 um (840 sites) wide to hold it in a row
# (block/wide_cells.tcl fixes it and the other wide cells in the outer row pairs)
export DIE_AREA    = 0 0 433.92 106
export CORE_AREA   = 15.36 15.12 418.56 90.72
# rxtol3 (126 um) spans most of a row: a low target density never converges
export PLACE_DENSITY = 0.9
# 50 instances, one of them (scarp_rxtol3) 126 um wide: global placement's bin overflow
# cannot fall far below that cell's share, so stop it early; detailed placement legalises.
export GLOBAL_PLACEMENT_ARGS = -overflow 0.3
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
# optimise at every PVT corner of the kit's sign-off (libs.tech/librelane/config.tcl
# STA_CORNERS: fast, slow, typ): the resizer repairs hold at fast and setup at slow, against
# the SDC's kit uncertainty and derate (block/scarp_block.sdc)
export CORNERS = slow typ fast
