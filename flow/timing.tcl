# Worst slack of the routed calibration at one Liberty corner
# Run as `sta -no_init -no_splash -exit flow/timing.tcl` with TIMING_LIBERTY, TIMING_NETLIST, TIMING_SPEF and TIMING_SDC set.

read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design calibration
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "worst_setup_slack_ns %.4f" [worst_slack -max]]
puts [format "worst_hold_slack_ns %.4f" [worst_slack -min]]
