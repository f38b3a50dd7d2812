THUMP whole channel: calibration by the logic through d_cosim, then test charges
.param supply_start=1 ramp=1n cdet=13p bias_code=26 gain_nominal=52m
.include fixture.inc
.include calibration_cosim.inc

* Sequence: the settle switches are open and the front end settled from the operating point on, as
* after the wait that SETTLE_N needs ahead of RST_N; reset released at 0.5 us; calibration with the
* threshold at zero; from 5 to 6 us a threshold ramp from +0.4 to -0.4 fC (nominal gain) finds the
* zero-charge threshold; then the threshold at 0.5 fC and four 1 fC steps into CAL, up, down, up, down,
* of which the up steps must give one HIT each. The libvvp simulation can't restart, so the deck runs
* no separate operating point; the transient starts from its own. The looser reltol halves the run time.
.option reltol=1e-3

* clock, 40 MHz, reset and the settle switches through standard cells
* The clock starts 3.5 periods before reset release, in the same phase as a clock from 0. The logic
* is held in reset until then, and every clock edge costs about 16 time steps.
v_clk clk_in 0 pulse(0 {dvdd} 412.5n 1n 1n 11.5n 25n)
v_rst rst_in 0 pwl(0 0 0.5u 0 0.501u {dvdd})
x_clk clk clk_in dvdd 0 sg13g2_buf_1
x_rst rst_n rst_in dvdd 0 sg13g2_buf_1
v_settle settle_in 0 {dvdd}
x_settle settle_n settle_in dvdd 0 sg13g2_buf_1

* threshold: zero, the ramp from 5 to 6 us, then 0.5 fC from 6.1 us
v_thp vthp 0 pwl(0 1.0 5u 1.0 5.001u {1.0 + 0.2 * gain_nominal} 6u {1.0 - 0.2 * gain_nominal}
+ 6.1u {1.0 - 0.2 * gain_nominal} 6.101u {1.0 + 0.25 * gain_nominal})
v_thn vthn 0 pwl(0 1.0 5u 1.0 5.001u {1.0 - 0.2 * gain_nominal} 6u {1.0 + 0.2 * gain_nominal}
+ 6.1u {1.0 + 0.2 * gain_nominal} 6.101u {1.0 - 0.25 * gain_nominal})

* test charges, 1 fC steps through 50 ohm
* Each 1 ns edge has a corner every 0.1 ns, so the time step across it stays at or below 0.1 ns and the
* integral of the injection current reads the charge that the pulse bench reads. Elsewhere the step
* is at most 2 ns.
v_cal cal_drive 0 pwl(0 0
+ 6.5u 0 6.5001u 1m 6.5002u 2m 6.5003u 3m 6.5004u 4m 6.5005u 5m 6.5006u 6m 6.5007u 7m 6.5008u 8m 6.5009u 9m 6.501u 10m
+ 7u 10m 7.0001u 9m 7.0002u 8m 7.0003u 7m 7.0004u 6m 7.0005u 5m 7.0006u 4m 7.0007u 3m 7.0008u 2m 7.0009u 1m 7.001u 0
+ 7.5u 0 7.5001u 1m 7.5002u 2m 7.5003u 3m 7.5004u 4m 7.5005u 5m 7.5006u 6m 7.5007u 7m 7.5008u 8m 7.5009u 9m 7.501u 10m
+ 8u 10m 8.0001u 9m 8.0002u 8m 8.0003u 7m 8.0004u 6m 8.0005u 5m 8.0006u 4m 8.0007u 3m 8.0008u 2m 8.0009u 1m 8.001u 0)
r_cal cal_drive cal 50

.control
save v(shp) v(shn) v(hit) v(done) v(dvdd) v(vthp) v(vthn) i(v_cal) v(trim3) v(trim2) v(trim1) v(trim0) v(half)
* With XSPICE devices in the circuit ngspice lowers trtol from 7 to 1 for every device. The bridges
* and d_cosim integrate nothing, so xtrtol keeps 7, which halves the solver's iterations. The
* threshold ramp runs at 1, since the trip is read where HIT switches, and at 7 it read up to 0.06 mV
* (5 %) high at slow. The run pauses at each change, and xtrtol is read again on resume.
set xtrtol=7
stop when time > 5u
tran 2n 8.5u 0 2n
delete all
unset xtrtol
stop when time > 6.1u
resume
delete all
set xtrtol=7
resume
meas tran t_done when v(done)=0.6 rise=1
let cal_time_us = (t_done - 0.5u) * 1e6
meas tran code3 find v(trim3) at=4.9u
meas tran code2 find v(trim2) at=4.9u
meas tran code1 find v(trim1) at=4.9u
meas tran code0 find v(trim0) at=4.9u
meas tran half_final find v(half) at=4.9u
let trim_final = (code3 gt 0.6) * 8 + (code2 gt 0.6) * 4 + (code1 gt 0.6) * 2 + (code0 gt 0.6)
let half_final_bit = half_final gt 0.6

* zero-charge threshold from the ramp, in fC by the gain of the first test charge
let vth_diff = v(vthp) - v(vthn)
meas tran vth_trip find vth_diff when v(hit)=0.6 rise=1 from=5.01u to=6u
let vd = v(shp) - v(shn)
meas tran baseline find vd at=6.49u
meas tran peak max vd from=6.5u to=6.7u
meas tran q_cal integ i(v_cal) from=6.4u to=6.9u
let gain_mv_fc = (peak - baseline) * 1000 / (-q_cal * 1e15)
let residual_signed_fc = vth_trip * 1000 / gain_mv_fc
let residual_fc = abs(residual_signed_fc)

* hits: one in each up window, none before them or in the down windows
meas tran quiet_max max v(hit) from=6.15u to=6.49u
meas tran up1_max max v(hit) from=6.5u to=6.95u
meas tran down1_max max v(hit) from=7u to=7.45u
meas tran up2_max max v(hit) from=7.5u to=7.95u
meas tran down2_max max v(hit) from=8u to=8.45u
let hit_errors = (quiet_max gt 0.6) + (up1_max lt 0.6) + (down1_max gt 0.6) + (up2_max lt 0.6) + (down2_max gt 0.6)
print cal_time_us trim_final half_final_bit gain_mv_fc residual_signed_fc residual_fc hit_errors
.endc
.end
