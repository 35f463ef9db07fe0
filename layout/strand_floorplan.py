# Strand floor plan
import csv
import math
from pathlib import Path

import gdstk
import numpy as np

from strand_core import pcell, snap

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
OUT = GDS / "strand_floorplan.gds"
TABLE = ROOT / "build" / "floorplan" / "strand_floorplan.csv"

MU0 = 4e-7 * math.pi

# Current-sheet coefficients c1 to c4 of an octagonal spiral
OCTAGON = (1.07, 2.29, 0.0, 0.19)
MIN_WIDTH, MIN_SPACE = 2.0, 2.1

# Coils as inductor2 spirals, diameters and widths in um. Both values use two
# turns 8 um wide, whose DC loss is about half of the Q = 10 loss of
# cells/strand_coil.spice at 4 GHz.
COILS = {
    "half": {"target": 0.625e-9, "turns": 2, "width": 8.0, "space": 2.1, "inner": 75.5},
    "full": {"target": 1.25e-9, "turns": 2, "width": 8.0, "space": 2.1, "inner": 137.5},
}
KIT_GRID = 0.01
TOP_METAL2_SHEET = 0.011    # ohm

# Neighbouring coils stay below this coupling coefficient
COUPLING_MAX = 0.01
LINE = 50.0             # ohm, each side of both lines

# Spacing in um
GAP = 5.0               # between blocks
LEAD_GAP = 42.0         # between gate coils, for the drain coil leads and a 100 um cap beside them
CHANNEL = 20.0          # between stacked blocks, for their pin wires
ROW_SHIFT = -60.0       # gate row centre from the core's middle
PIN = 2.0
PIN_PITCH = 2.5

# Layers (number, datatype)
BOUNDARY = (189, 4)
PIN_LAYER = (134, 0)
PIN_TEXT = (134, 25)

# Ports of the blocks drawn elsewhere
PORTS = {
    "strand_core": "gp0 gn0 gp1 gn1 gp2 gn2 dp0 dn0 dp1 dn1 dp2 dn2 vsh vsl qa1 qb1 tail0 tail1 tail2 vcx vef gnd",
    "strand_dac": "out rep iref vcas b5 b4 b3 b2 b1 b0 vcc gnd",
    "strand_dac_centre": "out rep iref vcas b5 b4 b3 b2 b1 b0 vcc gnd",
    "strand_bias": "ibias range vcx vef vrep vsh vsl vgl iref0 iref1 iref2 vcc gnd",
    "strand_sign": "qa qb vsh vsl s1 vcc gnd",
}

# Top-level decoupling, side in um
DECOUPLING = {"vgl": 82.0, "vsh": 100.0, "vsl": 100.0, "vcx": 82.0, "vcc": 82.0}
DC_BLOCK = 81.6


# Coil inductance and coupling

def current_sheet(turns, inner, outer, coefficients=OCTAGON):
    """Inductance in H of a planar spiral from its turns and diameters in um.

    L = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2), with d_avg the
    mean of the diameters and rho their fill ratio (Mohan et al., Simple
    accurate expressions for planar spiral inductances, the expression based
    on the current-sheet approximation).
    """
    c1, c2, c3, c4 = coefficients
    average = (inner + outer) / 2 * 1e-6
    rho = (outer - inner) / (outer + inner)
    return MU0 * turns**2 * average * c1 / 2 * (math.log(c2 / rho) + c3 * rho + c4 * rho**2)


def outer_diameter(coil):
    """Across the flats of the outer turn, as the PCell draws it."""
    # The PCell widens every turn by one grid step beyond width and space
    n, w, s = coil["turns"], coil["width"], coil["space"]
    return coil["inner"] + 2 * n * w + 2 * (n - 1) * (s + KIT_GRID)


def inductance(coil):
    return current_sheet(coil["turns"], coil["inner"], outer_diameter(coil))


