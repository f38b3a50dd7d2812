* trim_dac: 4-bit and half-step current steering into the thresh_amp loads

.subckt trim_dac OUTP OUTN TRIM3 TRIM2 TRIM1 TRIM0 HALF IREF AVDD DVDD VSS

* reference
* Every current source is built from one finger, W 1u L 20u, which carries I_u / 2.
* The reference holds 25 of them, so I_u = 2 x 2 uA / 25 = 0.16 uA, which scales the step with the
* thresh_amp's gm.
xmr IREF IREF VSS VSS sg13_hv_nmos w=25u l=20u ng=25 ad=4.9p as=4.9p pd=35.8u ps=35.8u $ 25 fingers at 0.08 uA

* cells
* A cell is a source (xc), two core switches (xsp to OUTP, xsn to OUTN) and two
* HV cascodes with their gates on AVDD. OUTP and OUTN rest at 0.93 to 1.06 V, below the level
* the cascodes would hold their sources at, so at rest the cascodes are in triode and the core
* switches hold the source node s at 0.6 V or more. A source of Vdsat 0.2 to 0.24 V then keeps its
* current whichever side is on. When an output rises towards AVDD the cascodes keep it off the
* core devices. The OUTN switch gate comes from a local inverter on DVDD.

* half step
xch sh IREF VSS VSS sg13_hv_nmos w=1u l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 1 finger, 20 um2; 1.3 % rms in 60 mismatch samples at tt; Vds 0.6 V or more
xsph kph HALF sh VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half a unit switch
xsnh knh nbh sh VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ half a unit switch
xkph OUTP AVDD kph VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half a unit cascode
xknh OUTN AVDD knh VSS sg13_hv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ half a unit cascode
xiph nbh HALF DVDD DVDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static inverter; L 0.5u against leakage
xinh nbh HALF VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter

* 1 unit
xc0 s0 IREF VSS VSS sg13_hv_nmos w=2u l=20u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ 2 fingers, 40 um2; 0.9 % rms in 60 mismatch samples at tt; Vds 0.61 V or more against Vdsat 0.21 to 0.24 V
xsp0 kp0 TRIM0 s0 VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ W 1u a unit; on at 1.08 V and cold, s at 0.61 V against a source Vdsat of 0.21 V
xsn0 kn0 nb0 s0 VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches xsp0
xkp0 OUTP AVDD kp0 VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ W 2u a unit; holds kp0 near 1 V when OUTP rises
xkn0 OUTN AVDD kn0 VSS sg13_hv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches xkp0
xip0 nb0 TRIM0 DVDD DVDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static inverter; L 0.5u against leakage
xin0 nb0 TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter

* 2 units
xc1 s1 IREF VSS VSS sg13_hv_nmos w=4u l=20u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ 4 fingers; Vds 0.61 V or more
xsp1 kp1 TRIM1 s1 VSS sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ 2 unit switches
xsn1 kn1 nb1 s1 VSS sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ 2 unit switches
xkp1 OUTP AVDD kp1 VSS sg13_hv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 2 unit cascodes
xkn1 OUTN AVDD kn1 VSS sg13_hv_nmos w=4u l=0.5u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 2 unit cascodes
xip1 nb1 TRIM1 DVDD DVDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static inverter
xin1 nb1 TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter

* 4 units
xc2 s2 IREF VSS VSS sg13_hv_nmos w=8u l=20u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ 8 fingers; Vds 0.61 V or more
xsp2 kp2 TRIM2 s2 VSS sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ 4 unit switches
xsn2 kn2 nb2 s2 VSS sg13_lv_nmos w=4u l=0.5u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u $ 4 unit switches
xkp2 OUTP AVDD kp2 VSS sg13_hv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ 4 unit cascodes
xkn2 OUTN AVDD kn2 VSS sg13_hv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ 4 unit cascodes
xip2 nb2 TRIM2 DVDD DVDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static inverter
xin2 nb2 TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter

* 8 units
xc3 s3 IREF VSS VSS sg13_hv_nmos w=16u l=20u ng=16 ad=3.04p as=3.34p pd=22.08u ps=24.68u $ 16 fingers; Vds 0.61 V or more
xsp3 kp3 TRIM3 s3 VSS sg13_lv_nmos w=8u l=0.5u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ 8 unit switches
xsn3 kn3 nb3 s3 VSS sg13_lv_nmos w=8u l=0.5u ng=8 ad=1.52p as=1.82p pd=11.04u ps=13.64u $ 8 unit switches
xkp3 OUTP AVDD kp3 VSS sg13_hv_nmos w=16u l=0.5u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ 8 unit cascodes
xkn3 OUTN AVDD kn3 VSS sg13_hv_nmos w=16u l=0.5u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u $ 8 unit cascodes
xip3 nb3 TRIM3 DVDD DVDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ static inverter
xin3 nb3 TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ inverter

* wire load estimate
cw1 IREF VSS 20f
cw2 OUTP VSS 10f
cw3 OUTN VSS 10f
cw4 sh VSS 5f
cw5 nbh VSS 5f
cw6 s0 VSS 5f
cw7 nb0 VSS 5f
cw8 s1 VSS 5f
cw9 nb1 VSS 5f
cw10 s2 VSS 5f
cw11 nb2 VSS 5f
cw12 s3 VSS 5f
cw13 nb3 VSS 5f
.ends
