# THUMP channel datasheet

Made by `make datasheet`, not by hand. Every figure is taken from the sign-off run in build/signoff/thump (verdict PASS), from `make noise-bias` and `make power-blocks`, or from the model's runs, as each section says.

## The channel

THUMP is one binary readout channel for a silicon microstrip tracker on IHP SG13G2. The charge of one strip is integrated by a bipolar charge amplifier, shaped by a differential CR-RC filter with an offset servo, compared with a threshold shared by a column of channels, and turned into one hit bit on the 1.2 V logic supply. At start-up a successive-approximation search in the logic trims the channel's zero-charge threshold with a 4-bit current DAC. The input transistor runs at the collector current that minimises the ENC for CR-RC shaping, set by the BIAS pins.

## Pins

The pins as the README's Ports section gives them.

| Port | Kind | Description |
|---|---|---|
| IN | analog | strip input, the base of the input transistor. Positive charge moves the csa output down and the shaper output SHP - SHN up. |
| CAL | analog | test step into the 100 fF calibration capacitor, 10 mV a fC |
| VTHP, VTHN | analog | threshold as a differential voltage at the shaper output, common mode 1.0 V |
| BIAS[4:0] | static, 1.2 V | input transistor current, Ic = (code + 1) x 16 uA PTAT; default 26 |
| CLK | 1.2 V | 40 MHz clock of the calibration logic |
| SETTLE_N | 1.2 V | active low; shorts Rf, bypasses the load-gate filter, ties the shaper's low-passed copy to the csa output and holds the offset servo at zero correction. Release it at least 1 ms before RST_N. |
| RST_N | 1.2 V | active-low reset of the calibration logic; calibration starts at its release |
| TRIM[3:0], HALF | 1.2 V | from the logic. Each TRIM LSB raises the zero-charge threshold by one step (0.1 fC); HALF high raises it by half a step against HALF low. |
| HIT | 1.2 V | high while the shaper output is above the threshold; drives one standard-cell input |
| DONE | 1.2 V | calibration finished, TRIM and HALF held for read-back |
| SHP, SHN | analog | shaper output, for test; not loaded in use |
| AVDD, DVDD, VSS | supply | 1.5 V +-5 %, 1.2 V +-10 %, common ground |

## Operation

Hold SETTLE_N and RST_N low while the supplies come up, and keep SETTLE_N low for at least 2 us after both supplies are within their range. Then release SETTLE_N, and release RST_N at least 1 ms later. In that millisecond the csa output steps by Ib Rf and the low-passed copy of it follows (1.3 us), the load-gate filter resettles (16 us), the offset servo removes the channel's offset with its time constant of 72 to 88 us, and the strip's coupling capacitor relaxes through its bias resistor (3 x 300 us after power-up). After reset the logic waits 16 clocks, then decides one trim bit every 37 clocks from the MSB with the input quiet and the threshold at zero (a bit stays set while HIT is high in more than 16 of 32 clocks), flips HALF high and raises DONE 166 clocks after the release, 4.15 us at 40 MHz. A calibration can be repeated at any time by pulsing RST_N alone.

## Specification rows

The result at each corner of the specification's rows. A sampled row gives the worst of its fixed-seed mismatch samples at that corner. Status is the sign-off run's own.

