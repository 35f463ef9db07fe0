"""Known answers of layout/rules.py on small drawn cases"""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402


def cell(tmp_path, shapes):
    """A GDS of one top cell with the given (layer, x0, y0, x1, y1) boxes."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("case")
    for (number, datatype), x0, y0, x1, y1 in shapes:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    path = tmp_path / "case.gds"
    library.write_gds(str(path))
    return path


def found(tmp_path, shapes):
    return [rule for rule, _, _ in rules.check(cell(tmp_path, shapes))]


M1, M2 = (8, 0), (10, 0)


def test_space_beside_a_wide_line(tmp_path):
    # A base pin's strap 0.235 um under an emitter's wide Metal2, over 7.4 um
    strap = (M2, 0.0, 0.0, 7.4, 0.74)
    assert found(tmp_path, [strap, (M2, 0.0, 0.975, 7.4, 2.53)]) == ["M2.e"]
    assert found(tmp_path, [strap, (M2, 0.0, 0.98, 7.4, 2.53)]) == []


def test_space_between_lines_that_are_not_wide(tmp_path):
    # Two 0.39 um lines 0.22 um apart pass, and two 0.4 um lines as far apart do not
    assert found(tmp_path, [(M2, 0.0, 0.0, 0.39, 5.0), (M2, 0.61, 0.0, 1.0, 5.0)]) == []
    assert found(tmp_path, [(M2, 0.0, 0.0, 0.4, 5.0), (M2, 0.62, 0.0, 1.02, 5.0)]) == ["M2.e"]


def test_run_must_exceed_one_micrometre(tmp_path):
    wide = (M2, 0.0, 0.0, 2.0, 1.0)
    assert found(tmp_path, [wide, (M2, 2.23, 0.0, 2.53, 1.0)]) == []
    assert found(tmp_path, [(M2, 0.0, 0.0, 2.0, 1.2), (M2, 2.23, 0.0, 2.53, 1.2)]) == ["M2.e"]


def test_metal1_bounds(tmp_path):
    # Metal1 is wide above 0.3 um and keeps 0.22 um beside such a line
    assert found(tmp_path, [(M1, 0.0, 0.0, 0.6, 5.0), (M1, 0.82, 0.0, 1.42, 5.0)]) == []
    assert found(tmp_path, [(M1, 0.0, 0.0, 0.6, 5.0), (M1, 0.81, 0.0, 1.41, 5.0)]) == ["M1.e"]


def test_space_between_very_wide_lines(tmp_path):
    # Two 12 um Metal3 lines over 20 um keep 0.6 um, and 0.5 um breaks M3.f alone
    m3 = (30, 0)
    assert found(tmp_path, [(m3, 0.0, 0.0, 12.0, 20.0), (m3, 12.6, 0.0, 24.6, 20.0)]) == []
    assert found(tmp_path, [(m3, 0.0, 0.0, 12.0, 20.0), (m3, 12.5, 0.0, 24.5, 20.0)]) == ["M3.f"]


def test_each_part_of_an_active_near_a_tie(tmp_path):
    # A tie at x 0 to 1 um, and an n+ active from 2 um: its far end may reach 21 um, not 21.5 um
    tie = [(rules.ACTIV, 0.0, 0.0, 1.0, 5.0), (rules.PSD, -0.2, -0.2, 1.2, 5.2)]
    assert found(tmp_path, tie + [(rules.ACTIV, 2.0, 0.0, 20.9, 5.0)]) == []
    assert found(tmp_path, tie + [(rules.ACTIV, 2.0, 0.0, 21.5, 5.0)]) == ["LU.b"]


def test_active_in_nwell_needs_no_tie(tmp_path):
    tie = [(rules.ACTIV, 0.0, 0.0, 1.0, 5.0), (rules.PSD, -0.2, -0.2, 1.2, 5.2)]
    well = [(rules.NWELL, 20.0, -1.0, 30.0, 6.0)]
    assert found(tmp_path, tie + well + [(rules.ACTIV, 21.0, 0.0, 29.0, 5.0)]) == []


def test_missing_cell_fails(tmp_path):
    assert rules.main([tmp_path / "absent.gds"]) == 1
