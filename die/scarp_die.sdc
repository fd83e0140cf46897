create_clock -name clk -period 10 [get_pins u_p_clk/p2c]
