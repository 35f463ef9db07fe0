"""Floor plan coil and coupling checks"""

import math
import os
import re
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import strand_floorplan as floorplan  # noqa: E402

HEXAGON = (1.09, 2.23, 0.0, 0.17)
SQUARE = (1.27, 2.07, 0.18, 0.13)


def dipole(a, b, distance):
    """Mutual inductance of two small coplanar loops far apart, sizes in m."""
    return -floorplan.MU0 * math.pi * a**2 * b**2 / (4 * distance**3)


def test_current_sheet_known_answers():
    # Worked by hand: 3 turns from 100 to 200 um, and 4 turns from 20 to 180 um
    assert floorplan.current_sheet(3, 100.0, 200.0) == pytest.approx(1.768e-9, rel=2e-3)
    assert floorplan.current_sheet(4, 20.0, 180.0) == pytest.approx(1.262e-9, rel=2e-3)


def test_current_sheet_other_shapes_differ():
    # The square set moves the first case by 16%, the hexagonal one the second by 1.5%
    assert floorplan.current_sheet(3, 100.0, 200.0, SQUARE) > 1.1 * 1.768e-9
    assert floorplan.current_sheet(4, 20.0, 180.0, HEXAGON) < 0.99 * 1.262e-9


def test_outer_diameter_as_drawn():
    # The kit's inductor2 draws 174.22 um of TopMetal2 across for these values
    coil = {"turns": 2, "width": 8.0, "space": 2.1, "inner": 138.0}
    assert floorplan.outer_diameter(coil) == pytest.approx(174.22, abs=0.005)


def test_min_inner_as_the_kit_draws_it():
    # Worked by hand from the PCell's rule; below them the kit draws 111.53 and 87.05 um across
    assert floorplan.min_inner({"turns": 2, "width": 8.0, "space": 2.1}) == pytest.approx(75.33, abs=0.005)
    assert floorplan.min_inner({"turns": 1, "width": 12.0, "space": 2.1}) == pytest.approx(63.06, abs=0.005)


def test_size_coil_meets_its_target():
    for target in (0.2e-9, 0.45e-9, 0.8e-9, 1.25e-9):
        coil = floorplan.size_coil(target)
        print(f"{target * 1e9:.2f} nH: {coil}")
        assert floorplan.inductance(coil) == pytest.approx(target, rel=0.005)
        assert coil["inner"] >= floorplan.min_inner(coil)
    assert floorplan.size_coil(0.8e-9)["turns"] == 2
    assert floorplan.size_coil(0.45e-9)["turns"] == 1


def test_grover_known_answers():
    # Worked by hand: 600 um of 5 um TopMetal2, 3 um thick, and 100 um of 10 um
    assert floorplan.grover(600.0, 5.0, 3.0) == pytest.approx(661.6e-12, rel=1e-3)
    assert floorplan.grover(100.0, 10.0, 3.0) == pytest.approx(65.25e-12, rel=1e-3)
    assert floorplan.grover(0.0, 10.0, 3.0) == 0.0
    assert floorplan.route_inductance(300.0, 300.0, 10.0, "TopMetal2") == pytest.approx(
        2 * floorplan.grover(300.0, 10.0, 3.0), rel=1e-12)


def test_wire_capacitance_and_resistance_known_answers():
    # Worked by hand: area plus both edges, and squares times the sheet
    assert floorplan.wire_capacitance(100.0, 5.0, "TopMetal2") == pytest.approx(8.163e-15, rel=1e-3)
    assert floorplan.wire_capacitance(1000.0, 2.0, "Metal5") == pytest.approx(69.44e-15, rel=1e-3)
    assert floorplan.wire_resistance(1000.0, 20.0, "TopMetal1") == pytest.approx(0.9, rel=1e-9)
    assert floorplan.wire_resistance(100.0, 1.0, "Metal5") == pytest.approx(8.8, rel=1e-9)


def test_metal_figures_match_the_kit():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    text = path.read_text()
    for metal, plane in (("TopMetal2", "metal7"), ("TopMetal1", "metal6"), ("Metal5", "metal5")):
        short = plane.replace("metal", "m")
        # The first figures in the file are those of the nominal style
        area = re.search(rf"defaultareacap\s+all{short}\s+{plane}\s+([0-9.]+)", text).group(1)
        edge = re.search(rf"defaultperimeter\s+all{short}\s+{plane}\s+([0-9.]+)", text).group(1)
        sheet = re.search(rf"resist\s+\(all{short}\)/{plane}\s+([0-9.]+)", text).group(1)
        figures = floorplan.METALS[metal]
        print(metal, area, edge, sheet)
        assert (figures["area"], figures["edge"], figures["sheet"]) == (float(area), float(edge), float(sheet) / 1000)


def test_kind_of_net():
    for net, kind in (("gp0", "line"), ("dn2", "line"), ("gtp", "line"), ("ginn", "line"), ("outp", "line"),
                      ("gnd", "supply"), ("vgl", "supply"), ("tail1", "tail"), ("iref2", "bias"), ("c0_1", "control")):
        assert floorplan.kind_of(net) == kind


def test_loop_mutual_far_field_and_sign():
    a, b = 2e-6, 2e-6
    assert floorplan.loop_mutual(a, b, 40e-6) == pytest.approx(dipole(a, b, 40e-6), rel=0.015)
    assert floorplan.loop_mutual(a, b, 40e-6) < 0


def test_loop_mutual_both_orders():
    small, large = 1e-6, 3e-6
    forward = floorplan.loop_mutual(small, large, 60e-6)
    backward = floorplan.loop_mutual(large, small, 60e-6)
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward == pytest.approx(dipole(small, large, 60e-6), rel=0.01)


def test_spacing_holds_the_bound():
    full = {"turns": 2, "width": 8.0, "space": 2.1, "inner": 137.5}
    distance = floorplan.spacing(full, full)
    print(f"full coils: {distance} um")
    assert abs(floorplan.coupling(full, full, distance)) <= floorplan.COUPLING_MAX
    assert abs(floorplan.coupling(full, full, distance - 2)) > floorplan.COUPLING_MAX


def test_missing_block_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(floorplan, "GDS", tmp_path)
    monkeypatch.setattr(floorplan, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="strand_bias.gds is missing"):
        floorplan.read_block("strand_bias")


def test_missing_label_fails(tmp_path, monkeypatch):
    library = gdstk.Library("strand_sign", unit=1e-6, precision=1e-9)
    cell = library.new_cell("strand_sign")
    cell.add(gdstk.rectangle((0, 0), (100, 100), layer=189, datatype=4))
    for n, name in enumerate("qa qb vsh vsl vcc gnd".split()):
        cell.add(gdstk.Label(name, (10.0 * n, 1.0), layer=134, texttype=25))
    library.write_gds(str(tmp_path / "strand_sign.gds"))
    monkeypatch.setattr(floorplan, "GDS", tmp_path)
    monkeypatch.setattr(floorplan, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="strand_sign has no label for s1"):
        floorplan.read_block("strand_sign")
