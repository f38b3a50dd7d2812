Design notes
============

Each note is a design failure met while building the channel, with its cause and the fix. Figures
name the run that showed them.

csa open-loop gain
------------------
The first csa collected only 86 % of a 1 fC step (1.71 mV against 1.98 mV at tt, hand run of the csa
with a 13 pF strip). The open-loop gain between 100 kHz and 2 MHz was 350, not the 2000 that the
input transistor's gm and the load's output resistance promise. The cause is the 400 um load PMOS:
its gate-drain capacitance feeds the output back into its own gate, which the 1 Mohm filter leaves
at high impedance, so at signal frequencies the load behaves like about 15 kohm. A bigger filter
capacitor helps little (94 % with 40 pF), and a cascode does not fit the 0.43 V left at slow. We
keep the 4 pF filter and take the lost 10 % back in the shaper's gain. The gain spread over corners
stays inside 40 to 65 mV/fC (pulse bench, all four corners). The filter is now 6.4 pF of MOS
capacitor behind 2 Mohm (see the supply step below), which raised the gain by 0.3 to 0.9 %.

Shaper gain and the pole-zero network
-------------------------------------
The first shaper gave 34 mV/fC at tt. Stage 1's load RL sits in series with Rb in the pole-zero
network, so stage 1's midband gain is gm (RL || Rb), not gm RL, and the CR time constant is
Cc (Rpz || (RL + Rb)). Rb was lowered to 26 kohm a side and stage 2's load raised to 21 kohm with
1.05 pF, which gives 52 mV/fC and 24 ns at tt.

Stage 1 tail at fast
--------------------
At fast the csa output sits at 0.87 V and stage 1's tail keeps only 78 mV (pulse bench,
tail_vds_mv). The tail is a W/L = 240 HV NMOS near weak inversion, but it still delivers about 15 %
less than its mirror ratio there, so stage 1's gain drops at fast. The gain at fast is still
55 mV/fC because beta and the passives move the other way.

Threshold amplifier headroom
----------------------------
The first thresh_amp carried each pair's tail current through its emitter resistors. With the
shaper output near 1.0 V at cold, the tails kept 0.1 V and the pair's gm fell by 34 % at 100 mV.
Each emitter now has its own 10 uA source and the two Re sit between the emitters, so they drop no
DC. The gm is within 4 % up to 100 mV at cold.

Start-up of the low-passed copy
-------------------------------
With 2 um settle switches the shaper baseline took 2.14 us after the supply ramp to come within
half a trim step (startup bench, tt). The 10 pF copy followed the csa through a PMOS with only
about 0.1 V of overdrive while the csa output was still low. The switches are now 10 um wide, and
the baseline settles in 1.02 us.

Noise listing with spaces
-------------------------
The kit's resistor model names its noise sources with spaces ("nr1_body 1/f noise"), which the
first noise reader took as a garbled line. Source names may now hold spaces; the device is the part
before the source suffix.

Analyses in one deck
--------------------
A .noise run after a transient in the same deck failed to converge, and a `save` ahead of .noise
left the noise plots empty. The noise deck now runs .noise first and saves only for the transient.
ngspice vectors belong to the plot of their analysis, so values carried from one analysis to the
next are kept in control variables (`set`).

Settle switches released at DONE
--------------------------------
In the first channel the settle switches followed DONE, so the search ran with both stage 1 inputs
tied to the csa output. After DONE the zero-charge threshold was 0.126 fC off when measured 2 us
later (channel bench, tt). Two causes: at release both bases drop by Ib x 130 kohm, the direct base
with 0.26 us and the copy with 1.3 us, so the step did not cancel; and with mismatch the two base
currents differ by about 10 %, so the threshold with the switches open differs from the one the
search trimmed, by 0.09 fC rms at tt and 0.28 fC rms at slow (hand runs of the csa and shaper with
12 mismatch samples). The bypass capacitor on the direct input is now 10 pF, a copy of the low-pass
capacitor, so the release decays alike on both bases. The settle switches, the Rf switch and the
load-gate bypass now follow their own pin SETTLE_N, which is released before RST_N, so the search
trims the channel in the state it is used in. The direct input's series resistor and its bypass have
since gone (see Capacitor area).

Offset bench sweeps
-------------------
A DC sweep of the threshold run after a transient in the same ngspice run found the trip point
24 mV away from a fresh sweep. The bench now runs its transient first and reloads the circuit
(the mismatch sample stays) before the DC sweeps. Fine sweeps in 20 uV steps through the
discriminator's edge failed to converge; 0.1 mV steps converge and resolve 0.002 fC.

HBT mismatch
------------
The untrimmed offset of the 16 mismatch samples at tt spread from 0.15 to 2.0 fC (offset bench,
signoff run, first attempt), against a trim range of 0.75 fC. The kit's mismatch model gives each
npn13G2 instance 10 % sigma of emitter area whatever its size, 3.7 mV of Vbe a pair, and both
shaper pairs reach the output about 16 times. The plan assumed 0.25 mV a pair. Parallel instances
lower it by the square root of their number only. HV NMOS pairs in the shaper would load the csa
output and add noise, so the shaper keeps its npn pairs and an offset servo now holds its DC output
(see the offset budget below).

Loop phase
----------
The loop bench first took the unwrapped phase of the loop gain, which jumps by a turn where the
loop gain is large and 1 - H is small, and printed 447 degrees. It now takes the wrapped phase at
the crossover and reads a positive value as a lag beyond -180 degrees.

d_cosim restart
---------------
An operating point ahead of the transient in the channel deck ran the Icarus simulation once, and
libvvp can't run it twice, so the logic had no inputs or outputs in the transient. The channel deck
runs the transient alone, from its own operating point.

Solver stalls in the npn thermal node
-------------------------------------
The whole-channel transient stopped at slow with "timestep too small" on a stage 1 npn, and the
start-up deck's operating point at 0 V supplies failed at cold in bias_ref (first CI run). The
shaper, thresh_amp and discriminator npn now run with selft=0, since they heat by less than 0.1 K
at a few microamps; the channel then runs at slow. In bias_ref the same change broke the operating
point of two mismatch samples, so bias_ref keeps the model's self-heating, and the start-up deck
starts its transient from the all-zero state that 0 V supplies define (uic) instead of an operating
point.

Offset bench range
------------------
Mismatch samples with 2 to 3 fC of untrimmed offset put the trip point outside the first sweep
(+-200 mV) and the 1 fC trip below zero shift, so the sample gave no figure. The sweeps now cover
+-400 mV of threshold and +-10 uA of shift, and the error at 1 fC counts from the shaper output's own
zero-charge level, which carries the shaper's offset of up to 145 mV.

Servo hold at cold
------------------
The first servo held its integrator at zero correction with an HV PMOS switch to the reference,
which sits near 0.9 V. At cold the switch had almost no overdrive, the integrator stayed near 0 V
after a supply ramp, and the shaper output sat 0.33 V off for 4 us (startup bench, cold). A
version that switched the correction gate to the reference failed the same way. While SETTLE_N is
low the servo's correction and return currents are now switched off at their sources, so the front
end starts as it would without the servo, and the integrator is tied to the reference by a core
PMOS whose n-well sits on the reference. Start-up went back to 1.92 us at cold and 1.02 us at fast.

