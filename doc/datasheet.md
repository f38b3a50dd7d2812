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

Hold SETTLE_N and RST_N low while the supplies come up, and keep SETTLE_N low for at least 2 us after both supplies are within their range. Then release SETTLE_N, and release RST_N at least 1 ms later. In that millisecond the csa output steps by Ib Rf and the low-passed copy of it follows (1.3 us), the load-gate filter resettles (4 us), the offset servo removes the channel's offset with its time constant of 60 to 70 us, and the strip's coupling capacitor relaxes through its bias resistor (3 x 300 us after power-up). After reset the logic waits 16 clocks, then decides one trim bit every 37 clocks from the MSB with the input quiet and the threshold at zero (a bit stays set while HIT is high in more than 16 of 32 clocks), flips HALF high and raises DONE 166 clocks after the release, 4.15 us at 40 MHz. A calibration can be repeated at any time by pulsing RST_N alone.

## Specification rows

The result at each corner of the specification's rows. A sampled row gives the worst of its fixed-seed mismatch samples at that corner. Status is the sign-off run's own.

| Row | Limit | tt | slow | cold | fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
| gain | 40 to 65 mV/fC | 54.6 | 48.8 | 48.9 | 57.0 | extracted | met |
| peaking_time | 18 to 32 ns | 23.9 | 28.0 | 28.5 | 19.8 | extracted | met |
| enc | at most 1500 e rms | 752 | 969 | 708 | 623 | extracted | met |
| enc_stretch | at most 1000 e rms (stretch) | 752 | 969 | 708 | 623 | extracted | stretch, gates nothing |
| timewalk | at most 18 ns | 12.1 | 12.6 | 12.1 | 12.0 | extracted | met |
| csa_stability, cdet=1p | at least 45 deg | 76.7 | 74.1 | 76.4 | 78.6 | extracted | met |
| csa_stability, cdet=13p | at least 45 deg | 88.2 | 86.6 | 88.4 | 89.2 | extracted | met |
| startup | at most 2 us | 1.08 | 1.39 | 1.67 | 0.820 | extracted | met |
| offset_trimmed | at most 0.1 fC | 0.0479 (worst of 16) | 0.0571 (worst of 16) | 0.0546 (worst of 16) | 0.0449 (worst of 16) | extracted | met |
| offset_untrimmed | at most 0.2 fC (stretch) | 0.0994 (worst of 16) | 0.113 (worst of 16) | 0.103 (worst of 16) | 0.0917 (worst of 16) | extracted | stretch, gates nothing |
| function_typical | at most 0 | 0 |  |  |  | extracted | met |
| function | at most 0 | 0 | 0 | 0 | 0 | extracted | met |
| calibration_time | at most 5 us | 4.14 | 4.14 | 4.14 | 4.14 | extracted | met |
| offset_calibrated | at most 0.1 fC | 0.0136 | 0.0174 | 0.0143 | 0.0120 | extracted | met |
| power | at most 1.5 mW | 1.08 |  |  |  | extracted | met |
| model_agreement | at most 5 % | 0.233 | 0.389 | 0.613 | 0.710 | model | met |
| logic_bench | at most 0 | 0 |  |  |  | logic | met |
| logic_reset | at most 0 | 0 |  |  |  | logic | met |
| setup_slack | at least 0 ns | 18.3 |  |  |  | logic | met |
| hold_slack | at least 0 ns | 0.104 |  |  |  | logic | met |
| route_violations | at most 0 | 0 |  |  |  | logic | met |

## The project's own rows

