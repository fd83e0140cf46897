# scarp_block: one 1.2 V clock; ports of the other domains constrained like the core ones.
# Sign-off settings are the kit's own, from libs.tech/librelane/sg13g2_stdcell/config.tcl:
# CLOCK_UNCERTAINTY_CONSTRAINT 0.25 ns, TIME_DERATING_CONSTRAINT 5 % (early 0.95, late 1.05),
# MAX_FANOUT_CONSTRAINT 10, OUTPUT_CAP_LOAD 6 fF, IO_DELAY_CONSTRAINT 20 % of the period,
# SYNTH_DRIVING_CELL sg13g2_buf_4 / X. A test reads this file through OpenSTA and compares
# every one with the kit's file (scarpshift.block.signoff).
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_fanout 10 [current_design]
set_input_delay  [expr 0.2 * $clk_period] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_load 0.006 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports clk]]
# scarp_lsbias is the transceiver's mode-bias converter: its outputs set the blocking
# devices' gates when the mode changes and are then static; its cell is designed to settle
# within 40 ns (cells/scarp_lsbias/cell.yaml overstress within_ns), i.e. 8 clock periods.
# The bias ports are timed as such: 8-cycle setup, hold at the launching edge.
set_multicycle_path -setup 8 -to [get_ports {bias_z bias_zb}]
set_multicycle_path -hold 7 -to [get_ports {bias_z bias_zb}]
