THUMP model block run: csa alone, loaded by the shaper's input
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=1 tinj=200n vth=0.5 bias_code=26
+ trim_code=8 half=1
.include ../circuits/csa.sp
.include ../circuits/shaper.sp
.include ../circuits/servo.sp
.include ../circuits/bias_dac.sp
.include ../circuits/bias_ref.sp
.include sg13g2_stdcell.spice
.include board.inc
.include stimulus.inc
.include static_pins.inc

xbias_ref idac ishaper ithresh idisc itrim iservo avdd 0 bias_ref
xbias_dac icsa bias4 bias3 bias2 bias1 bias0 idac avdd 0 bias_dac
xcsa in cal csa_out icsa settle_n avdd 0 csa

* load: the shaper with its servo, so that its input biases as in the channel
xshaper csa_out shp shn ishaper settle_n servo_a servo_b servo_mid avdd 0 shaper
xservo shp shn servo_a servo_b servo_mid iservo settle_n avdd 0 servo
c_wire_csa_out csa_out 0 20f
c_wire_shp shp 0 30f
c_wire_shn shn 0 30f

.control
set wr_singlescale
set wr_vecnames
save v(csa_out) v(in) i(v_cal)
op
let csa_level = v(csa_out)
let input_level = v(in)
print csa_level input_level

tran 0.1n 1.2u 0 0.1n
meas tran q_cal integ i(v_cal) from=195n to=600n
let charge_fc = -q_cal * 1e15
print charge_fc
wrdata csa_wave.txt v(csa_out)
.endc
.end
