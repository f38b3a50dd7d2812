"""Threshold scans on the channel's model with transient noise, and their error-function fits."""

import argparse
import csv
import math
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.special import erfc

from thump import model_sim as sim
from thump import plots
from thump.model_card import ELECTRONS_PER_FC, CardError, read_card

CHARGES_FC = (0.5, 1.0, 2.0)
POINTS = 13
SPAN_SIGMAS = 3.0
INJECTION = 200e-9
WINDOW = 60e-9
WIDTH_TOLERANCE = 0.10


class ScurveError(ValueError):
    pass


# Fit

def efficiency(thresholds, mean, width):
    return 0.5 * erfc((np.asarray(thresholds, dtype=float) - mean) / (math.sqrt(2.0) * width))


def check_points(thresholds, hits, trials):
    try:
        thresholds = np.asarray(thresholds, dtype=float)
        hits = np.asarray(hits, dtype=float)
        trials = np.asarray(trials, dtype=float)
    except (TypeError, ValueError):
        raise ScurveError("s-curve points must be numbers") from None
    if thresholds.ndim != 1 or thresholds.shape != hits.shape or thresholds.shape != trials.shape:
        raise ScurveError("thresholds, hits and trials must be equal-length lists")
    if thresholds.size < 4:
        raise ScurveError(f"an s-curve needs at least 4 points, got {thresholds.size}")
    if not (np.all(np.isfinite(thresholds)) and np.all(np.isfinite(hits)) and np.all(np.isfinite(trials))):
        raise ScurveError("s-curve points must be finite")
    if np.any(trials < 1) or np.any(trials != np.round(trials)) or np.any(hits != np.round(hits)):
        raise ScurveError("hits and trials must be whole numbers, trials at least 1")
    if np.any(hits < 0) or np.any(hits > trials):
        raise ScurveError("hits must lie between 0 and the number of trials")
    order = np.argsort(thresholds, kind="stable")
    return thresholds[order], hits[order], trials[order]


def fit_scurve(thresholds, hits, trials):
    """Binomial maximum-likelihood fit of 0.5 erfc((t - mean) / (sqrt 2 width)); the order of the points is free."""
    thresholds, hits, trials = check_points(thresholds, hits, trials)
    fractions = hits / trials
    if not (np.any(fractions > 0.5) and np.any(fractions < 0.5)):
        raise ScurveError("the scan does not cross 50 %, so its mean is outside the scanned range")
    half = len(fractions) // 2
    if not np.mean(fractions[:half]) > np.mean(fractions[-half:]):
        raise ScurveError("the hit fraction does not fall as the threshold rises")

    # start from the crossing of 50 % and the 16 to 84 % spread
    falling = np.maximum.accumulate(fractions[::-1])[::-1]
    span = thresholds[-1] - thresholds[0]
    def crossing(level):
        above = np.nonzero(falling >= level)[0]
        return thresholds[above[-1]] if above.size else thresholds[0]
    mean0 = crossing(0.5)
    width0 = max((crossing(0.16) - crossing(0.84)) / 2.0, span / (4.0 * len(thresholds)))

    eps = 1e-12
    def negative_log_likelihood(parameters):
        mean, log_width = parameters
        p = np.clip(efficiency(thresholds, mean, math.exp(log_width)), eps, 1.0 - eps)
        return -float(np.sum(hits * np.log(p) + (trials - hits) * np.log(1.0 - p)))

    result = minimize(negative_log_likelihood, [mean0, math.log(width0)], method="Nelder-Mead",
                      options={"xatol": 1e-9 * max(span, 1e-12), "fatol": 1e-10, "maxiter": 4000})
    if not result.success:
        raise ScurveError(f"s-curve fit did not converge: {result.message}")
    mean, width = float(result.x[0]), float(math.exp(result.x[1]))
    if not thresholds[0] <= mean <= thresholds[-1]:
        raise ScurveError(f"fitted mean {mean:g} lies outside the scan {thresholds[0]:g} to {thresholds[-1]:g}")

    # errors from the Fisher information
    z = (thresholds - mean) / width
    p = np.clip(efficiency(thresholds, mean, width), eps, 1.0 - eps)
    density = np.exp(-0.5 * z ** 2) / (math.sqrt(2.0 * math.pi) * width)
    d_mean = density
    d_width = density * z
    weight = trials / (p * (1.0 - p))
    information = np.array([[np.sum(weight * d_mean * d_mean), np.sum(weight * d_mean * d_width)],
                            [np.sum(weight * d_mean * d_width), np.sum(weight * d_width * d_width)]])
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError:
        raise ScurveError("s-curve fit has a singular information matrix") from None
    expected = trials * p
    chi2 = float(np.sum((hits - expected) ** 2 / (expected * (1.0 - p))))
    return {
        "mean": mean,
        "width": width,
        "mean_error": math.sqrt(covariance[0, 0]),
        "width_error": math.sqrt(covariance[1, 1]),
        "chi2": chi2,
        "degrees": len(thresholds) - 2,
    }


