create_clock -name clk -period 20.0 [get_ports clk]
