# Strand weight DAC layout
from pathlib import Path

import gdstk

from strand_core import LAYER, label, pcell, ptap, rect, snap, stack, vias, write

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

# Finger width in um and fingers of each device, as in cells/strand_dac.spice
# and cells/strand_dac_centre.spice (lvs compares them). Every finger of xm5
# to xm1 and xr5 is two units wide, the height of the array, and xm0 and xr4
# are one-unit fingers in the block. spine is the width of the gnd and out
# risers at the ends of the array.
CELLS = {
    "strand_dac": {
        "unit": 96.0, "xm0": (96.0, 1), "xr4": (96.0, 1), "xref": (60.0, 2), "xcas": (64.0, 1),
        "xtrk": (48.0, 1), "xr3": (48.0, 1), "xr2": (24.0, 1), "xr1": (12.0, 1), "xr0": (6.0, 1),
        "xrtrk": (3.0, 1), "spine": 4.0,
    },
    "strand_dac_centre": {
        "unit": 144.0, "xm0": (144.0, 1), "xr4": (144.0, 1), "xref": (90.0, 2), "xcas": (96.0, 1),
        "xtrk": (72.0, 1), "xr3": (72.0, 1), "xr2": (36.0, 1), "xr1": (18.0, 1), "xr0": (9.0, 1),
        "xrtrk": (4.5, 1), "spine": 6.0,
    },
}
# Block beside the strip: (lower device, upper device) in each column, and
# the fingers that the floor plan has room for. xr0 sits beside xr4 under xref.
STACKS = [("xr4", "xref"), ("xr0", "xref"), ("xcas", "xrtrk"), ("xm0", "xtrk"),
          ("xr3", None), ("xr2", None), ("xr1", None)]
FINGERS = {"xref": (2,), "xcas": (1, 2)}
STACK_GAP = 2.0
LENGTH = 2.0

# Gate switch of cells/strand_dac_switch.spice, widths in um
SWITCH = {"xinvp": 2.0, "xinvn": 1.0, "xoff": 1.0, "xpass": 1.0}
SWITCH_LENGTH = 0.45

LAYER.setdefault("NWell", (31, 0))

# Array rows, in um from the bottom edge of the array's active
BAND_PITCH = 16.0       # out and gnd bands on Metal3 across the fingers
BAND_GAP = 1.2
COLUMN = 0.3            # half width of the Metal1 and Metal2 over a drain or source
STUB = 0.2              # half width of a gate stub
DEVICE_GAP = 0.8        # between the actives of separate devices
RC_LINE = (-1.2, -0.9)
LINES = ["g5", "g4", "g3", "g2", "g1", "g0", "iref"]
LINE_TOP = -1.5         # first gate line, then one every LINE_PITCH downward
LINE_PITCH = 0.6
LINE_WIDTH = 0.3
RING = 0.6              # width of the substrate tie ring
RING_BOTTOM = -6.6
RING_GAP = 0.8          # ring to the array's active
RING_TOP = 1.8          # top edge of the ring above the array, clear of the iref strap
STRAP = (0.29, 0.8)     # iref strap over the upper devices of the block
SWITCH_TOP = -8.0       # top of the switch actives
BIT_TRACK = (-11.2, -10.9)
BITN_TRACK = (-11.75, -11.45)
VCC_RAIL = (-12.9, -12.1)
BOTTOM = -13.1


class Mos:
    """A kit MOS placed by the lower left corner of its active."""

    def __init__(self, cell, library, cache, kind, width, length, fingers, x, y):
        total = width * fingers
        name = f"{kind}_w{total:g}_l{length:g}_ng{fingers}".replace(".", "p")
        if name not in cache:
            cache[name] = pcell(name, kind, w=f"{total:g}u", l=f"{length:g}u", ng=str(fingers))
            library.add(cache[name])
        self.x, self.y = snap(x), snap(y)
        cell.add(gdstk.Reference(cache[name], (self.x, self.y)))
        self.width, self.length, self.fingers = width, length, fingers
        self.pitch = length + 0.38
        self.top = self.y + width
        self.right = self.x + self.pitch * fingers + 0.3

    def diffusion(self, j):
        return self.x + self.pitch * j + 0.15

    def gate(self, k):
        return self.x + self.pitch * k + 0.34 + self.length / 2