def width_check(width_fc, enc_fc, tolerance=WIDTH_TOLERANCE):
    """Ratio of the fitted width to the ENC that sized the source, and whether it is within the tolerance."""
    if not (math.isfinite(width_fc) and math.isfinite(enc_fc)) or width_fc <= 0.0 or enc_fc <= 0.0:
        raise ScurveError(f"width {width_fc!r} and ENC {enc_fc!r} must be positive numbers")
    ratio = width_fc / enc_fc
    return ratio, abs(ratio - 1.0) <= tolerance


def scan_thresholds(charge_fc, enc_fc, points=POINTS, span=SPAN_SIGMAS):
    return charge_fc + enc_fc * np.linspace(-span, span, points)


# Points file

POINT_FIELDS = ["charge_fc", "threshold_fc", "hits", "trials"]


def read_points(path):
    """Curves from a points CSV, keyed by charge; a missing column, a garbled value or an empty file fails."""
    path = Path(path)
    if not path.is_file():
        raise ScurveError(f"{path}: points file not found")
    curves = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or any(field not in reader.fieldnames for field in POINT_FIELDS):
            raise ScurveError(f"{path}: expected columns {', '.join(POINT_FIELDS)}")
        for number, row in enumerate(reader, start=2):
            try:
                charge = float(row["charge_fc"])
                point = (float(row["threshold_fc"]), float(row["hits"]), float(row["trials"]))
            except (TypeError, ValueError):
                raise ScurveError(f"{path}:{number}: garbled row {row}") from None
            curves.setdefault(charge, []).append(point)
    if not curves:
        raise ScurveError(f"{path}: no points")
    return {charge: tuple(map(list, zip(*points))) for charge, points in curves.items()}


def write_points(path, curves):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(POINT_FIELDS)
        for charge in sorted(curves):
            for threshold, hits, trials in zip(*curves[charge]):
                writer.writerow([f"{charge:.4g}", f"{threshold:.6f}", int(hits), int(trials)])


def fit_curves(curves, enc_fc, tolerance=WIDTH_TOLERANCE):
    """One result row a charge; a curve that cannot be fitted gives a failed row, not a skip."""
    rows = []
    for charge in sorted(curves):
        row = {"charge_fc": charge, "enc_fc": enc_fc}
        try:
            fit = fit_scurve(*curves[charge])
            ratio, within = width_check(fit["width"], enc_fc, tolerance)
            row.update(mean_fc=fit["mean"], mean_error_fc=fit["mean_error"], width_fc=fit["width"],
                       width_error_fc=fit["width_error"], width_over_enc=ratio, chi2=fit["chi2"],
                       degrees=fit["degrees"], status="pass" if within else "miss",
                       note="" if within else f"width off the ENC by more than {tolerance:.0%}")
        except ScurveError as error:
            row.update(status="fail", note=str(error))
        rows.append(row)
    return rows


