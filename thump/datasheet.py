"""The channel's datasheet, doc/datasheet.md and its plots, from the last sign-off run and the sweeps."""

import argparse
import csv
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from thump import model_summary, noise_bias, plots, power_blocks

ROOT = Path(__file__).resolve().parents[1]
MADE_BY = "make datasheet"
CORNERS = ("tt", "slow", "cold", "fast")
PLOT_SIZE = (6, 4)
PLOT_DPI = 100
PLOT_LIMIT_BYTES = 80_000

MODEL_BENCHES = ("model",)
LOGIC_BENCHES = ("logic", "flow")
MORE_CARDS = ("slow",)
IMAGE = re.compile(r"!\[([^\]]*)\]\(([^)]+)\)")

PULSE_FILE = "pulse_shape.txt"
TIMEWALK_FILE = "timewalk_delay.txt"
TRIM_FILE = "offset_codes.txt"
TRIM_HEADER = ("code", "half", "trip_fc")
TRIM_SCAN = Path("model_trim") / "trim_codes.txt"
TRIM_SCAN_HEADER = ("code", "threshold_mv")


class DatasheetError(RuntimeError):
    pass


# Sign-off values

@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    detail: str
    value: float
    unit: str
    netlist: str = ""


def split_where(where):
    """'slow sample 12' into ('slow', 'sample 12'); 'tt cdet=1p' into ('tt', 'cdet=1p')."""
    fields = where.split(None, 1)
    if not fields:
        raise DatasheetError("empty 'where'")
    return fields[0], fields[1] if len(fields) == 2 else ""


def read_values(path):
    """Rows of signoff's spec/values.csv; its netlist column is not used."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    values = []
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [field.strip() for field in header[:4]] != ["row", "where", "value", "unit"]:
            raise DatasheetError(f"{path}:1: header is {header!r}, expected row,where,value,unit,...")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(header):
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
            if not math.isfinite(value) or not fields[0].strip():
                raise DatasheetError(f"{path}:{number}: unparsed line: {','.join(fields)!r}")
            corner, detail = split_where(fields[1])
            netlist_column = fields[4].strip() if len(fields) > 4 else ""
            values.append(Value(fields[0].strip(), corner, detail, value, fields[3].strip(), netlist_column))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def worst(values, minimum=None, maximum=None):
    """The value nearest its limit: the highest under a lone max, the lowest over a lone min."""
    if not values:
        raise DatasheetError("no values to pick the worst from")
    if maximum is not None and minimum is None:
        return max(values, key=lambda entry: entry.value)
    if minimum is not None and maximum is None:
        return min(values, key=lambda entry: entry.value)
    raise DatasheetError("the worst of several values needs a lone min or a lone max")


# Netlists of a run

CELL_COMMENT = re.compile(r"^\*\s+(\S+?)(,\s*extracted by (\S+))?\s*$")


def read_cells(path):
    """Each subcircuit of a run's cells.spice with its source: 'extracted by Magic' or 'schematic'."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    cells = {}
    comment = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = CELL_COMMENT.match(line)
        if match:
            comment = match
            continue
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise DatasheetError(f"{path}:{number}: .subckt without a name")
            name = fields[1]
            if comment is None or comment.group(1) != name:
                raise DatasheetError(f"{path}:{number}: subcircuit {name} has no '* {name}' line before it")
            cells[name] = f"extracted by {comment.group(3)}" if comment.group(2) else "schematic"
            comment = None
        elif line.strip() and not line.startswith("*"):
            comment = None
    if not cells:
        raise DatasheetError(f"{path}: no subcircuits")
    return cells


def bench_folders(spec_dir, bench, corner):
    """A bench's run folders at one corner: CORNER, or CORNER_sample_N, CORNER_NAME_VALUE..."""
    folder = Path(spec_dir) / bench
    return sorted(path for path in folder.glob(f"{corner}*")
                  if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))


def netlist(spec_dir, bench, corner):
    """'extracted', 'schematic' or 'model' for one bench at one corner, and its extracted cells."""
    return netlist_cells(spec_dir, bench, corner)[:2]


