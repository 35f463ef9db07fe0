"""Strand netlist checks."""

from collections import Counter
from pathlib import Path

import pytest

from strand import netlist, spice

CASES = Path(__file__).parent / "cases"


# Made-up hierarchy

@pytest.fixture
def cells():
    return netlist.read([(CASES / "hierarchy.spice").read_text()])


def test_read_cells(cells):
    assert sorted(cells) == ["leaf", "mid", "top"]

    # Join continuations and keep the defaults apart from the ports
    ports, defaults, instances = cells["mid"]
    assert ports == ["vcc", "gnd", "in", "out"]
    assert defaults == {"n": "3"}
    assert [instance[0] for instance in instances] == ["xleaf", "xrc", "xdrop"]

    # Drop full-line and trailing comments
    ports, defaults, instances = cells["top"]
    assert ports == ["vcc", "gnd", "a", "b"]
    assert instances == [
        ("xmid1", ["vcc", "gnd", "a", "tail1"], "mid", {"n": "6"}),
        ("xmid2", ["vcc", "gnd", "b", "tail2"], "mid", {}),
        ("xload", ["tail1", "tail2", "gnd"], "rppd", {"w": "1u", "l": "4u"}),
    ]
    assert [instance[0] for instance in cells["leaf"][2]] == ["xq1", "xq2", "xr1"]
    assert cells["leaf"][2][1][3] == {"Nx": "{nq}"}


def test_devices_flattened(cells):
    found = {device.path: device for device in netlist.devices(cells, top="top")}
    assert len(found) == 11

    # Keep top ports, map gnd to 0, prefix inner nodes with their path
    first = "xdut.xmid1.xleaf"
    assert found[f"{first}.xq1"].nodes == {0: "vcc", 1: "a", 2: f"{first}.n1", 3: "0"}
    assert found[f"{first}.xq2"].nodes == {0: "vcc", 1: f"{first}.n1", 2: "xdut.tail1", 3: "0"}
    assert found[f"{first}.xr1"].nodes == {0: f"{first}.n1", 1: "xdut.tail1", 2: "0"}
    assert found["xdut.xmid2.xleaf.xq1"].nodes == {0: "vcc", 1: "b", 2: "xdut.xmid2.xleaf.n1", 3: "0"}
    assert found["xdut.xmid1.xrc"].nodes == {0: "vcc", 1: "xdut.xmid1.mid_c", 2: "0"}
    assert found["xdut.xmid1.xdrop"].nodes == {0: "xdut.xmid1.mid_c", 1: "0", 2: "0"}
    assert found["xdut.xload"].nodes == {0: "xdut.tail1", 1: "xdut.tail2", 2: "0"}

    # Check cells and parameters
    assert found[f"{first}.xq1"].cell == "npn13g2"
    assert found[f"{first}.xr1"].cell == "rppd"
    assert found[f"{first}.xr1"].parameters == {"w": "1u", "l": "2u"}


def test_devices_parameter_passed_down(cells):
    found = {device.path: device for device in netlist.devices(cells, top="top")}

    # n=6 from the top, then the middle cell's own default of 3
    for path, nx in [("xdut.xmid1.xleaf.xq1", "6"), ("xdut.xmid1.xleaf.xq2", "6"),
                     ("xdut.xmid2.xleaf.xq1", "3"), ("xdut.xmid2.xleaf.xq2", "3")]:
        assert found[path].parameters == {"nx": nx}


def test_devices_leaf_default_and_prefix(cells):
    found = {device.path: device for device in netlist.devices(cells, top="leaf", prefix="xq")}
    assert sorted(found) == ["xq.xq1", "xq.xq2", "xq.xr1"]
    assert found["xq.xq1"].parameters == {"nx": "2"}
    assert found["xq.xq2"].nodes == {0: "c", 1: "xq.n1", 2: "e", 3: "0"}


# Project cells

@pytest.fixture(scope="module")
def hbts():
    found = netlist.hbts(netlist.strand_devices())
    return {path: (collector, base, emitter, nx) for path, collector, base, emitter, nx in found}


def test_hbt_count(hbts):
    assert len(hbts) == 42
    assert Counter(nx for *_, nx in hbts.values()) == {2.0: 6, 4.0: 24, 6.0: 12}

    # Check 14 per tap, followers at Nx 2, centre pair and quad at Nx 6
    for tap, size in [(0, 4.0), (1, 6.0), (2, 4.0)]:
        prefix = f"xdut.xcore.xtap{tap}."
        inside = {path[len(prefix):]: values[3] for path, values in hbts.items() if path.startswith(prefix)}
        assert len(inside) == 14
        assert inside.pop("xqfp") == inside.pop("xqfn") == 2.0
        assert set(inside.values()) == {size}