RESULT_FIELDS = ["charge_fc", "mean_fc", "mean_error_fc", "width_fc", "width_error_fc", "enc_fc", "width_over_enc",
                 "chi2", "degrees", "status", "note"]


def write_results(path, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=RESULT_FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value)
                             for key, value in row.items() if key in RESULT_FIELDS})


# Scan decks

def worker_deck(card, sizing, points, seeds, first_seed):
    """points: (index, charge in fC, threshold in fC); every point gets seeds first_seed + index * seeds + k."""
    gain = sizing["gain_v_fc"]
    supply = card["model"]["logic_supply"]
    stop = INJECTION + WINDOW + 10e-9
    body = [
        "c_strip in 0 13p",
        "c_cal cal in 100f",
        f"v_edge edge 0 pwl(0 0 {sim.spice_value(INJECTION)} 0 {sim.spice_value(INJECTION + 1e-9)} 1)",
        "v_charge charge 0 dc 0",
        "b_cal cal_drive 0 v = v(edge) * v(charge)",
        "r_cal cal_drive cal 50",
        "v_thr thr 0 dc 0",
    ] + sim.noise_lines(sizing["trrandom_amplitude_v"], sizing["step_s"]) + sim.channel_lines()
    control = ["save v(hit)"]
    for index, charge, threshold in points:
        start = first_seed + index * seeds
        control += [
            f"alter v_charge dc = {sim.spice_value(charge * 10e-3)}",
            f"alter v_thr dc = {sim.spice_value(threshold * gain)}",
            f"foreach seed {' '.join(str(start + k) for k in range(seeds))}",
            "  setseed $seed",
            f"  tran 0.5n {sim.spice_value(stop)} 0 1n",
            f"  meas tran hit_max max v(hit) from={sim.spice_value(INJECTION)} "
            f"to={sim.spice_value(INJECTION + WINDOW)}",
            f"  echo hitrow {index} $seed $&hit_max",
            "  destroy all",
            "end",
        ]
    return sim.deck_text("THUMP model s-curve scan, one worker", card["path"], supply, body, control)


def count_hits(rows, points, seeds, first_seed, logic_supply):
    """Hits a point from rows (index, seed, highest HIT in the window); every seed must be there once."""
    seen = {}
    for index, seed, level in rows:
        key = (int(index), int(seed))
        if key in seen:
            raise ScurveError(f"point {key[0]} seed {key[1]} reported twice")
        seen[key] = level > logic_supply / 2.0
    hits = {}
    for index, _, _ in points:
        wanted = [(index, first_seed + index * seeds + k) for k in range(seeds)]
        missing = [seed for _, seed in wanted if (index, seed) not in seen]
        if missing:
            raise ScurveError(f"point {index}: {len(missing)} of {seeds} seeds have no result")
        hits[index] = sum(seen[key] for key in wanted)
    if len(seen) != len(points) * seeds:
        raise ScurveError(f"{len(seen) - len(points) * seeds} results belong to no scanned point")
    return hits


