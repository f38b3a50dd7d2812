# Calibration logic onto sg13g2_stdcell, for the power estimate
# Run as `yosys -c flow/power_synth.tcl` with POWER_RTL, POWER_LIBERTY, POWER_NETLIST and POWER_STAT set.

yosys -import

set rtl     $::env(POWER_RTL)
set liberty $::env(POWER_LIBERTY)
set netlist $::env(POWER_NETLIST)
set stat    $::env(POWER_STAT)

# Same cells as the OpenROAD platform leaves out
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}
set dont_use_args {}
foreach cell $dont_use { lappend dont_use_args -dont_use $cell }

# Cell ports for check and abc
read_liberty -lib $liberty
read_slang --threads 1 $rtl
hierarchy -check -top calibration
synth -flatten -top calibration
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert -mapped
tee -q -o $stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $netlist
