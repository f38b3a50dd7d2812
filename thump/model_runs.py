"""Runs on the channel's model that are too long for transistors."""

import argparse
import csv
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from thump import model_sim as sim
from thump import plots
from thump.model_card import CardError, read_card

CLOCK_PERIOD = 25e-9
RESET_RELEASE = 0.5e-6
DONE_CLOCKS = 166
RESIDUAL_LIMIT_FC = 0.1
OFFSET_SIGMA_FC = 0.035
WIDE_OFFSETS_FC = (-0.7, -0.5, -0.3, 0.3, 0.5, 0.7)
RAMP_SPAN_FC = 0.4
RAMP_TIME = 2e-6
STRIP_RAMP_SPAN_FC = 1.0
RELEASES = (20e-6, 50e-6, 100e-6, 200e-6, 1e-3)
STRIP_SETTLED = 3e-3
RATES = (0.0, 50e3, 100e3, 200e3, 400e3, 700e3, 1e6)
RATE_CHARGE_FC = 4.0
RATE_RUN = 400e-6
LARGE_CHARGES_FC = (40.0, 100.0)
TAIL_HIT = 5e-6
TAIL_DELAYS = (10e-6, 50e-6)
TAIL_RUN = 300e-6


class RunError(ValueError):
    pass


sv = sim.spice_value


# Search and residual

def trim_code(levels, logic_supply):
    """TRIM[3:0] and HALF levels (V) as the code, with HALF worth half an LSB."""
    if len(levels) != 5:
        raise RunError(f"expected 5 logic levels (trim3 to trim0, half), got {len(levels)}")
    bits = []
    for level in levels:
        if not math.isfinite(level) or level < -0.1 * logic_supply or level > 1.1 * logic_supply:
            raise RunError(f"logic level {level!r} V is outside 0 to {logic_supply} V")
        if 0.2 * logic_supply < level < 0.8 * logic_supply:
            raise RunError(f"logic level {level:.3f} V is neither low nor high")
        bits.append(1 if level > logic_supply / 2 else 0)
    return 8 * bits[0] + 4 * bits[1] + 2 * bits[2] + bits[3] + 0.5 * bits[4]


def residual_v(offset_v, code, step_v):
    """Zero-charge threshold left by a code, in V at the shaper output: where HIT switches with no charge."""
    return offset_v - step_v * (code - 8.0)


def noiseless_code(offset_v, step_v):
    """The search's code without noise: a bit stays set while HIT is high with the threshold at zero."""
    code = 0
    for weight in (8, 4, 2, 1):
        trial = code + weight
        if residual_v(offset_v, trial, step_v) > 0.0:
            code = trial
    return code + 0.5


