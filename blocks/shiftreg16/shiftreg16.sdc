# CLOCK
# Every edge of clk stores, so each register path is timed over half the period.
create_clock -name clk -period 20.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.2 [get_ports clk]

# PORTS
# Data is launched and sampled on both edges of clk.
set_input_delay 2.0 -clock clk [get_ports sin]
set_input_delay 2.0 -clock clk -clock_fall -add_delay [get_ports sin]
set_input_transition 0.3 [get_ports sin]
set_output_delay 2.0 -clock clk [get_ports q*]
set_output_delay 2.0 -clock clk -clock_fall -add_delay [get_ports q*]
set_load 0.01 [get_ports q*]