| Row | Limit | tt | slow | cold | fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
| gain | 40 to 65 mV/fC | 55.3 | 51.9 | 51.3 | 54.7 | extracted | met |
| peaking_time | 18 to 32 ns | 24.0 | 27.0 | 27.6 | 20.8 | extracted | met |
| enc | at most 1500 e rms | 750 | 958 | 705 | 616 | extracted | met |
| enc_stretch | at most 1000 e rms (stretch) | 750 | 958 | 705 | 616 | extracted | stretch, gates nothing |
| timewalk | at most 18 ns | 12.7 | 12.9 | 12.3 | 13.2 | extracted | met |
| csa_stability, cdet=1p | at least 45 deg | 76.2 | 74.1 | 75.6 | 77.9 | extracted | met |
| csa_stability, cdet=13p | at least 45 deg | 88.9 | 87.6 | 88.7 | 89.6 | extracted | met |
| servo_stability | at least 45 deg | 78.2 | 76.3 | 77.6 | 78.6 | extracted | met |
| startup | at most 2 us | 0.999 | 1.21 | 1.45 | 0.805 | extracted | met |
| offset_trimmed | at most 0.1 fC | 0.0522 (worst of 16) | 0.0601 (worst of 16) | 0.0594 (worst of 16) | 0.0510 (worst of 16) | extracted | met |
| offset_untrimmed | at most 0.2 fC (stretch) | 0.0800 (worst of 16) | 0.0915 (worst of 16) | 0.0784 (worst of 16) | 0.0747 (worst of 16) | extracted | stretch, gates nothing |
| function_typical | at most 0 | 0 |  |  |  | extracted | met |
| function | at most 0 | 0 | 0 | 0 | 0 | extracted | met |
| calibration_time | at most 5 us | 4.14 | 4.14 | 4.14 | 4.14 | extracted | met |
| offset_calibrated | at most 0.1 fC | 0.0146 | 0.0203 | 0.0143 | 0.0118 | extracted | met |
| power | at most 1.5 mW | 1.08 |  |  |  | extracted | met |
| model_agreement | at most 5 % | 0.351 | 0.211 | 0.410 | 3.76 | model | met |
| logic_bench | at most 0 | 0 |  |  |  | logic | met |
| logic_reset | at most 0 | 0 |  |  |  | logic | met |
| setup_slack | at least 0 ns | 18.3 |  |  |  | logic | met |
| hold_slack | at least 0 ns | 0.104 |  |  |  | logic | met |
| route_violations | at most 0 | 0 |  |  |  | logic | met |

## The project's own rows

| Row | Limit | tt | slow | cold | fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
| calibration_offset_cold, offset_fc=0.35 | at most 0.1 fC |  |  | 0.0252 |  | extracted | met |
| calibration_offset_cold, offset_fc=-0.35 | at most 0.1 fC |  |  | 0.0255 |  | extracted | met |
| calibration_offset_slow, offset_fc=0.15 | at most 0.1 fC |  | 0.00980 |  |  | extracted | met |
| release_settle | at most 0.52 mV |  | 0.00016 (worst of 16) | 0.00012 (worst of 16) |  | extracted | met |
| thresh_amp_decision | at most 1 mV |  | 0.632 | 0.427 |  | schematic | met |
| thresh_amp_bleed | at least 0 uA | 2.34 | 2.14 | 2.04 | 2.67 | schematic | met |
| servo_time_constant | at least 50 us | 79.8 | 72.0 | 87.7 | 78.4 | extracted | met |
| supply_step, step_mv=10 | at most 0.38 fC | 0.135 | 0.138 | 0.143 | 0.144 | extracted | met |
| supply_step, step_mv=-10 | at most 0.38 fC | 0.0736 | 0.238 | 0.0766 | 0.0644 | extracted | met |
| startup_fast_hot, temp=70 vdd=1.425 | at most 2 us |  |  |  | 0.691 | extracted | met |
| core_gain (core run) | 40 to 65 mV/fC | 58.9 | 54.8 | 54.4 | 58.4 | extracted | met |

The core run (`signoff run signoff/core.toml`, verdict PASS) simulates its core_gain bench with extracted csa, sg13g2_buf_1 and shaper.

## Provenance

The datasheet was made at commit 18e832e, with a clean tree. The run records no commit of its own. Every source file that the run lists as an input has the same content in this tree, so the run matches this commit's circuits and benches. The built inputs (build/layout/csa.gds, build/layout/shaper.gds, build/rtl/calibration.vvp) are not compared, since a rebuild changes their bytes. The run's specification check took 2084 s.

Each bench's netlists are read from the run's cells.spice, not from the netlist column of values.csv, which reads 'schematic' for 226 values whose bench ran with extracted cells. In this run csa and shaper are simulated from Magic extraction, and bias_dac, bias_ref, discriminator, servo, sg13g2_buf_1, thresh_amp, trim_dac from their schematics. A row marked "extracted" ran with the extracted cells and the other blocks' schematics, one marked "schematic" with schematics alone, one marked "model" on the Verilog-A model, and one marked "logic" on the calibration logic in Icarus or the OpenROAD flow.