def netlist_cells(spec_dir, bench, corner, transistors=False):
    """As netlist, with the cells simulated from their schematics too. A model bench's figures come
    from the model, unless transistors asks for the netlist of its block runs."""
    if bench in MODEL_BENCHES and not transistors:
        return "model", (), ()
    if bench in LOGIC_BENCHES:
        return "logic", (), ()
    folders = bench_folders(spec_dir, bench, corner)
    if not folders:
        raise DatasheetError(f"{Path(spec_dir) / bench}: no run folder for {corner}")
    seen = set()
    for folder in folders:
        cells = read_cells(folder / "cells.spice")
        seen.add((tuple(sorted(name for name, source in cells.items() if source != "schematic")),
                  tuple(sorted(name for name, source in cells.items() if source == "schematic"))))
    if len(seen) != 1:
        raise DatasheetError(f"{bench} at {corner}: runs differ in which cells are extracted")
    extracted, schematic = seen.pop()
    return ("extracted" if extracted else "schematic"), extracted, schematic


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def bench_label(spec_dir, bench, transistors=False):
    """Words for a bench's netlists over the corners, as its run folders show them."""
    seen = {netlist_cells(spec_dir, bench, corner, transistors) for corner in CORNERS}
    if len(seen) != 1:
        raise DatasheetError(f"{bench}: the corners differ in which cells are extracted")
    kind, extracted, schematic = seen.pop()
    if kind == "model":
        return "the Verilog-A model"
    if kind == "logic":
        return "the RTL, its synthesised netlist or the routed logic, with no SPICE netlist"
    if not extracted:
        return "schematics alone"
    label = f"extracted {words(extracted)}"
    return label + (", other cells from schematics" if schematic else "")


# Run identity

def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
    return result.stdout


def tracked_files():
    return set(git("ls-files").splitlines())


def tree_state():
    """Short commit and whether the tree has changes, at the time the datasheet is made."""
    commit = git("rev-parse", "--short", "HEAD").strip()
    changes = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines() if line.strip()]
    return commit, not changes


def changed_inputs(report, root, tracked=None):
    """Input files of a run whose hash differs from the file in the tree now, and the inputs left
    uncompared because git does not track them (built files such as GDS, which carry their build time)."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError("report.json lists no inputs")
    changed = []
    built = []
    for name, digest in sorted(inputs.items()):
        path = (Path(root) / name).resolve()
        relative = path.relative_to(Path(root).resolve()).as_posix() if path.is_relative_to(Path(root).resolve()) else name
        if tracked is not None and relative not in tracked:
            built.append(relative)
            continue
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(relative)
    return sorted(set(changed)), sorted(set(built))


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    for key in ("verdict", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}'")
    return report


def whole_run(run_dir):
    """The report of a sign-off run that ran every check, with its table of values. A run limited by
    --only (as make layout leaves it) is partial and can't feed the datasheet."""
    report = read_report(Path(run_dir) / "report.json")
    if report["verdict"] == "PARTIAL" or report.get("not_run"):
        raise DatasheetError(f"{run_dir}: a partial sign-off run (not run: {', '.join(report.get('not_run', [])) or 'none listed'})")
    row_statuses(report)
    values = Path(run_dir) / "spec" / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"{values}: not found")
    return report


def row_statuses(report):
    """Row name to signoff's status and text, from the spec check."""
    spec = report["checks"].get("spec")
    if not spec:
        raise DatasheetError("report.json has no spec check")
    return {item["name"]: (item["status"], item.get("text", "")) for item in spec.get("items", [])}


# Logs and small tables

def read_printed(path, name):
    """The one value printed as 'name = number' in a log."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("=", 1)
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                found.append(float(fields[1].split()[0]))
            except (ValueError, IndexError):
                raise DatasheetError(f"{path}:{number}: unparsed value: {line.strip()!r}") from None
    if len(found) != 1:
        raise DatasheetError(f"{path}: '{name}' printed {len(found)} times, expected once")
    if not math.isfinite(found[0]):
        raise DatasheetError(f"{path}: '{name}' is not finite")
    return found[0]


def read_columns(path, header=None):
    """Rows of numbers from a deck's wrdata or echo table; the header line, if given, must match."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if header is not None and not rows and number == 1:
            if fields != list(header):
                raise DatasheetError(f"{path}:1: header is {line.strip()!r}, expected {' '.join(header)!r}")
            continue
        width = len(header) if header else 2
        if len(fields) != width:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            row = tuple(float(field) for field in fields)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unparsed line: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{path}:{number}: unparsed line: {line.strip()!r}")
        rows.append(row)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: {len(rows)} rows, expected at least 2")
    return rows


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path}: row without a reason: {line.strip()!r}")
        rows.append((fields[0], fields[1].strip()))
    return rows


