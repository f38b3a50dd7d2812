THUMP offset: zero-charge threshold over the trim codes, and the search's rule on them
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=1 tinj=200n vth=0
+ bias_code=26 trim_code=8 half=0
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* differential current into the shaper output, for the gain's probe and the trip point at a 1 fC
* threshold; its steps and ramps are set in the control block
i_shift shn shp dc 0 pwl(0 0 1u 0)

* Trim bits and HALF are set with alter on their sources. The mismatch sample stays the same through the
* whole run. A trip point is found by one sweep in 0.1 mV steps over a window around where it is expected
* (finer steps through the discriminator's edge upset the DC solution). Each analysis starts from its own
* operating point, and points within a few mV of the edge take a hundred iterations or more, so there is
* one sweep a trip; a window that misses the edge is followed by a coarse sweep over +-400 mV and a fine one
* at the edge it finds. The DC work comes first: a DC sweep that follows a transient in the same run does
* not find the same trip point.
* The default solver stays: KLU is faster here but failed to find some samples' operating points.
.control
save v(shp) v(shn) v(hit) i(v_cal) v(dvdd)

* 1: untrimmed, code 1000 with HALF low, the state the search starts from
* 2: code 0000, about 8 steps (32 to 57 mV) above it
* 3: code 1111, seven of the steps just measured below code 1000
* 4: the search's code with HALF flipped high, half a step below that code's own trip
foreach trip 1 2 3 4
  set resolution = 0.1m
  if $trip = 2
    alter v_trim3 dc = 0
    let centre = $trip_8 + 44m
    let span = 12m
  end
  if $trip = 3
    alter v_trim3 dc = $logic_high
    alter v_trim2 dc = $logic_high
    alter v_trim1 dc = $logic_high
    alter v_trim0 dc = $logic_high
    let centre = $trip_8 - 7 * ($trip_0 - $trip_8) / 8
    let span = 2.5m
  end
  if $trip = 4
    alter v_trim3 dc = 0
    alter v_trim2 dc = 0
    alter v_trim1 dc = 0
    alter v_trim0 dc = 0

    * search: from the MSB, set the bit and keep it while HIT is high at zero threshold
    * the decision on the MSB is the untrimmed trip's side of zero threshold
    set code = 0
    if $trip_8 gt 1.0
      alter v_trim3 dc = $logic_high
      set code = 8
    end
    foreach bit 2 1 0
      alter v_trim$bit dc = $logic_high
      dc v_thp 1.0 1.0 1m
      if v(hit) lt $hit_level
        alter v_trim$bit dc = 0
      else
        let weight = 2 ^ $bit
        let code = $code + weight
        set code = $&code
      end
    end
    alter v_half dc = $logic_high
    let centre = $trip_0 - ($code + 0.5) * ($trip_0 - $trip_15) / 15
    let span = 2m
  end
  if $trip = 1
    let centre = 1.0
    let span = 12m
  end

  * one fine sweep around the centre; where it misses the edge, a coarse sweep over +-400 mV finds it
  * and a fine one follows between the coarse points either side of it
  let low = centre - span
  let high = centre + span
  dc v_thp $&low $&high $resolution
  if $trip = 1
    let hit_level = v(dvdd)[0] / 2
    set hit_level = $&hit_level
    let logic_high = v(dvdd)[0]
    set logic_high = $&logic_high
  end
  let below = v(hit) lt $hit_level
  if below[0] = 1 | vecmax(below) = 0
    dc v_thp 0.6 1.4 4m
    let below = v(hit) lt $hit_level
    let count = length(below)
    let edge = count - floor(mean(below) * count + 0.5)
    if below[0] = 1 | edge = count
      echo no trip point between 0.6 and 1.4 V
      quit 1
    end
    let low = 0.6 + (edge - 1) * 4m - 0.2m
    let high = low + 4.4m
    dc v_thp $&low $&high $resolution
  end
  meas dc trip when v(hit)=$hit_level fall=1
  if $trip = 1
    set trip_8 = $&trip
  end
  if $trip = 2
    set trip_0 = $&trip
  end
  if $trip = 3
    set trip_15 = $&trip
  end
  if $trip = 4
    set trip_final = $&trip
  end
end

* output resistance from a probe step of the output current, then the gain at 1 fC on top of it, zero
* threshold. The probe's 8 mV at the output moves the gain by far less than 0.1 %. The CAL edge carries
* a PWL corner every 0.1 ns, which forces fine steps only there.
alter v_thp dc = 1.0
alter v_thn dc = 1.0
alter @i_shift[pwl] = [ 0 0 20n 0 30n -0.2u 1u -0.2u ]
alter @v_cal[pwl] = [ 0 0 200n 0 200.1n 1m 200.2n 2m 200.3n 3m 200.4n 4m 200.5n 5m 200.6n 6m 200.7n 7m 200.8n 8m 200.9n 9m 201n 10m ]
tran 0.1n 300n 0 0.5n
let vd = v(shp) - v(shn)
meas tran vd_rest find vd at=15n
meas tran baseline find vd at=199n
let resistance = (baseline - vd_rest) / -0.2u
set resistance = $&resistance
meas tran peak max vd from=200n to=300n
meas tran q_cal integ i(v_cal) from=195n to=300n
let gain_mv_fc = (peak - baseline) * 1000 / (-q_cal * 1e15)
set gain = $&gain_mv_fc
print gain_mv_fc

* the same setting at a 1 fC threshold, by ramping a current into the shaper output from its zero-charge
* level. A DC sweep can't do this once an offset servo holds the output's DC level, so it is a transient,
* slow against the shaper and fast against the servo. The trip is read on vd itself, so what the servo
* corrects meanwhile doesn't matter. The ramp crosses +-15 nA (0.6 mV at the output) around the current
* expected from the zero-charge trip and the output resistance, at 0.16 uA/us, slow enough that the
* discriminator's delay costs under 0.003 fC. Where HIT does not rise on it, the ramp is run again over
* +-0.2 uA. The test charge is taken out of these runs.
* Maximum step 0.5 ns on the ramp. A slow input through the discriminator's edge stopped 1 or 2 runs in
* 8 at slow with 'timestep too small' at 2 ns, whatever the options tried; none stopped at 0.5 ns.
let vth_1fc = $gain / 1000
let thp = 1.0 + vth_1fc / 2
let thn = 1.0 - vth_1fc / 2
alter v_thp dc = $&thp
alter v_thn dc = $&thn
alter @v_cal[pwl] = [ 0 0 1u 0 ]
let vd_expected = vth_1fc - ($trip_final - 1.0)
set vd_trip = 0
foreach window 15n 200n
  if $vd_trip = 0
    let ramp_start = vd_expected / $resistance - $window
    let ramp_end = ramp_start + 2 * $window
    let ramp_stop = 200n + 2 * $window / 0.16
    alter @i_shift[pwl] = [ 0 0 20n 0 100n $&ramp_start 200n $&ramp_start $&ramp_stop $&ramp_end ]
    tran 0.5n $&ramp_stop 0 0.5n
    let vd = v(shp) - v(shn)
    meas tran vd_zero find vd at=15n
    set vd_zero = $&vd_zero
    let vd_trip = 0
    meas tran vd_trip find vd when v(hit)=$hit_level rise=1 from=200n
    set vd_trip = $&vd_trip
  end
end
if $vd_trip = 0
  echo HIT did not rise on the ramp at a 1 fC threshold
  quit 1
end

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
