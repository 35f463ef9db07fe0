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
    return {path: (collector, base, emitter, nx) for path, collector, base, emitter, nx in netlist.hbts()}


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
            assert resistors[emitter].nodes[1] == f"xdut.tail{tap}"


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
