* THUMP bench fixture: supplies, strip, pins and the HIT load
* The deck sets supply_start, ramp, cdet and bias_code, and drives cal, vthp, vthn, settle_n,
* trim3..trim0 and half

.include ../circuits/channel.sp
.include ../circuits/csa.sp
.include ../circuits/shaper.sp
.include ../circuits/servo.sp
.include ../circuits/thresh_amp.sp
.include ../circuits/discriminator.sp
.include ../circuits/trim_dac.sp
.include ../circuits/bias_dac.sp
.include ../circuits/bias_ref.sp
.include sg13g2_stdcell.spice

* supplies, already up unless the deck sets supply_start = 0 and a ramp time
v_avdd avdd 0 pwl(0 {vdd * supply_start} {ramp} {vdd})
v_dvdd dvdd 0 pwl(0 {dvdd * supply_start} {ramp} {dvdd})

* strip: cdet (13 pF) to ground, coupled by 200 pF to the implant, 1.5 Mohm bias resistor, 0.5 nA leakage
c_strip in 0 {cdet}
c_couple in implant 200p
r_strip_bias implant 0 1.5meg
i_leak 0 implant 0.5n

* static pins through standard cells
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

* HIT load, one standard-cell input
x_hit_load hit_buffered hit dvdd 0 sg13g2_buf_1

x_channel in cal vthp vthn bias4 bias3 bias2 bias1 bias0 settle_n
+ trim3 trim2 trim1 trim0 half hit shp shn avdd dvdd 0 channel