def resistance(coil):
    """DC resistance of the turns on TopMetal2, leads and crossing left out."""
    pitch = coil["width"] + coil["space"] + KIT_GRID
    middle = [coil["inner"] + coil["width"] + 2 * k * pitch for k in range(coil["turns"])]
    length = sum(8 * math.tan(math.pi / 8) * diameter for diameter in middle)
    return TOP_METAL2_SHEET * length / coil["width"]


def loop_mutual(a, b, distance, points=256):
    """Mutual inductance in H of two coplanar circular loops (Neumann integral), sizes in m."""
    angle = np.arange(points) * 2 * np.pi / points
    theta, phi = np.meshgrid(angle, angle, indexing="ij")
    gap = np.hypot(distance + b * np.cos(phi) - a * np.cos(theta), b * np.sin(phi) - a * np.sin(theta))
    step = 2 * np.pi / points
    return MU0 / (4 * np.pi) * a * b * np.sum(np.cos(theta - phi) / gap) * step**2


def radii(coil):
    """Radii in m of circles with the area of each turn's centre line octagon."""
    pitch = coil["width"] + coil["space"] + KIT_GRID
    area = 2 * (math.sqrt(2) - 1)
    return [math.sqrt(area / math.pi) * (coil["inner"] + coil["width"] + 2 * k * pitch) * 1e-6
            for k in range(coil["turns"])]


def coupling(first, second, distance):
    """Coupling coefficient of two coplanar coils with centres distance um apart."""
    mutual = sum(loop_mutual(a, b, distance * 1e-6) for a in radii(first) for b in radii(second))
    return mutual / math.sqrt(inductance(first) * inductance(second))


def spacing(first, second):
    """Smallest centre distance in um at which the coupling stays below COUPLING_MAX."""
    low = (outer_diameter(first) + outer_diameter(second)) / 2 + 1.0
    high = 10 * low
    while high - low > 0.5:
        middle = (low + high) / 2
        if abs(coupling(first, second, middle)) > COUPLING_MAX:
            low = middle
        else:
            high = middle
    return math.ceil(high)


# Blocks and their ports

class Block:
    """A placed cell with its ports in IP coordinates, mirrored about x (mirror) or y (flip)."""

    def __init__(self, name, cell, ports, origin=(0.0, 0.0), mirror=False, flip=False):
        self.name, self.cell, self.mirror, self.flip = name, cell, mirror, flip
        self.origin = (snap(origin[0]), snap(origin[1]))
        self.local = ports

    def point(self, x, y):
        return self.origin[0] + (-x if self.flip else x), self.origin[1] + (-y if self.mirror else y)

    def port(self, name):
        return self.point(*self.local[name])

    def box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)

    def reference(self):
        rotation = math.pi if self.flip else 0.0
        return gdstk.Reference(self.cell, self.origin, rotation=rotation, x_reflection=self.mirror != self.flip)


def read_block(name):
    """Load a drawn block and the labels of its ports."""
    path = GDS / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"strand_floorplan.py: {path.relative_to(ROOT)} is missing, "
                         f"draw {name} first (layout/{name.replace('_centre', '')}.py)")
    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise SystemExit(f"strand_floorplan.py: {path.relative_to(ROOT)} holds no cell {name}")
    top = cells[name]
    labels = {label.text: tuple(label.origin) for label in top.labels}
    missing = [port for port in PORTS[name].split() if port not in labels]
    if missing:
        raise SystemExit(f"strand_floorplan.py: {name} has no label for {', '.join(missing)}")
    return top, labels


