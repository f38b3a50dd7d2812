THUMP HV NMOS capacitors: each one's value at its node's level and over a 10 fC hit
.param supply_start=1 ramp=1n settle_level=1 cdet=13p cal_ac=0 qinj_fc=10 tinj=200n vth=0.5 bias_code=26 trim_code=8 half=1
.include fixture.inc
.include stimulus.inc
.include static_pins.inc

* Probe copies of the capacitors, sizes as in circuits/shaper.sp and circuits/servo.sp. Each gate is
* held at a level taken from the channel (its operating point, or the lowest or highest value its node
* reaches after a 10 fC hit) and C is read from the AC gate current at 1 MHz. The servo's integrator
* has three equal devices; the figure is one of them. The low-passed copy's two rows are one figure.
v_lowpass lowpass 0 dc 0.9 ac 1
x_lowpass1 0 lowpass 0 0 sg13_hv_nmos w=80u l=16u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.12u
x_lowpass2 0 lowpass 0 0 sg13_hv_nmos w=80u l=16u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.12u
v_load load 0 dc 1 ac 1
x_load 0 load 0 0 sg13_hv_nmos w=17u l=10u ng=2 ad=3.23p as=5.78p pd=17.76u ps=35.36u
v_sense sense 0 dc 1 ac 1
x_sense 0 sense 0 0 sg13_hv_nmos w=32u l=16u ng=2 ad=6.08p as=10.88p pd=32.76u ps=65.36u
v_reference reference 0 dc 0.9 ac 1
x_reference 0 reference 0 0 sg13_hv_nmos w=32u l=16u ng=2 ad=6.08p as=10.88p pd=32.76u ps=65.36u
v_integrator integrator 0 dc 0.9 ac 1
x_integrator 0 integrator 0 0 sg13_hv_nmos w=32u l=30u ng=2 ad=3.7p as=7.4p pd=34u ps=68u

.control
save v(shp) v(shn) v(x_channel.xshaper.base_copy) v(x_channel.xservo.sense_p) v(x_channel.xservo.sense_n)
+ v(x_channel.xservo.reference) v(x_channel.xservo.integrator)
+ i(v_lowpass) i(v_load) i(v_sense) i(v_reference) i(v_integrator)

* node levels before the hit, and the lowest and highest after it, kept as control variables
tran 0.1n 700n
meas tran lowpass_v find v(x_channel.xshaper.base_copy) at=199n
meas tran lowpass_low min v(x_channel.xshaper.base_copy) from=200n to=700n
meas tran lowpass_high max v(x_channel.xshaper.base_copy) from=200n to=700n
meas tran load_v find v(shp) at=199n
meas tran shp_low min v(shp) from=200n to=700n
meas tran shn_low min v(shn) from=200n to=700n
meas tran shp_high max v(shp) from=200n to=700n
meas tran shn_high max v(shn) from=200n to=700n
meas tran sense_v find v(x_channel.xservo.sense_p) at=199n
meas tran sense_p_low min v(x_channel.xservo.sense_p) from=200n to=700n
meas tran sense_n_low min v(x_channel.xservo.sense_n) from=200n to=700n
meas tran sense_p_high max v(x_channel.xservo.sense_p) from=200n to=700n
meas tran sense_n_high max v(x_channel.xservo.sense_n) from=200n to=700n
meas tran reference_v find v(x_channel.xservo.reference) at=199n
meas tran integrator_v find v(x_channel.xservo.integrator) at=199n
meas tran integrator_low min v(x_channel.xservo.integrator) from=200n to=700n
meas tran integrator_high max v(x_channel.xservo.integrator) from=200n to=700n
let load_low = (shp_low lt shn_low) * shp_low + (shp_low ge shn_low) * shn_low
let load_high = (shp_high gt shn_high) * shp_high + (shp_high le shn_high) * shn_high
let sense_low = (sense_p_low lt sense_n_low) * sense_p_low + (sense_p_low ge sense_n_low) * sense_n_low
let sense_high = (sense_p_high gt sense_n_high) * sense_p_high + (sense_p_high le sense_n_high) * sense_n_high
let swing_mv = (load_high - load_low) * 1000
print lowpass_v load_v load_low load_high swing_mv sense_v reference_v integrator_v
set lowpass_0 = "$&lowpass_v"
set lowpass_1 = "$&lowpass_low"
set lowpass_2 = "$&lowpass_high"
set load_0 = "$&load_v"
set load_1 = "$&load_low"
set load_2 = "$&load_high"
set sense_0 = "$&sense_v"
set sense_1 = "$&sense_low"
set sense_2 = "$&sense_high"
set integrator_0 = "$&integrator_v"
set integrator_1 = "$&integrator_low"
set integrator_2 = "$&integrator_high"
set reference_level = "$&reference_v"

