# THUMP

THUMP is one binary readout channel for a silicon microstrip tracker, designed at transistor level on
IHP SG13G2. The charge of one strip is integrated by a bipolar charge amplifier, shaped by a
differential CR-RC filter with a 24 ns peaking time, compared with a threshold shared by a column of
channels, and turned into one hit bit on the 1.2 V logic supply. At start-up a successive-approximation
search in SystemVerilog trims the channel's zero-charge threshold with a 4-bit current DAC, so that the
threshold offset stays below 0.1 fC. The channel is meant to be tiled into a column by chip designers.

The shaper's npn pairs carry several millivolts of offset each, so a slow servo (time constant
above 50 us) senses the shaper output through a low-pass and feeds a correction current into the
shaper's second stage, which holds the shaper's DC output at the servo's own offset of a few tenths
of a millivolt. The threshold is subtracted after the shaper, in an HV NMOS threshold amplifier with
a gain of 2.3 that holds its decision to the column's 255 mV threshold, so the servo never sees the
threshold and the discriminator's offset is divided down.

The design is built around one idea: the input transistor runs at the collector current that
minimises the equivalent noise charge for CR-RC shaping, Ic,opt = (kT/q)(Ca + Cd) sqrt(beta) / Tp
(Analog Readout for the ATLAS Semiconductor Tracker, Chapter 3). With the model's beta of 790 at the
bias, 13 pF of strip, 1 pF at the input and 24 ns, this is 424 uA, and the default BIAS code is 26
(432 uA). The bias follows kT/q from a PTAT reference, as the optimum does.

```
          CAL -- Ccal --+
 strip (13 pF, 1.5 Mohm,|
 0.5 nA) ---------- IN -+-> csa -> shaper -> thresh_amp -> discriminator -> HIT (DVDD)
                             ^       ^ ^      ^     ^   ^
          BIAS[4:0] -> bias_dac      | +servo |  VTHP/VTHN  +-- trim_dac <-- TRIM[3:0], HALF
                             ^        |                                   ^
                        bias_ref -----+-- PTAT and ZTC currents           |
                                                     calibration (RTL) ---+ <-- CLK, RST_N, HIT
```

## Results

Every figure below is from `.ci/run` on a clean clone of commit caedd3a, which runs `make check`:
`signoff run signoff/core.toml` and `signoff run signoff/thump.toml` at the four locked corners. The
csa and the shaper are simulated from their extracted layouts (Magic, C only); the other blocks
(servo, thresh_amp, discriminator, trim_dac, bias_dac, bias_ref) and the fixture's standard cells from
their schematics. The offset and release rows use 16 fixed-seed mismatch samples a corner; every
other figure is the nominal circuit. Power is at tt, the logic part from the synthesised netlist with
OpenSTA.

