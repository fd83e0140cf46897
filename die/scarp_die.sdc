create_clock -name clk -period 10 [get_pins sg13g2_IOPad_clk/p2c]
