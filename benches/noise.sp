THUMP noise: ENC at the shaper output from .noise, over the gain measured here
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=1 qinj_fc=1 tinj=200n vth=0.5 bias_code=26 trim_code=8 half=1
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* shot noise of the 0.5 nA leakage, 2kT/(q I), since a current source is silent in .noise
r_leak_shot implant 0 103meg

.control
op
* csa load headroom
let load_vsd_mv = (v(avdd) - v(x_channel.csa_out)) * 1000
print load_vsd_mv
noise v(shp, shn) v_cal dec 20 1k 10g 1
setplot noise1
wrdata onoise.txt onoise_spectrum
setplot noise2
print all > noise_totals.txt

* gain; the measures end at 400 ns, and the steps up to there do not depend on the stop time
save v(shp) v(shn) i(v_cal)
tran 0.1n 400n
let vd = v(shp) - v(shn)
meas tran baseline find vd at=199n
meas tran peak max vd from=200n to=350n
meas tran q_cal integ i(v_cal) from=195n to=400n
let gain_mv_fc = (peak - baseline) * 1000 / (-q_cal * 1e15)
print gain_mv_fc
.endc
.end
