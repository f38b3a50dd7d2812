THUMP start-up: supply ramp with reset held, until the shaper baseline has settled
.param supply_start=0 ramp=1u settle_level=0 cdet=13p cal_ac=0 qinj_fc=0 tinj=30u vth=0
+ bias_code=26 trim_code=8 half=0
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* Time counts from the supplies reaching their final value (1 us). Half a trim step is 2.6 mV at the
* shaper output. With both supplies at 0 V every node starts at 0 V, so the transient starts from that
* state (uic); an operating point at zero supply stalls the npn models at cold. The final values are
* the operating point with the supplies up and the settle switches still held, found after the
* transient, so the transient only needs to cover the start-up itself.
* Maximum step 0.5 ns. At the fast process and 70 C the csa output shoots up to about 1.5 V while the
* input transistor turns on, near 1.3 us, and 1 ns steps stopped there with 'timestep too small'.
* 0.5 ns finishes at every locked corner and at split_high and fast_hot_low, with start-up times
* within 0.1 ns of those on 0.2 ns steps.
.control
save v(shp) v(shn) v(x_channel.csa_out)
tran 0.5n 4u 0 0.5n uic
let vd = v(shp) - v(shn)
let csa_out = v(x_channel.csa_out)
let vd_end = vd[length(vd) - 1]
set vd_end = $&vd_end
let csa_end = csa_out[length(csa_out) - 1]
set csa_end = $&csa_end

alterparam supply_start = 1
reset
op
let vd_final = v(shp) - v(shn)
set vd_final = $&vd_final
let csa_final = v(x_channel.csa_out)
set csa_final = $&csa_final
setplot tran1

* The csa output is held within 0.5 mV of its operating point only where the strip's coupling
* capacitor no longer pulls current through the Rf switch, which takes 300 us, so its own settling is
* judged against its value at the end of the run.
let vd_error = abs(vd - $vd_final)
let end_error = abs($vd_end - $vd_final)
if end_error > 2.6m
  let settle_us = 3
else
  meas tran t_shaper when vd_error=2.6m fall=last
  let settle_us = (t_shaper - 1u) * 1e6
end
let csa_error = abs(csa_out - $csa_end)
meas tran t_csa when csa_error=0.5m fall=last
let csa_settle_us = (t_csa - 1u) * 1e6
let end_error_mv = end_error * 1000
print settle_us csa_settle_us end_error_mv
.endc
.end
