THUMP csa loop: phase margin from the closed-loop transimpedance
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=0 tinj=200n vth=0.5 bias_code=26 trim_code=8 half=1
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* AC test current into IN
i_test 0 in dc 0 ac 1

* The loop is closed inside the csa, so it is not broken. Below 300 kHz the loop gain is above 50, so the
* transimpedance there gives the feedback admittance Yf; then H = -Z Yf = T / (1 + T) and T = H / (1 - H).
.control
save v(x_channel.csa_out) v(in)
op
ac dec 40 10k 10g
let z = v(x_channel.csa_out)
let z_re = real(z)
let z_im = imag(z)
meas ac z_ref_re find z_re at=100k
meas ac z_ref_im find z_im at=100k
let y_ref = 1 / (z_ref_re + j(z_ref_im))
let r_feedback = -1 / re(y_ref)
let c_feedback = -im(y_ref) / (2 * pi * 100k)
let y_feedback = 1 / r_feedback + j(2 * pi * frequency * c_feedback)
let h = -z * y_feedback
let t = h / (1 - h)
let t_mag = mag(t)
let t_phase = 180 / pi * ph(t)
meas ac f_cross when t_mag=1 fall=1
meas ac phase_cross find t_phase at=f_cross
* The loop lags at its crossover, so a wrapped phase above zero is a lag beyond -180 degrees.
let phase_margin_deg = 180 + phase_cross - 360 * (phase_cross gt 0)
let c_feedback_ff = c_feedback * 1e15
let r_feedback_kohm = r_feedback / 1000
let f_cross_mhz = f_cross / 1e6
print c_feedback_ff r_feedback_kohm f_cross_mhz phase_margin_deg
.endc
.end
