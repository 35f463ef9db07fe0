# Strand weight DAC layout
from pathlib import Path

import gdstk

from strand_core import LAYER, label, pcell, ptap, rect, snap, stack, vias, write

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"

# Finger width in um and fingers of each device, as in cells/strand_dac.spice
# and cells/strand_dac_centre.spice (lvs compares them). spine is the width of
# the gnd and output risers at the ends of the array: gnd's on Metal2 to
# Metal4, outb's on Metal2 and Metal3 and outa's on Metal3 and Metal4.
#
# The strip holds the two-unit fingers, one token each, output half (a or b)
# then bit. Neighbouring fingers share a drain, so they come in pairs of one
# output. In the outer cell outb has an odd count, and its lone finger sits
# by the left dummy, which puts bit 5 1.19 um (half a finger) right of the
# strip's centre and bit 4 3.20 um left of it, the tie columns counted. In the
# centre cell half b mirrors half a about the centre, and so do the cuts, so
# every whole bit is centred.
#
# The strip is cut at the gnd diffusions in cuts (counted from the left
# dummy's outer diffusion) for a substrate tie column, and another column
# stands between the strip and the block, so that no part of the arrays' n+
# active lies more than LU.b's 20 um from a tie. Each cut closes both of its
# segments with a dummy on gnd.
#
# The block is a row of columns, each a list of (fingers, diffusion nets, x
# offset, level). An offset of 3.25 um puts a second device's column 0.27 um
# from the first's, more than M2.e's 0.24 um beside a 0.6 um line. Level low
# takes its gates down on Metal1 stubs, levels 1 and 2 stack above it and take
# theirs down on Metal3 beside those stubs, and top hangs from the array's top
# with its gates on the iref strap.
CELLS = {
    "strand_dac": {
        "unit": 96.0, "spine": 4.0, "halves": False, "replica": True, "cuts": (12, 22),
        "strip": "b4 a5 a5 b3 b4 a5 a5 b2 b4 a5 a5 b3 b4 a5 a5 b1 "
                 "b4 a5 a5 b3 b4 a5 a5 b2 b4 a5 a5 b3 b4 a5 a5",
        "devices": {
            "xref": (60.0, 2), "xcas": (64.0, 1), "xtrka": (24.0, 1), "xtrkb": (24.0, 1), "xm0": (96.0, 1),
            "xr4": (96.0, 1),
            "xr3": (48.0, 1), "xr2": (24.0, 1), "xr1": (12.0, 1), "xr0": (6.0, 1), "xrtrk": (3.0, 1),
        },
        "block": [
            [("xr4", "gnd rc", 0.0, "low"), ("xr0", "rc gnd", 3.25, "low"), ("xref", "gnd iref gnd", 0.0, "top")],
            "channel",
            [("xcas", "rc rep", 0.0, "low"), ("xrtrk", "rc gnd", 0.0, "top")],
            [("xm0", "gnd outb", 0.0, "low"), ("xtrkb", "gnd outb", 0.0, "top")],
            [("xtrka", "outa gnd", 0.0, "low")],
            [("xr3", "rc gnd", 0.0, "low")],
            [("xr2", "gnd rc", 0.0, "low")],
            [("xr1", "rc gnd", 0.0, "low")],
        ],
    },
    "strand_dac_centre": {
        "unit": 144.0, "spine": 4.0, "halves": True, "replica": False, "cuts": (10, 22),
        "strip": "a5 b5 b4 a4 a5 b5 b3 a3 a5 b5 b4 a4 a5 b5 b2 "
                 "a2 a5 b5 b4 a4 a5 b5 b3 a3 a5 b5 b4 a4 a5 b5",
        "devices": {
            "xref": (90.0, 2), "xcas": (96.0, 1), "xrtrk": (4.5, 1),
            "xtrka": (36.0, 1), "xtrkb": (36.0, 1), "xm1a": (144.0, 1), "xm1b": (144.0, 1),
            "xm0a": (72.0, 1), "xm0b": (72.0, 1), "xr5a": (144.0, 1), "xr5b": (144.0, 1),
            "xr4a": (72.0, 1), "xr4b": (72.0, 1), "xr3a": (36.0, 1), "xr3b": (36.0, 1),
            "xr2a": (18.0, 1), "xr2b": (18.0, 1), "xr1a": (9.0, 1), "xr1b": (9.0, 1),
            "xr0a": (4.5, 1), "xr0b": (4.5, 1),
        },
        "block": [
            [("xr5a", "gnd rc", 0.0, "low"), ("xr5b", "rc gnd", 3.25, "low"), ("xr1a xr1b", "gnd rc gnd", 0.0, 1),
             ("xr0a xr0b", "gnd rc gnd", 0.0, 2), ("xref", "gnd iref gnd", 0.0, "top")],
            "channel",
            [("xcas", "rc rep", 0.0, "low"), ("xrtrk", "rc gnd", 0.0, "top")],
            [("xm1a xm1b", "outa gnd outb", 0.0, "low"), ("xm0a xm0b", "outa gnd outb", 0.0, 1),
             ("xtrka xtrkb", "outa gnd outb", 0.0, "top")],
            [("xr4a xr4b", "gnd rc gnd", 0.0, "low"), ("xr3a xr3b", "gnd rc gnd", 0.0, 1),
             ("xr2a xr2b", "gnd rc gnd", 0.0, 2)],
        ],
    },
}
STACK_GAP = 2.0
CHANNEL = 1.5           # gap for the iref riser after the first column
LENGTH = 2.0

