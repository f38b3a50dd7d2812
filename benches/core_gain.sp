THUMP core gain: csa and shaper alone, from a charge step into CAL
.param cdet=13p qinj_fc=1 tinj=200n bias_code=26

.include ../circuits/csa.sp
.include ../circuits/shaper.sp
.include ../circuits/thresh_amp.sp
.include ../circuits/bias_dac.sp
.include ../circuits/bias_ref.sp
.include sg13g2_stdcell.spice

v_avdd avdd 0 {vdd}
v_dvdd dvdd 0 {dvdd}

* strip: cdet to ground, coupled by 200 pF to the implant, 1.5 Mohm bias resistor, 0.5 nA leakage
c_strip in 0 {cdet}
c_couple in implant 200p
r_strip_bias implant 0 1.5meg
i_leak 0 implant 0.5n

* injection, a 1 ns edge through 50 ohm into CAL (Ccal = 100 fF, so 10 mV a fC)
v_cal cal_drive 0 pwl(0 0 {tinj} 0 {tinj + 1n} {qinj_fc * 10m})
r_cal cal_drive cal 50

* biases from the project's reference and DAC, code through standard cells
xbias_ref idac ishaper ithresh idisc itrim iservo avdd 0 bias_ref
xbias_dac icsa bias4 bias3 bias2 bias1 bias0 idac avdd 0 bias_dac
v_bias4 bias4_in 0 {dvdd * (floor(bias_code / 16) - 2 * floor(bias_code / 32))}
v_bias3 bias3_in 0 {dvdd * (floor(bias_code / 8) - 2 * floor(bias_code / 16))}
v_bias2 bias2_in 0 {dvdd * (floor(bias_code / 4) - 2 * floor(bias_code / 8))}
v_bias1 bias1_in 0 {dvdd * (floor(bias_code / 2) - 2 * floor(bias_code / 4))}
v_bias0 bias0_in 0 {dvdd * (floor(bias_code / 1) - 2 * floor(bias_code / 2))}
x_bias4 bias4 bias4_in dvdd 0 sg13g2_buf_1
x_bias3 bias3 bias3_in dvdd 0 sg13g2_buf_1
x_bias2 bias2 bias2_in dvdd 0 sg13g2_buf_1
x_bias1 bias1 bias1_in dvdd 0 sg13g2_buf_1
x_bias0 bias0 bias0_in dvdd 0 sg13g2_buf_1

* settle switches released
v_settle settle_in 0 {dvdd}
x_settle settle_n settle_in dvdd 0 sg13g2_buf_1

* the core; the servo ports stay open, no servo here
xcsa in cal csa_out icsa settle_n avdd 0 csa
xshaper csa_out shp shn ishaper settle_n servo_a servo_b servo_mid avdd 0 shaper

* the shaper's real load, the thresh_amp input, threshold at zero
v_thp vthp 0 1.0
v_thn vthn 0 1.0
xthresh_amp shp shn vthp vthn disc_p disc_n ithresh avdd 0 thresh_amp

.control
save v(shp) v(shn) i(v_cal)
tran 0.1n 600n
let vd = v(shp) - v(shn)
meas tran baseline find vd at=199n
meas tran peak max vd from=200n to=350n
meas tran q_cal integ i(v_cal) from=195n to=400n
let charge_fc = -q_cal * 1e15
let gain_mv_fc = (peak - baseline) * 1000 / charge_fc
print charge_fc gain_mv_fc
.endc
.end
