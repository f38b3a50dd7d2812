* THUMP differential CR-RC shaper, 24 ns

.subckt shaper IN SHP SHN IBIAS SETTLE_N SERVO_A SERVO_B SERVO_MID AVDD VSS

* Every npn runs with selft=0: at a few microamps it heats by less than 0.1 K, and its thermal node
* stopped the whole-channel transient at slow with 'timestep too small'.

* bias mirror, 5 uA PTAT in
* W/L = 40 keeps the mirror near weak inversion, so the stage 1 tail still works at 0.1 V
xm_ref IBIAS IBIAS VSS VSS sg13_hv_nmos w=40u l=1u ng=4 ad=6p as=7.2p pd=46u ps=56u

* Stage 1's direct input takes the csa output as it is. The copy's 130 kohm drops its base by
* Ib x 130 kohm (0.5 to 6 mV) against the direct base, which the offset servo nulls with the rest of the
* shaper's offset; no series resistor on the direct side, so no bypass capacitor and no resistor noise.

* low-passed copy, 130 kohm and 10 pF, 1.3 us
xr_lowpass1 IN lowpass_mid VSS rhigh w=1u l=42.4u
xr_lowpass2 lowpass_mid base_copy VSS rhigh w=1u l=42.4u
* HV NMOS capacitor to VSS; the node sits at 0.84 to 1.04 V over the corners, in strong inversion
* two rows of 20 um fingers with substrate ties between, so that no active lies more than 20 um from one (LU.b)
xc_lowpass1 VSS base_copy VSS VSS sg13_hv_nmos w=80u l=16u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.12u
xc_lowpass2 VSS base_copy VSS VSS sg13_hv_nmos w=80u l=16u ng=4 ad=15.2p as=21.2p pd=81.52u ps=122.12u

* settle switch, on while SETTLE_N is low
* own n-well on IN keeps the gate drive near 0.9 V; W = 10 um lets the 10 pF copy follow the csa within
* 0.1 us at start-up
xm_settle_copy IN SETTLE_N base_copy IN sg13_hv_pmos w=10u l=0.45u ng=2 ad=1.5p as=3p pd=11.2u ps=22.4u

* stage 1, gain 7 at midband
* Nx=4 at 15 uA each keeps the current density 11 times below the input transistor's, for tail headroom at fast
xq_1a stage1_a IN tail1 VSS npn13G2 Nx=4 selft=0
xq_1b stage1_b base_copy tail1 VSS npn13G2 Nx=4 selft=0
* loads, 24 kohm; with Rb they set the midband gain gm (RL || Rb)
xr_load1a AVDD stage1_a VSS rppd w=1u l=92.5u
xr_load1b AVDD stage1_b VSS rppd w=1u l=92.5u
* tail, 30 uA PTAT, six times the reference
xm_tail1 tail1 IBIAS VSS VSS sg13_hv_nmos w=240u l=1u ng=24 ad=36p as=39.6p pd=264u ps=288u

* pole-zero network, Rpz Cc = Rf Cf = 110 ns
* Rpz is a copy of Rf (rhigh) and Cc a copy of Cf (five cmim units), so the zero tracks the csa pole
xr_pz1a stage1_a pz1a_mid VSS rhigh w=1u l=74.1u
xr_pz2a pz1a_mid SERVO_A VSS rhigh w=1u l=74.1u
xc_pz1a stage1_a SERVO_A cap_cmim w=8.165u l=8.165u
xc_pz2a stage1_a SERVO_A cap_cmim w=8.165u l=8.165u
xc_pz3a stage1_a SERVO_A cap_cmim w=8.165u l=8.165u
xc_pz4a stage1_a SERVO_A cap_cmim w=8.165u l=8.165u
xc_pz5a stage1_a SERVO_A cap_cmim w=8.165u l=8.165u
xr_pz1b stage1_b pz1b_mid VSS rhigh w=1u l=74.1u
xr_pz2b pz1b_mid SERVO_B VSS rhigh w=1u l=74.1u
xc_pz1b stage1_b SERVO_B cap_cmim w=8.165u l=8.165u
xc_pz2b stage1_b SERVO_B cap_cmim w=8.165u l=8.165u
xc_pz3b stage1_b SERVO_B cap_cmim w=8.165u l=8.165u
xc_pz4b stage1_b SERVO_B cap_cmim w=8.165u l=8.165u
xc_pz5b stage1_b SERVO_B cap_cmim w=8.165u l=8.165u
* Rb, 2 x 26 kohm across the stage 2 inputs; Cc (Rpz || (RL + Rb)) sets the CR near 24 ns
* The servo's correction enters here: SERVO_A and SERVO_B are the stage 2 inputs, SERVO_MID takes
* its common-mode return, so the correction current moves no DC level.
xr_b1 SERVO_A SERVO_MID VSS rppd w=1u l=100.4u
xr_b2 SERVO_MID SERVO_B VSS rppd w=1u l=100.4u

* stage 2, gain 15, integrating
xq_2a SHN SERVO_A tail2 VSS npn13G2 Nx=2 selft=0
xq_2b SHP SERVO_B tail2 VSS npn13G2 Nx=2 selft=0
* loads 21 kohm with 0.7 pF; the thresh_amp gates, the servo's sense resistors and the drawn wiring bring
* the node to about 1 pF, RC near 22 ns; the csa rise and stage 1 add the rest
xr_load2a AVDD SHN VSS rppd w=1u l=81.1u
xr_load2b AVDD SHP VSS rppd w=1u l=81.1u
* HV NMOS capacitors to VSS; the outputs sit at 0.97 to 1.23 V, and a 10 fC hit takes one down
* by up to 0.24 V
xc_load2a VSS SHN VSS VSS sg13_hv_nmos w=17u l=10u ng=2 ad=3.23p as=5.78p pd=17.76u ps=35.36u
xc_load2b VSS SHP VSS VSS sg13_hv_nmos w=17u l=10u ng=2 ad=3.23p as=5.78p pd=17.76u ps=35.36u
* tail, 40 uA PTAT
xm_tail2 tail2 IBIAS VSS VSS sg13_hv_nmos w=320u l=1u ng=32 ad=48p as=50.4p pd=352u ps=376u

.ends shaper