# Gate switch of cells/strand_dac_switch.spice, widths in um
SWITCH = {"xinvp": 2.0, "xinvn": 1.0, "xoff": 1.0, "xpass": 1.0}
SWITCH_LENGTH = 0.45
SWITCHES = [("b5", 1), ("b4", 7), ("b3", 13), ("b2", 19), ("b1", 25), ("b0", 31)]
PAIR_STEP = 4           # strip diffusions from a switch to its pass pair in the centre cell

LAYER.setdefault("NWell", (31, 0))

# Array rows, in um from the bottom edge of the array's active
BAND_PITCH = 16.0       # output and gnd bands on Metal3 across the fingers
BAND_GAP = 1.2
COLUMN = 0.3            # half width of the Metal1 and Metal2 over a drain or source
STUB = 0.2              # half width of a gate stub
DEVICE_GAP = 0.8        # between the actives of separate devices
RC_LINE = (-1.2, -0.9)
LINES = ["g5", "g4", "g3", "g2", "g1", "g0", "iref"]
HALF_LINES = ["g5b", "g4b", "g3b", "g2b", "g1b", "g0b"]
LINE_TOP = -1.5         # first gate line, then one every LINE_PITCH downward
LINE_PITCH = 0.6
LINE_WIDTH = 0.3
DROP = (-0.3, 0.3)      # Metal3 gate drops of stacked levels 1 and 2, off their gate
RING = 0.6              # width of the substrate tie ring
RING_GAP = 0.8          # ring to the array's active
TIE_GAP = 0.45          # a tie column's active to the array's, its pSD 0.25 um from the n+ active (pSD.d 0.18 um)
# The column before the block stands RING_GAP from the strip, so that its Metal3 islands keep M3.f's 0.6 um from
# the strip's bands, which are wider than 5 um; BLOCK_TIE runs from the strip's end to the block's start.
BLOCK_TIE = RING_GAP + RING + TIE_GAP
RING_TOP = 1.8          # top edge of the ring above the array, clear of the iref strap
STRAP = (0.29, 0.8)     # iref strap over the upper devices of the block
INVERTER_GAP = 3.63     # nmos active to pmos active, as in the gate switch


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


def column(cell, x, y0, y1, metal2=True, half=COLUMN):
    """Metal1 and Metal2 over a drain or source, joined by a row of Via1."""
    rect(cell, "M1", x - half, y0, x + half, y1)
    if metal2:
        rect(cell, "M2", x - half, y0, x + half, y1)
        vias(cell, "V1", 0.19, 0.29, x - 0.1, y0 + 0.1, x + 0.1, y1 - 0.1)


def bands(height):
    """Bands from the bottom, gnd between every pair of output bands, so gnd first and last."""
    count = 4 * round((height / BAND_PITCH - 1) / 4) + 1
    pitch = height / count
    names = ["gnd", "outa", "gnd", "outb"]
    return [(n * pitch, (n + 1) * pitch - BAND_GAP, names[n % 4]) for n in range(count)]


