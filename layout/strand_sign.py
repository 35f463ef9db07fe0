# Strand sign switch layout
from pathlib import Path

import gdstk

from strand_core import label, ptap, rect, stack, vias, write
from strand_dac import Mos, column, gate_pad

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "strand_sign.gds"

# Finger widths in um, as in cells/strand_sign.spice (lvs compares them)
PASS_P = 100.0
PASS_N = 10.0
INVERTER_P = 2.0
INVERTER_N = 1.0
LENGTH = 0.45
PITCH = LENGTH + 0.38    # diffusion pitch of a kit MOS strip
COLUMN = 0.29           # half width of a column: 0.58 um wide leaves M2.e's 0.24 um at the 0.83 um pitch

# The qa half lies left of the axis and the qb half is its mirror image, with
# s1 and s1n exchanged. Each half has one pmos strip (qa vsh qa vsl qa from
# the outer edge, gates s1 s1 s1n s1n) and one nmos strip (vsh qa vsl, gates
# s1n s1). x is the distance from the axis and y runs up the strips.
P_STRIP = ["q", "vsh", "q", "vsl", "q"]
P_GATES = ["s1", "s1", "s1n", "s1n"]
N_STRIP = ["vsh", "q", "vsl"]
N_GATES = ["s1n", "s1"]

NTAP = 0.5              # half width of the vcc tie on the axis
P_INNER = 3.5           # pmos strip active from the axis
N_INNER = 10.0          # nmos strip active from the axis
TIE = (13.1, 13.9)      # substrate tie at the outer edges
WELL = 7.9              # half width of the nwell

# Rows, in um from the bottom of the pmos actives
VSH_BUS = (101.5, 103.5)
VSL_BUS = (-3.5, -1.5)
LINES = {"s1": (-4.5, -4.2), "s1n": (-5.1, -4.8)}
Q_STRAPS = [12.5, 37.5, 62.5, 87.5]
STRAP = 1.5             # half height of a qa or qb strap on Metal3
INVERTER_TOP = -6.6
VCC_RAIL = (-10.8, -10.0)
GND_RAIL = (-12.2, -11.4)
BOTTOM = -12.6


def span(side, d0, d1):
    """The x interval of a distance interval from the axis on one side."""
    return tuple(sorted((side * d0, side * d1)))