def plot(path, curves, rows):
    figure, axes = plots.new_figure((5.5, 3.4), 120)
    fits = {row["charge_fc"]: row for row in rows}
    for charge in sorted(curves):
        thresholds, hits, trials = (np.asarray(values, dtype=float) for values in curves[charge])
        line = axes.plot(thresholds, hits / trials, "o", markersize=3, label=f"{charge:g} fC")[0]
        row = fits.get(charge, {})
        if row.get("status") is not None and "mean_fc" in row:
            grid = np.linspace(thresholds.min(), thresholds.max(), 200)
            axes.plot(grid, efficiency(grid, row["mean_fc"], row["width_fc"]), "-", color=line.get_color(),
                      linewidth=1)
    axes.set_xlabel("threshold (fC)")
    axes.set_ylabel("hit fraction")
    axes.set_title("Model s-curves with transient noise", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    plots.save_figure(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m thump.scurve",
                                     description="threshold scans on the model with transient noise")
    parser.add_argument("--card", required=True, help="model card (.param enc_electrons, .model thump ...)")
    parser.add_argument("--out", default="build/scurve")
    parser.add_argument("--seeds", type=int, default=200)
    parser.add_argument("--charges", default=",".join(f"{q:g}" for q in CHARGES_FC), help="fC, comma separated")
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--jobs", type=int, default=sim.MAX_WORKERS)
    parser.add_argument("--first-seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    try:
        charges = [float(text) for text in arguments.charges.split(",")]
        if arguments.seeds < 1 or arguments.points < 4 or not charges:
            raise ScurveError("need at least 1 seed, 4 points and one charge")
        card = read_card(arguments.card, sim.VA)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        started = time.monotonic()

        sizing = sim.noise_sizing(card, out / "sizing")
        print("\n".join(sim.sizing_lines(sizing)))
        sim.check_sizing(sizing)
        enc_fc = sizing["enc_electrons"] / ELECTRONS_PER_FC
        sized = time.monotonic()

        points = []
        for charge in charges:
            for threshold in scan_thresholds(charge, enc_fc, arguments.points):
                points.append((len(points), charge, float(threshold)))
        workers = max(1, min(arguments.jobs, sim.MAX_WORKERS))
        jobs = [(worker_deck(card, sizing, points[w::workers], arguments.seeds, arguments.first_seed),
                 out / f"worker{w}", "scan") for w in range(workers)]
        outputs = sim.run_decks(jobs, workers)
        rows = [row for text in outputs for row in sim.result_rows(text, "hitrow", 3)]
        hits = count_hits(rows, points, arguments.seeds, arguments.first_seed, card["model"]["logic_supply"])
        scanned = time.monotonic()

        curves = {}
        for index, charge, threshold in points:
            entry = curves.setdefault(charge, ([], [], []))
            entry[0].append(threshold)
            entry[1].append(hits[index])
            entry[2].append(arguments.seeds)
        write_points(out / "scurve_points.csv", curves)
        with (out / "timing.csv").open("w") as handle:
            handle.write("run,simulations,seconds,workers,note\n")
            handle.write(f"sizing,3,{sized - started:.1f},1,\n")
            handle.write(f"scurve,{len(points) * arguments.seeds},{scanned - sized:.1f},{workers},\n")
        results = fit_curves(curves, enc_fc)
        write_results(out / "scurve.csv", results)
        plot(out / "scurve.png", curves, results)
    except (ScurveError, CardError, sim.ModelRunError) as error:
        print(f"scurve: {error}", file=sys.stderr)
        return 1

    print(f"{len(points)} points x {arguments.seeds} seeds on {workers} workers: sizing {sized - started:.0f} s, "
          f"scan {scanned - sized:.0f} s")
    print(f"{'charge_fc':>9} {'mean_fc':>8} {'width_fc':>8} {'enc_fc':>7} {'ratio':>6}  status")
    for row in results:
        if "mean_fc" in row:
            print(f"{row['charge_fc']:9.3g} {row['mean_fc']:8.4f} {row['width_fc']:8.4f} {row['enc_fc']:7.4f} "
                  f"{row['width_over_enc']:6.3f}  {row['status']}")
        else:
            print(f"{row['charge_fc']:9.3g} {'':8} {'':8} {row['enc_fc']:7.4f} {'':6}  fail: {row['note']}")
    # A width off the ENC is a recorded miss; a curve that could not be fitted fails the run.
    missed = [row for row in results if row["status"] == "miss"]
    if missed:
        print(f"scurve: {len(missed)} of {len(results)} curves miss the width comparison (recorded)")
    failed = [row for row in results if row["status"] == "fail"]
    if failed:
        print(f"scurve: {len(failed)} of {len(results)} curves could not be fitted", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
