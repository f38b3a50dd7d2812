THUMP model block run: shaper alone, driven at its input, loaded by the servo and the thresh_amp
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=0 tinj=200n vth=0.5 bias_code=26
+ trim_code=8 half=1
.param csa_level=0.9 small_step=-2m large_step=-100m
.include ../circuits/shaper.sp
.include ../circuits/servo.sp
.include ../circuits/thresh_amp.sp
.include ../circuits/discriminator.sp
.include ../circuits/trim_dac.sp
.include ../circuits/bias_ref.sp
.include sg13g2_stdcell.spice
.include board.inc
.include stimulus.inc
.include static_pins.inc

* csa output: a small step (about 1 fC) at 200 ns and a large one (about 50 fC) at 3 us, 1 ns edges
v_drive drive 0 pwl(0 {csa_level} 200n {csa_level} 201n {csa_level + small_step}
+ 3u {csa_level + small_step} 3.001u {csa_level + small_step + large_step})
r_drive drive csa_out 50

* the board's strip has no csa here
r_strip_park in 0 1meg

xbias_ref idac ishaper ithresh idisc itrim iservo avdd 0 bias_ref
xshaper csa_out shp shn ishaper settle_n servo_a servo_b servo_mid avdd 0 shaper
xservo shp shn servo_a servo_b servo_mid iservo settle_n avdd 0 servo
xthresh_amp shp shn vthp vthn disc_p disc_n ithresh avdd 0 thresh_amp
xtrim_dac disc_p disc_n trim3 trim2 trim1 trim0 half itrim avdd dvdd 0 trim_dac
xdiscriminator disc_p disc_n hit idisc avdd dvdd 0 discriminator
x_hit_load hit_buffered hit dvdd 0 sg13g2_buf_1
c_wire_shp shp 0 30f
c_wire_shn shn 0 30f
c_wire_disc_p disc_p 0 20f
c_wire_disc_n disc_n 0 20f

.control
set wr_singlescale
set wr_vecnames
save v(csa_out) v(shp) v(shn)
tran 0.1n 4u 0 0.5n
let vd = v(shp) - v(shn)
meas tran input_before find v(csa_out) at=199n
meas tran input_after find v(csa_out) at=2.9u
let step_mv = (input_after - input_before) * 1000
print step_mv
meas tran limit_high max vd from=3u to=4u
meas tran limit_low min vd from=3u to=4u
let output_limit = limit_high
print output_limit limit_low
let vin = v(csa_out)
wrdata shaper_wave.txt vin vd
.endc
.end
