"""Calibration logic in Icarus: the self-checking search bench and the reset test."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SEARCH_BENCH = ROOT / "benches" / "calibration_tb.sv"
RESET_BENCH = ROOT / "benches" / "calibration_reset_tb.sv"
SYNTHESIS = ROOT / "flow" / "power_synth.tcl"

OUTPUTS = ("trim[3]", "trim[2]", "trim[1]", "trim[0]", "half", "done")
SAMPLE_POINTS = ("reset", "release")
NETLISTS = ("rtl", "gates")

# vvp's own closing line
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")


class LogicError(Exception):
    """A bench that could not run or whose log could not be read."""


def _count_line(text, name):
    matches = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(matches) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(matches)}")
    if not matches[0].isdigit():
        raise LogicError(f"'{name}' is not a count: {matches[0]!r}")
    return int(matches[0])


def count_failures(text):
    """Failed checks in a log of the search bench; a log without its closing summary is an error."""
    fail_lines = 0
    for line in text.splitlines():
        if line.startswith("FAIL "):
            fail_lines += 1
        elif line.startswith("case ") or line == "bench end" or FINISH_LINE.match(line):
            continue
        elif re.match(r"^(cases|checks|failures) = ", line):
            continue
        elif line.strip():
            raise LogicError(f"unexpected line in the bench log: {line!r}")

    if "bench end" not in text.splitlines():
        raise LogicError("the bench log has no 'bench end' line")
    cases = _count_line(text, "cases")
    checks = _count_line(text, "checks")
    failures = _count_line(text, "failures")
    if cases == 0 or checks == 0:
        raise LogicError("the bench ran no case")
    if failures != fail_lines:
        raise LogicError(f"the bench counts {failures} failures but prints {fail_lines} FAIL lines")
    return failures


def unknown_outputs(text):
    """Outputs that are X or Z at any sample point of a reset log, in the order of OUTPUTS."""
    values = {}
    for line in text.splitlines():
        if not line.strip() or line == "reset end" or FINISH_LINE.match(line):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[0] != "output":
            raise LogicError(f"unexpected line in the reset log: {line!r}")
        _, point, name, value = fields
        if point not in SAMPLE_POINTS or name not in OUTPUTS:
            raise LogicError(f"unknown sample point or output: {line!r}")
        if value.lower() not in ("0", "1", "x", "z"):
            raise LogicError(f"not a logic value: {line!r}")
        if (point, name) in values:
            raise LogicError(f"output sampled twice: {line!r}")
        values[(point, name)] = value.lower()

    if "reset end" not in text.splitlines():
        raise LogicError("the reset log has no 'reset end' line")
    missing = [f"{point} {name}" for point in SAMPLE_POINTS for name in OUTPUTS if (point, name) not in values]
    if missing:
        raise LogicError("outputs not sampled: " + ", ".join(missing))
    return [name for name in OUTPUTS if any(values[(point, name)] in "xz" for point in SAMPLE_POINTS)]


def _run(command, log, timeout, cwd):
    try:
        result = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{command[0]} timed out after {timeout} s") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} failed ({result.returncode}), see {log}")
    return result.stdout


def _cells():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise LogicError("PDK_ROOT is not set")
    cells = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not cells.is_dir():
        raise LogicError(f"no sg13g2_stdcell under {cells}")
    return cells


def synthesise(rtl, folder):
    """Gate netlist of rtl on sg13g2_stdcell, from the same script as the power estimate."""
    cells = _cells()
    liberty = cells / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    netlist = folder / "calibration_gates.v"
    environment = dict(os.environ, POWER_RTL=str(rtl), POWER_LIBERTY=str(liberty), POWER_NETLIST=str(netlist),
                       POWER_STAT=str(folder / "synthesis_stat.txt"), TMPDIR="/tmp",
                       HOME=os.environ.get("HOME") or "/tmp")
    try:
        result = subprocess.run(["yosys", "-q", "-c", str(SYNTHESIS)], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise LogicError("synthesis timed out") from None
    (folder / "synthesis.log").write_text(result.stdout)
    if result.returncode != 0 or not netlist.is_file():
        raise LogicError(f"synthesis failed, see {folder / 'synthesis.log'}")
    return netlist


def run_search(rtl, folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "search.vvp"
    _run(["iverilog", "-g2012", "-o", str(image), str(SEARCH_BENCH), str(rtl)], folder / "search_compile.log",
         60, folder)
    return count_failures(_run(["vvp", "-n", str(image)], folder / "search.log", 120, folder))


def run_reset(rtl, folder):
    """Unknown outputs after reset for the RTL and its gate netlist, by netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    cells = _cells()
    sources = {
        "rtl": [str(rtl)],
        "gates": [str(synthesise(rtl, folder)), str(cells / "verilog" / "sg13g2_stdcell.v"),
                  str(cells / "verilog" / "sg13g2_udp.v")],
    }
    unknown = {}
    for netlist in NETLISTS:
        image = folder / f"reset_{netlist}.vvp"
        _run(["iverilog", "-g2012", "-o", str(image), str(RESET_BENCH), *sources[netlist]],
             folder / f"reset_{netlist}_compile.log", 60, folder)
        unknown[netlist] = unknown_outputs(_run(["vvp", "-n", str(image)], folder / f"reset_{netlist}.log", 60, folder))
    return unknown


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["all", "search", "reset"])
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "calibration.sv")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")))
    args = parser.parse_args(argv)

    rtl = args.rtl.resolve()
    folder = args.out.resolve() / "logic"
    try:
        for tool in ("iverilog", "vvp", "yosys"):
            if shutil.which(tool) is None:
                raise LogicError(f"{tool} is not on PATH")
        if not rtl.is_file():
            raise LogicError(f"no RTL at {rtl}")
        if folder.exists():
            shutil.rmtree(folder)

        if args.bench in ("all", "search"):
            failures = run_search(rtl, folder / "search")
            for line in (folder / "search" / "search.log").read_text().splitlines():
                if line.startswith(("FAIL ", "case ")):
                    print(line)
            print(f"failures = {failures}")
        if args.bench in ("all", "reset"):
            unknown = run_reset(rtl, folder / "reset")
            for netlist in NETLISTS:
                names = " ".join(unknown[netlist]) or "none"
                print(f"reset, {netlist}: unknown outputs {names}")
            total = sum(len(names) for names in unknown.values())
            print(f"unknown_outputs = {total}")
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 2

    # Failed checks are in the figures, and signoff takes no figure from a run that exits non-zero
    return 0


if __name__ == "__main__":
    sys.exit(main())