def coil_cell(key, coil):
    """The inductor2 PCell of one coil, checked against the diameters of the expression."""
    sizes = [coil[name] for name in ("width", "space", "inner")]
    if any(abs(size / KIT_GRID - round(size / KIT_GRID)) > 1e-6 for size in sizes) \
            or coil["width"] < MIN_WIDTH or coil["space"] < MIN_SPACE:
        raise SystemExit(f"strand_floorplan.py: the {key} coil is off the kit's grid or below its minimum sizes")
    name = f"inductor2_w{sizes[0]:g}_s{sizes[1]:g}_d{sizes[2]:g}_n{coil['turns']}".replace(".", "p")
    cell = pcell(name, "inductor2", w=f"{coil['width']:g}u", s=f"{coil['space']:g}u",
                 d=f"{coil['inner']:g}u", nr_r=coil["turns"])
    spiral = [polygon.bounding_box() for polygon in cell.get_polygons(layer=134, datatype=0, depth=0)]
    drawn = max(box[1][0] for box in spiral) - min(box[0][0] for box in spiral)
    if abs(drawn - outer_diameter(coil)) > 0.05:
        raise SystemExit(f"strand_floorplan.py: {name} is {drawn:.2f} um across, "
                         f"not {outer_diameter(coil):.2f} um (inner diameter below the kit minimum?)")
    ports = {label.text: tuple(label.origin) for label in cell.labels if label.text in ("LA", "LB")}
    return cell, ports


def cap_cell(side):
    name = f"cmim_{side:g}".replace(".", "p")
    cell = pcell(name, "cmim", w=f"{side:g}u", l=f"{side:g}u")
    middle = (side / 2, side / 2)
    return cell, {"top": middle, "bottom": middle}


def termination_cell():
    cell = pcell("rppd_w10_l1p65", "rppd", w="10u", l="1.65u")
    heads = sorted((polygon.bounding_box() for polygon in cell.get_polygons(layer=8, datatype=0, depth=0)),
                   key=lambda box: box[0][1])
    ends = [((box[0][0] + box[1][0]) / 2, (box[0][1] + box[1][1]) / 2) for box in heads]
    return cell, {"a": ends[0], "b": ends[-1]}


# Placement

