import pytest

from thump import model_summary


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


@pytest.fixture
def folders(tmp_path):
    scurve, runs = tmp_path / "scurve", tmp_path / "runs"
    write(scurve / "scurve.csv", "charge_fc,mean_fc,mean_error_fc,width_fc,width_error_fc,enc_fc,width_over_enc,"
          "chi2,degrees,status,note\n1,1.039,0.004,0.1119,0.004,0.1205,0.9286,6.8,11,pass,\n"
          "0.5,,,,,0.1205,,,,fail,the scan does not cross 50 %\n")
    write(scurve / "scurve_points.csv", "charge_fc,threshold_fc,hits,trials\n1,0.9,180,200\n1,1.1,20,200\n")
    write(scurve / "timing.csv", "run,simulations,seconds,workers,note\nscurve,7800,71,2,\n")
    write(runs / "sizing.csv", "enc_electrons,gain_v_fc,step_s,target_rms_v,source_std_v,check_output_rms_v,"
          "output_excess_kurtosis\n752,0.05494,1e-9,0.00662,0.000848,0.006629,-0.057\n")
    write(runs / "majority_summary.csv", "enc_e,runs,failed_runs,count,mean_fc,sigma_fc,worst_fc,above_limit,"
          "fraction_above_limit,decision_sigma_fc,done_us\n752,156,0,156,0.001,0.0321,-0.112,3,0.0192,0.03,4.14\n")
    write(runs / "strip.csv", "release_us,done_us,code,threshold_after_done_fc,threshold_settled_fc,moved_fc,"
          "baseline_at_release_mv,baseline_settled_mv,status,note\n20,4.14,13.5,-0.0448,-0.5205,-0.4757,29.8,0,pass,\n")
    write(runs / "rate.csv", "rate_khz,charge_fc,shift_mv,shift_fc,settling_mv,status,note\n400,4,-1.735,-0.0316,0,pass,\n")
    write(runs / "tail.csv", "charge_fc,peak_mv,offset_10us_mv,offset_10us_fc,offset_50us_mv,offset_50us_fc,status,"
          "note\n40,688,1.116,0.0203,0.607,0.011,pass,\n")
    write(runs / "timing.csv", "run,simulations,seconds,workers,note\nmajority,312,700,2,\n")
    return scurve, runs


def test_summary_carries_the_figures(folders):
    text = model_summary.summary_text(*folders)
    assert "54.94 mV/fC" in text
    assert "2 threshold points of 200 seeds" in text
    assert "| 1 | 1.0390 ± 0.0040 | 0.1119 ± 0.0040 | 0.1205 | 0.929 | pass |" in text
    assert "fail: the scan does not cross 50 %" in text
    assert "3 (1.9 %)" in text
    assert "-0.4757" in text
    assert "-0.0316" in text
    assert "+1.116 (+0.0203)" in text


def test_missing_file_fails(folders):
    (folders[1] / "rate.csv").unlink()
    with pytest.raises(model_summary.SummaryError, match="not found"):
        model_summary.summary_text(*folders)


def test_garbled_number_fails(folders):
    write(folders[1] / "sizing.csv", "enc_electrons,gain_v_fc\n752,lots\n")
    with pytest.raises(model_summary.SummaryError, match="gain_v_fc"):
        model_summary.summary_text(*folders)


def test_empty_file_fails(folders):
    write(folders[1] / "tail.csv", "charge_fc,peak_mv\n")
    with pytest.raises(model_summary.SummaryError, match="no rows"):
        model_summary.summary_text(*folders)


def test_calibrations_on_another_card(folders):
    slow = folders[1] / "slow"
    write(slow / "majority_summary.csv", "enc_e,runs,failed_runs,count,mean_fc,sigma_fc,worst_fc,above_limit,"
          "fraction_above_limit,decision_sigma_fc,done_us\n969,156,0,156,0.002,0.046,0.126,2,0.0128,0.04,4.14\n")
    write(slow / "timing.csv", "run,simulations,seconds,workers,note\nmajority,312,420,2,\n")
    text = model_summary.summary_text(*folders, more_runs=[("slow", slow)])
    assert "| tt | 752 | 156 |" in text
    assert "| slow | 969 | 156 | 0.0460 |" in text
    assert "2 (1.3 %)" in text
    assert "| majority, slow card | 312 | 420 | 2 |" in text


def test_calibrations_on_another_card_missing(folders):
    with pytest.raises(model_summary.SummaryError, match="not found"):
        model_summary.summary_text(*folders, more_runs=[("slow", folders[1] / "slow")])