def half(cell, library, cache, side, reach):
    """One half: q is qa on the left (side -1) and qb on the right (side 1)."""
    name = "qa" if side < 0 else "qb"
    swap = {"s1": "s1n", "s1n": "s1"} if side > 0 else {"s1": "s1", "s1n": "s1n"}

    def strip(kind, width, gates, inner, y):
        """A strip with its diffusions and fingers in order from the outer edge."""
        count = len(gates)
        x0 = span(side, inner, inner + PITCH * count + 0.3)[0]
        mos = Mos(cell, library, cache, kind, width, LENGTH, count, x0, y)
        diffusions = [mos.diffusion(j if side < 0 else count - j) for j in range(count + 1)]
        fingers = [k if side < 0 else count - 1 - k for k in range(count)]
        return mos, diffusions, fingers

    def bus_drop(x, net, y0, y1):
        """Metal2 from a diffusion's column to the vsh or vsl bus."""
        bus = VSH_BUS if net == "vsh" else VSL_BUS
        rect(cell, "M2", x - COLUMN, min(y0, bus[0]), x + COLUMN, max(y1, bus[1]))
        vias(cell, "V2", 0.19, 0.29, x - 0.1, bus[0] + 0.1, x + 0.1, bus[1] - 0.1)

    def gates(mos, fingers, lines):
        for k, line in zip(fingers, lines):
            pad = gate_pad(cell, mos, k, -1)
            x = mos.gate(k)
            y0, y1 = LINES[swap[line]]
            rect(cell, "M1", x - 0.145, y0, x + 0.145, pad[3])
            rect(cell, "V1", x - 0.095, y0 + 0.055, x + 0.095, y1 - 0.055)
            reach[swap[line]].append(x)

    # Strap the pmos strip, with vsh up and vsl down to their buses
    pmos, diffusions, fingers = strip("pmosHV", PASS_P, P_GATES, P_INNER, 0.0)
    for x, net in zip(diffusions, P_STRIP):
        column(cell, x, 0.0, PASS_P, half=COLUMN)
        if net == "q":
            for y in Q_STRAPS:
                vias(cell, "V2", 0.19, 0.29, x - 0.1, y - STRAP + 0.1, x + 0.1, y + STRAP - 0.1)
        else:
            bus_drop(x, net, 0.0, PASS_P)
    gates(pmos, fingers, P_GATES)

    # Place the nmos strip at mid height beside the well, so that its vsh and vsl runs are equal
    y0 = (PASS_P - PASS_N) / 2
    nmos, n_diffusions, n_fingers = strip("nmosHV", PASS_N, N_GATES, N_INNER, y0)
    rect(cell, "ThickGateOx", nmos.x - 0.27, y0 - 0.65, nmos.right + 0.27, nmos.top + 0.52)
    for x, net in zip(n_diffusions, N_STRIP):
        column(cell, x, y0, nmos.top, half=COLUMN)
        if net == "q":
            spine = x
            vias(cell, "V2", 0.19, 0.29, x - 0.1, y0 + 0.3, x + 0.1, nmos.top - 0.3)
        else:
            bus_drop(x, net, y0, nmos.top)
    gates(nmos, n_fingers, N_GATES)

    # Join the q diffusions with Metal3 straps to a spine over the nmos strip
    inner = min(diffusions, key=abs)
    for y in Q_STRAPS:
        x0, x1 = sorted((inner, spine + side * 0.5))
        rect(cell, "M3", x0 - 0.3, y - STRAP, x1 + 0.3, y + STRAP)
    rect(cell, "M3", spine - 0.5, Q_STRAPS[0] - STRAP, spine + 0.5, Q_STRAPS[-1] + STRAP)
    label(cell, name, "M3", spine, PASS_P / 2)

    # Tie the substrate at the outer edge and bring it down to the gnd rail
    x0, x1 = span(side, *TIE)
    ptap(cell, (x0, VSL_BUS[0], x1, PASS_P))
    rect(cell, "M1", x0, GND_RAIL[0], x1, VSL_BUS[0])
    vias(cell, "V1", 0.19, 0.29, x0 + 0.1, GND_RAIL[0] + 0.1, x1 - 0.1, GND_RAIL[1] - 0.1)


def inverter(cell, library, cache, reach):
    """The s1 inverter below the gate lines, pmos on the axis and nmos right of it."""
    invp = Mos(cell, library, cache, "pmosHV", INVERTER_P, LENGTH, 1, -0.15, INVERTER_TOP - INVERTER_P)
    invn = Mos(cell, library, cache, "nmosHV", INVERTER_N, LENGTH, 1, 2.3, INVERTER_TOP - INVERTER_N)
    # Cover both devices with one thick-oxide shape, since the two would sit closer than TGO.e allows
    rect(cell, "ThickGateOx", invp.x - 0.62, invp.y - 0.62, invn.right + 0.27, invn.top + 0.65)

    # Join both gates to the s1 line
    for mos in (invp, invn):
        pad = gate_pad(cell, mos, 0, 1)
        x = mos.gate(0)
        y0, y1 = LINES["s1"]
        rect(cell, "M1", x - 0.145, pad[1], x + 0.145, y1)
        rect(cell, "V1", x - 0.095, y0 + 0.055, x + 0.095, y1 - 0.055)
        reach["s1"].append(x)

    # Join the drains to the s1n line, each with a jog away from its gate
    y0, y1 = LINES["s1n"]
    for x, bottom, away in ((invp.diffusion(1), invp.top, 1), (invn.diffusion(0), invn.top, -1)):
        rect(cell, "M1", x - 0.08, bottom, x + 0.08, y1)
        rect(cell, "M1", x - 0.08 * away, y0, x + 0.48 * away, y1)
        rect(cell, "V1", x + 0.19 * away - 0.095, y0 + 0.055, x + 0.19 * away + 0.095, y1 - 0.055)
        reach["s1n"].append(x + 0.48 * away)

    # Source the pmos and the nmos from their rails
    x = invp.diffusion(0)
    rect(cell, "M1", x - 0.08, VCC_RAIL[0], x + 0.08, invp.y)
    rect(cell, "M1", x - 0.15, VCC_RAIL[0], x + 0.15, VCC_RAIL[1])
    rect(cell, "V1", x - 0.095, VCC_RAIL[0] + 0.1, x + 0.095, VCC_RAIL[0] + 0.29)
    x = invn.diffusion(1)
    rect(cell, "M1", x - 0.08, GND_RAIL[0], x + 0.08, invn.y)
    rect(cell, "M1", x - 0.15, GND_RAIL[0], x + 0.15, GND_RAIL[1])
    rect(cell, "V1", x - 0.095, GND_RAIL[0] + 0.1, x + 0.095, GND_RAIL[0] + 0.29)

    # Tie the substrate beside the nmos
    x0, x1 = invn.right + 0.6, invn.right + 1.4
    ptap(cell, (x0, GND_RAIL[0], x1, invn.top))
    vias(cell, "V1", 0.19, 0.29, x0 + 0.1, GND_RAIL[0] + 0.1, x1 - 0.1, GND_RAIL[1] - 0.1)
    return invp