* C at each level: 0 the operating point, 1 the lowest, 2 the highest
alter v_reference dc = $reference_level
alter v_lowpass dc = $lowpass_0
alter v_load dc = $load_0
alter v_sense dc = $sense_0
alter v_integrator dc = $integrator_0
ac lin 1 1meg 1meg
let c_lowpass_0 = -imag(i(v_lowpass)) / (2 * pi * 1e6) * 1e12
set c_lowpass_0 = "$&c_lowpass_0"
let c_load_0 = -imag(i(v_load)) / (2 * pi * 1e6) * 1e12
set c_load_0 = "$&c_load_0"
let c_sense_0 = -imag(i(v_sense)) / (2 * pi * 1e6) * 1e12
set c_sense_0 = "$&c_sense_0"
let c_integrator_0 = -imag(i(v_integrator)) / (2 * pi * 1e6) * 1e12
set c_integrator_0 = "$&c_integrator_0"
let c_reference_0 = -imag(i(v_reference)) / (2 * pi * 1e6) * 1e12
set c_reference_0 = "$&c_reference_0"
alter v_lowpass dc = $lowpass_1
alter v_load dc = $load_1
alter v_sense dc = $sense_1
alter v_integrator dc = $integrator_1
ac lin 1 1meg 1meg
let c_lowpass_1 = -imag(i(v_lowpass)) / (2 * pi * 1e6) * 1e12
set c_lowpass_1 = "$&c_lowpass_1"
let c_load_1 = -imag(i(v_load)) / (2 * pi * 1e6) * 1e12
set c_load_1 = "$&c_load_1"
let c_sense_1 = -imag(i(v_sense)) / (2 * pi * 1e6) * 1e12
set c_sense_1 = "$&c_sense_1"
let c_integrator_1 = -imag(i(v_integrator)) / (2 * pi * 1e6) * 1e12
set c_integrator_1 = "$&c_integrator_1"
alter v_lowpass dc = $lowpass_2
alter v_load dc = $load_2
alter v_sense dc = $sense_2
alter v_integrator dc = $integrator_2
ac lin 1 1meg 1meg
let c_lowpass_2 = -imag(i(v_lowpass)) / (2 * pi * 1e6) * 1e12
set c_lowpass_2 = "$&c_lowpass_2"
let c_load_2 = -imag(i(v_load)) / (2 * pi * 1e6) * 1e12
set c_load_2 = "$&c_load_2"
let c_sense_2 = -imag(i(v_sense)) / (2 * pi * 1e6) * 1e12
set c_sense_2 = "$&c_sense_2"
let c_integrator_2 = -imag(i(v_integrator)) / (2 * pi * 1e6) * 1e12
set c_integrator_2 = "$&c_integrator_2"

* pF at the operating point, at the lowest and at the highest level
echo lowpass_pf = $c_lowpass_0
echo lowpass_low_pf = $c_lowpass_1
echo lowpass_high_pf = $c_lowpass_2
echo load_pf = $c_load_0
echo load_low_pf = $c_load_1
echo load_high_pf = $c_load_2
echo sense_pf = $c_sense_0
echo sense_low_pf = $c_sense_1
echo sense_high_pf = $c_sense_2
echo integrator_pf = $c_integrator_0
echo integrator_low_pf = $c_integrator_1
echo integrator_high_pf = $c_integrator_2
echo reference_pf = $c_reference_0
.endc
.end