def gate_pad(cell, mos, k, end):
    """Poly head, contacts and a Metal1 pad past the bottom (end -1) or top (end 1) of finger k."""
    x = mos.gate(k)
    edge = mos.y if end < 0 else mos.top
    half = 0.4 if mos.length > 1.0 else 0.145
    rect(cell, "GatPoly", x - mos.length / 2, edge + end * 0.18, x + mos.length / 2, edge + end * 0.57)
    low, high = sorted((edge + end * 0.34, edge + end * 0.5))
    vias(cell, "Cont", 0.16, 0.2, x - half, low, x + half, high)
    low, high = sorted((edge + end * 0.29, edge + end * 0.55))
    return rect(cell, "M1", x - half, low, x + half, high)


def column(cell, x, y0, y1, metal2=True):
    """Metal1 and Metal2 over a drain or source, joined by a row of Via1."""
    rect(cell, "M1", x - COLUMN, y0, x + COLUMN, y1)
    if metal2:
        rect(cell, "M2", x - COLUMN, y0, x + COLUMN, y1)
        vias(cell, "V1", 0.19, 0.29, x - 0.1, y0 + 0.1, x + 0.1, y1 - 0.1)


def bands(height):
    """Bands from the bottom, gnd first and last, so an odd count of them."""
    count = 2 * round((height / BAND_PITCH - 1) / 2) + 1
    pitch = height / count
    return [(n * pitch, (n + 1) * pitch - BAND_GAP, "gnd" if n % 2 == 0 else "out") for n in range(count)]


def drops(cell, x, y0, y1, net, rows, island=False):
    """Via2 from a column to the bands of its net; with island, also Metal3 and Via3 up to Metal4."""
    for b0, b1, name in rows:
        low, high = max(y0, b0) + 0.3, min(y1, b1) - 0.3
        if name != net or high - low < 0.5:
            continue
        vias(cell, "V2", 0.19, 0.29, x - 0.1, low, x + 0.1, high)
        if island:
            rect(cell, "M3", x - COLUMN, low - 0.2, x + COLUMN, high + 0.2)
            vias(cell, "V3", 0.19, 0.29, x - 0.1, low, x + 0.1, high)


def bit_of(place):
    """Bit of the binary finger at place 1 to 31 along the strip."""
    return 5 - ((place & -place).bit_length() - 1)


class Lines:
    """Horizontal Metal2 gate lines below the array, drawn over the span that they serve."""

    def __init__(self):
        self.y = {name: (LINE_TOP - n * LINE_PITCH - LINE_WIDTH, LINE_TOP - n * LINE_PITCH)
                  for n, name in enumerate(LINES)}
        self.y["rc"] = RC_LINE
        self.span = {}

    def reach(self, name, x):
        low, high = self.span.get(name, (x, x))
        self.span[name] = (min(low, x), max(high, x))

    def stub(self, cell, name, x, top, half=STUB):
        """A Metal1 stub from top down onto a line, with one Via1."""
        y0, y1 = self.y[name]
        rect(cell, "M1", x - half, y0, x + half, top)
        rect(cell, "V1", x - 0.095, y0 + 0.055, x + 0.095, y1 - 0.055)
        self.reach(name, x)

    def riser(self, cell, name, x, bottom, half=0.145):
        """A Metal1 riser from bottom up onto a line, with one Via1."""
        y0, y1 = self.y[name]
        rect(cell, "M1", x - half, bottom, x + half, y1)
        rect(cell, "V1", x - 0.095, y0 + 0.055, x + 0.095, y1 - 0.055)
        self.reach(name, x)

    def draw(self, cell):
        for name, (low, high) in self.span.items():
            y0, y1 = self.y[name]
            rect(cell, "M2", low - 0.3, y0, high + 0.3, y1)


