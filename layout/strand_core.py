# Strand core layout
import math
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
PCELLS = ROOT / "build" / "pcells"
OUT = ROOT / "build" / "gds" / "strand_core.gds"

# Taps from left to right: Nx of each pair and quad HBT, width and length of
# the degeneration rsil, side of the drain line cap_cmim, all in um. Keep rw,
# rl and the cap sides equal to those in cells/strand_core.spice.
TAPS = [
    {"nq": 4, "rw": 2.0, "rl": 3.0, "cdrain": 16.58},
    {"nq": 6, "rw": 3.0, "rl": 2.2, "cdrain": 15.99},
    {"nq": 4, "rw": 3.0, "rl": 2.79, "cdrain": 16.58},
]
CGATE = 17.82
CDECOUPLE = 26.0
RW_MAX = 4.0
RL_MAX = 3.0

# Layers (number, datatype); text labels use datatype 25 on the metal
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "ThickGateOx": (44, 0),
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0), "TM2": (134, 0),
    "V1": (19, 0), "V2": (29, 0), "V3": (49, 0), "V4": (66, 0), "TV1": (125, 0), "TV2": (133, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
MIN_WIDTH = {"M1": 0.16, "M2": 0.2, "M3": 0.2, "M4": 0.2, "M5": 0.2, "TM1": 1.64, "TM2": 2.0}
# via between a metal and the next: layer, size, space, enclosure below, enclosure above
VIAS = {
    "M1": ("V1", 0.19, 0.29, 0.05, 0.05),
    "M2": ("V2", 0.19, 0.29, 0.05, 0.05),
    "M3": ("V3", 0.19, 0.29, 0.05, 0.05),
    "M4": ("V4", 0.19, 0.29, 0.05, 0.05),
    "M5": ("TV1", 0.42, 0.42, 0.1, 0.42),
    "TM1": ("TV2", 0.9, 1.06, 0.5, 0.5),
}
GRID = 0.005

# Floor plan of one tap, in um from its centre on the line axis (upper half)
CORRIDOR = 7.0          # gap between the two inner device columns
DEVICE_GAP = 0.65       # between neighbouring HBT rings
CAP_GAP = 2.3           # from the device block to the caps beside it
TAP_MARGIN = 1.6
Y_TAIL = 1.2            # tail bus half height
Y_RSIL = 1.05           # upper rsil origin
Y_PAIR = 8.25           # pair HBT origin
Y_STOP = 13.0           # quad stopper origin
QUAD_BUS = 10.6         # quad base buses on Metal3, bottom edge
Y_QUAD = 17.75          # quad HBT origin
Y_FOLLOW = 25.4         # follower HBT origin
Y_SINK = 23.2           # follower sink active, bottom edge
Y_LINE_CAP = 15.9       # line capacitors, bottom edge
Y_DRAIN = 22.6          # drain bars, top edge
Y_TOP = 40.0            # top edge of the core
GATE_RUN = (29.6, 31.6) # gate node from its cap to the follower stopper
SHIELD = (24.9, 27.9)   # grounded TopMetal1 between the gate run and the drain bar
NOTCH = 1.3             # half width of the Metal5 notches over the emitter risers
NECK = (18.4, 22.9)     # emitter risers narrowed to NECK_WIDTH under the drain bar
NECK_WIDTH = 0.4
CROSS_A = (1.5, 4.0)    # c1 crossing track on Metal3 (c2 mirrored)
CROSS_X = (1.5, 4.5)    # crossing risers, inner and outer
CROSS_W = 2.5
# TopMetal2 tracks along the axis: (y0, y1), 2 um wide on a 4 um pitch, the
# outer ones 2.7 um clear of the vcx risers at every tap's centre. Two tracks
# share a height where their runs do not meet in x: tail0a (to tap 0) and
# tail2a (from tap 2), tail1b (to tap 1) and tail2b (from tap 2), tail0b (to
# the left column of tap 0) and qb1 (from tap 1).
TRACKS = {
    "qa1": (11.0, 13.0), "vsh": (7.0, 9.0), "tail1a": (3.0, 5.0),
    "tail0a": (-1.0, 1.0), "tail2a": (-1.0, 1.0), "tail1b": (-5.0, -3.0), "tail2b": (-5.0, -3.0),
    "vsl": (-9.0, -7.0), "tail0b": (-13.0, -11.0), "qb1": (-13.0, -11.0),
}
TAIL_CUT = 0.5          # half gap between the a and b parts of a tail bus
DROP = 4.0              # width of a tail drop along the axis
BUSES = {"vcx": (25.0, 29.0), "vef": (31.0, 33.0), "gnd": (35.0, 38.0)}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return x0, y0, x1, y1


def label(cell, text, metal, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYER[metal][0], texttype=25))


