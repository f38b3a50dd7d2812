import numpy as np
import pytest
from scipy import signal

from thump import model_bench, model_fit

START = 200e-9
EDGE = 1e-9
CHARGE = 1.0e-15


def waveform(values_at, stop, columns=1, level=0.88):
    time = np.concatenate([np.linspace(0, START, 50, endpoint=False), np.linspace(START, stop, 6000)])
    return np.column_stack([time, level + values_at(time - START)])


def csa_wave(gain=1.8e12, decay=110e-9, rise=1.5e-9, charge=CHARGE):
    return waveform(lambda t: model_fit.csa_response(t, gain, decay, rise, charge, EDGE), START + 1.2e-6)


SHAPER = dict(gain=70.0, tau_zero=110e-9, tau_pole=26e-9, tau_stage1=15e-9, tau_stage2=2e-9, tau_copy=1.3e-6)


def shaper_wave(step=-2e-3, **changes):
    params = {**SHAPER, **changes}
    return waveform(lambda t: model_fit.shaper_response(t, *params.values(), step, EDGE), 3e-6, level=0.0)


# csa

def test_csa_known_answer():
    fit = model_fit.fit_csa(csa_wave(), CHARGE, START, EDGE, START + 1e-6)
    assert fit.charge_gain == pytest.approx(1.8e12, rel=0.005)
    assert fit.tau_decay == pytest.approx(110e-9, rel=0.005)
    assert fit.tau_rise == pytest.approx(1.5e-9, rel=0.05)
    assert fit.gain_mv_fc == pytest.approx(1.8, rel=0.005)


def test_csa_gain_is_per_charge():
    fit = model_fit.fit_csa(csa_wave(charge=2 * CHARGE), CHARGE, START, EDGE, START + 1e-6)
    assert fit.charge_gain == pytest.approx(3.6e12, rel=0.005)


def test_csa_rise_and_decay_are_not_swapped():
    fit = model_fit.fit_csa(csa_wave(decay=60e-9, rise=4e-9), CHARGE, START, EDGE, START + 1e-6)
    assert fit.tau_decay == pytest.approx(60e-9, rel=0.01)
    assert fit.tau_rise == pytest.approx(4e-9, rel=0.05)


def test_csa_response_matches_its_transfer_function():
    gain, decay, rise = 1.8e12, 110e-9, 1.5e-9
    numerator = [-gain * decay]
    denominator = np.polymul([decay, 1], [rise, 1])
    time = np.linspace(0, 1e-6, 100001)
    current = np.where(time < EDGE * (1 - 1e-9), CHARGE / EDGE, 0.0)
    _, expected, _ = signal.lsim((numerator, denominator), current, time, interp=False)
    response = model_fit.csa_response(time, gain, decay, rise, CHARGE, EDGE)
    assert np.max(np.abs(response - expected)) < 1e-3 * np.max(np.abs(expected))


def test_csa_wrong_sign_fails():
    data = csa_wave()
    data[:, 1] = 2 * 0.88 - data[:, 1]
    with pytest.raises(model_fit.FitError):
        model_fit.fit_csa(data, CHARGE, START, EDGE, START + 1e-6)


def test_csa_window_beyond_waveform_fails():
    with pytest.raises(model_fit.WaveformError):
        model_fit.fit_csa(csa_wave(), CHARGE, START, EDGE, START + 5e-6)


# shaper

def test_shaper_known_answer():
    fit = model_fit.fit_shaper(shaper_wave(), -2e-3, START, EDGE, START + 2.5e-6)
    assert fit.gain == pytest.approx(70.0, rel=0.01)
    assert fit.tau_zero == pytest.approx(110e-9, rel=0.02)
    assert fit.tau_pole == pytest.approx(26e-9, rel=0.02)
    assert fit.tau_stage1 == pytest.approx(15e-9, rel=0.05)
    assert fit.tau_copy == pytest.approx(1.3e-6, rel=0.05)


