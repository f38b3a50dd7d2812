import re
import subprocess
import sys
from pathlib import Path

import pytest

from thump import logic

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

FINISH = "benches/calibration_tb.sv:179: $finish called at 150013500 (1ps)"

SEARCH_LOG = """\
case zero step 5.200 mV offset 0.000 mV trim 8 half 1
FAIL positive residual: trim=9 residual 6.500 mV, allowed +-2.903 mV
case positive step 5.200 mV offset 11.700 mV trim 9 half 1
FAIL far_top rail: trim=14, expected the rail at 15
case far_top step 5.200 mV offset 200.000 mV trim 14 half 1
cases = 3
checks = 18
failures = 2
bench end
""" + FINISH + "\n"


def reset_log(values):
    lines = [f"output {point} {name} {values.get((point, name), '0')}"
             for point in logic.SAMPLE_POINTS for name in logic.OUTPUTS]
    return "\n".join(lines + ["reset end", ""])


# Search bench log

def test_failures_counted():
    assert logic.count_failures(SEARCH_LOG) == 2


def test_clean_log_has_no_failure():
    clean = "\n".join(line for line in SEARCH_LOG.splitlines() if not line.startswith("FAIL"))
    clean = clean.replace("failures = 2", "failures = 0")
    assert logic.count_failures(clean) == 0


def test_summary_disagreeing_with_fail_lines_is_an_error():
    with pytest.raises(logic.LogicError):
        logic.count_failures(SEARCH_LOG.replace("failures = 2", "failures = 1"))


def test_search_log_without_end_is_an_error():
    with pytest.raises(logic.LogicError):
        logic.count_failures(SEARCH_LOG.replace("bench end\n", ""))


def test_garbled_search_log_is_an_error():
    with pytest.raises(logic.LogicError):
        logic.count_failures(SEARCH_LOG.replace("checks = 18", "checks = eighteen"))
    with pytest.raises(logic.LogicError):
        logic.count_failures(SEARCH_LOG + "ERROR: something else\n")
    with pytest.raises(logic.LogicError):
        logic.count_failures("")


def test_search_log_without_checks_is_an_error():
    with pytest.raises(logic.LogicError):
        logic.count_failures("cases = 0\nchecks = 0\nfailures = 0\nbench end\n")


# Reset log

def test_unknown_outputs_known_answer():
    log = reset_log({("release", "done"): "x", ("reset", "trim[1]"): "z", ("release", "trim[1]"): "Z"})
    assert logic.unknown_outputs(log) == ["trim[1]", "done"]


def test_known_outputs_count_nothing():
    assert logic.unknown_outputs(reset_log({("reset", "half"): "1"})) == []


def test_missing_output_is_an_error():
    log = "\n".join(line for line in reset_log({}).splitlines() if "release half" not in line)
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs(log)


def test_garbled_reset_log_is_an_error():
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs(reset_log({("reset", "done"): "?"}))
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs(reset_log({}).replace("reset end\n", ""))
    with pytest.raises(logic.LogicError):
        logic.unknown_outputs("")


# Through Icarus and yosys

def run_logic(*arguments, out):
    result = subprocess.run([sys.executable, "-m", "thump.logic", *arguments, "--out", str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return result.returncode, figures


def test_calibration_passes(tmp_path):
    returncode, figures = run_logic("all", out=tmp_path)
    assert figures == {"failures": "0", "unknown_outputs": "0"}
    assert returncode == 0


def test_output_without_reset_is_counted(tmp_path):
    returncode, figures = run_logic("reset", "--rtl", str(CASES / "calibration_done_unreset.sv"), out=tmp_path)
    assert figures == {"unknown_outputs": "2"}
    assert returncode == 0


def test_missing_rtl_fails(tmp_path):
    returncode, figures = run_logic("reset", "--rtl", str(tmp_path / "none.sv"), out=tmp_path)
    assert figures == {}
    assert returncode == 2
