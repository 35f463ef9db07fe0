# Strand floor plan
import csv
import functools
import math
import re
from pathlib import Path

import gdstk
import numpy as np

from strand_core import pcell, snap

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
OUT = GDS / "strand_floorplan.gds"
TABLE = ROOT / "build" / "floorplan" / "strand_floorplan.csv"
COIL_TABLE = ROOT / "build" / "floorplan" / "strand_floorplan_coils.csv"

MU0 = 4e-7 * math.pi

# Current-sheet coefficients c1 to c4 of an octagonal spiral
OCTAGON = (1.07, 2.29, 0.0, 0.19)
MIN_WIDTH, MIN_SPACE = 2.0, 2.1

# Coils as inductor2 spirals, sizes in um. A coil has two turns 8 um wide,
# whose DC loss is about half of the Q = 10 loss of cells/strand_coil.spice
# at 4 GHz, unless its leads leave less room in its section than the
# smallest of these, 0.62 nH (the PCell draws no inner diameter below
# 75.33 um). It then has one turn 12 um wide, for a DC Q of 16 to 18. Its
# inner diameter sets the rest.
SHAPES = ({"turns": 2, "width": 8.0, "space": 2.1}, {"turns": 1, "width": 12.0, "space": 2.1})
SECTION = {"half": 0.625e-9, "full": 1.25e-9}
INNER_STEP = 0.1
KEEP_OUT = 30.01        # IND frame the PCell draws round the spiral
SPIRAL_START = 30.0     # from the leads to the spiral
PASSES = 20
KIT_GRID = 0.01

# Metal stack: capacitance to substrate per area (aF/um2) and per edge
# (aF/um) and sheet resistance (ohm) of the nominal extraction style, and
# thickness (um) of the kit's cross-section for EM simulation
METALS = {
    "TopMetal2": {"area": 3.233, "edge": 31.175, "sheet": 0.011, "thickness": 3.0},
    "TopMetal1": {"area": 5.649, "edge": 37.383, "sheet": 0.018, "thickness": 2.0},
    "Metal5": {"area": 7.136, "edge": 27.527, "sheet": 0.088, "thickness": 0.49},
}

# Wire of each kind of net, layer and width in um. The line wires are 10 um
# wide, which holds their DC Q near 20 at 4 GHz (5 um would give 11). vgl
# counts as a supply, since it returns the gate terminations' current.
WIRES = {
    "line": ("TopMetal2", 10.0),
    "supply": ("TopMetal1", 20.0),
    "tail": ("TopMetal1", 5.0),
    "bias": ("Metal5", 2.0),
    "control": ("Metal5", 1.0),
}

# Neighbouring coils stay below this coupling coefficient
COUPLING_MAX = 0.01
LINE = 50.0             # ohm, each side of both lines

# Spacing in um
GAP = 5.0               # between blocks
CHANNEL = 35.0          # over the core, for two leads along it
LEAD_CHANNEL = 50.0     # beside the core, for three leads up and down
AXIS = 25.0             # from the axis to the side coils, for a lead or the bias nets along it
LEAD_GAP = 20.0         # between coils, for two leads
PIN = 2.0
PIN_PITCH = 2.5

# Layers (number, datatype)
BOUNDARY = (189, 4)
PIN_LAYER = (134, 0)
PIN_TEXT = (134, 25)

