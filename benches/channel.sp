THUMP whole channel: calibration by the logic through d_cosim, then test charges
.param supply_start=1 ramp=1n cdet=13p bias_code=26 gain_nominal=52m
.include fixture.inc
.include calibration_cosim.inc

* Sequence: reset held from the operating point and released at 0.5 us; calibration with the threshold
* at zero; from 10 to 11 us, 5 us after DONE, once the settle switches' release has decayed (1.3 us),
* a threshold ramp from +0.4 to -0.4 fC (nominal gain) finds the zero-charge threshold; then the
* threshold at 0.5 fC and four 1 fC steps into CAL, up, down, up, down, of which the up steps must give
* one HIT each. The libvvp simulation can't restart, so the deck runs no separate operating point; the
* transient starts from its own. The looser reltol halves the run time.
.option reltol=1e-3

* clock, 40 MHz, and reset through standard cells
v_clk clk_in 0 pulse(0 {dvdd} 12.5n 1n 1n 11.5n 25n)
v_rst rst_in 0 pwl(0 0 0.5u 0 0.501u {dvdd})
x_clk clk clk_in dvdd 0 sg13g2_buf_1
x_rst rst_n rst_in dvdd 0 sg13g2_buf_1

* logic, fed by the standard cell that loads HIT
x_logic clk rst_n hit_buffered trim3_logic trim2_logic trim1_logic trim0_logic half_logic done dvdd 0
+ calibration_cosim

* logic outputs through standard cells; the settle switches follow DONE
x_trim3 trim3 trim3_logic dvdd 0 sg13g2_buf_1
x_trim2 trim2 trim2_logic dvdd 0 sg13g2_buf_1
x_trim1 trim1 trim1_logic dvdd 0 sg13g2_buf_1
x_trim0 trim0 trim0_logic dvdd 0 sg13g2_buf_1
x_half half half_logic dvdd 0 sg13g2_buf_1
x_settle settle_n done dvdd 0 sg13g2_buf_1

* threshold: zero, the ramp from 10 to 11 us, then 0.5 fC from 11.1 us
v_thp vthp 0 pwl(0 1.0 10u 1.0 10.001u {1.0 + 0.2 * gain_nominal} 11u {1.0 - 0.2 * gain_nominal}
+ 11.1u {1.0 - 0.2 * gain_nominal} 11.101u {1.0 + 0.25 * gain_nominal})
v_thn vthn 0 pwl(0 1.0 10u 1.0 10.001u {1.0 - 0.2 * gain_nominal} 11u {1.0 + 0.2 * gain_nominal}
+ 11.1u {1.0 + 0.2 * gain_nominal} 11.101u {1.0 - 0.25 * gain_nominal})

* test charges, 1 fC steps through 50 ohm
v_cal cal_drive 0 pwl(0 0 11.5u 0 11.501u 10m 12u 10m 12.001u 0 12.5u 0 12.501u 10m 13u 10m 13.001u 0)
r_cal cal_drive cal 50

.control
save v(shp) v(shn) v(hit) v(done) v(dvdd) v(vthp) v(vthn) i(v_cal) v(trim3) v(trim2) v(trim1) v(trim0) v(half)
tran 2n 13.5u
let hit_level = v(dvdd) / 2
meas tran t_done when v(done)=0.6 rise=1
let cal_time_us = (t_done - 0.5u) * 1e6
meas tran code3 find v(trim3) at=9.9u
meas tran code2 find v(trim2) at=9.9u
meas tran code1 find v(trim1) at=9.9u
meas tran code0 find v(trim0) at=9.9u
meas tran half_final find v(half) at=9.9u
let trim_final = (code3 gt 0.6) * 8 + (code2 gt 0.6) * 4 + (code1 gt 0.6) * 2 + (code0 gt 0.6)
let half_final_bit = half_final gt 0.6

* zero-charge threshold from the ramp, in fC by the gain of the first test charge
let vth_diff = v(vthp) - v(vthn)
meas tran vth_trip find vth_diff when v(hit)=0.6 rise=1 from=10.01u to=11u
let vd = v(shp) - v(shn)
meas tran baseline find vd at=11.49u
meas tran peak max vd from=11.5u to=11.7u
meas tran q_cal integ i(v_cal) from=11.4u to=11.9u
let gain_mv_fc = (peak - baseline) * 1000 / (-q_cal * 1e15)
let residual_signed_fc = vth_trip * 1000 / gain_mv_fc
let residual_fc = abs(residual_signed_fc)

* hits: one in each up window, none before them or in the down windows
meas tran quiet_max max v(hit) from=11.15u to=11.49u
meas tran up1_max max v(hit) from=11.5u to=11.95u
meas tran down1_max max v(hit) from=12u to=12.45u
meas tran up2_max max v(hit) from=12.5u to=12.95u
meas tran down2_max max v(hit) from=13u to=13.45u
let hit_errors = (quiet_max gt 0.6) + (up1_max lt 0.6) + (down1_max gt 0.6) + (up2_max lt 0.6) + (down2_max gt 0.6)
print cal_time_us trim_final half_final_bit gain_mv_fc residual_signed_fc residual_fc hit_errors
.endc
.end