def test_shaper_gain_is_per_step():
    fit = model_fit.fit_shaper(shaper_wave(step=-4e-3), -2e-3, START, EDGE, START + 2.5e-6)
    assert fit.gain == pytest.approx(140.0, rel=0.01)


def test_shaper_step_of_wrong_sign_fails():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_shaper(shaper_wave(), 2e-3, START, EDGE, START + 2.5e-6)


def test_shaper_response_matches_its_transfer_function():
    gain, tau_zero, tau_pole, tau_stage1, tau_stage2, tau_copy = SHAPER.values()
    numerator = np.polymul([-gain * tau_pole / tau_zero * tau_zero, -gain * tau_pole / tau_zero], [tau_copy, 0])
    denominator = np.polymul(np.polymul([tau_pole, 1], [tau_stage1, 1]), np.polymul([tau_stage2, 1], [tau_copy, 1]))
    time = np.linspace(0, 2e-6, 200001)
    ramp = np.clip(time / EDGE, 0, 1)
    _, expected, _ = signal.lsim((numerator, denominator), ramp, time)
    response = model_fit.shaper_response(time, *SHAPER.values(), 1.0, EDGE)
    assert np.max(np.abs(response - expected)) < 1e-3 * np.max(np.abs(expected))


# waveform files

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_waveform_reads_columns(tmp_path):
    rows = "\n".join(f"{index * 1e-9:e} {index * 0.1:e} {-index:e}" for index in range(20))
    data = model_fit.read_waveform(write(tmp_path, "time vin vd\n" + rows + "\n"), 2)
    assert data.shape == (20, 3)
    assert data[5, 2] == -5


@pytest.mark.parametrize("text", [
    "",
    "time v\n" + "\n".join(f"{index}e-9 0.1" for index in range(5)),
    "time v\n" + "\n".join(f"{index}e-9 0.1 0.2" for index in range(20)),
    "time v\n" + "\n".join(f"{index}e-9 abc" for index in range(20)),
    "time v\n" + "\n".join(f"{20 - index}e-9 0.1" for index in range(20)),
    "time v\n" + "\n".join(f"{index}e-9 nan" for index in range(20)),
])
def test_garbled_waveform_fails(tmp_path, text):
    with pytest.raises(model_fit.WaveformError):
        model_fit.read_waveform(write(tmp_path, text), 1)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(model_fit.WaveformError):
        model_fit.read_waveform(tmp_path / "none.txt", 1)


# decks

def test_prepare_drops_listed_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt csa IN OUT\n.ends csa\n.subckt shaper IN OUT\n.ends shaper\n")
    deck = model_bench.prepare("model_csa.sp", tmp_path / "run", tmp_path / "header.spice", netlist,
                               tmp_path / "stdcell.spice", {"bias_code": 20})
    text = deck.read_text()
    lines = text.splitlines()
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == f".include {netlist}"
    assert "../circuits/csa.sp" not in text and "../circuits/shaper.sp" not in text
    assert f".include {model_bench.CIRCUITS / 'servo.sp'}" in lines
    assert f".include {tmp_path / 'stdcell.spice'}" in lines
    assert "bias_code=20" in text and "bias_code=26" not in text
    assert "set num_threads=1" in lines
    assert (tmp_path / "run" / "board.inc").is_file()


def deck(tmp_path, control):
    path = tmp_path / "figures.sp"
    path.write_text(f"figures\nr1 a 0 1k\nv1 a 0 1\n.control\nset num_threads=1\n{control}\n.endc\n.end\n")
    return path


def test_simulate_reads_figures(tmp_path):
    figures = model_bench.simulate(deck(tmp_path, "op\nlet gain = v(a) * 2\nprint gain"), ["gain"])
    assert figures == {"gain": pytest.approx(2.0)}


def test_simulate_fails_on_a_missing_figure(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(deck(tmp_path, "op\nlet other = 1\nprint other"), ["gain"])


def test_simulate_fails_on_an_error(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.simulate(deck(tmp_path, "op\nlet gain = v(nowhere)\nprint gain"), ["gain"])
