current_design hbc_tester

set period 10.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

set tester_inputs [get_ports {start shift window[*]}]
set_input_delay -max $io_delay -clock clk $tester_inputs
set_input_delay -min 0.0 -clock clk $tester_inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# rclk and rst_n are asynchronous and enter through two-flop synchronisers, so they keep a
# bound of one period, counted without clock latency, and carry no hold check. The zero input
# delay only gives them a clock for the timer.
set async_inputs [get_ports {rclk rst_n}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay -ignore_clock_latency $period -from $async_inputs
set_false_path -hold -from $async_inputs
