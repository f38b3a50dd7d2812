import math

import numpy as np
import pytest

from thump import model_sim as sim


def test_noise_sizing_of_a_first_order_low_pass():
    # held values of std s through a low-pass tau: output variance s^2 step / (2 tau) for step << tau
    tau = 50e-9
    step = 0.5e-9
    height = 2e-3
    times = np.linspace(0.0, 20 * tau, 200001)
    response = height * (step / tau) * np.exp(-times / tau)
    energy = sim.response_energy(times, response)
    per_std = sim.output_rms_per_source_std(energy, height, step)
    assert per_std == pytest.approx(math.sqrt(step / (2 * tau)), rel=1e-3)
    assert per_std != pytest.approx(2 * math.sqrt(step / (2 * tau)), rel=0.1)


def test_target_rms_is_enc_times_gain_per_electron():
    assert sim.target_rms(6241.509, 0.05) == pytest.approx(0.05)
    assert sim.target_rms(752, 54.6e-3) == pytest.approx(752 * 54.6e-3 / 6241.509)


def test_kurtosis_of_one_and_many_values():
    assert sim.excess_kurtosis([1.0], 1e-9) == pytest.approx(-1.2)
    assert sim.excess_kurtosis(np.ones(40), 1e-9) == pytest.approx(-0.03)


def test_response_needs_good_arrays():
    with pytest.raises(sim.ModelRunError):
        sim.response_energy([0, 1], [1, 2])
    with pytest.raises(sim.ModelRunError):
        sim.response_energy([0, 2, 1], [1, 2, 3])
    with pytest.raises(sim.ModelRunError):
        sim.output_rms_per_source_std(0.0, 1e-3, 1e-9)


def test_result_rows():
    text = "noise\nhitrow 0 1 1.2\nhitrow 0 2 5.5E-16\nother 1\n"
    assert sim.result_rows(text, "hitrow", 3, 2) == [[0, 1, 1.2], [0, 2, 5.5e-16]]
    with pytest.raises(sim.ModelRunError, match="expected 3"):
        sim.result_rows(text, "hitrow", 3, 3)
    with pytest.raises(sim.ModelRunError, match="garbled"):
        sim.result_rows("hitrow 0 1 hit_max\n", "hitrow", 3)
    with pytest.raises(sim.ModelRunError, match="garbled"):
        sim.result_rows("hitrow 0 1\n", "hitrow", 3)
    with pytest.raises(sim.ModelRunError, match="no hitrow"):
        sim.result_rows("", "hitrow", 3)


def test_sizing_check_catches_a_wrong_long_run():
    sizing = {"check_source_std_v": 1.0, "source_std_v": 1.0, "check_output_rms_v": 2.0, "target_rms_v": 1.0}
    with pytest.raises(sim.ModelRunError):
        sim.check_sizing(sizing)
    sizing["check_output_rms_v"] = 1.01
    assert sim.check_sizing(sizing)[1] == pytest.approx(1.01)
