THUMP power by block: each block's supply currents at the power bench's operating point
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=1 tinj=500n vth=26m
+ bias_code=26 trim_code=8 half=1
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* thump.power_blocks swaps in a channel whose blocks each draw through a 0 V source, and picks the
* branch currents and supply voltages out of the listing
.control
op
print all
.endc
.end
