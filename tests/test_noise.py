"""Strand noise figure checks."""

import dataclasses
import math
from pathlib import Path

import pytest

from strand import netlist, noise, spice
from strand.noise import NoiseError
from strand.spice import SimulationError

CASES = Path(__file__).parent / "cases"
THROUGH = ((0, 63, 0), 0, 0)
SETTINGS = {"through": THROUGH, "low": ((59, 50, 57), 1, 0)}


def known(temp_c, ratio):
    """Noise figure of a passive two-port at temp_c whose F - 1 is ratio at 290 K."""
    return 10 * math.log10(1 + ratio * (temp_c + 273.15) / noise.REFERENCE_K)


# Arithmetic

def test_source_density():
    assert noise.source_density() == pytest.approx(1.6016e-18, rel=1e-4)


def test_figure_of_a_noiseless_filter_is_zero():
    assert noise.figure_db(0.0) == 0.0


@pytest.mark.parametrize("ratio", [0.5, 1.0, 9.0])
def test_figure_refers_vsp_to_the_emf(ratio):
    # vsp carries half of the differential EMF, so its density is half of the EMF's
    density = math.sqrt(ratio * noise.source_density()) / 2
    assert noise.figure_db(density) == pytest.approx(10 * math.log10(1 + ratio), abs=1e-9)


@pytest.mark.parametrize("density", [float("nan"), float("inf"), -1e-9])
def test_figure_of_a_bad_density_fails(density):
    with pytest.raises(NoiseError, match="not a finite, positive number"):
        noise.figure_db(density)


# Parsing

def test_densities_read_by_label_and_frequency():
    log = "noise through 3.1e+09 1.5e-09 4e+09 2.5e-09\nother line\nnoise low 3.1e+09 7e-09 4e+09 6e-09\n"
    printed = spice.read_printed(log, "noise", 2, "case")
    assert printed == {"through": {3.1e9: (1.5e-9,), 4e9: (2.5e-9,)}, "low": {3.1e9: (7e-9,), 4e9: (6e-9,)}}
    assert spice.pick(printed, {"low": [4.00001e9]}, "case", "noise") == {"low": {4.00001e9: (6e-9,)}}


@pytest.mark.parametrize("line", ["noise through 3.1e+09", "noise through 3.1e+09 1e-9 4e9",
                                  "noise through 3.1e+09 garbled", "noise"])
def test_garbled_density_line_fails(line):
    with pytest.raises(SimulationError, match="cannot read"):
        spice.read_printed(line + "\n", "noise", 2, "case")


def test_missing_label_or_frequency_fails():
    printed = {"through": {3.1e9: (1e-9,)}}
    with pytest.raises(SimulationError, match="no noise printed for low"):
        spice.pick(printed, {"through": [3.1e9], "low": [3.1e9]}, "case", "noise")
    with pytest.raises(SimulationError, match="through at 6 GHz"):
        spice.pick(printed, {"through": [3.1e9, 6e9]}, "case", "noise")
    with pytest.raises(SimulationError, match="through at 3.2 GHz"):
        spice.pick(printed, {"through": [3.2e9]}, "case", "noise")


def test_columns_join_names_with_spaces(tmp_path):
    path = tmp_path / "parts.txt"
    path.write_text(" frequency frequency inoise_spectrum onoise_n.x1.nr1 onoise_n.x1.nr1_thermal noise 1 "
                    "onoise_spectrum\n 4e9 4e9 1e-9 3e-10 3e-10 5e-10\n")
    assert noise.read_columns(path) == [("frequency", 4e9), ("frequency", 4e9), ("inoise_spectrum", 1e-9),
                                        ("onoise_n.x1.nr1", 3e-10), ("onoise_n.x1.nr1_thermal noise 1", 3e-10),
                                        ("onoise_spectrum", 5e-10)]


@pytest.mark.parametrize("text", ["", "frequency onoise_spectrum\n", "frequency onoise_spectrum\n4e9\n",
                                  "frequency onoise_spectrum\n4e9 nothing\n"])
def test_garbled_columns_fail(tmp_path, text):
    path = tmp_path / "parts.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        noise.read_columns(path)


