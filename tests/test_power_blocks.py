import csv
import subprocess
import sys
from pathlib import Path

import pytest

from thump import model_bench, power_blocks
from thump.model_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

CHANNEL = """* small channel
.subckt channel IN OUT BIAS AVDD DVDD VSS
xamp IN mid BIAS AVDD VSS amp gain=2
xlatch mid OUT
+ BIAS AVDD DVDD VSS latch
* between statements
xload OUT AVDD VSS load ; AVDD in a comment
c_wire mid VSS 10f
.ends channel
.subckt amp IN OUT BIAS AVDD VSS
.ends amp
"""


def statements(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


# Netlist

def test_split_renames_each_supply_pin():
    text, feeds = power_blocks.split_supplies(CHANNEL)
    lines = statements(text)
    assert "xamp IN mid BIAS avdd_xamp VSS amp gain=2" in lines
    assert "xlatch mid OUT BIAS avdd_xlatch dvdd_xlatch VSS latch" in lines
    assert "xload OUT avdd_xload VSS load ; AVDD in a comment" in lines
    assert [(feed.block, feed.supply, feed.node) for feed in feeds] == [
        ("amp", "AVDD", "avdd_xamp"),
        ("latch", "AVDD", "avdd_xlatch"),
        ("latch", "DVDD", "dvdd_xlatch"),
        ("load", "AVDD", "avdd_xload"),
    ]


def test_split_adds_sources_inside_the_subcircuit():
    text, feeds = power_blocks.split_supplies(CHANNEL)
    lines = text.splitlines()
    ends = lines.index(".ends channel")
    for feed in feeds:
        source = f"v_{feed.node} {feed.supply} {feed.node} 0"
        assert lines.index(source) < ends
    # other subcircuits left alone
    assert ".subckt amp IN OUT BIAS AVDD VSS" in lines


def test_split_keeps_the_continuation():
    text, feeds = power_blocks.split_supplies(CHANNEL)
    lines = text.splitlines()
    assert "xlatch mid OUT" in lines
    assert "+ BIAS avdd_xlatch dvdd_xlatch VSS latch" in lines


def test_split_of_the_real_channel():
    text, feeds = power_blocks.split_supplies((ROOT / "circuits" / "channel.sp").read_text())
    blocks = {feed.block for feed in feeds}
    assert blocks == {"bias_ref", "bias_dac", "csa", "shaper", "servo", "thresh_amp", "trim_dac", "discriminator"}
    assert {feed.block for feed in feeds if feed.supply == "DVDD"} == {"trim_dac", "discriminator"}
    body = text.split(".ends channel")[0]
    instances = [line for line in body.splitlines() if line.startswith("x")]
    assert all(" AVDD " not in f" {line} " and " DVDD " not in f" {line} " for line in instances)


@pytest.mark.parametrize("text, message", [
    (CHANNEL.replace(".subckt channel", ".subckt other").replace(".ends channel", ".ends other"), "no .subckt"),
    (CHANNEL.replace("xload OUT AVDD VSS load", "xload OUT VSS load"), "xload"),
    (CHANNEL.replace("+ BIAS AVDD DVDD VSS latch", "+ BIAS DVDD VSS latch"), "xlatch"),
    (CHANNEL.replace(".subckt channel IN OUT BIAS AVDD DVDD VSS", ".subckt channel IN OUT BIAS VDD DVDD VSS"),
     "no AVDD port"),
    (CHANNEL.split(".ends channel")[0], "no .ends"),
    (".subckt channel A AVDD VSS\nc1 A VSS 1p\n.ends channel\n", "no instances"),
    (CHANNEL.replace("xload", "xamp"), "twice"),
])
def test_split_errors(text, message):
    with pytest.raises(BenchError, match=message):
        power_blocks.split_supplies(text)


# ngspice listing

def real_feeds():
    return power_blocks.split_supplies((ROOT / "circuits" / "channel.sp").read_text())[1]


def test_listing_gives_block_power():
    rows, avdd_current, avdd_voltage, mismatch = power_blocks.block_power(
        (CASES / "power_blocks_tt.log").read_text(), real_feeds())
    table = {(block, supply): (current, power) for block, supply, current, power in rows}
    assert avdd_voltage == pytest.approx(1.5)
    assert avdd_current == pytest.approx(657.6158665e-6)
    assert table["csa", "AVDD"] == pytest.approx((481.70562297, 481.70562297 * 1.5))
    assert table["discriminator", "DVDD"] == pytest.approx((19.05308053, 19.05308053 * 1.2))
    assert mismatch < 1e-6


@pytest.mark.parametrize("old, new", [
    ("v.x_channel.v_avdd_xshaper#branch = 6.6218227531e-05", "v.x_channel.v_avdd_xshaper#branch = 6.62182.27e-05"),
    ("v.x_channel.v_avdd_xshaper#branch = 6.6218227531e-05", "v.x_channel.v_avdd_xshaper#branch = nan"),
    ("v.x_channel.v_avdd_xshaper#branch = 6.6218227531e-05\n", ""),
    ("dvdd = 1.2000000000e+00\n", ""),
    ("v_avdd#branch = -6.576158665e-04\n", ""),
    ("v_avdd#branch = -6.576158665e-04", "v_avdd#branch = 6.576158665e-04"),
])
def test_garbled_listing_fails(old, new):
    text = (CASES / "power_blocks_tt.log").read_text()
    assert old in text
    with pytest.raises(BenchError):
        power_blocks.block_power(text.replace(old, new), real_feeds())


def test_unbalanced_listing_fails():
    text = (CASES / "power_blocks_tt.log").read_text()
    old = "v.x_channel.v_avdd_xservo#branch = 3.8562871881e-06"
    assert old in text
    # 1.3 uA off, 0.2 % of the source
    with pytest.raises(BenchError, match="apart"):
        power_blocks.block_power(text.replace(old, "v.x_channel.v_avdd_xservo#branch = 5.1562871881e-06"),
                                 real_feeds())


def test_table(tmp_path):
    rows = [("csa", "AVDD", 481.7, 722.55), ("discriminator", "DVDD", 19.05, 22.86)]
    power_blocks.write_table(tmp_path / "blocks.csv", rows)
    with (tmp_path / "blocks.csv").open() as handle:
        read = list(csv.reader(handle))
    assert read == [["block", "supply", "current_ua", "power_uw"],
                    ["csa", "avdd", "481.7", "722.55"], ["discriminator", "dvdd", "19.05", "22.86"]]


# Deck and command

def test_prepare_takes_the_replacement(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt csa IN OUT\n.ends csa\n")
    variant = tmp_path / "split_channel.sp"
    variant.write_text("* variant\n")
    deck = model_bench.prepare("power_blocks.sp", tmp_path / "run", tmp_path / "header.spice", netlist,
                               tmp_path / "stdcell.spice", circuits={"channel.sp": variant})
    fixture = (tmp_path / "run" / "fixture.inc").read_text().splitlines()
    assert f".include {variant}" in fixture
    assert f".include {model_bench.CIRCUITS / 'channel.sp'}" not in fixture
    assert f".include {model_bench.CIRCUITS / 'servo.sp'}" in fixture
    assert "print all" in deck.read_text().splitlines()


def test_prepare_refuses_a_replacement_the_netlist_shadows(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt channel IN OUT\n.ends channel\n")
    with pytest.raises(BenchError, match="also defines channel"):
        model_bench.prepare("power_blocks.sp", tmp_path / "run", tmp_path / "header.spice", netlist,
                            tmp_path / "stdcell.spice", circuits={"channel.sp": tmp_path / "split_channel.sp"})


def test_command_fails_without_the_subcircuit(tmp_path, monkeypatch, capsys):
    circuits = tmp_path / "circuits"
    circuits.mkdir()
    (circuits / "channel.sp").write_text("* no channel here\n")
    stdcells = tmp_path / "pdk" / model_bench.STDCELL_SPICE
    stdcells.parent.mkdir(parents=True)
    stdcells.write_text("")
    monkeypatch.setattr(model_bench, "CIRCUITS", circuits)
    for name, value in [("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", tmp_path / "header.spice"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"), ("SIGNOFF_CORNER", "tt"),
                        ("PDK_ROOT", tmp_path / "pdk")]:
        monkeypatch.setenv(name, str(value))
    assert power_blocks.main([]) == 1
    captured = capsys.readouterr()
    assert "no .subckt channel" in captured.err
    assert "_uw" not in captured.out
    assert not (tmp_path / "run" / "blocks.csv").exists()


def test_command_fails_outside_signoff(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)}
    result = subprocess.run([sys.executable, "-m", "thump.power_blocks"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr
