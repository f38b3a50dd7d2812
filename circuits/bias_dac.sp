* bias_dac: (code + 1) x IREF / 2 sink for the csa bias

.subckt bias_dac IOUT BIAS4 BIAS3 BIAS2 BIAS1 BIAS0 IREF AVDD VSS

* reference
* xrd drops about 0.3 V so that xmr runs near the cells' Vds (0.29 to 0.59 V)
* instead of at its own Vgs; without it the cells lose 1.2 % at tt and 2.7 % at cold.
xrd IREF nr VSS rppd w=0.5u l=37.5u b=3 $ 77k, four legs; keeps xmr at Vds 0.47 to 0.53 V
xmr nr IREF VSS VSS sg13_hv_nmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 2 units at 4 uA, twice the cell unit, so the 2.5 pF gate line charges twice as fast at start-up; L 4u for output resistance

* always-on unit
xs0 IOUT AVDD n0 VSS sg13_hv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ replica of a cell switch, held on
xc0 n0 IREF VSS VSS sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ unit; Vds follows IOUT, 0.44 V or more

* switched cells, 1, 2, 4, 8, 16 units
* Each switch sits above its source and runs as a cascode when on, so the cell
* node n settles at BIAS - Vgs, 0.29 V at cold with 1.08 V on the pin, against
* a Vdsat of 0.19 V for the sources.
xs1 IOUT BIAS0 n1 VSS sg13_hv_nmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ W/L 16 a unit, keeps n1 up at 1.08 V and cold
xc1 n1 IREF VSS VSS sg13_hv_nmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 1 unit; Vds 0.29 V at cold against Vdsat 0.19 V
xs2 IOUT BIAS1 n2 VSS sg13_hv_nmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ 2 unit switches
xc2 n2 IREF VSS VSS sg13_hv_nmos w=8u l=4u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 2 units; Vds as xc1
xs4 IOUT BIAS2 n4 VSS sg13_hv_nmos w=32u l=0.5u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u $ 4 unit switches
xc4 n4 IREF VSS VSS sg13_hv_nmos w=16u l=4u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ 4 units; Vds as xc1
xs8 IOUT BIAS3 n8 VSS sg13_hv_nmos w=64u l=0.5u ng=8 ad=12.16p as=14.56p pd=67.04u ps=83.64u $ 8 unit switches
xc8 n8 IREF VSS VSS sg13_hv_nmos w=32u l=4u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ 8 units; Vds as xc1
xs16 IOUT BIAS4 n16 VSS sg13_hv_nmos w=128u l=0.5u ng=16 ad=24.32p as=26.72p pd=134.1u ps=150.7u $ 16 unit switches
xc16 n16 IREF VSS VSS sg13_hv_nmos w=64u l=4u ng=16 ad=12.16p as=13.36p pd=70.08u ps=78.68u $ 16 units; Vds as xc1

* wire load estimate
cw1 IREF VSS 20f
cw2 nr VSS 5f
cw3 n0 VSS 5f
cw4 n1 VSS 5f
cw5 n2 VSS 5f
cw6 n4 VSS 10f
cw7 n8 VSS 10f
cw8 n16 VSS 20f
cw9 IOUT VSS 20f
.ends