def place():
    blocks = {}

    def add(name, cell, ports, x, y, mirror=False, flip=False):
        blocks[name] = Block(name, cell, ports, (x, y), mirror, flip)
        return blocks[name]

    def span(cell):
        (x0, y0), (x1, y1) = cell.bounding_box()
        return x1 - x0, y1 - y0

    # Place the core on the axis
    core, labels = read_block("strand_core")
    add("xcore", core, labels, 0.0, 0.0)
    (_, _), (core_right, core_top) = core.bounding_box()

    # Shift the rows left, because every drain coil sits right of its gate coil
    # and the drain line has the longer connections. Of the shifts tried in
    # 20 um steps, 60 um gave the least line wiring.
    middle = core_right / 2 + ROW_SHIFT

    # Size the coils and space them for the coupling bound and the lead gap
    cells = {key: coil_cell(key, coil) for key, coil in COILS.items()}
    reach = {key: cell.bounding_box()[1][0] for key, (cell, _) in cells.items()}
    pitch_full = max(spacing(COILS["full"], COILS["full"]), 2 * reach["full"] + LEAD_GAP)
    pitch_half = max(spacing(COILS["half"], COILS["full"]), reach["half"] + reach["full"] + LEAD_GAP)

    # Place the gate line next to the core and the drain line beyond it
    # Each drain coil sits right of its gate coil, so that its leads drop to
    # the core through the gap beside that gate coil.
    kinds = ["half", "full", "full", "half"]
    gate_x = [middle - pitch_full / 2 - pitch_half, middle - pitch_full / 2,
              middle + pitch_full / 2, middle + pitch_full / 2 + pitch_half]
    drain_x = [x + reach[kind] + LEAD_GAP / 2 for x, kind in zip(gate_x, kinds)]
    drain_x[3] = max(drain_x[3], drain_x[2] + pitch_half)

    # The first gate coils sit higher, so that the DC blocks fit between them
    # on the axis, one above the other, and the two inputs stay alike.
    cap = {side: cap_cell(side) for side in set(DECOUPLING.values()) | {DC_BLOCK}}
    (_, block_bottom), (_, block_top) = cap[DC_BLOCK][0].bounding_box()
    input_y = GAP / 2 - block_bottom
    gate_y = core_top + GAP
    first_y = input_y + block_top + GAP - cells["half"][0].bounding_box()[0][1]
    drain_y = gate_y + 2 * reach["full"] + GAP
    for side, sign in (("p", 1), ("n", -1)):
        for k, kind in enumerate(kinds):
            cell, ports = cells[kind]
            y = first_y if k == 0 else gate_y
            add(f"xlg{side}{k}", cell, ports, gate_x[k], sign * y, mirror=sign < 0)
            add(f"xld{side}{k}", cell, ports, drain_x[k], sign * drain_y, mirror=sign < 0)
    left = blocks["xlgp0"].box()[0]
    right = blocks["xldp3"].box()[2]

    # Place the DC blocks under the first gate coils and the vcx decoupling beside the core
    x = blocks["xlgp0"].port("LA")[0] - DC_BLOCK / 2
    add("xcinp", *cap[DC_BLOCK], x, input_y)
    add("xcinn", *cap[DC_BLOCK], x, -input_y, mirror=True)
    add("xcdvcx", *cap[DECOUPLING["vcx"]], -GAP - DECOUPLING["vcx"], -DECOUPLING["vcx"] / 2)

    # Place vsh and vsl decoupling above and below the half gate coils
    for name, sign in (("xcdvsh", 1), ("xcdvsl", -1)):
        side = DECOUPLING[name[-3:]]
        y = blocks["xlgp0"].box()[3] + GAP
        add(name, *cap[side], left, y if sign > 0 else -y - side)

    # Place the gate terminations under the last gate coil, between vgl and vcc decoupling
    termination = termination_cell()
    width, height = span(termination[0])
    lead = blocks["xlgp3"].port("LB")[0]
    for side, sign in (("p", 1), ("n", -1)):
        add(f"xrgt{side}", *termination, lead - width / 2, sign * (core_top - 4.0), mirror=sign < 0)
    add("xcdvgl", *cap[DECOUPLING["vgl"]], lead - width / 2 - GAP - DECOUPLING["vgl"], -DECOUPLING["vgl"] / 2)
    add("xcdvcc", *cap[DECOUPLING["vcc"]], lead + width / 2 + GAP, -DECOUPLING["vcc"] / 2)

    # Place the drain terminations at the leads of the last drain coil
    lead = blocks["xldp3"].port("LB")[0]
    for side, sign in (("p", 1), ("n", -1)):
        add(f"xrdt{side}", *termination, lead - width / 2, sign * (drain_y - GAP - height), mirror=sign < 0)

    # Place the outer DAC below the last drain coil, its output toward the core
    # It is flipped about its vertical axis, which leaves its pin edge at the
    # bottom, toward the right edge of the IP.
    dac, dac_labels = read_block("strand_dac")
    (x0, y0), (x1, y1) = dac.bounding_box()
    add("xdac2", dac, dac_labels, right + x0, -gate_y - y1, flip=True)

    # Stack the bias block, centre DAC, sign switch and DAC0 left of the coils
    # DAC0 is mirrored, so that it turns its pin edge toward the sign switch.
    bias, bias_labels = read_block("strand_bias")
    switch, switch_labels = read_block("strand_sign")
    centre, centre_labels = read_block("strand_dac_centre")
    stacks = [([("xbias", bias, bias_labels, False), ("xdac1", centre, centre_labels, False)], 1),
              ([("xsign", switch, switch_labels, False), ("xdac0", dac, dac_labels, True)], -1)]
    edge = left - GAP
    for stack, direction in stacks:
        y = direction * gate_y
        for name, cell, ports, mirror in stack:
            (x0, y0), (x1, y1) = cell.bounding_box()
            low, high = (-y1, -y0) if mirror else (y0, y1)
            origin_y = y - low if direction > 0 else y - high
            add(name, cell, ports, edge - x1, origin_y, mirror)
            y = origin_y + high + CHANNEL if direction > 0 else origin_y + low - CHANNEL
    return blocks