# Ports of the blocks drawn elsewhere
PORTS = {
    "strand_core": "gp0 gn0 gp1 gn1 gp2 gn2 dp0 dn0 dp1 dn1 dp2 dn2 vsh vsl qa1 qb1 tail0a tail0b tail1a tail1b tail2a tail2b "
                   "vcx vef gnd",
    "strand_dac": "outa outb rep iref vcas b5 b4 b3 b2 b1 b0 vcc gnd",
    "strand_dac_centre": "outa outb rep iref vcas b5 b4 b3 b2 b1 b0 range vcc gnd",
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


def min_inner(coil):
    """Smallest inner diameter the PCell draws, its own rule for one or two turns."""
    def fix(value):
        return round(value / KIT_GRID) * KIT_GRID

    root = math.sqrt(2)
    w, s = coil["width"], coil["space"]
    if coil["turns"] == 1:
        return fix((s + 2 * w) * (1 + root) / 2 + 2 * KIT_GRID) * 2
    return fix((fix(w / root + s / 2) + fix(s * 0.4143) + 2 * KIT_GRID + w) * 2 * (1 + root) + KIT_GRID)


def size_coil(target):
    """The first shape, and its inner diameter on INNER_STEP, nearest the target inductance in H."""
    for shape in SHAPES:
        low = min_inner(shape)
        if inductance({**shape, "inner": low}) <= target:
            break
    else:
        raise SystemExit(f"strand_floorplan.py: no coil is as small as {target * 1e9:.3f} nH")
    high = 1000.0
    while high - low > INNER_STEP / 10:
        middle = (low + high) / 2
        low, high = (middle, high) if inductance({**shape, "inner": middle}) < target else (low, middle)
    steps = [math.floor(low / INNER_STEP) * INNER_STEP, math.ceil(low / INNER_STEP) * INNER_STEP]
    best = min((inner for inner in steps if inner >= min_inner(shape)),
               key=lambda inner: abs(inductance({**shape, "inner": inner}) - target))
    return {**shape, "inner": round(best, 2)}


def resistance(coil):
    """DC resistance of the turns on TopMetal2, leads and crossing left out."""
    pitch = coil["width"] + coil["space"] + KIT_GRID
    middle = [coil["inner"] + coil["width"] + 2 * k * pitch for k in range(coil["turns"])]
    length = sum(8 * math.tan(math.pi / 8) * diameter for diameter in middle)
    return METALS["TopMetal2"]["sheet"] * length / coil["width"]


@functools.cache
def circle_grid(points):
    """Cosines and sines of both loops' angles on a grid, and cos(theta - phi)."""
    angle = np.arange(points) * 2 * np.pi / points
    theta, phi = np.meshgrid(angle, angle, indexing="ij")
    return np.cos(theta), np.sin(theta), np.cos(phi), np.sin(phi), np.cos(theta - phi)


def loop_mutual(a, b, distance, points=256):
    """Mutual inductance in H of two coplanar circular loops (Neumann integral), sizes in m."""
    cos_theta, sin_theta, cos_phi, sin_phi, parallel = circle_grid(points)
    gap = np.hypot(distance + b * cos_phi - a * cos_theta, b * sin_phi - a * sin_theta)
    step = 2 * np.pi / points
    return MU0 / (4 * np.pi) * a * b * np.sum(parallel / gap) * step**2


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
    return least_distance(tuple(sorted(first.items())), tuple(sorted(second.items())))


@functools.cache
def least_distance(first, second):
    first, second = dict(first), dict(second)
    low = (outer_diameter(first) + outer_diameter(second)) / 2 + 1.0
    high = 10 * low
    while high - low > 0.5:
        middle = (low + high) / 2
        if abs(coupling(first, second, middle)) > COUPLING_MAX:
            low = middle
        else:
            high = middle
    return math.ceil(high)


# Wire loads

def grover(length, width, thickness):
    """Partial self-inductance in H of a straight bar, sizes in um.

    L = 0.2 l (ln(2 l / (w + t)) + 0.5 + 0.2235 (w + t) / l) pH with l, w, t
    in um (Grover, Inductance Calculations, the straight bar of rectangular
    section).
    """
    if length <= 0:
        return 0.0
    side = width + thickness
    return 0.2e-12 * length * (math.log(2 * length / side) + 0.5 + 0.2235 * side / length)


def wire_capacitance(length, width, metal):
    """Capacitance in F to substrate of a wire, area plus both edges, sizes in um."""
    if length <= 0:
        return 0.0
    figures = METALS[metal]
    return (figures["area"] * length * width + figures["edge"] * 2 * (length + width)) * 1e-18


def wire_resistance(length, width, metal):
    return METALS[metal]["sheet"] * length / width


def route_inductance(run_x, run_y, width, metal):
    """Inductance in H of an L-shaped route, its two straight runs summed."""
    thickness = METALS[metal]["thickness"]
    return grover(run_x, width, thickness) + grover(run_y, width, thickness)


def kind_of(net):
    if re.fullmatch(r"(in|gin|out)[pn]|[gd][pn][0-2]|[gd]t[pn]", net):
        return "line"
    if net in ("vcc", "gnd", "vcx", "vgl"):
        return "supply"
    if net.startswith("tail"):
        return "tail"
    if net in ("vef", "vsh", "vsl", "vrep", "qa1", "qb1") or net.startswith("iref"):
        return "bias"
    return "control"


# Blocks and their ports

class Block:
    """A placed cell with its ports in IP coordinates, mirrored about x and then turned counterclockwise."""

    def __init__(self, name, cell, ports, origin=(0.0, 0.0), mirror=False, turn=0):
        self.name, self.cell, self.mirror, self.turn = name, cell, mirror, turn % 4
        self.origin = (snap(origin[0]), snap(origin[1]))
        self.local = ports

    def point(self, x, y):
        y = -y if self.mirror else y
        for _ in range(self.turn):
            x, y = -y, x
        return self.origin[0] + x, self.origin[1] + y

    def port(self, name):
        return self.point(*self.local[name])

    def box(self):
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        corners = [self.point(x, y) for x in (x0, x1) for y in (y0, y1)]
        return (min(x for x, _ in corners), min(y for _, y in corners),
                max(x for x, _ in corners), max(y for _, y in corners))

    def reference(self):
        return gdstk.Reference(self.cell, self.origin, rotation=self.turn * math.pi / 2, x_reflection=self.mirror)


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


def coil_name(coil):
    sizes = (coil["width"], coil["space"], coil["inner"])
    return "inductor2_w{:g}_s{:g}_d{:g}_n{}".format(*sizes, coil["turns"]).replace(".", "p")


def coil_frame(coil):
    """The IND frame of a coil and its leads, as the PCell draws them, for placement."""
    reach = outer_diameter(coil) / 2 + KEEP_OUT
    cell = gdstk.Cell(coil_name(coil))
    cell.add(gdstk.rectangle((-reach, -1.0), (reach, outer_diameter(coil) + 2 * KEEP_OUT)))
    spread = (coil["space"] + coil["width"]) / 2
    return cell, {"LA": (-spread, 0.0), "LB": (spread, 0.0)}


def coil_cell(coil):
    """The inductor2 PCell of one coil, checked against the frame used to place it."""
    sizes = [coil[name] for name in ("width", "space", "inner")]
    if any(abs(size / KIT_GRID - round(size / KIT_GRID)) > 1e-6 for size in sizes) \
            or coil["width"] < MIN_WIDTH or coil["space"] < MIN_SPACE or coil["inner"] < min_inner(coil) - 1e-6:
        raise SystemExit(f"strand_floorplan.py: coil {coil_name(coil)} is off the kit's grid or below its minimum sizes")
    name = coil_name(coil)
    cell = pcell(name, "inductor2", w=f"{coil['width']:g}u", s=f"{coil['space']:g}u",
                 d=f"{coil['inner']:g}u", nr_r=coil["turns"])
    spiral = [polygon.bounding_box() for polygon in cell.get_polygons(layer=134, datatype=0, depth=0)]
    drawn = max(box[1][0] for box in spiral) - min(box[0][0] for box in spiral)
    if abs(drawn - outer_diameter(coil)) > 0.05:
        raise SystemExit(f"strand_floorplan.py: {name} is {drawn:.2f} um across, "
                         f"not {outer_diameter(coil):.2f} um")
    frame, frame_ports = coil_frame(coil)
    ports = {label.text: tuple(label.origin) for label in cell.labels if label.text in ("LA", "LB")}
    boxes = np.array(cell.bounding_box()), np.array(frame.bounding_box())
    if np.abs(boxes[0] - boxes[1]).max() > 0.05 or ports != frame_ports:
        raise SystemExit(f"strand_floorplan.py: {name} does not match its placement frame")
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

def load_parts():
    """The drawn blocks and the kit cells other than coils."""
    drawn = {name: read_block(name) for name in PORTS}
    caps = {side: cap_cell(side) for side in set(DECOUPLING.values()) | {DC_BLOCK}}
    return drawn, caps, termination_cell()


def section_of(name):
    """Section of a placed coil instance (xlgp1 is g1)."""
    return name[2] + name[4]


def place(parts, coils, shapes):
    """Place every block, the coils as coils and shapes give them for each section."""
    drawn, caps, termination = parts
    blocks = {}

    def add(name, part, mirror=False, turn=0, left=None, right=None, bottom=None, top=None):
        """Place a part by the edges of its box."""
        block = Block(name, *part, (0.0, 0.0), mirror, turn=turn)
        x0, y0, x1, y1 = block.box()
        dx = left - x0 if left is not None else right - x1 if right is not None else 0.0
        dy = bottom - y0 if bottom is not None else top - y1 if top is not None else 0.0
        block.origin = (snap(dx), snap(dy))
        blocks[name] = block
        return block

    def pair(name, part, turn=0, **edges):
        """Place the P part and its mirror image below the axis as the N part."""
        first = add(name.format(side="p"), part, turn=turn, **edges)
        x, y = first.origin
        blocks[name.format(side="n")] = Block(name.format(side="n"), *part, (x, -y), True, turn=-turn)
        return first

    def coil(line, k, **edges):
        return pair(f"xl{line}{{side}}{k}", coils[f"{line}{k}"], **edges)

    def beyond(block, section, other, axis):
        """Nearest box edge for a coil next to a placed one, with the coupling bound held."""
        # Add a micrometre, since the spiral sits half a micrometre off its frame's centre
        middle = (block.box()[axis] + block.box()[axis + 2]) / 2
        return max(block.box()[axis + 2] + GAP, middle + spacing(shapes[section], shapes[other]) + 1.0 - reach[other])

    # Place the core on the axis
    core = add("xcore", drawn["strand_core"])
    _, _, core_right, core_top = core.box()
    tap = {name: core.port(name)[0] for name in PORTS["strand_core"].split() if name[:2] in ("gp", "dp")}

    # Place D1 and G2 over the core, each between its two taps
    # The gap between them takes the leads of D0 above. The positions on a
    # 1 um step are weighed by the length of their own leads and of the side
    # coils' leads, three on the left and four on the right, which an
    # overhang over the core's ends lengthens.
    reach = {key: (cell.bounding_box()[1][0] - cell.bounding_box()[0][0]) / 2 for key, (cell, _) in coils.items()}
    pitch = max(reach["d1"] + reach["g2"] + LEAD_GAP, spacing(shapes["d1"], shapes["g2"]))
    ends = {key: coil_frame(shape)[1]["LB"][0] for key, shape in shapes.items()}

    def lead_cost(first):
        second = max(first + pitch, tap["gp1"] + ends["g2"])
        cost = (abs(first - ends["d1"] - tap["dp0"]) + abs(first + ends["d1"] - tap["dp1"])
                + abs(second - ends["g2"] - tap["gp1"]) + abs(second + ends["g2"] - tap["gp2"]))
        cost += 3 * max(0.0, reach["d1"] - first) + 4 * max(0.0, second + reach["g2"] - core_right)
        return cost, second

    first = min(np.arange(tap["dp0"] - 300.0, tap["gp2"] + 1.0), key=lambda x: lead_cost(x)[0])
    second = lead_cost(first)[1]
    row = core_top + CHANNEL
    above = [coil("d", 1, left=first - reach["d1"], bottom=row), coil("g", 2, left=second - reach["g2"], bottom=row)]

    # Place D0 over the gap, its output pin on the top edge beside it
    gap = (above[0].box()[2] + above[1].box()[0]) / 2
    top = max(block.box()[3] for block in above) + GAP + CHANNEL
    coil("d", 0, left=gap - reach["d0"], bottom=top)

    # Stack G1 and G0 left of the core, facing the left lead channel
    left_channel = min(0.0, above[0].box()[0]) - LEAD_CHANNEL
    low = coil("g", 1, turn=1, right=left_channel, bottom=AXIS)
    high = coil("g", 0, turn=1, right=left_channel, bottom=beyond(low, "g1", "g0", 1))

    # Place the DC block over D1 beside the channel, level with the G0 leads
    lead = high.port("LA")[1]
    bottom = max(above[0].box()[3] + GAP, lead - DC_BLOCK / 2)
    pair("xcin{side}", caps[DC_BLOCK], left=left_channel + LEAD_CHANNEL, bottom=bottom)

    # Stack D2 and D3 right of the core, the drain termination in the channel
    right_channel = max(core_right, above[1].box()[2]) + LEAD_CHANNEL
    low = coil("d", 2, turn=3, left=right_channel, bottom=AXIS)
    high = coil("d", 3, turn=3, left=right_channel, bottom=beyond(low, "d2", "d3", 1))
    height = termination[0].bounding_box()[1][1] - termination[0].bounding_box()[0][1]
    lead = high.port("LB")
    pair("xrdt{side}", termination, right=right_channel - GAP, bottom=lead[1] - height / 2)

    # Place G3 beyond D2, its leads and termination in the axis channel
    # The P and N gate terminations then sit either side of the axis, and the
    # wire between them, which carries their differential current, is short.
    outer = coil("g", 3, left=beyond(low, "d2", "g3", 0), bottom=AXIS)
    lead = outer.port("LB")
    pair("xrgt{side}", termination, left=lead[0] + GAP, top=AXIS - GAP)

    # Place the vgl decoupling on the axis beyond G3, the vcc decoupling over it
    add("xcdvgl", caps[DECOUPLING["vgl"]], left=outer.box()[2] + GAP, bottom=-DECOUPLING["vgl"] / 2)
    add("xcdvcc", caps[DECOUPLING["vcc"]], left=max(outer.box()[0], high.box()[2] + GAP), bottom=outer.box()[3] + GAP)

    # Stack the bias block and sign switch left of the gate coils, DAC2 under them
    x = blocks["xlgp1"].box()[0] - GAP
    bias = add("xbias", drawn["strand_bias"], right=x, bottom=AXIS)
    switch = add("xsign", drawn["strand_sign"], right=x, bottom=bias.box()[3] + GAP)
    dac = add("xdac2", drawn["strand_dac"], mirror=True, right=x, top=-AXIS)
    add("xcdvsh", caps[DECOUPLING["vsh"]], right=x, bottom=switch.box()[3] + GAP)
    add("xcdvsl", caps[DECOUPLING["vsl"]], right=x, top=dac.box()[1] - GAP)

    # Place the other DACs beyond them, pin edges toward the axis channel
    column = min(block.box()[0] for block in blocks.values()) - GAP
    add("xdac1", drawn["strand_dac_centre"], right=column, bottom=AXIS)
    dac = add("xdac0", drawn["strand_dac"], mirror=True, right=column, top=-AXIS)
    add("xcdvcx", caps[DECOUPLING["vcx"]], right=column, top=dac.box()[1] - GAP)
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

    # Place the RF pins over the DC blocks and beside D0
    above = blocks["xcinp"].port("top")[0]
    beside = blocks["xldp0"].box()[0] - GAP / 2
    for name, x, y in (("inp", above, y1), ("inn", above, y0), ("outp", beside, y1), ("outn", beside, y0)):
        put(name, x, y)

    # Place vcc at its decoupling beside the drain terminations, the other pins on the left edge
    put("vcc", x1, 0.0)
    put("gnd", x0, 4 * PIN_PITCH)
    for name, block in (("ibias", "xbias"), ("range", "xbias"), ("s1", "xsign")):
        put(name, x0, blocks[block].port(name)[1])

    # Fan the code bits out beside their DAC's pin edge
    for k in range(3):
        dac = blocks[f"xdac{k}"]
        y = dac.port("b0")[1]
        step = PIN_PITCH * (1 if dac.mirror else -1)
        for bit in range(6):
            put(f"c{k}_{bit}", x0, y + step * (bit + 1))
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
        table += [(f"tail{k}{half}", [("xcore", f"tail{k}{half}"), (f"xdac{k}", f"out{half}")]) for half in "ab"]
    table += [
        ("qa1", [("xcore", "qa1"), ("xsign", "qa")]),
        ("qb1", [("xcore", "qb1"), ("xsign", "qb")]),
        ("vcx", [("xbias", "vcx"), ("xcore", "vcx"), ("xcdvcx", "top")]),
        ("vef", [("xbias", "vef"), ("xcore", "vef")]),
        ("vsh", [("xbias", "vsh"), ("xcore", "vsh"), ("xsign", "vsh"), ("xcdvsh", "top")]),
        ("vsl", [("xbias", "vsl"), ("xcore", "vsl"), ("xsign", "vsl"), ("xcdvsl", "top")]
         + [(f"xdac{k}", "vcas") for k in range(3)]),
        ("vgl", [("xcdvgl", "top"), ("xrgtp", "b"), ("xrgtn", "b"), ("xbias", "vgl")]),
        ("vrep", [("xbias", "vrep")] + [(f"xdac{k}", "rep") for k in range(3)]),
    ]
    table += [(f"iref{k}", [("xbias", f"iref{k}"), (f"xdac{k}", "iref")]) for k in range(3)]
    table += [(name, [("pin", name), (block, name)]) for name, block in (("ibias", "xbias"), ("s1", "xsign"))]
    table.append(("range", [("pin", "range"), ("xbias", "range"), ("xdac1", "range")]))
    for k in range(3):
        table += [(f"c{k}_{bit}", [("pin", f"c{k}_{bit}"), (f"xdac{k}", f"b{bit}")]) for bit in range(6)]
    table.append(("vcc", [("pin", "vcc"), ("xcdvcc", "top"), ("xrdtp", "b"), ("xrdtn", "b"), ("xbias", "vcc"),
                          ("xsign", "vcc")] + [(f"xdac{k}", "vcc") for k in range(3)]))
    table.append(("gnd", [("pin", "gnd"), ("xcore", "gnd"), ("xbias", "gnd"), ("xsign", "gnd")]
                  + [(f"xdac{k}", "gnd") for k in range(3)]))
    return table


class Connection:
    """One wire of a star, an L-shaped route from the hub port, with its load."""

    def __init__(self, net, start, end, run_x, run_y):
        self.net, self.start, self.end = net, start, end
        self.run_x, self.run_y = run_x, run_y
        self.length = run_x + run_y
        self.kind = kind_of(net)
        self.layer, self.width = WIRES[self.kind]
        self.capacitance = wire_capacitance(self.length, self.width, self.layer)
        self.resistance = wire_resistance(self.length, self.width, self.layer)
        self.inductance = route_inductance(run_x, run_y, self.width, self.layer) if self.kind == "line" else None


def connections(blocks, pin_points):
    def point(block, port):
        return pin_points[port] if block == "pin" else blocks[block].port(port)

    rows = []
    for net, ends in nets():
        hub = point(*ends[0])
        for block, port in ends[1:]:
            x, y = point(block, port)
            rows.append(Connection(net, ends[0], (block, port), abs(x - hub[0]), abs(y - hub[1])))
    return rows


def leads(rows, name):
    """Lead length in um and inductance in H in series with a placed coil."""
    own = [row for row in rows if name in (row.start[0], row.end[0])]
    return sum(row.length for row in own), sum(row.inductance for row in own)


# Coil sizing

def kind_of_section(section):
    return "half" if section[1] in "03" else "full"


def settle(parts):
    """Size every coil for its section less its leads, placing again until the sizes hold."""
    floor = min(inductance({**shape, "inner": min_inner(shape)}) for shape in SHAPES)
    shapes = {f"{line}{k}": size_coil(SECTION[kind_of_section(f'{line}{k}')] / 2)
              for line in "gd" for k in range(4)}
    for step in range(1, PASSES + 1):
        coils = {section: coil_frame(shape) for section, shape in shapes.items()}
        blocks = place(parts, coils, shapes)
        rows = connections(blocks, pins(blocks, outline_of(blocks)))
        wires = {section: leads(rows, f"xl{section[0]}p{section[1]}") for section in shapes}
        targets = {section: SECTION[kind_of_section(section)] - wires[section][1] for section in shapes}
        new = {section: size_coil(max(target, floor)) for section, target in targets.items()}

        # Move halfway on, since the placement steps by whole micrometres and
        # a full step can swing between two sizes for ever
        for section, shape in new.items():
            if shape["turns"] == shapes[section]["turns"]:
                middle = (shape["inner"] + shapes[section]["inner"]) / 2
                shape["inner"] = round(round(middle / INNER_STEP) * INNER_STEP, 2)
        change = max(abs(new[section]["inner"] - shapes[section]["inner"])
                     if new[section]["turns"] == shapes[section]["turns"] else math.inf for section in shapes)
        lines = {line: sum(wires[section][0] for section in shapes if section[0] == line) for line in "gd"}
        print(f"  pass {step}: leads {lines['g']:.0f} um on the gate line and {lines['d']:.0f} um on the "
              f"drain line, inner diameters move up to {change:.1f} um")
        shapes = new
        if change <= INNER_STEP + 1e-9:
            short = [f"{section} ({wires[section][0]:.0f} um, {wires[section][1] * 1e12:.0f} pH)"
                     for section, target in targets.items() if target < floor]
            if short:
                raise SystemExit(f"strand_floorplan.py: the leads of {', '.join(short)} leave no room "
                                 f"for the smallest coil, {floor * 1e9:.3f} nH")
            return shapes
    raise SystemExit(f"strand_floorplan.py: the coil sizes did not settle in {PASSES} passes")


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


def coil_coupling(blocks, shapes, first, second):
    """Centre distance in um and coupling coefficient of two placed coils."""
    centres = [blocks[name].point(0.0, SPIRAL_START + outer_diameter(shapes[section_of(name)]) / 2)
               for name in (first, second)]
    distance = math.dist(*centres)
    return distance, coupling(shapes[section_of(first)], shapes[section_of(second)], distance)


def edge_of(point, outline):
    x, y = point
    x0, y0, x1, y1 = outline
    return {x0: "left", x1: "right"}.get(x) or {y0: "bottom", y1: "top"}[y]


def main():
    parts = load_parts()

    # Size the coils with their leads
    print(f"strand_floorplan.py: sizing the coils, each with its leads, "
          f"for {SECTION['half'] * 1e9:.3f} and {SECTION['full'] * 1e9:.3f} nH sections")
    shapes = settle(parts)
    coils = {section: coil_cell(shape) for section, shape in shapes.items()}
    blocks = place(parts, coils, shapes)
    check_overlaps(blocks)
    outline = outline_of(blocks)
    pin_points = pins(blocks, outline)
    rows = connections(blocks, pin_points)

    # Report the coils and their sections, the P and N coils alike
    print("strand_floorplan.py: coils, inductor2 on TopMetal2, current-sheet expression (octagonal), "
          "leads on {} {:g} um by Grover".format(*WIRES["line"]))
    print(f"  {'coil':5s} {'turns':>5s} {'width':>5s} {'inner':>6s} {'outer':>7s} {'drawn nH':>9s} {'lead um':>8s} {'lead pH':>8s} "
          f"{'section nH':>11s} {'target':>7s} {'error':>6s} {'DC ohm':>7s} {'Q DC':>5s}")
    table = []
    for section, shape in sorted(shapes.items()):
        value = inductance(shape)
        length, wire = leads(rows, f"xl{section[0]}p{section[1]}")
        if abs(leads(rows, f"xl{section[0]}n{section[1]}")[0] - length) > 0.05:
            raise SystemExit(f"strand_floorplan.py: the P and N leads of {section} differ")
        target = SECTION[kind_of_section(section)]
        quality = 2 * math.pi * 4e9 * value / resistance(shape)
        print(f"  {section:5s} {shape['turns']:5d} {shape['width']:5g} {shape['inner']:6.1f} {outer_diameter(shape):7.2f} {value * 1e9:9.3f} {length:8.1f} "
              f"{wire * 1e12:8.1f} {(value + wire) * 1e9:11.3f} {target * 1e9:7.3f} "
              f"{100 * ((value + wire) / target - 1):+5.1f}% {resistance(shape):7.2f} {quality:5.0f}")
        table.append((section, f"{value * 1e9:.4f}", f"{length:.1f}", f"{wire * 1e12:.1f}", f"{(value + wire) * 1e9:.4f}"))

    # Report the coupling of neighbouring coils and the largest of any pair
    print(f"strand_floorplan.py: coupling of neighbouring coils (bound {100 * COUPLING_MAX:g}%)")
    pairs = [("coils over the core", "xldp1", "xlgp2"), ("D0 and the coils under it", "xldp0", "xldp1"),
             ("gate coils stacked left", "xlgp1", "xlgp0"), ("coils stacked right", "xldp2", "xlgp3"),
             ("D2 and D3 beside it", "xldp2", "xldp3"), ("G1 and D1 across the channel", "xlgp1", "xldp1"),
             ("P and N coils over the core", "xldp1", "xldn1"), ("P and N coils on the axis", "xlgp1", "xlgn1")]
    for text, first, second in pairs:
        distance, k = coil_coupling(blocks, shapes, first, second)
        print(f"  {text:30s} {first}-{second}: centres {distance:6.1f} um apart, k {100 * k:+.2f}%")
    names = sorted(name for name in blocks if name.startswith("xl"))
    worst = max((abs(coil_coupling(blocks, shapes, a, b)[1]), a, b) for i, a in enumerate(names) for b in names[i + 1:])
    print(f"  largest of any pair {worst[1]}-{worst[2]}: {100 * worst[0]:.2f}%")

    # Bound the feedthrough from the gate line to the drain line
    # Each mutual inductance puts w M I in series with the drain line, and half
    # of it reaches the output, so the coherent sum of all pairs on one side
    # bounds the feedthrough at w sum(M) / 2 Z0.
    mutual = 0.0
    for gate in range(4):
        for drain in range(4):
            first, second = f"xlgp{gate}", f"xldp{drain}"
            pair = inductance(shapes[f"g{gate}"]) * inductance(shapes[f"d{drain}"])
            mutual += abs(coil_coupling(blocks, shapes, first, second)[1]) * math.sqrt(pair)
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

    # Write the connection and coil tables
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    with open(TABLE, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["net", "from", "to", "length_um", "layer", "width_um", "c_ff", "r_ohm", "l_ph"])
        for row in rows:
            writer.writerow([row.net, ".".join(row.start), ".".join(row.end), f"{row.length:.1f}", row.layer,
                             f"{row.width:g}", f"{row.capacitance * 1e15:.2f}", f"{row.resistance:.3f}",
                             "" if row.inductance is None else f"{row.inductance * 1e12:.1f}"])
    with open(COIL_TABLE, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["coil", "drawn_nh", "lead_um", "lead_ph", "section_nh"])
        writer.writerows(table)
    print(f"strand_floorplan.py: wrote {TABLE.relative_to(ROOT)} and {COIL_TABLE.relative_to(ROOT)}, "
          f"L-shaped routes from the first port of each star")
    print(f"  {'net':6s} {'from':16s} {'to':16s} {'um':>7s} {'layer':9s} {'w um':>5s} {'C fF':>7s} "
          f"{'R ohm':>7s} {'L pH':>6s}")
    for row in rows:
        inductance_text = "" if row.inductance is None else f"{row.inductance * 1e12:6.0f}"
        print(f"  {row.net:6s} {'.'.join(row.start):16s} {'.'.join(row.end):16s} {row.length:7.1f} "
              f"{row.layer:9s} {row.width:5g} {row.capacitance * 1e15:7.2f} {row.resistance:7.3f} {inductance_text}")

    # Sum the loads by kind of net
    print("strand_floorplan.py: wire loads by kind of net")
    for kind in WIRES:
        own = [row for row in rows if row.kind == kind]
        print(f"  {kind:8s} {len(own):3d} wires, {sum(row.length for row in own):7.0f} um, "
              f"{sum(row.capacitance for row in own) * 1e15:7.1f} fF, longest {max(row.length for row in own):6.0f} um")


if __name__ == "__main__":
    main()
