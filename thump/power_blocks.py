"""Power by block: each block of the channel draws through its own 0 V source, at the power bench's operating point."""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from thump import model_bench
from thump.model_bench import BenchError

DECK = "power_blocks.sp"
TABLE = "blocks.csv"
HEADER = ["block", "supply", "current_ua", "power_uw"]
CHANNEL = "channel.sp"
SUPPLIES = ("AVDD", "DVDD")
# the block currents must add up to the AVDD source's
BALANCE_LIMIT = 1e-3
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
# ngspice's inline comments
COMMENT = re.compile(r"(;|\s\$(\s|$)).*$")


@dataclass(frozen=True)
class Feed:
    block: str
    supply: str
    node: str

    @property
    def source(self):
        return f"v_{self.node}"


# Netlist

def split_supplies(text, subckt="channel"):
    """The channel with each instance's AVDD and DVDD pins fed through a 0 V source of their own."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if (match := SUBCKT.match(line)) and match.group(1).lower() == subckt), None)
    if start is None:
        raise BenchError(f"no .subckt {subckt}")
    end = next((index for index in range(start + 1, len(lines)) if ENDS.match(lines[index])), None)
    if end is None:
        raise BenchError(f".subckt {subckt} has no .ends")
    if any(SUBCKT.match(line) for line in lines[start + 1:end]):
        raise BenchError(f".subckt {subckt} holds a subcircuit of its own")

    statements = _statements(lines, start, end)
    ports = {token.lower(): token for token in _tokens(lines, statements[0])[2:] if "=" not in token}
    if "avdd" not in ports:
        raise BenchError(f".subckt {subckt} has no AVDD port")
    supplies = [ports[name.lower()] for name in SUPPLIES if name.lower() in ports]

    feeds = []
    for statement in statements[1:]:
        first = lines[statement[0]].split()
        if not first or not first[0].lower().startswith("x"):
            continue
        instance = first[0]
        block = instance[1:]
        if any(feed.block.lower() == block.lower() for feed in feeds):
            raise BenchError(f"instance {instance} appears twice in .subckt {subckt}")
        nodes = _nodes(_tokens(lines, statement))
        found = [supply for supply in supplies if supply.lower() in (node.lower() for node in nodes)]
        if ports["avdd"] not in found:
            raise BenchError(f"instance {instance} in .subckt {subckt} has no AVDD pin")
        renamed = {supply.lower(): f"{supply.lower()}_{instance}" for supply in found}
        _rename(lines, statement, len(nodes), renamed)
        feeds += [Feed(block, supply, renamed[supply.lower()]) for supply in found]
    if not feeds:
        raise BenchError(f".subckt {subckt} has no instances")

    sources = [f"{feed.source} {feed.supply} {feed.node} 0" for feed in feeds]
    output = lines[:end] + ["* each block's supply current"] + sources + lines[end:]
    return "\n".join(output) + "\n", feeds


def _statements(lines, start, end):
    # physical line numbers of each statement, the subcircuit's first
    statements = []
    for index in range(start, end):
        stripped = lines[index].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not statements:
                raise BenchError(f"line {index + 1}: continuation with nothing to continue")
            statements[-1].append(index)
        else:
            statements.append([index])
    return statements


def _tokens(lines, statement):
    tokens = []
    for index in statement:
        tokens += COMMENT.sub("", lines[index]).lstrip().lstrip("+").split()
    return tokens


def _nodes(tokens):
    # between the instance name and the subcircuit's, parameters left out
    names = [token for token in tokens if "=" not in token]
    return names[1:-1]


def _rename(lines, statement, node_count, renamed):
    position = 0

    def replace(match):
        nonlocal position
        token = match.group(0)
        position += 1
        if 1 < position <= node_count + 1 and "=" not in token:
            return renamed.get(token.lower(), token)
        return token

    for index in statement:
        line = lines[index]
        code = COMMENT.sub("", line)
        body = code.lstrip()
        lead = code[:len(code) - len(body)]
        if body.startswith("+"):
            lead, body = lead + "+", body[1:]
        lines[index] = lead + re.sub(r"\S+", replace, body) + line[len(code):]


# ngspice listing

def read_listing(text, names):
    """The values under the given names in an ngspice 'print all' listing, names in lower case."""
    printed = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            printed[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name not in printed:
            raise BenchError(f"no {name} in the listing")
        try:
            value = float(printed[name])
        except ValueError:
            raise BenchError(f"{name} is not a number: {printed[name]}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {printed[name]}")
        values[name] = value
    return values


def branch(source, instance="x_channel"):
    return f"v.{instance}.{source}#branch".lower()


def block_power(listing, feeds):
    """Rows of block, supply, current (uA) and power (uW); the AVDD source's current (A) and voltage, and
    how far the blocks' sum is from that current."""
    # the board's supply nets share the ports' names
    names = [branch(feed.source) for feed in feeds] + ["v_avdd#branch"]
    names += [supply.lower() for supply in sorted({feed.supply for feed in feeds})]
    values = read_listing(listing, names)
    rows = []
    for feed in feeds:
        current = values[branch(feed.source)]
        rows.append((feed.block, feed.supply, current * 1e6, current * values[feed.supply.lower()] * 1e6))

    # the source delivers, so its branch current is negative; DVDD also feeds the bench's standard
    # cells, so only AVDD is balanced
    avdd_current = -values["v_avdd#branch"]
    blocks_current = sum(current for block, supply, current, power in rows if supply.upper() == "AVDD") * 1e-6
    if avdd_current <= 0:
        raise BenchError(f"the AVDD source draws {avdd_current:.4g} A")
    mismatch = abs(blocks_current - avdd_current) / avdd_current
    if mismatch > BALANCE_LIMIT:
        raise BenchError(f"the blocks draw {blocks_current * 1e6:.4f} uA from AVDD, the source gives "
                         f"{avdd_current * 1e6:.4f} uA ({mismatch * 100:.3f} % apart)")
    return rows, avdd_current, values["avdd"], mismatch


