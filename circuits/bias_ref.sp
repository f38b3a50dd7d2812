* bias_ref: PTAT and ZTC reference currents

.subckt bias_ref IDAC ISHAPER ITHRESH IDISC ITRIM ISERVO AVDD VSS

* PTAT core, 2 uA a branch, I = VT ln(8) / R1
xmp1 x1 g AVDD AVDD sg13_hv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ 2 units of 1 uA, W/L 4 a unit in moderate inversion; Vsd 0.69 V at cold
xmp2 g g AVDD AVDD sg13_hv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ matches xmp1
* 4 unit emitters against 32; the kit models npn mismatch per device, not per area
xq1_1 x1 x1 VSS VSS npn13G2 Nx=1 $ unit emitter, 1 of the 1:8 pair
xq1_2 x1 x1 VSS VSS npn13G2 Nx=1 $ unit
xq1_3 x1 x1 VSS VSS npn13G2 Nx=1 $ unit
xq1_4 x1 x1 VSS VSS npn13G2 Nx=1 $ unit
xq2_1 g x1 e2 VSS npn13G2 Nx=1 $ unit emitter, 8 of the 1:8 pair
xq2_2 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_3 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_4 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_5 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_6 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_7 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_8 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_9 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_10 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_11 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_12 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_13 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_14 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_15 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_16 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_17 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_18 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_19 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_20 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_21 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_22 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_23 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_24 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_25 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_26 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_27 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_28 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_29 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_30 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_31 g x1 e2 VSS npn13G2 Nx=1 $ unit
xq2_32 g x1 e2 VSS npn13G2 Nx=1 $ unit
xr1 e2 VSS VSS rppd w=1u l=52.6u b=1 $ 27.4k, sets 2 uA at 27 C; two legs

* start-up
* The sense compares the core current (xms1) with a fixed trickle (xms2a-c),
* not the gate voltage, because at low supply the gate line can sit low with
* almost no current and a voltage sense would read that as running.
xms1 sn g AVDD AVDD sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ unit copy, 1 uA against the trickle
xms2a sn AVDD s2a VSS sg13_hv_nmos w=0.5u l=50u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ trickle 0.08 to 0.18 uA over corners, three long devices in series
xms2b s2a AVDD s2b VSS sg13_hv_nmos w=0.5u l=50u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ trickle
xms2c s2b AVDD VSS VSS sg13_hv_nmos w=0.5u l=50u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ trickle
xmst x1 sn AVDD AVDD sg13_hv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 7 to 15 uA into the bases while sn is low; wide enough to act early in a fast supply ramp
xcsn sn VSS cap_cmim w=8.16u l=8.16u $ 100 fF, holds sn low against the xmst gate coupling while AVDD ramps

* Vbe/R for the ZTC output
* xq5 copies the xq4 current out of the ITRIM source, so the port gets
* P - (Ia - Vbe/R2) = (P - Ia) + Vbe/R2, PTAT plus Vbe/R.
xmpa x4 g AVDD AVDD sg13_hv_pmos w=16u l=2u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ Ia 2 uA, keeps xq4 above 0.3 uA at cold; Vsd 0.75 V at cold
xq4_1 x4 x4 VSS VSS npn13G2 Nx=1 $ Vbe at 0.3 to 1.05 uA in all
xq4_2 x4 x4 VSS VSS npn13G2 Nx=1 $ unit
xq4_3 x4 x4 VSS VSS npn13G2 Nx=1 $ unit
xq4_4 x4 x4 VSS VSS npn13G2 Nx=1 $ unit
xr2 x4 VSS VSS rppd w=0.5u l=99.25u b=9 $ R2 507k, 1.23 uA of Vbe/R at 27 C; ten legs
xq5_1 ITRIM x4 VSS VSS npn13G2 Nx=1 $ matches xq4; Vce 0.79 to 0.87 V at the trim_dac diode
xq5_2 ITRIM x4 VSS VSS npn13G2 Nx=1 $ unit
xq5_3 ITRIM x4 VSS VSS npn13G2 Nx=1 $ unit
xq5_4 ITRIM x4 VSS VSS npn13G2 Nx=1 $ unit

* ZTC output for the thresh_amp, 2.5 times the ITRIM sum
* L 1u, because the core's start-up charges this gate line: a copy of xmo5's fingers at L 2u would add
* 40 % to the old PTAT output's gate area and 35 ns to start-up at cold. The short channel sets the
* ratio, so the sum is 4.2 to 5.9 uA over the corners against 4.5 to 5.5 uA at L 2u.
xmo3 ITHRESH g AVDD AVDD sg13_hv_pmos w=23u l=1u ng=4 ad=4.37p as=6.095p pd=24.52u ps=36.62u $ 2.5 P at W 23u; Vsd 0.72 V at cold
xq6_1 ITHRESH x4 VSS VSS npn13G2 Nx=1 $ 2.5 x xq5, ten units
xq6_2 ITHRESH x4 VSS VSS npn13G2 Nx=1 $ unit
xq6_3 ITHRESH x4 VSS VSS npn13G2 Nx=1 $ unit
xq6_4 ITHRESH x4 VSS VSS npn13G2 Nx=1 $ unit
xq6_5 ITHRESH x4 VSS VSS npn13G2 Nx=1 $ unit
xq6_6 ITHRESH x4 VSS VSS npn13G2 Nx=1 $ unit
xq6_7 ITHRESH x4 VSS VSS npn13G2 Nx=1 $ unit
xq6_8 ITHRESH x4 VSS VSS npn13G2 Nx=1 $ unit
xq6_9 ITHRESH x4 VSS VSS npn13G2 Nx=1 $ unit
xq6_10 ITHRESH x4 VSS VSS npn13G2 Nx=1 $ unit

* outputs; Vsd at 1.425 V and cold into a 0.84 V diode, against Vdsat 0.12 V
xmo1 IDAC g AVDD AVDD sg13_hv_pmos w=32u l=2u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u $ 4 units, so the bias_dac gate line charges in time at cold; Vsd 0.59 V
xmo2 ISHAPER g AVDD AVDD sg13_hv_pmos w=40u l=2u ng=5 ad=8.8p as=8.8p pd=50.2u ps=50.2u $ 5 units, Vsd 0.59 V
xmo4 IDISC g AVDD AVDD sg13_hv_pmos w=40u l=2u ng=5 ad=8.8p as=8.8p pd=50.2u ps=50.2u $ 5 units, Vsd 0.59 V
xmo6 ISERVO g AVDD AVDD sg13_hv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 1 unit, Vsd 0.7 V
xmo5 ITRIM g AVDD AVDD sg13_hv_pmos w=22.18u l=2u ng=3 ad=5.323p as=5.323p pd=31.01u ps=31.01u $ P = Ia + 0.77 uA, sets the PTAT share of the ZTC sum; Vsd 0.57 V

* wire load estimate
cw1 g VSS 20f
cw2 x1 VSS 10f
cw3 e2 VSS 5f
cw4 sn VSS 5f
cw5 x4 VSS 10f
.ends
