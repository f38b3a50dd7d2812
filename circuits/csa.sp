* THUMP charge-sensitive amplifier
*
* Noise optimum of the input current, Ic,opt = (kT/q)(Ca + Cd) sqrt(beta) / Tp
* (Analog Readout for the ATLAS Semiconductor Tracker, Chapter 3, optimum collector current)
*   Cd = 13 pF strip, Ca = 1.0 pF (Cf, Ccal, input device and pad), Tp = 24 ns
*   beta of npn13G2 Nx=10 at 424 uA, Vce 0.7 V, tt 27 C: 790 (make tables, build/tables/ic_opt.csv)
*   Ic,opt = 25.85 mV x 14 pF x sqrt(790) / 24 ns = 424 uA
*   bias_dac gives Ic = (code + 1) x 16 uA, so code 26 (432 uA) is nearest; default BIAS = 26

.subckt csa IN CAL OUT IBIAS SETTLE_N AVDD VSS

* input transistor
* Nx=10 keeps rbb near 12 ohm, so its series noise stays small against 13 pF
xq_in OUT IN VSS VSS npn13G2 Nx=10

* load, mirrored 1:8 from the bias_dac current
* Vov about 0.25 V at 430 uA; L = 1 um for output resistance and low 1/f noise
xm_load OUT gate AVDD AVDD sg13_hv_pmos w=400u l=1u ng=20 ad=60p as=66p pd=424u ps=446u
* reference diode, 1/8 of the load
xm_diode IBIAS IBIAS AVDD AVDD sg13_hv_pmos w=50u l=1u ng=5 ad=7.5p as=9p pd=54u ps=64u

* load gate filter
* 2 Mohm with 6.4 pF to AVDD puts the corner near 10 kHz, so the mirror's noise stays out of the band.
* The gate must follow an AVDD step, or the load current steps and the csa shapes that like a charge.
* So the capacitor is an HV PMOS in inversion to AVDD, and the resistor lies in the same AVDD n-well,
* so that its body capacitance returns to AVDD too.
* narrow rhigh, for twice the resistance on the same body capacitance
xr_filter1 IBIAS filter_mid AVDD rhigh w=0.5u l=349u
xr_filter2 filter_mid gate AVDD rhigh w=0.5u l=349u
* 1500 um2 of gate in 1 um fingers, whose low series resistance keeps their noise off the gate
xc_filter1 AVDD gate AVDD AVDD sg13_hv_pmos w=750u l=1u ng=30 ad=142.5p as=150p pd=761u ps=812u $ 25 um fingers, two rows with well ties between: the
xc_filter2 AVDD gate AVDD AVDD sg13_hv_pmos w=750u l=1u ng=30 ad=142.5p as=150p pd=761u ps=812u $ extraction holds a device a finger, and 150 of 10 um doubled the solver's time

* filter bypass while SETTLE_N is low
* NMOS, because the gate node sits only about 0.6 V above VSS; driven from AVDD by the local inverter
xm_bypass IBIAS settle gate VSS sg13_hv_nmos w=4u l=0.45u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* settle inverter on AVDD
* long weak PMOS, since SETTLE_N high at 1.08 V leaves it only slightly off at ff
xm_inv_p settle SETTLE_N AVDD AVDD sg13_hv_pmos w=0.5u l=2u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xm_inv_n settle SETTLE_N VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* feedback capacitor, 5 units of 100 fF
* Cf = 500 fF sets 2 mV/fC; top plate on IN keeps the bottom-plate load on the driven output
xc_f1 IN OUT cap_cmim w=8.165u l=8.165u
xc_f2 IN OUT cap_cmim w=8.165u l=8.165u
xc_f3 IN OUT cap_cmim w=8.165u l=8.165u
xc_f4 IN OUT cap_cmim w=8.165u l=8.165u
xc_f5 IN OUT cap_cmim w=8.165u l=8.165u

* feedback resistor, 2 x 110 kohm of rhigh
* Rf = 220 kohm, Rf Cf = 110 ns; sized for its noise and for Ib Rf headroom at slow
xr_f1 OUT rf_mid VSS rhigh w=1u l=74.1u
xr_f2 rf_mid IN VSS rhigh w=1u l=74.1u

* Rf short while SETTLE_N is low
* own n-well tied to OUT, so body effect does not eat the 0.8 V of gate drive
xm_settle OUT SETTLE_N IN OUT sg13_hv_pmos w=4u l=0.45u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* supply compensation, 35 fF
* The load's Cgd and its output conductance still turn an AVDD step into a current step at OUT, which
* the csa shapes like a charge that fires for a falling step. This puts the opposite charge on IN. It is
* sized for the 13 pF strip, between slow (hot, the load near the edge of saturation) and the other
* corners. Top plate on IN.
xc_supply IN AVDD cap_cmim w=4.8u l=4.8u

* calibration capacitor, one unit of the Cf array
* top plate on CAL, so the bottom plate's stray to the substrate sits on IN, not on the calibration input
xc_cal CAL IN cap_cmim w=8.165u l=8.165u

.ends csa
