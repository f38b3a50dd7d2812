* THUMP shaper offset servo

.subckt servo SHP SHN CORR_A CORR_B CORR_MID IBIAS SETTLE_N AVDD VSS

* bias mirror, 1 uA PTAT in
* W/L = 1/4 puts it 0.2 V above threshold, which halves the tails' noise against moderate inversion
xm_ref IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=12u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* integrator tail, 1/50 of the reference, two long devices in series
xm_tail_in_1 tail_in IBIAS tail_in_mid VSS sg13_hv_nmos w=0.5u l=50u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_tail_in_2 tail_in_mid IBIAS VSS VSS sg13_hv_nmos w=0.5u l=50u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* sense low-pass, 1 Mohm against 2 pF and the pair's 1.7 pF of gate, 40 kHz
* far below the shaper's band and far above the loop's 2 kHz crossover; HV NMOS capacitors at the shaper
* output's level, 0.97 to 1.23 V
xr_sense_p SHP sense_p VSS rhigh w=1u l=183.5u b=3
xr_sense_n SHN sense_n VSS rhigh w=1u l=183.5u b=3
xc_sense_p VSS sense_p VSS VSS sg13_hv_nmos w=32u l=16u ng=2 ad=6.08p as=10.88p pd=32.76u ps=65.36u
xc_sense_n VSS sense_n VSS VSS sg13_hv_nmos w=32u l=16u ng=2 ad=6.08p as=10.88p pd=32.76u ps=65.36u

* integrator input pair
* 1600 um2 a device, 0.25 mV sigma for the pair; it sees only slow signals, so its gate load is free
xm_in_a mirror sense_p tail_in VSS sg13_hv_nmos w=40u l=40u ng=4 ad=4.6p as=6p pd=44u ps=60u
xm_in_b integrator sense_n tail_in VSS sg13_hv_nmos w=40u l=40u ng=4 ad=4.6p as=6p pd=44u ps=60u
* mirror load, 800 um2 a device; in weak inversion its offset reaches the input one to one
* At 6 nA its pole sits near 5 kHz, which costs the loop about 15 degrees at its crossover.
xm_mirror_a mirror mirror AVDD AVDD sg13_hv_pmos w=20u l=40u ng=2 ad=2.3p as=4.6p pd=22u ps=44u
xm_mirror_b integrator mirror AVDD AVDD sg13_hv_pmos w=20u l=40u ng=2 ad=2.3p as=4.6p pd=22u ps=44u

* integrating capacitor, about 15 pF of gate oxide
* MOS rather than cmim for area; the node sits near 1 V, so the device stays inverted over the usual range.
* Four units: with three, the time constant fell to 46 us at ss with bcs passives, 70 C.
xc_int_1 VSS integrator VSS VSS sg13_hv_nmos w=32u l=30u ng=2 ad=3.7p as=7.4p pd=34u ps=68u
xc_int_2 VSS integrator VSS VSS sg13_hv_nmos w=32u l=30u ng=2 ad=3.7p as=7.4p pd=34u ps=68u
xc_int_3 VSS integrator VSS VSS sg13_hv_nmos w=32u l=30u ng=2 ad=3.7p as=7.4p pd=34u ps=68u
xc_int_4 VSS integrator VSS VSS sg13_hv_nmos w=32u l=30u ng=2 ad=3.7p as=7.4p pd=34u ps=68u

* reference level, 0.65 AVDD, filtered to 240 kHz
xr_ref_top AVDD reference VSS rhigh w=1u l=98.2u b=3
xr_ref_bottom reference VSS VSS rhigh w=1u l=183.5u b=3
* HV NMOS capacitor, 2 pF at 0.93 to 1.02 V
xc_ref VSS reference VSS VSS sg13_hv_nmos w=32u l=16u ng=2 ad=6.08p as=10.88p pd=32.76u ps=65.36u

* zero correction while SETTLE_N is low
* The correction and return currents are switched off, so the shaper starts as it would with no servo,
* and the integrator is tied to the reference, so that the release starts from zero correction.
* The tie is a core PMOS with its n-well on the reference: the HV device has too little overdrive
* at cold with the node near 0.9 V.
xm_hold integrator SETTLE_N reference reference sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* correction transconductor
* 400 kohm of rppd between the sources sets about 4 uA/V, so the stage 2 input moves by a ratio of rppd
* resistors; the tails steer up to 2 uA, about 45 mV at stage 2's inputs
xm_corr_a CORR_A integrator source_a VSS sg13_hv_nmos w=20u l=2u ng=2 ad=2.3p as=4.6p pd=22u ps=44u
xm_corr_b CORR_B reference source_b VSS sg13_hv_nmos w=20u l=2u ng=2 ad=2.3p as=4.6p pd=22u ps=44u
xr_degeneration source_a source_b VSS rppd w=0.5u l=77.6u b=9
xm_tail_a source_a IBIAS enable_a VSS sg13_hv_nmos w=4u l=12u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm_tail_b source_b IBIAS enable_b VSS sg13_hv_nmos w=4u l=12u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* enables, on while SETTLE_N is high; a few mV at 1 uA
xm_enable_a enable_a SETTLE_N VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm_enable_b enable_b SETTLE_N VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* common-mode return, 2 uA into the Rb midpoint
xm_return_ref return_gate IBIAS enable_return VSS sg13_hv_nmos w=4u l=12u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm_enable_return enable_return SETTLE_N VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm_return_diode return_gate return_gate AVDD AVDD sg13_hv_pmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm_return_1 CORR_MID return_gate AVDD AVDD sg13_hv_pmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xm_return_2 CORR_MID return_gate AVDD AVDD sg13_hv_pmos w=8u l=8u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u

* wire load estimate
c_wire_sense_p sense_p VSS 5f
c_wire_sense_n sense_n VSS 5f
c_wire_integrator integrator VSS 5f
c_wire_corr_a CORR_A VSS 5f
c_wire_corr_b CORR_B VSS 5f

.ends servo
