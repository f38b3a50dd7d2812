* THUMP bench board: supplies, strip and the static BIAS pins
* The deck sets supply_start, ramp, cdet and bias_code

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
