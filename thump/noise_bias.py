"""ENC against the BIAS code and against the detector capacitance, from signoff sim runs of the noise bench."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

MADE_BY = "made by make noise-bias"
CORNERS = ("tt", "slow", "cold", "fast")
CODES = tuple(range(32))
SWEEPS = {"bias": "bias_code", "cdet": "cdet"}
PRINTED = ("gain_mv_fc", "load_vsd_mv")
COLUMNS = ("corner", "code", "cdet_pf", "enc_e", "gain_mv_fc", "load_vsd_mv")
FLOAT_COLUMNS = ("cdet_pf", "enc_e", "gain_mv_fc", "load_vsd_mv")
DEFAULT_CODE = 26
DEFAULT_CDET_PF = 13.0

SCALES = {"f": 1e-3, "p": 1.0, "n": 1e3}


class NoiseBiasError(RuntimeError):
    pass


# Parameters as signoff prints them

def code_value(text):
    """'20.0' or '20' into 20."""
    try:
        value = float(text)
    except ValueError:
        raise NoiseBiasError(f"bias_code {text!r} is not a number") from None
    if value != int(value) or int(value) not in CODES:
        raise NoiseBiasError(f"bias_code {text!r} is not a code from {CODES[0]} to {CODES[-1]}")
    return int(value)


def picofarads(text):
    """'13p', '2.5p' or '1n' into pF."""
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([fpn])?", text.strip())
    if not match:
        raise NoiseBiasError(f"cdet {text!r} is not a capacitance")
    if match.group(2) is None:
        return float(match.group(1)) * 1e12
    return float(match.group(1)) * SCALES[match.group(2)]


# One signoff sim folder

def read_enc(values_path, parameter):
    """(corner, parameter text, enc) of the enc rows in spec/values.csv."""
    values_path = Path(values_path)
    if not values_path.is_file():
        raise NoiseBiasError(f"{values_path}: not found")
    found = []
    with values_path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or header[:4] != ["row", "where", "value", "unit"]:
            raise NoiseBiasError(f"{values_path}:1: header is {header!r}, expected row,where,value,unit,...")
        for number, fields in enumerate(reader, start=2):
            if not fields or fields[0] != "enc":
                continue
            match = re.fullmatch(rf"(\S+) {re.escape(parameter)}=(\S+)", fields[1])
            if not match:
                raise NoiseBiasError(f"{values_path}:{number}: 'where' is {fields[1]!r}, "
                                     f"expected 'CORNER {parameter}=VALUE'")
            try:
                enc = float(fields[2])
            except ValueError:
                raise NoiseBiasError(f"{values_path}:{number}: enc {fields[2]!r} is not a number") from None
            if not math.isfinite(enc) or enc <= 0.0:
                raise NoiseBiasError(f"{values_path}:{number}: enc {fields[2]!r} is not a positive number")
            found.append((match.group(1), match.group(2), enc))
    if not found:
        raise NoiseBiasError(f"{values_path}: no enc rows")
    return found


def read_printed(text, names, source):
    """Values of 'name = number' lines, each name printed exactly once."""
    found = {name: [] for name in names}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("=", 1)
        name = fields[0].strip()
        if name not in found:
            continue
        try:
            value = float(fields[1]) if len(fields) == 2 else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise NoiseBiasError(f"{source}:{number}: unparsed value: {line.strip()!r}")
        found[name].append(value)

    values = {}
    for name, seen in found.items():
        if not seen:
            raise NoiseBiasError(f"{source}: no '{name} = value' line")
        if len(seen) > 1:
            raise NoiseBiasError(f"{source}: '{name}' printed {len(seen)} times")
        values[name] = seen[0]
    return values


def read_sweep(folder, parameter):
    """Rows of one signoff sim run of the noise bench over one parameter."""
    folder = Path(folder)
    rows = []
    for corner, text, enc in read_enc(folder / "spec" / "values.csv", parameter):
        log = folder / "spec" / "noise" / f"{corner}_{parameter}_{text}" / "run.log"
        if not log.is_file():
            raise NoiseBiasError(f"{log}: not found")
        printed = read_printed(log.read_text(), PRINTED, log)
        code = code_value(text) if parameter == "bias_code" else DEFAULT_CODE
        cdet = picofarads(text) if parameter == "cdet" else DEFAULT_CDET_PF
        rows.append({"corner": corner, "code": code, "cdet_pf": cdet, "enc_e": enc, **printed})
    return rows


def run_seconds(folder):
    """Wall time of a signoff sim run, first deck started to last log written."""
    runs = sorted(Path(folder, "spec", "noise").glob("*/run.log"))
    if not runs:
        raise NoiseBiasError(f"{folder}: no noise runs")
    starts = [run.with_name("run.log.cmd").stat().st_mtime for run in runs]
    ends = [run.stat().st_mtime for run in runs]
    return max(ends) - min(starts)


# Rows

def corner_rows(rows, corner, key="code"):
    """One corner's rows, checked and sorted by code or by cdet_pf."""
    selected = [row for row in rows if row.get("corner") == corner]
    if not selected:
        raise NoiseBiasError(f"no rows for corner {corner!r}")
    seen = set()
    for row in selected:
        missing = [column for column in COLUMNS if column not in row]
        if missing:
            raise NoiseBiasError(f"{corner} row lacks {', '.join(missing)}")
        code = row["code"]
        if not isinstance(code, int) or isinstance(code, bool) or code not in CODES:
            raise NoiseBiasError(f"{corner}: {code!r} is not a code")
        for column in FLOAT_COLUMNS:
            value = row[column]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise NoiseBiasError(f"{corner} code {code}: {column} = {value!r} is not a number")
        if row["enc_e"] <= 0.0:
            raise NoiseBiasError(f"{corner} code {code}: enc_e = {row['enc_e']!r} is not positive")
        if row[key] in seen:
            raise NoiseBiasError(f"{corner}: {key} {row[key]:g} appears twice")
        seen.add(row[key])
    return sorted(selected, key=lambda row: row[key])