def vias(cell, layer, size, space, x0, y0, x1, y1):
    """Fill a box with a centred array of square vias."""
    count_x = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
    count_y = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
    start_x = (x0 + x1) / 2 - (count_x * size + (count_x - 1) * space) / 2
    start_y = (y0 + y1) / 2 - (count_y * size + (count_y - 1) * space) / 2
    start_x, start_y = snap(start_x), snap(start_y)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * snap(size + space)
            y = start_y + j * snap(size + space)
            rect(cell, layer, x, y, x + size, y + size)


def grow(box, width):
    """Widen a box about its centre to at least width in both directions."""
    x0, y0, x1, y1 = box
    if x1 - x0 < width:
        x0, x1 = (x0 + x1 - width) / 2, (x0 + x1 + width) / 2
    if y1 - y0 < width:
        y0, y1 = (y0 + y1 - width) / 2, (y0 + y1 + width) / 2
    return x0, y0, x1, y1


def stack(cell, box, low, high, metal_low=True, metal_high=True):
    """Metal on every level from low to high over box, joined by via arrays."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for n, metal in enumerate(levels):
        need = MIN_WIDTH[metal]
        if n < len(levels) - 1:
            _, size, _, below, _ = VIAS[metal]
            need = max(need, size + 2 * below)
        if n > 0:
            _, size, _, _, above = VIAS[levels[n - 1]]
            need = max(need, size + 2 * above)
        if (n > 0 or metal_low) and (n < len(levels) - 1 or metal_high):
            rect(cell, metal, *grow(box, need))
        if n < len(levels) - 1:
            via, size, space, below, above = VIAS[metal]
            inset = max(below, above)
            x0, y0, x1, y1 = grow(box, size + 2 * inset)
            vias(cell, via, size, space, x0 + inset, y0 + inset, x1 - inset, y1 - inset)


# Kit devices

def pcell(name, kind, **params):
    """Make one kit PCell into build/pcells (one process each) and load it."""
    path = PCELLS / f"{name}.gds"
    script = Path(__file__).with_name("pcell.py")
    if not path.exists() or path.stat().st_mtime < script.stat().st_mtime:
        PCELLS.mkdir(parents=True, exist_ok=True)
        words = [f"{key}={value}" for key, value in params.items()]
        subprocess.run([sys.executable, str(script), name, kind, str(path), *words], check=True)
    for cell in gdstk.read_gds(str(path)).cells:
        if cell.name == name:
            return cell
    raise SystemExit(f"strand_core.py: {path} holds no cell {name}")


def write(library, path, script):
    """Write a block's library and print the size and area of its top cell."""
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    width, height = x1 - x0, y1 - y0
    print(f"{script}: wrote {path.relative_to(ROOT)}, {width:.2f} x {height:.2f} um, {width * height:.0f} um2")


def um(value):
    return f"{value:g}u"


class Devices:
    def __init__(self, library):
        self.library = library
        self.cells = {}

    def get(self, name, kind, **params):
        if name not in self.cells:
            cell = pcell(name, kind, **params)
            self.library.add(cell)
            self.cells[name] = cell
        return self.cells[name]

    def npn(self, nx):
        return self.get(f"npn13G2_nx{nx}", "npn13G2", Nx=nx)

    def rsil(self, width, length):
        return self.get(f"rsil_w{width:g}_l{length:g}".replace(".", "p"), "rsil", w=um(width), l=um(length))

    def rppd(self):
        return self.get("rppd_w5_l0p5", "rppd", w="5u", l="0.5u")

    def cmim(self, side):
        return self.get(f"cmim_{side:g}".replace(".", "p"), "cmim", w=um(side), l=um(side))

    def sink(self):
        return self.get("nmosHV_w20_l1_ng1", "nmosHV", w="20u", l="1u", ng="1")


def box_of(cell, layer):
    """Bounding boxes of the polygons of one layer in a device cell."""
    number, datatype = layer
    return [tuple(v for corner in polygon.bounding_box() for v in corner)
            for polygon in cell.get_polygons(layer=number, datatype=datatype, depth=0)]


