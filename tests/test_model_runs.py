import math

import numpy as np
import pytest

from thump import model_runs as runs

STEP = 5.2e-3
SUPPLY = 1.2


def test_trim_code_weights_and_half():
    assert runs.trim_code([1.2, 0, 0, 0, 0], SUPPLY) == 8
    assert runs.trim_code([0, 0, 0, 1.2, 1.2], SUPPLY) == 1.5
    assert runs.trim_code([0, 1.2, 1.2, 0, 1.2], SUPPLY) == 6.5
    assert runs.trim_code([1.2, 1.2, 1.2, 1.2, 1.2], SUPPLY) == 15.5


@pytest.mark.parametrize("levels", [[1.2, 0, 0, 0], [1.2, 0.6, 0, 0, 0], [1.2, 0, 0, 0, float("nan")],
                                    [5.0, 0, 0, 0, 0]])
def test_bad_logic_levels_fail(levels):
    with pytest.raises(runs.RunError):
        runs.trim_code(levels, SUPPLY)


def test_residual_sign():
    # a positive offset fires at zero charge, and each code above 8 raises the threshold by a step
    assert runs.residual_v(10e-3, 8, STEP) == pytest.approx(10e-3)
    assert runs.residual_v(10e-3, 10, STEP) == pytest.approx(10e-3 - 2 * STEP)
    assert runs.residual_v(-10e-3, 6, STEP) == pytest.approx(-10e-3 + 2 * STEP)


@pytest.mark.parametrize("offset_steps", [-7.9, -3.3, -0.2, 0.4, 2.6, 7.4])
def test_noiseless_search_leaves_half_a_step(offset_steps):
    offset = offset_steps * STEP
    code = runs.noiseless_code(offset, STEP)
    assert abs(runs.residual_v(offset, code, STEP)) <= STEP / 2 + 1e-15
    assert code - 0.5 == math.floor(offset_steps) + 8


def test_residual_statistics_worst_in_both_orders():
    values = [0.02, -0.15, 0.12, 0.0]
    for ordered in (values, values[::-1]):
        summary = runs.residual_statistics(ordered)
        assert summary["worst_fc"] == -0.15
        assert summary["above_limit"] == 2
        assert summary["fraction_above_limit"] == pytest.approx(0.5)
        assert summary["sigma_fc"] == pytest.approx(np.std(values, ddof=1))
    with pytest.raises(runs.RunError):
        runs.residual_statistics([0.1])
    with pytest.raises(runs.RunError):
        runs.residual_statistics([0.1, float("nan")])


def test_trip_from_ramps():
    assert runs.trip_from_ramps(1.0e-3, 1.6e-3) == pytest.approx(1.3e-3)
    with pytest.raises(runs.RunError, match="wrong sign"):
        runs.trip_from_ramps(1.6e-3, 1.0e-3)
    assert runs.trip_from_ramps(1.6e-3, 1.0e-3, check_order=False) == pytest.approx(1.3e-3)
    with pytest.raises(runs.RunError):
        runs.trip_from_ramps(float("nan"), 1.0e-3)


def test_baseline_shift():
    assert runs.baseline_shift([-1e-3, -3e-3], [0.5e-3, -0.5e-3]) == pytest.approx(-2e-3)
    assert runs.baseline_shift([1e-3], [0.0]) == pytest.approx(1e-3)
    with pytest.raises(runs.RunError):
        runs.baseline_shift([], [])
    with pytest.raises(runs.RunError):
        runs.baseline_shift([1e-3, 2e-3], [0.0])


def test_hit_times():
    assert runs.hit_times(0.0, 0.0, 1.0) == []
    times = runs.hit_times(400e3, 1e-6, 11e-6)
    assert len(times) == 5
    assert times[1] - times[0] == pytest.approx(2.5e-6)


def test_offsets_are_fixed_by_the_seed():
    first = runs.draw_offsets(100)
    assert first == runs.draw_offsets(100)
    assert first != runs.draw_offsets(100, seed=2)
    assert len(first) == 100 + len(runs.WIDE_OFFSETS_FC)
    assert np.std(first[:100]) == pytest.approx(runs.OFFSET_SIGMA_FC, rel=0.2)


def test_uniform_staircase():
    pairs = runs.uniform_staircase(3e-3, 1e-9, 1e-6, 3e-6, seed=4)
    times = [t for t, _ in pairs]
    assert all(b >= a for a, b in zip(times, times[1:]))
    assert pairs[0] == (0.0, 0.0) and pairs[-1][1] == 0.0
    values = np.array([v for _, v in pairs[2:-1:2]])
    assert len(values) == 2000
    assert np.std(values) == pytest.approx(3e-3 / math.sqrt(3), rel=0.05)
    assert pairs == runs.uniform_staircase(3e-3, 1e-9, 1e-6, 3e-6, seed=4)
