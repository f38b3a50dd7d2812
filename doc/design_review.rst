Design review
=============

The plan was reviewed before design work started, and a second reading of the plan raised three more
cases (R1 to R3 below). After the first cut missed the offset row, the plan's offset redesign was
reviewed twice more: once when it moved the shaper's pairs to HV NMOS (S1 to S5), and once for the
offset servo that replaced that idea (T1 to T5). The plan of the column was reviewed before its first
steps were built (C1 to C6, in their own table at the end). Each row gives the failing case, its severity, the fix or the reason for
none, the test or run that covers it, and that run's result. Results name their run: "tt, schematic,
signoff run" is the whole sign-off run of ``signoff/thump.toml`` on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 14 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - Calibration decides on a front end that has not settled: the low-passed copy and the csa
       input are still moving when the first bits are counted, so every bit goes the same way.
     - blocks offset_calibrated and function
     - Settle switches short Rf, bypass the load-gate filter and tie the shaper's low-passed copy
       to the csa output while the new pin SETTLE_N is low. SETTLE_N is released at least 1 ms before
       RST_N (10 us in the first cut), so the search runs on a settled front end in the state it is
       used in.
     - channel bench, every corner; startup bench
     - every corner: no hit errors, calibration in 4.14 us, 0.012 to 0.017 fC after calibration
       on the nominal circuit; start-up 0.82 to 1.67 us (signoff run in .ci/run on a5a60fd, csa and
       shaper extracted)
   * - 2
     - The strip's 200 pF coupling capacitor relaxes through 1.5 Mohm for 300 us after power-up,
       so an early calibration trims in 0.16 to 0.26 fC that later goes away.
     - breaks 0.1 fC in use
     - RST_N is released at least 1 ms after the supplies with a strip connected (README). The
       benches start from the strip's DC operating point.
     - a run with reset released early and late
     - on the model (tt card of the model bench), the threshold moves by -0.42, -0.24, -0.087,
       -0.002 and +0.004 fC after the strip settles, with reset released 20, 50, 100, 200 us and
       1 ms after power-up, so 200 us is enough and the README's 1 ms leaves five times that
       (make model-runs on 66d5c0f, the same on c15e711)
   * - 3
     - Stage 1's base current through the 130 kohm low-pass resistor is a systematic offset of
       0.6 to 2.3 fC.
     - blocks offset_trimmed at slow
     - a matched 130 kohm series resistor on the direct input, bypassed by 10 pF (a copy of the
       low-pass capacitor, so that both bases also settle alike); since the offset servo holds the
       shaper's output, the direct input has no series resistor, and the servo nulls the copy's
       0.5 to 6 mV with the rest of the shaper's offset (design notes, Capacitor area)
     - offset bench, every corner, 16 samples
     - in the first cut the untrimmed offset reached 2.4 to 3.6 fC with mismatch, set by the kit's
       npn mismatch (rows S1 and T1 to T5 for the redesign); with the servo the worst of 64 samples
       is 0.113 fC before trim and 0.057 fC after it, at slow (signoff run in .ci/run on a5a60fd);
       without the series resistor the worst of 4 samples at tt and slow is 0.056 fC before trim
       and 0.051 fC after it (offset bench, extracted core, on 00b39c0)
   * - 4
     - Stage 1's tail has no headroom at fast.
     - gain margin at fast
     - stage 1 runs Nx = 4 at 15 uA a side, 11 times below the input transistor's current
       density, on a W/L = 240 tail near weak inversion
     - pulse bench at fast prints tail_vds_mv
     - 92 mV at fast, gain 57.0 mV/fC (pulse bench in .ci/run on a5a60fd, extracted core)
   * - 5
     - The plan took beta = 650; the model gives more, so the optimum code moves.
     - hygiene, 1.5 % ENC
     - the default code comes from the model's beta at the bias, 790 (make tables), so
       Ic,opt = 424 uA and the default BIAS code is 26
     - make noise-bias at the four corners, codes 14 to 30 in steps of 4, extracted core
     - lowest ENC at code 26 or 30 at tt (751.5 e both), 18 at slow (941 e against 969 e at 26),
       26 at cold (708 e) and 30 at fast (611 e against 623 e at 26); code 26 is within 3 % of
       the best code run at every corner (make noise-bias on c15e711)
   * - 6
     - The 1:8 bias mirror adds about 800 e unfiltered.
     - loses the stretch row
     - the load's gate is filtered by 1 Mohm and 4 pF (40 kHz), bypassed during reset
     - noise bench, every corner, largest contributions printed
     - 752 e at tt and 969 e at slow; the mirror is not among the six largest contributors
       (noise bench in .ci/run on a5a60fd, extracted core)
   * - 7
     - A PTAT trim current makes the step follow kT/q, 0.075 to 0.124 fC.
     - margin on offset_trimmed
     - ZTC trim current (dVbe/R plus Vbe/R), and a thresh_amp gm set by resistors
     - offset bench prints lsb_fc at every corner
     - 0.086 to 0.125 fC over the 64 samples (offset bench in .ci/run on a5a60fd)
   * - 8
     - At a 1 fC threshold the undegenerated thresh_amp pairs lose gm, so the trim residual grows
       2.4 to 3.2 times at the threshold in use.
     - misses 0.1 fC in use
     - both pairs degenerated between the emitters, one source per emitter (first cut, npn pairs,
       2 x 9.8 kohm, gm within 4 % to 100 mV at cold); kept in the HV NMOS pairs of the redesign,
       2 x 6.3 kohm between the sources, gm within 7 % to 100 mV
     - offset bench prints residual_1fc_fc
     - worst of 16 samples 0.049 to 0.059 fC at 1 fC against 0.045 to 0.057 fC at zero charge over
       the corners (offset bench in .ci/run on a5a60fd)
   * - 9
     - Noise spreads the majority decisions by about 0.27 ENC.
     - yield on 0.1 fC in use
     - 32 clocks kept; the ZTC step removes the growth at slow
     - the model's calibration runs with transient noise
     - 156 calibrations at each corner's card, offsets drawn with sigma 0.035 fC plus six across
       the range: residual sigma 0.037 fC and none above 0.1 fC at tt (752 e), 0.046 fC and 2 of
       156 (1.3 %) above 0.1 fC at slow (969 e), worst 0.126 fC (make model-runs on 66d5c0f, the
       same on c15e711)
   * - 10
     - At slow the csa level Vbe + Ib Rf leaves the load in triode at the top codes.
     - limits the bias range at slow
     - Rf = 220 kohm
     - make noise-bias at slow records the load's Vsd and saturation voltage
     - saturated at every code up to 31 by the model's saturation voltage (324 mV against 246 mV at
       code 31); against the plan's Vov + 50 mV rule code 31 is 5 mV short
   * - R1
     - Releasing reset steps the csa output by Ib Rf, and the low-passed copy is still catching up
       through the whole calibration.
     - blocks offset_calibrated
     - the Rf switch follows SETTLE_N, which is released at least 1 ms before RST_N, so the
       step and the copy's catching up are over before the search starts
     - channel bench, every corner
     - met at every corner, as row 1
   * - R2
     - The full calibration runs on a channel with no offset, so a search that does nothing passes.
       The directions of TRIM and HALF were not stated.
     - a broken search can pass
     - directions stated in the README; channel calibrations with the column threshold held at a
       known offset during the search
     - rows calibration_offset_cold (+0.35 and -0.35 fC) and calibration_offset_slow (+0.15 fC),
       whole channel with the logic through d_cosim, extracted core
     - +0.35 fC ends 0.009 fC from the offset (code 4.5), -0.35 fC ends 0.046 fC from it (code
       11.5), both at cold; +0.15 fC at slow ends 0.016 fC from it (code 6.5); codes move the right
       way (signoff run in .ci/run on a5a60fd)
   * - R3
     - The load-gate filter (3.2 us or more) cannot settle within the 2 us start-up.
     - blocks startup
     - an NMOS switch, driven through a local inverter from SETTLE_N, bypasses the filter resistor
       while SETTLE_N is low
     - startup bench, every corner; a calibration from a supply ramp with the shortest timing the
       README permits (make ramp)
     - at cold, calibration done in 4.14 us, final code 7.5, 0.023 fC left, shaper output 0.1 mV
       from its rest at the release of RST_N (make ramp CORNER=cold on a5a60fd, 7.5 min); start-up
       0.82 to 1.67 us over the corners (.ci/run on a5a60fd)
   * - S1
     - An HV NMOS stage 1 pair large enough to match loads the csa output with its gate, and its
       drain swing pulls the low-passed copy along, so its offset gain rises to about 29.
     - blocks offset_trimmed
     - the shaper keeps its npn pairs, and a servo with a 1600 um2 HV NMOS input pair holds the
       shaper's DC output at its own offset
     - offset bench, 16 samples at every corner; the offset budget in the design notes, from runs
       with mismatch on one block alone
     - untrimmed sigma 0.032 to 0.041 fC, worst of 64 samples 0.113 fC (slow); after the search
       worst 0.057 fC (.ci/run on a5a60fd); the budget's largest sources are the thresh_amp and the
       discriminator (1.5 mV each at their inputs, tt)
   * - S2
     - Large gates on the csa output slow its rise, so Tp at cold passes 32 ns.
     - blocks peaking_time
     - no new gate on the csa output; the servo senses the shaper output through 1 Mohm
     - pulse bench, every corner, extracted core
     - Tp 23.9, 28.0, 28.5 and 19.8 ns at tt, slow, cold and fast (.ci/run on a5a60fd)
   * - S3
     - SETTLE_N releases the Rf short and the copy's tie at once, and 11 us later the shaper output is
       still 4.9 to 6.0 mV off, about 0.13 fC in the MSB decision.
     - breaks offset_calibrated in use
     - RST_N at least 1 ms after SETTLE_N (README)
     - row release_settle, slow and cold, 16 mismatch samples; the R2 rows
     - worst 0.00015 mV off 1 ms after SETTLE_N (limit 0.52 mV), settled within 0.18 to 0.37 ms,
       32 samples at slow and cold (.ci/run on a5a60fd); the R2 rows met
   * - S4
     - An HV NMOS stage 1 pair adds 173 to 214 e, which loses the stretch ENC at slow.
     - loses enc_stretch
     - npn stage 1 kept; the servo's correction stage, the only part that reaches the signal path
       unfiltered, is printed by the noise bench
     - noise bench, every corner, extracted core
     - ENC 752, 969, 708 and 623 e at tt, slow, cold and fast; the servo's share 56, 62, 53 and
       52 e in quadrature (.ci/run on a5a60fd)
   * - S5
     - The HV NMOS pair's Vgs with body effect leaves its tail 0.13 V while SETTLE_N is low.
     - headroom
     - npn stage 1 kept; the thresh_amp's HV NMOS pairs are sized with the body effect (W/L 64, Vgs
       0.69 to 0.78 V)
     - pulse bench prints stage 1's tail; thresh_amp source nodes from scratch operating points; the
       crossings
     - stage 1 tail 92 to 383 mV over the corners; the thresh_amp sources keep 0.24 V or more
       (cold, threshold pair), 0.30 V or more at the fast, hot, low-supply crossing
   * - T1
     - With a fast-then-slow servo, stage 1's imbalance changes when the settle ties open and the
       servo trims 0.09 to 0.39 fC of that step into the search.
     - breaks offset_calibrated in use
     - one slow mode (time constant 60 to 70 us), correction at stage 2's inputs only, RST_N 1 ms
       after SETTLE_N
     - row release_settle; rows servo_time_constant and servo_stability at every corner
     - release_settle met (row S3); time constant 60 to 70 us and phase margin 75 to 76 deg at
       the four corners (.ci/run on a5a60fd)
   * - T2
     - A 400 um2 thresh_amp pair adds 1.2 pF to each shaper output, so Tp moves to 29 to 33 ns at tt.
     - blocks gain and peaking_time
     - pairs of 100 um2 a device (0.17 pF a side); stage 2's cmim reduced from 1.05 pF to 0.69 pF,
       which also takes up the drawn wiring (now a 0.71 pF HV NMOS capacitor)
     - pulse bench, every corner, extracted core; the model bench
     - gain 48.8 to 57.0 mV/fC and Tp 19.8 to 28.5 ns over the corners, 23.9 ns at tt (.ci/run
       on a5a60fd); the model, fed by the shaper loaded by the thresh_amp, is within 0.23 to 0.71 %
       of the pulse gain (model bench at each corner on 0a1c187)
   * - T3
     - A fast servo mode starting from a railed integrator settles in up to 6.2 us, against the 2 us
       start-up row.
     - blocks startup
     - no fast mode; while SETTLE_N is low the servo's correction currents are off and its integrator
       is tied to its reference, so start-up sees the first cut's front end
     - startup bench, every corner; row startup_fast_hot; row release_settle
     - start-up 1.08, 1.39, 1.67 and 0.82 us at tt, slow, cold and fast, 0.70 us at the fast,
       hot, low-supply crossing (.ci/run on a5a60fd); release_settle met
   * - T4
     - The servo integrates a large hit after stage 2 has clipped, which leaves a baseline tail.
     - threshold shift in use
     - a loop of 60 to 70 us
     - model runs of the tail after 40 fC and 100 fC hits and of the shift against the hit rate
     - 10 us after a 40 fC hit the baseline is 0.82 mV off (0.015 fC), after 100 fC 3.1 mV
       (0.057 fC); 4 fC hits move it by -0.032 fC at 400 kHz and -0.18 fC at 1 MHz, a third of the
       plan's estimate at 400 kHz (make model-runs on 66d5c0f and c15e711, tt card)
   * - T5
     - The correction stage's noise reaches stage 2 unfiltered (37 e for one PMOS source), and a PTAT
       correction current covers only about 4 sigma of the offset at fast and cold.
     - margin on enc_stretch, yield
     - the correction pair's degeneration and the stage 2 input resistance are both rppd, with
       low-noise tails 0.2 V above threshold; the servo's share is printed
     - noise bench (servo_enc_e); a scratch run of DC currents into the shaper output
     - servo share 52 to 62 e, under 0.7 % of the noise power (.ci/run on a5a60fd); the scratch
       run of DC currents is recorded in the design notes (servo range)

