
import numpy as np
import pytest

from thump import scurve

MEAN = 1.0
WIDTH = 0.12
TRIALS = 20000


def exact_curve(mean, width, thresholds, trials=TRIALS):
    hits = np.round(trials * scurve.efficiency(thresholds, mean, width))
    return list(thresholds), list(hits), [trials] * len(thresholds)


def test_fit_finds_mean_and_width():
    fit = scurve.fit_scurve(*exact_curve(MEAN, WIDTH, scurve.scan_thresholds(MEAN, WIDTH)))
    assert fit["mean"] == pytest.approx(MEAN, abs=2e-3)
    assert fit["width"] == pytest.approx(WIDTH, rel=0.02)
    assert fit["width_error"] < 0.02 * WIDTH


def test_fit_is_the_same_in_either_order():
    thresholds, hits, trials = exact_curve(0.6, 0.08, scurve.scan_thresholds(0.6, 0.1))
    forward = scurve.fit_scurve(thresholds, hits, trials)
    backward = scurve.fit_scurve(thresholds[::-1], hits[::-1], trials[::-1])
    assert forward["mean"] == pytest.approx(backward["mean"], abs=1e-9)
    assert forward["width"] == pytest.approx(backward["width"], rel=1e-7)
    assert forward["width"] == pytest.approx(0.08, rel=0.02)


def test_curves_in_both_orders_of_the_charges():
    low = exact_curve(0.5, 0.10, scurve.scan_thresholds(0.5, 0.12))
    high = exact_curve(2.0, 0.14, scurve.scan_thresholds(2.0, 0.12))
    first = scurve.fit_curves({0.5: low, 2.0: high}, 0.12)
    second = scurve.fit_curves({2.0: high, 0.5: low}, 0.12)
    assert [row["charge_fc"] for row in first] == [0.5, 2.0]
    for a, b in zip(first, second):
        assert a == b
    assert first[0]["width_fc"] == pytest.approx(0.10, rel=0.02)
    assert first[1]["width_fc"] == pytest.approx(0.14, rel=0.02)
    assert first[0]["mean_fc"] == pytest.approx(0.5, abs=2e-3)
    assert first[1]["mean_fc"] == pytest.approx(2.0, abs=2e-3)


def test_binomial_scan_of_200_seeds():
    generator = np.random.default_rng(7)
    thresholds = scurve.scan_thresholds(MEAN, WIDTH)
    hits = generator.binomial(200, scurve.efficiency(thresholds, MEAN, WIDTH))
    fit = scurve.fit_scurve(thresholds, hits, [200] * len(thresholds))
    assert abs(fit["mean"] - MEAN) < 4 * fit["mean_error"]
    assert abs(fit["width"] - WIDTH) < 4 * fit["width_error"]


def test_width_twice_the_enc_is_caught():
    rows = scurve.fit_curves({1.0: exact_curve(MEAN, 2 * WIDTH, scurve.scan_thresholds(MEAN, 2 * WIDTH))}, WIDTH)
    assert rows[0]["status"] == "miss"
    assert rows[0]["width_over_enc"] == pytest.approx(2.0, rel=0.03)
    rows = scurve.fit_curves({1.0: exact_curve(MEAN, WIDTH / 2, scurve.scan_thresholds(MEAN, WIDTH))}, WIDTH)
    assert rows[0]["status"] == "miss"
    rows = scurve.fit_curves({1.0: exact_curve(MEAN, WIDTH, scurve.scan_thresholds(MEAN, WIDTH))}, WIDTH)
    assert rows[0]["status"] == "pass"


def test_rising_curve_is_not_fitted_as_falling():
    thresholds, hits, trials = exact_curve(MEAN, WIDTH, scurve.scan_thresholds(MEAN, WIDTH))
    rising = [t - h for t, h in zip(trials, hits)]
    with pytest.raises(scurve.ScurveError, match="does not fall"):
        scurve.fit_scurve(thresholds, rising, trials)


@pytest.mark.parametrize("thresholds, hits, trials", [
    ([0.1, 0.2, 0.3], [3, 2, 1], [4, 4, 4]),
    ([0.1, 0.2, 0.3, 0.4], [5, 3, 1, 0], [4, 4, 4, 4]),
    ([0.1, 0.2, 0.3, 0.4], [4, 3, -1, 0], [4, 4, 4, 4]),
    ([0.1, 0.2, float("nan"), 0.4], [4, 3, 1, 0], [4, 4, 4, 4]),
    ([0.1, 0.2, 0.3, 0.4], [4, 3, 1.5, 0], [4, 4, 4, 4]),
    ([0.1, 0.2, 0.3, 0.4], [4, 3, 1], [4, 4, 4, 4]),
    ([0.1, 0.2, 0.3, 0.4], [4, 4, 3, 3], [4, 4, 4, 4]),
    (["a", 0.2, 0.3, 0.4], [4, 3, 1, 0], [4, 4, 4, 4]),
])
def test_bad_points_fail(thresholds, hits, trials):
    with pytest.raises(scurve.ScurveError):
        scurve.fit_scurve(thresholds, hits, trials)


def test_points_file_round_trip(tmp_path):
    curves = {0.5: exact_curve(0.5, 0.1, scurve.scan_thresholds(0.5, 0.12), 200),
              1.0: exact_curve(1.0, 0.1, scurve.scan_thresholds(1.0, 0.12), 200)}
    path = tmp_path / "points.csv"
    scurve.write_points(path, curves)
    read = scurve.read_points(path)
    assert sorted(read) == [0.5, 1.0]
    assert read[1.0][1] == pytest.approx(curves[1.0][1])


@pytest.mark.parametrize("text", [
    "",
    "charge_fc,threshold_fc,hits\n1,0.9,3\n",
    "charge_fc,threshold_fc,hits,trials\n1,0.9,three,4\n",
    "charge_fc,threshold_fc,hits,trials\n",
])
def test_garbled_points_file_fails(tmp_path, text):
    path = tmp_path / "points.csv"
    path.write_text(text)
    with pytest.raises(scurve.ScurveError):
        scurve.read_points(path)


def test_missing_points_file_fails(tmp_path):
    with pytest.raises(scurve.ScurveError):
        scurve.read_points(tmp_path / "none.csv")


def test_hit_counting():
    points = [(0, 1.0, 0.9), (1, 1.0, 1.1)]
    rows = [(0, 1, 1.2), (0, 2, 0.0), (1, 3, 0.7), (1, 4, 0.5)]
    assert scurve.count_hits(rows, points, 2, 1, 1.2) == {0: 1, 1: 1}
    with pytest.raises(scurve.ScurveError, match="no result"):
        scurve.count_hits(rows[:-1], points, 2, 1, 1.2)
    with pytest.raises(scurve.ScurveError, match="twice"):
        scurve.count_hits(rows + [(1, 4, 0.0)], points, 2, 1, 1.2)
    with pytest.raises(scurve.ScurveError, match="no scanned point"):
        scurve.count_hits(rows + [(2, 5, 0.0)], points, 2, 1, 1.2)


def test_width_check_needs_positive_numbers():
    assert scurve.width_check(0.11, 0.12)[1]
    assert not scurve.width_check(0.24, 0.12)[1]
    with pytest.raises(scurve.ScurveError):
        scurve.width_check(float("nan"), 0.12)
    with pytest.raises(scurve.ScurveError):
        scurve.width_check(0.1, 0.0)
