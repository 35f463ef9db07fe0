# Strand bias block layout
from pathlib import Path

import gdstk

from strand_core import label, pcell, ptap, rect, snap, stack, vias, write
from strand_dac import Mos, gate_pad

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "strand_bias.gds"
SCHEMATIC = ROOT / "cells" / "strand_bias.spice"

# Devices of cells/strand_bias.spice, one finger each place: kind, finger
# width and length in um, drain, gate and source. check() holds the widths
# and finger counts to the schematic's.
DEVICES = {
    "xp_input": ("pmosHV", 10.0, 2.0, "pgate", "pgate", "vcc"),
    "xp_ref0": ("pmosHV", 10.0, 2.0, "iref0", "pgate", "vcc"),
    "xp_ref2": ("pmosHV", 10.0, 2.0, "iref2", "pgate", "vcc"),
    "xp_low": ("pmosHV", 16.475, 2.0, "low", "pgate", "vcc"),
    "xp_high": ("pmosHV", 15.0, 2.0, "high", "pgate", "vcc"),
    "xp_follower": ("pmosHV", 13.0, 2.0, "vef", "pgate", "vcc"),
    "xi_p": ("pmosHV", 2.0, 0.45, "range_n", "range", "vcc"),
    "xn_input": ("nmosHV", 10.0, 4.0, "ibias", "ibias", "gnd"),
    "xn_feed": ("nmosHV", 9.925, 4.0, "pgate", "ibias", "gnd"),
    "xn_string": ("nmosHV", 16.7, 4.0, "vsl", "ibias", "gnd"),
    "xn_follower": ("nmosHV", 2.0, 1.0, "vef", "vef", "gnd"),
    "xs_low": ("nmosHV", 10.0, 0.45, "low", "range_n", "iref1"),
    "xs_high": ("nmosHV", 10.0, 0.45, "high", "range", "iref1"),
    "xi_n": ("nmosHV", 1.0, 0.45, "range_n", "range", "gnd"),
}

# Rows from left to right. Each mirror is mirror-symmetric about its middle,
# so every device of it has its centroid there.
PMOS_ROW = ["xp_follower", "xp_ref0", "xp_low", "xp_input", "xp_high", "xp_ref2",
            "xp_ref2", "xp_high", "xp_input", "xp_low", "xp_ref0", "xp_follower", "xi_p"]
NMOS_ROW = ["xn_string", "xn_input", "xn_feed", "xn_string", "xn_string", "xn_feed", "xn_input", "xn_string",
            "xn_follower", "xs_low", "xs_high", "xi_n"]
MIRROR = {"pmos": 12, "nmos": 8}

# Replica string from left to right (width and length in um), and the
# collector resistor above it, as in cells/strand_bias.spice
STRING = [("xr_replica", 10.0, 16.29), ("xr_shift", 10.0, 1.65), ("xr_gate", 10.0, 14.35), ("xr_low", 10.0, 28.1)]
COLLECTOR = (60.0, 13.11)

# Channel tracks on Metal3 between the rows, from the top. The pmos row
# reaches down to the upper set and the nmos row up to the lower set, so
# their columns never meet. Nets in both sets are joined at the right end.
UPPER = ["vcc", "iref0", "iref2", "pgate", "low", "high", "vef", "range_n"]
LOWER = ["pgate", "low", "high", "vef", "range_n", "range", "iref1", "vsl", "ibias", "gnd"]
PORTS = {"vcc", "iref0", "iref2", "vef", "range", "iref1", "vsl", "ibias", "gnd"}

LEFT = 3.0              # left edge of the first active
GAP = 1.0               # between the actives of neighbouring fingers
TRACK = 0.5             # track width, one every TRACK_PITCH
TRACK_PITCH = 1.0
RISER = 0.4             # half width of the Metal4 risers
N_BOTTOM = 5.0          # bottom edge of the nmos actives
LINES = {"range_n": (3.4, 3.8), "range": (2.4, 2.8)}   # switch gate lines on Metal2
TIE = (0.8, 2.1)        # substrate tie under the nmos row, within LU.b's 20 um of the 16.7 um fingers' tops
ROW_GAP = 0.8           # from a row's longest finger to the channel
WELL_TIE = (2.2, 2.8)   # nwell tie above the pmos actives
STRING_GAP = 1.5        # between the resistors of the string
RESISTOR_CLEAR = 2.4    # from the nwell to the string, and from the string to the collector resistor


