THUMP power: analog and discriminator supplies from a transient, the logic added by the post script
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=1 tinj=500n vth=26m
+ bias_code=26 trim_code=8 half=1
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* The analog supply feeds the channel alone; the logic supply here feeds the discriminator's output stage
* and the standard cells of the bench, which are counted as channel power too.
.control
save i(v_avdd) i(v_dvdd) v(avdd) v(dvdd)
op
tran 0.2n 2u
let p_avdd = -i(v_avdd) * v(avdd)
let p_dvdd = -i(v_dvdd) * v(dvdd)
meas tran avdd_w avg p_avdd from=0.1u to=2u
meas tran dvdd_w avg p_dvdd from=0.1u to=2u
let analog_mw = (avdd_w + dvdd_w) * 1000
let avdd_mw = avdd_w * 1000
let dvdd_mw = dvdd_w * 1000
print avdd_mw dvdd_mw analog_mw
.endc
.end
