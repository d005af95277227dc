create_clock -name clk -period 10 [get_ports clk]
set_input_delay 1 -clock clk -clock_fall [get_ports d]
