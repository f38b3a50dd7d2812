THUMP model block run: zero-charge threshold at every trim code, from DC trip points
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=1 tinj=200n vth=0
+ bias_code=26 trim_code=8 half=0
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* The trip of HIT is found by a coarse sweep of VTHP over +-100 mV and a fine one around it, at every
* code with HALF low. VTHN stays at 1.0 V, so the threshold is VTHP - 1.0 V.
.control
save v(hit) v(dvdd)
op
let hit_level = v(dvdd) / 2
set hit_level = $&hit_level
let logic_high = v(dvdd)
set logic_high = $&logic_high
echo code threshold_mv > trim_codes.txt

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 3 2 1 0
    let level = $logic_high * (floor($code / 2 ^ $bit) - 2 * floor($code / 2 ^ ($bit + 1)))
    alter v_trim$bit dc = $&level
  end
  dc v_thp 0.9 1.1 2m
  meas dc coarse when v(hit)=$hit_level fall=1
  let low = coarse - 2m
  let high = coarse + 2m
  dc v_thp $&low $&high 0.1m
  meas dc trip when v(hit)=$hit_level fall=1
  set trip_$code = $&trip
  let threshold_mv = (trip - 1.0) * 1000
  echo $code $&threshold_mv >> trim_codes.txt
end

let trim_step_mv = ($trip_0 - $trip_15) * 1000 / 15
let offset_mv = ($trip_8 - 1.0) * 1000
print trim_step_mv offset_mv
.endc
.end