| Row | Limit | tt | slow | cold | fast | Netlist | Status |
|---|---|---|---|---|---|---|---|
| calibration_offset_cold, offset_fc=0.35 | at most 0.1 fC |  |  | 0.00907 |  | extracted | met |
| calibration_offset_cold, offset_fc=-0.35 | at most 0.1 fC |  |  | 0.0463 |  | extracted | met |
| calibration_offset_slow, offset_fc=0.15 | at most 0.1 fC |  | 0.0165 |  |  | extracted | met |
| release_settle | at most 0.52 mV |  | 0.00014 (worst of 16) | 0.00015 (worst of 16) |  | extracted | met |
| servo_stability | at least 45 deg | 75.3 | 74.5 | 74.7 | 76.1 | extracted | met |
| servo_time_constant | at least 50 us | 61.5 | 63.6 | 70.2 | 59.9 | extracted | met |
| startup_fast_hot, temp=70 vdd=1.425 | at most 2 us |  |  |  | 0.705 | extracted | met |
| core_gain (core run) | 40 to 65 mV/fC | 58.2 | 51.9 | 51.6 | 60.8 | extracted | met |

The core run (`signoff run signoff/core.toml`, verdict PASS) simulates its core_gain bench with extracted csa, sg13g2_buf_1 and shaper.

## Provenance

The datasheet was made at commit 9fc94f6, with a clean tree. The run records no commit of its own. Every source file that the run lists as an input has the same content in this tree, so the run matches this commit's circuits and benches. The built inputs (build/layout/csa.gds, build/layout/shaper.gds, build/rtl/calibration.vvp) are not compared, since a rebuild changes their bytes. The run's specification check took 3692 s.

Each bench's netlists are read from the run's cells.spice, not from the netlist column of values.csv, which reads 'schematic' for 218 values whose bench ran with extracted cells. In this run csa and shaper are simulated from Magic extraction, and bias_dac, bias_ref, discriminator, servo, sg13g2_buf_1, thresh_amp, trim_dac from their schematics. A row marked "extracted" ran with the extracted cells and the other blocks' schematics, one marked "schematic" with schematics alone, one marked "model" on the Verilog-A model, and one marked "logic" on the calibration logic in Icarus or the OpenROAD flow.

## Power

Power at tt from the power bench, the analog part from a 2 us transient and the logic from the synthesised netlist with OpenSTA (post script). The power bench splits power by supply, and the table after it by block.

| Part | Power (mW) | Source |
|---|---|---|
| AVDD, every analog block | 0.986 | power bench, transient |
| DVDD in the transient, the discriminator's output stage and the bench's standard cells | 0.023 | power bench, transient |
| calibration logic, one calibration | 0.069 | OpenSTA, typical Liberty |
| total | 1.078 | power bench and its post script |

### Power by block

DC power at the power bench's operating point (no charge, TRIM 8, HALF high, BIAS 26) from the power_blocks bench (`make power-blocks`), which gives each block of the channel its own supply branch. A current is counted in the block whose supply pin it enters. The bias_dac and trim_dac sink their currents from the csa and from the thresh_amp's loads, so those blocks carry them and the two DACs show about zero.

| Block | Supply | tt (uW) | slow (uW) | cold (uW) | fast (uW) |
|---|---|---|---|---|---|
| bias_ref | AVDD | 43.4 | 42.5 | 31.5 | 42.9 |
| bias_dac | AVDD | 0.0 | 0.0 | 0.0 | 0.0 |
| csa | AVDD | 722.6 | 699.8 | 514.2 | 716.7 |
| shaper | AVDD | 99.3 | 98.8 | 69.9 | 96.2 |
| servo | AVDD | 5.8 | 5.4 | 4.1 | 6.2 |
| thresh_amp | AVDD | 71.9 | 69.9 | 52.6 | 71.7 |
| trim_dac | AVDD | 0.0 | 0.0 | 0.0 | 0.0 |
| trim_dac | DVDD | 0.0 | 0.0 | 0.0 | 0.0 |
| discriminator | AVDD | 43.5 | 41.6 | 30.5 | 43.8 |
| discriminator | DVDD | 22.9 | 19.5 | 14.8 | 25.0 |
| total |  | 1009.3 | 977.6 | 717.4 | 1002.4 |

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
| tt | 26 | 752 | 752 |
| slow | 18 | 941 | 969 |
| cold | 26 | 708 | 708 |
| fast | 30 | 611 | 623 |

![ENC against the BIAS code](datasheet_enc_bias.png)

### Threshold against the trim code