## Power

Power at tt from the power bench, the analog part from a 2 us transient and the logic from the synthesised netlist with OpenSTA (post script). The power bench splits power by supply, and the table after it by block.

| Part | Power (mW) | Source |
|---|---|---|
| AVDD, every analog block | 0.988 | power bench, transient |
| DVDD in the transient, the discriminator's output stage and the bench's standard cells | 0.023 | power bench, transient |
| calibration logic, one calibration | 0.069 | OpenSTA, typical Liberty |
| total | 1.079 | power bench and its post script |

### Power by block

DC power at the power bench's operating point (no charge, TRIM 8, HALF high, BIAS 26) from the power_blocks bench (`make power-blocks`), which gives each block of the channel its own supply branch. A current is counted in the block whose supply pin it enters. The bias_dac and trim_dac sink their currents from the csa and from the thresh_amp's loads, so those blocks carry them and the two DACs show about zero.

| Block | Supply | tt (uW) | slow (uW) | cold (uW) | fast (uW) |
|---|---|---|---|---|---|
| bias_ref | AVDD | 46.2 | 44.9 | 33.6 | 46.3 |
| bias_dac | AVDD | 0.0 | 0.0 | 0.0 | 0.0 |
| csa | AVDD | 722.6 | 699.8 | 514.2 | 716.7 |
| shaper | AVDD | 99.3 | 98.8 | 69.9 | 96.2 |
| servo | AVDD | 5.8 | 5.4 | 4.1 | 6.2 |
| thresh_amp | AVDD | 70.5 | 57.1 | 61.4 | 87.7 |
| trim_dac | AVDD | 0.0 | 0.0 | 0.0 | 0.0 |
| trim_dac | DVDD | 0.0 | 0.0 | 0.0 | 0.0 |
| discriminator | AVDD | 43.2 | 41.4 | 30.0 | 43.2 |
| discriminator | DVDD | 22.9 | 19.6 | 14.8 | 25.0 |
| total |  | 1010.5 | 967.0 | 727.9 | 1021.3 |

## Curves

### Pulse shape

The differential shaper output for 1 fC at each corner, from the pulse bench of the sign-off run (extracted csa and shaper, other cells from schematics).

![pulse](datasheet_pulse.png)

### ENC against detector capacitance

The noise bench at BIAS code 26 through `make noise-bias` (extracted csa and shaper, other cells from schematics). Like the model runs, the sweep records no commit of its own.

![ENC against detector capacitance](datasheet_enc_cdet.png)

### ENC against the BIAS code

The noise bench at 13 pF through `make noise-bias` (extracted csa and shaper, other cells from schematics). The best code is the lowest ENC among the codes run, so it is known to the spacing of those codes.

| Corner | Best code | ENC at the best code (e rms) | ENC at code 26 (e rms) |
|---|---|---|---|
| tt | 30 | 750 | 750 |
| slow | 18 | 937 | 958 |
| cold | 26 | 706 | 706 |
| fast | 30 | 605 | 616 |

![ENC against the BIAS code](datasheet_enc_bias.png)

### Threshold against the trim code