def switch(cell, library, cache, lines, xs, bit):
    """One gate switch below the array. Returns the x of its risers through the tie ring."""
    # Place xinvn, xoff and xpass in one active: bitn | bit | gnd | bitn | leg | bit | mirror
    width = SWITCH["xinvn"]
    nmos = Mos(cell, library, cache, "nmosHV", width, SWITCH_LENGTH, 3, xs, SWITCH_TOP - width)
    invp = Mos(cell, library, cache, "pmosHV", SWITCH["xinvp"], SWITCH_LENGTH, 1, xs + 6.42,
               SWITCH_TOP - SWITCH["xinvp"])
    rect(cell, "ThickGateOx", nmos.x - 0.27, nmos.y - 0.65, nmos.right + 0.27, nmos.top + 0.52)
    rect(cell, "pSD", invp.x - 0.18, invp.y - 0.4, invp.right + 0.18, SWITCH_TOP + 0.4)

    # Tie the nwell to vcc beside xinvp
    tap = (invp.x + 2.05, invp.y, invp.x + 3.05, SWITCH_TOP)
    rect(cell, "Activ", *tap)
    rect(cell, "M1", *tap)
    vias(cell, "Cont", 0.16, 0.21, tap[0] + 0.07, tap[1] + 0.07, tap[2] - 0.07, tap[3] - 0.07)
    rect(cell, "NWell", invp.x - 0.62, invp.y - 0.62, tap[2] + 0.62, SWITCH_TOP + 0.62)
    rect(cell, "M1", invp.diffusion(1) - 0.08, invp.y, tap[0], SWITCH_TOP)
    rect(cell, "M1", tap[0] + 0.2, VCC_RAIL[0], tap[2] - 0.2, tap[1])
    vias(cell, "V1", 0.19, 0.29, tap[0] + 0.25, VCC_RAIL[0] + 0.1, tap[2] - 0.25, VCC_RAIL[1] - 0.1)

    # Join the gates to the bit and bitn tracks
    for mos, k, net in ((nmos, 0, BIT_TRACK), (nmos, 1, BITN_TRACK), (nmos, 2, BIT_TRACK), (invp, 0, BIT_TRACK)):
        pad = gate_pad(cell, mos, k, -1)
        x = mos.gate(k)
        rect(cell, "M1", pad[0], net[0], pad[2], pad[3])
        rect(cell, "V1", x - 0.095, net[0] + 0.055, x + 0.095, net[1] - 0.055)
    for mos, j in ((nmos, 0), (invp, 0)):
        x = mos.diffusion(j)
        rect(cell, "M1", x - 0.08, BITN_TRACK[0], x + 0.08, mos.y)
        rect(cell, "M1", x - 0.35, BITN_TRACK[0], x + 0.08, BITN_TRACK[1])
        rect(cell, "V1", x - 0.3, BITN_TRACK[0] + 0.055, x - 0.11, BITN_TRACK[1] - 0.055)
    rect(cell, "M2", nmos.gate(0) - 0.15, BIT_TRACK[0], invp.gate(0) + 0.15, BIT_TRACK[1])
    rect(cell, "M2", nmos.diffusion(0) - 0.35, BITN_TRACK[0], invp.diffusion(0) + 0.08, BITN_TRACK[1])

    # Bring the bit input down to the bottom edge
    x = xs + 4.5
    rect(cell, "M3", x - 0.3, BOTTOM, x + 0.3, BIT_TRACK[1])
    rect(cell, "V2", x - 0.095, BIT_TRACK[0] + 0.055, x + 0.095, BIT_TRACK[1] - 0.055)
    label(cell, bit, "M3", x, BOTTOM + 0.3)

    # Tie the source of xinvn and xoff to the ring, and run leg and mirror up to their lines
    x = nmos.diffusion(1)
    rect(cell, "M1", x - 0.08, SWITCH_TOP - 0.5, x + 0.08, RING_BOTTOM + 0.3)
    gate_line = "g" + bit[1:]
    risers = []
    for mos, j, name in ((nmos, 2, gate_line), (nmos, 3, "iref")):
        x = mos.diffusion(j)
        lines.riser(cell, name, x, SWITCH_TOP - 0.5)
        risers.append(x)
    return risers