def optimum_code(rows, corner):
    """Code of the lowest ENC; a tie goes to the lower code."""
    return min(corner_rows(rows, corner), key=lambda row: (row["enc_e"], row["code"]))["code"]


def enc_at(rows, corner, code):
    for row in corner_rows(rows, corner):
        if row["code"] == code:
            return row["enc_e"]
    raise NoiseBiasError(f"{corner}: no row for code {code}")


# Table

def write_table(path, rows, about, seconds):
    with Path(path).open("w", newline="") as handle:
        handle.write(f"# {MADE_BY}: {about}, noise bench through signoff sim, {seconds:.0f} s\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["corner"], row["code"], f"{row['cdet_pf']:g}", f"{row['enc_e']:.1f}",
                             f"{row['gain_mv_fc']:.2f}", f"{row['load_vsd_mv']:.1f}"])


def read_table(path, key="code"):
    """Rows of a table written by write_table, and its comment line."""
    path = Path(path)
    if not path.is_file():
        raise NoiseBiasError(f"{path}: table not found")
    rows = []
    header = None
    comment = ""
    with path.open(newline="") as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            if line.startswith("#"):
                comment = comment or line[1:].strip()
                continue
            fields = next(csv.reader([line]))
            if header is None:
                header = tuple(field.strip() for field in fields)
                if header != COLUMNS:
                    raise NoiseBiasError(f"{path}:{number}: header is {','.join(header)}, "
                                         f"expected {','.join(COLUMNS)}")
                continue
            if len(fields) != len(COLUMNS):
                raise NoiseBiasError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            values = dict(zip(COLUMNS, (field.strip() for field in fields)))
            try:
                row = {"corner": values["corner"], "code": int(values["code"])}
                for column in FLOAT_COLUMNS:
                    row[column] = float(values[column])
            except ValueError:
                raise NoiseBiasError(f"{path}:{number}: unparsed line: {line.strip()!r}") from None
            if not row["corner"] or not all(math.isfinite(row[column]) for column in FLOAT_COLUMNS):
                raise NoiseBiasError(f"{path}:{number}: unparsed line: {line.strip()!r}")
            rows.append(row)
    if header is None:
        raise NoiseBiasError(f"{path}: no header line")
    if not rows:
        raise NoiseBiasError(f"{path}: no rows")
    for corner in dict.fromkeys(row["corner"] for row in rows):
        corner_rows(rows, corner, key)
    return rows, comment


# Command

def build(folder):
    """enc_bias.csv and enc_cdet.csv from the two signoff sim runs under folder."""
    folder = Path(folder)
    results = {}
    for name, parameter in SWEEPS.items():
        run = folder / name
        rows = read_sweep(run, parameter)
        key = "code" if parameter == "bias_code" else "cdet_pf"
        for corner in CORNERS:
            corner_rows(rows, corner, key)
        order = {corner: index for index, corner in enumerate(CORNERS)}
        rows.sort(key=lambda row: (order.get(row["corner"], len(order)), row[key]))
        seconds = run_seconds(run)
        about = "ENC against the BIAS code at 13 pF" if name == "bias" else \
            f"ENC against the detector capacitance at BIAS code {DEFAULT_CODE}"
        write_table(folder / f"enc_{name}.csv", rows, about, seconds)
        results[name] = (rows, seconds)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thump.noise_bias",
                                     description="ENC tables from signoff sim runs of the noise bench.")
    parser.add_argument("folder", type=Path, help="holds bias/ and cdet/, each a signoff sim --out folder")
    arguments = parser.parse_args(argv)
    try:
        results = build(arguments.folder)
    except NoiseBiasError as error:
        print(f"thump.noise_bias: error: {error}", file=sys.stderr)
        return 1

    rows, seconds = results["bias"]
    codes = sorted({row["code"] for row in rows})
    for corner in CORNERS:
        best = optimum_code(rows, corner)
        print(f"optimum_code_{corner} = {best}")
        print(f"optimum_enc_{corner} = {enc_at(rows, corner, best):.1f}")
        if best in (codes[0], codes[-1]):
            print(f"thump.noise_bias: note: the {corner} minimum is at the end of the codes run; "
                  f"the true minimum may lie outside", file=sys.stderr)
    for name, (_, seconds) in results.items():
        print(f"{name}_run_s = {seconds:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
