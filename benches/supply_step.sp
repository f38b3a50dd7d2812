THUMP supply step: AVDD and DVDD stepped with no charge, against the pulse gain
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=0 tinj=200n vth=0.5 bias_code=26 trim_code=8 half=1
.param step_mv=-10 record_dvdd=0
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* AVDD steps by step_mv; with record_dvdd = 1 (make supply-dvdd), DVDD then steps by five times that in
* a run of its own, which has no row
.csparam avdd_step={step_mv * 1m}
.csparam dvdd_step={step_mv * 5m}
.csparam record_dvdd={record_dvdd}

* Every edge is 1 ns with a PWL corner every 0.1 ns, which forces fine steps there alone. Each step is
* run twice from the operating point: to 1 us with 1 ns steps for the pulse (within 0.1 % of 0.1 ns
* steps), and to 20 us with 50 ns steps for the slow part, which peaks near 5 us (the servo's
* reference follows AVDD at once, its integrator does not).
.control
save v(shp) v(shn) i(v_cal) v(avdd) v(dvdd)
op
let avdd_level = v(avdd)
let dvdd_level = v(dvdd)
set avdd_level = $&avdd_level
set dvdd_level = $&dvdd_level

* edges as PWL lists: cal 0 to 10 mV (1 fC through Ccal), AVDD and DVDD from their level by their step
let n = 0
set cal_pwl = ( 0 0 )
set avdd_pwl = ( 0 $avdd_level )
set dvdd_pwl = ( 0 $dvdd_level )
while n < 11
  let time = 200n + n * 0.1n
  let cal_level = n * 1m
  let avdd_now = avdd_level + avdd_step * n / 10
  let dvdd_now = dvdd_level + dvdd_step * n / 10
  set cal_pwl = ( $cal_pwl $&time $&cal_level )
  set avdd_pwl = ( $avdd_pwl $&time $&avdd_now )
  set dvdd_pwl = ( $dvdd_pwl $&time $&dvdd_now )
  let n = n + 1
end

* pulse gain from the 1 fC step on CAL
alter @v_cal[pwl] = [ $cal_pwl ]
tran 0.1n 600n 0 1n
let vd = v(shp) - v(shn)
meas tran cal_baseline find vd at=199n
meas tran cal_peak max vd from=200n to=350n
meas tran q_cal integ i(v_cal) from=195n to=400n
let charge_fc = -q_cal * 1e15
let gain_mv_fc = (cal_peak - cal_baseline) * 1000 / charge_fc
set gain_mv_fc = $&gain_mv_fc
print charge_fc gain_mv_fc
alter @v_cal[pwl] = [ 0 0 1 0 ]

* AVDD step: the pulse, then the slow tail
alter @v_avdd[pwl] = [ $avdd_pwl ]
tran 0.1n 1u 0 1n
let vd = v(shp) - v(shn)
meas tran avdd_baseline find vd at=199n
meas tran avdd_fast_high max vd from=199n to=1u
meas tran avdd_fast_low min vd from=199n to=1u
set avdd_baseline = $&avdd_baseline
set avdd_fast_high = $&avdd_fast_high
set avdd_fast_low = $&avdd_fast_low
tran 0.1n 20u 0 50n
let vd = v(shp) - v(shn)
meas tran avdd_slow_high max vd from=1u to=20u
meas tran avdd_slow_low min vd from=1u to=20u
let high = $avdd_fast_high + (avdd_slow_high - $avdd_fast_high) * (avdd_slow_high gt $avdd_fast_high)
let low = $avdd_fast_low + (avdd_slow_low - $avdd_fast_low) * (avdd_slow_low lt $avdd_fast_low)
let supply_step_mv = (high - $avdd_baseline) * 1000
let supply_step_fc = supply_step_mv / $gain_mv_fc
let supply_step_low_mv = (low - $avdd_baseline) * 1000
print supply_step_mv supply_step_fc supply_step_low_mv
alter @v_avdd[pwl] = [ 0 $avdd_level 1 $avdd_level ]

* DVDD step, recorded
if record_dvdd > 0
  alter @v_dvdd[pwl] = [ $dvdd_pwl ]
  tran 0.1n 1u 0 1n
  let vd = v(shp) - v(shn)
  meas tran dvdd_baseline find vd at=199n
  meas tran dvdd_fast_high max vd from=199n to=1u
  set dvdd_baseline = $&dvdd_baseline
  set dvdd_fast_high = $&dvdd_fast_high
  tran 0.1n 20u 0 50n
  let vd = v(shp) - v(shn)
  meas tran dvdd_slow_high max vd from=1u to=20u
  let high = $dvdd_fast_high + (dvdd_slow_high - $dvdd_fast_high) * (dvdd_slow_high gt $dvdd_fast_high)
  let dvdd_step_mv = (high - $dvdd_baseline) * 1000
  let dvdd_step_fc = dvdd_step_mv / $gain_mv_fc
  print dvdd_step_mv dvdd_step_fc
end
.endc
.end
