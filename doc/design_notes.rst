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

We fixed it in three steps. The filter capacitor is an HV PMOS in the AVDD n-well, and the filter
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
18 mV (``make filter-cap``, filter_cap bench on 22112ce, extracted core).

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
