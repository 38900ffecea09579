current_design calibration

# CLOCK
# The stage's CLK, 20 MHz
set period 50.0
create_clock -name clk -period $period [get_ports clk]

# PORTS
# Code and decisions arrive from the backend early in the cycle; the outputs go to logic on the same clock.
set_input_delay  [expr {0.2 * $period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
