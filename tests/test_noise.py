import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thump import noise

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# Reference channel
PEAKING_TIME = 24e-9
INPUT_CAPACITANCE = 14e-12
FEEDBACK_CAPACITANCE = 0.5e-12
SHAPER_GAIN = 70.0
ELECTRON = 1.602176634e-19

# Peak of the CR-RC response to 1 fC, (1 fC / Cf) * A / e
GAIN_MV_FC = 51.50312

# Series noise dominates in the first pair, parallel noise in the second
SERIES_DENSITY = 1.2e-9      # V/sqrt(Hz)
PARALLEL_DENSITY = 0.4e-12   # A/sqrt(Hz)
LOW_SERIES_DENSITY = 0.5e-9
HIGH_PARALLEL_DENSITY = 0.9e-12


# CR-RC, Analog Readout for the ATLAS Semiconductor Tracker, Chapter 3, equation 3.33
# (3.34 is the same with the transistor's noise sources written out)
def closed_form_enc(series, parallel):
    enc_squared = (math.e ** 2 / 8.0) * (series ** 2 * INPUT_CAPACITANCE ** 2 / PEAKING_TIME
                                         + parallel ** 2 * PEAKING_TIME)
    return math.sqrt(enc_squared) / ELECTRON


def write_spectrum(path, series, parallel, points_per_decade=10, start=1e1, stop=1e12):
    decades = math.log10(stop / start)
    frequency = np.logspace(math.log10(start), math.log10(stop), int(round(decades * points_per_decade)) + 1)
    s = 2j * math.pi * frequency

    # charge amplifier, then A * s Tp / (1 + s Tp)^2
    shaper = SHAPER_GAIN * s * PEAKING_TIME / (1.0 + s * PEAKING_TIME) ** 2
    input_charge_density = np.sqrt((series * INPUT_CAPACITANCE) ** 2 + (parallel / np.abs(s)) ** 2)
    density = np.abs(shaper) * input_charge_density / FEEDBACK_CAPACITANCE

    np.savetxt(path, np.column_stack([frequency, density]), fmt="%.10e")
    return path