class Npn:
    """An npn13G2 placed by the centre of its outline; pins in tap coordinates."""

    @staticmethod
    def outline(device):
        (x0, _), (x1, _) = device.bounding_box()
        return x1 - x0

    def __init__(self, cell, device, x, y):
        (bx0, by0), (bx1, by1) = device.bounding_box()
        ox, oy = snap(x - (bx0 + bx1) / 2), snap(y)
        cell.add(gdstk.Reference(device, (ox, oy)))

        # Read the pins from the kit cell: base below the collector, emitter on Metal2
        pins = sorted(box_of(device, (8, 2)), key=lambda box: box[1])
        emitter = box_of(device, (10, 0))[0]

        def place(box):
            return ox + box[0], oy + box[1], ox + box[2], oy + box[3]

        self.base, self.collector, self.emitter = place(pins[0]), place(pins[-1]), place(emitter)
        self.box = (ox + bx0, oy + by0, ox + bx1, oy + by1)


def straps(cell, npn, collector=True, base=True, emitter=True):
    """Metal2 and Metal3 over the pins of an HBT drawn upright."""
    if collector:
        x0, y0, x1, y1 = npn.collector
        box = (x0, y0, x1, y1 + 0.4)
        rect(cell, "M2", *box)
        vias(cell, "V1", 0.19, 0.29, x0 + 0.1, y0 + 0.05, x1 - 0.1, y1 - 0.05)
        rect(cell, "M3", *box)
        vias(cell, "V2", 0.19, 0.29, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 + 0.3)
    if base:
        # The strap stops 5 nm short of the kit's base pin, which lies 0.235 um
        # from the emitter's Metal2: M2.e asks 0.24 um beside a wide line.
        x0, y0, x1, y1 = npn.base
        rect(cell, "M2", x0, y0 - 0.5, x1, y1 - 0.005)
        vias(cell, "V1", 0.19, 0.29, x0 + 0.1, y0 + 0.02, x1 - 0.1, y1 - 0.02)
    if emitter:
        x0, y0, x1, y1 = npn.emitter
        rect(cell, "M3", x0 + 0.1, y0 + 0.085, x1 - 0.1, y1 - 0.07)
        vias(cell, "V2", 0.19, 0.29, x0 + 0.15, y0 + 0.15, x1 - 0.15, y1 - 0.15)


def columns(tap, devices):
    """Centres of the four device columns and the half width of the block."""
    width = Npn.outline(devices.npn(tap["nq"]))
    pitch = width + DEVICE_GAP
    inner = CORRIDOR / 2 + pitch / 2
    return [-inner - pitch, -inner, inner, inner + pitch], CORRIDOR / 2 + 2 * pitch


