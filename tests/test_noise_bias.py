from pathlib import Path

import pytest

from thump import noise_bias
from thump.noise_bias import NoiseBiasError


def row(corner, code, enc, saturated=True, vsd=400.0, vdsat=230.0):
    return {"corner": corner, "code": code, "ic_ua": 16.0 * (code + 1), "enc_e": enc,
            "load_vsd_mv": vsd, "load_vdsat_mv": vdsat, "saturated": saturated, "gain_mv_fc": 52.0}


# tt falls to 27 and rises; slow has its minimum lower, and leaves saturation at 29
TT_ENC = {24: 781.0, 25: 772.5, 26: 768.0, 27: 766.9, 28: 767.4, 29: 770.2}
SLOW_ENC = {24: 990.0, 25: 987.5, 26: 988.1, 27: 991.0, 28: 995.5, 29: 1002.0}
SLOW_SATURATED = {24: True, 25: True, 26: True, 27: True, 28: True, 29: False}


def table(order=1):
    rows = [row("tt", code, enc) for code, enc in TT_ENC.items()]
    rows += [row("slow", code, enc, SLOW_SATURATED[code]) for code, enc in SLOW_ENC.items()]
    return rows[::order]


# Minimum and saturation edge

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


@pytest.mark.parametrize("order", [1, -1])
def test_saturation_edge(order):
    rows = table(order)
    assert noise_bias.saturation_edge(rows, "slow") == 29
    assert noise_bias.saturation_edge(rows, "tt") is None


def test_saturation_edge_is_the_first_code_counting_up():
    rows = [row("slow", 31, 1.0e3, False), row("slow", 28, 1.0e3, True),
            row("slow", 30, 1.0e3, False), row("slow", 29, 1.0e3, True)]
    assert noise_bias.saturation_edge(rows, "slow") == 30


def test_enc_at():
    assert noise_bias.enc_at(table(), "slow", 26) == 988.1
    with pytest.raises(NoiseBiasError, match="no row for code 31"):
        noise_bias.enc_at(table(), "slow", 31)


def test_bad_rows():
    with pytest.raises(NoiseBiasError, match="no rows for corner 'cold'"):
        noise_bias.optimum_code(table(), "cold")
    with pytest.raises(NoiseBiasError, match="appears twice"):
        noise_bias.optimum_code(table() + [row("tt", 26, 700.0)], "tt")
    with pytest.raises(NoiseBiasError, match="not a number"):
        noise_bias.optimum_code(table() + [row("tt", 30, float("nan"))], "tt")
    with pytest.raises(NoiseBiasError, match="not positive"):
        noise_bias.optimum_code(table() + [row("tt", 30, 0.0)], "tt")
    with pytest.raises(NoiseBiasError, match="not a code"):
        noise_bias.saturation_edge(table() + [row("tt", 32, 800.0)], "tt")
    with pytest.raises(NoiseBiasError, match="not yes or no"):
        noise_bias.saturation_edge(table() + [row("tt", 30, 800.0, saturated="no")], "tt")
    short = row("tt", 30, 800.0)
    del short["load_vdsat_mv"]
    with pytest.raises(NoiseBiasError, match="lacks load_vdsat_mv"):
        noise_bias.saturation_edge(table() + [short], "tt")


# Codes

def test_parse_codes():
    assert noise_bias.parse_codes("16-31") == tuple(range(16, 32))
    assert noise_bias.parse_codes("26") == (26,)
    assert noise_bias.parse_codes("31, 0,8-9,8") == (0, 8, 9, 31)


@pytest.mark.parametrize("text", ["", "16-", "31-16", "0-32", "a", "1;2"])
def test_parse_codes_bad(text):
    with pytest.raises(NoiseBiasError, match="bad code list"):
        noise_bias.parse_codes(text)


# Deck

