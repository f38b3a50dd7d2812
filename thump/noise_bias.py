"""ENC and csa load headroom against the BIAS code, at tt and slow, from the noise bench."""

import argparse
import csv
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from thump import noise, tables

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "noise.sp"
CONFIG = ROOT / "signoff" / "thump.toml"
MADE_BY = "made by make noise-bias"

CODES = tuple(range(32))
JOBS = 3
STDCELL_SPICE = Path("libs.ref") / "sg13g2_stdcell" / "spice"


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    hbt: str
    res: str
    cap: str
    diode: str
    temperature_c: float
    vdd: float
    dvdd: float


# as in the locked limits; the core MOS library is for the standard cells
CORNERS = (
    Corner("tt", "mos_tt", "hbt_typ", "res_typ", "cap_typ", "dio_tt", 27.0, 1.5, 1.2),
    Corner("slow", "mos_ss", "hbt_wcs", "res_wcs", "cap_wcs", "dio_ss", 70.0, 1.425, 1.08),
)

# Printed by the noise bench, except input_ic_ua, which the sweep adds after its op
PRINTED = ("gain_mv_fc", "load_vsd_mv", "load_vdsat_mv", "input_ic_ua")
INPUT_CURRENT_LINES = (
    "let input_ic_ua = @q.x_channel.xcsa.xq_in.qnpn13g2[ic] * 1e6",
    "print input_ic_ua",
)
OUTPUT_FILES = ("onoise.txt", "noise_totals.txt")

COLUMNS = ("corner", "code", "ic_ua", "enc_e", "load_vsd_mv", "load_vdsat_mv", "saturated", "gain_mv_fc")
FLOAT_COLUMNS = ("ic_ua", "enc_e", "load_vsd_mv", "load_vdsat_mv", "gain_mv_fc")

# ngspice falls back to a transient operating point without an error
OPERATING_POINT_FAILURES = ("transient op", "aborted")


class NoiseBiasError(RuntimeError):
    pass


# Codes

def parse_codes(text):
    """'16-31' or '0,8,16-31' into sorted codes."""
    codes = set()
    for part in text.split(","):
        part = part.strip()
        match = re.fullmatch(r"(\d+)(?:-(\d+))?", part)
        if not match:
            raise NoiseBiasError(f"bad code list {text!r}: {part!r} is not N or N-M")
        first = int(match.group(1))
        last = int(match.group(2)) if match.group(2) else first
        if first > last or last > CODES[-1]:
            raise NoiseBiasError(f"bad code list {text!r}: codes run from {CODES[0]} to {CODES[-1]}")
        codes.update(range(first, last + 1))
    return tuple(sorted(codes))


# Deck

def default_code(deck_text):
    """The deck's own bias_code, the last .param that sets it."""
    found = None
    for line in deck_text.splitlines():
        if line.lstrip().lower().startswith(".param"):
            for match in re.finditer(r"\bbias_code\s*=\s*(\S+)", line):
                try:
                    found = int(match.group(1))
                except ValueError:
                    raise NoiseBiasError(f"noise deck sets bias_code to {match.group(1)!r}, not a code") from None
    if found is None:
        raise NoiseBiasError("noise deck sets no bias_code in a .param line")
    return found


def header_lines(corner, models, options):
    libraries = (("cornerMOShv.lib", corner.mos), ("cornerMOSlv.lib", corner.mos), ("cornerHBT.lib", corner.hbt),
                 ("cornerRES.lib", corner.res), ("cornerCAP.lib", corner.cap), ("cornerDIO.lib", corner.diode))
    lines = [f".lib {models / library} {section}" for library, section in libraries]
    lines += [f".temp {corner.temperature_c:g}", f".param vdd={corner.vdd:g} dvdd={corner.dvdd:g}"]
    if options:
        lines.append(f".option {options}")
    return lines


