THUMP model block run: trim step and zero-charge threshold from DC trip points
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=1 tinj=200n vth=0
+ bias_code=26 trim_code=8 half=0
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* The trip of HIT is found by a coarse sweep of VTHP over +-400 mV and a fine one around it, at codes
* 1000, 0000 and 1111 with HALF low. VTHN stays at 1.0 V, so the threshold is VTHP - 1.0 V.
.control
save v(hit) v(dvdd)
op
let hit_level = v(dvdd) / 2
set hit_level = $&hit_level
let logic_high = v(dvdd)
set logic_high = $&logic_high

foreach code 8 0 15
  let bit3 = floor($code / 8)
  let bit2 = floor($code / 4) - 2 * floor($code / 8)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit0 = $code - 2 * floor($code / 2)
  let level3 = bit3 * $logic_high
  let level2 = bit2 * $logic_high
  let level1 = bit1 * $logic_high
  let level0 = bit0 * $logic_high
  alter v_trim3 dc = $&level3
  alter v_trim2 dc = $&level2
  alter v_trim1 dc = $&level1
  alter v_trim0 dc = $&level0
  dc v_thp 0.6 1.4 4m
  meas dc coarse when v(hit)=$hit_level fall=1
  let low = coarse - 4m
  let high = coarse + 4m
  dc v_thp $&low $&high 0.1m
  meas dc trip when v(hit)=$hit_level fall=1
  set trip_$code = $&trip
end

let trim_step_mv = ($trip_0 - $trip_15) * 1000 / 15
let offset_mv = ($trip_8 - 1.0) * 1000
print trim_step_mv offset_mv
.endc
.end