Start-up at cold
----------------
The csa only came up 1.2 us after the supplies at cold, because the bias_dac's 2.5 pF gate line
was charged by its 2 uA reference alone (startup bench, cold, 1.92 us against 2 us). The reference
is now 4 uA on a diode of two units, which keeps the cell currents, and the shaper baseline settles
in 1.68 us at cold.

Servo noise
-----------
The correction stage's noise enters at stage 2's inputs unfiltered. With its tails in moderate
inversion and 500 kohm between the sources, the servo gave 59 e at tt (noise bench, the servo's
share). The tails now run 0.2 V above threshold (W/L 1/4), which halves their noise, and the
servo gives 52 to 62 e over the corners on the extracted core. In quadrature this adds 2 to 3 e to
the total.

Servo range
-----------
With the reference at 0.7 AVDD and 500 kohm of degeneration, the integrator reached AVDD before the
correction covered a +450 mV output offset at slow (a DC current into the shaper output, scratch
run). The reference is now 0.65 AVDD and the degeneration 400 kohm, so the servo nulls about
+-420 mV at slow and cold and +-500 mV at fast.

Charge on the drawn CAL net
---------------------------
With Ccal's bottom plate on CAL, the plate's stray to the substrate and to the Cf bottom plates
(about 3.7 fF) was counted in the injected charge but never reached IN, so the extracted gain read
about 5 % low and the ENC high (1011 e at slow). Ccal's top plate is now on CAL, surrounded by IN,
and CAL is labelled on the plate itself; the CAL stray is 0.26 fF and the ENC at slow 969 e.
Stacked TopMetal1 and Metal5 straps between Cf units added IN to OUT capacitance, and the straps now
run apart (5.7 fF against 7.0 fF).

Layout slips
------------
LVS found four slips in the first drawn core, each fixed in the script: the csa's collector via
beyond the end of the Nx=10 collector strip, a gate via whose Metal2 shorted SETTLE_N to OUT, an open
drain finger of the shaper's mirror reference, and side lines that stopped short of the npn rows.
A via stack with a single cut leaves the middle metals below their minimum area (M3.d), so stacks
are 2 x 2, and every placement is snapped to the 5 nm grid.

Substrate ties
--------------
Every part of an NMOS's N+ active must lie within 20 um of a substrate tie (SG13G2 layout rules,
Latch-up section, rule LU.b). The kit's KLayout deck, as signoff runs it, flags only an active shape
that no tie reaches at all, so a long finger passes it with its far end out of reach. The shaper's
low-passed copy capacitor, one row of four 40 um fingers on a tie below it, had its upper half up to
41 um from that tie. It is now two rows of four 20 um fingers (xc_lowpass1 and xc_lowpass2, 80/16 um
each, the same 2,560 um2 of gate) with a tie below, between and above the rows, so no part of it is
more than 11 um from one; the outer source stripes join each tie to the next. The other NMOS
devices of both cells have fingers of 10 um or less beside a tie. On 5049ee0 a scratch KLayout script
(not in the project) subtracted the substrate ties grown by 20 um from the NMOS active of both cells
and left nothing; the kit's whole deck (run_drc.py without --precheck_drc, by hand) reports only the
density rules M1.j to M5.j, TM1.c, TM2.c, AFil.g and GFil.g, which apply to a filled chip, not to a
lone cell; ``signoff run signoff/core.toml --only drc,lvs`` passes, with the shaper's area unchanged.

Capacitor area
--------------
A column of 128 channels must keep to the MIM area that the layout rules recommend for a chip
(SG13G2 layout rules, MIM section, rule MIM.gR: 174,800 um2), which leaves a channel 1,300 um2 of
cap_cmim. The shaper held 14,908 um2 and the servo 3,997 um2. Only the pole-zero capacitors Cc are
still cmim, because Rpz Cc must track Rf Cf as a ratio of the same units. Every other capacitor in
the two cells is an HV NMOS with source, drain and bulk on VSS and its gate on the node, at nodes
that keep it in strong inversion at every corner and over a 10 fC hit. The shaper now holds
666.7 um2 of cmim and the servo none, so with bias_ref (66.6 um2) and the discriminator (29.5 um2)
these four cells hold 762.8 um2.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Cell
     - Device
     - Value (tt)
     - Area (um2)
     - Why
   * - Cc, xc_pz1a to xc_pz5a and xc_pz1b to xc_pz5b
     - shaper
     - cap_cmim, five 8.165 um units a side
     - 0.5 pF a side
     - 333.3 cmim a side
     - Rpz Cc = Rf Cf as a ratio of Cf's units, so the zero tracks the csa's pole
   * - stage 2 loads, xc_load2a and xc_load2b
     - shaper
     - HV NMOS 17/10 um, 2 fingers, to VSS
     - 0.71 pF each
     - 170 gate each
     - with the node's 0.3 pF, the output RC near 22 ns, which centres Tp at 24 ns
   * - low-passed copy, xc_lowpass1 and xc_lowpass2
     - shaper
     - HV NMOS 80/16 um, 4 fingers, to VSS, two
     - 10.2 pF together
     - 2,560 gate together
     - 1.3 us with 130 kohm, far below the shaper's band; two rows of 20 um fingers between
       substrate ties (see Substrate ties)
   * - sense low-pass, xc_sense_p and xc_sense_n
     - servo
     - HV NMOS 32/16 um, 2 fingers, to VSS
     - 2.1 pF each
     - 512 gate each
     - 40 kHz with 1 Mohm and the pair's gates
   * - reference filter, xc_ref
     - servo
     - HV NMOS 32/16 um, 2 fingers, to VSS
     - 2.1 pF
     - 512 gate
     - 240 kHz on the reference divider
   * - integrator, xc_int_1 to xc_int_4
     - servo
     - HV NMOS 32/30 um, 2 fingers, to VSS, four
     - 3.9 pF each
     - 960 gate each
     - sets the servo's time constant; the fourth unit came with the crossings run (see Corner
       crossings)

Cc could use fewer units with a proportionally longer Rpz, which keeps the zero, but the CR's time
constant Cc (Rpz || (RL + Rb)) then falls, by estimate from 20.4 ns with five units to 16.9 ns with
four. Keeping it needs RL + Rb five quarters larger with RL || Rb unchanged, for the same gain and
noise: RL 17.3 kohm and Rb 45.2 kohm. By the same estimate, stage 1's collectors would then sit 0.1 V
higher, so the falling output of a 10 fC hit at slow would take stage 2's collector 0.43 V below its
base (0.32 V today), and the servo's correction current would meet 66 % more resistance, which raises
the loop's crossover and puts its time constant below the 50 us row unless the servo changes too.
The design keeps five units; this was not simulated.