def sweep_deck(deck_text, deck_folder, corner, code, models, options):
    """The noise deck at one corner and code, with absolute include paths."""
    lines = deck_text.splitlines()
    if not lines:
        raise NoiseBiasError("noise deck is empty")
    output = [f"{lines[0]} ({corner.name}, bias code {code})"] + header_lines(corner, models, options)

    code_line = None
    operating_points = 0
    in_control = False
    for line in lines[1:]:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword in (".include", ".inc", ".lib") and len(fields) >= 2 and not in_control:
            path = Path(fields[1].strip("'\""))
            if not path.is_absolute():
                fields[1] = str(deck_folder / path)
            line = " ".join(fields)
        output.append(line)
        if keyword == ".param" and re.search(r"\bbias_code\s*=", line):
            code_line = len(output)
        elif keyword == ".control":
            in_control = True
        elif keyword == ".endc":
            in_control = False
        elif in_control and line.strip() == "op":
            operating_points += 1
            output.extend(INPUT_CURRENT_LINES)

    if code_line is None:
        raise NoiseBiasError("noise deck sets no bias_code in a .param line")
    if operating_points != 1:
        raise NoiseBiasError(f"noise deck has {operating_points} 'op' lines in .control, expected 1")
    # last .param wins
    output.insert(code_line, f".param bias_code={code}")
    return "\n".join(output) + "\n"


def spice_options():
    """[spice] options of the signoff configuration, so the sweep runs as the noise bench does."""
    try:
        with CONFIG.open("rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NoiseBiasError(f"cannot read {CONFIG}: {error}") from None
    options = config.get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise NoiseBiasError(f"{CONFIG}: [spice] options is not a string")
    return options.strip()


# Log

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


def check_operating_point(text, source):
    for number, line in enumerate(text.splitlines(), start=1):
        lowered = line.lower()
        if any(failure in lowered for failure in OPERATING_POINT_FAILURES):
            raise NoiseBiasError(f"{source}:{number}: operating point did not converge: {line.strip()!r}")


# One point

def write_startup(folder, root, ngspice_dir):
    tables.write_startup(folder, root, ngspice_dir)
    cells = root / tables.KIT / STDCELL_SPICE
    if not (cells / "sg13g2_stdcell.spice").is_file():
        raise NoiseBiasError(f"{cells / 'sg13g2_stdcell.spice'} not found")
    with (folder / ".spiceinit").open("a") as handle:
        handle.write(f"setcs sourcepath = ( $sourcepath {cells} )\n")


def measure(folder, deck, root, ngspice_dir, corner, code):
    folder.mkdir(parents=True, exist_ok=True)
    write_startup(folder, root, ngspice_dir)
    tables.run_ngspice(folder, "noise", deck, OUTPUT_FILES)

    log = folder / "noise.log"
    text = log.read_text()
    check_operating_point(text, log)
    values = read_printed(text, PRINTED, log)
    for name in ("input_ic_ua", "load_vdsat_mv"):
        if values[name] <= 0.0:
            raise NoiseBiasError(f"{log}: {name} = {values[name]:g} is not positive")
    enc = noise.enc_electrons(folder / "onoise.txt", values["gain_mv_fc"])
    return {
        "corner": corner.name,
        "code": code,
        "ic_ua": values["input_ic_ua"],
        "enc_e": enc,
        "load_vsd_mv": values["load_vsd_mv"],
        "load_vdsat_mv": values["load_vdsat_mv"],
        "saturated": values["load_vsd_mv"] > values["load_vdsat_mv"],
        "gain_mv_fc": values["gain_mv_fc"],
    }


def sweep(outdir, codes, jobs, corners=CORNERS):
    root, ngspice_dir = tables.kit_paths()
    models = ngspice_dir / "models"
    deck_text = DECK.read_text()
    options = spice_options()

    points = [(corner, code) for code in codes for corner in corners]
    rows = []
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {}
        for corner, code in points:
            deck = sweep_deck(deck_text, DECK.parent, corner, code, models, options)
            folder = outdir / corner.name / f"code{code:02d}"
            futures[pool.submit(measure, folder, deck, root, ngspice_dir, corner, code)] = (corner, code)
        for future in as_completed(futures):
            corner, code = futures[future]
            try:
                row = future.result()
            except (NoiseBiasError, tables.TablesError, noise.NoiseInputError) as error:
                raise NoiseBiasError(f"{corner.name} code {code}: {error}") from None
            rows.append(row)
            print(f"{corner.name} code {code:2d}: enc_e {row['enc_e']:.1f}, load Vsd {row['load_vsd_mv']:.0f} mV "
                  f"against Vdsat {row['load_vdsat_mv']:.0f} mV ({len(rows)}/{len(points)})",
                  file=sys.stderr, flush=True)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    order = {corner.name: index for index, corner in enumerate(corners)}
    return sorted(rows, key=lambda row: (order[row["corner"]], row["code"]))


# Table

def corner_rows(rows, corner):
    """One corner's rows by code, checked."""
    selected = [row for row in rows if row.get("corner") == corner]
    if not selected:
        raise NoiseBiasError(f"no rows for corner {corner!r}")
    codes = set()
    for row in selected:
        missing = [column for column in COLUMNS if column not in row]
        if missing:
            raise NoiseBiasError(f"{corner} row lacks {', '.join(missing)}")
        code = row["code"]
        if not isinstance(code, int) or isinstance(code, bool) or code not in CODES:
            raise NoiseBiasError(f"{corner}: {code!r} is not a code")
        if code in codes:
            raise NoiseBiasError(f"{corner}: code {code} appears twice")
        codes.add(code)
        for column in FLOAT_COLUMNS:
            value = row[column]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise NoiseBiasError(f"{corner} code {code}: {column} = {value!r} is not a number")
        if row["enc_e"] <= 0.0:
            raise NoiseBiasError(f"{corner} code {code}: enc_e = {row['enc_e']!r} is not positive")
        if not isinstance(row["saturated"], bool):
            raise NoiseBiasError(f"{corner} code {code}: saturated = {row['saturated']!r} is not yes or no")
    return sorted(selected, key=lambda row: row["code"])


def optimum_code(rows, corner):
    """Code of the lowest ENC; a tie goes to the lower code."""
    return min(corner_rows(rows, corner), key=lambda row: (row["enc_e"], row["code"]))["code"]


def saturation_edge(rows, corner):
    """First code, counting up, whose load is out of saturation; None if none is."""
    for row in corner_rows(rows, corner):
        if not row["saturated"]:
            return row["code"]
    return None


def enc_at(rows, corner, code):
    for row in corner_rows(rows, corner):
        if row["code"] == code:
            return row["enc_e"]
    raise NoiseBiasError(f"{corner}: no row for code {code}")


def write_table(path, rows):
    with path.open("w", newline="") as handle:
        handle.write(f"# {MADE_BY}: ENC at the shaper output, input transistor Ic and csa load headroom "
                     f"against the BIAS code\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([
                row["corner"], row["code"], f"{row['ic_ua']:.2f}", f"{row['enc_e']:.1f}",
                f"{row['load_vsd_mv']:.1f}", f"{row['load_vdsat_mv']:.1f}",
                "yes" if row["saturated"] else "no", f"{row['gain_mv_fc']:.2f}",
            ])