def write_table(path, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for block, supply, current, power in rows:
            writer.writerow([block, supply.lower(), f"{current:.6g}", f"{power:.6g}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(model_bench._env("SIGNOFF_DIR"))
        header, netlist = model_bench._env("SIGNOFF_HEADER"), model_bench._env("SIGNOFF_NETLIST")
        corner = model_bench._env("SIGNOFF_CORNER")
        stdcells = Path(model_bench._env("PDK_ROOT")) / model_bench.STDCELL_SPICE
        if not stdcells.is_file():
            raise BenchError(f"no standard-cell netlist at {stdcells}")

        # channel with split supplies
        run = folder / Path(DECK).stem
        run.mkdir(parents=True, exist_ok=True)
        text, feeds = split_supplies((model_bench.CIRCUITS / CHANNEL).read_text())
        variant = run / f"split_{CHANNEL}"
        variant.write_text(text)

        deck = model_bench.prepare(DECK, run, header, netlist, stdcells, circuits={CHANNEL: variant})
        model_bench.simulate(deck, [])
        rows, avdd_current, avdd_voltage, mismatch = block_power(deck.with_suffix(".log").read_text(), feeds)
    except (BenchError, OSError) as error:
        print(f"power_blocks: {error}", file=sys.stderr)
        return 1

    write_table(folder / TABLE, rows)
    totals = {}
    for block, supply, current, power in rows:
        totals[block] = totals.get(block, 0.0) + power
    print(f"power by block at {corner}, AVDD {avdd_voltage:.4g} V, {avdd_current * 1e6:.3f} uA from its source, "
          f"the blocks' sum {mismatch * 100:.2g} % apart")
    for block, supply, current, power in rows:
        print(f"  {block:<14} {supply:<5} {current:10.3f} uA {power:10.3f} uW")
    for block, power in totals.items():
        print(f"{block}_uw = {power:.6g}")
    print(f"avdd_uw = {avdd_current * avdd_voltage * 1e6:.6g}")
    print(f"analog_blocks_uw = {sum(totals.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
