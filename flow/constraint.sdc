# test_decoder: the tester's 100 MHz strobe on every port
current_design test_decoder

set clk_period 10.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name tester -period $clk_period

set_input_delay $io_delay -clock tester [all_inputs]
set_output_delay $io_delay -clock tester [all_outputs]

# each output drives a level shifter's thick-oxide pull-down, about 30 fF
set_load 0.03 [all_outputs]

# 5% on every delay, late and early
set_timing_derate -late 1.05
set_timing_derate -early 0.95
