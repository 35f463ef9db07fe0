# Strand layout rules that the kit's KLayout deck, as signoff runs it, lets pass
#
# Rules of the kit's layout rules, measured on every part of a shape:
#   M1.e, Mn.e  min. space beside a line wider than 0.3 um (Metal1) or 0.39 um
#               (Metal2 to Metal5), over a parallel run of more than 1.0 um:
#               0.22 um (Metal1) or 0.24 um.
#   M1.f, Mn.f  min. space beside a line wider than 10 um, over a parallel run
#               of more than 10 um: 0.6 um.
#               The deck separates each metal from its own wide part, and
#               KLayout reports no pair of which both lines are wide, so a wide
#               strap 0.235 um from a wide line passed it.
#   LU.b        max. space from each part of N+Activ outside NWell to a
#               substrate tie: 20 um. The deck passes a whole active that
#               reaches its grown ties anywhere, so the far end of a long
#               finger or array passed it.
# Each cell in build/gds is read flat; the program prints every place found and
# exits 1 if there is one, or if a cell is missing.
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["strand_core", "strand_dac", "strand_dac_centre", "strand_bias", "strand_sign"]

# name, layer, width above which a line is wide, space beside it, run, in um
METALS = [(2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))]
SPACING = ([("M1.e", (8, 0), 0.3, 0.22, 1.0)] + [(f"M{n}.e", layer, 0.39, 0.24, 1.0) for n, layer in METALS]
           + [("M1.f", (8, 0), 10.0, 0.6, 10.0)] + [(f"M{n}.f", layer, 10.0, 0.6, 10.0) for n, layer in METALS])
LU_B = 20.0             # um from each part of N+ active to a tie
LU_STEP = 0.5           # the ties grow by octagons of this step, as the kit's deck grows them
OCTAGON = 1             # KLayout's sizing mode that cuts corners at 45 degrees (the deck's octagon_limit)
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


def nm(um):
    return int(round(um * 1000))


def layer(layout, top, number):
    return db.Region(top.begin_shapes_rec(layout.layer(*number))).merged()


def wide_spacing(metal, wide, space, run):
    """Edge pairs closer than space over more than run, where one edge bounds a part wider than wide."""
    half = nm(wide / 2)
    boundary = metal.sized(-half).sized(half).edges()
    pairs = metal.space_check(nm(space), False, db.Metrics.Euclidian, None, nm(run) + 1, None)
    return [pair for pair in pairs.each()
            if not (db.Edges(pair.first) & boundary).is_empty() or not (db.Edges(pair.second) & boundary).is_empty()]


def far_from_ties(layout, top):
    """The parts of N+ active outside NWell that lie more than LU_B from a substrate tie."""
    pwell = db.Region(top.bbox()) - layer(layout, top, PWELL_BLOCK) - layer(layout, top, NWELL)
    activ, psd = layer(layout, top, ACTIV), layer(layout, top, PSD)
    nactiv = (activ - psd - layer(layout, top, NSD_BLOCK)) & pwell
    reach = (activ & psd) & pwell
    grown = 0.0
    while grown < LU_B - 1e-9:
        reach = reach.sized(nm(LU_STEP), nm(LU_STEP), OCTAGON).merged()
        grown += LU_STEP
    return list((nactiv - reach).each())


def check(path):
    """Places in um that break a rule: (rule, x, y)."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    found = []
    for name, number, wide, space, run in SPACING:
        for pair in wide_spacing(layer(layout, top, number), wide, space, run):
            centre = pair.bbox().center()
            found.append((name, centre.x / 1000, centre.y / 1000))
    for part in far_from_ties(layout, top):
        centre = part.bbox().center()
        found.append(("LU.b", centre.x / 1000, centre.y / 1000))
    return found


def main(paths):
    failed = False
    for path in paths:
        if not path.exists():
            print(f"rules.py: {path} is missing")
            failed = True
            continue
        found = check(path)
        for rule, x, y in found:
            print(f"rules.py: {path.stem} {rule} at ({x:.3f}, {y:.3f})")
        print(f"rules.py: {path.stem}: {len(found)} places break M1.e, M1.f, Mn.e, Mn.f (Metal2 to Metal5) or LU.b")
        failed = failed or bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    paths = [Path(arg) for arg in sys.argv[1:]] or [ROOT / "build" / "gds" / f"{cell}.gds" for cell in CELLS]
    sys.exit(main(paths))