def test_hbt_follower_and_pair_nodes(hbts):
    collector, base, emitter, _ = hbts["xdut.xcore.xtap1.xqfp"]
    assert collector == "xdut.vcx"
    assert base == "xdut.xcore.xtap1.bfp"
    assert emitter == "xdut.xcore.xtap1.efp"

    # The pair hangs off the follower and reaches the tail through its own rsil
    collector, base, emitter, _ = hbts["xdut.xcore.xtap1.xq1a"]
    assert (collector, base, emitter) == ("xdut.xcore.xtap1.c1", "xdut.xcore.xtap1.efp", "xdut.xcore.xtap1.e1a")
    collector, base, emitter, _ = hbts["xdut.xcore.xtap2.xq2b"]
    assert (collector, base, emitter) == ("xdut.xcore.xtap2.c2", "xdut.xcore.xtap2.efn", "xdut.xcore.xtap2.e2b")


def test_pair_emitters_degenerated(hbts):
    resistors = {device.nodes[0]: device for device in netlist.strand_devices() if device.cell == "rsil"}
    assert len(resistors) == 12
    for tap in (0, 1, 2):
        for device in ("xq1a", "xq1b", "xq2a", "xq2b"):
            emitter = hbts[f"xdut.xcore.xtap{tap}.{device}"][2]
            assert resistors[emitter].nodes[1] == f"xdut.tail{tap}{device[-1]}"


def test_hbt_quad_drives_its_drain_node(hbts):
    assert hbts["xdut.xcore.xtap0.xq4a"][:3] == ("xdut.dp0", "xdut.xcore.xtap0.bq4a", "xdut.xcore.xtap0.c1")
    assert hbts["xdut.xcore.xtap1.xq3b"][:3] == ("xdut.dn1", "xdut.xcore.xtap1.bq3b", "xdut.xcore.xtap1.c1")
    assert hbts["xdut.xcore.xtap2.xq6a"][:3] == ("xdut.dn2", "xdut.xcore.xtap2.bq6a", "xdut.xcore.xtap2.c2")


def test_quad_bases_have_own_stoppers(hbts):
    stoppers = {(device.nodes[0], device.nodes[1]) for device in netlist.strand_devices() if device.cell == "rppd"}
    for tap, (on, off) in (("xtap0", ("vsh", "vsl")), ("xtap1", ("qa1", "qb1")), ("xtap2", ("vsh", "vsl"))):
        for device, net in (("xq3a", on), ("xq3b", on), ("xq5a", on), ("xq5b", on),
                            ("xq4a", off), ("xq4b", off), ("xq6a", off), ("xq6b", off)):
            base = hbts[f"xdut.xcore.{tap}.{device}"][1]
            assert (f"xdut.{net}", base) in stoppers
    bases = [hbts[f"xdut.xcore.xtap0.{device}"][1] for device in ("xq3a", "xq3b", "xq5a", "xq5b")]
    assert len(set(bases)) == 4


def test_hbt_substrate_is_ground():
    substrates = {device.nodes[3] for device in netlist.strand_devices() if device.cell == "npn13g2"}
    assert substrates == {"0"}


