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
stays inside 40 to 65 mV/fC (pulse bench, all four corners).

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
trims the channel in the state it is used in.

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
offset --samples 0`` at the five corners below, extracted core, nominal circuit). Every figure met
its row. The one failure, a solver stop, was mended and is kept as the row startup_fast_hot.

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
   * - ff, bcs, 1.425 V, 70 C
     - 56.9
     - 19.5
     - 12.8
     - 77 / 88
     - 55, 76
     - stopped, then 0.70
     - 0.088
   * - ss, bcs passives, wcs npn, 1.425 V, 70 C
     - 53.1
     - 19.5
     - 12.9
     - 72 / 84
     - 53, 75
     - 0.96
     - 0.098
   * - ff, wcs passives, bcs npn, 1.575 V, -20 C
     - 52.6
     - 28.4
     - 11.7
     - 77 / 89
     - 71, 75
     - 1.12
     - 0.093
   * - ss, wcs, AVDD 1.425 V, DVDD 1.32 V, -20 C
     - 48.9
     - 28.5
     - 12.1
     - 76 / 88
     - 70, 75
     - 1.66
     - 0.104
   * - ff, bcs, AVDD 1.575 V, DVDD 1.08 V, 70 C
     - 58.6
     - 19.4
     - 12.4
     - 77 / 88
     - 54, 76
     - 0.66
     - 0.085

At the fast process, hot and at the low supply, the start-up bench stopped at 1.34 us with
'timestep too small' in a shaper stage 1 npn, as the shaper came up. A 1 ns step, or a looser
reltol, or rshunt each carried it through; the bench now runs on 1 ns steps, and the row
startup_fast_hot (fast process, 70 C, 1.425 V) keeps the case. The offset bench at the crossings ran
the DC part only (the 1 fC transient was being rewritten at the time); its residual after the search
was 0.023 to 0.030 fC.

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