def outline_of(blocks):
    boxes = [block.box() for block in blocks.values()]
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def check_overlaps(blocks):
    names = sorted(blocks)
    for i, first in enumerate(names):
        a = blocks[first].box()
        for second in names[i + 1:]:
            b = blocks[second].box()
            if a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]:
                raise SystemExit(f"strand_floorplan.py: {first} overlaps {second}")


# Pins and nets

def pins(blocks, outline):
    """Outline pins and their points on the edges."""
    x0, y0, x1, y1 = outline
    result = {}

    def put(name, x, y):
        """Place a pin, moved along its edge past any pin already there."""
        along = (0.0, PIN_PITCH) if x in (x0, x1) else (PIN_PITCH, 0.0)
        while any(math.dist((x, y), point) < PIN_PITCH - 1e-6 for point in result.values()):
            x, y = x + along[0], y + along[1]
        result[name] = (x, y)

    # Place the RF, supply and control pins
    between = (blocks["xldp0"].box()[2] + blocks["xldp1"].box()[0]) / 2
    for name, x, y in (("inp", x0, 20.0), ("inn", x0, -20.0), ("vcc", x0, 35.0), ("gnd", x0, -35.0),
                       ("outp", between, y1), ("outn", between, y0)):
        put(name, x, y)
    for name, block in (("ibias", "xbias"), ("range", "xbias"), ("s1", "xsign")):
        put(name, x0, blocks[block].port(name)[1])

    # Fan the code bits out beside their DAC's pin edge, DAC2 on the right edge
    for k, edge in ((0, x0), (1, x0), (2, x1)):
        dac = blocks[f"xdac{k}"]
        y = dac.port("b0")[1]
        step = PIN_PITCH * (1 if dac.mirror else -1)
        for bit in range(6):
            put(f"c{k}_{bit}", edge, y + step * (bit + 1))
    return result


def nets():
    """Each net as a list of (block, port), the first one the hub of a star."""
    table = []
    for side in ("p", "n"):
        table += [
            (f"in{side}", [("pin", f"in{side}"), (f"xcin{side}", "top")]),
            (f"gin{side}", [(f"xcin{side}", "bottom"), (f"xlg{side}0", "LA")]),
            (f"out{side}", [("pin", f"out{side}"), (f"xld{side}0", "LA")]),
        ]
        for line in ("g", "d"):
            for k in range(3):
                node = f"{line}{side}{k}"
                table.append((node, [("xcore", node), (f"xl{line}{side}{k}", "LB"), (f"xl{line}{side}{k + 1}", "LA")]))
            table.append((f"{line}t{side}", [(f"xl{line}{side}3", "LB"), (f"xr{line}t{side}", "a")]))
    for k in range(3):
        table.append((f"tail{k}", [("xcore", f"tail{k}"), (f"xdac{k}", "out")]))
    table += [
        ("qa1", [("xcore", "qa1"), ("xsign", "qa")]),
        ("qb1", [("xcore", "qb1"), ("xsign", "qb")]),
        ("vcx", [("xbias", "vcx"), ("xcore", "vcx"), ("xcdvcx", "top")]),
        ("vef", [("xbias", "vef"), ("xcore", "vef")]),
        ("vsh", [("xbias", "vsh"), ("xcore", "vsh"), ("xsign", "vsh"), ("xcdvsh", "top")]),
        ("vsl", [("xbias", "vsl"), ("xcore", "vsl"), ("xsign", "vsl"), ("xcdvsl", "top")]
         + [(f"xdac{k}", "vcas") for k in range(3)]),
        ("vgl", [("xbias", "vgl"), ("xcdvgl", "top"), ("xrgtp", "b"), ("xrgtn", "b")]),
        ("vrep", [("xbias", "vrep")] + [(f"xdac{k}", "rep") for k in range(3)]),
    ]
    table += [(f"iref{k}", [("xbias", f"iref{k}"), (f"xdac{k}", "iref")]) for k in range(3)]
    table += [(name, [("pin", name), (block, name)]) for name, block in
              (("ibias", "xbias"), ("range", "xbias"), ("s1", "xsign"))]
    for k in range(3):
        table += [(f"c{k}_{bit}", [("pin", f"c{k}_{bit}"), (f"xdac{k}", f"b{bit}")]) for bit in range(6)]
    table.append(("vcc", [("pin", "vcc"), ("xcdvcc", "top"), ("xrdtp", "b"), ("xrdtn", "b"), ("xbias", "vcc"),
                          ("xsign", "vcc")] + [(f"xdac{k}", "vcc") for k in range(3)]))
    table.append(("gnd", [("pin", "gnd"), ("xcore", "gnd"), ("xbias", "gnd"), ("xsign", "gnd")]
                  + [(f"xdac{k}", "gnd") for k in range(3)]))
    return table


