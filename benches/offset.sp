THUMP offset: zero-charge threshold over the trim codes, and the search's rule on them
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=1 tinj=200n vth=0
+ bias_code=26 trim_code=8 half=0
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* differential current into the shaper output, for the trip point at a 1 fC threshold; its ramps are
* set in the control block
i_shift shn shp dc 0 pwl(0 0 1u 0)

* Trim bits and HALF are set with alter on their sources. The mismatch sample stays the same through the
* whole run. A trip point is found by a coarse sweep over +-400 mV in 4 mV steps and a fine one in
* 0.1 mV steps around it (finer steps through the discriminator's edge upset the DC solution).
.control
save v(shp) v(shn) v(hit) i(v_cal) v(dvdd)
op
let hit_level = v(dvdd) / 2
set hit_level = $&hit_level
let logic_high = v(dvdd)
set logic_high = $&logic_high

* gain at 1 fC; a DC sweep that follows a transient in the same run does not find the same trip
* point, so the circuit is reloaded after it (the mismatch sample stays)
tran 0.1n 500n
let vd = v(shp) - v(shn)
meas tran baseline find vd at=199n
meas tran peak max vd from=200n to=350n
meas tran q_cal integ i(v_cal) from=195n to=400n
let gain_mv_fc = (peak - baseline) * 1000 / (-q_cal * 1e15)
set gain = $&gain_mv_fc
print gain_mv_fc
reset
op

* untrimmed: code 1000 with HALF low, the state the search starts from
dc v_thp 0.6 1.4 4m
meas dc coarse when v(hit)=$hit_level fall=1
let low = coarse - 4m
let high = coarse + 4m
dc v_thp $&low $&high 0.1m
meas dc trip_8 when v(hit)=$hit_level fall=1
set trip_8 = $&trip_8

* step size from codes 0000 and 1111
alter v_trim3 dc = 0
dc v_thp 0.6 1.4 4m
meas dc coarse when v(hit)=$hit_level fall=1
let low = coarse - 4m
let high = coarse + 4m
dc v_thp $&low $&high 0.1m
meas dc trip_0 when v(hit)=$hit_level fall=1
set trip_0 = $&trip_0
alter v_trim3 dc = $logic_high
alter v_trim2 dc = $logic_high
alter v_trim1 dc = $logic_high
alter v_trim0 dc = $logic_high
dc v_thp 0.6 1.4 4m
meas dc coarse when v(hit)=$hit_level fall=1
let low = coarse - 4m
let high = coarse + 4m
dc v_thp $&low $&high 0.1m
meas dc trip_15 when v(hit)=$hit_level fall=1
set trip_15 = $&trip_15
alter v_trim3 dc = 0
alter v_trim2 dc = 0
alter v_trim1 dc = 0
alter v_trim0 dc = 0

* search: from the MSB, set the bit and keep it while HIT is high at zero threshold
set code = 0
foreach bit 3 2 1 0
  alter v_trim$bit dc = $logic_high
  op
  if v(hit) lt $hit_level
    alter v_trim$bit dc = 0
  else
    let weight = 2 ^ $bit
    let code = $code + weight
    set code = $&code
  end
end

* final setting, HALF flipped high
alter v_half dc = $logic_high
dc v_thp 0.6 1.4 4m
meas dc coarse when v(hit)=$hit_level fall=1
let low = coarse - 4m
let high = coarse + 4m
dc v_thp $&low $&high 0.1m
meas dc trip_final when v(hit)=$hit_level fall=1
set trip_final = $&trip_final

* the same setting at a 1 fC threshold, by ramping a current into the shaper output from its zero-charge
* level. A DC sweep can't do this once an offset servo holds the output's DC level, so it is a transient
* of a few microseconds, slow against the shaper and fast against the servo. The trip is read on vd
* itself, so what the servo corrects meanwhile doesn't matter. The ramp crosses +-0.2 uA around the
* current expected from the zero-charge trip and the output resistance, which a step away from the
* trip gives first. The test charge at 200 ns is taken out of these runs.
* Maximum step 0.5 ns on the ramp. A slow input through the discriminator's edge stopped 1 or 2 runs in
* 8 at slow with 'timestep too small' at 2 ns, whatever the options tried; none stopped at 0.5 ns.
let vth_1fc = $gain / 1000
let thp = 1.0 + vth_1fc / 2
let thn = 1.0 - vth_1fc / 2
alter v_thp dc = $&thp
alter v_thn dc = $&thn
alter @v_cal[pwl] = [ 0 0 1u 0 ]
let vd_expected = vth_1fc - ($trip_final - 1.0)
let probe = 0.5u - 1u * (vd_expected gt 0)
set vd_expected = $&vd_expected
set probe = $&probe
alter @i_shift[pwl] = [ 0 0 0.5u 0 0.55u $probe 1u $probe ]
tran 10n 1u 0 10n
let vd = v(shp) - v(shn)
meas tran vd_rest find vd at=0.45u
meas tran vd_probe find vd at=0.95u
let resistance = (vd_probe - vd_rest) / $probe
let ramp_start = $vd_expected / resistance - 0.2u
let ramp_end = ramp_start + 0.4u
alter @i_shift[pwl] = [ 0 0 0.5u 0 0.55u $&ramp_start 1u $&ramp_start 3.5u $&ramp_end 3.6u $&ramp_end ]
tran 0.5n 3.6u 0 0.5n
let vd = v(shp) - v(shn)
meas tran vd_zero find vd at=0.45u
set vd_zero = $&vd_zero
meas tran vd_trip find vd when v(hit)=$hit_level rise=1 from=1u to=3.5u
set vd_trip = $&vd_trip

let untrimmed_signed_fc = ($trip_8 - 1.0) * 1000 / $gain
let untrimmed_fc = abs(untrimmed_signed_fc)
let residual_signed_fc = ($trip_final - 1.0) * 1000 / $gain
let residual_fc = abs(residual_signed_fc)
let residual_1fc_fc = abs(($vd_trip - $vd_zero) * 1000 / $gain - 1)
let lsb_fc = ($trip_0 - $trip_15) * 1000 / 15 / $gain
echo final_code = $code
print untrimmed_signed_fc untrimmed_fc residual_signed_fc residual_fc residual_1fc_fc lsb_fc

* trip points of the codes measured above, for the datasheet
let trip_0_fc = ($trip_0 - 1.0) * 1000 / $gain
let trip_15_fc = ($trip_15 - 1.0) * 1000 / $gain
let trip_final_fc = ($trip_final - 1.0) * 1000 / $gain
echo code half trip_fc > offset_codes.txt
echo 0 0 $&trip_0_fc >> offset_codes.txt
echo 8 0 $&untrimmed_signed_fc >> offset_codes.txt
echo 15 0 $&trip_15_fc >> offset_codes.txt
echo $code 1 $&trip_final_fc >> offset_codes.txt
.endc
.end
