"""Slack and violations of the calibration logic from the OpenROAD flow's reports and OpenSTA's logs."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """A report or log that is missing or could not be read."""


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no file at {path}")
    return path.read_text(errors="replace")


def worst_slack(text, check):
    """Worst setup or hold slack in ns from a log of flow/timing.tcl."""
    if check not in ("setup", "hold"):
        raise ValueError(check)
    for problem in ("unconstrained endpoint", "missing set_input_delay", "missing set_output_delay"):
        if problem in text:
            raise FlowError(f"the timing is incomplete: {problem}")
    if re.search(r"^Error", text, re.MULTILINE):
        raise FlowError("OpenSTA reported an error")
    values = re.findall(rf"^worst_{check}_slack_ns (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one worst {check} slack, found {len(values)}")
    if not re.fullmatch(NUMBER, values[0]):
        raise FlowError(f"worst {check} slack is not a number: {values[0]!r}")
    slack = float(values[0])
    # OpenSTA gives about 1e30 where no path is timed
    if abs(slack) > 1e6:
        raise FlowError(f"no {check} path was timed")
    return slack


def drc_violations(report, route_log):
    """Detailed router's violations from its DRC report, which must agree with the count in its log."""
    in_report = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    in_log = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not in_log:
        raise FlowError("the route log has no violation count")
    if int(in_log[-1]) != in_report:
        raise FlowError(f"the route log counts {in_log[-1]} violations, its DRC report {in_report}")
    return in_report


def antenna_violations(route_log):
    """Nets that break the antenna rule in the last check of the route log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log)
    if not nets:
        raise FlowError("the route log has no antenna check")
    return int(nets[-1])


def electrical_violations(finish_report):
    """Slew, capacitance and fanout violators in the flow's final report."""
    counts = {}
    for name, label in (("slew", "max slew"), ("capacitance", "max cap"), ("fanout", "max fanout")):
        found = re.findall(rf"^{label} violation count (\d+)$", finish_report, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one '{label} violation count' in the final report, found {len(found)}")
        counts[name] = int(found[0])
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", type=Path, required=True, help="timing log at the slow Liberty corner")
    parser.add_argument("--fast", type=Path, required=True, help="timing log at the fast Liberty corner")
    parser.add_argument("--reports", type=Path, required=True, help="the flow's reports folder")
    parser.add_argument("--logs", type=Path, required=True, help="the flow's logs folder")
    args = parser.parse_args(argv)

    try:
        slow = _read(args.slow)
        fast = _read(args.fast)
        route_log = _read(args.logs / "5_2_route.log")
        violations = {
            "drc": drc_violations(_read(args.reports / "5_route_drc.rpt"), route_log),
            "antenna": antenna_violations(route_log),
            **electrical_violations(_read(args.reports / "6_finish.rpt")),
        }
        setup = {"slow": worst_slack(slow, "setup"), "fast": worst_slack(fast, "setup")}
        hold = {"slow": worst_slack(slow, "hold"), "fast": worst_slack(fast, "hold")}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 2

    print(f"slack: setup {setup['slow']:.3f} ns slow, {setup['fast']:.3f} ns fast; "
          f"hold {hold['slow']:.3f} ns slow, {hold['fast']:.3f} ns fast")
    print("violations: " + ", ".join(f"{name} {count}" for name, count in violations.items()))
    print(f"setup_slack_ns = {setup['slow']:.4f}")
    print(f"hold_slack_ns = {hold['fast']:.4f}")
    print(f"violations = {sum(violations.values())}")

    # The rows judge setup at slow and hold at fast. Signoff takes no figure from a run that exits non-zero,
    # so a negative slack at the other two corners voids the rows rather than pass unseen.
    if setup["fast"] < 0 or hold["slow"] < 0:
        print("flow: negative slack at a corner that no row judges", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
