import hashlib
import json
from pathlib import Path

import pytest

from thump import datasheet
from thump.datasheet import DatasheetError, Value

CASES = Path(__file__).parent / "cases" / "datasheet"


# values.csv

def test_read_values():
    values = datasheet.read_values(CASES / "values.csv")
    assert values[0] == Value("gain", "tt", "", 54.607067111, "mV/fC", "schematic")
    assert values[2] == Value("csa_stability", "tt", "cdet=1p", 76.7136, "deg", "schematic")
    assert values[5].detail == "sample 2"
    assert values[-1] == Value("startup_fast_hot", "fast", "temp=70 vdd=1.425", 0.70468, "us", "schematic")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("54.607067111", "54.6x"), ":2: value '54.6x' is not a number"),
    (lambda text: text.replace("48.800650344", "nan"), ":3: unparsed line"),
    (lambda text: text.replace(",deg,schematic\n", ",deg\n", 1), ":4: 4 fields, expected 5"),
    (lambda text: text.replace("row,where", "name,where"), ":1: header is"),
    (lambda text: text.splitlines()[0] + "\n", "no values"),
])
def test_read_values_garbled(tmp_path, change, message):
    path = tmp_path / "values.csv"
    path.write_text(change((CASES / "values.csv").read_text()))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


def test_read_values_missing(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_values(tmp_path / "values.csv")


# Worst of samples

def samples(*numbers):
    return [Value("row", "tt", f"sample {index}", number, "fC") for index, number in enumerate(numbers, start=1)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_under_a_max_is_the_highest(order):
    picked = datasheet.worst(samples(0.046, 0.057, 0.001)[::order], maximum=0.1)
    assert picked.value == 0.057


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_a_min_is_the_lowest(order):
    picked = datasheet.worst(samples(76.7, 74.1, 88.2)[::order], minimum=45)
    assert picked.value == 74.1


def test_worst_needs_one_limit():
    with pytest.raises(DatasheetError, match="lone min or a lone max"):
        datasheet.worst(samples(1.0, 2.0), minimum=0, maximum=3)
    with pytest.raises(DatasheetError, match="no values"):
        datasheet.worst([], maximum=1)


# cells.spice

def test_read_cells():
    cells = datasheet.read_cells(CASES / "cells.spice")
    assert cells == {"csa": "extracted by Magic", "sg13g2_buf_1": "schematic", "bias_ref": "schematic"}


def test_read_cells_garbled(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text((CASES / "cells.spice").read_text().replace("* bias_ref\n", ""))
    with pytest.raises(DatasheetError, match="subcircuit bias_ref has no"):
        datasheet.read_cells(path)
    path.write_text("* nothing here\n")
    with pytest.raises(DatasheetError, match="no subcircuits"):
        datasheet.read_cells(path)
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_cells(tmp_path / "absent.spice")


def run_folder(tmp_path, bench, name, cells_text):
    folder = tmp_path / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells_text)
    return folder


def test_netlist_of_a_bench(tmp_path):
    extracted = (CASES / "cells.spice").read_text()
    schematic = extracted.replace("* csa, extracted by Magic", "* csa")
    run_folder(tmp_path, "pulse", "tt", extracted)
    run_folder(tmp_path, "loop", "tt_cdet_1p", schematic)
    run_folder(tmp_path, "loop", "tt_cdet_13p", schematic)
    run_folder(tmp_path, "offset", "tt_sample_1", extracted)
    run_folder(tmp_path, "offset", "tt_sample_2", schematic)
    spec = tmp_path / "spec"
    assert datasheet.netlist(spec, "pulse", "tt") == ("extracted", ("csa",))
    assert datasheet.netlist(spec, "loop", "tt") == ("schematic", ())
    assert datasheet.netlist(spec, "model", "tt") == ("model", ())
    with pytest.raises(DatasheetError, match="runs differ"):
        datasheet.netlist(spec, "offset", "tt")
    with pytest.raises(DatasheetError, match="no run folder for slow"):
        datasheet.netlist(spec, "pulse", "slow")


# Rows of the table

def test_row_lines(tmp_path):
    cells = (CASES / "cells.spice").read_text()
    for bench, name in (("pulse", "tt"), ("pulse", "slow"), ("loop", "tt_cdet_1p"), ("loop", "tt_cdet_13p"),
                        ("offset", "tt_sample_1"), ("offset", "tt_sample_2"), ("offset", "tt_sample_3")):
        run_folder(tmp_path, bench, name, cells)
    values = datasheet.read_values(CASES / "values.csv")
    statuses = {"gain": ("pass", ""), "offset_trimmed": ("fail", "")}
    spec = tmp_path / "spec"

    gain = {"name": "gain", "figure": "pulse.gain_mv_fc", "min": 40, "max": 65, "unit": "mV/fC"}
    assert datasheet.row_lines(gain, values, spec, statuses) == [
        ["gain", "40 to 65 mV/fC", "54.6", "48.8", "", "", "extracted", "met"]]

    offset = {"name": "offset_trimmed", "figure": "offset.residual_fc", "max": 0.1, "unit": "fC", "samples": 16}
    assert datasheet.row_lines(offset, values, spec, statuses) == [
        ["offset_trimmed", "at most 0.1 fC", "0.0571 (worst of 3)", "", "", "", "extracted", "missed"]]

    stability = {"name": "csa_stability", "figure": "loop.phase_margin_deg", "min": 45, "unit": "deg"}
    lines = datasheet.row_lines(stability, values, spec, statuses)
    assert [line[0] for line in lines] == ["csa_stability, cdet=1p", "csa_stability, cdet=13p"]
    assert [line[2] for line in lines] == ["76.7", "88.2"]

    stretch = {"name": "none_yet", "figure": "model.gain_error_pct", "max": 5, "stretch": True}
    assert datasheet.row_lines(stretch, values, spec, statuses)[0][-1] == "stretch, gates nothing"
    missing = {"name": "model_agreement", "figure": "model.gain_error_pct", "max": 5, "unit": "%"}
    assert datasheet.row_lines(missing, values, spec, statuses)[0][-2:] == ["none", "not measured"]
    assert datasheet.row_lines(missing, values, spec, statuses, {"model_agreement"})[0][-1] == "pending"


def test_limit_text():
    assert datasheet.limit_text({"name": "a", "min": 40, "max": 65, "unit": "mV/fC"}) == "40 to 65 mV/fC"
    assert datasheet.limit_text({"name": "a", "max": 1000, "unit": "e rms", "stretch": True}) == \
        "at most 1000 e rms (stretch)"
    assert datasheet.limit_text({"name": "a", "min": 0}) == "at least 0"
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.limit_text({"name": "a"})


# Logs and tables

def test_read_printed(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("avdd_mw = 9.8642780000e-01\npeak = 5.6e-02 at= 2.2e-07\nlogic: 120 cells\n")
    assert datasheet.read_printed(log, "avdd_mw") == pytest.approx(0.986427)
    assert datasheet.read_printed(log, "peak") == pytest.approx(0.056)
    with pytest.raises(DatasheetError, match="printed 0 times"):
        datasheet.read_printed(log, "dvdd_mw")
    log.write_text("avdd_mw = 1.0\navdd_mw = 2.0\n")
    with pytest.raises(DatasheetError, match="printed 2 times"):
        datasheet.read_printed(log, "avdd_mw")
    log.write_text("avdd_mw = x\n")
    with pytest.raises(DatasheetError, match=":1: unparsed value"):
        datasheet.read_printed(log, "avdd_mw")
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_printed(tmp_path / "absent.log", "avdd_mw")


def test_read_columns(tmp_path):
    rows = datasheet.read_columns(CASES / "offset_codes.txt", datasheet.TRIM_HEADER)
    assert rows == [(0.0, 0.0, 0.7961), (8.0, 0.0, -0.0979), (15.0, 0.0, -0.8961), (7.0, 1.0, 0.0085)]

    path = tmp_path / "pulse_shape.txt"
    path.write_text(" 1.5005e-07  9.56e-03 \n 1.5015e-07  9.57e-03 \n")
    assert datasheet.read_columns(path) == [(1.5005e-07, 9.56e-03), (1.5015e-07, 9.57e-03)]


@pytest.mark.parametrize("text, message", [
    ("charge_fc delay_ns\n0 0.79\n1 0.69\n", ":1: header is"),
    ("code half trip_fc\n0 0 0.79\n8 0 x\n", ":3: unparsed line"),
    ("code half trip_fc\n0 0 0.79\n8 0\n", ":3: 2 fields, expected 3"),
    ("code half trip_fc\n0 0 0.79\n", "1 rows, expected at least 2"),
])
def test_read_columns_garbled(tmp_path, text, message):
    path = tmp_path / "offset_codes.txt"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_columns(path, datasheet.TRIM_HEADER)


def test_read_columns_missing(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_columns(tmp_path / "timewalk_delay.txt", ("charge_fc", "delay_ns"))


def test_read_pending(tmp_path):
    assert datasheet.read_pending(CASES / "pending") == [
        ("thump:spec:model_agreement", "the Verilog-A model and its bench are not written yet"),
        ("scurves", "make scurve is not built yet"),
    ]
    path = tmp_path / "pending"
    path.write_text("datasheet\n")
    with pytest.raises(DatasheetError, match="row without a reason"):
        datasheet.read_pending(path)


# Run identity

def test_changed_inputs(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n")
    (tmp_path / "other.sp").write_text("title\n")
    (tmp_path / "csa.gds").write_text("built\n")
    digest = hashlib.sha256(b"title\n").hexdigest()
    report = {"inputs": {"deck.sp": digest, "other.sp": digest, "gone.sp": digest, "csa.gds": digest}}
    tracked = {"deck.sp", "other.sp", "gone.sp"}
    assert datasheet.changed_inputs(report, tmp_path, tracked) == (["gone.sp"], ["csa.gds"])
    (tmp_path / "other.sp").write_text("changed\n")
    assert datasheet.changed_inputs(report, tmp_path, tracked) == (["gone.sp", "other.sp"], ["csa.gds"])
    assert datasheet.changed_inputs(report, tmp_path) == (["csa.gds", "gone.sp", "other.sp"], [])
    with pytest.raises(DatasheetError, match="lists no inputs"):
        datasheet.changed_inputs({}, tmp_path)


def test_read_report(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {}, "inputs": {}}))
    assert datasheet.read_report(path)["verdict"] == "OPEN"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {}}))
    with pytest.raises(DatasheetError, match="no 'inputs'"):
        datasheet.read_report(path)
    path.write_text("{")
    with pytest.raises(DatasheetError, match="report.json"):
        datasheet.read_report(path)
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_report(tmp_path / "absent.json")