def residual_statistics(residuals_fc, limit_fc=RESIDUAL_LIMIT_FC):
    values = np.asarray(residuals_fc, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise RunError("residual statistics need at least 2 finite values")
    return {
        "count": int(values.size),
        "mean_fc": float(values.mean()),
        "sigma_fc": float(values.std(ddof=1)),
        "worst_fc": float(values[np.argmax(np.abs(values))]),
        "above_limit": int(np.sum(np.abs(values) > limit_fc)),
        "fraction_above_limit": float(np.mean(np.abs(values) > limit_fc)),
    }


def trip_from_ramps(falling_trip_v, rising_trip_v, check_order=True):
    """Zero-charge threshold from a falling and a rising threshold ramp; the average removes hysteresis and lag.

    Where the baseline still drifts during the ramps (check_order False) the two trips may cross.
    """
    if not (math.isfinite(falling_trip_v) and math.isfinite(rising_trip_v)):
        raise RunError("a ramp found no trip")
    if check_order and falling_trip_v > rising_trip_v:
        raise RunError(f"the falling ramp's trip {falling_trip_v:g} V lies above the rising ramp's "
                       f"{rising_trip_v:g} V, so the hysteresis has the wrong sign")
    return 0.5 * (falling_trip_v + rising_trip_v)


def draw_offsets(count, sigma_fc=OFFSET_SIGMA_FC, seed=1, wide=WIDE_OFFSETS_FC):
    generator = np.random.default_rng(seed)
    return [float(value) for value in generator.normal(0.0, sigma_fc, count)] + [float(value) for value in wide]


# Calibration deck

def logic_lines(supply, clock_start, clock_count=None):
    """Clock, reset and the logic through d_cosim, bridged on half the logic supply."""
    count = "" if clock_count is None else f" {clock_count}"
    return [
        f"v_clock clk 0 pulse(0 {sv(supply)} {sv(clock_start)} 1n 1n 11.5n 25n{count})",
        "acal_in [%vd(clk 0) %vd(rst_n 0) %vd(hit 0)] [clk_d rst_n_d hit_d] calibration_in",
        f".model calibration_in adc_bridge in_low={sv(supply / 2)} in_high={sv(supply / 2)} "
        "rise_delay=100p fall_delay=100p",
        "acal_logic [clk_d rst_n_d hit_d] [trim3_d trim2_d trim1_d trim0_d half_d done_d] calibration_logic",
        f".model calibration_logic d_cosim simulation=\"ivlng\" sim_args=[\"{sim.VVP}\"] delay=300p",
        "acal_out [trim3_d trim2_d trim1_d trim0_d half_d done_d]",
        "+ [%vd(trim3 0) %vd(trim2 0) %vd(trim1 0) %vd(trim0 0) %vd(half 0) %vd(done 0)] calibration_out",
        f".model calibration_out dac_bridge out_low=0 out_high={sv(supply)} out_undef={sv(supply / 2)} "
        "input_load=1f t_rise=1n t_fall=1n",
        "b_thp vthp 0 v = 1.0 + v(thr) / 2",
        "b_thn vthn 0 v = 1.0 - v(thr) / 2",
        "n1 in noise vthp vthn trim3 trim2 trim1 trim0 half hit shp shn thump",
    ]


def ramp_points(start, span_v):
    """Threshold at zero, then from +span down to -span and back up after start, then zero again."""
    return [(start - 50e-9, 0.0), (start, span_v), (start + RAMP_TIME, -span_v), (start + 2 * RAMP_TIME, span_v),
            (start + 2 * RAMP_TIME + 50e-9, 0.0)]


def threshold_source(ramp_starts, span_v):
    pairs = [(0.0, 0.0)]
    for start in ramp_starts:
        pairs += ramp_points(start, span_v)
    return "v_thr thr 0 pwl(" + " ".join(f"{sv(t)} {sv(v)}" for t, v in pairs) + ")"


def ramp_measures(start, tag):
    return [
        f"meas tran {tag}_fall find v(thr) when v(hit)={{half_supply}} rise=1 from={sv(start)} "
        f"to={sv(start + RAMP_TIME)}",
        f"meas tran {tag}_rise find v(thr) when v(hit)={{half_supply}} fall=1 from={sv(start + RAMP_TIME)} "
        f"to={sv(start + 2 * RAMP_TIME)}",
    ]


def code_measures(at):
    return [f"meas tran level_{name} find v({name}) at={sv(at)}" for name in ("trim3", "trim2", "trim1", "trim0", "half")]


CODE_ECHO = "$&level_trim3 $&level_trim2 $&level_trim1 $&level_trim0 $&level_half"


def majority_deck(card, amplitude, offset_v, seed, gain):
    supply = card["model"]["logic_supply"]
    done = RESET_RELEASE + DONE_CLOCKS * CLOCK_PERIOD
    noise_off = done + 0.15e-6
    ramp_start = noise_off + 0.25e-6
    stop = ramp_start + 2 * RAMP_TIME + 0.1e-6
    body = ["c_strip in 0 13p",
            f"v_reset rst_n 0 pwl(0 0 {sv(RESET_RELEASE)} 0 {sv(RESET_RELEASE + 1e-9)} {sv(supply)})",
            threshold_source([ramp_start], RAMP_SPAN_FC * gain)]
    body += sim.noise_lines(amplitude, gate=f"pwl(0 0 1n 0 1.001n 1 {sv(noise_off)} 1 {sv(noise_off + 1e-9)} 0)")
    body += logic_lines(supply, 12.5e-9)
    control = [
        f"altermod thump offset = {sv(offset_v)}",
        f"setseed {seed}",
        "save v(hit) v(done) v(thr) v(trim3) v(trim2) v(trim1) v(trim0) v(half)",
        f"tran 0.5n {sv(stop)} 0 1n",
        "meas tran done_time when v(done)={half_supply} rise=1",
    ] + code_measures(noise_off) + ramp_measures(ramp_start, "trip") + [
        f"echo calrow {seed} $&done_time {CODE_ECHO} $&trip_fall $&trip_rise",
    ]
    text = sim.deck_text("THUMP model calibration with noise, one offset", card["path"], supply, body, control)
    return text.replace("{half_supply}", sv(supply / 2))


def sizing_for_enc(sizing, enc):
    scale = enc / sizing["enc_electrons"]
    scaled = dict(sizing)
    for key in ("target_rms_v", "source_std_v", "trrandom_amplitude_v", "check_output_rms_v", "check_source_std_v"):
        scaled[key] = sizing[key] * scale
    scaled["enc_electrons"] = enc
    return scaled


def majority_runs(card, sizing, out, encs, offsets, workers):
    model = card["model"]
    gain = sizing["gain_v_fc"]
    step = model["trim_step"]
    jobs, keys = [], []
    for enc_index, enc in enumerate(encs):
        amplitude = sizing_for_enc(sizing, enc)["trrandom_amplitude_v"]
        for index, offset_fc in enumerate(offsets):
            seed = 1000 * (enc_index + 1) + index
            jobs.append((majority_deck(card, amplitude, offset_fc * gain, seed, gain),
                         out / "majority" / f"enc{enc:.0f}", f"offset{index:03d}"))
            keys.append((enc, offset_fc, seed))

    rows = []
    texts = run_jobs(jobs, workers)
    for (enc, offset_fc, seed), (text, error) in zip(keys, texts):
        row = {"enc_e": enc, "offset_fc": offset_fc, "seed": seed}
        noiseless = residual_v(offset_fc * gain, noiseless_code(offset_fc * gain, step), step) / gain
        row["noiseless_residual_fc"] = noiseless
        try:
            if error:
                raise RunError(error)
            values = sim.result_rows(text, "calrow", 9, 1)[0]
            code = trim_code(values[2:7], model["logic_supply"])
            computed = residual_v(offset_fc * gain, code, step) / gain
            measured = trip_from_ramps(values[7], values[8]) / gain
            row.update(done_us=(values[1] - RESET_RELEASE) * 1e6, code=code, residual_fc=computed,
                       ramp_residual_fc=measured, status="pass")
            if abs(measured - computed) > 0.01:
                row.update(status="fail", note=f"ramp and code disagree by {measured - computed:+.3f} fC")
        except (RunError, sim.ModelRunError) as failure:
            row.update(status="fail", note=str(failure))
        rows.append(row)
    return rows


def majority_summary(rows, encs):
    summaries = []
    for enc in encs:
        chosen = [row for row in rows if row["enc_e"] == enc]
        good = [row for row in chosen if row["status"] == "pass"]
        failed = len(chosen) - len(good)
        summary = {"enc_e": enc, "runs": len(chosen), "failed_runs": failed}
        if len(good) >= 2:
            summary.update(residual_statistics([row["residual_fc"] for row in good]))
            summary["decision_sigma_fc"] = float(np.std(
                [row["residual_fc"] - row["noiseless_residual_fc"] for row in good], ddof=1))
            summary["done_us"] = max(row["done_us"] for row in good)
        summaries.append(summary)
    return summaries


# Strip relaxation

def uniform_staircase(amplitude, step, start, stop, seed):
    """Seeded held uniform values as PWL pairs, zero outside start to stop."""
    generator = np.random.default_rng(seed)
    count = int(round((stop - start) / step))
    values = generator.uniform(-amplitude, amplitude, count)
    edge = 1e-12
    pairs = [(0.0, 0.0), (start, 0.0)]
    for k, value in enumerate(values):
        pairs += [(start + k * step + edge, value), (start + (k + 1) * step, value)]
    pairs.append((stop + edge, 0.0))
    return pairs


def pwl_source(name, node, pairs):
    lines = [f"{name} {node} 0 pwl("]
    chunk = []
    for t, v in pairs:
        chunk.append(f"{t:.12g} {v:.6g}")
        if len(chunk) == 8:
            lines.append("+ " + " ".join(chunk))
            chunk = []
    if chunk:
        lines.append("+ " + " ".join(chunk))
    lines.append("+ )")
    return lines


def strip_deck(card, amplitude, release, seed, gain):
    model = card["model"]
    supply = model["logic_supply"]
    clock_start = release - 0.5e-6 + 12.5e-9
    done = release + DONE_CLOCKS * CLOCK_PERIOD
    noise_start = release - 0.5e-6
    noise_stop = done + 0.15e-6
    early_ramp = noise_stop + 0.25e-6
    late_ramp = STRIP_SETTLED
    stop = late_ramp + 2 * RAMP_TIME + 0.1e-6
    threshold = threshold_source([early_ramp, late_ramp], STRIP_RAMP_SPAN_FC * gain)
    body = [
        "c_strip in 0 13p",
        "c_couple in implant 200p",
        "r_strip_bias implant 0 1.5meg",
        "i_leak 0 implant 0.5n",
        f".ic v(implant)={sv(model['input_level'])}",
        f"v_reset rst_n 0 pwl(0 0 {sv(release)} 0 {sv(release + 1e-9)} {sv(supply)})",
        threshold,
    ]
    body += pwl_source("v_noise", "noise", uniform_staircase(amplitude, sim.NOISE_STEP, noise_start, noise_stop, seed))
    body += logic_lines(supply, clock_start, DONE_CLOCKS + 40)
    control = [
        "save v(hit) v(done) v(thr) v(trim3) v(trim2) v(trim1) v(trim0) v(half) v(shp) v(shn)",
        f"tran 1n {sv(stop)} 0 10n",
        "let vd = v(shp) - v(shn)",
        "meas tran done_time when v(done)={half_supply} rise=1",
        f"meas tran baseline_release find vd at={sv(noise_start - 0.1e-6)}",
        f"meas tran baseline_settled find vd at={sv(late_ramp - 1e-6)}",
    ] + code_measures(noise_stop) + ramp_measures(early_ramp, "early") + ramp_measures(late_ramp, "late") + [
        f"echo striprow {sv(release)} $&done_time {CODE_ECHO} $&early_fall $&early_rise $&late_fall $&late_rise "
        "$&baseline_release $&baseline_settled",
    ]
    text = sim.deck_text("THUMP model calibration after power-up with the strip relaxing", card["path"], supply,
                           body, control)
    return text.replace("{half_supply}", sv(supply / 2))


def strip_runs(card, sizing, out, releases, workers, seed=77):
    gain = sizing["gain_v_fc"]
    amplitude = sizing["trrandom_amplitude_v"]
    jobs = [(strip_deck(card, amplitude, release, seed + index, gain), out / "strip", f"release{index}")
            for index, release in enumerate(releases)]
    rows = []
    for release, (text, error) in zip(releases, run_jobs(jobs, workers)):
        row = {"release_us": release * 1e6}
        try:
            if error:
                raise RunError(error)
            values = sim.result_rows(text, "striprow", 13, 1)[0]
            code = trim_code(values[2:7], card["model"]["logic_supply"])
            after_done = trip_from_ramps(values[7], values[8], check_order=False) / gain
            settled = trip_from_ramps(values[9], values[10]) / gain
            row.update(done_us=(values[1] - release) * 1e6, code=code, threshold_after_done_fc=after_done,
                       threshold_settled_fc=settled, moved_fc=settled - after_done,
                       baseline_at_release_mv=values[11] * 1e3, baseline_settled_mv=values[12] * 1e3,
                       status="pass")
        except (RunError, sim.ModelRunError) as failure:
            row.update(status="fail", note=str(failure))
        rows.append(row)
    return rows


# Hit rate

def hit_times(rate, start, stop):
    if rate <= 0.0:
        return []
    period = 1.0 / rate
    count = int(math.floor((stop - start) / period + 1e-9)) + 1
    return [start + k * period for k in range(count)]


def rate_deck(card, rate, charge_fc, probes):
    supply = card["model"]["logic_supply"]
    current = charge_fc * 1e-15 / 1e-9
    if rate > 0.0:
        source = f"i_hits 0 in pulse(0 {sv(current)} {sv(1e-6)} 0.1n 0.1n 0.9n {sv(1.0 / rate)})"
    else:
        source = "i_hits 0 in 0"
    body = ["c_strip in 0 13p", source, "v_noise noise 0 0", "v_thr thr 0 0.5"] + sim.channel_lines()
    control = [
        "save v(shp) v(shn)",
        f"tran 1n {sv(RATE_RUN)} 0 5n",
        "let vd = v(shp) - v(shn)",
    ]
    for k, at in enumerate(probes):
        control.append(f"meas tran probe{k} find vd at={sv(at)}")
    control.append("echo raterow " + " ".join(f"$&probe{k}" for k in range(len(probes))))
    return sim.deck_text("THUMP model baseline against the hit rate", card["path"], supply, body, control)


def baseline_shift(before_hits_v, no_hits_v):
    """Mean of the shaper output just before hits against the same instants without hits."""
    before = np.asarray(before_hits_v, dtype=float)
    reference = np.asarray(no_hits_v, dtype=float)
    if before.size == 0 or before.shape != reference.shape or not np.all(np.isfinite(before - reference)):
        raise RunError("baseline shift needs equal, non-empty lists of finite values")
    return float(np.mean(before - reference))


def rate_runs(card, sizing, out, rates, workers):
    gain = sizing["gain_v_fc"]
    late = (RATE_RUN - 50e-6, RATE_RUN - 1e-6)
    early = (RATE_RUN - 150e-6, RATE_RUN - 100e-6)
    plans = []
    for rate in rates:
        if rate <= 0.0:
            continue
        late_probes = [t - 20e-9 for t in hit_times(rate, 1e-6, RATE_RUN) if late[0] <= t <= late[1]][-10:]
        early_probes = [t - 20e-9 for t in hit_times(rate, 1e-6, RATE_RUN) if early[0] <= t <= early[1]][-10:]
        plans.append((rate, late_probes, early_probes))

    jobs = []
    for rate, late_probes, early_probes in plans:
        probes = late_probes + early_probes
        jobs.append((rate_deck(card, rate, RATE_CHARGE_FC, probes), out / "rate", f"rate{rate / 1e3:.0f}k"))
        jobs.append((rate_deck(card, 0.0, RATE_CHARGE_FC, probes), out / "rate", f"quiet{rate / 1e3:.0f}k"))
    texts = run_jobs(jobs, workers)

    rows = []
    for index, (rate, late_probes, early_probes) in enumerate(plans):
        row = {"rate_khz": rate / 1e3, "charge_fc": RATE_CHARGE_FC}
        try:
            (hits_text, hits_error), (quiet_text, quiet_error) = texts[2 * index], texts[2 * index + 1]
            if hits_error or quiet_error:
                raise RunError(hits_error or quiet_error)
            count = len(late_probes) + len(early_probes)
            with_hits = sim.result_rows(hits_text, "raterow", count, 1)[0]
            quiet = sim.result_rows(quiet_text, "raterow", count, 1)[0]
            n = len(late_probes)
            shift = baseline_shift(with_hits[:n], quiet[:n])
            earlier = baseline_shift(with_hits[n:], quiet[n:])
            row.update(shift_mv=shift * 1e3, shift_fc=shift / gain, settling_mv=(shift - earlier) * 1e3,
                       status="pass")
            if abs(shift - earlier) > 0.05 * abs(shift) + 0.02e-3:
                row.update(status="fail", note="not settled: the shift still moves between the last 150 us and 50 us")
        except (RunError, sim.ModelRunError) as failure:
            row.update(status="fail", note=str(failure))
        rows.append(row)
    return rows


# Large hit

def tail_deck(card, charge_fc):
    supply = card["model"]["logic_supply"]
    current = charge_fc * 1e-15 / 1e-9
    body = ["c_strip in 0 13p", f"i_hit 0 in pulse(0 {sv(current)} {sv(TAIL_HIT)} 0.1n 0.1n 0.9n 1)",
            "v_noise noise 0 0", "v_thr thr 0 0.5"] + sim.channel_lines()
    control = [
        "save v(shp) v(shn)",
        f"tran 1n {sv(TAIL_HIT + TAIL_RUN)} 0 20n",
        "let vd = v(shp) - v(shn)",
        f"meas tran before find vd at={sv(TAIL_HIT - 10e-9)}",
        f"meas tran peak max vd from={sv(TAIL_HIT)} to={sv(TAIL_HIT + 1e-6)}",
    ]
    control += [f"meas tran after{k} find vd at={sv(TAIL_HIT + delay)}" for k, delay in enumerate(TAIL_DELAYS)]
    control += ["echo tailrow $&before $&peak " + " ".join(f"$&after{k}" for k in range(len(TAIL_DELAYS))),
                "linearize vd", "wrdata tail.txt vd"]
    return sim.deck_text("THUMP model tail after a large hit", card["path"], supply, body, control)


def tail_runs(card, sizing, out, charges, workers):
    gain = sizing["gain_v_fc"]
    jobs = [(tail_deck(card, charge), out / "tail" / f"q{charge:.0f}", "tail") for charge in charges]
    rows, traces = [], {}
    for charge, (text, error) in zip(charges, run_jobs(jobs, workers)):
        row = {"charge_fc": charge}
        try:
            if error:
                raise RunError(error)
            values = sim.result_rows(text, "tailrow", 2 + len(TAIL_DELAYS), 1)[0]
            before, peak = values[0], values[1]
            row["peak_mv"] = (peak - before) * 1e3
            for delay, value in zip(TAIL_DELAYS, values[2:]):
                label = f"{delay * 1e6:.0f}us"
                row[f"offset_{label}_mv"] = (value - before) * 1e3
                row[f"offset_{label}_fc"] = (value - before) / gain
            row["status"] = "pass"
            data = sim.read_wrdata(out / "tail" / f"q{charge:.0f}" / "tail.txt")
            traces[charge] = (data[:, 0] - TAIL_HIT, (data[:, 1] - before))
        except (RunError, sim.ModelRunError) as failure:
            row.update(status="fail", note=str(failure))
        rows.append(row)
    return rows, traces


# Output

def run_jobs(jobs, workers):
    """Every job runs; a failed one gives its error instead of stopping the others."""
    def one(job):
        try:
            return sim.run_ngspice(*job), None
        except sim.ModelRunError as error:
            return "", str(error)
    with ThreadPoolExecutor(max_workers=max(1, min(workers, sim.MAX_WORKERS))) as pool:
        return list(pool.map(one, jobs))


def write_csv(path, rows):
    fields = []
    for row in rows:
        fields += [key for key in row if key not in fields]
    if "note" in fields:
        fields.remove("note")
    fields.append("note")
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def merge_timing(path, rows):
    """Run times of this call over those of earlier calls of other runs."""
    kept = []
    if Path(path).is_file():
        with Path(path).open(newline="") as handle:
            names = {row["run"] for row in rows}
            kept = [row for row in csv.DictReader(handle) if row.get("run") not in names]
    order = ["majority", "strip", "rate", "tail"]
    merged = sorted(kept + rows, key=lambda row: order.index(row["run"]) if row["run"] in order else len(order))
    write_csv(path, merged)


def plot_residuals(path, rows, encs):
    figure, axes = plots.new_figure((5.5, 3.2), 120)
    bins = np.linspace(-0.2, 0.2, 33)
    for enc in encs:
        values = [row["residual_fc"] for row in rows if row["enc_e"] == enc and row["status"] == "pass"]
        axes.hist(np.clip(values, bins[0], bins[-1]), bins=bins, histtype="step", linewidth=1.2, label=f"{enc:.0f} e")
    for limit in (-RESIDUAL_LIMIT_FC, RESIDUAL_LIMIT_FC):
        axes.axvline(limit, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("residual after calibration (fC)")
    axes.set_ylabel("channels")
    axes.set_title("Model calibrations with noise", fontsize=9)
    axes.legend(fontsize=8)
    plots.save_figure(figure, path)


def plot_rate(path, rows):
    good = [row for row in rows if "shift_fc" in row]
    figure, axes = plots.new_figure((5.0, 3.0), 120)
    axes.plot([row["rate_khz"] for row in good], [row["shift_fc"] for row in good], "o-", markersize=4)
    axes.set_xlabel(f"rate of {RATE_CHARGE_FC:g} fC hits (kHz)")
    axes.set_ylabel("baseline shift (fC)")
    axes.set_title("Model baseline before a hit against the hit rate", fontsize=9)
    axes.grid(alpha=0.3)
    plots.save_figure(figure, path)


def plot_tail(path, traces):
    figure, axes = plots.new_figure((5.0, 3.0), 120)
    for charge, (times, values) in sorted(traces.items()):
        keep = times >= 5e-6
        line = axes.plot(times[keep] * 1e6, values[keep] * 1e3, linewidth=1, label=f"{charge:g} fC")[0]
        axes.plot([delay * 1e6 for delay in TAIL_DELAYS], np.interp(TAIL_DELAYS, times, values) * 1e3, "o", markersize=3,
                  color=line.get_color())
    axes.set_xlabel("time after the hit (us)")
    axes.set_ylabel("shaper output offset (mV)")
    axes.set_title("Model baseline from 5 us after a large hit", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    plots.save_figure(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m thump.model_runs", description="long runs on the channel's model")
    parser.add_argument("--card", required=True)
    parser.add_argument("--out", default="build/model_runs")
    parser.add_argument("--runs", default="majority,strip,rate,tail")
    parser.add_argument("--offsets", type=int, default=150, help="offsets drawn around zero for the majority runs")
    parser.add_argument("--jobs", type=int, default=sim.MAX_WORKERS)
    arguments = parser.parse_args(argv)
    runs = [name.strip() for name in arguments.runs.split(",") if name.strip()]
    unknown = sorted(set(runs) - {"majority", "strip", "rate", "tail"})
    if unknown or not runs:
        print(f"model_runs: unknown runs {unknown}", file=sys.stderr)
        return 2

    failed = []
    timing = []
    try:
        card = read_card(arguments.card, sim.VA)
        sim.check_built(need_logic=bool({"majority", "strip"} & set(runs)))
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        started = time.monotonic()
        sizing = sim.noise_sizing(card, out / "sizing")
        print("\n".join(sim.sizing_lines(sizing)))
        sim.check_sizing(sizing)
        gain = sizing["gain_v_fc"]
        print(f"sizing {time.monotonic() - started:.0f} s")

        if "majority" in runs:
            begun = time.monotonic()
            encs = [sizing["enc_electrons"]]
            offsets = draw_offsets(arguments.offsets)
            rows = majority_runs(card, sizing, out, encs, offsets, arguments.jobs)
            write_csv(out / "majority.csv", rows)
            summaries = majority_summary(rows, encs)
            write_csv(out / "majority_summary.csv", summaries)
            plot_residuals(out / "residuals.png", rows, encs)
            timing.append(("majority", len(rows), time.monotonic() - begun))
            print(f"majority: {len(rows)} calibrations in {time.monotonic() - begun:.0f} s")
            for summary in summaries:
                if "sigma_fc" in summary:
                    print(f"  ENC {summary['enc_e']:.0f} e: residual sigma {summary['sigma_fc']:.4f} fC "
                          f"(decisions {summary['decision_sigma_fc']:.4f}), mean {summary['mean_fc']:+.4f}, "
                          f"worst {summary['worst_fc']:+.3f}, above {RESIDUAL_LIMIT_FC} fC: {summary['above_limit']} "
                          f"of {summary['count']} ({100 * summary['fraction_above_limit']:.1f} %), "
                          f"failed runs {summary['failed_runs']}")
                else:
                    print(f"  ENC {summary['enc_e']:.0f} e: too few good runs ({summary['failed_runs']} failed)")
            failed += [f"majority offset {row['offset_fc']:+.3f} fC at {row['enc_e']:.0f} e: {row.get('note', '')}"
                       for row in rows if row["status"] != "pass"]

        if "strip" in runs:
            begun = time.monotonic()
            rows = strip_runs(card, sizing, out, RELEASES, arguments.jobs)
            write_csv(out / "strip.csv", rows)
            timing.append(("strip", len(rows), time.monotonic() - begun))
            print(f"strip: {len(rows)} calibrations in {time.monotonic() - begun:.0f} s")
            for row in rows:
                if row["status"] == "pass":
                    print(f"  reset released {row['release_us']:.0f} us: code {row['code']:.1f}, threshold after DONE "
                          f"{row['threshold_after_done_fc']:+.4f} fC, at {STRIP_SETTLED * 1e3:.0f} ms "
                          f"{row['threshold_settled_fc']:+.4f} fC, moved {row['moved_fc']:+.4f} fC "
                          f"(baseline before the release {row['baseline_at_release_mv']:+.3f} mV)")
            failed += [f"strip release {row['release_us']:.0f} us: {row.get('note', '')}"
                       for row in rows if row["status"] != "pass"]

        if "rate" in runs:
            begun = time.monotonic()
            rows = rate_runs(card, sizing, out, RATES, arguments.jobs)
            write_csv(out / "rate.csv", rows)
            plot_rate(out / "rate.png", rows)
            timing.append(("rate", 2 * len(rows), time.monotonic() - begun))
            print(f"rate: {len(rows)} rates in {time.monotonic() - begun:.0f} s")
            for row in rows:
                if "shift_fc" in row:
                    print(f"  {row['rate_khz']:6.0f} kHz of {RATE_CHARGE_FC:g} fC: baseline {row['shift_mv']:+.3f} mV "
                          f"= {row['shift_fc']:+.4f} fC ({row['status']})")
            failed += [f"rate {row['rate_khz']:.0f} kHz: {row.get('note', '')}" for row in rows if row["status"] != "pass"]

        if "tail" in runs:
            begun = time.monotonic()
            rows, traces = tail_runs(card, sizing, out, LARGE_CHARGES_FC, arguments.jobs)
            write_csv(out / "tail.csv", rows)
            plot_tail(out / "tail.png", traces)
            timing.append(("tail", len(rows), time.monotonic() - begun))
            print(f"tail: {len(rows)} runs in {time.monotonic() - begun:.0f} s")
            for row in rows:
                if row["status"] == "pass":
                    print(f"  {row['charge_fc']:g} fC (peak {row['peak_mv']:.0f} mV): " + ", ".join(
                        f"{delay * 1e6:.0f} us after {row[f'offset_{delay * 1e6:.0f}us_mv']:+.3f} mV = "
                        f"{row[f'offset_{delay * 1e6:.0f}us_fc']:+.4f} fC" for delay in TAIL_DELAYS))
            failed += [f"tail {row['charge_fc']:g} fC: {row.get('note', '')}" for row in rows if row["status"] != "pass"]
        print(f"model runs: {time.monotonic() - started:.0f} s, gain {gain * 1e3:.2f} mV/fC")
        workers = max(1, min(arguments.jobs, sim.MAX_WORKERS))
        merge_timing(out / "timing.csv", [{"run": name, "simulations": count, "seconds": seconds, "workers": workers}
                                          for name, count, seconds in timing])
        write_csv(out / "sizing.csv", [sizing])
    except (RunError, CardError, sim.ModelRunError) as error:
        print(f"model_runs: {error}", file=sys.stderr)
        return 1

    if failed:
        for line in failed:
            print(f"model_runs: failed: {line}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