def run_cli(arguments, capsys):
    code = noise.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def printed_enc(output):
    lines = [line for line in output.splitlines() if line.startswith("enc_e = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


# Reference figures

def test_reference_gain():
    peak_per_coulomb = SHAPER_GAIN / (FEEDBACK_CAPACITANCE * math.e)
    assert peak_per_coulomb * 1e3 * 1e-15 == pytest.approx(GAIN_MV_FC, rel=1e-6)


@pytest.mark.parametrize("series, parallel, expected", [
    (SERIES_DENSITY, 0.0, 650.49),
    (0.0, PARALLEL_DENSITY, 371.71),
    (SERIES_DENSITY, PARALLEL_DENSITY, 749.21),
    (LOW_SERIES_DENSITY, 0.0, 271.04),
    (0.0, HIGH_PARALLEL_DENSITY, 836.35),
    (LOW_SERIES_DENSITY, HIGH_PARALLEL_DENSITY, 879.17),
])
def test_closed_form_figures(series, parallel, expected):
    assert closed_form_enc(series, parallel) == pytest.approx(expected, rel=1e-4)


# ENC against the closed form

@pytest.mark.parametrize("series, parallel", [
    (SERIES_DENSITY, 0.0),
    (0.0, PARALLEL_DENSITY),
    (SERIES_DENSITY, PARALLEL_DENSITY),
    (LOW_SERIES_DENSITY, 0.0),
    (0.0, HIGH_PARALLEL_DENSITY),
    (LOW_SERIES_DENSITY, HIGH_PARALLEL_DENSITY),
])
def test_enc_matches_cr_rc(tmp_path, capsys, series, parallel):
    spectrum = write_spectrum(tmp_path / "onoise.txt", series, parallel)
    code, output, error = run_cli([spectrum, "--gain-mv-fc", GAIN_MV_FC], capsys)
    assert code == 0, error
    assert printed_enc(output) == pytest.approx(closed_form_enc(series, parallel), rel=1e-3)


def test_coarse_log_grid(tmp_path):
    # A trapezoid in f would be 1.8 % high at 5 points a decade
    spectrum = write_spectrum(tmp_path / "onoise.txt", SERIES_DENSITY, PARALLEL_DENSITY, points_per_decade=5)
    enc = noise.enc_electrons(spectrum, GAIN_MV_FC)
    assert enc == pytest.approx(749.21, rel=1e-3)


def test_enc_follows_gain(tmp_path):
    spectrum = write_spectrum(tmp_path / "onoise.txt", SERIES_DENSITY, 0.0)
    assert noise.enc_electrons(spectrum, 2.0 * GAIN_MV_FC) == pytest.approx(650.49 / 2.0, rel=1e-3)


def test_header_line_accepted(tmp_path):
    spectrum = write_spectrum(tmp_path / "onoise.txt", 0.0, PARALLEL_DENSITY)
    with_header = tmp_path / "with_header.txt"
    with_header.write_text("frequency onoise_spectrum\n" + spectrum.read_text())
    assert noise.enc_electrons(with_header, GAIN_MV_FC) == pytest.approx(371.71, rel=1e-3)


def test_module_entry(tmp_path):
    spectrum = write_spectrum(tmp_path / "onoise.txt", SERIES_DENSITY, PARALLEL_DENSITY)
    result = subprocess.run([sys.executable, "-m", "thump.noise", str(spectrum), "--gain-mv-fc", str(GAIN_MV_FC)],
                            cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    assert printed_enc(result.stdout) == pytest.approx(749.21, rel=1e-3)

    result = subprocess.run([sys.executable, "-m", "thump.noise", str(tmp_path / "none.txt"), "--gain-mv-fc", "50"],
                            cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert "enc_e" not in result.stdout


# Bad input

def expect_failure(arguments, capsys, message):
    code, output, error = run_cli(arguments, capsys)
    assert code != 0
    assert "enc_e" not in output
    assert message in error
    return error


def test_missing_file(tmp_path, capsys):
    expect_failure([tmp_path / "absent.txt", "--gain-mv-fc", GAIN_MV_FC], capsys, "not found")


def test_empty_file(tmp_path, capsys):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    expect_failure([empty, "--gain-mv-fc", GAIN_MV_FC], capsys, "empty")


def test_single_point(tmp_path, capsys):
    single = tmp_path / "single.txt"
    single.write_text("1.0e3 2.0e-9\n")
    expect_failure([single, "--gain-mv-fc", GAIN_MV_FC], capsys, "at least 2")


@pytest.mark.parametrize("bad_line", [
    "1.0e6 abc",
    "1.0e6",
    "1.0e6 2.0e-9 3.0e-9",
    "1.0e6 nan",
    "1.0e6 -2.0e-9",
])
def test_garbled_line(tmp_path, capsys, bad_line):
    spectrum = write_spectrum(tmp_path / "onoise.txt", SERIES_DENSITY, PARALLEL_DENSITY)
    lines = spectrum.read_text().splitlines()
    lines[50] = bad_line
    spectrum.write_text("\n".join(lines) + "\n")
    expect_failure([spectrum, "--gain-mv-fc", GAIN_MV_FC], capsys, ":51:")


@pytest.mark.parametrize("gain", [0.0, -51.5])
def test_non_positive_gain(tmp_path, capsys, gain):
    spectrum = write_spectrum(tmp_path / "onoise.txt", SERIES_DENSITY, PARALLEL_DENSITY)
    expect_failure([spectrum, "--gain-mv-fc", gain], capsys, "gain must be positive")


@pytest.mark.parametrize("order", ["decreasing", "repeated"])
def test_frequency_not_increasing(tmp_path, capsys, order):
    spectrum = write_spectrum(tmp_path / "onoise.txt", SERIES_DENSITY, PARALLEL_DENSITY)
    lines = spectrum.read_text().splitlines()
    if order == "decreasing":
        lines[20], lines[21] = lines[21], lines[20]
    else:
        lines[21] = lines[20]
    spectrum.write_text("\n".join(lines) + "\n")
    expect_failure([spectrum, "--gain-mv-fc", GAIN_MV_FC], capsys, "does not increase")


def test_reversed_file(tmp_path):
    spectrum = write_spectrum(tmp_path / "onoise.txt", SERIES_DENSITY, PARALLEL_DENSITY)
    spectrum.write_text("\n".join(reversed(spectrum.read_text().splitlines())) + "\n")
    with pytest.raises(noise.NoiseInputError, match="does not increase"):
        noise.enc_electrons(spectrum, GAIN_MV_FC)


# Per-device totals

LISTING = CASES / "noise_totals_npn_stage.txt"
MOS_LISTING = CASES / "noise_totals_nmos_stage.txt"


def test_contributors_ranked():
    rows = noise.largest_contributors(LISTING, 50.0, count=4)
    assert [name for name, _, _ in rows] == ["q.xq.qnpn13g2", "r.x1.r1", "rl", "n.xm.nsg13_hv_nmos"]

    per_electron = 50.0e-3 / 1e-15 * ELECTRON
    name, enc, share = rows[0]
    assert enc == pytest.approx(1.7826967568e-05 / per_electron, rel=1e-9)
    assert share == pytest.approx((1.7826967568e-05 / 2.2065212642e-05) ** 2, rel=1e-9)


def test_contributors_psp_from_sources():
    # The listing's own line for the MOS says 467 uV; its sources add up to 58 uV
    rows = noise.largest_contributors(MOS_LISTING, 50.0)
    assert [name for name, _, _ in rows] == ["n.xm.nsg13_hv_nmos", "rl"]
    assert rows[0][2] == pytest.approx(0.8927, abs=1e-3)
    assert rows[1][2] == pytest.approx((2.013562e-05 / 6.147178e-05) ** 2, rel=1e-6)
    assert sum(share for _, _, share in rows) == pytest.approx(1.0, abs=2e-3)


def test_contributors_from_cli(tmp_path, capsys):
    spectrum = write_spectrum(tmp_path / "onoise.txt", SERIES_DENSITY, PARALLEL_DENSITY)
    code, output, error = run_cli([spectrum, "--gain-mv-fc", GAIN_MV_FC, "--contributors", LISTING,
                                   "--count", 2], capsys)
    assert code == 0, error
    lines = output.splitlines()
    assert lines[2].split()[0] == "q.xq.qnpn13g2"
    assert lines[3].split()[0] == "r.x1.r1"
    assert len(lines) == 4


def test_contributors_wrong_units():
    with pytest.raises(noise.NoiseInputError, match="does not add up"):
        noise.largest_contributors(LISTING, 50.0, units="V2")


def test_contributors_missing_and_garbled(tmp_path):
    with pytest.raises(noise.NoiseInputError, match="not found"):
        noise.largest_contributors(tmp_path / "absent.txt", 50.0)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(LISTING.read_text().replace("onoise_total_rl = 1.6898416381e-06", "onoise_total_rl = 1.68x"))
    with pytest.raises(noise.NoiseInputError, match="garbled"):
        noise.largest_contributors(garbled, 50.0)

    no_devices = tmp_path / "no_devices.txt"
    no_devices.write_text("onoise_total = 2.0e-05\n")
    with pytest.raises(noise.NoiseInputError, match="no per-device"):
        noise.largest_contributors(no_devices, 50.0)


def test_contributors_extended_instance_name(tmp_path):
    listing = tmp_path / "extended.txt"
    listing.write_text("onoise_total = 5.0e-06\n"
                       "onoise_total_r1 = 3.0e-06\n"
                       "onoise_total_r1_thermal = 3.0e-06\n"
                       "onoise_total_r1_b = 4.0e-06\n"
                       "onoise_total_r1_b_thermal = 4.0e-06\n")
    with pytest.raises(noise.NoiseInputError, match="extends another"):
        noise.largest_contributors(listing, 50.0)


# Block shares

def test_block_noise_sums_its_devices(tmp_path):
    listing = tmp_path / "blocks.txt"
    listing.write_text("onoise_total = 4.5825756950e-06\n"
                       "onoise_total_q.x_channel.xcsa.xq_in.qnpn13g2 = 4.0e-06\n"
                       "onoise_total_n.x_channel.xservo.xm_a.nsg13_hv_nmos_idid = 2.0e-06\n"
                       "onoise_total_n.x_channel.xservo.xm_b.nsg13_hv_nmos_idid = 1.0e-06\n"
                       "onoise_total_r.x_channel.xservo_copy.r1 = 0.0\n")
    per_electron = 50.0e-3 / 1e-15 * ELECTRON
    enc, share = noise.block_noise(listing, 50.0, "xservo")
    assert enc == pytest.approx(math.sqrt(5.0e-12) / per_electron, rel=1e-9)
    assert share == pytest.approx(5.0 / 21.0, rel=1e-9)

    enc_csa, share_csa = noise.block_noise(listing, 50.0, "xcsa")
    assert share_csa == pytest.approx(16.0 / 21.0, rel=1e-9)
    assert enc_csa > enc


def test_block_noise_missing_block():
    with pytest.raises(noise.NoiseInputError, match="no device in block"):
        noise.block_noise(LISTING, 50.0, "xservo")


def test_block_from_cli(tmp_path, capsys):
    spectrum = write_spectrum(tmp_path / "onoise.txt", SERIES_DENSITY, PARALLEL_DENSITY)
    code, output, error = run_cli([spectrum, "--gain-mv-fc", GAIN_MV_FC, "--contributors", LISTING,
                                   "--count", 1, "--block", "input=xq"], capsys)
    assert code == 0, error
    assert "input_enc_e = " in output
    code, output, error = run_cli([spectrum, "--gain-mv-fc", GAIN_MV_FC, "--block", "input=xq"], capsys)
    assert code != 0
    assert "needs --contributors" in error
    code, output, error = run_cli([spectrum, "--gain-mv-fc", GAIN_MV_FC, "--contributors", LISTING,
                                   "--block", "input"], capsys)
    assert code != 0
    assert "NAME=PATH" in error
