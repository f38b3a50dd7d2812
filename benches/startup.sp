THUMP start-up: supply ramp with reset held, until the shaper baseline has settled
.param supply_start=0 ramp=1u settle_level=0 cdet=13p cal_ac=0 qinj_fc=0 tinj=30u vth=0
+ bias_code=26 trim_code=8 half=0
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* Time counts from the supplies reaching their final value (1 us). Half a trim step is 2.6 mV at the
* shaper output; the csa output is printed for the front end's own settling. With both supplies at
* 0 V every node starts at 0 V, so the transient starts from that state (uic); an operating point at
* zero supply stalls the npn models at cold. The 1 ns step carries the shaper through its start at
* the fast process, hot and at the low supply, where 2 ns stopped with 'timestep too small'.
.control
save v(shp) v(shn) v(x_channel.csa_out)
tran 1n 20u uic
let vd = v(shp) - v(shn)
meas tran vd_final find vd at=19.9u
let vd_error = abs(vd - vd_final)
meas tran t_shaper when vd_error=2.6m fall=last
let csa_out = v(x_channel.csa_out)
meas tran csa_final find csa_out at=19.9u
let csa_error = abs(csa_out - csa_final)
meas tran t_csa when csa_error=0.5m fall=last
let settle_us = (t_shaper - 1u) * 1e6
let csa_settle_us = (t_csa - 1u) * 1e6
print settle_us csa_settle_us
.endc
.end
