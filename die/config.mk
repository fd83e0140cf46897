# OpenROAD-flow-scripts design config of the scarp-shift test die (make die).
# The ihp-sg13g2 platform is used untouched: its pad.tcl places the sg13g2_io ring from
# the IO_*_PINS lists below; everything else that differs lives in die/.
SCARP_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = scarp_die
export DESIGN_NICKNAME = scarp_die
SCARP_BUILD  ?= $(SCARP_ROOT)/build
SCARP_LIB_TT ?= $(SCARP_ROOT)/lib/scarp_tt.lib
SCARP_LIB_SS ?= $(SCARP_ROOT)/lib/scarp_ss.lib
SCARP_LIB_FF ?= $(SCARP_ROOT)/lib/scarp_ff.lib
export FLOW_VARIANT ?= base
export VERILOG_FILES   = $(SCARP_ROOT)/die/scarp_die.v $(SCARP_ROOT)/die/io_blackbox.v
export SDC_FILE        = $(SCARP_ROOT)/die/scarp_die.sdc
export FOOTPRINT_TCL   = $(PLATFORM_DIR)/pad.tcl
export HAS_IO_RING     = 1
export DIE_AREA  ?= 0 0 1040 1040
export CORE_AREA ?= 360 360 680 680
export IO_NORTH_PINS = sg13g2_IOPad_clk sg13g2_IOPad_rst sg13g2_IOPad_enlv sg13g2_IOPad_enhv sg13g2_IOPad_sin
export IO_EAST_PINS  = sg13g2_IOPad_divlv sg13g2_IOPad_divhv sg13g2_IOPad_sout sg13g2_IOPad_rxall sg13g2_IOPad_rxany
# IOPadIOVdd keeps a filler on both sides: abutted to IOPadIOVss (as in an earlier order) their
# edge contacts are 0.175 um apart (kit DRC Cnt.b, 82 errors); both kit cells are used untouched
export IO_SOUTH_PINS = sg13g2_IOPad_vdd sg13g2_IOPad_vss sg13g2_IOPad_iovss sg13g2_IOPad_stress
export IO_WEST_PINS  = sg13g2_IOPad_vdd2 sg13g2_IOPad_iovdd sg13g2_IOPad_vddh

# our cells (as the block: block/config.mk): LEF with SITE scarp_dh_site, GDS, Liberty per corner
export ADDITIONAL_LEFS      = $(SCARP_ROOT)/lib/scarp_dh.lef
export ADDITIONAL_GDS       = $(sort $(wildcard $(SCARP_BUILD)/gds/scarp_*.gds))
export ADDITIONAL_TYP_LIBS  = $(SCARP_LIB_TT)
export ADDITIONAL_SLOW_LIBS = $(SCARP_LIB_SS)
export ADDITIONAL_FAST_LIBS = $(SCARP_LIB_FF)
export ADDITIONAL_SITES     = scarp_dh_site
export DONT_USE_CELLS += scarp_*
export PRE_FLOORPLAN_TCL = $(SCARP_ROOT)/block/dont_touch.tcl
# power: VDD/VSS ring to the pads, VDD2/VDDH rings to their analog pads, strap-plan stripes
# our bond pad (scarpshift.die.bondpad, written to build/die by `scarp die`) instead of the
# platform's bondpad_70x70: see that module for the kit DRC rules it keeps
export IO_BONDPAD_NAME = scarp_bondpad
export ADDITIONAL_LEFS += $(SCARP_BUILD)/die/scarp_bondpad.lef
export ADDITIONAL_GDS  += $(SCARP_BUILD)/die/scarp_bondpad.gds
export PDN_TCL = $(SCARP_ROOT)/die/pdn.tcl
export POST_PDN_TCL = $(SCARP_ROOT)/die/pad_power.tcl
# fill after routing with the kit's rail-only fillers: the platform's list adds decap_4/8, whose
# Metal1 stubs off the rails were placed after detailed routing beside a routed Via1 (kit DRC
# M1.b, 0.145 um) that the router could not have seen
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0
export PLACE_DENSITY = 0.3
# antenna repair on the 1.2 V nets of our cells only (die/antenna_scope.tcl)
export PRE_GLOBAL_ROUTE_TCL = $(SCARP_ROOT)/die/antenna_scope.tcl
export PRE_DETAIL_ROUTE_TCL = $(SCARP_ROOT)/die/pre_detail_route.tcl