def test_bench_pins_follow_strand_ports(tmp_path):
    cond = spice.Condition("tt", "tt", 3.3, 27.0, "typ", "typ", "typ", "",
                           tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    (line,) = [line for line in spice.circuit(cond).splitlines() if line.startswith("xdut ")]
    words = line.split()
    assert words[-1] == "strand"

    # The walk names top nodes after the ports, so the bench must wire them that way
    ports = netlist.read([(spice.ROOT / "cells" / "strand.spice").read_text()])["strand"][0]
    assert words[1:-1] == ["0" if port == "gnd" else port for port in ports]


# Walk of an extracted core

EXTRACTED = CASES / "extracted_core.spice"
KICKS = {
    "tap0 follower p": "xdut.xcore.xtap0_bfp", "tap0 follower n": "xdut.xcore.xtap0_bfn",
    "tap0 quad a": "xdut.xcore.well_50_46_15_28", "tap0 quad b": "xdut.xcore.well_70_36_n17_31",
    "tap1 follower p": "xdut.xcore.xtap1_bfp", "tap1 follower n": "xdut.xcore.xtap1_bfn",
    "tap1 quad a": "xdut.xcore.well_172_56_15_28", "tap1 quad b": "xdut.xcore.well_212_76_15_28",
    "tap2 follower p": "xdut.xcore.xtap2_bfp", "tap2 follower n": "xdut.xcore.xtap2_bfn",
    "tap2 quad a": "xdut.xcore.well_289_16_n17_31", "tap2 quad b": "xdut.xcore.well_334_86_15_28",
}


def test_extracted_hbts_keep_flat_names():
    found = {path: rest for path, *rest in netlist.hbts(netlist.strand_devices(EXTRACTED))}
    assert len(found) == 13
    assert found["xdut.xcore.xtap0_xqfp"] == ["xdut.vcx", "xdut.xcore.xtap0_bfp", "xdut.xcore.xtap0_efp", 2.0]
    assert found["xdut.xcore.x4"] == ["xdut.dn0", "xdut.xcore.well_50_46_15_28", "xdut.xcore.xtap0_c1", 4.0]
    assert found["xdut.xcore.x12"][3] == 6.0


def test_extracted_kick_nodes():
    assert netlist.kick_nodes(netlist.strand_devices(EXTRACTED)) == KICKS


def test_schematic_kick_nodes():
    nodes = netlist.kick_nodes(netlist.strand_devices())
    for tap in (0, 1, 2):
        prefix = f"xdut.xcore.xtap{tap}."
        assert [nodes[f"tap{tap} {kind}"] for kind in ("follower p", "follower n", "quad a", "quad b")] == \
            [prefix + node for node in ("bfp", "bfn", "bq3a", "bq4a")]


def test_wired_kick_nodes_behind_the_wiring():
    # The stoppers hang behind 50 pH, so the walk must cross the inductors to find the line and bias nets
    nodes = netlist.kick_nodes(netlist.strand_devices(wired=True))
    assert nodes["tap1 follower n"] == "xdut.xcore.xtap1.bfn"
    assert nodes["tap2 quad b"] == "xdut.xcore.xtap2.bq4a"


@pytest.mark.parametrize("cut, missing", [
    ("Xtap1_xqfn vcx xtap1_bfn xtap1_efn gnd npn13g2 nx=2", "tap1 follower n"),
    ("X11 qb1 well_212_76_15_28 gnd rppd l=0.5u w=5u b=0", "tap1 quad b"),
    ("X2 well_50_46_15_28 vsh gnd rppd l=0.5u w=5u b=0", "tap0 quad a"),
    ("X14 gp2 xtap2_bfp gnd rppd l=0.5u w=5u b=0", "tap2 follower p"),
])
def test_extracted_kick_node_missing_fails(tmp_path, cut, missing):
    text = EXTRACTED.read_text()
    assert cut in text
    (tmp_path / "core.spice").write_text(text.replace(cut, ""))
    with pytest.raises(spice.SimulationError, match=f"no kick node for {missing}$"):
        netlist.kick_nodes(netlist.strand_devices(tmp_path / "core.spice"))


def test_walk_without_hbts_fails(tmp_path):
    text = "\n".join(line for line in EXTRACTED.read_text().splitlines() if "npn13g2" not in line)
    (tmp_path / "core.spice").write_text(text)
    with pytest.raises(spice.SimulationError, match="found no npn13G2"):
        netlist.hbts(netlist.strand_devices(tmp_path / "core.spice"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.strand_devices(tmp_path / "absent.spice")


# Schematic core with estimated wiring

def instances(path, cell):
    return netlist.read([path.read_text()])[cell]


def test_wired_tap_has_the_devices_of_the_drawn_tap():
    ports, defaults, drawn = instances(spice.ROOT / "cells" / "strand_tap.spice", "strand_tap")
    wired_ports, wired_defaults, wired = instances(spice.WIRED, "strand_tap_wired")
    assert wired_ports == ports
    assert {key: value for key, value in wired_defaults.items() if key in defaults} == defaults

    # Every kit device alike, with the stoppers moved behind the wiring
    behind = {"wfp": "gp", "wfn": "gn", "wqa": "qa", "wqb": "qb"}
    devices = [(name, [behind.get(node, node) for node in nodes], cell, parameters)
               for name, nodes, cell, parameters in wired if cell != "inductor"]
    assert sorted(devices) == sorted(drawn)
    wiring = {name: nodes for name, nodes, cell, _ in wired if cell == "inductor"}
    assert wiring == {"lwfp": ["gp", "wfp"], "lwfn": ["gn", "wfn"], "lwqa": ["qa", "wqa"], "lwqb": ["qb", "wqb"]}


def test_wired_core_has_the_devices_of_the_drawn_core():
    ports, _, drawn = instances(spice.ROOT / "cells" / "strand_core.spice", "strand_core")
    wired_ports, _, wired = instances(spice.WIRED, "strand_core_wired")
    assert wired_ports == ports
    renamed = [(name, nodes, "strand_tap" if cell == "strand_tap_wired" else cell,
                {key: value for key, value in parameters.items() if key not in ("cc", "ct", "cd")})
               for name, nodes, cell, parameters in wired]
    assert renamed == drawn


def test_wired_bench_names_its_own_top(tmp_path):
    cond = spice.Condition("tt", "tt", 3.3, 27.0, "typ", "typ", "typ", "",
                           tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    plain, wired = spice.circuit(cond), spice.circuit(cond, wired=True)

    # Only the wired deck holds the copy, under its own names, and no deck includes the drawn core
    for text in (plain, wired):
        assert "cells/strand_core.spice" not in text
    assert str(spice.WIRED) not in plain
    assert f'.include "{spice.WIRED}"' in wired
    assert ".subckt strand_wired " in wired and " strand_core_wired\n" in wired
    assert [line.split()[-1] for line in wired.splitlines() if line.startswith("xdut ")] == ["strand_wired"]
    assert [line.split()[-1] for line in plain.splitlines() if line.startswith("xdut ")] == ["strand"]
