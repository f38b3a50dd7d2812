THUMP model block run: zero-charge threshold at every trim code, from DC trip points
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=1 tinj=200n vth=0
+ bias_code=26 trim_code=8 half=0
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* The trip of HIT is found by sweeping VTHP in 0.1 mV steps at every code with HALF low. VTHN stays at
* 1.0 V, so the threshold is VTHP - 1.0 V.
* Each DC analysis starts from its own operating point, and the discriminator's edge costs about as much
* again, a few thousand iterations against ten for any other point. So every code gets one sweep, over
* a window where its trip is expected, and only code 0 is first found by a coarse sweep over +-100 mV.
* The steps are nearly uniform: code 1 is looked for 1.5 to 10 mV below code 0, and every later code on
* the line through code 0 and the code before it. A window that misses the edge is followed by a coarse
* and a fine sweep.
* Windows start on the coarse sweep's 0.1 mV grid from 0.9 V, so a trip reads the same whichever sweep
* finds it, and at least 2.5 mV below the expected trip, where the operating point is on the
* discriminator's high side.
.control
save v(hit) v(dvdd)

* code 0; the first point gives the logic levels
foreach bit 3 2 1 0
  alter v_trim$bit dc = 0
end
dc v_thp 0.9 1.1 2m
let hit_level = v(dvdd)[0] / 2
set hit_level = $&hit_level
let logic_high = v(dvdd)[0]
set logic_high = $&logic_high
meas dc coarse when v(hit)=$hit_level fall=1
echo code threshold_mv > trim_codes.txt

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach bit 3 2 1 0
    let level = $logic_high * (floor($code / 2 ^ $bit) - 2 * floor($code / 2 ^ ($bit + 1)))
    alter v_trim$bit dc = $&level
  end

  * window
  if $code = 0
    let low = coarse - 2m
    let high = coarse + 2m
  end
  if $code = 1
    let low = $trip_0 - 10m
    let high = $trip_0 - 1.5m
  end
  if $code gt 1
    let expected = $trip_0 + $code * ($last_trip - $trip_0) / ($code - 1)
    let low = expected - 2.5m
    let high = expected + 1.5m
  end
  if $code gt 0
    let low = 0.9 + floor((low - 0.9) / 0.1m + 0.5) * 0.1m
  end

  * fine sweep, then coarse and fine where it missed the edge
  dc v_thp $&low $&high 0.1m
  let below = v(hit) lt $hit_level
  if below[0] = 1 | vecmax(below) = 0
    echo code $code: edge not in its window and swept again
    dc v_thp 0.9 1.1 2m
    meas dc coarse when v(hit)=$hit_level fall=1
    let low = coarse - 2m
    let high = coarse + 2m
    dc v_thp $&low $&high 0.1m
  end
  meas dc trip when v(hit)=$hit_level fall=1
  set trip_$code = $&trip
  set last_trip = $&trip
  let threshold_mv = (trip - 1.0) * 1000
  echo $code $&threshold_mv >> trim_codes.txt
end

let trim_step_mv = ($trip_0 - $trip_15) * 1000 / 15
let offset_mv = ($trip_8 - 1.0) * 1000
print trim_step_mv offset_mv
.endc
.end