def drops(cell, x, y0, y1, net, rows, island=False):
    """Via2 from a column to the bands of its net; with island, also Metal3 and Via3 up to Metal4."""
    count = 0
    for b0, b1, name in rows:
        low, high = max(y0, b0) + 0.3, min(y1, b1) - 0.3
        if name != net or high - low < 0.5:
            continue
        vias(cell, "V2", 0.19, 0.29, x - 0.1, low, x + 0.1, high)
        if island:
            rect(cell, "M3", x - COLUMN, low - 0.2, x + COLUMN, high + 0.2)
            vias(cell, "V3", 0.19, 0.29, x - 0.1, low, x + 0.1, high)
        count += 1
    return count


def strip_plan(sizes):
    """Diffusion nets and gate nets of the strip: dummy, binary fingers, dummy and, in the outer cell, xr5."""
    tokens = sizes["strip"].split()
    outputs = ["outa" if token[0] == "a" else "outb" for token in tokens]
    gates = [f"g{token[1]}" + ("b" if sizes["halves"] and token[0] == "b" else "") for token in tokens]

    # Give each drain the output of the fingers on both sides, and check that they agree
    nets = []
    for j in range(1, len(tokens) + 2):
        if j % 2 == 0:
            nets.append("gnd")
            continue
        sides = {outputs[k] for k in (j - 2, j - 1) if 0 <= k < len(tokens)}
        if len(sides) != 1:
            raise SystemExit(f"strand_dac.py: the drain after finger {j - 1} of the strip feeds both outputs")
        nets.append(sides.pop())

    # Close both ends with a dummy whose gate and diffusions are on one net
    nets = [nets[0]] + nets + [nets[-1]]
    gates = [nets[0]] + gates + [nets[-1]]
    if sizes["replica"]:
        nets.append("rc")
        gates.append("g5")
    return nets, gates


class Strip:
    """The strip's fingers as segments of one row, with a substrate tie column in each cut.

    Diffusion j and finger k count along the uncut strip of strip_plan.
    """

    def __init__(self, cell, library, cache, nets, gates, cuts, x, height):
        self.segments = []      # (mos, diffusion nets, gate nets, {dummy finger: diffusion its gate is tied to})
        self.ties = []          # tie columns, (x0, x1)
        self.origins = []       # (first diffusion, mos, its leading dummies) of each segment
        self.finger_of = {}     # finger k -> (mos, finger)
        self.diffusions = len(gates)     # the last diffusion's j
        bounds = [0] + list(cuts) + [len(gates)]
        last = len(bounds) - 2
        for n, (first, end) in enumerate(zip(bounds, bounds[1:])):
            for j in (first, end):
                if n and j == first or n < last and j == end:
                    if nets[j] != "gnd":
                        raise SystemExit(f"strand_dac.py: the strip is cut at diffusion {j}, which is not on gnd")
            lead = 1 if n else 0
            seg_nets = [nets[first]] * lead + nets[first:end + 1] + [nets[end]] * (1 if n < last else 0)
            seg_gates = [nets[first]] * lead + gates[first:end] + [nets[end]] * (1 if n < last else 0)
            dummies = {}
            if n:
                dummies[0] = 0
            if n < last:
                dummies[len(seg_gates) - 1] = len(seg_gates)
            mos = Mos(cell, library, cache, "nmosHV", height, LENGTH, len(seg_gates), x, 0.0)
            self.origins.append((first, mos, lead))
            for k in range(first, end):
                self.finger_of[k] = (mos, k - first + lead)
            self.segments.append((mos, seg_nets, seg_gates, dummies))
            if n < last:
                tie = mos.right + TIE_GAP
                self.ties.append((tie, tie + RING))
                x = tie + RING + TIE_GAP
        self.right = self.segments[-1][0].right

    def diffusion(self, j):
        """x of diffusion j, in the segment that it ends if a cut lies there.

        Past the strip's end, x runs on as if the last segment did, moved by the
        tie column before the block, so that it keeps its place under the block.
        """
        first, mos, lead = ([origin for origin in self.origins if origin[0] < j] or self.origins[:1])[-1]
        beyond = BLOCK_TIE - DEVICE_GAP if j > self.diffusions else 0.0
        return mos.diffusion(j - first + lead) + beyond