def half_tap(name, tap, devices):
    """Upper (P) half of a tap. The N half is its mirror image about the axis."""
    cell = gdstk.Cell(name)
    centre, block = columns(tap, devices)
    quad = devices.npn(tap["nq"])
    rw, rl = tap["rw"], tap["rl"]

    # Place the input pair, q2b left of the corridor and q1a right of it
    pair = [Npn(cell, quad, centre[1], Y_PAIR), Npn(cell, quad, centre[2], Y_PAIR)]
    for npn in pair:
        straps(cell, npn)
    left, right = pair
    rect(cell, "M3", left.collector[2], left.collector[1], -CROSS_X[0] + CROSS_W / 2, left.collector[3] + 0.4)
    rect(cell, "M3", CROSS_X[0] - CROSS_W / 2, right.collector[1], right.collector[0], right.collector[3] + 0.4)

    # Place the degeneration resistors between the pair and the tail bus
    resistor = devices.rsil(rw, rl)
    for npn, x in zip(pair, centre[1:3]):
        x0 = x - rw / 2
        cell.add(gdstk.Reference(resistor, (snap(x0), Y_RSIL)))
        low = (x0 + 0.02, Y_RSIL - 0.63, x0 + rw - 0.02, Y_RSIL - 0.07)
        rect(cell, "M1", *low)
        stack(cell, low, "M1", "M2", metal_low=False)
        high = (x0 + 0.02, Y_RSIL + rl + 0.07, x0 + rw - 0.02, Y_RSIL + rl + 0.63)
        rect(cell, "M1", *high)
        stack(cell, high, "M1", "M3", metal_low=False)
        rect(cell, "M3", x0 + 0.02, high[1], x0 + rw - 0.02, npn.emitter[3] - 0.07)

    # Place the quad, qa devices left and qb devices right
    row = [Npn(cell, quad, x, Y_QUAD) for x in centre]
    for npn in row:
        straps(cell, npn)
    rect(cell, "M3", row[0].collector[0], row[0].collector[1], row[3].collector[2], row[0].collector[3] + 0.4)
    for a, b in ((row[0], row[1]), (row[2], row[3])):
        rect(cell, "M3", a.emitter[2] - 0.2, a.emitter[1] + 0.085, b.emitter[0] + 0.2, a.emitter[3] - 0.07)

    # Place the quad base stoppers toward their decoupling caps
    # The inner two hang out past their device, which keeps every base within
    # about 20 um of wire from its cap.
    stopper = devices.rppd()
    feet = []
    for n, npn in enumerate(row):
        bx0, by0, bx1, by1 = npn.base
        x0 = (bx0 - 0.02, bx0 - 4.4, bx1 - 0.58, bx1 - 4.98)[n]
        cell.add(gdstk.Reference(stopper, (snap(x0), Y_STOP)))
        tip = (bx0, Y_STOP + 0.63, bx0 + 0.6, by1) if n < 2 else (bx1 - 0.6, Y_STOP + 0.63, bx1, by1)
        rect(cell, "M2", *tip)
        vias(cell, "V1", 0.19, 0.29, tip[0] + 0.05, Y_STOP + 0.66, tip[2] - 0.05, Y_STOP + 0.9)
        foot = (x0 + 0.02, Y_STOP - 0.43, x0 + 4.98, Y_STOP - 0.13)
        stack(cell, foot, "M1", "M3", metal_low=False)
        feet.append(foot)

    # Feed the stoppers from the decoupling caps beside the block
    bus = (QUAD_BUS, Y_STOP - 0.05)
    rect(cell, "M3", -block + 0.1, bus[0], feet[1][2], bus[1])
    rect(cell, "M3", feet[2][0], bus[0], block - 0.1, bus[1])
    for x in (-block + 0.6, block - 0.6):
        stack(cell, (x - 0.5, bus[0], x + 0.5, bus[1]), "M3", "TM1", metal_low=False, metal_high=False)

    # Join the pair collectors to the quad emitters above them
    for x0, x1 in ((centre[1] - 1, centre[1] + 1), (centre[2] - 3.5, centre[2] - 1.5), (centre[2] - 0.5, centre[2] + 1.5)):
        y0, y1 = left.collector[1], row[1].emitter[3] - 0.07
        rect(cell, "M4", x0, y0, x1, y1)
        vias(cell, "V3", 0.19, 0.29, x0 + 0.05, y0 + 0.05, x1 - 0.05, left.collector[3] + 0.35)
        vias(cell, "V3", 0.19, 0.29, x0 + 0.05, row[1].emitter[1] + 0.15, x1 - 0.05, y1 - 0.05)

    # Collect the quad collectors onto the drain bars
    top = row[0].collector[3] + 0.4
    for npn in row:
        middle = (npn.collector[0] + npn.collector[2]) / 2
        for x in (middle - 1.0, middle + 1.0):
            stack(cell, (x - 0.4, npn.collector[1], x + 0.4, top), "M3", "M5", metal_low=False, metal_high=False)

    # Lay the drain bars clear of the gate cap, notched over the emitter risers
    # Each half cuts the notches of both halves to keep dp and dn alike.
    start = centre[0] + 3.0
    rect(cell, "TM1", start, 19.3, block + 4.0, Y_DRAIN)
    edges = [centre[0] - 1.6]
    for x in (centre[1] - 3.0, centre[1] + 3.0, centre[2] + 3.0):
        edges += [x - NOTCH, x + NOTCH]
    edges.append(block + 1.0)
    for x0, x1 in zip(edges[::2], edges[1::2]):
        rect(cell, "M5", x0, row[0].collector[1], x1, Y_DRAIN)
        vias(cell, "TV1", 0.42, 0.42, max(x0, start) + 0.5, 19.8, min(x1, block) - 0.5, Y_DRAIN - 0.5)

    # Place the emitter follower and its base stopper
    follower = Npn(cell, devices.npn(2), 0.0, Y_FOLLOW)
    straps(cell, follower, base=False, emitter=False)
    stack(cell, (-1.2, follower.collector[1], 1.2, follower.collector[3] + 0.4), "M3", "TM2", metal_low=False)
    rsp = devices.rppd()
    cell.add(gdstk.Reference(rsp, (-9.8, 23.5)))
    rect(cell, "M1", -4.9, follower.base[1], follower.base[0] + 0.2, follower.base[3])
    stack(cell, (-6.0, 23.07, -5.0, 23.37), "M1", "M4", metal_low=False)
    rect(cell, "M4", -6.0, 23.07, -5.0, GATE_RUN[1] - 0.5)
    stack(cell, (-6.0, GATE_RUN[0] + 0.5, -5.0, GATE_RUN[1] - 0.5), "M4", "TM1", metal_low=False)

    # Wire the follower emitter to the near pair base
    efp = (24.3, 26.1)
    rect(cell, "M3", centre[1] - 3.5, efp[0], centre[2] + 3.5, efp[1])
    x0, y0, x1, y1 = follower.emitter
    vias(cell, "V2", 0.19, 0.29, x0 + 0.15, y0 + 0.15, x1 - 0.15, efp[1] - 0.05)
    x = centre[2] + 3.0
    land = (x - 0.4, right.base[1] - 0.43, x + 0.4, right.base[3] - 0.07)
    stack(cell, land, "M2", "M4", metal_low=False)
    riser(cell, x, land[1], efp[1])
    vias(cell, "V3", 0.19, 0.29, x - 0.45, efp[0] + 0.05, x + 0.45, efp[1] - 0.05)

    # Place the follower sink as one finger along the row
    # The kit draws a finger upright, so the 20 um finger is turned a quarter
    # turn: source on the substrate tie below, drain toward efp above.
    sink = devices.sink()
    xs = 5.25
    cell.add(gdstk.Reference(sink, (xs, Y_SINK + 1.68), rotation=-math.pi / 2))
    rect(cell, "M1", xs, 22.0, xs + 20.0, Y_SINK + 0.23)
    rect(cell, "M1", xs, Y_SINK + 1.38, xs + 20.0, Y_SINK + 1.68)
    vias(cell, "V1", 0.19, 0.29, xs + 0.3, Y_SINK + 1.435, xs + 19.7, Y_SINK + 1.625)
    rect(cell, "M2", xs, Y_SINK + 1.38, xs + 19.7, 25.8)
    vias(cell, "V2", 0.19, 0.29, xs + 0.3, Y_SINK + 1.43, min(xs + 19.7, centre[2] + 3.5) - 0.1, 25.75)

    # Contact the gate at the far end and run it up to vef
    rect(cell, "GatPoly", xs + 20.1, Y_SINK + 0.34, xs + 20.62, Y_SINK + 1.34)
    rect(cell, "ThickGateOx", xs + 20.0, Y_SINK - 0.27, xs + 20.96, Y_SINK + 1.95)
    vias(cell, "Cont", 0.16, 0.21, xs + 20.32, Y_SINK + 0.41, xs + 20.48, Y_SINK + 1.27)
    gate = (xs + 20.27, Y_SINK + 0.34, xs + 21.07, Y_SINK + 1.34)
    stack(cell, gate, "M1", "M4")
    rect(cell, "M4", gate[0], gate[1], gate[2], BUSES["vef"][1] - 0.5)
    stack(cell, (gate[0], BUSES["vef"][0] + 0.5, gate[2], BUSES["vef"][1] - 0.5), "M4", "TM2", metal_low=False)

    # Tie the substrate under the sink
    tie = (xs, 21.8, xs + 22.8, 22.28)
    ptap(cell, tie)
    rect(cell, "pSD", xs - 0.2, row[0].box[3], xs + 23.0, tie[1])
    stack(cell, (xs + 21.6, 21.8, xs + 22.4, 22.28), "M1", "M4", metal_low=False)
    rect(cell, "M4", xs + 21.6, 21.8, xs + 22.4, BUSES["gnd"][1] - 0.5)
    stack(cell, (xs + 21.6, BUSES["gnd"][0] + 0.5, xs + 22.4, BUSES["gnd"][1] - 0.5), "M4", "TM2", metal_low=False)

    # Tie the substrate beside the pair and strap it to the caps
    for x in (centre[0], centre[3]):
        tie = (x - 4.0, 7.0, x + 4.0, 9.0)
        ptap(cell, tie)
        stack(cell, tie, "M1", "M5", metal_low=False)
    rect(cell, "M5", -block - 2.0, 6.5, -13.0, 9.5)
    rect(cell, "M5", 13.0, 6.5, block + 2.0, 9.5)

    # Place the line caps with their pads at the edge
    gate = devices.cmim(CGATE)
    drain = devices.cmim(tap["cdrain"])
    places = ((gate, -block - CAP_GAP - CGATE, 1), (drain, block + CAP_GAP, -1))
    for cap, x0, inward in places:
        side = cap_side(cap)
        cell.add(gdstk.Reference(cap, (snap(x0), Y_LINE_CAP)))
        plate = cap_plate(cap, x0, Y_LINE_CAP)
        rect(cell, "M5", x0, Y_STOP, x0 + side, Y_LINE_CAP)
        middle = x0 + side / 2
        rect(cell, "TM1", middle - 3.0, plate[3] - 1.0, middle + 3.0, Y_TOP)
        edge = x0 + side - 1.5 if inward > 0 else x0 + 1.5
        rect(cell, "M5", edge - 1.0, Y_LINE_CAP + side, edge + 1.0, BUSES["gnd"][1] - 0.5)
        stack(cell, (edge - 1.0, BUSES["gnd"][0] + 1.0, edge + 1.0, BUSES["gnd"][1] - 1.0), "M5", "TM2",
              metal_low=False)

    # Run the gate node to the follower stopper
    plate = cap_plate(gate, -block - CAP_GAP - CGATE, Y_LINE_CAP)
    rect(cell, "TM1", plate[2] - 1.0, GATE_RUN[0], -5.0, GATE_RUN[1])

    # Shield the gate run from the drain bar
    # A fF or two from drain to gate takes mu below 1 near the line cut-off.
    # The Metal5 part joins the gate cap's bottom plate, which is ground.
    rect(cell, "M5", -block - CAP_GAP, Y_DRAIN + 0.3, -3.0, SHIELD[1])
    rect(cell, "TM1", plate[2] + 1.7, SHIELD[0], -3.0, SHIELD[1])
    vias(cell, "TV1", 0.42, 0.42, plate[2] + 2.2, SHIELD[0] + 0.5, -3.5, SHIELD[1] - 0.5)

    # Feed the follower collector from the cap on the axis
    rect(cell, "TM1", -1.5, 12.0, 1.5, 17.6)
    vias(cell, "TV2", 0.9, 1.06, -0.45, 16.2, 0.45, 17.1)
    rect(cell, "TM2", -1.5, 15.7, 1.5, BUSES["vcx"][0] + 0.5)
    return cell


