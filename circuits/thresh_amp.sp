* THUMP threshold amplifier

.subckt thresh_amp SHP SHN VTHP VTHN OUTP OUTN IBIAS AVDD VSS

* bias mirror, 5 uA PTAT in
* one 10u/15u finger carries 0.83 uA wherever it sits
xm_ref IBIAS IBIAS VSS VSS sg13_hv_nmos w=60u l=15u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u

* signal pair
* 100 um2 a device for 0.7 mV of Vth sigma; with the source following, it adds 0.17 pF to SHP and SHN.
* W/L 64 holds Vgs to 0.69 to 0.78 V with body effect, where a square device of that area needs more than 1 V.
xm_signal_a drain_n SHP signal_a VSS sg13_hv_nmos w=80u l=1.25u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
xm_signal_b drain_p SHN signal_b VSS sg13_hv_nmos w=80u l=1.25u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
* 2 x 6.3 kohm between the sources carries no DC; with 1/gm near 7 kohm the gm stays within 7 % to 100 mV
xr_signal_a signal_a signal_mid VSS rppd w=1u l=24u
xr_signal_b signal_mid signal_b VSS rppd w=1u l=24u
* sources, 10 uA each; 1800 um2 holds their mismatch near 0.2 mV a pair, saturated from 0.2 V
xm_source_signal_a signal_a IBIAS VSS VSS sg13_hv_nmos w=120u l=15u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
xm_source_signal_b signal_b IBIAS VSS VSS sg13_hv_nmos w=120u l=15u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u

* threshold pair, opposite sign
* a copy of the signal pair, so the threshold's scale tracks the signal's
xm_threshold_a drain_p VTHP threshold_a VSS sg13_hv_nmos w=80u l=1.25u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
xm_threshold_b drain_n VTHN threshold_b VSS sg13_hv_nmos w=80u l=1.25u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
xr_threshold_a threshold_a threshold_mid VSS rppd w=1u l=24u
xr_threshold_b threshold_mid threshold_b VSS rppd w=1u l=24u
xm_source_threshold_a threshold_a IBIAS VSS VSS sg13_hv_nmos w=120u l=15u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
xm_source_threshold_b threshold_b IBIAS VSS VSS sg13_hv_nmos w=120u l=15u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u

* bleed, 12.5 of the 20 uA a side
* The load would otherwise drop 0.9 V, since its DC drop is the gain times the 0.26 V that the
* pairs need for their linear range. The bleeds feed the cascode sources, so their capacitance
* stays off the output node; Vov near 0.45 V keeps their mismatch at 0.2 mV.
xm_bleed_sink bleed_gate IBIAS VSS VSS sg13_hv_nmos w=60u l=15u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u
xm_bleed_diode bleed_gate bleed_gate AVDD AVDD sg13_hv_pmos w=16u l=10u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xm_bleed_p drain_p bleed_gate AVDD AVDD sg13_hv_pmos w=40u l=10u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xm_bleed_n drain_n bleed_gate AVDD AVDD sg13_hv_pmos w=40u l=10u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u

* cascodes, 7.5 uA, gates on AVDD
* small, since their drains load the output
xm_cascode_p OUTP AVDD drain_p VSS sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xm_cascode_n OUTN AVDD drain_n VSS sg13_hv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* shared loads, 44 kohm
* gain 3.3 against 13 kohm of degeneration a side; 7.5 uA plus the trim current drops 0.4 V
xr_load_p AVDD OUTP VSS rppd w=1u l=170u
xr_load_n AVDD OUTN VSS rppd w=1u l=170u

* wire load estimate
c_wire_outp OUTP VSS 10f
c_wire_outn OUTN VSS 10f
c_wire_drain_p drain_p VSS 5f
c_wire_drain_n drain_n VSS 5f
c_wire_signal signal_mid VSS 3f
c_wire_threshold threshold_mid VSS 3f

.ends thresh_amp