class Lines:
    """Horizontal Metal2 gate lines below the array, drawn over the span that they serve, and the rows under them."""

    def __init__(self, names, ranged):
        self.y = {name: (LINE_TOP - n * LINE_PITCH - LINE_WIDTH, LINE_TOP - n * LINE_PITCH)
                  for n, name in enumerate(names)}
        self.y["rc"] = RC_LINE
        self.span = {}

        # Hang the tie ring, the switch row and the bit and vcc tracks under the last line
        self.ring = min(y0 for y0, _ in self.y.values()) - 1.2
        self.switch = self.ring - 1.4
        self.bit = (self.switch - 3.2, self.switch - 2.9)
        self.bitn = (self.switch - 3.75, self.switch - 3.45)
        self.vcc = (self.switch - 4.9, self.switch - 4.1)
        self.bottom = self.vcc[0] - 0.2

        # Run rangen and range under the vcc rail
        if ranged:
            self.rangen = self.y["rangen"] = (self.vcc[0] - 0.55, self.vcc[0] - 0.25)
            self.range = self.y["range"] = (self.vcc[0] - 1.1, self.vcc[0] - 0.8)
            self.bottom = self.range[0] - 0.2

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

    def drop(self, cell, name, x, top):
        """A Metal3 riser from top down onto a line, with one Via2."""
        y0, y1 = self.y[name]
        rect(cell, "M3", x - 0.15, y0, x + 0.15, top)
        rect(cell, "V2", x - 0.095, y0 + 0.055, x + 0.095, y1 - 0.055)
        self.reach(name, x)

    def draw(self, cell):
        for name, (low, high) in self.span.items():
            y0, y1 = self.y[name]
            rect(cell, "M2", low - 0.3, y0, high + 0.3, y1)


def track_via(cell, track, x):
    """A Metal1 drop from a left-hand diffusion widened leftward onto a track, away from the gate, with one Via1."""
    rect(cell, "M1", x - 0.35, track[0], x + 0.08, track[1])
    rect(cell, "V1", x - 0.3, track[0] + 0.055, x - 0.11, track[1] - 0.055)


def pmos_tie(cell, lines, invp):
    """pSD, the nwell and its vcc tie beside a pmos, with its source on the tie."""
    top = invp.top
    rect(cell, "pSD", invp.x - 0.18, invp.y - 0.4, invp.right + 0.18, top + 0.4)
    tap = (invp.x + 2.05, invp.y, invp.x + 3.05, top)
    rect(cell, "Activ", *tap)
    rect(cell, "M1", *tap)
    vias(cell, "Cont", 0.16, 0.21, tap[0] + 0.07, tap[1] + 0.07, tap[2] - 0.07, tap[3] - 0.07)
    rect(cell, "NWell", invp.x - 0.62, invp.y - 0.62, tap[2] + 0.62, top + 0.62)
    rect(cell, "M1", invp.diffusion(1) - 0.08, invp.y, tap[0], top)
    rect(cell, "M1", tap[0] + 0.2, lines.vcc[0], tap[2] - 0.2, tap[1])
    vias(cell, "V1", 0.19, 0.29, tap[0] + 0.25, lines.vcc[0] + 0.1, tap[2] - 0.25, lines.vcc[1] - 0.1)


def switch(cell, library, cache, lines, xs, bit):
    """One gate switch below the array. Returns the x of its risers through the tie ring."""
    # Place xinvn, xoff and xpass in one active: bitn | bit | gnd | bitn | leg | bit | mirror
    width = SWITCH["xinvn"]
    nmos = Mos(cell, library, cache, "nmosHV", width, SWITCH_LENGTH, 3, xs, lines.switch - width)
    invp = Mos(cell, library, cache, "pmosHV", SWITCH["xinvp"], SWITCH_LENGTH, 1, xs + 6.42,
               lines.switch - SWITCH["xinvp"])
    rect(cell, "ThickGateOx", nmos.x - 0.27, nmos.y - 0.65, nmos.right + 0.27, nmos.top + 0.52)

    # Tie the nwell to vcc beside xinvp
    pmos_tie(cell, lines, invp)

    # Join the gates to the bit and bitn tracks
    for mos, k, net in ((nmos, 0, lines.bit), (nmos, 1, lines.bitn), (nmos, 2, lines.bit), (invp, 0, lines.bit)):
        pad = gate_pad(cell, mos, k, -1)
        x = mos.gate(k)
        rect(cell, "M1", pad[0], net[0], pad[2], pad[3])
        rect(cell, "V1", x - 0.095, net[0] + 0.055, x + 0.095, net[1] - 0.055)
    for mos, j in ((nmos, 0), (invp, 0)):
        x = mos.diffusion(j)
        rect(cell, "M1", x - 0.08, lines.bitn[0], x + 0.08, mos.y)
        track_via(cell, lines.bitn, x)
    rect(cell, "M2", nmos.gate(0) - 0.15, lines.bit[0], invp.gate(0) + 0.15, lines.bit[1])
    rect(cell, "M2", nmos.diffusion(0) - 0.35, lines.bitn[0], invp.diffusion(0) + 0.08, lines.bitn[1])

    # Bring the bit input down to the bottom edge
    x = xs + 4.5
    rect(cell, "M3", x - 0.3, lines.bottom, x + 0.3, lines.bit[1])
    rect(cell, "V2", x - 0.095, lines.bit[0] + 0.055, x + 0.095, lines.bit[1] - 0.055)
    label(cell, bit, "M3", x, lines.bottom + 0.3)

    # Tie the source of xinvn and xoff to the ring, and run leg and mirror up to their lines
    x = nmos.diffusion(1)
    rect(cell, "M1", x - 0.08, lines.switch - 0.5, x + 0.08, lines.ring + 0.3)
    gate_line = "g" + bit[1:]
    risers = []
    for mos, j, name in ((nmos, 2, gate_line), (nmos, 3, "iref")):
        x = mos.diffusion(j)
        lines.riser(cell, name, x, lines.switch - 0.5)
        risers.append(x)
    return risers