DECK = """THUMP noise: test deck
.param supply_start=1 cdet=13p bias_code=26 trim_code=8
.include fixture.inc
.include /abs/stimulus.inc
.lib models.lib tt

.control
op
print all
noise v(shp, shn) v_cal dec 20 1k 10g 1
.endc
.end
"""

TT = noise_bias.CORNERS[0]
SLOW = noise_bias.CORNERS[1]


def test_default_code():
    assert noise_bias.default_code(DECK) == 26
    assert noise_bias.default_code(DECK + ".param bias_code = 28\n") == 28
    with pytest.raises(NoiseBiasError, match="no bias_code"):
        noise_bias.default_code(DECK.replace("bias_code=26 ", ""))
    with pytest.raises(NoiseBiasError, match="not a code"):
        noise_bias.default_code(DECK.replace("bias_code=26", "bias_code={x}"))


def test_sweep_deck():
    text = noise_bias.sweep_deck(DECK, Path("/bench"), SLOW, 17, Path("/kit/models"), "method=gear reltol=1e-4")
    lines = text.splitlines()
    assert lines[0] == "THUMP noise: test deck (slow, bias code 17)"
    assert lines[1] == ".lib /kit/models/cornerMOShv.lib mos_ss"
    assert ".lib /kit/models/cornerHBT.lib hbt_wcs" in lines
    assert ".lib /kit/models/cornerRES.lib res_wcs" in lines
    assert ".lib /kit/models/cornerCAP.lib cap_wcs" in lines
    assert ".temp 70" in lines
    assert ".param vdd=1.425 dvdd=1.08" in lines
    assert ".option method=gear reltol=1e-4" in lines

    # the sweep's code follows the deck's own
    deck_param = next(index for index, line in enumerate(lines) if "bias_code=26" in line)
    assert lines[deck_param + 1] == ".param bias_code=17"
    assert lines.index(".include /bench/fixture.inc") > deck_param
    assert ".include /abs/stimulus.inc" in lines
    assert ".lib /bench/models.lib tt" in lines

    operating_point = lines.index("op")
    assert lines[operating_point + 1: operating_point + 3] == list(noise_bias.INPUT_CURRENT_LINES)
    assert lines[-1] == ".end"


def test_sweep_deck_tt_header():
    lines = noise_bias.sweep_deck(DECK, Path("/bench"), TT, 26, Path("/kit/models"), "").splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_tt" in lines
    assert ".temp 27" in lines
    assert ".param vdd=1.5 dvdd=1.2" in lines
    assert not any(line.startswith(".option") for line in lines)


def test_sweep_deck_bad():
    with pytest.raises(NoiseBiasError, match="no bias_code"):
        noise_bias.sweep_deck(DECK.replace("bias_code=26 ", ""), Path("/bench"), TT, 26, Path("/m"), "")
    with pytest.raises(NoiseBiasError, match="0 'op' lines"):
        noise_bias.sweep_deck(DECK.replace("op\n", ""), Path("/bench"), TT, 26, Path("/m"), "")
    with pytest.raises(NoiseBiasError, match="empty"):
        noise_bias.sweep_deck("", Path("/bench"), TT, 26, Path("/m"), "")


# Log

LOG = """Circuit: thump noise
No. of Data Rows : 1
input_ic_ua = 4.342815e+02
load_vsd_mv = 3.818185e+02
load_vdsat_mv = 2.318981e+02
peak                =  5.284300e-02 at=  2.247500e-07
gain_mv_fc = 4.588064e+01
"""


def test_read_printed():
    values = noise_bias.read_printed(LOG, noise_bias.PRINTED, "noise.log")
    assert values == {"gain_mv_fc": 45.88064, "load_vsd_mv": 381.8185, "load_vdsat_mv": 231.8981,
                      "input_ic_ua": 434.2815}


