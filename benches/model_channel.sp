THUMP channel model: pulse gain from the block runs' parameters
.param cdet=13p cal_ac=0 qinj_fc=1 tinj=200n vth=0.5
.include model_card.sp
.include stimulus.inc

* strip and calibration capacitor as in the transistor bench; the model's input is the csa's
c_strip in 0 {cdet}
c_couple in implant 200p
r_strip_bias implant 0 1.5meg
c_cal cal in 100f

* trim code 1000 with HALF high, no noise
v_trim3 trim3 0 {dvdd}
v_trim2 trim2 0 0
v_trim1 trim1 0 0
v_trim0 trim0 0 0
v_half half 0 {dvdd}
v_noise noise 0 0

n_channel in noise vthp vthn trim3 trim2 trim1 trim0 half hit shp shn thump

.control
save v(shp) v(shn) i(v_cal)
tran 0.1n 600n 0 0.1n
let vd = v(shp) - v(shn)
meas tran baseline find vd at=199n
meas tran peak max vd from=200n to=350n
meas tran q_cal integ i(v_cal) from=195n to=400n
let gain_mv_fc = (peak - baseline) * 1000 / (-q_cal * 1e15)
print gain_mv_fc
.endc
.end
