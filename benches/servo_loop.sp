THUMP servo loop: loop gain, phase margin and time constant from the closed-loop output impedance
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=0 tinj=200n vth=0.5 bias_code=26 trim_code=8 half=1
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* AC test current across the shaper output
i_test shn shp dc 0 ac 1

* The loop is closed inside the channel, so it is not broken. Well above the crossover the loop gain is
* small, and the impedance there is the open-loop one Z; below it the servo pulls the impedance down to
* Z / (1 + T), so T = Z / Zclosed - 1. |Z| is taken at 300 kHz, below the output pole near 7 MHz.
.control
save v(shp) v(shn)
op
ac dec 40 10 10meg
let z = v(shp) - v(shn)
let z_mag = mag(z)
meas ac z_open find z_mag at=300k
let t = z_open / z - 1
let t_mag = mag(t)
let t_phase = 180 / pi * ph(t)
meas ac f_cross when t_mag=1 fall=1
meas ac phase_cross find t_phase at=f_cross
let servo_margin_deg = 180 + phase_cross - 360 * (phase_cross gt 0)
let servo_tau_us = 1e6 / (2 * pi * f_cross)
let z_open_kohm = z_open / 1000
print z_open_kohm servo_tau_us servo_margin_deg
.endc
.end
