# Calibration logic at 40 MHz

current_design calibration

set period 25.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5 % on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load of the channel's own cells
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Both inputs count from the clock edge, so that every path has a clocked start. The exceptions below bound them.
set_input_delay 0.0 -clock clk [get_ports {hit rst_n}]

# hit comes from the discriminator with no relation to the clock and enters a two-flop synchroniser.
# Its path to the first flop is bounded to one period, so that a change reaches the synchroniser within a clock.
# It has no hold relation.
set_max_delay $period -ignore_clock_latency -from [get_ports hit]
set_false_path -hold -from [get_ports hit]

# rst_n asserts asynchronously and is released through its own two flops, so that no register leaves reset on the
# edge at which rst_n rises. Its path to every reset pin is bounded to one period, and it has no removal relation.
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# TRIM, HALF and DONE feed the TrimDAC and read-back, which settle over the 4 clocks the search allows.
# A fifth of the period is held back for the wiring beyond the block.
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
