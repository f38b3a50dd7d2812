THUMP pulse response: gain and peaking time at the shaper output
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=1 tinj=200n vth=0.5 bias_code=26 trim_code=8 half=1
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

.control
save v(shp) v(shn) i(v_cal) v(x_channel.xshaper.tail1)
op
let tail_vds_mv = v(x_channel.xshaper.tail1) * 1000
print tail_vds_mv

tran 0.1n 600n
let vd = v(shp) - v(shn)
meas tran baseline find vd at=199n
meas tran peak max vd from=200n to=350n
let near_peak = peak * 0.99999
meas tran t_peak when vd=$&near_peak rise=1 from=200n
meas tran q_cal integ i(v_cal) from=195n to=400n
let charge_fc = -q_cal * 1e15
let gain_mv_fc = (peak - baseline) * 1000 / charge_fc
let peaking_ns = (t_peak - 200.5n) * 1e9
print charge_fc gain_mv_fc peaking_ns

* pulse shape for the datasheet, 150 to 450 ns at the simulator's own steps
let window_first = mean(time lt 150n) * length(time)
let window_last = length(time) - mean(time gt 450n) * length(time) - 1
let pulse_time = time[window_first, window_last]
let pulse_mv = vd[window_first, window_last] * 1000
setscale pulse_time
wrdata pulse_shape.txt pulse_mv
.endc
.end