def write_run(folder, verdict, not_run=(), spec=True, values=True):
    checks = {"spec": {"items": []}} if spec else {"drc": {"items": []}}
    folder.mkdir(parents=True, exist_ok=True)
    report = {"verdict": verdict, "not_run": list(not_run), "checks": checks, "inputs": {"a.sp": "0"}}
    (folder / "report.json").write_text(json.dumps(report))
    if values:
        (folder / "spec").mkdir(exist_ok=True)
        (folder / "spec" / "values.csv").write_text("")
    return folder


def test_whole_run(tmp_path):
    assert datasheet.whole_run(write_run(tmp_path / "open", "OPEN"))["verdict"] == "OPEN"
    assert datasheet.whole_run(write_run(tmp_path / "fail", "FAIL"))["verdict"] == "FAIL"


@pytest.mark.parametrize("verdict, not_run, spec, values, message", [
    ("PARTIAL", ("pex", "spec"), False, False, "partial sign-off run .not run: pex, spec"),
    ("PASS", ("spec",), True, True, "partial"),
    ("PASS", (), False, True, "no spec check"),
    ("PASS", (), True, False, "values.csv: not found"),
])
def test_whole_run_refuses(tmp_path, verdict, not_run, spec, values, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.whole_run(write_run(tmp_path / "run", verdict, not_run, spec, values))
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.whole_run(tmp_path / "absent")


def test_command_checks_whole_runs(tmp_path, capsys):
    whole, partial = write_run(tmp_path / "thump", "PASS"), write_run(tmp_path / "core", "PARTIAL", ("spec",))
    assert datasheet.main(["--whole", str(whole)]) == 0
    assert datasheet.main(["--whole", str(whole), str(partial), "--out", str(tmp_path / "doc")]) == 1
    assert "partial sign-off run" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


# README

def test_readme_parts(tmp_path):
    path = tmp_path / "README.md"
    path.write_text("# X\n\n## Ports\n\n| Port | Kind |\n|---|---|\n| IN | analog |\n\n"
                    "## Operation\n\nHold RST_N low.\nThen release it.\n\nSpecial cases.\n\n## Set-up\n")
    ports, operation = datasheet.readme_parts(path)
    assert ports == "| Port | Kind |\n|---|---|\n| IN | analog |"
    assert operation == "Hold RST_N low. Then release it."
    path.write_text("# X\n\n## Ports\n\n| Port | Kind |\n")
    with pytest.raises(DatasheetError, match="no '## Operation' section"):
        datasheet.readme_parts(path)


# Model results

def test_model_section(tmp_path, monkeypatch):
    scurve, runs, out = tmp_path / "scurve", tmp_path / "model_runs", tmp_path / "doc"
    for folder in (scurve, runs, out):
        folder.mkdir()
    (scurve / "scurve.png").write_bytes(b"png")
    (runs / "rate.png").write_bytes(b"png")
    seen = []

    def summary(scurve_dir, runs_dir, more_runs):
        seen.append(more_runs)
        return ("# Model runs\n\nIntro.\n\n## S-curves\n\n![s-curves](../scurve/scurve.png)\n\n"
                "## Baseline against the hit rate\n\n![shift against rate](rate.png)\n")

    monkeypatch.setattr(datasheet.model_summary, "summary_text", summary)
    lines = datasheet.model_section(scurve, runs, out)
    assert "### S-curves (model)" in lines and "# Model runs" not in lines
    assert "![s-curves](datasheet_scurve.png)" in lines
    assert "![shift against rate](datasheet_rate.png)" in lines
    assert (out / "datasheet_scurve.png").read_bytes() == b"png"
    assert seen == [[("slow", runs / "slow")]]

    (runs / "rate.png").unlink()
    with pytest.raises(DatasheetError, match="rate.png not found"):
        datasheet.model_section(scurve, runs, out)


def test_model_section_without_runs(tmp_path):
    with pytest.raises(DatasheetError, match="model runs: .*not found"):
        datasheet.model_section(tmp_path / "scurve", tmp_path / "model_runs", tmp_path)


# Power by block

BLOCKS = "block,supply,current_ua,power_uw\nxcsa,AVDD,450.2,675.3\nxdiscriminator,DVDD,10.0,12.0\n"


def test_block_power(tmp_path):
    for number, corner in enumerate(datasheet.CORNERS):
        folder = tmp_path / "spec" / "power_blocks" / corner
        folder.mkdir(parents=True)
        (folder / "blocks.csv").write_text(BLOCKS.replace("675.3", f"{675.3 + number}"))
    rows, totals = datasheet.block_power(tmp_path)
    assert rows[0] == ["xcsa", "AVDD", "675.3", "676.3", "677.3", "678.3"]
    assert totals["tt"] == pytest.approx(687.3)

    (tmp_path / "spec" / "power_blocks" / "fast" / "blocks.csv").write_text(BLOCKS.replace("xcsa", "xshaper"))
    with pytest.raises(DatasheetError, match="blocks differ"):
        datasheet.block_power(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("block,supply,current\nxcsa,AVDD,1\n", "header is"),
    ("block,supply,current_ua,power_uw\nxcsa,AVDD,1,lots\n", ":2: unparsed line"),
    ("block,supply,current_ua,power_uw\nxcsa,AVDD,1\n", ":2: 3 fields"),
    ("block,supply,current_ua,power_uw\n", "no blocks"),
])
def test_read_blocks_garbled(tmp_path, text, message):
    path = tmp_path / "blocks.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_blocks(path)


