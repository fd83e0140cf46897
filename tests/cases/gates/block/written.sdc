# origin: written for scarp-shift (issue 34): OpenSTA's write_sdc of block/scarp_block.sdc on the block's
# ports (scarpshift.block.signoff.applied), the template tests/gates_block.py plants settings into
###############################################################################
# Created by write_sdc
###############################################################################
current_design scarp_block
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 5.0000 [get_ports {clk}]
set_clock_uncertainty 0.2500 clk
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {d[0]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {d[1]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {d[2]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {d[3]}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {hv_en}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {hv_in}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {pad_in}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {pad_io}]
set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_n}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {bias_z}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {bias_zb}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {hv_x1}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {hv_x2}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {hv_x3}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {hv_x4}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {hv_xen}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {pad_io}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {q[0]}]
set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {q[1]}]
set_multicycle_path -hold\
    -to [list [get_ports {bias_z}]\
           [get_ports {bias_zb}]] 7
set_multicycle_path -setup\
    -to [list [get_ports {bias_z}]\
           [get_ports {bias_zb}]] 8
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0060 [get_ports {pad_io}]
set_load -pin_load 0.0060 [get_ports {hv_x1}]
set_load -pin_load 0.0060 [get_ports {hv_x2}]
set_load -pin_load 0.0060 [get_ports {hv_x4}]
set_load -pin_load 0.0060 [get_ports {hv_xen}]
set_load -pin_load 0.0060 [get_ports {hv_x3}]
set_load -pin_load 0.0060 [get_ports {bias_z}]
set_load -pin_load 0.0060 [get_ports {bias_zb}]
set_load -pin_load 0.0060 [get_ports {q[1]}]
set_load -pin_load 0.0060 [get_ports {q[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {d[3]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {d[2]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {d[1]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {d[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {pad_in}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {pad_io}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {hv_in}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {hv_en}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
set_max_fanout 10.0000 [current_design]