def connections(blocks, pin_points):
    def point(block, port):
        return pin_points[port] if block == "pin" else blocks[block].port(port)

    rows = []
    for net, ends in nets():
        hub = point(*ends[0])
        for block, port in ends[1:]:
            x, y = point(block, port)
            rows.append((net, *ends[0], block, port, abs(x - hub[0]) + abs(y - hub[1])))
    return rows


# Layout

def draw(blocks, outline, pin_points):
    library = gdstk.Library("strand_floorplan", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("strand_floorplan")
    library.add(top)
    # Merge the blocks' cells by name, which must then name the same drawing
    seen = {}
    for block in blocks.values():
        for cell in [block.cell] + block.cell.dependencies(True):
            other = seen.setdefault(cell.name, cell)
            if other is cell and cell not in library.cells:
                library.add(cell)
            elif other.bounding_box() != cell.bounding_box() or len(other.polygons) != len(cell.polygons):
                raise SystemExit(f"strand_floorplan.py: two different cells are named {cell.name}")
        top.add(block.reference())
    x0, y0, x1, y1 = outline
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    for name, (x, y) in pin_points.items():
        top.add(gdstk.rectangle((x - PIN / 2, y - PIN / 2), (x + PIN / 2, y + PIN / 2),
                                layer=PIN_LAYER[0], datatype=PIN_LAYER[1]))
        top.add(gdstk.Label(name, (snap(x), snap(y)), layer=PIN_TEXT[0], texttype=PIN_TEXT[1]))
    return library


def coil_coupling(blocks, first, second):
    """Centre distance in um and coupling coefficient of two placed coils."""
    centres = []
    for name in (first, second):
        x0, y0, x1, y1 = blocks[name].box()
        centres.append(((x0 + x1) / 2, (y0 + y1) / 2))
    distance = math.dist(*centres)
    return distance, coupling(coil_of(first), coil_of(second), distance)


def coil_of(name):
    """Coil of a placed instance, half coils at both ends of each line."""
    return COILS["half" if name[-1] in "03" else "full"]


def edge_of(point, outline):
    x, y = point
    x0, y0, x1, y1 = outline
    return {x0: "left", x1: "right"}.get(x) or {y0: "bottom", y1: "top"}[y]


def main():
    # Report the coils
    print("strand_floorplan.py: coils, inductor2 on TopMetal2, current-sheet expression (octagonal)")
    for key, coil in COILS.items():
        value = inductance(coil)
        quality = 2 * math.pi * 4e9 * value / resistance(coil)
        print(f"  {key:4s} turns {coil['turns']} width {coil['width']:g} space {coil['space']:g} "
              f"inner {coil['inner']:g} outer {outer_diameter(coil):.2f} um: "
              f"L {value * 1e9:.3f} nH (target {coil['target'] * 1e9:.3f}, {100 * (value / coil['target'] - 1):+.1f}%), "
              f"DC {resistance(coil):.2f} ohm, Q at 4 GHz from DC loss alone {quality:.0f}")

    blocks = place()
    check_overlaps(blocks)
    outline = outline_of(blocks)
    pin_points = pins(blocks, outline)

    # Report the coupling of neighbouring coils and the largest of any pair
    print(f"strand_floorplan.py: coupling of neighbouring coils (bound {100 * COUPLING_MAX:g}%)")
    print(f"  least centre distance for the bound: {spacing(COILS['full'], COILS['full'])} um between full coils, "
          f"{spacing(COILS['half'], COILS['full'])} um from a half coil to a full coil")
    pairs = [("gate coils", "xlgp1", "xlgp2"), ("half and gate coil", "xlgp0", "xlgp1"),
             ("gate and drain coil", "xlgp1", "xldp1"), ("drain and next gate coil", "xldp1", "xlgp2"),
             ("drain coils", "xldp1", "xldp2"), ("half and drain coil", "xldp2", "xldp3")]
    for text, first, second in pairs:
        distance, k = coil_coupling(blocks, first, second)
        print(f"  {text:26s} {first}-{second}: centres {distance:6.1f} um apart, k {100 * k:+.2f}%")
    names = sorted(name for name in blocks if name.startswith("xl"))
    worst = max((abs(coil_coupling(blocks, a, b)[1]), a, b) for i, a in enumerate(names) for b in names[i + 1:])
    print(f"  largest of any pair {worst[1]}-{worst[2]}: {100 * worst[0]:.2f}%")

    # Bound the feedthrough from the gate line to the drain line
    # Each mutual inductance puts w M I in series with the drain line, and half
    # of it reaches the output, so the coherent sum of all pairs on one side
    # bounds the feedthrough at w sum(M) / 2 Z0.
    mutual = 0.0
    for gate in range(4):
        for drain in range(4):
            first, second = f"xlgp{gate}", f"xldp{drain}"
            pair = inductance(coil_of(first)) * inductance(coil_of(second))
            mutual += abs(coil_coupling(blocks, first, second)[1]) * math.sqrt(pair)
    for frequency in (2.4e9, 5.9e9):
        feedthrough = 2 * math.pi * frequency * mutual / (2 * LINE)
        print(f"  gate to drain feedthrough at {frequency / 1e9:g} GHz, all pairs in phase: "
              f"{20 * math.log10(feedthrough):.1f} dB ({mutual * 1e12:.1f} pH in all)")
    if worst[0] > COUPLING_MAX:
        raise SystemExit(f"strand_floorplan.py: coupling {100 * worst[0]:.2f}% exceeds {100 * COUPLING_MAX:g}%")

    # Write the layout
    library = draw(blocks, outline, pin_points)
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    x0, y0, x1, y1 = outline
    width, height = x1 - x0, y1 - y0
    print(f"strand_floorplan.py: wrote {OUT.relative_to(ROOT)}, {width:.1f} x {height:.1f} um, "
          f"{width * height / 1e6:.3f} mm2")

    # List the pins by edge
    for side in ("left", "top", "right", "bottom"):
        names = [name for name, point in pin_points.items() if edge_of(point, outline) == side]
        print(f"  {side:6s} edge: {' '.join(names)}")

    # Write the connection table
    rows = connections(blocks, pin_points)
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["net", "from_block", "from_port", "to_block", "to_port", "length_um"])
        writer.writerows([*row[:5], f"{row[5]:.1f}"] for row in rows)
    print(f"strand_floorplan.py: wrote {TABLE.relative_to(ROOT)}, Manhattan port to port, star from the first port")
    print(f"  {'net':6s} {'from':16s} {'to':16s} {'um':>7s}")
    for net, block, port, other, pin, length in rows:
        print(f"  {net:6s} {block + '.' + port:16s} {other + '.' + pin:16s} {length:7.1f}")


if __name__ == "__main__":
    main()