def pass_pair(cell, library, cache, lines, x, bit, join=None):
    """The pass device and pull-down of one b gate line, centred under x. Returns the x of its risers."""
    # Place xp and xo in one active: gk | rangen | gkb | range | gnd
    # Its thick oxide runs on to join the next switch's, which lies closer than the oxide's spacing.
    width = 1.0
    nmos = Mos(cell, library, cache, "nmosHV", width, SWITCH_LENGTH, 2, x - 0.565, lines.switch - width)
    edge = nmos.right + 0.27 if join is None else max(nmos.right + 0.27, join)
    rect(cell, "ThickGateOx", nmos.x - 0.27, nmos.y - 0.65, edge, nmos.top + 0.52)

    # Join the gates to the rangen and range tracks
    for k, track in ((0, lines.rangen), (1, lines.range)):
        pad = gate_pad(cell, nmos, k, -1)
        rect(cell, "M1", pad[0], track[0], pad[2], pad[3])
        rect(cell, "V1", nmos.gate(k) - 0.095, track[0] + 0.055, nmos.gate(k) + 0.095, track[1] - 0.055)
    lines.reach("rangen", nmos.gate(0))
    lines.reach("range", nmos.gate(1))

    # Tie the pull-down's source to the ring, and run gk and gkb up to their lines
    tie = nmos.diffusion(2)
    rect(cell, "M1", tie - 0.08, lines.switch - 0.5, tie + 0.08, lines.ring + 0.3)
    risers = []
    for j, name in ((0, f"g{bit}"), (1, f"g{bit}b")):
        lines.riser(cell, name, nmos.diffusion(j), lines.switch - 0.5)
        risers.append(nmos.diffusion(j))
    return risers


def inverter(cell, library, cache, lines, x):
    """The range inverter below the block, range in on its gates and rangen out of its drains."""
    # Place xrin and xrip as in a gate switch: rangen | range | gnd, then rangen | range | vcc
    nmos = Mos(cell, library, cache, "nmosHV", 1.0, SWITCH_LENGTH, 1, x, lines.switch - 1.0)
    invp = Mos(cell, library, cache, "pmosHV", 2.0, SWITCH_LENGTH, 1, nmos.right + INVERTER_GAP, lines.switch - 2.0)
    rect(cell, "ThickGateOx", nmos.x - 0.27, nmos.y - 0.65, nmos.right + 0.27, nmos.top + 0.52)
    pmos_tie(cell, lines, invp)

    # Tie the nmos source to the ring
    tie = nmos.diffusion(1)
    rect(cell, "M1", tie - 0.08, lines.switch - 0.5, tie + 0.08, lines.ring + 0.3)

    # Join the gates to the range track and the drains to the rangen track
    for mos in (nmos, invp):
        pad = gate_pad(cell, mos, 0, -1)
        rect(cell, "M1", pad[0], lines.range[0], pad[2], pad[3])
        rect(cell, "V1", mos.gate(0) - 0.095, lines.range[0] + 0.055, mos.gate(0) + 0.095, lines.range[1] - 0.055)
        lines.reach("range", mos.gate(0))
        drain = mos.diffusion(0)
        rect(cell, "M1", drain - 0.08, lines.rangen[0], drain + 0.08, mos.y)
        track_via(cell, lines.rangen, drain)
        lines.reach("rangen", drain - 0.3)
    return invp.x + 3.05 + 0.62


