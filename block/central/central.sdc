current_design central

# The phases were set for the first drawn kb_detff_1 (tcw_ns 0.51 ns high,
# tpq_ns 1.370 ns and tsu_ns 0.046 ns low, at slow_1p08V_125C). They are kept,
# and the redrawn cell (tcw_ns 0.242, tpq_ns 0.452, tsu_ns 0.034) meets them.
set high 0.6
set low 1.5
set clk_period [expr {$high + $low}]
create_clock -name clk -period $clk_period -waveform [list 0 $high] [get_ports clk]

# D of a DET-FF must be launched after the falling edge, here by a flip-flop
# outside whose CLK to Q lies between 0.5 and 1.0 ns
set_input_delay -max 1.0 -clock clk -clock_fall [get_ports d_chain]
set_input_delay -min 0.5 -clock clk -clock_fall [get_ports d_chain]
set_input_delay 0.2 -clock clk [get_ports {d_kit rst_n}]

# DET-FF outputs feed the D input of a kb_detff_1 outside, which takes them
# at the rising edge, and the logic outputs are taken at the falling edge
set_output_delay 0.04 -clock clk [get_ports {q_chain qb_chain q_sync w_flag qc_chain wc_flag}]
set_output_delay 0.1 -clock clk -clock_fall [get_ports {y_join y_pulse y_line}]

# the delay line is given two cycles from its input to the logic outputs
set_input_delay 0.2 -clock clk -clock_fall [get_ports dl_in]
set_multicycle_path 2 -setup -from [get_ports dl_in]
set_multicycle_path 1 -hold -from [get_ports dl_in]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