def test_trim_scan(tmp_path):
    gains = {corner: 50.0 for corner in datasheet.CORNERS}
    for corner in datasheet.CORNERS:
        folder = tmp_path / "model" / corner / "model_trim"
        folder.mkdir(parents=True)
        (folder / "trim_codes.txt").write_text("code threshold_mv\n" + "".join(f"{code} {40 - 5 * code}\n" for code in range(16)))
    scans = datasheet.trim_scan(tmp_path, gains)
    assert scans["tt"][0] == (0.0, 0.8) and scans["tt"][15] == (15.0, pytest.approx(-0.7))

    path = tmp_path / "model" / "cold" / "model_trim" / "trim_codes.txt"
    path.write_text("code threshold_mv\n0 40\n2 30\n")
    with pytest.raises(DatasheetError, match="codes 0 to 15"):
        datasheet.trim_scan(tmp_path, gains)


# Plots and command

def test_plot_size(tmp_path):
    import matplotlib.image

    path = tmp_path / "datasheet_timewalk.png"
    curves = {"tt": [(1.25, 22.2), (2.0, 16.1), (10.0, 10.1)], "slow": [(1.25, 22.9), (2.0, 16.8), (10.0, 10.3)]}
    datasheet.plot_curves(path, curves, "charge (fC)", "delay (ns)", "test", marker="o")
    assert matplotlib.image.imread(path).shape[:2] == (400, 600)
    assert path.stat().st_size < datasheet.PLOT_LIMIT_BYTES

    path = tmp_path / "datasheet_trim.png"
    samples = {corner: [[(0, 0, 0.7), (8, 0, -0.1), (15, 0, -0.8), (7, 1, 0.0)]] for corner in datasheet.CORNERS}
    nominal = {corner: [(code, 0.8 - 0.1 * code) for code in range(16)] for corner in datasheet.CORNERS}
    datasheet.plot_trim(path, samples, nominal)
    assert matplotlib.image.imread(path).shape[:2] == (400, 600)


def test_command_without_run(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path / "thump"), "--out", str(tmp_path / "doc")]) == 1
    assert "report.json: not found" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet.md").exists()


def test_bench_label(tmp_path):
    extracted = (CASES / "cells.spice").read_text()
    for corner in datasheet.CORNERS:
        run_folder(tmp_path, "pulse", corner, extracted)
        run_folder(tmp_path, "loop", corner, extracted.replace("* csa, extracted by Magic", "* csa"))
    spec = tmp_path / "spec"
    assert datasheet.bench_label(spec, "pulse") == "extracted csa, other cells from schematics"
    assert datasheet.bench_label(spec, "loop") == "schematics alone"
    (spec / "loop" / "fast" / "cells.spice").write_text(extracted)
    with pytest.raises(DatasheetError, match="corners differ"):
        datasheet.bench_label(spec, "loop")


def test_logic_benches_have_no_netlist(tmp_path):
    assert datasheet.netlist(tmp_path / "spec", "flow", "tt") == ("logic", ())
    assert datasheet.netlist(tmp_path / "spec", "logic", "tt") == ("logic", ())
    with pytest.raises(DatasheetError, match="no run folder"):
        datasheet.netlist(tmp_path / "spec", "pulse", "tt")
