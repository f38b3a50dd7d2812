import os

import pytest

from thump import noise_bias
from thump.noise_bias import NoiseBiasError


def row(corner, code, enc, cdet=13.0):
    return {"corner": corner, "code": code, "cdet_pf": cdet, "enc_e": enc, "gain_mv_fc": 52.0,
            "load_vsd_mv": 600.0}


# tt falls to 27 and rises; slow has its minimum lower
TT_ENC = {24: 781.0, 25: 772.5, 26: 768.0, 27: 766.9, 28: 767.4, 29: 770.2}
SLOW_ENC = {24: 990.0, 25: 987.5, 26: 988.1, 27: 991.0, 28: 995.5, 29: 1002.0}


def table(order=1):
    rows = [row("tt", code, enc) for code, enc in TT_ENC.items()]
    rows += [row("slow", code, enc) for code, enc in SLOW_ENC.items()]
    return rows[::order]


# Best code

@pytest.mark.parametrize("order", [1, -1])
def test_optimum_code(order):
    rows = table(order)
    assert noise_bias.optimum_code(rows, "tt") == 27
    assert noise_bias.optimum_code(rows, "slow") == 25


def test_optimum_at_either_end():
    falling = [row("tt", code, 900.0 - 10.0 * code) for code in (16, 17, 18)]
    rising = [row("tt", code, 700.0 + 10.0 * code) for code in (16, 17, 18)]
    assert noise_bias.optimum_code(falling, "tt") == 18
    assert noise_bias.optimum_code(falling[::-1], "tt") == 18
    assert noise_bias.optimum_code(rising, "tt") == 16
    assert noise_bias.optimum_code(rising[::-1], "tt") == 16


def test_optimum_tie_goes_low():
    rows = [row("tt", 30, 760.0), row("tt", 28, 760.0), row("tt", 29, 761.0)]
    assert noise_bias.optimum_code(rows, "tt") == 28


def test_optimum_needs_the_corner():
    with pytest.raises(NoiseBiasError, match="no rows for corner 'fast'"):
        noise_bias.optimum_code(table(), "fast")


def test_corner_rows_by_cdet():
    rows = [row("tt", 26, 700.0, 20.0), row("tt", 26, 400.0, 2.0), row("tt", 26, 560.0, 10.0)]
    assert [entry["cdet_pf"] for entry in noise_bias.corner_rows(rows, "tt", "cdet_pf")] == [2.0, 10.0, 20.0]
    with pytest.raises(NoiseBiasError, match="code 26 appears twice"):
        noise_bias.corner_rows(rows, "tt")


# Parameters

def test_parameters():
    assert noise_bias.code_value("20.0") == 20
    assert noise_bias.code_value("26") == 26
    assert noise_bias.picofarads("13p") == 13.0
    assert noise_bias.picofarads("2.5p") == 2.5
    assert noise_bias.picofarads("500f") == pytest.approx(0.5)
    assert noise_bias.picofarads("1n") == 1000.0
    assert noise_bias.picofarads("2e-12") == pytest.approx(2.0)
    for text in ("20.5", "32", "x"):
        with pytest.raises(NoiseBiasError, match="bias_code"):
            noise_bias.code_value(text)
    with pytest.raises(NoiseBiasError, match="not a capacitance"):
        noise_bias.picofarads("13q")


# A signoff sim folder

LOG = """Circuit: thump noise
load_vsd_mv = 6.157100e+02
peak                =  5.637700e-02 at=  2.244500e-07
gain_mv_fc = 5.460700e+01
"""

VALUES = """row,where,value,unit,netlist
enc,tt bias_code=20.0,763.43,e rms,schematic
enc,tt bias_code=26.0,751.53,e rms,schematic
enc_stretch,tt bias_code=20.0,763.43,e rms,schematic
enc_stretch,tt bias_code=26.0,751.53,e rms,schematic
"""


def sim_folder(tmp_path, values=VALUES, log=LOG, parameter="bias_code", texts=("20.0", "26.0")):
    spec = tmp_path / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(values)
    for index, text in enumerate(texts):
        folder = spec / "noise" / f"tt_{parameter}_{text}"
        folder.mkdir(parents=True)
        (folder / "run.log.cmd").write_text("ngspice\n")
        (folder / "run.log").write_text(log)
        os.utime(folder / "run.log.cmd", (1000.0 + index, 1000.0 + index))
        os.utime(folder / "run.log", (1030.0 + index, 1030.0 + index))
    return tmp_path


