current_design farspan_sequencer

set period 2000.0
set io_delay [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]

set_input_delay $io_delay -clock clk [get_ports {span code[*]}]
set_output_delay $io_delay -clock clk [all_outputs]

# rst_n is asynchronous, so it has no input delay. Its release is timed at the reset synchroniser.

# the comparator decides on STROBE, which rises in the second half of the cycle
set_input_delay [expr {0.1 * $period}] -clock clk -clock_fall [get_ports dec]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