`.ci/run` on a clean clone of 191d00c, whose shaper draws the low-passed copy's capacitor in two
rows between substrate ties (design notes, Substrate ties), gives SIGNOFF PASS core and SIGNOFF PASS
thump (27 of 27 rows, 3 of 3 faults) and every nominal figure of the tables below that it makes (the
thresh_amp's decision error at slow and cold only) to the digits shown, but for the model's gain at
fast, 0.555 % from the transistors' (design notes, Shaper fit at fast). Its extracted shaper holds
eight instances of that capacitor where caedd3a's held four, and each instance takes its own
mismatch draws, so its 16 samples a corner are other draws than caedd3a's. On them, at tt, slow,
cold and fast: offset before trim, sigma of 16 (population), 0.034 / 0.038 / 0.035 / 0.033 fC and
worst 0.070 / 0.080 / 0.075 / 0.065 fC; offset after the search rule, worst 0.052 / 0.053 / 0.053 /
0.048 fC; error at a 1 fC threshold, worst 0.052 / 0.059 / 0.053 / 0.050 fC; trim step 0.086 to
0.106, 0.101 to 0.123, 0.085 to 0.112 and 0.077 to 0.102 fC; the release row 0.0001 mV at slow and
0.0008 mV at cold.

| Figure | tt | slow | cold | fast |
|---|---|---|---|---|
| gain (mV/fC), 40 to 65 | 55.3 | 51.9 | 51.3 | 54.7 |
| peaking time (ns), 18 to 32 | 24.0 | 27.0 | 27.6 | 20.8 |
| stage 1 tail Vds (mV) | 185 | 387 | 203 | 92 |
| ENC at 13 pF (e rms), at most 1500 (stretch 1000) | 750 | 958 | 705 | 616 |
| servo's share of the ENC (e rms) | 55 | 61 | 52 | 52 |
| timewalk 1.25 to 10 fC at 1 fC (ns), at most 18 | 12.7 | 12.9 | 12.3 | 13.2 |
| csa phase margin, 1 pF (deg), at least 45 | 76 | 74 | 76 | 78 |
| csa phase margin, 13 pF (deg), at least 45 | 89 | 88 | 89 | 90 |
| servo phase margin (deg), at least 45 | 78 | 76 | 78 | 79 |
| servo time constant (us), at least 50 | 80 | 72 | 88 | 78 |
| start-up to half a step (us), at most 2 | 1.00 | 1.21 | 1.45 | 0.80 |
| calibration time (us), at most 5 | 4.14 | 4.14 | 4.14 | 4.14 |
| hit errors, 0 | 0 | 0 | 0 | 0 |
| offset after one calibration, nominal (fC), at most 0.1 | 0.015 | 0.020 | 0.014 | 0.012 |
| offset before trim, sigma of 16 samples (fC) | 0.038 | 0.047 | 0.037 | 0.034 |
| offset before trim, worst of 16 (fC), stretch 0.2 | 0.080 | 0.091 | 0.078 | 0.075 |
| offset after the search rule, worst of 16 (fC), at most 0.1 | 0.052 | 0.060 | 0.059 | 0.051 |
| error at a 1 fC threshold, worst of 16 (fC) | 0.055 | 0.058 | 0.060 | 0.056 |
| trim step, range of 16 (fC) | 0.090 to 0.114 | 0.099 to 0.130 | 0.092 to 0.121 | 0.085 to 0.109 |
| shaper output 1 ms after SETTLE_N, against its final value, worst of 16 (mV), at most 0.52 | | 0.0002 | 0.0001 | |
| 10 mV AVDD step, rising / falling, no charge (fC), at most 0.38 | 0.135 / 0.074 | 0.138 / 0.238 | 0.143 / 0.077 | 0.144 / 0.064 |
| thresh_amp decision error, thresholds 0 to 255 mV (mV), at most 1 | 0.33 | 0.63 | 0.43 | 0.25 |
| thresh_amp smallest drain-node current less the bleed (uA), at least 0 | 2.34 | 2.14 | 2.04 | 2.67 |
| model gain against the transistors (%), at most 5 | 0.35 | 0.21 | 0.41 | 3.76 |
| power, analog + logic (mW), at most 1.5 | 1.08 (1.01 analog, 0.07 logic) | | | |

Rows of the project's own, same run:

| Row | Result |
|---|---|
| calibration_offset_cold, threshold held at +0.35 fC | ends 0.025 fC from it, code 4.5 |
| calibration_offset_cold, threshold held at -0.35 fC | ends 0.025 fC from it, code 11.5 |
| calibration_offset_slow, threshold held at +0.15 fC | ends 0.010 fC from it, code 6.5 |
| startup_fast_hot (fast, 70 C, AVDD and DVDD 1.425 V) | 0.69 us |
| core_gain, csa and shaper alone, extracted (`signoff/core.toml`) | 58.9, 54.8, 54.4, 58.4 mV/fC at tt, slow, cold, fast |

The thresh_amp's decision and bleed rows, on the thresh_amp alone with the threshold lines at the
shaper output's own common mode, and the supply step are in the table above; the supply step and
the two thresh_amp rows are rows of the project's own configuration.

The drawn core passes the kit's KLayout DRC with no errors and matches its schematic in LVS (Magic
and netgen, `signoff run signoff/core.toml`, SIGNOFF PASS core); the csa covers 13329 um2 and the
shaper 36696 um2. Every part of their NMOS active lies within 20 um of a substrate tie (rule LU.b),
which the kit's deck checks only per active shape (design notes, Substrate ties). The channel holds 1186 um2 of cap_cmim, counted as w x l over the eight leaf cells'
netlists on caedd3a (csa 423, shaper 667, bias_ref 67, discriminator 30; at most 1300): Cf, Ccal, the csa's 35 fF supply
compensation, the pole-zero capacitors and two small ones in bias_ref and the discriminator. The
other capacitors are HV MOS devices in inversion (design notes, Capacitor area).

