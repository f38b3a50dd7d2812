THUMP calibration after a supply ramp with the shortest permitted reset
.param supply_start=0 ramp=1u cdet=13p bias_code=26 gain_nominal=52m
.include fixture.inc
.include calibration_cosim.inc

* Sequence: supplies from 0 V over 1 us with SETTLE_N and RST_N low; SETTLE_N released at 3 us; RST_N
* released 1 ms later, at 1003 us, with the clock running from 1 us before; calibration with the
* threshold at zero; from 1007.5 to 1011.5 us a threshold ramp from +0.4 to -0.4 fC (nominal gain)
* finds the zero-charge threshold; a 1 fC test charge at 1012 us gives the gain. Every node starts at
* 0 V (uic), as in the start-up bench. Until 1002.5 us the threshold is at 0.4 V (about 8 fC), so that
* HIT stays low while the front end settles.
* Maximum step 1 us. From 1002.9 us on, v_step_marks puts a corner every 1 ns, which keeps the step
* below 1 ns where HIT switches with a small overdrive (in the search and on the ramp). Steps of 1 or
* 2 ns stop the solver there in many runs at slow, as in the calibration offset bench. The test
* charge's edge has a corner every 0.1 ns for the charge integral.
.option reltol=1e-3

* clock, 40 MHz from 1002 us, reset and the settle switches through standard cells
v_clk clk_in 0 pulse(0 {dvdd} 1002.0125u 1n 1n 11.5n 25n)
v_rst rst_in 0 pwl(0 0 1003u 0 1003.001u {dvdd})
v_settle settle_in 0 pwl(0 0 3u 0 3.001u {dvdd})
x_clk clk clk_in dvdd 0 sg13g2_buf_1
x_rst rst_n rst_in dvdd 0 sg13g2_buf_1
x_settle settle_n settle_in dvdd 0 sg13g2_buf_1

* threshold: 0.4 V, zero from 1002.5 us, then the ramp
v_thp vthp 0 pwl(0 1.2 1002.5u 1.2 1002.501u 1.0 1007.5u 1.0 1007.501u {1.0 + 0.2 * gain_nominal}
+ 1011.5u {1.0 - 0.2 * gain_nominal})
v_thn vthn 0 pwl(0 0.8 1002.5u 0.8 1002.501u 1.0 1007.5u 1.0 1007.501u {1.0 - 0.2 * gain_nominal}
+ 1011.5u {1.0 + 0.2 * gain_nominal})

* time-step corners, every 1 ns from 1002.9 to 1012.5 us
v_step_marks step_marks 0 pulse(0 1 1002.9u 1n 1n 0.01n 2n 4800)
r_step_marks step_marks 0 1k

* test charge, 1 fC through 50 ohm
v_cal cal_drive 0 pwl(0 0
+ 1012u 0 1012.0001u 1m 1012.0002u 2m 1012.0003u 3m 1012.0004u 4m 1012.0005u 5m 1012.0006u 6m
+ 1012.0007u 7m 1012.0008u 8m 1012.0009u 9m 1012.001u 10m)
r_cal cal_drive cal 50

.control
save v(shp) v(shn) v(hit) v(done) v(vthp) v(vthn) i(v_cal) v(trim3) v(trim2) v(trim1) v(trim0) v(half)
tran 10n 1012.5u 0 1u uic

* calibration
meas tran t_done when v(done)=0.6 rise=1
let cal_time_us = (t_done - 1003u) * 1e6
meas tran code3 find v(trim3) at=1007.4u
meas tran code2 find v(trim2) at=1007.4u
meas tran code1 find v(trim1) at=1007.4u
meas tran code0 find v(trim0) at=1007.4u
meas tran half_level find v(half) at=1007.4u
let trim_final = (code3 gt 0.6) * 8 + (code2 gt 0.6) * 4 + (code1 gt 0.6) * 2 + (code0 gt 0.6)
let half_final = half_level gt 0.6
let final_code = trim_final + half_final / 2

* zero-charge threshold, in fC by the gain of the test charge
let vth_diff = v(vthp) - v(vthn)
meas tran vth_trip find vth_diff when v(hit)=0.6 rise=1 from=1007.55u to=1011.5u
let vd = v(shp) - v(shn)
meas tran baseline find vd at=1011.99u
meas tran peak max vd from=1012u to=1012.15u
meas tran q_cal integ i(v_cal) from=1011.9u to=1012.4u
let gain_mv_fc = (peak - baseline) * 1000 / (-q_cal * 1e15)
let residual_signed_fc = vth_trip * 1000 / gain_mv_fc
let residual_fc = abs(residual_signed_fc)

* shaper output drift from the reset release to the test charge
meas tran vd_release find vd at=1003u
let drift_mv = (baseline - vd_release) * 1000
print cal_time_us trim_final half_final final_code gain_mv_fc residual_signed_fc residual_fc drift_mv
.endc
.end