def riser(cell, x, y0, y1):
    """A follower emitter riser on Metal4, with a neck where it passes under a drain bar."""
    cuts = [y0]
    for low, high in (NECK, (-NECK[1], -NECK[0])):
        if y0 < low and high < y1:
            cuts += [low, high]
    cuts = sorted(cuts) + [y1]
    for n, (low, high) in enumerate(zip(cuts, cuts[1:])):
        width = 1.0 if n % 2 == 0 else NECK_WIDTH
        rect(cell, "M4", x - width / 2, low, x + width / 2, high)


def cap_side(cap):
    return box_of(cap, (36, 0))[0][2]


def cap_plate(cap, x, y):
    """The top plate of a placed cap_cmim, in the coordinates of its parent."""
    x0, y0, x1, y1 = box_of(cap, LAYER["TM1"])[0]
    return x + x0, y + y0, x + x1, y + y1


def drop(cell, x, y):
    """A tail drop from the bus at x to the TopMetal2 track centred at y.

    Metal3 to TopMetal1 on the bus, then TopMetal1 along the column to the
    track, which it passes under clear of the Metal5 ground straps.
    """
    box = (x - DROP / 2, -Y_TAIL + 0.2, x + DROP / 2, Y_TAIL - 0.2)
    if y == 0.0:
        stack(cell, box, "M3", "TM2")
        return
    stack(cell, box, "M3", "TM1")
    rect(cell, "TM1", box[0], min(box[1], y - 1.0), box[2], max(box[3], y + 1.0))
    pad = (box[0], y - 1.0, box[2], y + 1.0)
    stack(cell, pad, "TM1", "TM2", metal_low=False)