The HV NMOS capacitors' values come from ``make moscaps`` (the moscap_nmos bench, which holds a copy
of each device at its node's level in the channel and reads C from the AC gate current at 1 MHz;
extracted core). The node levels are those of the pulse bench's operating point, and the range is the
lowest and highest level the node reaches after a 10 fC hit. The table is from runs on 00b39c0, with the
low-passed copy in one row of 40 um fingers; in its two rows (5049ee0, ``signoff sim`` moscap_nmos at tt
only) the copy is 10.19 pF at 0.88 V, within 0.1 % of the table, and the other corners were not run again.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - tt
     - slow
     - cold
     - fast
   * - low-passed copy, node (V)
     - 0.88
     - 1.04
     - 0.96
     - 0.84
   * - low-passed copy (pF), change over the hit
     - 10.18, under 0.1 %
     - 10.00, under 0.1 %
     - 9.98, under 0.1 %
     - 10.67, under 0.1 %
   * - stage 2 load, node (V) and range over the hit
     - 1.09, 0.88 to 1.30
     - 0.97, 0.73 to 1.19
     - 1.10, 0.90 to 1.29
     - 1.23, 1.05 to 1.40
   * - stage 2 load (pF), range over the hit
     - 0.708, 0.682 to 0.721
     - 0.661, 0.601 to 0.683
     - 0.685, 0.658 to 0.697
     - 0.753, 0.741 to 0.760
   * - servo sense (pF), node (V)
     - 2.12 at 1.09
     - 1.98 at 0.97
     - 2.05 at 1.10
     - 2.25 at 1.23
   * - servo reference (pF), node (V)
     - 2.08 at 0.98
     - 1.96 at 0.93
     - 1.98 at 0.93
     - 2.21 at 1.02
   * - servo integrator, each unit (pF), node (V)
     - 3.87 at 0.94
     - 3.57 at 0.84
     - 3.67 at 0.89
     - 4.13 at 1.02

The gate oxide gives 3.9 to 4.2 fF/um2 over the corners, so the MOS capacitors spread by about 7 %
where the cmim they replace spread by 20 %. Stage 2's loads are the only ones that move with the
signal: the falling output of a 10 fC hit at slow loses 9 % of its load at the peak, which the
timewalk row's 10 fC pulse includes (11.7 to 12.5 ns over the corners, against 12.1 to 12.6 ns
before). Since the loads no longer follow the cmim corner, the peaking time spreads less, 20.9 to
27.6 ns against 19.8 to 28.5 ns (pulse and timewalk benches, extracted core).