def read_table(path):
    """Rows of a table written by write_table; comment lines start with '#'."""
    path = Path(path)
    if not path.is_file():
        raise NoiseBiasError(f"{path}: table not found")
    rows = []
    header = None
    with path.open(newline="") as handle:
        numbered = ((number, line) for number, line in enumerate(handle, start=1)
                    if line.strip() and not line.startswith("#"))
        for number, line in numbered:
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
            if values["saturated"] not in ("yes", "no"):
                raise NoiseBiasError(f"{path}:{number}: saturated is {values['saturated']!r}, not yes or no")
            row["saturated"] = values["saturated"] == "yes"
            if not row["corner"] or not all(math.isfinite(row[column]) for column in FLOAT_COLUMNS):
                raise NoiseBiasError(f"{path}:{number}: unparsed line: {line.strip()!r}")
            rows.append(row)
    if header is None:
        raise NoiseBiasError(f"{path}: no header line")
    if not rows:
        raise NoiseBiasError(f"{path}: no rows")
    for corner in dict.fromkeys(row["corner"] for row in rows):
        corner_rows(rows, corner)
    return rows


# Plot

def plot(path, rows, corners, default):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    unsaturated_label = "load out of saturation"
    for corner in corners:
        selected = corner_rows(rows, corner)
        codes = [row["code"] for row in selected]
        line, = axes.plot(codes, [row["enc_e"] for row in selected], marker="o", markersize=3, label=corner)
        best = optimum_code(rows, corner)
        axes.plot([best], [enc_at(rows, corner, best)], marker="*", markersize=12, color=line.get_color(),
                  linestyle="none")
        outside = [row for row in selected if not row["saturated"]]
        if outside:
            axes.plot([row["code"] for row in outside], [row["enc_e"] for row in outside], marker="x",
                      markersize=8, color="tab:red", linestyle="none", label=unsaturated_label)
            unsaturated_label = None
    if unsaturated_label:
        axes.plot([], [], linestyle="none", label="load saturated at every code")
    axes.axvline(default, color="gray", linestyle="--", linewidth=1, label=f"default code {default}")

    # the lowest codes would flatten the minimum
    lowest = min(row["enc_e"] for row in rows if row["corner"] in corners)
    top = 1.5 * max(enc_at(rows, corner, optimum_code(rows, corner)) for corner in corners)
    clipped = [row["code"] for row in rows if row["corner"] in corners and row["enc_e"] > top]
    axes.set_ylim(0.95 * lowest, top)
    if clipped:
        axes.text(0.02, 0.03, f"codes up to {max(clipped)} off scale", transform=axes.transAxes,
                  fontsize=8, verticalalignment="bottom")

    axes.set_xlabel("BIAS code (star: minimum)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_title(f"ENC against BIAS code, 13 pF, {MADE_BY}", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# Command

def build(outdir, docdir, codes, jobs):
    default = default_code(DECK.read_text())
    if default not in codes:
        raise NoiseBiasError(f"the deck's default code {default} is not among the codes swept")
    outdir.mkdir(parents=True, exist_ok=True)
    docdir.mkdir(parents=True, exist_ok=True)

    rows = sweep(outdir, codes, jobs)
    names = [corner.name for corner in CORNERS]
    for name in names:
        if len(corner_rows(rows, name)) != len(codes):
            raise NoiseBiasError(f"{name}: {len(corner_rows(rows, name))} rows for {len(codes)} codes")

    write_table(docdir / "noise_bias.csv", rows)
    plot(docdir / "noise_bias.png", rows, names, default)
    return rows, names, default


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thump.noise_bias",
                                     description="ENC and csa load headroom against the BIAS code at tt and slow.")
    parser.add_argument("outdir", type=Path, help="one ngspice folder a corner and code, with decks and logs")
    parser.add_argument("docdir", type=Path, help="noise_bias.csv and noise_bias.png")
    parser.add_argument("--codes", default=f"{CODES[0]}-{CODES[-1]}", help="codes to run, e.g. 16-31 or 0,8,16-31")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once, one thread each")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if arguments.jobs < 1:
            raise NoiseBiasError(f"--jobs must be 1 or more, got {arguments.jobs}")
        codes = parse_codes(arguments.codes)
        rows, names, default = build(arguments.outdir.resolve(), arguments.docdir.resolve(), codes,
                                     arguments.jobs)
    except (NoiseBiasError, tables.TablesError, noise.NoiseInputError) as error:
        print(f"thump.noise_bias: error: {error}", file=sys.stderr)
        return 1

    for name in names:
        best = optimum_code(rows, name)
        edge = saturation_edge(rows, name)
        print(f"optimum_code_{name} = {best}")
        print(f"optimum_enc_{name} = {enc_at(rows, name, best):.1f}")
        print(f"enc_default_{name} = {enc_at(rows, name, default):.1f}")
        print(f"saturation_edge_{name} = {'none' if edge is None else edge}")
        if best in (codes[0], codes[-1]) and best not in (CODES[0], CODES[-1]):
            print(f"thump.noise_bias: note: the {name} minimum is at the end of the codes run; "
                  f"the true minimum may lie outside", file=sys.stderr)
    print(f"default_code = {default}")
    print(f"sweep_time_s = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