def tie_strip(cell, box, gaps):
    """A substrate tie strip whose Metal1 and contacts leave the given x intervals free."""
    x0, y0, x1, y1 = box
    rect(cell, "Activ", *box)
    rect(cell, "pSD", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    edges = [x0]
    for low, high in sorted(gaps):
        edges += [low, high]
    edges.append(x1)
    for low, high in zip(edges[::2], edges[1::2]):
        if high - low < 0.5:
            continue
        rect(cell, "M1", low, y0, high, y1)
        vias(cell, "Cont", 0.16, 0.21, low + 0.07, y0 + 0.07, high - 0.07, y1 - 0.07)


def check(name, sizes):
    height = 2 * sizes["unit"]
    for lower, upper in STACKS:
        fingers = [sizes[device][1] for device in (lower, upper) if device]
        used = sum(sizes[device][0] for device in (lower, upper) if device) + (STACK_GAP if upper else 0.0)
        wanted = [FINGERS.get(device, (1,)) for device in (lower, upper) if device]
        if any(count not in allowed for count, allowed in zip(fingers, wanted)) or used > height:
            raise SystemExit(f"strand_dac.py: {lower} and {upper} of {name} do not fit the floor plan")


def dac(name, sizes):
    check(name, sizes)
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    cache = {}
    top = gdstk.Cell(name)
    library.add(top)
    lines = Lines()
    height = 2 * sizes["unit"]
    spine = sizes["spine"]
    rows = bands(height)

    def place(kind, width, fingers, x, y):
        return Mos(top, library, cache, kind, width, LENGTH, fingers, x, y)

    # Place the strip: dummy, 31 binary fingers, dummy and xr5
    # Diffusions out out, then gnd and out in turn up to the second dummy, then gnd rc.
    x_left = spine + 0.8
    strip = place("nmosHV", height, 34, x_left, 0.0)
    strip_nets = ["out"] + ["out" if j % 2 else "gnd" for j in range(1, 33)] + ["gnd", "rc"]
    strip_gates = ["out"] + [f"g{bit_of(k)}" for k in range(1, 32)] + ["gnd", "g5"]

    # Place the block: xr4 and xr0 under xref, xcas under xrtrk, xm0 under xtrk, xr3, xr2, xr1
    def block(device, x, upper=False):
        width, fingers = sizes[device]
        return place("nmosHV", width, fingers, x, height - width if upper else 0.0)

    a = strip.right + DEVICE_GAP
    replica4 = block("xr4", a)
    replica0 = block("xr0", a + 3.2)
    reference = block("xref", a, upper=True)
    b = replica0.right + 1.5
    channel = (replica0.right + b) / 2
    cascode = block("xcas", b)
    replica_trickle = block("xrtrk", b, upper=True)
    c = cascode.right + DEVICE_GAP
    bit0 = block("xm0", c)
    trickle = block("xtrk", c, upper=True)
    d = max(bit0.right, trickle.right) + DEVICE_GAP
    replica3 = block("xr3", d)
    replica2 = block("xr2", replica3.right + DEVICE_GAP)
    replica1 = block("xr1", replica2.right + DEVICE_GAP)
    end = replica1.right
    width = end + 0.6 + spine + 0.2
    rect(top, "ThickGateOx", x_left - 0.27, -0.85, end + 0.27, height + 0.85)

    # Strap the drains and sources of the strip
    for j, net in enumerate(strip_nets):
        x = strip.diffusion(j)
        column(top, x, 0.0, height)
        if net == "rc":
            rect(top, "M2", x - COLUMN, RC_LINE[0], x + COLUMN, 0.0)
            lines.reach("rc", x)
        drops(top, x, 0.0, height, net, rows)

    # Contact the gates below the strip and run them to their lines
    # The binary fingers end on out at the left, so the first dummy has out on both sides. Its
    # gate goes to out as well, which keeps it off and lets lvs drop it as shorted.
    for k, net in enumerate(strip_gates):
        pad = gate_pad(top, strip, k, -1)
        if net in ("out", "gnd"):
            x = strip.diffusion(0 if k == 0 else k + 1)
            rect(top, "M1", min(x - COLUMN, pad[0]), pad[1], max(x + COLUMN, pad[2]), 0.0)
        else:
            lines.stub(top, net, strip.gate(k), pad[3], STUB)

    # Strap the block
    # Each column is (x, bottom, top, net), and the rc columns reach down to the rc line.
    columns = [
        (reference.diffusion(0), 0.0, height, "gnd"),
        (replica4.diffusion(1), RC_LINE[0], replica4.top, "rc"),
        (reference.diffusion(1), reference.y, height, "iref"),
        (reference.diffusion(2), reference.y, height, "gnd"),
        (replica0.diffusion(0), RC_LINE[0], replica0.top, "rc"),
        (replica0.diffusion(1), 0.0, replica0.top, "gnd"),
        (cascode.diffusion(0), RC_LINE[0], height, "rc"),
        (replica_trickle.diffusion(1), replica_trickle.y, height, "gnd"),
        (bit0.diffusion(0), 0.0, height, "gnd"),
        (bit0.diffusion(1), 0.0, height, "out"),
        (replica3.diffusion(0), RC_LINE[0], replica3.top, "rc"),
        (replica3.diffusion(1), 0.0, replica3.top, "gnd"),
        (replica2.diffusion(0), 0.0, replica2.top, "gnd"),
        (replica2.diffusion(1), RC_LINE[0], replica2.top, "rc"),
        (replica1.diffusion(0), RC_LINE[0], replica1.top, "rc"),
        (replica1.diffusion(1), 0.0, replica1.top, "gnd"),
    ]
    for j in range(1, cascode.fingers + 1):
        rc = j % 2 == 0
        columns.append((cascode.diffusion(j), RC_LINE[0] if rc else 0.0, cascode.top, "rc" if rc else "rep"))
    for x, low, high, net in columns:
        start = max(low, 0.0)
        column(top, x, start, high)
        if low < start:
            rect(top, "M2", x - COLUMN, low, x + COLUMN, start)
            lines.reach("rc", x)
        drops(top, x, start, high, net, rows, island=True)

    # Run the gates of the lower devices to their lines and strap the upper ones to iref on top
    lower = ((replica4, "g4"), (replica0, "g0"), (bit0, "g0"),
             (replica3, "g3"), (replica2, "g2"), (replica1, "g1"))
    for mos, net in lower:
        pad = gate_pad(top, mos, 0, -1)
        lines.stub(top, net, mos.gate(0), pad[3])
    strap = (reference.gate(0) - 0.4, height + STRAP[0], trickle.gate(0) + 0.4, height + STRAP[1])
    for mos, k in ((reference, 0), (reference, 1), (replica_trickle, 0), (trickle, 0)):
        gate_pad(top, mos, k, 1)
    rect(top, "M1", *strap)
    x = reference.diffusion(1)
    rect(top, "M1", x - COLUMN, height, x + COLUMN, strap[1])

    # Run iref down the channel to its line and the bottom edge
    stack(top, (channel - 0.3, strap[1] + 0.06, channel + 0.3, strap[3] - 0.05), "M1", "M3", metal_low=False)
    rect(top, "M3", channel - 0.3, BOTTOM, channel + 0.3, strap[3] - 0.05)
    y0, y1 = lines.y["iref"]
    vias(top, "V2", 0.19, 0.29, channel - 0.1, y0 + 0.05, channel + 0.1, y1 - 0.05)
    lines.reach("iref", channel)
    label(top, "iref", "M3", channel, BOTTOM + 0.3)

    # Run rep and vcas from the cascode to the bottom edge
    x = cascode.diffusion(1)
    rect(top, "M3", x - COLUMN, BOTTOM, x + COLUMN, cascode.top - 0.1)
    vias(top, "V2", 0.19, 0.29, x - 0.1, 0.3, x + 0.1, cascode.top - 0.3)
    label(top, "rep", "M3", x, BOTTOM + 3.0)
    pads = [gate_pad(top, cascode, k, -1) for k in range(cascode.fingers)]
    first = pads[0]
    rect(top, "M1", first[0], first[1], pads[-1][2], first[3])
    x_vcas = cascode.gate(0)
    rect(top, "M1", x_vcas - STUB, BOTTOM, x_vcas + STUB, first[3])
    label(top, "vcas", "M1", x_vcas, BOTTOM + 0.3)

    # Lay the bands over the strip on Metal3 and over the block on Metal4
    # Only the out bands go on to the out spine.
    inner = (strip.right, end)
    for y0, y1, net in rows:
        start = x_left - 0.6 - spine if net == "gnd" else x_left
        stop = inner[1] if net == "gnd" else width - 0.2
        rect(top, "M3", start, y0, inner[0], y1)
        rect(top, "M4", inner[0] - 6.0, y0, stop, y1)
        vias(top, "V3", 0.19, 0.29, inner[0] - 5.7, y0 + 0.3, inner[0] - 0.6, y1 - 0.3)

    # Raise the gnd and out spines at the ends
    gnd_spine = (x_left - 0.6 - spine, 0.0, x_left - 0.6, height)
    out_spine = (end + 0.6, 0.0, end + 0.6 + spine, height)
    for box in (gnd_spine, out_spine):
        stack(top, box, "M3", "M4")
    label(top, "gnd", "M4", (gnd_spine[0] + gnd_spine[2]) / 2, height / 2)
    label(top, "out", "M4", (out_spine[0] + out_spine[2]) / 2, height / 2)

    # Place the gate switches under the strip, each below a drain or source
    switches = [("b5", 1), ("b4", 7), ("b3", 13), ("b2", 19), ("b1", 25), ("b0", 31)]
    gaps = [(x_vcas - STUB - 0.2, x_vcas + STUB + 0.2)]
    for bit, j in switches:
        xs = strip.diffusion(j) - 2.225
        for x in switch(top, library, cache, lines, xs, bit):
            gaps.append((x - 0.35, x + 0.35))
    rect(top, "M2", 0.0, VCC_RAIL[0], width, VCC_RAIL[1])
    label(top, "vcc", "M2", 1.0, (VCC_RAIL[0] + VCC_RAIL[1]) / 2)

    # Tie the substrate in a ring around the array and strap it to the gnd spine
    ring = (x_left - RING_GAP - RING, RING_BOTTOM, end + RING_GAP + RING, height + RING_TOP)
    inside = (ring[0] + RING, ring[2] - RING)
    ptap(top, (ring[0], ring[1], inside[0], ring[3]))
    ptap(top, (inside[1], ring[1], ring[2], ring[3]))
    ptap(top, (inside[0], ring[3] - RING, inside[1], ring[3]))
    tie_strip(top, (inside[0], ring[1], inside[1], ring[1] + RING), gaps)
    stack(top, (ring[0], 0.0, inside[0], height), "M1", "M3", metal_low=False)

    lines.draw(top)
    return library


def main():
    for name, sizes in CELLS.items():
        write(dac(name, sizes), OUT / f"{name}.gds", "strand_dac.py")


if __name__ == "__main__":
    main()
