THUMP calibration against a held threshold offset: the search must trim the channel to it
.param supply_start=1 ramp=1n cdet=13p bias_code=26 offset_fc=0
.include fixture.inc
.include calibration_cosim.inc

* Sequence: the front end settled from the operating point on, settle switches open; a 1 fC test charge
* at 0.2 us gives the gain; from 0.45 us the threshold holds offset_fc at that gain; reset released at
* 4 us, calibration; from 8.6 to 12.6 us a threshold ramp from 0.4 fC above the held offset to 0.4 fC
* below it finds the zero-charge threshold. The run stops at 0.45 us to set the held threshold, because
* the libvvp simulation can't restart. The clock runs only from 0.5 us before the reset release to after
* DONE, which the logic holds. At cold the test charge's undershoot is 0.2 mV at the first decision and
* 0.03 mV at the last.
* Maximum step 0.5 ns, 0.1 ns across the test charge's edge. Where HIT switches with a small overdrive
* (in the search or on the ramp), 7 of 8 runs at slow stopped with 'timestep too small' at 2 ns and 3 of
* 8 at 1 ns.
.option reltol=1e-3

* clock, 200 periods of 40 MHz, reset and the settle switches through standard cells
v_clk clk_in 0 pulse(0 {dvdd} 3.5125u 1n 1n 11.5n 25n 200)
v_rst rst_in 0 pwl(0 0 4u 0 4.001u {dvdd})
x_clk clk clk_in dvdd 0 sg13g2_buf_1
x_rst rst_n rst_in dvdd 0 sg13g2_buf_1
v_settle settle_in 0 {dvdd}
x_settle settle_n settle_in dvdd 0 sg13g2_buf_1

* threshold in fC, scaled by the gain in V/fC; v_gain is set to the measured gain at 0.45 us
v_gain gain 0 dc 50m
v_threshold_ramp threshold_ramp 0 pwl(0 0 8.6u 0 8.601u 0.4 12.6u -0.4)
b_thp vthp 0 v = 1.0 + ({offset_fc} + v(threshold_ramp)) * v(gain) / 2
b_thn vthn 0 v = 1.0 - ({offset_fc} + v(threshold_ramp)) * v(gain) / 2

* test charge, 1 fC through 50 ohm, with a corner every 0.1 ns on its edge for the charge integral
v_cal cal_drive 0 pwl(0 0
+ 0.2u 0 0.2001u 1m 0.2002u 2m 0.2003u 3m 0.2004u 4m 0.2005u 5m 0.2006u 6m 0.2007u 7m 0.2008u 8m 0.2009u 9m 0.201u 10m)
r_cal cal_drive cal 50

.control
save v(shp) v(shn) v(hit) v(done) v(vthp) v(vthn) i(v_cal) v(trim3) v(trim2) v(trim1) v(trim0) v(half)

* With XSPICE devices in the circuit ngspice lowers trtol from 7 to 1 for every device. The bridges
* and d_cosim integrate nothing, so xtrtol keeps 7.
set xtrtol=7

* gain
stop when time > 0.45u
tran 0.5n 12.7u 0 0.5n
let vd = v(shp) - v(shn)
meas tran baseline find vd at=0.19u
meas tran peak max vd from=0.2u to=0.35u
meas tran q_cal integ i(v_cal) from=0.15u to=0.45u
let gain_v_fc = (peak - baseline) / (-q_cal * 1e15)
alter v_gain dc = $&gain_v_fc
delete all
resume

* calibration
meas tran t_done when v(done)=0.6 rise=1
let cal_time_us = (t_done - 4u) * 1e6
meas tran code3 find v(trim3) at=8.5u
meas tran code2 find v(trim2) at=8.5u
meas tran code1 find v(trim1) at=8.5u
meas tran code0 find v(trim0) at=8.5u
meas tran half_level find v(half) at=8.5u
let trim_final = (code3 gt 0.6) * 8 + (code2 gt 0.6) * 4 + (code1 gt 0.6) * 2 + (code0 gt 0.6)
let half_final = half_level gt 0.6
let final_code = trim_final + half_final / 2

* held offset and zero-charge threshold
let vth_diff = v(vthp) - v(vthn)
meas tran vth_held find vth_diff at=8.5u
meas tran vth_trip find vth_diff when v(hit)=0.6 rise=1 from=8.65u to=12.6u
let gain_mv_fc = gain_v_fc * 1000
let held_fc = vth_held / gain_v_fc
let trip_fc = vth_trip / gain_v_fc
let offset_error_fc = abs(trip_fc - held_fc)
print gain_mv_fc cal_time_us trim_final half_final final_code held_fc trip_fc offset_error_fc
.endc
.end