def check():
    """Stop unless every device of the schematic is drawn at its sizes.

    lvs compares the MOS widths but no resistor's body, so the resistors are held here too.
    """
    resistors = {name: (width, length) for name, width, length in STRING}
    resistors["xr_collector"] = COLLECTOR
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in resistors:
            sizes = dict(word.split("=") for word in words[5:])
            wanted = (float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u")))
            if resistors[words[0]] != wanted:
                raise SystemExit(f"strand_bias.py: {words[0]} is drawn as w, l = {resistors[words[0]]}, not {wanted}")
        if not words or words[0] not in DEVICES:
            continue
        sizes = dict(word.split("=") for word in words[6:])
        fingers = (PMOS_ROW + NMOS_ROW).count(words[0])
        width, length = DEVICES[words[0]][1:3]
        drawn = (width * fingers, length, fingers)
        wanted = (float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u")), int(sizes["ng"]))
        if any(abs(a - b) > 1e-6 for a, b in zip(drawn, wanted)):
            raise SystemExit(f"strand_bias.py: {words[0]} is drawn as w, l, ng = {drawn}, not {wanted}")


def place(top, library, cache, name, x, y_bottom=None, y_top=None):
    kind, width, length = DEVICES[name][:3]
    y = y_bottom if y_bottom is not None else y_top - width
    return Mos(top, library, cache, kind, width, length, 1, x, y)


def row(top, library, cache, names, kind, y_bottom=None, y_top=None):
    """Fingers from LEFT to the right, with a wider gap after the mirror."""
    x = LEFT
    placed = []
    for name in names:
        placed.append(place(top, library, cache, name, x, y_bottom, y_top))
        x = placed[-1].right + GAP + (0.5 if len(placed) == MIRROR[kind] else 0.0)
    return placed


def resistor(library, cache, width, length):
    name = f"rppd_w{width:g}_l{length:g}".replace(".", "p")
    if name not in cache:
        cache[name] = pcell(name, "rppd", w=f"{width:g}u", l=f"{length:g}u")
        library.add(cache[name])
    return cache[name]


def half_width(mos):
    return 0.3 if mos.length > 1.0 else 0.2


def column(cell, x, half, y0, y1):
    """Metal1 and Metal2 over a drain or source, joined by a row of Via1."""
    rect(cell, "M1", x - half, y0, x + half, y1)
    rect(cell, "M2", x - half, y0, x + half, y1)
    vias(cell, "V1", 0.19, 0.29, x - 0.1, y0 + 0.1, x + 0.1, y1 - 0.1)


def drop(cell, x, half, y_from, track):
    """Metal2 from a row to a channel track, with Via2 on it."""
    y0, y1 = track
    rect(cell, "M2", x - half, min(y_from, y0), x + half, max(y_from, y1))
    vias(cell, "V2", 0.19, 0.29, x - 0.1, y0 + 0.05, x + 0.1, y1 - 0.05)


def riser(cell, x, y0, y1):
    rect(cell, "M4", x - RISER, min(y0, y1), x + RISER, max(y0, y1))


def landing(cell, x, track):
    """Via3 from a riser onto a track."""
    y0, y1 = track
    stack(cell, (x - RISER, y0, x + RISER, y1), "M3", "M4", metal_low=False)


def strap_row(cell, row, names, kind):
    """Columns over every drain and source of a row; returns (x, net, mos) of each column."""
    out = []
    middle = MIRROR[kind] / 2
    for n, (mos, name) in enumerate(zip(row, names)):
        drain, _, source = DEVICES[name][3:]
        nets = (source, drain) if n < middle or n >= MIRROR[kind] else (drain, source)
        for j, net in enumerate(nets):
            x = mos.diffusion(j)
            column(cell, x, half_width(mos), mos.y, mos.top)
            out.append((x, net, mos))
    return out


def bias():
    library = gdstk.Library("strand_bias", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("strand_bias")
    library.add(top)
    cache = {}

    # Place the nmos row, bottoms aligned over the gate lines
    nmos = row(top, library, cache, NMOS_ROW, "nmos", y_bottom=N_BOTTOM)
    n_top = max(mos.top for mos in nmos)

    # Lay out the channel above it
    channel = {}
    y = n_top + ROW_GAP
    for side, names in (("lower", LOWER), ("upper", UPPER)):
        for name in reversed(names):
            channel[(side, name)] = (y, y + TRACK)
            y += TRACK_PITCH
    channel_top = y - TRACK_PITCH + TRACK

    # Place the pmos row, tops aligned, its longest finger just above the channel
    longest = max(DEVICES[name][1] for name in PMOS_ROW)
    p_top = channel_top + ROW_GAP + longest
    pmos = row(top, library, cache, PMOS_ROW, "pmos", y_top=p_top)
    p_bottom = min(mos.y for mos in pmos)

    # Run every drain and source into the channel
    p_columns = strap_row(top, pmos, PMOS_ROW, "pmos")
    n_columns = strap_row(top, nmos, NMOS_ROW, "nmos")
    for x, net, mos in p_columns:
        drop(top, x, half_width(mos), mos.y, channel[("upper", net)])
    for x, net, mos in n_columns:
        drop(top, x, half_width(mos), mos.top, channel[("lower", net)])

    # Join the pmos mirror gates above the row, and xp_input's drains to them
    pads = [gate_pad(top, mos, 0, 1) for mos in pmos]
    mirror = pads[:MIRROR["pmos"]]
    rect(top, "M1", mirror[0][0], mirror[0][1], mirror[-1][2], p_top + 0.75)
    for x, net, mos in p_columns:
        if net == "pgate":
            rect(top, "M1", x - 0.3, p_top, x + 0.3, p_top + 0.75)

    # Join the nmos mirror gates below the row, and xn_input's drains to them
    pads = [gate_pad(top, mos, 0, -1) for mos in nmos]
    mirror = pads[:MIRROR["nmos"]]
    rect(top, "M1", mirror[0][0], N_BOTTOM - 0.75, mirror[-1][2], mirror[0][3])
    for x, net, mos in n_columns:
        if net == "ibias":
            rect(top, "M1", x - 0.3, N_BOTTOM - 0.75, x + 0.3, N_BOTTOM)

    # Tie the follower sink reference's gate to its drain
    follower = nmos[NMOS_ROW.index("xn_follower")]
    pad = pads[NMOS_ROW.index("xn_follower")]
    x = follower.diffusion(1)
    rect(top, "M1", pad[0], pad[1], x + 0.3, N_BOTTOM)

    # Run the switch gates down to their lines
    right = nmos[-1].right
    spans = {}
    for mos, name, pad in zip(nmos, NMOS_ROW, pads):
        net = DEVICES[name][4]
        if net not in LINES:
            continue
        y0, y1 = LINES[net]
        x = mos.gate(0)
        rect(top, "M1", x - 0.145, y0, x + 0.145, pad[3])
        rect(top, "V1", x - 0.095, y0 + 0.105, x + 0.095, y1 - 0.105)
        spans[net] = min(spans.get(net, x), x)

    # Raise the switch gate lines to the channel on Metal4
    rise = {"range": right + 1.2, "range_n": right + 2.4}
    for net, (y0, y1) in LINES.items():
        xr = rise[net]
        rect(top, "M2", spans[net] - 0.2, y0, xr + RISER, y1)
        stack(top, (xr - RISER, y0, xr + RISER, y1), "M2", "M4", metal_low=False)
        track = channel[("lower", net)]
        riser(top, xr, y0, track[1])
        landing(top, xr, track)

    # Raise the gate of xi_p above the row and bring it down to the range track
    switch = pmos[-1]
    x = switch.gate(0)
    land = (x - 0.5, p_top + 0.9, x + 0.5, p_top + 1.9)
    rect(top, "M1", x - 0.145, p_top + 0.29, x + 0.145, land[3])
    stack(top, land, "M1", "M4")
    track = channel[("lower", "range")]
    riser(top, x, land[3], track[0])
    landing(top, x, track)

    # Join the nets of both sets past the right end
    start = max(rise.values()) + 1.4
    for n, net in enumerate(name for name in UPPER if name in LOWER):
        x = start + n * TRACK_PITCH
        upper, lower = channel[("upper", net)], channel[("lower", net)]
        rect(top, "M2", x - 0.2, lower[0], x + 0.2, upper[1])
        for y0, y1 in (upper, lower):
            vias(top, "V2", 0.19, 0.29, x - 0.1, y0 + 0.05, x + 0.1, y1 - 0.05)
    width = x + 1.2
    x_left = LEFT - 2.6
    for (side, net), (y0, y1) in channel.items():
        rect(top, "M3", x_left, y0, width - 0.6, y1)
        if net in PORTS and (side == "lower" or net not in LOWER):
            label(top, net, "M3", x_left + 0.5, (y0 + y1) / 2)

    # Cover each row with thick gate oxide
    rect(top, "ThickGateOx", LEFT - 0.62, p_bottom - 0.62, pmos[-1].right + 0.62, p_top + 0.9)
    rect(top, "ThickGateOx", LEFT - 0.62, N_BOTTOM - 0.9, right + 0.62, n_top + 0.52)

    # Tie the nwell to vcc above the pmos row
    tie = (LEFT - 1.6, p_top + WELL_TIE[0], pmos[-1].right + 0.6, p_top + WELL_TIE[1])
    rect(top, "Activ", *tie)
    rect(top, "M1", *tie)
    vias(top, "Cont", 0.16, 0.21, tie[0] + 0.07, tie[1] + 0.07, tie[2] - 0.07, tie[3] - 0.07)
    well = (tie[0] - 0.62, p_bottom - 0.62, tie[2] + 0.62, tie[3] + 0.62)
    rect(top, "NWell", *well)

    # Tie the substrate under the nmos row and strap it to the gnd track
    ptap(top, (x_left, TIE[0], width - 0.6, TIE[1]))
    x = LEFT - 1.5
    stack(top, (x - 0.3, TIE[0], x + 0.3, TIE[1]), "M1", "M2", metal_low=False)
    drop(top, x, 0.3, TIE[0], channel[("lower", "gnd")])

    # Place the replica string above the nwell, joined head to head
    # Each resistor hangs from the head that it shares with the one before,
    # so every joint is a straight Metal1 strap.
    lowest = min(0.0, STRING[1][2] - STRING[2][2])
    y_string = well[3] + RESISTOR_CLEAR - lowest + 0.61
    origins = [y_string, y_string, y_string + STRING[1][2] - STRING[2][2], y_string + STRING[1][2] - STRING[2][2]]
    heads = []
    x = LEFT
    for (name, w, length), y in zip(STRING, origins):
        device = resistor(library, cache, w, length)
        top.add(gdstk.Reference(device, (snap(x), snap(y))))
        heads.append(((x + 0.02, y - 0.43, x + w - 0.02, y - 0.13),
                      (x + 0.02, y + length + 0.13, x + w - 0.02, y + length + 0.43)))
        x += w + STRING_GAP
    joints = [("vrep", 0, 1, 0), ("vsh", 1, 2, 1), ("vgl", 2, 3, 0)]
    for net, a, b, end in joints:
        head = heads[a][end]
        rect(top, "M1", head[0], head[1], heads[b][end][2], head[3])
        label(top, net, "M1", (heads[a][end][2] + heads[b][end][0]) / 2, (head[1] + head[3]) / 2)
    string_top = max(y + length for (_, _, length), y in zip(STRING, origins)) + 0.61

    # Place the collector resistor above the string
    w, length = COLLECTOR
    y_collector = string_top + RESISTOR_CLEAR + 0.61
    device = resistor(library, cache, w, length)
    top.add(gdstk.Reference(device, (snap(LEFT), snap(y_collector))))
    low = (LEFT + 0.02, y_collector - 0.43, LEFT + w - 0.02, y_collector - 0.13)
    high = (LEFT + 0.02, y_collector + length + 0.13, LEFT + w - 0.02, y_collector + length + 0.43)
    label(top, "vcx", "M1", LEFT + w / 2, (low[1] + low[3]) / 2)

    # Bring vcc down from both resistors and the nwell tie to the vcc track
    x = LEFT + 2.0
    for box in (high, heads[0][1], tie):
        stack(top, (x - RISER, box[1], x + RISER, box[3]), "M1", "M4", metal_low=False)
    track = channel[("upper", "vcc")]
    riser(top, x, high[3], track[0])
    landing(top, x, track)

    # Bring vsl down from xr_low to the vsl track
    head = heads[3][1]
    x = (head[0] + head[2]) / 2
    stack(top, (x - RISER, head[1], x + RISER, head[3]), "M1", "M4", metal_low=False)
    track = channel[("lower", "vsl")]
    riser(top, x, head[3], track[0])
    landing(top, x, track)
    return library


def main():
    check()
    write(bias(), OUT, "strand_bias.py")


if __name__ == "__main__":
    main()