The direct input of stage 1 had a 130 kohm series resistor, a copy of the low-pass resistor, so that
both bases saw the same DC resistance, and 10 pF of cmim across it, so that the release of the settle
switches decayed alike on both bases (see Settle switches released at DONE). That capacitor has no DC
voltage across it, so no MOS capacitor can replace it. A smaller bypass with a longer resistor on both
sides does not work either: the resistor's current noise into the base, referred to the csa input, is
sqrt(4kT/R) Cf/C, which grows as the square root of R at a fixed RC, and the base current's drop grows
with R. Since SETTLE_N is released 1 ms before RST_N and the offset servo holds the shaper's output,
neither reason for the match is left, so the direct base now takes the csa output as it is, with no
series resistor, no bypass and no settle switch. The copy's base sits Ib x 130 kohm below the direct
base: 2.3 mV at tt, 6.0 mV at slow, 2.8 mV at cold and 0.5 mV at fast. The servo nulls it with the
rest of the shaper's offset, and its integrator sits 34, 86, 32 and 8 mV below the reference, of
about 0.5 V of range either way. With the offset rows' 16 mismatch samples the integrator sat 9 mV
above to 206 mV below the reference at slow, and 22 mV above to 122 mV below it at cold (the pulse
bench's operating point in a scratch deck, extracted core, on 00b39c0). The ENC at slow is 964 e
against 969 e before (noise bench, extracted), and the release row's error stays below 0.1 uV
(release bench, 4 samples at slow and cold, extracted).

Moving stage 2's loads from AVDD to VSS changes how an AVDD step reaches the shaper output, though
hardly differentially. A 10 mV step of AVDD with a 1 ns edge gives a differential pulse of 39.2 mV
at tt against 38.6 mV before (pulse bench's deck with the charge removed and the step added, scratch
deck, extracted core, on 00b39c0 and d1e3186). The common mode used to move by 7.5 mV within 2 ns
through the cmim and then settle to the loads' 9.0 mV; it now follows through the load resistors with
the output's RC, 0.5 mV after 2 ns, 2.1 mV after 10 ns and 4.0 mV after 30 ns, to the same 9.0 mV.

MOS capacitors in LVS
---------------------
An HV NMOS with source, drain and bulk on VSS is kept by the extraction and compared by LVS like
any transistor. With the copy's capacitor drawn at W = 160 um and the schematic at 150 um, LVS failed
on the size; with one stage 2 load's gate put on the other output in the schematic, it failed on the
count and the nets (signoff run signoff/core.toml --only lvs, on scratch edits of the shaper).
The extracted shaper holds the copy's capacitor as four 40/16 um fingers on base_copy and each load
as two 8.5/10 um fingers on its output.

Threshold amplifier
-------------------
Square HV NMOS pair devices of 100 um2 need more than 1 V of Vgs with body effect at 5 uA, which
leaves the sources no headroom, so the pairs are W/L 64 at the same area. With resistive loads alone
the load's DC drop is the gain times the 0.26 V the pairs need for their linear range, about 0.9 V,
so PMOS bleeds carry 12.5 of the 20 uA a side. On the output they made an 8 ns pole and 18.9 ns of
timewalk at tt; they now feed the cascode sources, and the timewalk is 12.4 to 13.0 ns. The first
sizing gave a gain of 2.5, not 3.2, because the pair's own 1/gm with body effect is about 7 kohm;
the degeneration is now 6.3 kohm and the load 44 kohm. The new gates add 0.17 pF to each shaper
output, which moved Tp by 1.35 ns, and stage 2's cmim gave that up.

Offset budget
-------------
The servo holds the shaper's DC output at its own input offset, so the csa's and the shaper's
mismatch no longer reaches the threshold; what is left comes after the shaper. The table gives the
plan's figure for each source and the share measured with mismatch on that block alone (offset
bench at tt, 16 samples, the other blocks' devices at mm_ok=0 in a scratch copy, schematics), as
sigma of the zero-charge trip at the shaper output.

.. list-table::
   :header-rows: 1

   * - Source
     - Devices
     - Gain to the shaper output
     - Plan (mV)
     - Measured (mV)
   * - csa
     - npn13G2, rhigh, HV PMOS
     - held by the servo
     - 0
     - below 0.05
   * - shaper, both stages
     - npn13G2 (68 to 92 mV at the output unheld), rppd
     - held by the servo
     - 0
     - 0.07
   * - servo input pair and mirror
     - HV NMOS 1600 um2, HV PMOS 800 um2
     - 1
     - 0.3
     - 0.22
   * - thresh_amp
     - two HV NMOS pairs of 100 um2 a device, sources, bleeds, loads
     - 1
     - 1.4 (pairs) and 0.3 (loads)
     - 1.48
   * - discriminator
     - npn input pair, through the thresh_amp's gain of 3.3
     - 1/3.3
     - 1.2
     - 1.54
   * - trim cells and mirrors
     - HV NMOS
     - 1
     - 1.0
     - 0.10
   * - bias_ref
     - PTAT core, mirrors
     - 1
     -
     - 0.07
   * - all, root sum of squares
     -
     -
     - 2.1
     - 2.2

With mismatch on every block, the untrimmed offset's sigma is 0.035 fC at tt (1.9 mV), 0.041 fC
at slow, 0.038 fC at cold and 0.032 fC at fast, against the aim of 0.06 fC (offset bench, 16 samples
a corner, csa and shaper extracted, in .ci/run on a5a60fd). The bias_ref's mismatch moves every current and so the gain, by 2.9 mV/fC sigma
at tt, while it moves the threshold by only 0.07 mV.

Corner crossings
----------------
Each block's shortest bench was run once at the crossings between the locked corners, with
``make crossings`` (``signoff sim benches/crossings.toml pulse loop servo_loop startup timewalk
offset --samples 0`` at the five corners below, extracted core, nominal circuit). The first run on
ee4a03e finished every bench at every crossing but two, and missed one row. The servo's time
constant fell to 46 us at ss with bcs passives and 70 C, below the 50 us row, against 53 us on
86e88c3. The capacitors' move off MIM had lowered it at slow too (61 to 55 us, servo_loop), and no
single cause was isolated. The integrator got a fourth unit, and servo_loop gives 60 us there (5060b78). The offset bench stopped
with 'timestep too small' in a bias_ref npn 40 ns into its gain transient at the two 70 C crossings
with 1.425 V, on 2 ns steps; on 0.5 ns steps it finishes there (851e26d). The table gives the
figures of the first run, with servo_loop and offset from their runs after the mends. The crossing
corners cannot be rows of the channel's configuration, since a corner there would run every row, so
the ss and bcs case is kept here and in make crossings.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (mV/fC)
     - Tp (ns)
     - Timewalk (ns)
     - csa margin, 1 / 13 pF (deg)
     - Servo tau (us), margin (deg)
     - Start-up (us)
     - Trim step (fC)
     - Residual (fC)
   * - ff, bcs, 1.425 V, 70 C
     - 55.9
     - 20.4
     - 14.3
     - 77 / 89
     - 72, 78
     - 0.48
     - 0.099
     - 0.030
   * - ss, bcs passives, wcs npn, 1.425 V, 70 C
     - 53.7
     - 20.0
     - 14.3
     - 74 / 87
     - 60, 77
     - 0.66
     - 0.109
     - 0.035
   * - ff, wcs passives, bcs npn, 1.575 V, -20 C
     - 53.5
     - 28.2
     - 12.1
     - 76 / 89
     - 93, 78
     - 0.67
     - 0.092
     - 0.022
   * - ss, wcs, AVDD 1.425 V, DVDD 1.32 V, -20 C
     - 51.3
     - 27.6
     - 12.3
     - 76 / 89
     - 88, 78
     - 1.09
     - 0.100
     - 0.025
   * - ff, bcs, AVDD 1.575 V, DVDD 1.08 V, 70 C
     - 57.3
     - 20.5
     - 13.8
     - 77 / 89
     - 71, 78
     - 0.47
     - 0.096
     - 0.027

At split_high the start-up bench used to stop at 1.26 us (see Start-up at the crossings), and at the
fast process, hot and at the low supply an earlier version stopped at 1.34 us; the row
startup_fast_hot (fast process, 70 C, 1.425 V) keeps that case, and both now finish.

Slow HIT edges stop the solver
------------------------------
With a small overdrive and a slowly moving input, the discriminator's switching ended the run with
'timestep too small' in 1 to 7 runs of 8 at slow, blaming whichever npn it stopped in (offset bench
at 1 fC and the calibration benches, 2 ns and 1 ns maximum steps). The options trtol, rshunt,
reltol, itl4 and maxord only moved the failure. The benches now take 0.5 ns steps where HIT can
switch slowly, and hold the threshold away while the output settles (release and ramp benches).

Charge on coarse steps
----------------------
The channel bench read 0.96 fC for a 1 fC step against 1.01 fC in the pulse bench, because its 2 ns
maximum step integrated the 1 ns CAL edge. Its test-charge edges now carry a PWL corner every 0.1 ns,
which forces fine steps only there, and its gain agrees with the pulse bench within 2 %.

DC checks under a servo
-----------------------
The offset bench first found the trip at a 1 fC threshold by a DC current into the shaper output.
The servo nulls any DC shift there, so the check is now a ramp of a few microseconds, fast against
the servo and slow against the shaper, with the trip read on the shaper output itself.

Fast poles of the shaper fit
----------------------------
The model bench fits the shaper alone with one CR pole and two stage poles. The three fast poles are
interchangeable in the response, which only holds the midband gain times the CR's time constant, so
the fit's midband gain depended on which pole it happened to call the CR. The largest fast pole is
now taken as the CR's, and the gain is scaled to keep the product, so the gain means the same at
every corner.

Shaper alone with the board's strip
-----------------------------------
The shaper-alone run uses the board of the other benches, whose strip hangs on IN. With no csa in
that deck, IN had no DC path and the operating point was singular. A 1 Mohm resistor to ground now
parks IN in that deck only.

Seeded transient noise
----------------------
A Gaussian trrandom source after setseed started its sequence one value early or late depending on
the run before it in the same ngspice process, so a seed did not fix the noise of an s-curve point.
The model runs use the uniform trrandom source, which repeats exactly. The shaper sums some tens of
held values, so the output is Gaussian to a few percent of kurtosis, and the source is sized from
the model's response to one held value. Across runs in one process trrandom also keeps its last
value into the next operating point, where the shaper's 1.3 us copy held it as an offset. The
source is now multiplied by a gate that is zero until 1 ns into the transient.

S-curve width
-------------
With noise sized to the ENC, the model's s-curves came out 0.76, 0.85 and 0.88 of the ENC wide at
0.5, 1 and 2 fC (`make scurve SEEDS=200` at tt on 66d5c0f). The discriminator fires on the highest
point of signal plus noise in its window, not on the noise at the peak alone, so the curve narrows
and its 50 % point moves above the charge, most at small charges, whose peak is flattest against the
noise. This is how the channel behaves, so the width is recorded as a miss of the comparison and not
corrected.

Trim codes for the datasheet
----------------------------
A per-code scan added to the offset bench for the datasheet's plot tripled the bench's time at cold.
The bench now writes the trip points it already sweeps (codes 0, 8 and 15, and the search's code
with HALF high), and the model bench's DC scan of every code on the nominal circuit gives the
curve between them.

Offset bench time
-----------------
The offset bench took 123 of the 177 core-minutes of a whole sign-off run (86e88c3), about 5 minutes
a sample at cold. An instrumented run of one cold sample showed where: the 500 ns gain transient at
0.1 ns steps took 55 s, the four trips about 45 s each (a coarse sweep of 201 points and a fine one
of 81), the 3.6 us ramp for the 1 fC check 82 s. Two facts of this circuit set what a cheaper bench
can do. Every DC analysis starts from its own operating point, which takes about 1,200 Newton
iterations (dynamic gmin stepping every time), and sweep points within a few mV of the
discriminator's edge take a hundred iterations or more each, with a fall-back to gmin stepping two or
three times a sweep, while points far from it take about ten. A coarse sweep followed by a fine one
therefore pays for the edge twice and for two starts.

The bench now makes one sweep a trip in 0.1 mV steps over a window around where the trip is expected:
+-12 mV around zero threshold for the reset code, around 8 nominal steps above it for code 0, and
+-2 to 2.5 mV for code 15 and the final code, which the measured steps place to a fraction of a mV. A
window that misses the edge falls back to the old +-400 mV coarse sweep. The MSB's decision is read from
the untrimmed trip (HIT is high at zero threshold exactly when that trip lies above it), the gain and
the output resistance come from one 300 ns transient with 0.5 ns steps and PWL corners on the CAL edge,
and the 1 fC ramp crosses +-15 nA around the expected current at the old slope, 0.7 us in all. On the
same samples the figures agree with the old bench within 0.0017 fC and the search ends on the same
code (signoff sim at tt, cold, slow and fast, 3 to 4 samples each, d1e3186 against 5cdecb3, both
extracted):

.. list-table::
   :header-rows: 1

   * - Sample
     - Untrimmed (fC), old / new
     - Residual (fC), old / new
     - At 1 fC (fC), old / new
     - Step (fC), old / new
   * - cold 1
     - -0.1032 / -0.1026
     - -0.0479 / -0.0462
     - 0.0494 / 0.0492
     - 0.1125 / 0.1118
   * - cold 3
     - -0.0232 / -0.0230
     - +0.0342 / +0.0338
     - 0.0297 / 0.0293
     - 0.1156 / 0.1149
   * - slow 1
     - -0.1127 / -0.1120
     - +0.0474 / +0.0479
     - 0.0440 / 0.0435
     - 0.1084 / 0.1077
   * - fast 3
     - -0.0237 / -0.0236
     - +0.0256 / +0.0240
     - 0.0269 / 0.0268
     - 0.0987 / 0.0980
   * - tt 2
     - +0.0045 / +0.0044
     - -0.0420 / -0.0413
     - 0.0414 / 0.0412
     - 0.0948 / 0.0942

The gain reads 0.6 % higher than before (2 ns steps and the final trim code in place of code 8 during
the pulse), which moves each figure by 0.6 % of itself. One cold sample took 60,189 Newton iterations
before and 25,398 after, 2.4 times fewer, and 328 s against 99 s of CPU (each run beside other
simulations on the machine), so the cut is about threefold, short of the fourfold aimed at. Three attempts
to go further are recorded here. KLU took about two thirds of the time per iteration, a fourfold cut in
all, but failed to find the operating point of one sample in eight with its default pivoting and of
four in twelve with pivrel=0.1, and ngspice voids a run on such an error. The options itl2 (10 to 300),
gmin, rshunt, noopiter and the direction of the sweep changed the iterations near the edge by up to
25 % either way from one setting to the next, with no setting better on every sweep. Coarse then fine
sweeps with narrower brackets cost more than one fine sweep, for the reason above.

A fourth attempt ran the trip points and the search in one transient from one operating point, paused
and resumed between phases (stop, alter, resume), with VTHP ramped through each window at 4 mV/us and
20 ns steps. On fast sample 1 (extracted, 72108f1's circuits) it gave the same figures as the DC bench
within 0.002 fC (untrimmed -0.0746 against -0.0747 fC, residual -0.0274 against -0.0293 fC, the same
code 7) with 17,000 Newton iterations against 40,000, and 79 s of CPU against 147 s. But 11 of 12
runs over the four corners stopped on resuming with 'timestep too small' (in bias_ref, the shaper's
stage 1 or the thresh_amp's drain nodes), also with every pause half a ns after the last PWL corner
and the trim bits moved as 10 ns ramps while HIT was held high, so the bench stays on DC sweeps. The
offset bench's cut stays at the 2.4 times fewer iterations above, short of the fourfold, and is
listed in signoff/pending.

Solver time of the drawn filter capacitor
-----------------------------------------
The csa's load-gate filter capacitor was drawn as five rows of 30 fingers of 10 um. The extraction
holds one device a finger, so the channel carried 150 more PSP instances than its schematic suggests,
and every channel bench ran about twice as long per Newton iteration: an operating point of the
offset bench at fast took 16.2 s for 1,938 iterations (8.4 ms each), against 4.5 s for 1,218 with the
circuits of d1e3186. The capacitor is now two rows of 30 fingers of 25 um, with well ties above and
below each row so that no active lies more than 20 um from one (rule LU.a): the same gate area, the
same channel resistance, 60 instances. The same operating point takes 9.1 s for 2,046 iterations
(4.5 ms each) and one sample of the offset bench 147 s of CPU against 244 s (fast sample 1, one run
at a time). The supply step at slow gives 0.238 fC falling against 0.242 fC before, and 0.134 and
0.074 fC at tt as before (signoff sim, extracted, 72108f1). The iteration count of an operating point
rose from about 1,200 to 2,000 with the shaper's change for the capacitor budget: with the shaper of
d1e3186 in today's channel it takes 886 (scratch runs, fast sample 1); this was not pursued.

Model bench time
----------------
The model bench took 744 s of CPU at cold and 892 s at fast on 72108f1, and the trim scan took 474 s
and 667 s of it. That scan made two DC sweeps a code, a coarse one over +-100 mV and a fine one in
0.1 mV steps around the trip, 32 analyses in all. As in the offset bench, every DC analysis starts
from its own operating point, and dynamic gmin stepping ran three times in each sweep (at the start
and twice at the discriminator's edge), 3,000 to 6,000 Newton iterations against about ten for any
other point. The bench also ran the pulse deck for the transistors' gain, although the noise deck
just before it makes the same transient at the same 0.1 ns steps.

Now only code 0 gets a coarse sweep. Every code then gets one fine sweep over a 4 mV window that
starts 2.5 mV below the trip expected on the line through code 0 and the code before it (code 1 is
looked for 1.5 to 10 mV below code 0), so the scan makes 17 analyses. Where a window misses the edge,
the coarse and fine sweeps follow as before, but the steps are uniform to 0.2 mV and no window missed
at any corner. The windows start on the coarse sweep's 0.1 mV grid from 0.9 V. The old fine sweeps
lay on that grid too, because a coarse crossing falls halfway between two coarse points, so each trip
is read between the same two points as before. The transistors' gain now comes from the noise run.
Its pulse differs from the pulse deck's only by the leakage's 103 Mohm noise resistor beside the
1.5 Mohm strip bias, and its gain is within 2e-6 of the pulse deck's at every corner. The noise
deck's transient now stops at 400 ns, where its measures end, and the steps up to there do not
depend on the stop time.

The model card, the trim table at every code and the ENC are the same to every digit written at all
four corners, and the transistors' gain moves by 2e-6 (gain_error_pct 3.757 to 3.758 % at fast,
unchanged elsewhere). The figures come from signoff sim model on 72108f1 and on c2cf4e5, extracted
core. At tt and slow the old bench was run only for its trim, noise and pulse decks, since the other
decks did not change. Each deck printed its Newton iterations and time with rusage, in a scratch
copy. The iterations do not depend on the machine's load, but the times do, and the runs after the
change met a busier machine (a load of 4 to 7 against 2 to 5).

.. list-table:: Model bench, Newton iterations and CPU seconds of all its decks
   :header-rows: 1

   * - Corner
     - Iterations, 72108f1 / c2cf4e5
     - CPU (s), 72108f1 / c2cf4e5
     - Trim scan iterations, 72108f1 / c2cf4e5
   * - tt
     - 133,334 / 100,613
     - 421 / 285
     - 60,850 / 32,129
   * - slow
     - 133,906 / 92,456
     - 420 / 256
     - 47,251 / 24,230
   * - cold
     - 218,702 / 138,808
     - 744 / 482
     - 127,804 / 67,516
   * - fast
     - 299,302 / 181,242
     - 892 / 526
     - 212,877 / 113,089

Over the four corners the bench makes 1.53 times fewer iterations and takes 1.60 times less CPU,
short of the twofold aimed at. The csa, shaper and model runs, 55,000 iterations a corner, are
unchanged, since their steps set the fitted figures. KLU in the trim deck alone gave the same trip
points at cold and fast with a fifth to a third less time an iteration (signoff sim model, trim deck
alone, c2cf4e5 with .options klu). It warned of a singular matrix in nearly every sweep at fast,
though, and it failed some operating points in the offset bench, where ngspice then voids the run.
So the default solver stays.

Start-up at the crossings
-------------------------
At split_high (ff, bcs, 1.575 V, 70 C) the start-up bench stopped with 'timestep too small' in a
stage 1 npn at 1.26 us, as the csa output shot up to about 1.5 V while its input transistor turned
on (make crossings on 86e88c3). The earlier mend, 1 ns steps, had only moved the stop. With 0.2 ns
steps the bench finishes, but 20 us at 0.2 ns would cost five times the old run. The bench now runs
4 us at 0.2 ns and takes the final values from an operating point with the supplies up and the settle
switches held, found after the transient; the shaper output must also be within half a trim step of
it at the end of the run, or the figure is the window's 3 us. At cold it gives 1.668 us against
1.67 us before, and 0.707 us at the fast, hot, low-supply crossing as before; split_high now gives
0.660 us (signoff sim, extracted core, 5cdecb3). The csa output's own settling is judged against its
value at the end of the run, because the strip's coupling capacitor still draws current through the
Rf switch for 300 us after power-up.

Datasheet after make layout
---------------------------
make layout leaves a sign-off run of the core limited to DRC and LVS, and make datasheet took its
report as a finished run: on a clean clone it ran noise-bias, power-blocks and the model runs for
22 minutes and then stopped on the missing table of values. The datasheet target now runs a sign-off
again where the last one is partial or lacks its table, and checks both runs before the sweeps start.

Supply step at the csa
----------------------
A 10 mV step of AVDD with a 1 ns edge and no charge gave a shaped pulse of 0.70, 1.00, 0.69 and
0.68 fC at tt, slow, cold and fast, of the sign that fires for a falling step (supply_step bench,
extracted core of d1e3186). The drain junction of the load is not the main path. Its charge shows as
a 1 mV spike at the csa output during the edge, which the shaper hardly sees. What the shaper sees
is a step of about 1 mV at the csa output that decays with Rf Cf, exactly like a signal. The load's
gate followed only 97.3 % of the step, because the load's own Cgd (69 fF), 14 fF of wiring to OUT
and 42 fF of cmim plates and wiring to VSS, plus the filter resistor's body, hold it back against the
4 pF. So the load current stepped by about 0.6 uA, and the csa turns a current step at its output
into a charge of that current times the input capacitance over the input transistor's gm. With the
gate tied to AVDD by an ideal 1 uF in a scratch run, 0.12 fC was left at tt but 0.36 fC at slow.
At 70 C the load has only 0.38 V across it and sits near the edge of saturation, and its output
conductance is 39 uS against 8 uS at tt, so the step reaches OUT through the load's drain
resistance as well.

The fix has three steps. The filter capacitor is an HV PMOS in the AVDD n-well, and the filter
resistor lies in the same well, so that their bodies and plates no longer load the gate towards
VSS. The resistor is 0.5 um wide, which doubles it to 2 Mohm on the same body capacitance and lowers
the filter's noise. And a 35 fF cmim from AVDD to IN puts the opposite charge on the input, which
cancels what the load's Cgd and output conductance leave, as a charge of the same shape. It is sized
between slow, where some is left for a falling step, and the other corners, where it over-cancels
a little for a rising step. A larger MOS capacitor would leave less to cancel, but the csa's
start-up waits for the bias current to charge it: 12 pF gave 1.78 us at cold against the 1.67 us of
d1e3186, 8.8 pF 1.67 us and 6.6 pF 1.57 us (startup bench at cold, scratch runs on the extracted
netlist). The compensation holds for the 13 pF strip, because the load's share scales with the
input capacitance and the capacitor's does not. With a bare input (1 pF) a rising step gives 0.33 fC
at tt and 0.30 fC at fast (supply_step with cdet = 1 pF on 22112ce), still below 0.38 fC.

The rising step also has a slow part of about 7.5 mV, peaking about 5 us after the step at every
corner, which the load does not cause. The servo's reference divider follows AVDD at once, while its
integrator holds, so its correction steps, and the loop takes it back with its 60 us. With the
reference held by an ideal 1 uF in a scratch run at tt, 0.4 mV of it was left. That is now the
largest part of the rising response. A 50 mV step of DVDD gives 3.9 mV at tt for a falling step
and 1.9 mV for a rising one.

.. list-table:: supply_step bench, 10 mV of AVDD, fC of the firing sign, extracted core
   :header-rows: 1

   * - Step
     - Design
     - tt
     - slow
     - cold
     - fast
   * - falling
     - d1e3186
     - 0.705
     - 1.000
     - 0.686
     - 0.682
   * - falling
     - 22112ce
     - 0.073
     - 0.203
     - 0.073
     - 0.068
   * - rising
     - d1e3186
     - 0.143
     - 0.161
     - 0.158
     - 0.139
   * - rising
     - 22112ce
     - 0.135
     - 0.148
     - 0.149
     - 0.134

Noise of the MOS filter capacitor
---------------------------------
The first MOS filter capacitor, one HV PMOS of 10 um gate length, raised the ENC at slow from 969 e
to 986 e (noise bench at slow, scratch run on the extracted netlist). Its own share was 198 e, from
the induced gate noise of its channel and its gate resistance, which sit in series with the filter
and so reach the load's gate directly. The channel's resistance grows with the square of the gate
length at a given area, so the capacitor is now drawn in fingers 1 um long, and its share is 23 e,
while the 2 Mohm filter resistor's share fell from 84 e to 52 e. The ENC at slow is now 967 e (noise
bench at slow, extracted core of 7653242).
The kit's model also gives each instance a fixed gate resistance of about 15 ohm whatever its
fingers, so a schematic with one instance of many fingers reads a little noisier than the
extraction, which has one device a finger. The schematic has five instances, one a drawn row.

Load-gate filter capacitor
--------------------------
The filter capacitor is five rows of 30 fingers, 10 um wide and 1 um long, 1500 um2 of gate with
sources, drains and well on AVDD. The extraction has it as 150 devices of w = 10 um, l = 1 um, and
the match compares it as one device of W = 1500 um, L = 1 um (a schematic of 1400 um failed it), so
the kit's LVS keeps a MOS capacitor whose source, drain and bulk are tied. The filter resistor over
the n-well is extracted with its body on AVDD. The gate sits 0.86 to 0.95 V below AVDD, which keeps
the capacitor in inversion, and a 10 fC hit moves it by only 0.1 mV while the csa output moves by
18 mV (filter_cap bench on 22112ce, now run by ``make moscaps``, extracted core).

.. list-table:: filter_cap bench, a copy of the capacitor held at the gate's level, at 1 MHz
   :header-rows: 1

   * - Corner
     - AVDD to gate (V)
     - Capacitance (pF)
     - Gate swing in a 10 fC hit (mV)
   * - tt
     - 0.900
     - 6.37
     - 0.093
   * - slow
     - 0.931
     - 6.12
     - 0.107
   * - cold
     - 0.950
     - 6.14
     - 0.095
   * - fast
     - 0.863
     - 6.65
     - 0.089

With the four cmim units gone, the csa holds Cf, Ccal and the 35 fF compensation in cmim, 423 um2,
and it covers 13329 um2 (120 by 111 um) against 14174 um2 before.

Threshold amplifier at the DAC's full scale
-------------------------------------------
The column's threshold DAC reaches 255 mV, and the thresh_amp had been sized for about 55 mV. Its
pairs steered 94 % of a source's current at 255 mV at cold, so the gain at code 255 fell to 0.96
against 3.23 at code 0, and the crossing moved 3.36 mV from the threshold at cold and 1.11 mV at
slow (thresh_amp_decision bench on the circuits of d1e3186, common mode 0.97 to 1.23 V). Most of
that error is the trim's half-step remainder, a quarter of a step (1.3 mV) that the outputs carry
as a current, so it is divided by the gain at the threshold in use. Its 9.5 uA drain bleed was also
far above the 0.5 uA a drain node keeps at code 255 with the signal pair steered away (bleed margin
-9.0 uA at cold, -7.2 uA at slow), so a large negative signal cut the cascode off.

The pairs now have 2 x 9.4 kohm between their sources and steer at most 75 % at 255 mV. The gain is
2.1 to 2.5 at code 0 over the corners and common modes and keeps 70 to 84 % of that at code 255. The
drain bleed is one 1.25 uA finger. The bench on 9d3d558 gives a decision error of 0.43 mV at cold
and 0.63 mV at slow (0.33 mV at tt, 0.25 mV at fast), and the smallest drain-node current is 3.2 to
4.1 uA against a bleed of 1.05 to 1.48 uA over the four corners.

Load drop under the smaller bleed
---------------------------------
With the drain bleed below the smallest drain-node current, the load carries a whole source current
plus the threshold pair's steered share at DC. At the gain of 2.3 the outputs then sat at 0.65 V at
cold, too low for the discriminator's npn inputs, whose tail current fell to 35 nA (scratch DC deck
of the thresh_amp with its trim_dac and discriminator). Six bleed fingers on each output now take
most of that current. A bleed there cannot cut a cascode off. If a node's current falls below it,
which only a negative signal at a high code does, the output rises to AVDD and the drain node stays
where it is. The outputs sit at 0.93 V at cold, 0.96 V at slow, 1.01 V at tt and 1.06 V at fast,
and the discriminator's tail keeps 0.17 V at cold. The output bleeds and the wider cascodes load
the outputs, and the timewalk grew by 0.5 to 0.8 ns, to 12.6 to 13.4 ns (timewalk bench on
9d3d558, four corners).

ZTC bias of the pairs
---------------------
On a PTAT current the pairs' linear range follows absolute temperature, while the DAC's step does
not. The old pairs steered 94 % at cold and 78 % at slow at 255 mV (scratch DC deck), so pairs sized
for cold were far from their range at slow, where the lower supply also leaves the least room for
the load's drop. The thresh_amp now takes a ZTC current, 2.5 times the ITRIM sum, and the steering
at 255 mV is 73 to 75 % at every corner (scratch DC deck on 9d3d558's circuits, 0.97 V common mode).
A copy of xmo5's fingers at that ratio added 40 % to the gate area of the reference's gate line and
slowed start-up at cold from 1.67 to 1.71 us (startup bench, cold, on a scratch state). The copy now
runs at L 1u, and start-up at cold takes 1.62 us. A 2 uA copy instead, with a 1:5 mirror in the
thresh_amp, started in 1.63 us at cold, but then its gate line, about 45 pF, charged in 6 us at cold
and the start-up at fast, 70 C and 1.425 V stopped with 'timestep too small' in a shaper npn (row
startup_fast_hot, scratch state). At 5 uA that run ends at 0.67 us.

Trim step with the lower gain
-----------------------------
The trim currents enter the same loads, so the step at the signal is the unit current divided by
the pairs' gm, which the degeneration lowered by about a quarter. The trim_dac's reference now holds
25 fingers instead of 20, so the unit is 0.16 uA and the step is 0.089 to 0.103 fC at tt and 0.109
to 0.125 fC at slow (offset bench on 9d3d558, 4 samples each), where the unchanged unit would have
given about 0.12 and 0.14 fC.

Threshold common mode at the 1.425 V corners
--------------------------------------------
At 1.425 V the cascodes hold the drain nodes at 0.56 to 0.60 V, so with a 1.23 V common mode and a
high code the threshold device with the higher gate runs in triode. The decision still holds while
the two pairs see the same common mode, so it depends on how closely the DAC's replica tracks
the shaper's. With the threshold lines 20 mV off the shaper's common mode, the decision error at
code 255 stays within 0.67 mV at each corner's own common mode (0.97 V at slow, 1.09 V at cold and
tt, 1.23 V at fast), but reaches 7.1 mV at slow and 4.1 mV at cold with a 1.23 V common mode
(scratch DC deck on 9d3d558's circuits). The shaper's own level at those corners is 0.97 and 1.09 V,
so this matters only if the replica drifts high. The DAC's tracking must be checked there.

Offset budget with the gain of 2.3
----------------------------------
The budget above was measured with the thresh_amp's gain of 3.3. At 2.3 the discriminator's
measured 1.54 mV becomes about 2.2 mV. The sources' share grows with the larger degeneration to
about 0.45 mV and the output bleeds add about 0.2 mV (estimates from the kit's mismatch
coefficients), so the total is about 2.7 mV rather than 2.2 mV. This was not measured block by block
again. The offset bench's four samples at tt and slow on 9d3d558 stay within 0.066 fC untrimmed and
0.050 fC after the search.

Channel and start-up bench time
-------------------------------
On 72108f1 the channel bench took 348 s at tt and the start-up bench about 170 s a run (signoff sim
on one core, extracted core), and in neither did the time steps follow what the circuit was doing.

In the channel bench the 40 MHz clock sets the time steps. Each clock edge brings two breakpoints,
and after each one ngspice cuts the step to a tenth of the previous one and then doubles it back
towards 2 ns, so every clock period costs about 32 time points, whatever the channel is doing.
ngspice also lowers trtol from 7 to 1 for the whole circuit as soon as it holds an XSPICE device,
and here those are only the bridges and d_cosim, which integrate nothing. At tt the run took 19,232
accepted and 5,147 rejected points and 104,426 iterations. The deck now keeps trtol at 7 (``set
xtrtol=7``) and starts the clock 3.5 periods before reset release, in the same phase as before. At
tt that alone gave 10,811 and 705 points and 43,511 iterations (164 s), and the gain stayed within
0.2 %, but the zero-charge residual did not. That one is read where HIT switches during a 1 us ramp,
and 1 ns of that ramp is 0.001 fC, so on the longer steps it read 0.0214 fC at slow against
0.0203 fC before and 0.0205 fC on 0.5 ns steps. The threshold ramp therefore runs at trtol 1 again.
The run pauses at 5 us and at 6.1 us, and ngspice reads xtrtol again when it resumes. At slow that
gives 49,522 iterations against 98,163, and at fast 53,813 against 119,097. The calibration still
takes 166 clocks (4.139 us), the trim code (7) and HALF (1) are unchanged, the test charges give no
hit error at any locked corner, and the gain and the residual stay within 0.2 % of the old run at
every locked corner.

Stopping the clock after done would save another third, since the logic holds its outputs from then
on, but the clock keeps running. With the clock stopped after the threshold ramp the run stopped at slow
with 'timestep too small' in a bias_ref npn at 6.109 us, just after the threshold step, and with it
stopped before the ramp the trip at tt read 0.09 mV higher on the coarser steps there. A 5 ns
maximum step moved the gain by 0.9 %.

The start-up bench ran 4 us on 0.2 ns steps, and every step was at that maximum (20,100 points and
48,844 iterations at fast). The maximum step belongs to the tran line and is not an option, so one
transient can't take fine steps around the csa's turn-on and coarse ones elsewhere. On 0.5 ns steps
the bench finishes at tt, slow, cold and fast, for both rows, and at split_high and fast_hot_low
(corners of ``make crossings``, start-up bench alone). At fast that is 8,119 points and 21,598
iterations, about 80 s a run, and every start-up time stays within 0.1 ns of the 0.2 ns run. The
other three crossings (ss_bcs, ff_wcs and split_low) were not run on 0.5 ns steps.

The calibration-offset bench runs the same logic through d_cosim and had trtol 1 too. With xtrtol 7
it gives, at cold with the threshold held at +0.35 fC, an offset error of 0.025244 fC against
0.025245 fC, the same code 4.5 and a calibration time of 4.1391 against 4.1389 us, in 414 s of CPU
against 563 s (signoff sim, extracted, on 9428063 and on its change; two runs side by side with other
work on the machine). Its threshold ramp keeps trtol 7; the other two runs of its rows (cold at
-0.35 fC, slow at +0.15 fC) were first run with it in the final CI run.

Shaper fit at fast
------------------
With the shaper of the capacitor budget, the model's fit of the shaper's pulse at fast puts both
stage poles at 5.39 ns, with 0.66 mV rms error and an overflow warning from the fit, and the model's
gain is 3.76 % from the transistors' against 0.71 % on c15e711 (model_agreement, at most 5 %; CI run
on d9efebe and signoff sim model on 72108f1). The other corners stay within 0.41 %. In the CI run
on a clean clone of 191d00c, whose extracted shaper differs only in the low-passed copy's capacitor
(see Substrate ties), the same fit at fast finds stage poles at 14.36 and 1.26 ns with 0.014 mV rms
error, still with the overflow warning, and the model's gain is 0.555 % from the transistors'. The
fit's starting point and its two-pole form at equal poles were not looked into, so which of the two
the fit lands on at fast can change with a small change of the extracted shaper.

CI time
-------
The whole CI run is at most 120 core-minutes, with 60 as the aim. Each bench's time below is the sum
over its runs of the time from writing a run's deck to the end of its log, in the clean-clone CI runs
of d9efebe and of caedd3a (``HOME=$(mktemp -d) CI=true bash .ci/run``, eight runs at a time on this
machine's 8 cores). Since every run is one ngspice thread, that time is the run's CPU time under the
load of seven other runs, which is larger than a run alone: the fast sample 1 of the offset bench took
147 s alone and about 130 s on average a sample in the CI run of caedd3a.

.. list-table:: CPU of each bench in a whole CI run (core-minutes)
   :header-rows: 1

   * - Bench (runs)
     - d9efebe
     - caedd3a
     - 191d00c
   * - offset (64)
     - 171.9
     - 138.7
     - 67.0
   * - model (20 to 28 decks)
     - 75.7
     - 31.7
     - 15.5
   * - calibration_offset (3)
     - 39.3
     - 19.4
     - 9.3
   * - channel (4)
     - 51.3
     - 17.2
     - 9.0
   * - release (32)
     - 19.6
     - 13.0
     - 6.9
   * - timewalk (4)
     - 12.6
     - 10.6
     - 5.1
   * - startup (5)
     - 21.9
     - 8.7
     - 4.4
   * - supply_step (8)
     - 9.2
     - 5.9
     - 2.7
   * - pulse (4)
     - 7.1
     - 5.4
     - 3.1
   * - noise (4)
     - 8.2
     - 4.6
     - 2.5
   * - fault shaper_bias_units (4)
     - 4.1
     - 3.4
     - 1.9
   * - thresh_amp_decision (4)
     - 2.8
     - 2.3
     - 1.4
   * - power (1)
     - 3.3
     - 2.0
     - 1.1
   * - loop (8)
     - 2.1
     - 1.9
     - 0.9
   * - servo_loop (4)
     - 0.9
     - 0.9
     - 0.4
   * - fault servo_cap_width (4)
     - 0.8
     - 0.6
     - 0.4
   * - sum
     - 430.6
     - 266.5
     - 131.4

The whole run of caedd3a took 38 min of wall time and 273 core-minutes of user time (GNU time on
.ci/run), against 61 min and 414 core-minutes for d9efebe; the rest beyond the benches is the core
configuration (DRC, LVS, extraction, core_gain), the logic bench, the OpenROAD flow and pytest. The
cuts since d9efebe: the csa's filter capacitor drawn with fewer, wider fingers (every channel bench),
xtrtol 7 in the channel and calibration-offset benches (see Channel and start-up bench time), the
start-up bench on 0.5 ns steps, and the model bench's trim scan and shared pulse (Model bench time).
The sum is still more than twice the limit, mostly the offset bench, and stands in signoff/pending
with these attempts. At the same rate a machine with 2 cores would need about 2 h 20 min, beyond
CI's 120 minutes.

The clean-clone run of 191d00c, whose benches are caedd3a's and whose shaper differs only in the
low-passed copy's capacitor, took 19 min of wall time and 135 core-minutes of user time, and its
benches 131.4 core-minutes. Every bench took 0.44 to 0.67 of its time on caedd3a, the offset bench
0.48; since the benches are the same and the shares are alike, the machine of that run was the
faster one, but which machines they were was not recorded and the iterations were not compared. The sum is still above the 120 allowed. At this rate a machine with 2
cores would need about 70 min.