def sign():
    library = gdstk.Library("strand_sign", unit=1e-6, precision=1e-9)
    cache = {}
    top = gdstk.Cell("strand_sign")
    library.add(top)
    reach = {"s1": [], "s1n": []}

    # Draw the two halves and the inverter
    for side in (-1, 1):
        half(top, library, cache, side, reach)
    invp = inverter(top, library, cache, reach)

    # Tie the well to vcc along the axis and run a Metal4 riser down to the vcc rail
    tap = (-NTAP, 0.0, NTAP, PASS_P)
    rect(top, "Activ", *tap)
    rect(top, "M1", *tap)
    vias(top, "Cont", 0.16, 0.21, tap[0] + 0.07, tap[1] + 0.07, tap[2] - 0.07, tap[3] - 0.07)
    stack(top, (-0.4, 0.5, 0.4, 1.5), "M1", "M4", metal_low=False)
    rect(top, "M4", -0.4, VCC_RAIL[0], 0.4, 1.5)
    stack(top, (-1.4, VCC_RAIL[0], -0.6, VCC_RAIL[1]), "M2", "M4", metal_low=False)
    rect(top, "M4", -1.4, VCC_RAIL[0], 0.4, VCC_RAIL[1])
    rect(top, "NWell", -WELL, -0.62, WELL, PASS_P + 0.62)
    rect(top, "NWell", -1.6, invp.y - 0.62, 1.6, 0.0)

    # Lay the buses, gate lines and rails across both halves
    for name, (y0, y1) in (("vsh", VSH_BUS), ("vsl", VSL_BUS)):
        rect(top, "M3", -N_INNER - 2.3, y0, N_INNER + 2.3, y1)
        label(top, name, "M3", 0.0, (y0 + y1) / 2)
    for name, (y0, y1) in LINES.items():
        rect(top, "M2", min(reach[name]) - 0.3, y0, max(reach[name]) + 0.3, y1)
    for name, (y0, y1), half_width in (("vcc", VCC_RAIL, 3.0), ("gnd", GND_RAIL, TIE[1])):
        rect(top, "M2", -half_width, y0, half_width, y1)
        label(top, name, "M2", -half_width + 0.5, (y0 + y1) / 2)

    # Bring s1 down past the rails to the bottom edge
    x = -2.2
    y0, y1 = LINES["s1"]
    rect(top, "M3", x - 0.3, BOTTOM, x + 0.3, y1)
    rect(top, "V2", x - 0.095, y0 + 0.055, x + 0.095, y1 - 0.055)
    label(top, "s1", "M3", x, BOTTOM + 0.3)
    return library


def main():
    write(sign(), OUT, "strand_sign.py")


if __name__ == "__main__":
    main()
