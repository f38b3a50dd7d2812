# Logic power of the synthesised calibration at typical
# Run as `sta -no_init -no_splash -exit flow/power.tcl` with POWER_LIBERTY, POWER_NETLIST and POWER_VCD set.

read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_NETLIST)
link_design calibration

# 40 MHz, ideal clock (no tree yet)
create_clock -name clk -period 25 [get_ports clk]

# Gate-level activity of one calibration, from reset release to done
read_vcd -scope power_bench/dut $::env(POWER_VCD)

report_power -digits 4

# internal, switching, leakage and total in W, for the whole design
set total_w [lindex [sta::design_power [sta::cmd_scene]] 3]
puts [format "logic_power_w %.6e" $total_w]