The noise is dominated by the input transistor (623 e of 750 e at tt, 838 e of 958 e at slow, its
collector and base shot noise with rbb together), then the two halves of Rf (178 e each at tt); the
servo adds 52 to 61 e in quadrature, under 0.6 % of the noise power (noise bench, post.log of the
same run). At slow the stretch ENC row holds by 4 %, short of the 10 % margin aimed at: the input
transistor's shot noise at 70 C is most of it at the default BIAS code 26. `make noise-bias` on
caedd3a (extracted core, codes 14 to 30 in steps of 4, run by `make datasheet` in the CI run's clone)
finds the lowest ENC at slow at code 18, 937 e against 958 e at 26; at the other corners code 26 is
within 2 % of the best code run.

The whole channel calibrates and detects at every corner, and every transistor row of the
specification is met, the stretch rows for ENC and for the untrimmed offset too. The model's gain
is within 0.41 % of the transistors' except at fast, where the shaper's fit can land on two equal
stage poles: 3.76 % on caedd3a, 0.555 % on 191d00c (design notes, Shaper fit at fast). The results of the model, the logic's bench and reset test and the OpenROAD
flow are given below. What is still open stands in `signoff/pending`, which `.ci/run` prints: the
s-curve width of the model, the offset bench's CPU and CI's core-minutes (266.5 of benches in this
run and 131.4 in the run of 191d00c, against the 120 allowed; design notes, CI time). The datasheet, doc/datasheet.md, is generated
by `make datasheet` from the sign-off runs of that CI run, `make noise-bias`, `make power-blocks` and
the model runs, in the CI run's clone; it names the commit it was made at.

## Model, logic and flow

The channel model (model/thump.va, OpenVAF) takes its parameters from block runs that the `model`
bench makes at each corner: the csa alone loaded by the shaper (charge gain, decay, rise), the shaper
alone driven at its input (midband gain, pole-zero, two fast poles, the copy's high-pass, the output
limit), the trim step and offset from DC trip points at every code, the servo's time constant and the
ENC. Its predicted pulse gain is within 0.35, 0.21, 0.41 and 3.76 % of the transistors' at tt, slow,
cold and fast (`.ci/run` on a clean clone of caedd3a, SIGNOFF PASS thump with 27 of 27 rows and 3 of
3 faults), and within 0.35, 0.21, 0.41 and 0.555 % in the same run of 191d00c; on 951c5d0, before the capacitor budget, it was within 0.71 % at every corner.

Model runs (`make scurve SEEDS=200` and `make model-runs`, run by `make datasheet` in the clone of
the CI run on caedd3a, cards from the model bench at tt and slow):

| Run | Result |
|---|---|
| s-curves at 0.5, 1 and 2 fC, 200 seeds a point, noise sized to 750 e | 50 % points 0.579, 1.043, 2.001 fC; widths 0.77, 0.86, 0.89 of the ENC (outside the 10 % the comparison allows, listed in pending) |
| 156 calibrations with noise, tt (750 e) | residual sigma 0.039 fC, worst 0.089 fC, none above 0.1 fC |
| 156 calibrations with noise, slow (958 e) | residual sigma 0.046 fC, worst 0.127 fC, 2 above 0.1 fC (1.3 %) |
| reset released 20, 50, 100, 200 us and 1 ms after power-up with the strip | threshold moves by -0.40, -0.26, -0.12, -0.016 and +0.001 fC once the strip has settled |
| baseline against the rate of 4 fC hits | -0.035 fC at 400 kHz, -0.10 fC at 700 kHz, -0.18 fC at 1 MHz |
| tail after a 40 fC and a 100 fC hit | 0.011 and 0.043 fC after 10 us, 0.009 and 0.032 fC after 50 us |

The model has no SETTLE_N, so its time zero is both power-up and the settle release. The strip run
shows that 200 us after power-up is enough in the model; the 1 ms that RST_N waits after SETTLE_N
leaves five times that.

The logic passes its own self-checking bench (24 cases, 144 checks, 0 failures) and the reset test in
Icarus on the RTL and the synthesised netlist (0 unknown outputs). The stock OpenROAD flow routes it
with 0 violations, setup slack 18.28 ns at the slow Liberty corner and hold slack 0.104 ns at the fast
one, with a 5 % derate (the CI run on caedd3a).

A calibration from a supply ramp with the shortest timing this README permits (`make ramp
CORNER=cold`, run by hand on 951c5d0, before the capacitor budget, 7.5 min; not run again since) ends at code 7.5 with 0.023 fC left and the
calibration done in 4.14 us.

## Ports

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

Hold SETTLE_N and RST_N low while the supplies come up, and keep SETTLE_N low for at least 2 us
after both supplies are within their range. Then release SETTLE_N, and release RST_N at least 1 ms
later. In that millisecond the csa output steps by Ib Rf and the low-passed copy of it follows
(1.3 us), the load-gate filter resettles (16 us), the offset servo removes the channel's offset with
its time constant of 72 to 88 us, and the strip's coupling capacitor relaxes through its bias
resistor (3 x 300 us after power-up). After reset the logic waits 16 clocks, then decides one trim
bit every 37 clocks from the MSB with the input quiet and the threshold at zero (a bit stays set
while HIT is high in more than 16 of 32 clocks), flips HALF high and raises DONE 166 clocks after
the release, 4.15 us at 40 MHz. A calibration can be repeated at any time by pulsing RST_N alone.

The servo holds the average of SHP - SHN, so at a high hit rate the baseline moves by the rate times
the pulse's area at the output, as with any baseline restorer.

## Set-up

On a fresh machine with the tools below and `PDK_ROOT` pointing at the kits:

    make sim      # the whole channel with its logic at tt (CORNER=slow, cold or fast for the others)
    make layout   # draws csa and shaper, then the kit's DRC and the LVS match
    make extract  # extracts both cells and simulates their gain alone (CORNER as for sim)
    make check    # what CI runs: pytest, then signoff run on signoff/core.toml and signoff/thump.toml
    make scurve SEEDS=200   # threshold scans on the model at CORNER, noise sized to the ENC
    make model-runs         # noisy calibrations, strip relaxation, hit rate and large-hit tail
    make logic    # the logic's bench and reset test; make flow places and routes it
    make power-blocks       # each block's DC supply current and power at the four corners
    make supply-dvdd        # the supply-step bench with a 50 mV DVDD step as well, four corners
    make moscaps            # every MOS capacitor at its node's level and over a 10 fC hit, four corners
    make datasheet          # doc/datasheet.md and its plots from the last sign-off runs and sweeps

`make tables` writes the gm/ID and gm/Ic tables (CSV under build/tables, plots in doc/),
`make noise-bias` runs the noise bench through `signoff sim` over five BIAS codes and four strip
capacitances at the four corners on the extracted core (build/noise_bias/enc_bias.csv and
enc_cdet.csv, about 10 minutes), `make ramp CORNER=cold` calibrates the channel from a supply ramp with the shortest timing
above (about 6 minutes), and `make crossings` runs each block's shortest bench at the corners
between the locked ones. `make datasheet` reads build/signoff/thump and build/signoff/core and the
folders of noise-bias, power-blocks, scurve and model-runs, and makes first whichever of them is
missing. From a clean clone those runs take about 50 minutes together (their times on c15e711,
the sign-off runs on all cores as in `make check`).

## Tools

The project needs `signoff`, the sign-off command of this design flow. It judges every row of the
specification at every corner from the benches in `benches/`; its last line is the verdict, and only
SIGNOFF PASS is signed off. Open items stand in `signoff/pending`, which CI prints.

Other tools: ngspice 45 with the IHP SG13G2 models, OpenVAF (the channel model, compiled to OSDI
by `make model`), Icarus Verilog (the logic runs inside ngspice through d_cosim, and alone in its
own bench and reset test), Yosys with read_slang and OpenSTA (logic power from the synthesised
netlist), the OpenROAD flow scripts at `$FLOW_HOME` with their ihp-sg13g2 platform (the logic's
place and route), Python 3 with numpy, scipy, matplotlib and pytest, and for the drawn core gdstk
in the Python that has the klayout module (the kit's PCells, `PYTHON_EXE`), with KLayout, Magic
and Netgen behind signoff's DRC, extraction and LVS.

## Layout of the repository

| Path | Holds |
|---|---|
| circuits/ | one hand-written subcircuit a block, and channel.sp, the analog top |
| layout/ | core.py, the gdstk script that draws csa and shaper |
| rtl/ | calibration.sv |
| model/ | thump.va, the channel's Verilog-A model |
| benches/ | the ngspice decks, their shared fixture, the d_cosim wrapper and the logic's SystemVerilog benches |
| thump/ | tables, ENC from a noise spectrum, the noise-versus-bias sweep, the model bench and its fits, s-curves and model runs, the logic and flow benches' readers, the datasheet |
| tests/ | pytest, with own inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the channel configuration (thump.toml), the drawn core's (core.toml), the locked limits copy, and pending |
| doc/ | the datasheet (made by `make datasheet`), design review table, design notes, plots |
| flow/ | synthesis and power scripts for the logic, and the OpenROAD flow's configuration, SDC and run script |
