# CLOCKS
# Both clocks are timed at 300 MHz, because the free-running oscillator can reach 6.8 GHz
# and fb is a 24th of it. The flow's makefile reads the period from the clk_period line, so
# that line must hold a plain number.
set clk_period 3.333
create_clock -name ref_clk -period $clk_period [get_ports ref_clk]
create_clock -name fb_clk -period $clk_period [get_ports fb_clk]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# REGISTER PORT
set register_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock ref_clk -max 1.0 $register_inputs
set_input_delay -clock ref_clk -min 0.2 $register_inputs
set_output_delay -clock ref_clk -max 1.0 [get_ports {rdata[*]}]
set_output_delay -clock ref_clk -min 0.0 [get_ports {rdata[*]}]

# CONTROLS TO THE ANALOG SIDE
# The analog blocks take these as levels. A third of a cycle after the ref edge keeps the
# bits of one band word switching together.
set analog_outputs [get_ports {band[*] bias_en vco_en div_en pfd_en preset trim[*] lock cal_fail}]
set_output_delay -clock ref_clk -max 1.0 $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# ASYNCHRONOUS INPUTS
# pe_flag, win_hi and win_lo come from the analog side with no clock and enter through
# two-flop synchronisers. rst_n asserts the resets at once and is released through reset
# synchronisers. Only their delay to the first flops is bounded, with no hold check.
set async_inputs [get_ports {pe_flag win_hi win_lo rst_n}]
set_max_delay 1.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# CROSSINGS BETWEEN REF AND FB
# The clocks are asynchronous and every crossing is synchronised in the RTL. The held fb count
# is sampled as a bus once its ready flag has passed two ref flops, so each crossing keeps a
# bound of one period, without clock latency, and has no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_max_delay $clk_period -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]
