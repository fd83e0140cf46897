# scarp_block: one 1.2 V clock; ports of the other domains constrained like the core ones
set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]
set_input_delay  [expr 0.2 * $clk_period] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports clk]]
# scarp_lsbias is the transceiver's mode-bias converter: its outputs set the blocking
# devices' gates when the mode changes and are then static; its cell is designed to settle
# within 40 ns (cells/scarp_lsbias/cell.yaml overstress within_ns), i.e. 8 clock periods.
# The bias ports are timed as such: 8-cycle setup, hold at the launching edge.
set_multicycle_path -setup 8 -to [get_ports {bias_z bias_zb}]
set_multicycle_path -hold 7 -to [get_ports {bias_z bias_zb}]