def tap_cell(name, tap, devices, tail_y):
    """One tap: two mirrored halves, the axis wiring and the caps on the axis.

    tail_y holds the centres of the tracks of the tap's a and b tails.
    """
    cell = gdstk.Cell(name)
    half = half_tap(name + "_half", tap, devices)
    devices.library.add(half)
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, x_reflection=True))
    centre, block = columns(tap, devices)
    inner = centre[1]

    # Place the decoupling caps across the axis
    decouple = devices.cmim(CDECOUPLE)
    for x0 in (-block - CAP_GAP - CDECOUPLE, block + CAP_GAP, -CDECOUPLE / 2):
        cell.add(gdstk.Reference(decouple, (snap(x0), -CDECOUPLE / 2)))
    rect(cell, "TM1", -block - 3.2, -Y_STOP - 1.3, -block + 1.5, Y_STOP + 1.3)
    rect(cell, "TM1", block - 1.5, -Y_STOP - 1.3, block + 3.2, Y_STOP + 1.3)

    # Run the tail bus along the axis in two parts, each to its own track
    # The right part joins the rsils of the right inner column, the a devices
    # (q1a above the axis, base on efp and collector on c1; q2a below it), and
    # the left part those of the left inner column, the b devices (q2b above,
    # q1b below). Each part drops at its outer column.
    for x0, x1, x, y in ((TAIL_CUT, centre[3] + 1.0, centre[3], tail_y[0]),
                         (centre[0] - 1.0, -TAIL_CUT, centre[0], tail_y[1])):
        rect(cell, "M2", x0, -Y_TAIL, x1, Y_TAIL)
        rect(cell, "M3", x0, -Y_TAIL, x1, Y_TAIL)
        vias(cell, "V2", 0.19, 0.29, x0 + 0.05, -Y_TAIL + 0.05, x1 - 0.05, Y_TAIL - 0.05)
        drop(cell, x, y)

    # Cross the pair collectors over to the far quad cluster
    c1 = (CROSS_A[0], CROSS_A[1])
    c2 = (-CROSS_A[1], -CROSS_A[0])
    top = Y_PAIR + 1.02
    risers = (  # x, y0, y1
        (CROSS_X[0], c1[0], top + 0.84),
        (-CROSS_X[1], -top - 0.84, c1[1]),
        (-CROSS_X[0], c2[0], top + 0.84),
        (CROSS_X[1], -top - 0.84, c2[1]),
    )
    for x, y0, y1 in risers:
        rect(cell, "M4", x - CROSS_W / 2, y0, x + CROSS_W / 2, y1)
    rect(cell, "M3", -CROSS_X[1] - CROSS_W / 2, c1[0], CROSS_X[0] + CROSS_W / 2, c1[1])
    rect(cell, "M3", -CROSS_X[0] - CROSS_W / 2, c2[0], CROSS_X[1] + CROSS_W / 2, c2[1])
    for x, band in ((CROSS_X[0], c1), (-CROSS_X[1], c1), (-CROSS_X[0], c2), (CROSS_X[1], c2)):
        vias(cell, "V3", 0.19, 0.29, x - CROSS_W / 2 + 0.05, band[0] + 0.05, x + CROSS_W / 2 - 0.05, band[1] - 0.05)
    for x, sign in ((CROSS_X[0], 1), (-CROSS_X[1], -1), (-CROSS_X[0], 1), (CROSS_X[1], -1)):
        y0, y1 = sorted((sign * top, sign * (top + 0.84)))
        vias(cell, "V3", 0.19, 0.29, x - CROSS_W / 2 + 0.05, y0 + 0.05, x + CROSS_W / 2 - 0.05, y1 - 0.05)

    # Cross the follower emitters over to the far pair device
    base = (Y_PAIR - 1.26, Y_PAIR - 1.02)
    efp = (24.3, 26.1)
    for x, sign in ((inner - 3.0, -1), (inner + 3.0, 1)):
        y0, y1 = sorted((sign * (base[0] - 0.43), sign * (base[1] - 0.07)))
        stack(cell, (x - 0.4, y0, x + 0.4, y1), "M2", "M4", metal_low=False)
        far = -sign * efp[1]
        riser(cell, x, min(y0, far), max(y1, far))
        y0, y1 = sorted((-sign * efp[0], -sign * efp[1]))
        vias(cell, "V3", 0.19, 0.29, x - 0.45, y0 + 0.05, x + 0.45, y1 - 0.05)
    return cell, block


