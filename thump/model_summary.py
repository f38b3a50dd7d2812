"""Summary of the model runs and s-curves for the datasheet, from their CSV files."""

import argparse
import csv
import sys
from pathlib import Path

from thump import model_runs, scurve


class SummaryError(ValueError):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise SummaryError(f"{path}: not found (run its make target first)")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SummaryError(f"{path}: no rows")
    return rows


def number(row, key, path="", scale=1.0):
    try:
        return float(row[key]) * scale
    except (KeyError, TypeError, ValueError):
        raise SummaryError(f"{path}: row has no number under {key!r}: {row}") from None


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def status_cell(row):
    status = row.get("status", "")
    note = (row.get("note") or "").strip()
    return status if not note else f"{status}: {note}"


def summary_text(scurve_dir, runs_dir, more_runs=(), card="tt"):
    """Markdown of the runs on one card; more_runs are (card, folder) pairs of calibrations on others."""
    scurve_dir, runs_dir = Path(scurve_dir), Path(runs_dir)
    more_runs = [(name, Path(folder)) for name, folder in more_runs]
    sizing_path = runs_dir / "sizing.csv"
    sizing = read_rows(sizing_path)[0]
    gain = number(sizing, "gain_v_fc", sizing_path, 1e3)
    enc = number(sizing, "enc_electrons", sizing_path)
    lines = [
        "# Model runs",
        "",
        "Every figure here comes from the channel's behavioural model (model/thump.va, compiled by OpenVAF) in "
        "ngspice, with the parameters of one model card, not from transistors. The model's gain at the shaper "
        f"output is {gain:.2f} mV/fC and the card's ENC is {enc:.0f} e. The transient noise is a seeded uniform "
        "trrandom source at the model's noise port (ahead of the shaper), held for "
        f"{number(sizing, 'step_s', sizing_path, 1e9):.1f} ns a value and sized from the model's response to one "
        "held value, so that the output rms equals the ENC times the gain per electron.",
        "",
        "## Noise sizing",
        "",
    ]
    lines += table(["Quantity", "Value"], [
        ["wanted output rms (mV)", f"{number(sizing, 'target_rms_v', sizing_path, 1e3):.3f}"],
        ["source std (mV)", f"{number(sizing, 'source_std_v', sizing_path, 1e3):.4f}"],
        ["output rms in a long run without charge (mV)", f"{number(sizing, 'check_output_rms_v', sizing_path, 1e3):.3f}"],
        ["output excess kurtosis", f"{number(sizing, 'output_excess_kurtosis', sizing_path):.3f}"],
    ])

    scurve_path = scurve_dir / "scurve.csv"
    curves = read_rows(scurve_path)
    points_path = scurve_dir / "scurve_points.csv"
    points = read_rows(points_path)
    trials = sorted({int(number(row, "trials", points_path)) for row in points})
    lines += ["", "## S-curves", "",
              f"The scans have {len(points)} threshold points of {', '.join(str(t) for t in trials)} seeds each, "
              "with the charge injected by a 1 ns edge through 100 fF and 13 pF from the input to ground. A hit is "
              f"HIT above half the logic supply within {scurve.WINDOW * 1e9:.0f} ns of the edge. The fit is a binomial maximum-likelihood error function. The "
              "discriminator takes the highest point of signal and noise in that window, so the 50 % point sits "
              "above the charge and the width below the ENC, and more so at small charges, whose peak is flatter "
              "against the noise.", ""]
    rows = []
    for row in curves:
        if row.get("mean_fc"):
            rows.append([row["charge_fc"], f"{number(row, 'mean_fc', scurve_path):.4f} ± "
                         f"{number(row, 'mean_error_fc', scurve_path):.4f}",
                         f"{number(row, 'width_fc', scurve_path):.4f} ± {number(row, 'width_error_fc', scurve_path):.4f}",
                         f"{number(row, 'enc_fc', scurve_path):.4f}", f"{number(row, 'width_over_enc', scurve_path):.3f}",
                         status_cell(row)])
        else:
            rows.append([row["charge_fc"], "", "", row.get("enc_fc", ""), "", status_cell(row)])
    lines += table(["Charge (fC)", "50 % point (fC)", "Width (fC)", "ENC (fC)", "Width / ENC", "Result"], rows)
    lines += ["", "![s-curves](../scurve/scurve.png)"]

    lines += ["", "## Calibration with noise", "",
              "One calibration a process, the logic in Icarus through d_cosim, the clock at 40 MHz with 1 ns "
              f"edges and reset released at {model_runs.RESET_RELEASE * 1e6:.1f} us. The offsets are drawn with a fixed seed around zero, with a few "
              "across the trim range. The residual is the zero-charge threshold after DONE, from the final code, "
              "the offset and the trim step; threshold ramps with the noise switched off give the same figure to "
              "0.01 fC in every run that passed. The decision spread is the residual's spread against a search "
              "without noise.", ""]
    rows = []
    for name, folder in [(card, runs_dir), *more_runs]:
        majority_path = folder / "majority_summary.csv"
        for row in read_rows(majority_path):
            if row.get("sigma_fc"):
                rows.append([name, f"{number(row, 'enc_e', majority_path):.0f}", row["count"],
                             f"{number(row, 'sigma_fc', majority_path):.4f}",
                             f"{number(row, 'decision_sigma_fc', majority_path):.4f}",
                             f"{number(row, 'mean_fc', majority_path):+.4f}", f"{number(row, 'worst_fc', majority_path):+.3f}",
                             f"{row['above_limit']} ({100 * number(row, 'fraction_above_limit', majority_path):.1f} %)",
                             row["failed_runs"]])
            else:
                rows.append([name, row.get("enc_e", ""), "", "", "", "", "", "", row.get("failed_runs", "")])
    lines += table(["Card", "ENC (e)", "Channels", "Residual sigma (fC)", "Decision spread (fC)", "Mean (fC)", "Worst (fC)",
                    f"Above {model_runs.RESIDUAL_LIMIT_FC:g} fC", "Failed runs"], rows)
    lines += ["", "![residuals](residuals.png)"]

    strip_path = runs_dir / "strip.csv"
    lines += ["", "## Strip relaxation after power-up", "",
              "The strip is 13 pF to ground and 200 pF to the implant, which starts at the input's DC level and "
              "relaxes through 1.5 MOhm (300 us) with 0.5 nA of leakage. The model has no SETTLE_N, so its time "
              "zero is both power-up and the settle release. The clock starts 0.5 us before the reset release, "
              "noise is on during the calibration only, and threshold ramps find the zero-charge threshold right "
              f"after DONE and again at {model_runs.STRIP_SETTLED * 1e3:.0f} ms.", ""]
    rows = []
    for row in read_rows(strip_path):
        if row.get("moved_fc"):
            rows.append([f"{number(row, 'release_us', strip_path):.0f}",
                         f"{number(row, 'baseline_at_release_mv', strip_path):+.3f}", row["code"],
                         f"{number(row, 'threshold_after_done_fc', strip_path):+.4f}",
                         f"{number(row, 'threshold_settled_fc', strip_path):+.4f}",
                         f"{number(row, 'moved_fc', strip_path):+.4f}", status_cell(row)])
        else:
            rows.append([row.get("release_us", ""), "", "", "", "", "", status_cell(row)])
    lines += table(["Reset release (us)", "Baseline before it (mV)", "Code", "Threshold after DONE (fC)",
                    f"Threshold at {model_runs.STRIP_SETTLED * 1e3:.0f} ms (fC)", "Moved (fC)", "Result"], rows)

    rate_path = runs_dir / "rate.csv"
    lines += ["", "## Baseline against the hit rate", "",
              f"Periodic {model_runs.RATE_CHARGE_FC:g} fC hits as 1 ns current pulses into the input for "
              f"{model_runs.RATE_RUN * 1e6:.0f} us; the baseline is the shaper "
              "output 20 ns before each of the last hits, against the same instants without hits. A negative "
              "shift raises the effective threshold.", ""]
    rows = []
    for row in read_rows(rate_path):
        rows.append([f"{number(row, 'rate_khz', rate_path):.0f}",
                     f"{number(row, 'shift_mv', rate_path):+.3f}" if row.get("shift_mv") else "",
                     f"{number(row, 'shift_fc', rate_path):+.4f}" if row.get("shift_fc") else "", status_cell(row)])
    lines += table(["Rate (kHz)", "Shift (mV)", "Shift (fC)", "Result"], rows)
    lines += ["", "![shift against rate](rate.png)"]

    tail_path = runs_dir / "tail.csv"
    lines += ["", "## Tail after a large hit", "",
              "One hit as a 1 ns current pulse; the offset is the shaper output against its value just before the hit.",
              ""]
    rows = []
    for row in read_rows(tail_path):
        if row.get("peak_mv"):
            rows.append([row["charge_fc"], f"{number(row, 'peak_mv', tail_path):.0f}",
                         f"{number(row, 'offset_10us_mv', tail_path):+.3f} ({number(row, 'offset_10us_fc', tail_path):+.4f})",
                         f"{number(row, 'offset_50us_mv', tail_path):+.3f} ({number(row, 'offset_50us_fc', tail_path):+.4f})",
                         status_cell(row)])
        else:
            rows.append([row.get("charge_fc", ""), "", "", "", status_cell(row)])
    lines += table(["Charge (fC)", "Peak (mV)", "10 us after, mV (fC)", "50 us after, mV (fC)", "Result"], rows)
    lines += ["", "![tail](tail.png)"]

    timing = read_rows(scurve_dir / "timing.csv") + read_rows(runs_dir / "timing.csv")
    for name, folder in more_runs:
        timing += [dict(row, run=f"{row['run']}, {name} card") for row in read_rows(folder / "timing.csv")]
    lines += ["", "## Run times", "", "Single-threaded ngspice, at most two processes at a time.", ""]
    lines += table(["Run", "Simulations", "Wall time (s)", "Workers"],
                   [[row["run"], row["simulations"], f"{float(row['seconds']):.0f}", row["workers"]] for row in timing])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m thump.model_summary")
    parser.add_argument("--scurve", default="build/scurve")
    parser.add_argument("--runs", default="build/model_runs")
    parser.add_argument("--card", default="tt", help="corner of the card that --runs used")
    parser.add_argument("--more", action="append", default=[], metavar="CARD=FOLDER",
                        help="calibration runs on another card, for example slow=build/model_runs/slow")
    arguments = parser.parse_args(argv)
    try:
        more = [entry.split("=", 1) for entry in arguments.more]
        if any(len(pair) != 2 for pair in more):
            raise SummaryError(f"--more takes CARD=FOLDER, found {arguments.more}")
        text = summary_text(arguments.scurve, arguments.runs, more, arguments.card)
    except SummaryError as error:
        print(f"model_summary: {error}", file=sys.stderr)
        return 1
    path = Path(arguments.runs) / "summary.md"
    path.write_text(text)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