def ladder(cell, box, low, high, rows):
    """Two metals over box, joined by a block of vias 1 um tall in the middle of every band, where the bands'
    current comes in."""
    x0, _, x1, _ = box
    rect(cell, low, *box)
    rect(cell, high, *box)
    for b0, b1, _ in rows:
        middle = (b0 + b1) / 2
        stack(cell, (x0, middle - 0.5, x1, middle + 0.5), low, high, metal_low=False, metal_high=False)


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


def gate_of(name):
    """Gate net of a block device by its instance name."""
    if name in ("xref", "xrtrk") or name.startswith("xtrk"):
        return "iref"
    if name == "xcas":
        return "vcas"
    return f"g{name[2]}" + ("b" if name.endswith("b") else "")


def place_block(top, library, cache, sizes, x, height):
    """Place the block's columns from x. Returns the devices with their nets and levels, the channel and the end."""
    placed = []
    channel = None
    for entry in sizes["block"]:
        if entry == "channel":
            channel = x - DEVICE_GAP + CHANNEL / 2
            x += CHANNEL - DEVICE_GAP
            continue

        # Stack the levels of one column from the bottom and hang the top level from the array's top
        floor = 0.0
        right = x
        for level in ("low", 1, 2, "top"):
            roof = floor
            for names, nets, offset, where in entry:
                if where != level:
                    continue
                fingers = names.split()
                widths = {sizes["devices"][name][0] for name in fingers}
                count = sum(sizes["devices"][name][1] for name in fingers)
                if len(widths) != 1 or len(nets.split()) != count + 1:
                    raise SystemExit(f"strand_dac.py: {names} cannot share one active")
                width = widths.pop()
                y = height - width if level == "top" else floor
                mos = Mos(top, library, cache, "nmosHV", width, LENGTH, count, x + offset, y)
                gates = [gate_of(name) for name in fingers for _ in range(sizes["devices"][name][1])]
                placed.append((mos, nets.split(), gates, level))
                right = max(right, mos.right)
                roof = max(roof, mos.top + STACK_GAP)
            floor = roof
        x = right + DEVICE_GAP

    # Check that devices above one another keep the stack gap
    for n, (first, _, _, _) in enumerate(placed):
        for second, _, _, _ in placed[n + 1:]:
            across = first.x < second.right and second.x < first.right
            apart = max(first.y, second.y) - min(first.top, second.top)
            if across and apart < STACK_GAP - 1e-6:
                raise SystemExit(f"strand_dac.py: the block column at x = {first.x:.2f} does not fit the array")
    return placed, channel, x - DEVICE_GAP


def straps(placed):
    """Merge the diffusions of stacked devices on the same net into straps: (x, bottom, top, net)."""
    pieces = {}
    for mos, nets, _, _ in placed:
        for j, net in enumerate(nets):
            pieces.setdefault(round(mos.diffusion(j), 3), []).append([mos.y, mos.top, net])
    result = []
    for x, group in sorted(pieces.items()):
        group.sort()
        merged = [group[0]]
        for piece in group[1:]:
            if piece[2] == merged[-1][2]:
                merged[-1][1] = max(merged[-1][1], piece[1])
            else:
                merged.append(piece)
        result += [(x, low, high, net) for low, high, net in merged]
    return result


def stacked_gate(cell, lines, mos, k, name, offset):
    """Gate k of a device stacked over another, taken down to its line on Metal3 beside the lower gates."""
    pad = gate_pad(cell, mos, k, -1)
    x = mos.gate(k) + offset
    landing = mos.y - 0.95
    rect(cell, "M1", x - 0.2, landing - 0.3, x + 0.2, pad[3])
    stack(cell, (x - 0.1, landing - 0.28, x + 0.1, landing + 0.28), "M1", "M3", metal_low=False)
    lines.drop(cell, name, x, landing + 0.28)


