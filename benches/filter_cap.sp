THUMP load-gate filter: the MOS capacitor's value at its operating point, and its node's swing
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=10 tinj=200n vth=0.5 bias_code=26 trim_code=8 half=1
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* copy of the filter capacitor, held at the gate's level by the control section
v_probe probe_gate 0 dc 0.6 ac 1
xc_probe1 avdd probe_gate avdd avdd sg13_hv_pmos w=300u l=1u ng=30 ad=57p as=60p pd=311u ps=332u
xc_probe2 avdd probe_gate avdd avdd sg13_hv_pmos w=300u l=1u ng=30 ad=57p as=60p pd=311u ps=332u
xc_probe3 avdd probe_gate avdd avdd sg13_hv_pmos w=300u l=1u ng=30 ad=57p as=60p pd=311u ps=332u
xc_probe4 avdd probe_gate avdd avdd sg13_hv_pmos w=300u l=1u ng=30 ad=57p as=60p pd=311u ps=332u
xc_probe5 avdd probe_gate avdd avdd sg13_hv_pmos w=300u l=1u ng=30 ad=57p as=60p pd=311u ps=332u

.control
save v(avdd) v(x_channel.xcsa.gate) v(x_channel.csa_out) i(v_probe)
op
let gate_level = v(x_channel.xcsa.gate)
let filter_vsg = v(avdd) - gate_level
alter v_probe dc = gate_level
print filter_vsg

* capacitance at 1 MHz, where the copy's gate current is all capacitive
ac lin 1 1meg 1meg
let filter_c_pf = mag(i(v_probe)) / (2 * pi * 1meg) * 1e12
print filter_c_pf

* the gate during a 10 fC hit, against the csa output
tran 0.1n 1u 0 1n
meas tran gate_pp pp v(x_channel.xcsa.gate) from=190n to=1u
meas tran out_pp pp v(x_channel.csa_out) from=190n to=1u
let gate_swing_mv = gate_pp * 1000
let out_swing_mv = out_pp * 1000
print gate_swing_mv out_swing_mv
.endc
.end
