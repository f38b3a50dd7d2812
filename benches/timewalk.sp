THUMP timewalk: HIT delay for 1.25 and 10 fC at a 1 fC threshold
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=1 tinj=200n vth=0 bias_code=26 trim_code=8 half=1
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* For the gain, the CAL edge carries a PWL corner every 0.1 ns, which forces fine steps there for the
* charge integral; elsewhere the maximum step is 0.5 ns, below which HIT switching with a small overdrive
* stopped no run (offset bench). Every run ends at 300 ns, after the HIT edges and the peak.
.control
save v(shp) v(shn) v(hit) i(v_cal) v(dvdd)

* zero-charge trip point, so the 1 fC threshold counts from the channel's own offset
dc v_thp 0.95 1.05 0.1m
let hit_level = v(dvdd)[0] / 2
set hit_level = $&hit_level
meas dc vthp_trip when v(hit)=$hit_level fall=1
let offset_mv = (vthp_trip - 1.0) * 1000
set offset_mv = $&offset_mv

* gain at 1 fC
alter @v_cal[pwl] = [ 0 0 200n 0 200.1n 1m 200.2n 2m 200.3n 3m 200.4n 4m 200.5n 5m 200.6n 6m 200.7n 7m 200.8n 8m 200.9n 9m 201n 10m ]
tran 0.1n 300n 0 0.5n
let vd = v(shp) - v(shn)
meas tran baseline find vd at=199n
meas tran peak max vd from=200n to=300n
meas tran q_cal integ i(v_cal) from=195n to=300n
let gain_mv_fc = (peak - baseline) * 1000 / (-q_cal * 1e15)
let vth_1fc = (gain_mv_fc + $offset_mv) / 1000
print gain_mv_fc
echo offset_mv = $offset_mv

alterparam vth = $&vth_1fc
alterparam qinj_fc = 1.25
reset
tran 0.1n 300n 0 0.5n
meas tran t_small when v(hit)=$hit_level rise=1 from=200n
set delay_small = $&t_small

alterparam qinj_fc = 10
reset
tran 0.1n 300n 0 0.5n
meas tran t_large when v(hit)=$hit_level rise=1 from=200n

let delay_small_ns = ($delay_small - 200.5n) * 1e9
let delay_large_ns = (t_large - 200.5n) * 1e9
let timewalk_ns = delay_small_ns - delay_large_ns
print delay_small_ns delay_large_ns timewalk_ns

* delay against charge for the datasheet, the two charges above and a few between
echo charge_fc delay_ns > timewalk_delay.txt
echo 1.25 $&delay_small_ns >> timewalk_delay.txt
set delay_large = $&delay_large_ns
foreach charge 1.5 2 3 5
  alterparam qinj_fc = $charge
  reset
  tran 0.1n 300n 0 0.5n
  meas tran t_hit when v(hit)=$hit_level rise=1 from=200n
  let delay_ns = (t_hit - 200.5n) * 1e9
  echo $charge $&delay_ns >> timewalk_delay.txt
end
echo 10 $delay_large >> timewalk_delay.txt
.endc
.end