def ptap(cell, box):
    """A substrate tap: p+ active with a row of contacts under Metal1."""
    x0, y0, x1, y1 = box
    rect(cell, "Activ", *box)
    rect(cell, "pSD", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, "M1", *box)
    vias(cell, "Cont", 0.16, 0.21, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)


def core():
    library = gdstk.Library("strand_core", unit=1e-6, precision=1e-9)
    devices = Devices(library)
    top = gdstk.Cell("strand_core")
    library.add(top)

    # Place the taps along the lines
    end = 5.0
    x = end
    places = []
    for n, tap in enumerate(TAPS):
        tail_y = tuple(sum(TRACKS[f"tail{n}{half}"]) / 2 for half in "ab")
        cell, block = tap_cell(f"strand_tap{n}", tap, devices, tail_y)
        library.add(cell)
        half = block + CAP_GAP + CDECOUPLE + TAP_MARGIN
        x += half
        top.add(gdstk.Reference(cell, (snap(x), 0)))
        places.append((snap(x), block, tap))
        x += half
    width = snap(x + end)

    # Run the bias tracks along the axis and the supplies along both halves
    # The tails of taps 0 and 1 leave at the left edge, those of tap 2 at the
    # right edge; each track ends over its drop at its outer column.
    (x0, block0, tap0), (x1, block1, tap1), (x2, block2, tap2) = places
    column = [x + columns(tap, devices)[0][k] for x, _, tap in places for k in (3, 0)]
    tracks = [
        ("tail0a", TRACKS["tail0a"], 0.0, column[0] + DROP / 2),
        ("tail0b", TRACKS["tail0b"], 0.0, column[1] + DROP / 2),
        ("tail1a", TRACKS["tail1a"], 0.0, column[2] + DROP / 2),
        ("tail1b", TRACKS["tail1b"], 0.0, column[3] + DROP / 2),
        ("tail2a", TRACKS["tail2a"], column[4] - DROP / 2, width),
        ("tail2b", TRACKS["tail2b"], column[5] - DROP / 2, width),
        ("vsh", TRACKS["vsh"], 0.0, width),
        ("vsl", TRACKS["vsl"], 0.0, width),
        ("qa1", TRACKS["qa1"], 0.0, x1 - block1 - 0.4),
        ("qb1", TRACKS["qb1"], x1 + block1 + 0.4, width),
    ]
    for name, (y0, y1), left, right in tracks:
        rect(top, "TM2", left, y0, right, y1)
        at = 1.0 if left == 0.0 else width - 1.0
        label(top, name, "TM2", at, (y0 + y1) / 2)
    drops = [(x0 - block0 - 1.8, "vsh"), (x2 - block2 - 1.8, "vsh"), (x1 - block1 - 1.8, "qa1"),
             (x0 + block0 + 1.8, "vsl"), (x2 + block2 + 1.8, "vsl"), (x1 + block1 + 1.8, "qb1")]
    for x, name in drops:
        y = sum(TRACKS[name]) / 2
        vias(top, "TV2", 0.9, 1.06, x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    for name, (y0, y1) in BUSES.items():
        for sign in (1, -1):
            rect(top, "TM2", 0.0, sign * y0, width, sign * y1)
        label(top, name, "TM2", 1.0, (y0 + y1) / 2)

    # Join the halves of the sink gate and ground buses at the ends
    for name, x in (("vef", 1.0), ("gnd", width - 4.0)):
        y0, y1 = BUSES[name]
        rect(top, "TM1", x, -y1, x + 3.0, y1)
        for sign in (1, -1):
            low, high = sorted((sign * (y0 + 0.5), sign * (y1 - 0.5)))
            vias(top, "TV2", 0.9, 1.06, x + 1.05, low, x + 1.95, high)

    # Label the line ports at the edges where the coils connect
    for n, (x, block, tap) in enumerate(places):
        gate = x - block - CAP_GAP - CGATE / 2
        drain = x + block + CAP_GAP + tap["cdrain"] / 2
        for name, xp in ((f"gp{n}", gate), (f"dp{n}", drain)):
            label(top, name, "TM1", xp, Y_TOP - 1.0)
            label(top, name.replace("p", "n"), "TM1", xp, -Y_TOP + 1.0)
    return library, width


def main():
    for tap in TAPS:
        if tap["rw"] > RW_MAX or tap["rl"] > RL_MAX:
            raise SystemExit(f"strand_core.py: rsil {tap['rw']:g} x {tap['rl']:g} um does not fit the floor plan")
    library, width = core()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    print(f"strand_core.py: wrote {OUT.relative_to(ROOT)}, {width:.2f} x {2 * Y_TOP:.2f} um")


if __name__ == "__main__":
    main()
