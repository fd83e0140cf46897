# OpenROAD-flow-scripts design config of the scarp-shift test die (make die).
# The ihp-sg13g2 platform is used untouched: its pad.tcl places the sg13g2_io ring from
# the IO_*_PINS lists below; everything else that differs lives in die/.
SCARP_ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = scarp_die
export DESIGN_NICKNAME = scarp_die
export VERILOG_FILES   = $(SCARP_ROOT)/die/scarp_die.v $(SCARP_ROOT)/die/io_blackbox.v
export SDC_FILE        = $(SCARP_ROOT)/die/scarp_die.sdc
export FOOTPRINT_TCL   = $(PLATFORM_DIR)/pad.tcl
export HAS_IO_RING     = 1
export DIE_AREA  ?= 0 0 1040 1040
export CORE_AREA ?= 340 340 700 700
export IO_NORTH_PINS = sg13g2_IOPad_clk sg13g2_IOPad_rst sg13g2_IOPad_enlv sg13g2_IOPad_enhv sg13g2_IOPad_sin
export IO_EAST_PINS  = sg13g2_IOPad_divlv sg13g2_IOPad_divhv sg13g2_IOPad_sout sg13g2_IOPad_rxall sg13g2_IOPad_rxany
export IO_SOUTH_PINS = sg13g2_IOPad_vdd sg13g2_IOPad_vss sg13g2_IOPad_iovdd sg13g2_IOPad_iovss sg13g2_IOPad_stress
export IO_WEST_PINS  = sg13g2_IOPad_vdd2 sg13g2_IOPad_vddh
export PLACE_DENSITY = 0.3
