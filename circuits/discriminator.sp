* Schmitt discriminator with capacitive positive feedback, current-mode output stage on DVDD
.subckt discriminator INP INN HIT IBIAS AVDD DVDD VSS

* bias mirror, unit 2u/1u at 2.5 uA
xm_bias IBIAS IBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=2 ad=1p as=2p pd=5u ps=10u ; 2 units for 5 uA
xm_input_tail input_tail IBIAS VSS VSS sg13_hv_nmos w=8u l=1u ng=4 ad=2p as=3p pd=10u ps=15u ; 10 uA, weak inversion for 0.3 V headroom at cold
xm_kick_tail kick_tail IBIAS VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ad=1p as=1p pd=5u ps=5u ; 2.5 uA sets the hysteresis
xm_second_tail second_tail IBIAS VSS VSS sg13_hv_nmos w=4u l=1u ng=2 ad=1p as=2p pd=5u ps=10u ; 5 uA
xm_replica_sink cascode_gate IBIAS VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ad=1p as=1p pd=5u ps=5u ; 2.5 uA

* input stage, gain about 6 (PTAT current on rppd, so it holds over temperature)
* The npn run at a few uA, so self-heating is below 0.1 K; selft=0 because the thermal node stalls the
* transient solver on slow input ramps.
xq_input_p first_p INP input_tail VSS npn13G2 Nx=1 selft=0 ; smallest device, least capacitance
xq_input_n first_n INN input_tail VSS npn13G2 Nx=1 selft=0 ; smallest device, least capacitance
xr_load_p AVDD first_p VSS rppd w=0.5u l=64u ; 0.2 V drop keeps Vbc below 0.4 V with INP up to AVDD
xr_load_n AVDD first_n VSS rppd w=0.5u l=64u ; 0.2 V drop keeps Vbc below 0.4 V with INP up to AVDD

* feedback pair
* Its bases rest on the replica node, not on the inputs, so at DC the pair is balanced and adds no hysteresis.
* A HIT edge kicks the bases about 0.1 V apart through the small capacitors and the pair pulls the first
* stage further across (about 13 mV at the input), decaying with 550k x 22f.
xq_kick_p first_p kick_p kick_tail VSS npn13G2 Nx=1 selft=0 ; smallest device
xq_kick_n first_n kick_n kick_tail VSS npn13G2 Nx=1 selft=0 ; smallest device
xr_kick_p replica kick_p VSS rhigh w=0.5u l=85u b=1 ; 550k, 12 ns decay
xr_kick_n replica kick_n VSS rhigh w=0.5u l=85u b=1 ; 550k, 12 ns decay
xc_kick_p HIT kick_p cap_cmim w=1.2u l=1.2u ; 2 fF, one tenth of DVDD at the base
xc_kick_n hit_int_n kick_n cap_cmim w=1.2u l=1.2u ; 2 fF, one tenth of DVDD at the base
xc_hold_p kick_p VSS cap_cmim w=3.65u l=3.65u ; 20 fF divider and hold
xc_hold_n kick_n VSS cap_cmim w=3.65u l=3.65u ; 20 fF divider and hold

* second stage, folded into HV PMOS cascodes
xq_second_p fold_p first_n second_tail VSS npn13G2 Nx=1 selft=0 ; smallest device
xq_second_n fold_n first_p second_tail VSS npn13G2 Nx=1 selft=0 ; smallest device
xr_fold_p AVDD fold_p VSS rppd w=0.5u l=86u ; 7.5 uA, so the cascode keeps 2.5 uA when fully steered
xr_fold_n AVDD fold_n VSS rppd w=0.5u l=86u ; 7.5 uA, so the cascode keeps 2.5 uA when fully steered
xm_cascode_p sink_p cascode_gate fold_p fold_p sg13_hv_pmos w=4u l=0.5u ng=1 ad=2p as=2p pd=9u ps=9u ; low source capacitance
xm_cascode_n sink_n cascode_gate fold_n fold_n sg13_hv_pmos w=4u l=0.5u ng=1 ad=2p as=2p pd=9u ps=9u ; low source capacitance

* cascode gate replica, holds the fold nodes near AVDD - 0.33 V
xr_replica AVDD replica VSS rppd w=0.5u l=54u b=4 ; about 3 x the fold resistor at 1/3 of its current
xm_replica cascode_gate cascode_gate replica replica sg13_hv_pmos w=2u l=0.5u ng=1 ad=1p as=1p pd=5u ps=5u ; cascode density at balance

* current-mode output stage on DVDD
xm_sink_p sink_p sink_p VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ad=1p as=1p pd=5u ps=5u ; diode, 2.5 to 7.5 uA
xm_sink_n sink_n sink_n VSS VSS sg13_hv_nmos w=2u l=1u ng=1 ad=1p as=1p pd=5u ps=5u ; diode, 2.5 to 7.5 uA
xm_mirror_p mirror sink_p VSS VSS sg13_hv_nmos w=4u l=1u ng=2 ad=1p as=2p pd=5u ps=10u ; 1:2, long for output resistance
xm_mirror_n level_n sink_n VSS VSS sg13_hv_nmos w=4u l=1u ng=2 ad=1p as=2p pd=5u ps=10u ; 1:2, long for output resistance
xm_load_diode mirror mirror DVDD DVDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; core device for headroom at 1.08 V
xm_load level_n mirror DVDD DVDD sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; long, sets DC gain and offset

* inverters
xm_inv1_n hit_int level_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small load on level_n
xm_inv1_p hit_int level_n DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small load on level_n
xm_inv2_n hit_int_n hit_int VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum
xm_inv2_p hit_int_n hit_int DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum
xm_inv3_n HIT hit_int_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.252p as=0.252p pd=2.16u ps=2.16u ; inv_1 drive
xm_inv3_p HIT hit_int_n DVDD DVDD sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u ; inv_1 drive

* wire load estimate
c_wire_first_p first_p VSS 5f
c_wire_first_n first_n VSS 5f
c_wire_fold_p fold_p VSS 5f
c_wire_fold_n fold_n VSS 5f
c_wire_level_n level_n VSS 3f
c_wire_hit HIT VSS 5f

.ends discriminator