# Configuration

def load_config(path):
    """The configuration with its included files, rows in their order."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    included = {}
    if "include" in config:
        included = load_config(ROOT / config["include"])
        for row in included.get("spec", []):
            row["locked"] = True
    merged = dict(included)
    for key, value in config.items():
        if key in ("spec", "bench", "corner"):
            merged[key] = included.get(key, []) + value
        elif key != "include":
            merged[key] = value
    return merged


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    else:
        raise DatasheetError(f"row {row['name']} has no limit")
    return text + (" (stretch)" if row.get("stretch") else "")


def figure_text(value):
    if value == 0:
        return "0"
    digits = 3 - int(math.floor(math.log10(abs(value)))) - 1
    return f"{value:.{max(digits, 0)}f}" if abs(value) >= 1e-3 else f"{value:.2g}"


# Plots

def save(figure, axes, path, title):
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    plots.save_figure(figure, path, PLOT_LIMIT_BYTES)


def plot_curves(path, curves, xlabel, ylabel, title, marker=None):
    """curves: label to a list of (x, y)."""
    figure, axes = plots.new_figure(PLOT_SIZE, PLOT_DPI)
    for label, points in curves.items():
        axes.plot([x for x, _ in points], [y for _, y in points], marker=marker, markersize=3, label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.legend(fontsize=8)
    save(figure, axes, path, title)


def plot_trim(path, samples, nominal):
    """samples: corner to a list of (code, half, trip) lists, one a sample; one panel a corner. HALF low
    points are joined, the HALF high point (the search's final setting) is a dot. nominal: corner to the
    (code, trip) list of the nominal circuit at every code, HALF low, drawn in black."""
    figure, panels = plots.new_figure(PLOT_SIZE, PLOT_DPI, 2, 2, sharex=True, sharey=True)
    for axes, (corner, curves) in zip(panels.flat, samples.items()):
        axes.plot([x for x, _ in nominal[corner]], [y for _, y in nominal[corner]], color="black",
                  linewidth=1.2, marker=".", markersize=3)
        for points in curves:
            low = [(code, trip) for code, half, trip in points if half == 0]
            high = [(code, trip) for code, half, trip in points if half != 0]
            line, = axes.plot([x for x, _ in low], [y for _, y in low], linewidth=0.6, alpha=0.7)
            axes.plot([x for x, _ in high], [y for _, y in high], marker="o", markersize=3, linestyle="none",
                      color=line.get_color())
        axes.axhline(0, color="gray", linewidth=0.8)
        axes.set_title(f"{corner}, {len(curves)} samples", fontsize=8)
        axes.grid(True, alpha=0.3)
        axes.tick_params(labelsize=7)
        axes.set_xticks([0, 4, 8, 12, 15])
    for axes in panels[1]:
        axes.set_xlabel("TRIM code", fontsize=8)
    for axes in panels[:, 0]:
        axes.set_ylabel("trip (fC)", fontsize=8)
    figure.suptitle("VTHP - VTHN where HIT falls at zero charge: samples (offset bench), nominal (black, model bench)",
                    fontsize=8)
    plots.save_figure(figure, path, PLOT_LIMIT_BYTES)


# Sections

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def bench_of(row):
    figure = row.get("figure", "")
    if "." not in figure:
        raise DatasheetError(f"row {row['name']}: figure {figure!r} is not BENCH.NAME")
    return figure.split(".", 1)[0]


def row_lines(row, values, spec_dir, statuses, pending=()):
    """Table lines of one row: one per detail other than a sample (cdet=1p, offset_fc=0.35)."""
    name = row["name"]
    found = [entry for entry in values if entry.row == name]
    bench = bench_of(row)
    sampled = "samples" in row
    details = list(dict.fromkeys(entry.detail for entry in found if not sampled))
    if sampled or not details:
        details = [""]

    lines = []
    for detail in details:
        cells = []
        netlists = set()
        for corner in CORNERS:
            here = [entry for entry in found if entry.corner == corner and (sampled or entry.detail == detail)]
            if not here:
                cells.append("")
                continue
            if sampled:
                picked = worst(here, row.get("min"), row.get("max"))
                cells.append(f"{figure_text(picked.value)} (worst of {len(here)})")
            else:
                if len(here) != 1:
                    raise DatasheetError(f"{name} at {corner} {detail}: {len(here)} values, expected 1")
                cells.append(figure_text(here[0].value))
            netlists.add(netlist(spec_dir, bench, corner)[0])
        status, _ = statuses.get(name, ("", ""))
        if name in pending:
            state = "pending"
        elif row.get("stretch"):
            state = "stretch, gates nothing"
        elif not found:
            state = "not measured"
        else:
            state = {"pass": "met", "fail": "missed", "open": "open"}.get(status, status or "no status")
        label = f"{name}, {detail}" if detail else name
        lines.append([label, limit_text(row), *cells, ", ".join(sorted(netlists)) or "none", state])
    return lines


# Curves from the run

def corner_curves(spec_dir, bench, filename, header=None):
    """Corner to the table a bench wrote in its folder at that corner."""
    curves = {}
    for corner in CORNERS:
        folder = Path(spec_dir) / bench / corner
        curves[corner] = read_columns(folder / filename, header)
    return curves


def trim_curves(spec_dir):
    """Corner to one (code, half, trip) list a mismatch sample."""
    curves = {}
    for corner in CORNERS:
        folders = [path for path in bench_folders(spec_dir, "offset", corner) if "_sample_" in path.name]
        if not folders:
            raise DatasheetError(f"{Path(spec_dir) / 'offset'}: no sample folders for {corner}")
        curves[corner] = [read_columns(folder / TRIM_FILE, TRIM_HEADER) for folder in folders]
    return curves


def trim_scan(spec_dir, gains):
    """Corner to the nominal (code, trip in fC) list of the model bench's scan of every code."""
    scans = {}
    for corner in CORNERS:
        rows = read_columns(Path(spec_dir) / "model" / corner / TRIM_SCAN, TRIM_SCAN_HEADER)
        if [code for code, _ in rows] != list(range(16)):
            raise DatasheetError(f"model bench at {corner}: the trim scan does not hold codes 0 to 15")
        scans[corner] = [(code, threshold / gains[corner]) for code, threshold in rows]
    return scans


def read_blocks(path):
    """(block, supply, current in uA, power in uW) rows of the power_blocks bench."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != power_blocks.HEADER:
        raise DatasheetError(f"{path}:1: header is {rows[0] if rows else None!r}, expected {','.join(power_blocks.HEADER)}")
    blocks = []
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(power_blocks.HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(power_blocks.HEADER)}")
        try:
            current, power = float(fields[2]), float(fields[3])
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unparsed line: {','.join(fields)!r}") from None
        if not (math.isfinite(current) and math.isfinite(power)):
            raise DatasheetError(f"{path}:{number}: unparsed line: {','.join(fields)!r}")
        blocks.append((fields[0], fields[1], current, power))
    if not blocks:
        raise DatasheetError(f"{path}: no blocks")
    return blocks


def block_power(blocks_dir):
    """Rows of block, supply and power (uW) at each corner, and the corners' totals."""
    tables = {corner: read_blocks(Path(blocks_dir) / "spec" / "power_blocks" / corner / power_blocks.TABLE)
              for corner in CORNERS}
    keys = [(block, supply) for block, supply, _, _ in tables["tt"]]
    for corner, blocks in tables.items():
        if [(block, supply) for block, supply, _, _ in blocks] != keys:
            raise DatasheetError(f"power_blocks at {corner}: blocks differ from those at tt")
    rows = [[block, supply.upper(), *(f"{round(tables[corner][index][3], 1) + 0.0:.1f}" for corner in CORNERS)]
            for index, (block, supply) in enumerate(keys)]
    totals = {corner: sum(power for _, _, _, power in blocks) for corner, blocks in tables.items()}
    return rows, totals


def shown(path):
    """A path relative to the project where it lies inside it."""
    path = Path(path).resolve()
    return path.relative_to(ROOT).as_posix() if path.is_relative_to(ROOT) else str(path)


def model_section(scurve_dir, runs_dir, out_dir):
    """The model runs' summary as datasheet sections, its plots copied next to the datasheet."""
    try:
        text = model_summary.summary_text(scurve_dir, runs_dir,
                                          [(card, Path(runs_dir) / card) for card in MORE_CARDS])
    except model_summary.SummaryError as error:
        raise DatasheetError(f"model runs: {error}") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("# ") or (not lines and not line.strip()):
            continue
        if line.startswith("## "):
            line = f"### {line[3:]} (model)"
        for match in IMAGE.finditer(line):
            source = (Path(runs_dir) / match.group(2)).resolve()
            if not source.is_file():
                raise DatasheetError(f"model runs: {source} not found")
            target = Path(out_dir) / f"datasheet_{source.name}"
            shutil.copyfile(source, target)
            plots.check_size(target, PLOT_LIMIT_BYTES)
            line = line.replace(match.group(0), f"![{match.group(1)}]({target.name})")
        lines.append(line)
    return lines


# Document

def provenance_note(spec_dir, benches):
    extracted = set()
    schematic = set()
    for bench in benches:
        if bench in LOGIC_BENCHES:
            continue
        for corner in CORNERS:
            if not bench_folders(spec_dir, bench, corner):
                continue
            for folder in bench_folders(spec_dir, bench, corner)[:1]:
                for name, source in read_cells(folder / "cells.spice").items():
                    (schematic if source == "schematic" else extracted).add((name, source))
    extracted_names = sorted({name for name, _ in extracted})
    schematic_names = sorted({name for name, _ in schematic} - set(extracted_names))
    sources = sorted({source.removeprefix("extracted by ") for _, source in extracted})
    return extracted_names, schematic_names, sources


def write(out_dir, run_dir, core_dir, noise_dir, pending_path, scurve_dir, runs_dir, blocks_dir):
    out_dir = Path(out_dir)
    spec_dir = Path(run_dir) / "spec"
    report = read_report(Path(run_dir) / "report.json")
    statuses = row_statuses(report)
    values = read_values(spec_dir / "values.csv")
    config = load_config(ROOT / "signoff" / "thump.toml")
    rows = config.get("spec", [])
    commit, clean = tree_state()
    changed, built = changed_inputs(report, ROOT, tracked_files())
    pending = read_pending(pending_path)
    pending_rows = {key.split(":")[-1] for key, _ in pending if key.startswith("thump:spec:")}
    spec_seconds = report["checks"].get("spec", {}).get("seconds")

    core_report = read_report(Path(core_dir) / "report.json")
    core_values = read_values(Path(core_dir) / "spec" / "values.csv")

    bias_rows, _ = noise_bias.read_table(Path(noise_dir) / "enc_bias.csv")
    cdet_rows, _ = noise_bias.read_table(Path(noise_dir) / "enc_cdet.csv", key="cdet_pf")

    pulses = corner_curves(spec_dir, "pulse", PULSE_FILE)
    delays = corner_curves(spec_dir, "timewalk", TIMEWALK_FILE, ("charge_fc", "delay_ns"))
    charges = [charge for charge, _ in delays["tt"]]
    for corner, points in delays.items():
        if [charge for charge, _ in points] != charges:
            raise DatasheetError(f"timewalk at {corner}: charges differ from those at tt")
    trims = trim_curves(spec_dir)
    gains = {}
    for corner in CORNERS:
        found = [entry.value for entry in values if entry.row == "gain" and entry.corner == corner]
        if len(found) != 1:
            raise DatasheetError(f"values.csv: {len(found)} gain values at {corner}, expected 1")
        gains[corner] = found[0]
    scans = trim_scan(spec_dir, gains)
    block_rows, block_totals = block_power(blocks_dir)
    power_log = spec_dir / "power" / "tt"
    power = {name: read_printed(power_log / "run.log", name) for name in ("avdd_mw", "dvdd_mw")}
    power.update({name: read_printed(power_log / "post.log", name) for name in ("logic_mw", "total_mw")})
    ports, operation = readme_parts(ROOT / "README.md")

    by_row = {row["name"]: bench_of(row) for row in rows}
    disagree = [entry for entry in values if entry.row in by_row and entry.netlist == "schematic"
                and by_row[entry.row] not in MODEL_BENCHES + LOGIC_BENCHES
                and netlist(spec_dir, by_row[entry.row], entry.corner)[0] == "extracted"]

    labels = {bench: bench_label(spec_dir, bench) for bench in ("pulse", "timewalk", "offset")}
    labels["bias"] = bench_label(Path(noise_dir) / "bias" / "spec", "noise")
    labels["cdet"] = bench_label(Path(noise_dir) / "cdet" / "spec", "noise")

    out_dir.mkdir(parents=True, exist_ok=True)
    benches = sorted({bench_of(row) for row in rows})
    extracted, schematic, sources = provenance_note(spec_dir, benches)
    run_name = f"the sign-off run in {shown(run_dir)}"

    # plots
    plot_curves(out_dir / "datasheet_pulse.png",
                {corner: [(t * 1e9, v) for t, v in points] for corner, points in pulses.items()},
                "time (ns), charge injected at 200 ns", "SHP - SHN (mV)",
                "Pulse at the shaper output for 1 fC, pulse bench")
    plot_curves(out_dir / "datasheet_timewalk.png", {corner: list(points) for corner, points in delays.items()},
                "charge (fC)", "HIT delay after injection (ns)",
                "Delay against charge at a 1 fC threshold, timewalk bench", marker="o")
    plot_trim(out_dir / "datasheet_trim.png",
              {corner: [list(points) for points in curves] for corner, curves in trims.items()}, scans)
    plot_curves(out_dir / "datasheet_enc_cdet.png",
                {corner: [(row["cdet_pf"], row["enc_e"]) for row in noise_bias.corner_rows(cdet_rows, corner, "cdet_pf")]
                 for corner in CORNERS},
                "detector capacitance (pF)", "ENC (e rms)",
                f"ENC against detector capacitance, BIAS code {noise_bias.DEFAULT_CODE}, noise bench", marker="o")
    plot_curves(out_dir / "datasheet_enc_bias.png",
                {corner: [(row["code"], row["enc_e"]) for row in noise_bias.corner_rows(bias_rows, corner)]
                 for corner in CORNERS},
                "BIAS code", "ENC (e rms)", "ENC against the BIAS code at 13 pF, noise bench", marker="o")

    lines = [
        "# THUMP channel datasheet",
        "",
        f"Made by `{MADE_BY}`, not by hand. Every figure is taken from {run_name} "
        f"(verdict {report['verdict']}), from `make noise-bias` and `make power-blocks`, or from the model's runs, as each section says.",
        "",
        "## The channel",
        "",
        "THUMP is one binary readout channel for a silicon microstrip tracker on IHP SG13G2. The charge of one "
        "strip is integrated by a bipolar charge amplifier, shaped by a differential CR-RC filter with an offset "
        "servo, compared with a threshold shared by a column of channels, and turned into one hit bit on the "
        "1.2 V logic supply. At start-up a successive-approximation search in the logic trims the channel's "
        "zero-charge threshold with a 4-bit current DAC. The input transistor runs at the collector current "
        "that minimises the ENC for CR-RC shaping, set by the BIAS pins.",
        "",
    ]

    # ports and operation
    lines += [
        "## Pins",
        "",
        "The pins as the README's Ports section gives them.",
        "",
        ports,
        "",
        "## Operation",
        "",
        operation,
        "",
    ]

    # specification rows
    header = ("Row", "Limit", *CORNERS, "Netlist", "Status")
    locked = [row for row in rows if row.get("locked")]
    own = [row for row in rows if not row.get("locked")]
    lines += ["## Specification rows", "",
              "The result at each corner of the specification's rows. A sampled row gives the worst of its "
              "fixed-seed mismatch samples at that corner. Status is the sign-off run's own.", ""]
    lines.append(markdown_table(header, [line for row in locked for line in row_lines(row, values, spec_dir, statuses, pending_rows)]))
    lines += ["", "## The project's own rows", ""]
    own_lines = [line for row in own for line in row_lines(row, values, spec_dir, statuses, pending_rows)]
    core_spec = Path(core_dir) / "spec"
    core_rows = load_config(ROOT / "signoff" / "core.toml").get("spec", [])
    for row in core_rows:
        for line in row_lines(row, core_values, core_spec, row_statuses(core_report)):
            own_lines.append([f"{line[0]} (core run)", *line[1:]])
    core_benches = sorted({bench_of(row) for row in core_rows})
    lines.append(markdown_table(header, own_lines))
    lines += [
        "",
        f"The core run (`signoff run signoff/core.toml`, verdict {core_report['verdict']}) simulates "
        + "; ".join(f"its {bench} bench with {bench_label(core_spec, bench)}" for bench in core_benches) + ".",
        "",
    ]

    # provenance
    lines += [
        "## Provenance",
        "",
        f"The datasheet was made at commit {commit}, with {'a clean tree' if clean else 'uncommitted changes in the tree'}. "
        "The run records no commit of its own. "
        + ("Every source file that the run lists as an input has the same content in this tree, so the run "
           "matches this commit's circuits and benches" if not changed else
           f"{len(changed)} of the source files that the run lists as inputs differ from this tree "
           f"({', '.join(changed[:6])}{', ...' if len(changed) > 6 else ''}), so the run is from another state "
           "of the design than this commit")
        + (f". The built inputs ({', '.join(built)}) are not compared, since a rebuild changes their bytes."
           if built else ".")
        + (f" The run's specification check took {spec_seconds:.0f} s." if spec_seconds else ""),
        "",
        f"Each bench's netlists are read from the run's cells.spice, not from the netlist column of values.csv"
        + (f", which reads 'schematic' for {len(disagree)} values whose bench ran with extracted cells. "
           if disagree else ", which agrees with cells.spice here. ")
        + f"In this run {' and '.join(extracted) or 'no cell'} "
        f"{'are' if len(extracted) != 1 else 'is'} simulated from {' and '.join(sources) or 'no'} extraction, "
        f"and {', '.join(schematic)} from their schematics. A row marked \"extracted\" ran with the extracted "
        "cells and the other blocks' schematics, one marked \"schematic\" with schematics alone, one marked "
        "\"model\" on the Verilog-A model, and one marked \"logic\" on the calibration logic in Icarus or the "
        "OpenROAD flow.",
        "",
    ]

    # power
    lines += [
        "## Power",
        "",
        "Power at tt from the power bench, the analog part from a 2 us transient and the logic from the "
        "synthesised netlist with OpenSTA (post script). The power bench splits power by supply, and the "
        "table after it by block.",
        "",
        markdown_table(("Part", "Power (mW)", "Source"), [
            ("AVDD, every analog block", f"{power['avdd_mw']:.3f}", "power bench, transient"),
            ("DVDD in the transient, the discriminator's output stage and the bench's standard cells",
             f"{power['dvdd_mw']:.3f}", "power bench, transient"),
            ("calibration logic, one calibration", f"{power['logic_mw']:.3f}", "OpenSTA, typical Liberty"),
            ("total", f"{power['total_mw']:.3f}", "power bench and its post script"),
        ]),
        "",
    ]

    lines += [
        "### Power by block",
        "",
        "DC power at the power bench's operating point (no charge, TRIM 8, HALF high, BIAS 26) from the "
        "power_blocks bench (`make power-blocks`), which gives each block of the channel its own supply "
        "branch. A current is counted in the block whose supply pin it enters. The bias_dac and trim_dac "
        "sink their currents from the csa and from the thresh_amp's loads, so those blocks carry them and "
        "the two DACs show about zero.",
        "",
        markdown_table(("Block", "Supply", *(f"{corner} (uW)" for corner in CORNERS)),
                       block_rows + [["total", "", *(f"{block_totals[corner]:.1f}" for corner in CORNERS)]]),
        "",
    ]

    # curves
    best = [(corner, noise_bias.optimum_code(bias_rows, corner),
             f"{noise_bias.enc_at(bias_rows, corner, noise_bias.optimum_code(bias_rows, corner)):.0f}",
             f"{noise_bias.enc_at(bias_rows, corner, noise_bias.DEFAULT_CODE):.0f}") for corner in CORNERS]
    lines += [
        "## Curves",
        "",
        "### Pulse shape",
        "",
        "The differential shaper output for 1 fC at each corner, from the pulse bench of the sign-off run "
        f"({labels['pulse']}).",
        "",
        "![pulse](datasheet_pulse.png)",
        "",
        "### ENC against detector capacitance",
        "",
        f"The noise bench at BIAS code {noise_bias.DEFAULT_CODE} through `make noise-bias` ({labels['cdet']}). "
        "Like the model runs, the sweep records no commit of its own.",
        "",
        "![ENC against detector capacitance](datasheet_enc_cdet.png)",
        "",
        "### ENC against the BIAS code",
        "",
        f"The noise bench at 13 pF through `make noise-bias` ({labels['bias']}). The best code is the lowest "
        "ENC among the codes run, so it is known to the spacing of those codes.",
        "",
        markdown_table(("Corner", "Best code", "ENC at the best code (e rms)",
                        f"ENC at code {noise_bias.DEFAULT_CODE} (e rms)"), best),
        "",
        "![ENC against the BIAS code](datasheet_enc_bias.png)",
        "",
        "### Threshold against the trim code",
        "",
        "The threshold (VTHP - VTHN, in fC of the sample's own gain) at which HIT falls with no charge, for "
        "each mismatch sample of the offset bench in the sign-off run. The lines join TRIM codes 0, 8 and 15 "
        "with HALF low, the codes that the bench sweeps, and the dot is the code that the search's rule picks, "
        "with HALF high. The black line is the nominal circuit at every code with HALF low, from the model "
        "bench's DC scan in the same run, in fC of the pulse bench's gain at that corner. The trip falls by one "
        "trim step a code, so the channel's zero-charge threshold rises by the same step (offset bench: "
        f"{labels['offset']}; model bench: {bench_label(spec_dir, 'model', transistors=True)}).",
        "",
        "![threshold against trim code](datasheet_trim.png)",
        "",
        "### Timewalk against charge",
        "",
        "HIT delay after the injection edge at a 1 fC threshold, from the timewalk bench of the sign-off run "
        f"({labels['timewalk']}). The timewalk row is the delay at 1.25 fC less the delay at 10 fC.",
        "",
        markdown_table(("Charge (fC)", *CORNERS),
                       [(f"{charge:g}", *(f"{dict(delays[corner])[charge]:.1f}" for corner in CORNERS))
                        for charge in charges]),
        "",
        "![timewalk](datasheet_timewalk.png)",
        "",
    ]
    lines += ["## Model runs", "",
              f"From `make scurve SEEDS=200` and `make model-runs`, read from {shown(scurve_dir)} and {shown(runs_dir)} "
              "when the datasheet is made. Those runs record no commit of their own. Their cards come from the "
              "model bench at tt and slow (`build/model_card_CORNER.sp`).", ""]
    lines += model_section(scurve_dir, runs_dir, out_dir)
    lines.append("")
    lines += [
        "### Layouts",
        "",
        "The drawn core, csa and shaper, from layout/core.py.",
        "",
        "![csa layout](csa_layout.png)",
        "",
        "![shaper layout](shaper_layout.png)",
        "",
        "## Open items",
        "",
        "The rows and parts still open, as the project's pending list gives them when the datasheet is made.",
        "",
        markdown_table(("Item", "Reason"), pending),
        "",
    ]
    (out_dir / "datasheet.md").write_text("\n".join(lines))
    return out_dir / "datasheet.md"


def readme_section(text, heading):
    """Body of a '## heading' section of the README."""
    match = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match or not match.group(1).strip():
        raise DatasheetError(f"README has no '## {heading}' section")
    return match.group(1).strip()


def readme_parts(path):
    """The README's port table and the first paragraph of its operation."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    text = path.read_text()
    ports = readme_section(text, "Ports")
    if not ports.startswith("| Port |"):
        raise DatasheetError(f"{path}: the Ports section does not start with its table")
    operation = readme_section(text, "Operation").split("\n\n")[0]
    return ports, " ".join(operation.split())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thump.datasheet", description="doc/datasheet.md and its plots.")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "thump")
    parser.add_argument("--core-run", type=Path, default=ROOT / "build" / "signoff" / "core")
    parser.add_argument("--noise", type=Path, default=ROOT / "build" / "noise_bias")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--scurve", type=Path, default=ROOT / "build" / "scurve")
    parser.add_argument("--model-runs", type=Path, default=ROOT / "build" / "model_runs")
    parser.add_argument("--power-blocks", type=Path, default=ROOT / "build" / "power_blocks")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--whole", type=Path, nargs="+", metavar="RUN",
                        help="only check that each sign-off run folder holds a whole run, and write nothing")
    arguments = parser.parse_args(argv)
    if arguments.whole:
        try:
            for run_dir in arguments.whole:
                whole_run(run_dir)
        except DatasheetError as error:
            print(f"thump.datasheet: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        path = write(arguments.out, arguments.run.resolve(), arguments.core_run.resolve(),
                     arguments.noise.resolve(), arguments.pending, arguments.scurve.resolve(),
                     arguments.model_runs.resolve(), arguments.power_blocks.resolve())
    except (DatasheetError, noise_bias.NoiseBiasError, plots.PlotError) as error:
        print(f"thump.datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
