create_clock -name clk -period 0.3 [get_ports clk]
set_input_delay 0.05 -clock clk [get_ports {d rst_n}]
