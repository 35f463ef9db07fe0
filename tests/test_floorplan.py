"""Floor plan coil and coupling checks"""

import math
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


def test_coils_meet_their_targets():
    for key, coil in floorplan.COILS.items():
        print(f"{key}: {floorplan.inductance(coil) * 1e9:.3f} nH")
        assert floorplan.inductance(coil) == pytest.approx(coil["target"], rel=0.01)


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
    full = floorplan.COILS["full"]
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
