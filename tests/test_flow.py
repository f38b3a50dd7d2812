import re

import pytest

from thump import flow


def timing_log(setup, hold):
    return f"""\
Startpoint: timer[1]$_DFFE_PN1P_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: ones[5]$_DFFE_PN0P_ (rising edge-triggered flip-flop clocked by clk)
           18.283   slack (MET)
max slew violation count 0
worst_setup_slack_ns {setup}
worst_hold_slack_ns {hold}
"""


DRC_REPORT = """\
violation type: Short
\tsrcs: net12 net40
\tbbox = ( 10.2, 4.1 ) - ( 10.4, 4.3 ) on Layer Metal2
violation type: Metal1.b
\tsrcs: net7
\tbbox = ( 3.3, 8.0 ) - ( 3.5, 8.2 ) on Layer Metal1
"""

ROUTE_LOG = """\
    Completing 100% with 9 violations.
[INFO DRT-0199]   Number of violations = 9.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

FINISH_REPORT = """\
finish max_slew_violation_count
--------------------------------------------------------------------------
max slew violation count 2

finish max_fanout_violation_count
--------------------------------------------------------------------------
max fanout violation count 0

finish max_cap_violation_count
--------------------------------------------------------------------------
max cap violation count 5
"""


# Slack

def test_slack_known_answer():
    log = timing_log("18.2836", "-0.1043")
    assert flow.worst_slack(log, "setup") == pytest.approx(18.2836)
    assert flow.worst_slack(log, "hold") == pytest.approx(-0.1043)


def test_slack_in_both_orders():
    log = timing_log("0.1043", "18.2836")
    assert flow.worst_slack(log, "setup") == pytest.approx(0.1043)
    assert flow.worst_slack(log, "hold") == pytest.approx(18.2836)


def test_missing_or_garbled_slack_is_an_error():
    with pytest.raises(flow.FlowError):
        flow.worst_slack("", "setup")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(timing_log("nan", "0.1"), "setup")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(timing_log("1.0", "0.1") + "worst_setup_slack_ns 2.0\n", "setup")


def test_untimed_design_is_an_error():
    with pytest.raises(flow.FlowError):
        flow.worst_slack(timing_log("1.0000e+30", "0.1"), "setup")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("Warning: There is 1 unconstrained endpoint.\n" + timing_log("1.0", "0.1"), "hold")
    with pytest.raises(flow.FlowError):
        flow.worst_slack("Error: read_spef failed\n" + timing_log("1.0", "0.1"), "hold")


# Violations

def test_drc_known_answer():
    assert flow.drc_violations(DRC_REPORT, ROUTE_LOG) == 2
    assert flow.drc_violations("", ROUTE_LOG.replace("= 2.", "= 0.")) == 0


def test_drc_report_disagreeing_with_log_is_an_error():
    with pytest.raises(flow.FlowError):
        flow.drc_violations("", ROUTE_LOG)
    with pytest.raises(flow.FlowError):
        flow.drc_violations(DRC_REPORT, "")


def test_antenna_takes_the_last_check():
    assert flow.antenna_violations(ROUTE_LOG) == 1
    reordered = "[INFO ANT-0002] Found 1 net violations.\n[INFO ANT-0002] Found 3 net violations.\n"
    assert flow.antenna_violations(reordered) == 3
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("")


def test_electrical_known_answer():
    assert flow.electrical_violations(FINISH_REPORT) == {"slew": 2, "capacitance": 5, "fanout": 0}
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(FINISH_REPORT.replace("max cap violation count 5", ""))
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(FINISH_REPORT + "max slew violation count 0\n")


# Whole report

def write_run(folder, slow, fast, drc="", route_log=ROUTE_LOG.replace("= 2.", "= 0.").replace("Found 1 net", "Found 0 net"),
              finish=FINISH_REPORT.replace("count 2", "count 0").replace("count 5", "count 0")):
    (folder / "reports").mkdir()
    (folder / "logs").mkdir()
    (folder / "slow.log").write_text(slow)
    (folder / "fast.log").write_text(fast)
    (folder / "reports" / "5_route_drc.rpt").write_text(drc)
    (folder / "reports" / "6_finish.rpt").write_text(finish)
    (folder / "logs" / "5_2_route.log").write_text(route_log)
    return ["--slow", str(folder / "slow.log"), "--fast", str(folder / "fast.log"),
            "--reports", str(folder / "reports"), "--logs", str(folder / "logs")]


def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))


def test_setup_from_slow_and_hold_from_fast(tmp_path, capsys):
    arguments = write_run(tmp_path, timing_log("18.0", "0.5"), timing_log("19.0", "0.1"))
    assert flow.main(arguments) == 0
    assert figures(capsys.readouterr().out) == {"setup_slack_ns": "18.0000", "hold_slack_ns": "0.1000",
                                                "violations": "0"}


def test_corners_not_swapped(tmp_path, capsys):
    arguments = write_run(tmp_path, timing_log("19.0", "0.1"), timing_log("18.0", "0.5"))
    assert flow.main(arguments) == 0
    assert figures(capsys.readouterr().out) == {"setup_slack_ns": "19.0000", "hold_slack_ns": "0.5000",
                                                "violations": "0"}


def test_negative_hold_at_the_slow_corner_fails_the_run(tmp_path, capsys):
    arguments = write_run(tmp_path, timing_log("18.0", "-0.2"), timing_log("19.0", "0.1"))
    assert flow.main(arguments) == 1
    assert figures(capsys.readouterr().out)["hold_slack_ns"] == "0.1000"


def test_negative_setup_at_the_fast_corner_fails_the_run(tmp_path):
    arguments = write_run(tmp_path, timing_log("18.0", "0.5"), timing_log("-0.3", "0.1"))
    assert flow.main(arguments) == 1


def test_negative_row_slack_is_a_figure(tmp_path, capsys):
    arguments = write_run(tmp_path, timing_log("-1.5", "0.5"), timing_log("19.0", "-0.1"))
    assert flow.main(arguments) == 0
    assert figures(capsys.readouterr().out) == {"setup_slack_ns": "-1.5000", "hold_slack_ns": "-0.1000",
                                                "violations": "0"}


def test_violations_add_up(tmp_path, capsys):
    arguments = write_run(tmp_path, timing_log("18.0", "0.5"), timing_log("19.0", "0.1"), drc=DRC_REPORT,
                          route_log=ROUTE_LOG, finish=FINISH_REPORT)
    assert flow.main(arguments) == 0
    assert figures(capsys.readouterr().out)["violations"] == "10"


def test_missing_report_fails(tmp_path, capsys):
    arguments = write_run(tmp_path, timing_log("18.0", "0.5"), timing_log("19.0", "0.1"))
    (tmp_path / "reports" / "6_finish.rpt").unlink()
    assert flow.main(arguments) == 2
    assert figures(capsys.readouterr().out) == {}
