* THUMP threshold amplifier

.subckt thresh_amp SHP SHN VTHP VTHN OUTP OUTN IBIAS AVDD VSS

* Every npn runs with selft=0: at a few microamps it heats by less than 0.1 K, and its thermal node
* stopped the whole-channel transient at slow with 'timestep too small'.

* bias mirror, 5 uA PTAT in
xm_ref IBIAS IBIAS VSS VSS sg13_hv_nmos w=40u l=1u ng=4 ad=6p as=7.2p pd=46u ps=56u

* signal pair
* one source per emitter and 2 Re between the emitters, so Re drops no DC and the tails keep 0.13 V at cold;
* Re = 9.8 kohm with 1/gm = 2.6 kohm gives 40 uA/V a side, linear within 10 % to 100 mV
xq_signal_a OUTN SHP signal_ea VSS npn13G2 Nx=1 selft=0
xq_signal_b OUTP SHN signal_eb VSS npn13G2 Nx=1 selft=0
xr_signal_a signal_ea signal_mid VSS rppd w=1u l=37.7u
xr_signal_b signal_mid signal_eb VSS rppd w=1u l=37.7u
* sources, 10 uA each; W/L = 80 keeps them near weak inversion
xm_signal_a signal_ea IBIAS VSS VSS sg13_hv_nmos w=80u l=1u ng=8 ad=12p as=13.2p pd=88u ps=96u
xm_signal_b signal_eb IBIAS VSS VSS sg13_hv_nmos w=80u l=1u ng=8 ad=12p as=13.2p pd=88u ps=96u

* threshold pair, opposite sign
xq_threshold_a OUTP VTHP threshold_ea VSS npn13G2 Nx=1 selft=0
xq_threshold_b OUTN VTHN threshold_eb VSS npn13G2 Nx=1 selft=0
xr_threshold_a threshold_ea threshold_mid VSS rppd w=1u l=37.7u
xr_threshold_b threshold_mid threshold_eb VSS rppd w=1u l=37.7u
xm_threshold_a threshold_ea IBIAS VSS VSS sg13_hv_nmos w=80u l=1u ng=8 ad=12p as=13.2p pd=88u ps=96u
xm_threshold_b threshold_eb IBIAS VSS VSS sg13_hv_nmos w=80u l=1u ng=8 ad=12p as=13.2p pd=88u ps=96u

* shared loads, 16.2 kohm
* 20 uA plus the trim current drops 0.35 V, so the discriminator input sits at AVDD - 0.35 V; gain 1.3
xr_load_p AVDD OUTP VSS rppd w=1u l=62.5u
xr_load_n AVDD OUTN VSS rppd w=1u l=62.5u

* wire load estimate
c_wire_outp OUTP VSS 10f
c_wire_outn OUTN VSS 10f
c_wire_signal signal_mid VSS 3f
c_wire_threshold threshold_mid VSS 3f

.ends thresh_amp