The threshold (VTHP - VTHN, in fC of the sample's own gain) at which HIT falls with no charge, for each mismatch sample of the offset bench in the sign-off run. The lines join TRIM codes 0, 8 and 15 with HALF low, the codes that the bench sweeps, and the dot is the code that the search's rule picks, with HALF high. The black line is the nominal circuit at every code with HALF low, from the model bench's DC scan in the same run, in fC of the pulse bench's gain at that corner. The trip falls by one trim step a code, so the channel's zero-charge threshold rises by the same step (offset bench: extracted csa and shaper, other cells from schematics; model bench: extracted csa and shaper, other cells from schematics).

![threshold against trim code](datasheet_trim.png)

### Timewalk against charge

HIT delay after the injection edge at a 1 fC threshold, from the timewalk bench of the sign-off run (extracted csa and shaper, other cells from schematics). The timewalk row is the delay at 1.25 fC less the delay at 10 fC.

| Charge (fC) | tt | slow | cold | fast |
|---|---|---|---|---|
| 1.25 | 22.2 | 23.3 | 23.8 | 21.6 |
| 1.5 | 19.1 | 20.3 | 20.9 | 18.0 |
| 2 | 16.1 | 17.3 | 17.9 | 15.0 |
| 3 | 13.6 | 14.6 | 15.3 | 12.7 |
| 5 | 11.6 | 12.5 | 13.3 | 10.9 |
| 10 | 10.1 | 10.7 | 11.7 | 9.6 |

![timewalk](datasheet_timewalk.png)

## Model runs

From `make scurve SEEDS=200` and `make model-runs`, read from build/scurve and build/model_runs when the datasheet is made. Those runs record no commit of their own. Their cards come from the model bench at tt and slow (`build/model_card_CORNER.sp`).

Every figure here comes from the channel's behavioural model (model/thump.va, compiled by OpenVAF) in ngspice, with the parameters of one model card, not from transistors. The model's gain at the shaper output is 54.36 mV/fC and the card's ENC is 752 e. The transient noise is a seeded uniform trrandom source at the model's noise port (ahead of the shaper), held for 1.0 ns a value and sized from the model's response to one held value, so that the output rms equals the ENC times the gain per electron.

### Noise sizing (model)

| Quantity | Value |
|---|---|
| wanted output rms (mV) | 6.545 |
| source std (mV) | 0.7432 |
| output rms in a long run without charge (mV) | 6.556 |
| output excess kurtosis | -0.087 |

### S-curves (model)

The scans have 39 threshold points of 200 seeds each, with the charge injected by a 1 ns edge through 100 fF and 13 pF from the input to ground. A hit is HIT above half the logic supply within 60 ns of the edge. The fit is a binomial maximum-likelihood error function. The discriminator takes the highest point of signal and noise in that window, so the 50 % point sits above the charge and the width below the ENC, and more so at small charges, whose peak is flatter against the noise.

| Charge (fC) | 50 % point (fC) | Width (fC) | ENC (fC) | Width / ENC | Result |
|---|---|---|---|---|---|
| 0.5 | 0.5790 ± 0.0039 | 0.0910 ± 0.0035 | 0.1204 | 0.756 | miss: width off the ENC by more than 10% |
| 1 | 1.0432 ± 0.0041 | 0.1027 ± 0.0038 | 0.1204 | 0.853 | miss: width off the ENC by more than 10% |
| 2 | 2.0019 ± 0.0042 | 0.1055 ± 0.0038 | 0.1204 | 0.877 | miss: width off the ENC by more than 10% |

![s-curves](datasheet_scurve.png)

### Calibration with noise (model)

One calibration a process, the logic in Icarus through d_cosim, the clock at 40 MHz with 1 ns edges and reset released at 0.5 us. The offsets are drawn with a fixed seed around zero, with a few across the trim range. The residual is the zero-charge threshold after DONE, from the final code, the offset and the trim step; threshold ramps with the noise switched off give the same figure to 0.01 fC in every run that passed. The decision spread is the residual's spread against a search without noise.

| Card | ENC (e) | Channels | Residual sigma (fC) | Decision spread (fC) | Mean (fC) | Worst (fC) | Above 0.1 fC | Failed runs |
|---|---|---|---|---|---|---|---|---|
| tt | 752 | 156 | 0.0370 | 0.0423 | +0.0077 | +0.086 | 0 (0.0 %) | 0 |
| slow | 969 | 156 | 0.0458 | 0.0532 | +0.0049 | +0.126 | 2 (1.3 %) | 0 |

![residuals](datasheet_residuals.png)

### Strip relaxation after power-up (model)

The strip is 13 pF to ground and 200 pF to the implant, which starts at the input's DC level and relaxes through 1.5 MOhm (300 us) with 0.5 nA of leakage. The model has no SETTLE_N, so its time zero is both power-up and the settle release. The clock starts 0.5 us before the reset release, noise is on during the calibration only, and threshold ramps find the zero-charge threshold right after DONE and again at 3 ms.

| Reset release (us) | Baseline before it (mV) | Code | Threshold after DONE (fC) | Threshold at 3 ms (fC) | Moved (fC) | Result |
|---|---|---|---|---|---|---|
| 20 | +25.802 | 12.5 | -0.0313 | -0.4519 | -0.4207 | pass |
| 50 | +15.015 | 10.5 | -0.0191 | -0.2613 | -0.2422 | pass |
| 100 | +5.586 | 8.5 | +0.0168 | -0.0706 | -0.0874 | pass |
| 200 | +0.248 | 7.5 | +0.0271 | +0.0248 | -0.0022 | pass |
| 1000 | -0.066 | 7.5 | +0.0213 | +0.0248 | +0.0035 | pass |

### Baseline against the hit rate (model)

Periodic 4 fC hits as 1 ns current pulses into the input for 400 us; the baseline is the shaper output 20 ns before each of the last hits, against the same instants without hits. A negative shift raises the effective threshold.

| Rate (kHz) | Shift (mV) | Shift (fC) | Result |
|---|---|---|---|
| 50 | +0.023 | +0.0004 | pass |
| 100 | +0.037 | +0.0007 | pass |
| 200 | -0.136 | -0.0025 | pass |
| 400 | -1.714 | -0.0315 | pass |
| 700 | -5.457 | -0.1004 | pass |
| 1000 | -9.691 | -0.1783 | pass |

![shift against rate](datasheet_rate.png)

### Tail after a large hit (model)

One hit as a 1 ns current pulse; the offset is the shaper output against its value just before the hit.

| Charge (fC) | Peak (mV) | 10 us after, mV (fC) | 50 us after, mV (fC) | Result |
|---|---|---|---|---|
| 40 | 694 | +0.820 (+0.0151) | +0.532 (+0.0098) | pass |
| 100 | 697 | +3.082 (+0.0567) | +1.910 (+0.0351) | pass |

![tail](datasheet_tail.png)

### Run times (model)

Single-threaded ngspice, at most two processes at a time.

| Run | Simulations | Wall time (s) | Workers |
|---|---|---|---|
| sizing | 3 | 18 | 1 |
| scurve | 7800 | 69 | 2 |
| majority | 156 | 207 | 2 |
| strip | 5 | 38 | 2 |
| rate | 12 | 4 | 2 |
| tail | 2 | 1 | 2 |
| majority, slow card | 156 | 199 | 2 |

### Layouts

The drawn core, csa and shaper, from layout/core.py.

![csa layout](csa_layout.png)

![shaper layout](shaper_layout.png)

## Open items

The rows and parts still open, as the project's pending list gives them when the datasheet is made.

| Item | Reason |
|---|---|
| scurve_width | the model's s-curves are 0.76, 0.85 and 0.88 of the ENC wide at 0.5, 1 and 2 fC (make scurve SEEDS=200 at tt on 66d5c0f and again on c15e711, the same to the digits shown), outside the 10 % that the comparison allows; the discriminator fires on the highest point of signal plus noise in its window, which narrows the curve, most at small charges |