Fourth review: the column plan
------------------------------
The plan's next step (a cmim budget a channel, every block drawn into a tile, a column of tiles on one
threshold DAC and a strip array, a polarity mode and a CI budget) was reviewed before it was built,
with hand analysis and single-device and device-pair runs; C6 was found by a run on the channel. C2,
C3, C4 and C6 have their runs with the capacitor budget and the thresh_amp's readiness; C1 and C5 are
runs of the column, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 14 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - C1
     - The column's uniformity aim, a fifth of the noise (0.024 fC at tt, 0.031 fC at slow), is
       below what the trim reaches: the half step's remainder (0.029 fC), a 2.7 % gain spread at
       1 fC (0.027 fC) and the 32-vote majority (about 0.22 of the noise) add to about 0.05 fC. A
       thresh_amp gain lowered with the same trim currents would also grow the step.
     - the column's main figure
     - aim 0.05 fC rms at every corner, with the fifth of the noise printed against it; the trim
       currents scale with the thresh_amp's gain
     - offset bench and pulse bench with mismatch samples, combined at 1 fC; the model's 128-channel
       run with noise in the calibration
     - the trim_dac's reference went from 20 to 25 fingers with the thresh_amp's gain of 2.3, so the
       step stays near 0.1 fC: 0.090 to 0.114 fC at tt and 0.099 to 0.130 fC at slow over 16 samples
       (offset bench, CI run on caedd3a); the uniformity runs belong to the column and are not run yet
   * - C2
     - A hit that steers the signal pair fully leaves a drain node with only the threshold device's
       current, below the drain bleed, so the cascode cuts off, the node jumps by about 0.5 V and
       the threshold device's gate-drain capacitance puts 13 to 14 fC on the shared threshold line.
     - breaks the threshold line's stillness in the column
     - one drain bleed finger of 1.25 uA, below the smallest drain-node current; the load's current
       taken by output bleeds, which cannot cut a cascode off; MOS decoupling on VTHP and VTHN in
       every tile (with the tile)
     - row thresh_amp_bleed: the thresh_amp alone, thresholds 0 to 255 mV, a signal of either sign
       past full steering; the column bench's lines during a 20 fC hit (with the column)
     - smallest drain-node current 3.18 uA against a bleed of 1.14 uA at cold, 3.19 against 1.05 uA
       at slow, margins 2.04 to 2.67 uA over the four corners (thresh_amp_decision bench, CI run on caedd3a);
       the line movement is a run of the column, not made yet
   * - C3
     - With the DAC's common mode fixed at 1.0 V, code 255 leaves the threshold device's sink 0.13 V
       at cold, and at slow the shaper's own 0.945 V does the same to the signal pair; the lost tail
       current moves the decision by 3 to 9 mV (0.05 to 0.17 fC).
     - breaks the response curve's linearity
     - the threshold lines' common mode at the shaper output's own (0.97 to 1.23 V over the
       corners), pairs degenerated by 2 x 9.4 kohm so that they steer at most 75 % at 255 mV, a
       ZTC bias; the DAC's replica of that common mode comes with the DAC
     - row thresh_amp_decision (cold and slow; tt and fast printed): the thresh_amp alone,
       thresholds 0 to 255 mV at the corner's common mode; the response curve at five codes and the
       DAC's linearity rows (with the column)
     - decision error 0.43 mV at cold and 0.63 mV at slow (0.33 and 0.25 mV at tt and fast), within
       1 mV; the sinks keep at least 0.153 V (cold), losing at most 0.58 % of their current; gain
       at least 2.13, and 1.48 at code 255 (CI run on caedd3a)
   * - C4
     - 120 core-minutes is an hour on a 2-core machine, twice the specification's 30-minute aim, and
       the benches other than the offset bench already took 57.
     - misses the CI aim on a small machine
     - 120 core-minutes as the limit and 60 as the aim; the offset bench cut at least fourfold
     - every bench's CPU time from the final CI run, in the design notes (CI time)
     - 266.5 core-minutes of benches in the CI run on caedd3a, 430.6 on d9efebe; the offset bench
       138.7 of them, cut about 2.4 times in iterations, short of fourfold; both stand in
       signoff/pending (design notes, CI time)
   * - C5
     - Each neighbour's series noise reaches the strip through its 5.05 pF of interstrip
       capacitance, raising the series terms by 12 %: about 800 e at tt and 1040 e at slow on the
       array, and the 20 fC crosstalk case sits 1.8 sigma below a 1 fC threshold at slow, not 2.2.
     - the column's noise and crosstalk margin overstated
     - the ENC row stays at 13 pF to ground; the column's ENC on the array is its own printed
       figure
     - .noise on the three-strip array at tt and slow (with the column)
     - not run yet; the strip array comes with the column
   * - C6
     - A 10 mV step of AVDD with a 1 ns edge and no charge gives a shaped pulse of 0.74 fC at tt,
       1.0 fC at slow and 0.68 fC at fast, of the sign that fires for a falling step, through the
       csa output's capacitance to AVDD; on a shared supply it fires every channel at a 1 fC
       threshold.
     - breaks the column in use
     - at most 0.38 fC for a step of either sign at every corner: the load-gate filter's capacitor
       is an HV PMOS to AVDD and its resistor lies in the AVDD well, so the load's gate follows
       AVDD, and 35 fF of cmim from AVDD to IN cancels the rest of the coupling
     - row supply_step, every corner, steps of +10 and -10 mV
     - worst 0.238 fC (slow, falling step); 0.135 and 0.074 fC at tt, 0.138 and 0.238 fC at slow,
       0.143 and 0.077 fC at cold, 0.144 and 0.064 fC at fast for rising and falling steps
       (CI run on caedd3a)
