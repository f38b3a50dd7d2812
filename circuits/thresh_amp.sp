* THUMP threshold amplifier

.subckt thresh_amp SHP SHN VTHP VTHN OUTP OUTN IBIAS AVDD VSS

* bias mirror, 5 uA ZTC in
* One 10u/8u finger carries 0.42 uA wherever it sits. The current is a ZTC one on rppd, like the
* threshold's step, so the pairs' linear range in mV holds over temperature; a PTAT current left
* them 36 % more steered at cold than at slow.
xm_ref IBIAS IBIAS VSS VSS sg13_hv_nmos w=120u l=8u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u

* signal pair
* 100 um2 a device for 0.7 mV of Vth sigma; with the source following, it adds 0.17 pF to SHP and SHN.
* W/L 64 holds Vgs to 0.69 to 0.78 V with body effect, where a square device of that area needs more than 1 V.
xm_signal_a drain_n SHP signal_a VSS sg13_hv_nmos w=80u l=1.25u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
xm_signal_b drain_p SHN signal_b VSS sg13_hv_nmos w=80u l=1.25u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
* 2 x 9.4 kohm between the sources carries no DC. At 255 mV a pair steers at most 75 % of a source's
* current, so the decision holds to the threshold DAC's full scale.
xr_signal_a signal_a signal_mid VSS rppd w=1u l=36u
xr_signal_b signal_mid signal_b VSS rppd w=1u l=36u
* sources, 10 uA each; W/L 30 for 0.15 V of headroom, which the threshold device's source keeps at
* code 255 with a 0.97 V common mode at cold; 1920 um2 for matching
xm_source_signal_a signal_a IBIAS VSS VSS sg13_hv_nmos w=240u l=8u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u
xm_source_signal_b signal_b IBIAS VSS VSS sg13_hv_nmos w=240u l=8u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u

* threshold pair, opposite sign
* a copy of the signal pair, so the threshold's scale tracks the signal's
xm_threshold_a drain_p VTHP threshold_a VSS sg13_hv_nmos w=80u l=1.25u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
xm_threshold_b drain_n VTHN threshold_b VSS sg13_hv_nmos w=80u l=1.25u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.6u
xr_threshold_a threshold_a threshold_mid VSS rppd w=1u l=36u
xr_threshold_b threshold_mid threshold_b VSS rppd w=1u l=36u
xm_source_threshold_a threshold_a IBIAS VSS VSS sg13_hv_nmos w=240u l=8u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u
xm_source_threshold_b threshold_b IBIAS VSS VSS sg13_hv_nmos w=240u l=8u ng=24 ad=45.6p as=48.6p pd=249.1u ps=269.7u

* bleeds, 6u/12u fingers at 1.25 uA
* A drain node carries as little as 3 uA, the threshold device's current at code 255 with the signal
* pair steered away. A larger bleed would cut the cascode off, and the drain node's jump would reach
* the shared threshold line through the threshold device's Cgd, so the drain bleed is one finger.
* Six fingers on each output take the rest of the load's DC current. Should a node's current fall
* below them, the output rises to AVDD while the drain node stays put.
xm_bleed_sink bleed_gate IBIAS VSS VSS sg13_hv_nmos w=120u l=8u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
xm_bleed_diode bleed_gate bleed_gate AVDD AVDD sg13_hv_pmos w=24u l=12u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xm_bleed_p drain_p bleed_gate AVDD AVDD sg13_hv_pmos w=6u l=12u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm_bleed_n drain_n bleed_gate AVDD AVDD sg13_hv_pmos w=6u l=12u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xm_output_bleed_p OUTP bleed_gate AVDD AVDD sg13_hv_pmos w=36u l=12u ng=6 ad=6.84p as=8.64p pd=38.28u ps=50.88u
xm_output_bleed_n OUTN bleed_gate AVDD AVDD sg13_hv_pmos w=36u l=12u ng=6 ad=6.84p as=8.64p pd=38.28u ps=50.88u

* cascodes, 16 to 22 uA, gates on AVDD
* wide, to lift the drain nodes (0.56 V at cold) for the pairs at a high common mode
xm_cascode_p OUTP AVDD drain_p VSS sg13_hv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xm_cascode_n OUTN AVDD drain_n VSS sg13_hv_nmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* shared loads, 40 kohm
* gain 2.3 at code 0 against 19 kohm of degeneration and the pairs' 1/gm
xr_load_p AVDD OUTP VSS rppd w=1u l=154u
xr_load_n AVDD OUTN VSS rppd w=1u l=154u

* wire load estimate
c_wire_outp OUTP VSS 10f
c_wire_outn OUTN VSS 10f
c_wire_drain_p drain_p VSS 5f
c_wire_drain_n drain_n VSS 5f
c_wire_signal signal_mid VSS 3f
c_wire_threshold threshold_mid VSS 3f

.ends thresh_amp