def test_missing_columns_fail(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        noise.read_columns(tmp_path / "absent.txt")


def test_shares_of_unequal_devices_in_both_orders():
    # a built-in resistor of 9 parts in 25, a compiled one of 16 whose total repeats under its name
    builtin = [("onoise_r.r1", 3.0), ("onoise_r.r1_thermal", 3.0), ("onoise_r.r1_1overf", 0.0)]
    compiled = [("onoise_n.x2.nr1", 4.0), ("onoise_n.x2.nr1_body thermal noise", 4.0)]
    for parts in (builtin + compiled, compiled + builtin):
        found = noise.shares([("frequency", 4e9), *parts, ("onoise_spectrum", 5.0)])
        assert [(device, round(share, 6)) for device, share, _ in found] == [("n.x2.nr1", 0.64), ("r.r1", 0.36)]
        assert found[1][2] == pytest.approx({"thermal": 0.36, "1overf": 0.0})


def test_shares_that_miss_the_total_fail():
    with pytest.raises(NoiseError, match="adds up to 0.3600"):
        noise.shares([("onoise_r.r1", 3.0), ("onoise_spectrum", 5.0)])


@pytest.mark.parametrize("columns", [[("onoise_r.r1", 3.0)], [("onoise_r.r1", 3.0), ("onoise_spectrum", 0.0)],
                                     [("onoise_spectrum", 5.0)],
                                     [("onoise_r.r1", float("nan")), ("onoise_spectrum", 5.0)]])
def test_shares_without_a_spectrum_or_devices_fail(columns):
    with pytest.raises(NoiseError):
        noise.shares(columns)


# Known answers through ngspice

def known_condition(folder, temp_c, top):
    cond = spice.local_condition(folder, temp=temp_c)
    return dataclasses.replace(cond, netlist=CASES / "noise_known.spice", top=top)


@pytest.mark.parametrize("temp_c", [27.0, 125.0])
@pytest.mark.parametrize("top, ratio", [("noise_shunt", 1.0), ("noise_attenuator", 9.0)])
def test_known_figures(tmp_path, temp_c, top, ratio):
    # The resistors sit at the circuit's temperature and the source at 290 K, so F - 1 follows the
    # resistors' temperature alone.
    print(f"{top} at {temp_c:g} C")
    figures = noise.figures(known_condition(tmp_path, temp_c, top), SETTINGS)
    assert set(figures) == set(SETTINGS)
    for values in figures.values():
        assert sorted(values) == sorted(noise.FREQUENCIES)
        for value in values.values():
            assert value == pytest.approx(known(temp_c, ratio), abs=0.005)


def test_known_contributors(tmp_path):
    print("noise_attenuator contributors at 125 C")
    figure, found = noise.contributors(known_condition(tmp_path, 125.0, "noise_attenuator"), THROUGH, 4e9)
    assert figure == pytest.approx(known(125.0, 9.0), abs=0.005)
    assert found[0][0] == "r.xdut.rleg"
    assert {device for device, *_ in found[1:3]} == {"r.xdut.routp", "r.xdut.routn"}
    assert sum(share for _, share, _ in found) == pytest.approx(1.0, abs=1e-3)


def test_missing_noise_output_fails(tmp_path, monkeypatch):
    cond = known_condition(tmp_path, 27.0, "noise_shunt")
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: "noise through 3.1e+09 1e-09\n")
    with pytest.raises(SimulationError, match="no noise printed for through at 4 GHz"):
        noise.figures(cond, {"through": THROUGH})
    with pytest.raises(NoiseError, match="cannot read"):
        noise.contributors(cond, THROUGH, 4e9)


def test_failed_noise_run_fails(tmp_path):
    cond = dataclasses.replace(known_condition(tmp_path, 27.0, "noise_shunt"), top="noise_absent")
    with pytest.raises(SimulationError, match="ngspice failed"):
        noise.figures(cond, {"through": THROUGH})


# Budget

EXTRACTED = CASES / "extracted_core.spice"


def test_roles_of_the_schematic():
    named = noise.roles(netlist.strand_devices())
    for tap in (0, 1, 2):
        parts = [part for (owner, part) in named.values() if owner == tap]
        counts = {part: parts.count(part) for part in set(parts)}
        assert counts == {"follower": 2, "stopper": 2, "follower sink": 2, "pair": 4, "degeneration": 4,
                          "quad": 8, "quad stopper": 8}
    assert named["xdut.xcore.xtap1.xrsn"] == (1, "stopper")
    assert named["xdut.xcore.xtap2.xmfp"] == (2, "follower sink")
    assert named["xdut.xrgtp"] == (None, "gate termination")
    assert named["xdut.xrdtn"] == (None, "drain termination")


def test_roles_of_an_extracted_core():
    named = noise.roles(netlist.strand_devices(EXTRACTED))
    assert named["xdut.xcore.x9"] == (1, "stopper")
    assert named["xdut.xcore.xtap2_xqfp"] == (2, "follower")
    assert named["xdut.xcore.x6"] == (0, "pair")
    assert named["xdut.xcore.x7"] == (0, "degeneration")
    assert named["xdut.xcore.x13"] == (1, "quad")
    assert named["xdut.xcore.x17"] == (2, "quad stopper")


def test_budget_gathers_parts_and_hbt_sources():
    named = {"xdut.xcore.xtap1.xqfp": (1, "follower"), "xdut.xcore.xtap1.xqfn": (1, "follower"),
             "xdut.xcore.xtap1.xrsp": (1, "stopper")}
    follower = {"rb": 0.1, "rbi": 0.05, "re": 0.05, "ic": 0.1, "ib": 0.0}
    parts = [("q.xdut.xcore.xtap1.xqfp.qnpn13g2", 0.3, follower), ("q.xdut.xcore.xtap1.xqfn.qnpn13g2", 0.3, follower),
             ("n.xdut.xcore.xtap1.xrsp.nr1", 0.35, {"body thermal noise": 0.35}),
             ("r.xdut.xlgp0.rloss", 0.05, {"thermal": 0.05})]
    rows = noise.budget(parts, named)
    assert [(tap, part, round(share, 6)) for tap, part, share, _ in rows] == \
        [(1, "follower", 0.6), (1, "stopper", 0.35), (None, "lines", 0.05)]
    assert rows[0][3] == pytest.approx({"base resistance": 0.3, "emitter resistance": 0.1, "collector shot": 0.2,
                                        "base shot": 0.0})