def test_read_sweep(tmp_path):
    rows = noise_bias.read_sweep(sim_folder(tmp_path), "bias_code")
    assert rows == [
        {"corner": "tt", "code": 20, "cdet_pf": 13.0, "enc_e": 763.43, "gain_mv_fc": 54.607, "load_vsd_mv": 615.71},
        {"corner": "tt", "code": 26, "cdet_pf": 13.0, "enc_e": 751.53, "gain_mv_fc": 54.607, "load_vsd_mv": 615.71},
    ]
    assert noise_bias.run_seconds(tmp_path) == pytest.approx(31.0)


def test_read_sweep_cdet(tmp_path):
    values = "row,where,value,unit,netlist\nenc,tt cdet=2p,420.0,e rms,schematic\n"
    rows = noise_bias.read_sweep(sim_folder(tmp_path, values, parameter="cdet", texts=("2p",)), "cdet")
    assert rows == [{"corner": "tt", "code": 26, "cdet_pf": 2.0, "enc_e": 420.0, "gain_mv_fc": 54.607,
                     "load_vsd_mv": 615.71}]


@pytest.mark.parametrize("values, log, message", [
    (VALUES.replace("763.43", "76x"), LOG, ":2: enc '76x' is not a number"),
    (VALUES.replace("751.53", "-751.53", 1), LOG, ":3: enc '-751.53' is not a positive number"),
    (VALUES.replace("tt bias_code=20.0", "tt cdet=2p", 1), LOG, ":2: 'where' is 'tt cdet=2p'"),
    (VALUES.replace("row,where", "row,place"), LOG, ":1: header is"),
    ("row,where,value,unit,netlist\n", LOG, "no enc rows"),
    (VALUES, LOG.replace("gain_mv_fc = 5.460700e+01\n", ""), "no 'gain_mv_fc = value' line"),
    (VALUES, LOG + "gain_mv_fc = 5.5e+01\n", "'gain_mv_fc' printed 2 times"),
    (VALUES, LOG.replace("6.157100e+02", "6.1x"), ":2: unparsed value"),
])
def test_read_sweep_garbled(tmp_path, values, log, message):
    with pytest.raises(NoiseBiasError, match=message):
        noise_bias.read_sweep(sim_folder(tmp_path, values, log), "bias_code")


def test_read_sweep_missing(tmp_path):
    with pytest.raises(NoiseBiasError, match="values.csv: not found"):
        noise_bias.read_sweep(tmp_path, "bias_code")
    folder = sim_folder(tmp_path, texts=("20.0",))
    with pytest.raises(NoiseBiasError, match="tt_bias_code_26.0/run.log: not found"):
        noise_bias.read_sweep(folder, "bias_code")


# Table

def test_table_round_trip(tmp_path):
    path = tmp_path / "enc_bias.csv"
    noise_bias.write_table(path, table(), "ENC against the BIAS code at 13 pF", 312.4)
    text = path.read_text()
    assert text.startswith("# made by make noise-bias: ENC against the BIAS code at 13 pF, "
                           "noise bench through signoff sim, 312 s")
    assert text.splitlines()[1] == ",".join(noise_bias.COLUMNS)

    rows, comment = noise_bias.read_table(path)
    assert comment.endswith("312 s")
    assert [(entry["corner"], entry["code"], entry["enc_e"]) for entry in rows] == \
        [(entry["corner"], entry["code"], entry["enc_e"]) for entry in table()]
    assert noise_bias.optimum_code(rows, "tt") == 27


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("766.9", "766.x"), ":6: unparsed line"),
    (lambda text: text.replace("766.9", "nan"), ":6: unparsed line"),
    (lambda text: text.replace("gain_mv_fc", "gain"), ":2: header is"),
    (lambda text: "\n".join(line[:line.rfind(",")] if line.startswith("tt,27") else line
                            for line in text.splitlines()), ":6: 5 fields"),
    (lambda text: text + "tt,26,13,768.0,52.00,600.0\n", "code 26 appears twice"),
    (lambda text: text.splitlines()[0] + "\n", "no header line"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no rows"),
])
def test_table_garbled(tmp_path, change, message):
    path = tmp_path / "enc_bias.csv"
    noise_bias.write_table(path, table(), "ENC", 1.0)
    path.write_text(change(path.read_text()))
    with pytest.raises(NoiseBiasError, match=message):
        noise_bias.read_table(path)


def test_table_missing(tmp_path):
    with pytest.raises(NoiseBiasError, match="not found"):
        noise_bias.read_table(tmp_path / "absent.csv")


# Command

def test_command_without_runs(tmp_path, capsys):
    assert noise_bias.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "values.csv: not found" in captured.err
    assert "optimum_code" not in captured.out
    assert not (tmp_path / "enc_bias.csv").exists()