def dac(name, sizes):
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    cache = {}
    top = gdstk.Cell(name)
    library.add(top)
    halves = sizes["halves"]
    lines = Lines(LINES + (HALF_LINES if halves else []), halves)
    height = 2 * sizes["unit"]
    spine = sizes["spine"]
    rows = bands(height)

    # Place the strip of two-unit fingers between its dummies, cut for its tie columns
    strip_nets, strip_gates = strip_plan(sizes)
    x_left = spine + 0.8
    strip = Strip(top, library, cache, strip_nets, strip_gates, sizes["cuts"], x_left, height)

    # Place the block beside it, past one more tie column
    tie = strip.right + RING_GAP
    strip.ties.append((tie, tie + RING))
    placed, channel, end = place_block(top, library, cache, sizes, strip.right + BLOCK_TIE, height)
    inner = (end + 0.6, end + 0.6 + spine)
    outer = (inner[1] + 0.6, inner[1] + 0.6 + spine)
    width = outer[1] + 0.2
    rect(top, "ThickGateOx", x_left - 0.27, -0.85, end + 0.27, height + 0.85)

    # Strap the drains and sources of the strip
    for mos, nets, _, _ in strip.segments:
        for j, net in enumerate(nets):
            x = mos.diffusion(j)
            column(top, x, 0.0, height)
            if net == "rc":
                rect(top, "M2", x - COLUMN, RC_LINE[0], x + COLUMN, 0.0)
                lines.reach("rc", x)
            else:
                drops(top, x, 0.0, height, net, rows)

    # Tie the substrate in each tie column and strap it to the gnd bands
    # The last column lies past the strip's Metal3 bands, so it reaches the gnd bands on Metal4.
    for x0, x1 in strip.ties:
        ptap(top, (x0, 0.0, x1, height))
        column(top, (x0 + x1) / 2, 0.0, height)
        drops(top, (x0 + x1) / 2, 0.0, height, "gnd", rows, island=x0 > strip.right)

    # Contact the gates below the strip and run them to their lines
    # Each dummy has one net on both sides, and its gate goes to that net as well, which keeps it off and lets
    # lvs drop it as shorted.
    last = len(strip_gates) - (2 if sizes["replica"] else 1)
    ends = {}
    ends.setdefault(strip.finger_of[0][0], {})[strip.finger_of[0][1]] = 0
    ends.setdefault(strip.finger_of[last][0], {})[strip.finger_of[last][1]] = strip.finger_of[last][1] + 1
    for mos, _, gates, dummies in strip.segments:
        dummies = {**dummies, **ends.get(mos, {})}
        for k, net in enumerate(gates):
            pad = gate_pad(top, mos, k, -1)
            if k in dummies:
                x = mos.diffusion(dummies[k])
                rect(top, "M1", min(x - COLUMN, pad[0]), pad[1], max(x + COLUMN, pad[2]), 0.0)
            else:
                lines.stub(top, net, mos.gate(k), pad[3], STUB)

    # Strap the block
    # The rc straps reach down to the rc line, the iref strap up to the gate strap and rep down to the bottom edge.
    for x, low, high, net in straps(placed):
        column(top, x, low, high)
        if net == "rc":
            rect(top, "M2", x - COLUMN, RC_LINE[0], x + COLUMN, low)
            lines.reach("rc", x)
        elif net == "iref":
            rect(top, "M1", x - COLUMN, high, x + COLUMN, height + STRAP[1])
        elif net == "rep":
            rect(top, "M3", x - COLUMN, lines.bottom, x + COLUMN, high - 0.1)
            vias(top, "V2", 0.19, 0.29, x - 0.1, low + 0.3, x + 0.1, high - 0.3)
            label(top, "rep", "M3", x, lines.bottom + 3.0)
        elif not drops(top, x, low, high, net, rows, island=True):
            raise SystemExit(f"strand_dac.py: the {net} strap at x = {x:.2f} of {name} meets no {net} band")

    # Run the gates to their lines, or strap them to iref on top
    heads = []
    x_vcas = None
    for mos, _, gates, level in placed:
        if level == "top":
            heads += [gate_pad(top, mos, k, 1) for k in range(mos.fingers)]
        elif gates[0] == "vcas":
            pads = [gate_pad(top, mos, k, -1) for k in range(mos.fingers)]
            rect(top, "M1", pads[0][0], pads[0][1], pads[-1][2], pads[0][3])
            x_vcas = mos.gate(0)
            rect(top, "M1", x_vcas - STUB, lines.bottom, x_vcas + STUB, pads[0][3])
            label(top, "vcas", "M1", x_vcas, lines.bottom + 0.3)
        elif level == "low":
            for k, net in enumerate(gates):
                pad = gate_pad(top, mos, k, -1)
                lines.stub(top, net, mos.gate(k), pad[3])
        else:
            for k, net in enumerate(gates):
                stacked_gate(top, lines, mos, k, net, DROP[level - 1])
    strap = (min(pad[0] for pad in heads), height + STRAP[0], max(pad[2] for pad in heads), height + STRAP[1])
    rect(top, "M1", *strap)

    # Run iref down the channel to its line and the bottom edge
    stack(top, (channel - 0.3, strap[1] + 0.06, channel + 0.3, strap[3] - 0.05), "M1", "M3", metal_low=False)
    rect(top, "M3", channel - 0.3, lines.bottom, channel + 0.3, strap[3] - 0.05)
    y0, y1 = lines.y["iref"]
    vias(top, "V2", 0.19, 0.29, channel - 0.1, y0 + 0.05, channel + 0.1, y1 - 0.05)
    lines.reach("iref", channel)
    label(top, "iref", "M3", channel, lines.bottom + 0.3)

    # Lay the bands over the strip on Metal3 and over the block on Metal4
    # The outb bands end on the inner spine, whose top metal is Metal3, and the outa bands pass over it to the
    # outer spine on Metal4.
    stops = {"gnd": end, "outb": inner[1], "outa": width - 0.2}
    for y0, y1, net in rows:
        start = x_left - 0.6 - spine if net == "gnd" else x_left
        rect(top, "M3", start, y0, strip.right, y1)
        rect(top, "M4", strip.right - 6.0, y0, stops[net], y1)
        vias(top, "V3", 0.19, 0.29, strip.right - 5.7, y0 + 0.3, strip.right - 0.6, y1 - 0.3)
        if net == "outb":
            vias(top, "V3", 0.19, 0.29, inner[0] + 0.3, y0 + 0.3, inner[1] - 0.3, y1 - 0.3)

    # Raise the gnd spine at the left end and the output spines at the right end
    # The ring's strap carries gnd's Metal2 over the spine's right part, so the spine's own Metal2 and Via2 stop
    # short of it.
    gnd_spine = (x_left - 0.6 - spine, 0.0, x_left - 0.6, height)
    gnd_low = (gnd_spine[0], 0.0, x_left - RING_GAP - RING - 0.3, height)
    ladder(top, gnd_low, "M2", "M3", rows)
    ladder(top, gnd_spine, "M3", "M4", rows)
    ladder(top, (inner[0], 0.0, inner[1], height), "M2", "M3", rows)
    ladder(top, (outer[0], 0.0, outer[1], height), "M3", "M4", rows)
    label(top, "gnd", "M4", (gnd_spine[0] + gnd_spine[2]) / 2, height / 2)
    label(top, "outb", "M3", (inner[0] + inner[1]) / 2, height / 2)
    label(top, "outa", "M4", (outer[0] + outer[1]) / 2, height / 2)

    # Place the gate switches under the strip, each below a drain or source, and the pass pairs after them
    gaps = [(x_vcas - STUB - 0.2, x_vcas + STUB + 0.2)]
    starts = [strip.diffusion(j) - 2.225 for _, j in SWITCHES]
    for n, (bit, j) in enumerate(SWITCHES):
        risers = switch(top, library, cache, lines, starts[n], bit)
        if halves:
            join = starts[n + 1] - 0.27 if n + 1 < len(starts) else None
            risers += pass_pair(top, library, cache, lines, strip.diffusion(j + PAIR_STEP), bit[1:], join)
        gaps += [(x - 0.35, x + 0.35) for x in risers]
    rect(top, "M2", 0.0, lines.vcc[0], width, lines.vcc[1])
    label(top, "vcc", "M2", 1.0, (lines.vcc[0] + lines.vcc[1]) / 2)

    # Make rangen beside the rep riser and bring range in from the bottom edge
    if halves:
        rep = max(x for x, _, _, net in straps(placed) if net == "rep")
        x = inverter(top, library, cache, lines, rep + 1.2) + 0.8
        rect(top, "M3", x - 0.3, lines.bottom, x + 0.3, lines.range[1])
        rect(top, "V2", x - 0.095, lines.range[0] + 0.055, x + 0.095, lines.range[1] - 0.055)
        lines.reach("range", x)
        label(top, "range", "M3", x, lines.bottom + 0.3)

    # Tie the substrate in a ring around the array and strap it to the gnd spine
    ring = (x_left - RING_GAP - RING, lines.ring, end + RING_GAP + RING, height + RING_TOP)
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