@pytest.mark.parametrize("log, message", [
    (LOG.replace("load_vdsat_mv = 2.318981e+02\n", ""), "no 'load_vdsat_mv = value' line"),
    (LOG + "gain_mv_fc = 4.6e+01\n", "'gain_mv_fc' printed 2 times"),
    (LOG.replace("3.818185e+02", "3.8x"), "noise.log:4: unparsed value"),
    (LOG.replace("gain_mv_fc = 4.588064e+01", "gain_mv_fc = nan"), "noise.log:7: unparsed value"),
    (LOG.replace("input_ic_ua = 4.342815e+02", "input_ic_ua"), "noise.log:3: unparsed value"),
    ("", "no 'gain_mv_fc = value' line"),
])
def test_read_printed_bad(log, message):
    with pytest.raises(NoiseBiasError, match=message):
        noise_bias.read_printed(log, noise_bias.PRINTED, "noise.log")


def test_operating_point_fallback_fails():
    noise_bias.check_operating_point(LOG + "Note: Dynamic gmin stepping completed\n", "noise.log")
    with pytest.raises(NoiseBiasError, match="noise.log:9: operating point did not converge"):
        noise_bias.check_operating_point(LOG + "Warning: source stepping failed\nNote: Transient op started\n",
                                         "noise.log")


# Table

def test_table_round_trip(tmp_path):
    path = tmp_path / "noise_bias.csv"
    noise_bias.write_table(path, table())
    text = path.read_text()
    assert text.startswith("# made by make noise-bias")
    assert text.splitlines()[1] == ",".join(noise_bias.COLUMNS)

    rows = noise_bias.read_table(path)
    assert [(entry["corner"], entry["code"], entry["enc_e"], entry["saturated"]) for entry in rows] == \
        [(entry["corner"], entry["code"], entry["enc_e"], entry["saturated"]) for entry in table()]
    assert noise_bias.optimum_code(rows, "tt") == 27
    assert noise_bias.saturation_edge(rows, "slow") == 29


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("766.9", "766.x"), ":6: unparsed line"),
    (lambda text: text.replace("766.9", "nan"), ":6: unparsed line"),
    (lambda text: text.replace(",yes,", ",maybe,", 1), ":3: saturated is 'maybe'"),
    (lambda text: text.replace("gain_mv_fc", "gain"), ":2: header is"),
    (lambda text: "\n".join(line[:line.rfind(",")] if line.startswith("tt,27") else line
                            for line in text.splitlines()), ":6: 7 fields"),
    (lambda text: text + "tt,26,432.00,768.0,400.0,230.0,yes,52.00\n", "code 26 appears twice"),
    (lambda text: text.splitlines()[0] + "\n", "no header line"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no rows"),
])
def test_table_garbled(tmp_path, change, message):
    path = tmp_path / "noise_bias.csv"
    noise_bias.write_table(path, table())
    path.write_text(change(path.read_text()))
    with pytest.raises(NoiseBiasError, match=message):
        noise_bias.read_table(path)


def test_table_missing(tmp_path):
    with pytest.raises(NoiseBiasError, match="not found"):
        noise_bias.read_table(tmp_path / "absent.csv")


# Plot

def test_plot_size(tmp_path):
    import matplotlib.image

    path = tmp_path / "noise_bias.png"
    noise_bias.plot(path, table(), ["tt", "slow"], 26)
    assert matplotlib.image.imread(path).shape[:2] == (400, 600)


# Command

def test_command_bad_codes(capsys):
    assert noise_bias.main(["/nonexistent/out", "/nonexistent/doc", "--codes", "40"]) == 1
    captured = capsys.readouterr()
    assert "bad code list" in captured.err
    assert "optimum_code" not in captured.out


def test_command_default_not_swept(capsys, tmp_path):
    assert noise_bias.main([str(tmp_path / "out"), str(tmp_path / "doc"), "--codes", "16-20"]) == 1
    captured = capsys.readouterr()
    assert "default code 26 is not among the codes swept" in captured.err
    assert not (tmp_path / "doc" / "noise_bias.csv").exists()
