THUMP settle release: shaper output after SETTLE_N rises, against its final value
.param supply_start=1 ramp=1n cdet=13p cal_ac=0 qinj_fc=0 tinj=1m vth=0.4 bias_code=26
.include fixture.inc
.include stimulus.inc

* settle switches released at 1 us through a standard cell, trim code 1000 with HALF low, no clock
v_settle settle_in 0 pwl(0 0 1u 0 1.001u {dvdd})
x_settle settle_n settle_in dvdd 0 sg13g2_buf_1
v_trim3 trim3_in 0 {dvdd}
v_trim2 trim2_in 0 0
v_trim1 trim1_in 0 0
v_trim0 trim0_in 0 0
v_half half_in 0 0
x_trim3 trim3 trim3_in dvdd 0 sg13g2_buf_1
x_trim2 trim2 trim2_in dvdd 0 sg13g2_buf_1
x_trim1 trim1 trim1_in dvdd 0 sg13g2_buf_1
x_trim0 trim0 trim0_in dvdd 0 sg13g2_buf_1
x_half half half_in dvdd 0 sg13g2_buf_1

* The operating point has the settle switches closed (and an offset servo held). The final value is
* taken 1.5 ms after the release; the window ends at the 1 ms that RST_N waits. A tenth of a trim step
* is 0.52 mV at the shaper output. The threshold is at 0.4 V (about 8 fC), so that the slowly settling
* output never takes HIT through its edge with a small overdrive, where the solver can stop. Maximum
* step 1 us, which the step control reaches once the front end has settled.
.control
save v(shp) v(shn)
tran 10n 1.501m 0 1u
let vd = v(shp) - v(shn)
meas tran vd_final find vd at=1.501m
let vd_error = abs(vd - vd_final)
meas tran error_window max vd_error from=0.901m to=1.001m
let release_error_mv = error_window * 1000
meas tran error_max max vd_error from=1u to=1.501m
if error_max > 0.52m
  meas tran t_settle when vd_error=0.52m fall=last
  let settle_ms = (t_settle - 1u) * 1000
else
  let settle_ms = 0
end
let error_max_mv = error_max * 1000
print release_error_mv settle_ms error_max_mv
.endc
.end