The threshold (VTHP - VTHN, in fC of the sample's own gain) at which HIT falls with no charge, for each mismatch sample of the offset bench in the sign-off run. The lines join TRIM codes 0, 8 and 15 with HALF low, the codes that the bench sweeps, and the dot is the code that the search's rule picks, with HALF high. The black line is the nominal circuit at every code with HALF low, from the model bench's DC scan in the same run, in fC of the pulse bench's gain at that corner. The trip falls by one trim step a code, so the channel's zero-charge threshold rises by the same step (offset bench: extracted csa and shaper, other cells from schematics; model bench: extracted csa and shaper, other cells from schematics).

![threshold against trim code](datasheet_trim.png)

### Timewalk against charge

HIT delay after the injection edge at a 1 fC threshold, from the timewalk bench of the sign-off run (extracted csa and shaper, other cells from schematics). The timewalk row is the delay at 1.25 fC less the delay at 10 fC.

| Charge (fC) | tt | slow | cold | fast |
|---|---|---|---|---|
| 1.25 | 22.6 | 23.4 | 23.4 | 22.6 |
| 1.5 | 19.2 | 20.3 | 20.4 | 18.5 |
| 2 | 16.1 | 17.2 | 17.4 | 15.2 |
| 3 | 13.4 | 14.4 | 14.8 | 12.6 |
| 5 | 11.4 | 12.2 | 12.7 | 10.8 |
| 10 | 9.8 | 10.5 | 11.2 | 9.4 |

![timewalk](datasheet_timewalk.png)

## Model runs

From `make scurve SEEDS=200` and `make model-runs`, read from build/scurve and build/model_runs when the datasheet is made. Those runs record no commit of their own. Their cards come from the model bench at tt and slow (`build/model_card_CORNER.sp`).

Every figure here comes from the channel's behavioural model (model/thump.va, compiled by OpenVAF) in ngspice, with the parameters of one model card, not from transistors. The model's gain at the shaper output is 55.08 mV/fC and the card's ENC is 750 e. The transient noise is a seeded uniform trrandom source at the model's noise port (ahead of the shaper), held for 1.0 ns a value and sized from the model's response to one held value, so that the output rms equals the ENC times the gain per electron.

### Noise sizing (model)

| Quantity | Value |
|---|---|
| wanted output rms (mV) | 6.619 |
| source std (mV) | 0.7502 |
| output rms in a long run without charge (mV) | 6.631 |
| output excess kurtosis | -0.085 |

### S-curves (model)

The scans have 39 threshold points of 200 seeds each, with the charge injected by a 1 ns edge through 100 fF and 13 pF from the input to ground. A hit is HIT above half the logic supply within 60 ns of the edge. The fit is a binomial maximum-likelihood error function. The discriminator takes the highest point of signal and noise in that window, so the 50 % point sits above the charge and the width below the ENC, and more so at small charges, whose peak is flatter against the noise.

| Charge (fC) | 50 % point (fC) | Width (fC) | ENC (fC) | Width / ENC | Result |
|---|---|---|---|---|---|
| 0.5 | 0.5793 ± 0.0039 | 0.0923 ± 0.0036 | 0.1202 | 0.768 | miss: width off the ENC by more than 10% |
| 1 | 1.0433 ± 0.0041 | 0.1035 ± 0.0038 | 0.1202 | 0.861 | miss: width off the ENC by more than 10% |
| 2 | 2.0007 ± 0.0042 | 0.1065 ± 0.0038 | 0.1202 | 0.886 | miss: width off the ENC by more than 10% |

![s-curves](datasheet_scurve.png)

### Calibration with noise (model)

One calibration a process, the logic in Icarus through d_cosim, the clock at 40 MHz with 1 ns edges and reset released at 0.5 us. The offsets are drawn with a fixed seed around zero, with a few across the trim range. The residual is the zero-charge threshold after DONE, from the final code, the offset and the trim step; threshold ramps with the noise switched off give the same figure to 0.01 fC in every run that passed. The decision spread is the residual's spread against a search without noise.

| Card | ENC (e) | Channels | Residual sigma (fC) | Decision spread (fC) | Mean (fC) | Worst (fC) | Above 0.1 fC | Failed runs |
|---|---|---|---|---|---|---|---|---|
| tt | 750 | 156 | 0.0385 | 0.0437 | +0.0067 | +0.089 | 0 (0.0 %) | 0 |
| slow | 958 | 156 | 0.0461 | 0.0528 | +0.0080 | +0.127 | 2 (1.3 %) | 0 |

![residuals](datasheet_residuals.png)

### Strip relaxation after power-up (model)

The strip is 13 pF to ground and 200 pF to the implant, which starts at the input's DC level and relaxes through 1.5 MOhm (300 us) with 0.5 nA of leakage. The model has no SETTLE_N, so its time zero is both power-up and the settle release. The clock starts 0.5 us before the reset release, noise is on during the calibration only, and threshold ramps find the zero-charge threshold right after DONE and again at 3 ms.

| Reset release (us) | Baseline before it (mV) | Code | Threshold after DONE (fC) | Threshold at 3 ms (fC) | Moved (fC) | Result |
|---|---|---|---|---|---|---|
| 20 | +24.036 | 11.5 | +0.0320 | -0.3677 | -0.3997 | pass |
| 50 | +15.802 | 10.5 | -0.0080 | -0.2686 | -0.2606 | pass |
| 100 | +7.361 | 9.5 | -0.0514 | -0.1697 | -0.1182 | pass |
| 200 | +1.043 | 7.5 | +0.0413 | +0.0251 | -0.0163 | pass |
| 1000 | -0.101 | 7.5 | +0.0237 | +0.0251 | +0.0013 | pass |

### Baseline against the hit rate (model)

Periodic 4 fC hits as 1 ns current pulses into the input for 400 us; the baseline is the shaper output 20 ns before each of the last hits, against the same instants without hits. A negative shift raises the effective threshold.

| Rate (kHz) | Shift (mV) | Shift (fC) | Result |
|---|---|---|---|
| 50 | +0.021 | +0.0004 | pass |
| 100 | +0.032 | +0.0006 | pass |
| 200 | -0.191 | -0.0035 | pass |
| 400 | -1.914 | -0.0348 | pass |
| 700 | -5.779 | -0.1049 | pass |
| 1000 | -10.080 | -0.1830 | pass |

![shift against rate](datasheet_rate.png)

### Tail after a large hit (model)

One hit as a 1 ns current pulse; the offset is the shaper output against its value just before the hit.

| Charge (fC) | Peak (mV) | 10 us after, mV (fC) | 50 us after, mV (fC) | Result |
|---|---|---|---|---|
| 40 | 701 | +0.618 (+0.0112) | +0.493 (+0.0090) | pass |
| 100 | 704 | +2.373 (+0.0431) | +1.779 (+0.0323) | pass |

![tail](datasheet_tail.png)

### Run times (model)

Single-threaded ngspice, at most two processes at a time.

| Run | Simulations | Wall time (s) | Workers |
|---|---|---|---|
| sizing | 3 | 23 | 1 |
| scurve | 7800 | 80 | 2 |
| majority | 156 | 337 | 2 |
| strip | 5 | 57 | 2 |
| rate | 12 | 6 | 2 |
| tail | 2 | 1 | 2 |
| majority, slow card | 156 | 321 | 2 |

### Layouts

The drawn core, csa and shaper, from layout/core.py.

![csa layout](csa_layout.png)

![shaper layout](shaper_layout.png)

## Open items

The rows and parts still open, as the project's pending list gives them when the datasheet is made.

| Item | Reason |
|---|---|
| scurve_width | the model's s-curves are 0.77, 0.86 and 0.89 of the ENC wide at 0.5, 1 and 2 fC (make scurve SEEDS=200 at tt on caedd3a, run by make datasheet after the CI run; 0.76, 0.85 and 0.88 on 66d5c0f and c15e711), outside the 10 % that the comparison allows; the discriminator fires on the highest point of signal plus noise in its window, which narrows the curve, most at small charges |
| offset_bench_cpu | the offset bench's cut is 2.4 times fewer Newton iterations (60,189 against 25,398 on one cold sample, d1e3186's circuits, 328 s against 99 s of CPU beside other runs), short of the fourfold cut asked for; four attempts are recorded in the design notes (Offset bench time): KLU (failed operating points), solver options, coarse-then-fine sweeps, and the trips in one resumed transient (2.35 times fewer iterations again on fast sample 1 with the same figures within 0.002 fC, but 11 of 12 runs stopped with 'timestep too small' on resuming) |
| ci_time | the benches of a whole CI run took 266.5 core-minutes in the clean-clone run of caedd3a (273 of user time, 38 min on 8 cores), against the 120 allowed and 430.6 on d9efebe; the offset bench took 138.7 of them; the cuts tried are in the design notes (CI time, Offset bench time, Model bench time, Channel and start-up bench time, Solver time of the drawn filter capacitor) |
