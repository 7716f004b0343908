#!/usr/bin/env python3
"""Layout of the preamp core in SKY130, drawn flat with gdstk."""

import math
import sys
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "boundary": (235, 4),
}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut between two layers: name, size, space, inset from the pad edge
CUTS = {
    "li": ("licon", 0.17, 0.17, 0.08),
    "met1": ("mcon", 0.17, 0.19, 0.06),
    "met2": ("via1", 0.15, 0.17, 0.085),
    "met3": ("via2", 0.20, 0.20, 0.085),
    "met4": ("via3", 0.20, 0.20, 0.09),
}
METALS = ["li", "met1", "met2", "met3", "met4"]
GRID = 0.005

top = gdstk.Cell("preamp")


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, kind = LAYERS[layer]
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
    return x0, y0, x1, y1


def label(layer, text, x, y):
    number, kind = TEXTS[layer]
    top.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


def cuts(layer, x0, y0, x1, y1, size, space):
    """Centre the largest array of square cuts that fits in the box."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    columns = max(1, math.floor((x1 - x0 + space) / (size + space) + 1e-6))
    rows = max(1, math.floor((y1 - y0 + space) / (size + space) + 1e-6))
    left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(layer, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high):
    """Pads on every layer from low to high over one box, with the cuts between them."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    names = ["poly"] + METALS
    layers = names[names.index(low):names.index(high) + 1]
    for layer in layers:
        rect(layer, x0, y0, x1, y1)
    for upper in layers[1:]:
        name, size, space, inset = CUTS[upper]
        cuts(name, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, space)


# Transistors
# A row is one diffusion stripe with vertical gates. The source and drain
# stripes carry a met1 strap that the caller extends to its buses, and each
# gate gets a contact head beyond the diffusion, or one poly bar for all.

SD = 0.36


class Row:
    pass


def mos(x0, y0, w, l, nets, gates, pfet, heads="top", bar=False, lvt=False, sd=SD):
    lengths = l if isinstance(l, list) else [l] * len(gates)
    starts = [x0 + (i + 1) * sd + sum(lengths[:i]) for i in range(len(gates))]
    length = len(nets) * sd + sum(lengths)
    row = Row()
    row.x0, row.y0, row.x1, row.y1 = x0, y0, x0 + length, y0 + w
    row.sd = [(x0 + i * sd + sum(lengths[:i]) + sd / 2, net) for i, net in enumerate(nets)]
    row.gates = [(start, start + gate, net) for start, gate, net in zip(starts, lengths, gates)]
    rect("diff", x0, y0, x0 + length, y0 + w)
    rect("psdm" if pfet else "nsdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + w + 0.125)
    if lvt:
        rect("lvtn", x0 - 0.18, y0 - 0.18, x0 + length + 0.18, y0 + w + 0.18)

    # source and drain stripes
    for x, net in row.sd:
        cuts("licon", x - 0.085, y0 + 0.1, x + 0.085, y0 + w - 0.1, 0.17, 0.17)
        rect("li", x - 0.085, y0, x + 0.085, y0 + w)
        cuts("mcon", x - 0.085, y0 + 0.06, x + 0.085, y0 + w - 0.06, 0.17, 0.19)
        rect("met1", x - 0.16, y0, x + 0.16, y0 + w)

    # gate heads
    up = 1 if heads == "top" else -1
    edge = y0 + w if up > 0 else y0
    far = y0 - 0.13 if up > 0 else y0 + w + 0.13
    row.pads = []
    for gx0, gx1, net in row.gates:
        rect("poly", gx0, far, gx1, edge + up * 0.55)
        if bar:
            continue
        centre = (gx0 + gx1) / 2
        px0, px1 = (gx0, gx1) if gx1 - gx0 >= 0.27 else (centre - 0.135, centre + 0.135)
        rect("poly", px0, edge + up * 0.22, px1, edge + up * 0.55)
        cuts("licon", px0 + 0.05, edge + up * 0.3, px1 - 0.05, edge + up * 0.47, 0.17, 0.17)
        rect("li", px0, edge + up * 0.22, px1, edge + up * 0.55)
        cuts("mcon", px0 + 0.05, edge + up * 0.3, px1 - 0.05, edge + up * 0.47, 0.17, 0.19)
        mx0, mx1 = (px0, px1) if px1 - px0 >= 0.29 else (centre - 0.145, centre + 0.145)
        row.pads.append((*rect("met1", mx0, edge + up * 0.24, mx1, edge + up * 0.53), net))
    if bar:
        bx0, bx1 = row.gates[0][0], row.gates[-1][1]
        bx0, bx1 = min(bx0, (bx0 + bx1) / 2 - 0.2), max(bx1, (bx0 + bx1) / 2 + 0.2)
        rect("poly", bx0, edge + up * 0.22, bx1, edge + up * 0.55)
        cuts("licon", bx0 + 0.05, edge + up * 0.3, bx1 - 0.05, edge + up * 0.47, 0.17, 0.17)
        rect("li", bx0, edge + up * 0.22, bx1, edge + up * 0.55)
        cuts("mcon", bx0 + 0.05, edge + up * 0.3, bx1 - 0.05, edge + up * 0.47, 0.17, 0.19)
        row.pads.append((*rect("met1", bx0, edge + up * 0.24, bx1, edge + up * 0.53), row.gates[0][2]))
    px0 = min(pad[0] for pad in row.pads) if row.pads else x0
    px1 = max(pad[2] for pad in row.pads) if row.pads else x0 + length
    rect("npc", px0 - 0.1, edge + up * 0.2, px1 + 0.1, edge + up * 0.57)
    row.head = edge + up * 0.385
    return row


def tap(x0, y0, x1, y1, ntype):
    """Well or substrate tie with its contacts up to met1."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    rect("tap", x0, y0, x1, y1)
    rect("nsdm" if ntype else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = x1 - x0 >= y1 - y0
    if horizontal:
        cuts("licon", x0 + 0.12, y0 + 0.06, x1 - 0.12, y1 - 0.06, 0.17, 0.17)
    else:
        cuts("licon", x0 + 0.06, y0 + 0.12, x1 - 0.06, y1 - 0.12, 0.17, 0.17)
    rect("li", x0, y0, x1, y1)
    cuts("mcon", x0 + 0.06, y0 + 0.06, x1 - 0.06, y1 - 0.06, 0.17, 0.19)
    rect("met1", x0, y0, x1, y1)


def drop(x, y_from, y_to, width=0.32):
    """met1 strap from a pin down or up to a met2 bus centred at y_to."""
    rect("met1", x - width / 2, min(y_from, y_to) - 0.16, x + width / 2, max(y_from, y_to) + 0.16)
    stack(x - 0.16, y_to - 0.16, x + 0.16, y_to + 0.16, "met1", "met2")


# MIM capacitors
# A unit is capm with via3 up to its met4 top plate. The met3 bottom plate is
# the caller's, usually a sheet shared by a group of units.

def mim(x0, y0, w=10.0, l=10.0):
    rect("capm", x0, y0, x0 + w, y0 + l)
    cuts("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, 0.2, 1.8)
    rect("met4", x0, y0, x0 + w, y0 + l)


# High-sheet poly resistor
# The body (polyres, 66/13) sets L. Each head holds one 0.19 x 2.0 um licon
# slot, which the kit requires for this resistor.

def hipo(x0, y0, length, w=0.35, horizontal=False):
    def r(layer, a0, b0, a1, b1):
        return rect(layer, b0, a0, b1, a1) if horizontal else rect(layer, a0, b0, a1, b1)

    head = 2.16
    r("poly", x0, y0 - head, x0 + w, y0 + length + head)
    r("polyres", x0, y0, x0 + w, y0 + length)
    grow = (1.27 - w) / 2
    r("rpm", x0 - grow, y0 - head - 0.2, x0 + w + grow, y0 + length + head + 0.2)
    r("psdm", x0 - 0.11, y0 - head - 0.11, x0 + w + 0.11, y0 + length + head + 0.11)
    r("npc", x0 - 0.095, y0 - head - 0.095, x0 + w + 0.095, y0 + length + head + 0.095)
    ends = []
    for bottom in (y0 - head, y0 + length):
        r("licon", x0 + 0.08, bottom + 0.08, x0 + w - 0.08, bottom + head - 0.08)
        r("li", x0, bottom, x0 + w, bottom + head)
        if horizontal:
            cuts("mcon", bottom + 0.1, x0 + 0.09, bottom + head - 0.1, x0 + w - 0.09, 0.17, 0.19)
        else:
            cuts("mcon", x0 + 0.09, bottom + 0.1, x0 + w - 0.09, bottom + head - 0.1, 0.17, 0.19)
        ends.append(r("met1", x0, bottom + 0.04, x0 + w, bottom + head - 0.04))
    return ends


def sd_drops(row, buses, edge=None):
    """Each source or drain strap to the bus of its net (edge: the diffusion side it leaves from)."""
    for x, net in row.sd:
        if net in buses:
            start = edge if edge is not None else (row.y0 if buses[net] < row.y0 else row.y1)
            drop(x, start, buses[net])


def gate_drops(row, buses):
    for x0, y0, x1, y1, net in row.pads:
        if net in buses:
            drop((x0 + x1) / 2, (y0 + y1) / 2, buses[net])


def via23(x, y, size=0.5):
    stack(x - size / 2, y - size / 2, x + size / 2, y + size / 2, "met2", "met3")


def via34(x, y, size=0.5):
    stack(x - size / 2, y - size / 2, x + size / 2, y + size / 2, "met3", "met4")


def via12(x, y, size=0.32):
    stack(x - size / 2, y - size / 2, x + size / 2, y + size / 2, "met1", "met2")


def vline(layer, x, y0, y1, width):
    rect(layer, x - width / 2, y0, x + width / 2, y1)


def hline(layer, y, x0, x1, width):
    rect(layer, x0, y - width / 2, x1, y + width / 2)


def region(layer, polygons):
    number, kind = LAYERS[layer]
    for polygon in polygons:
        polygon.layer, polygon.datatype = number, kind
        top.add(polygon)


def box(x0, y0, x1, y1):
    return gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))))


# Floorplan
# x = 0 is the axis of the two input sides. From the top: the input
# capacitor field, the reset switches, the input pair, the tail, the mirror
# load, the second stage and bias, the release circuit, the nulling resistor
# and the field of the other capacitors. Nets that run between these bands
# are met3 lines at fixed x; vss and vdd are met3 trunks at both edges.

X_LINE = 6.0
X_D, X_CS = 20.0, 35.0
X_D2_LEFT = -12.0
X_RUN, X_VTF, X_VTAIL = 52.0, 48.0, 46.0
X_VBPF, X_VGD, X_PRE = 18.0, 8.0, -36.0
X_VMID = -64.0
X_VSS, X_VDD = 90.0, 94.0
X_FIELD_SHIELD, X_RUN_FIELD, X_RST = 84.8, 85.9, 86.9


# Input capacitor field
# Both sides' C1 and C2 units sit on one 12 um pitch, mirrored about x = 0,
# with column k counted outward from the axis. Each side holds 7 x 15 slots:
# C2 in the middle slot, C1 in 100 others, and the four corners as dummies
# whose plates are both on the island, so that every island unit sees the
# same neighbours. A ring of dummy units tied to vss surrounds both sides.
# C1 shares one met3 sheet per side, cut back 1.34 um around the other
# plates. The island's met4 is a grid of unit pads and 1 um straps.

PITCH = 12.0
COLUMNS, ROWS = 7, 15
C2_SLOT = (3, 7)
CORNERS = {(0, 0), (COLUMNS - 1, 0), (0, ROWS - 1), (COLUMNS - 1, ROWS - 1)}


def slot(side, k, r):
    """Lower left corner of a unit's capm."""
    u = k * PITCH + 1
    return (u if side > 0 else -u - 10), r * PITCH + 1


def island_unit(side, k, r, exits):
    """A unit on its own met3 plate, widened below for the cuts in exits."""
    x, y = slot(side, k, r)
    mim(x, y)
    rect("met3", x - 0.14, y - 0.55, x + 10.14, y + 10.14)
    rect("met4", x, y - 0.5, x + 10, y + 10)
    spots = {}
    for number, kind in enumerate(exits):
        cx = x + 5 + (0, 1.5, -1.5)[number] * side
        if kind == "via3":
            rect("via3", cx - 0.1, y - 0.4, cx + 0.1, y - 0.2)
        else:
            rect("via2", cx - 0.1, y - 0.4, cx + 0.1, y - 0.2)
            rect("met2", cx - 0.25, y - 0.55, cx + 0.25, y - 0.05)
        spots[kind] = (cx, y - 0.3)
    return spots


def input_field():
    exits = {}
    for side in (-1, 1):
        sheet = [box(*slot(side, 0, 0), *slot(side, 0, 0))]
        x0, y0 = slot(side, 0, 0)
        x1, y1 = slot(side, COLUMNS - 1, ROWS - 1)
        sheet = [box(min(x0, x1) - 0.3, y0 - 0.3, max(x0, x1) + 10.3, y1 + 10.3)]
        holes = []
        for k in range(COLUMNS):
            for r in range(ROWS):
                x, y = slot(side, k, r)
                if (k, r) == C2_SLOT or (k, r) in CORNERS:
                    holes.append(box(x - 1.34, y - 1.34, x + 11.34, y + 11.34))
                else:
                    mim(x, y)
                # met4 straps to the next unit outward and upward
                if k < COLUMNS - 1:
                    hline("met4", y + 5, x + (10 if side > 0 else -2), x + (12 if side > 0 else 0), 1.0)
                if r < ROWS - 1:
                    vline("met4", x + 5, y + 10, y + 12, 1.0)
        region("met3", gdstk.boolean(sheet, holes, "not"))

        # island dummies in the corners; the inner bottom one takes the island out
        for k, r in CORNERS:
            kinds = ["via2", "via3"] if (k, r) == (0, 0) else ["via3"]
            spots = island_unit(side, k, r, kinds)
            if (k, r) == (0, 0):
                exits["x", side] = spots["via2"]
        exits["ref", side] = island_unit(side, *C2_SLOT, ["via2"])["via2"]

        # C1 bottom plate out through the ring on met2
        x, y = slot(side, COLUMNS - 2, 7)
        gap_x = x + (11 if side > 0 else -1)
        stack(gap_x - 0.25, y + 10.75, gap_x + 0.25, y + 11.25, "met2", "met3")
        exits["in", side] = (gap_x, y + 11)

    # dummy ring, both plates on vss
    outer = box(-(COLUMNS + 1) * PITCH + 0.7, -PITCH + 0.7, (COLUMNS + 1) * PITCH - 0.7, (ROWS + 1) * PITCH - 0.7)
    inner = box(-COLUMNS * PITCH - 0.7, -0.7, COLUMNS * PITCH + 0.7, ROWS * PITCH + 0.7)
    frame = gdstk.boolean([outer], [inner], "not")
    region("met3", [polygon.copy() for polygon in frame])
    region("met4", [polygon.copy() for polygon in frame])
    for side in (-1, 1):
        ring = [(COLUMNS, r) for r in range(-1, ROWS + 1)] + [(k, r) for k in range(COLUMNS) for r in (-1, ROWS)]
        for k, r in ring:
            x, y = slot(side, k, r)
            mim(x, y)
            # short the plates in the gap beside each unit
            gx = x + (11 if side > 0 else -1)
            if k < COLUMNS:
                rect("via3", gx - 0.1, y + 4.9, gx + 0.1, y + 5.1)
    return exits


# Reset switches and pseudo-resistors
# Both sides are mirror images, so each island sees the same switch gate
# wiring. From the field down: island bus, reference bus, the switch and
# pseudo-resistor rows, then the swg, vdd and vpr buses that cross the axis.

Y_ISLAND, Y_REF = -13.5, -14.3
Y_ROWS = -15.2
Y_SWG, Y_VDD, Y_VPR, Y_VMID = -21.5, -22.3, -23.1, -24.1

# inner ends of the two pseudo-resistor diffusions, from the axis
U_PR1, U_PR2 = 14.1, 17.5


def side_cells(side, exits):
    def at(u):
        return side * u

    # field exits down to the buses
    xe, ye = exits["x", side]
    vline("met2", xe, Y_ISLAND - 0.25, ye, 0.5)
    xr, yr = exits["ref", side]
    vline("met2", xr, Y_REF - 0.25, yr, 0.5)
    xi, yi = exits["in", side]
    hline("met2", yi, xi, at(97.5), 0.5)

    hline("met2", Y_ISLAND, at(X_LINE - 0.25), at(U_PR1 + 0.34), 0.5)
    hline("met2", Y_REF, at(7.6), at(-X_VMID + 0.25), 0.5)
    if side < 0:
        via23(X_VMID, Y_REF)
    via23(at(X_LINE), Y_ISLAND)

    # switch fingers around one shared island diffusion
    length = 3 * SD + 2 * 0.15
    start = 9.0 if side > 0 else -9.0 - length
    # The electrode switch (left, xp) is a little narrower than the feedback switch (right,
    # xn), to balance the charge that the gate ramp leaves on the two islands.
    width = 2.3 if side < 0 else 2.5
    switch = mos(start, Y_ROWS - width, width, 0.15, ["ref", "x", "ref"], ["swg", "swg"], pfet=True, heads="bottom")
    sd_drops(switch, {"x": Y_ISLAND, "ref": Y_REF})
    gate_drops(switch, {"swg": Y_SWG})
    tap_u = 11.3
    tap(at(tap_u), Y_ROWS - 5, at(tap_u + 0.41), Y_ROWS, True)
    drop(at(tap_u + 0.205), Y_ROWS, Y_REF)
    rect("nwell", at(8.82), Y_ROWS - 5.18, at(tap_u + 0.41 + 0.18), Y_ROWS + 0.18)

    # pseudo-resistors, each in its own well
    # Both wells go to the side's reference, the inner one from a tap at its inner end
    # and the outer one from a tap at its outer end. On the electrode side the reference
    # is vmid, reached by its own bus below the rows.
    length = 2 * SD + 1.0
    rows = []
    for u, nets in ((U_PR1, ["x", "mid"]), (U_PR2, ["mid", "ref"])):
        x0 = u if side > 0 else -u - length
        row = mos(x0, Y_ROWS - 0.42, 0.42, 1.0, nets if side > 0 else nets[::-1], ["vpr"], pfet=True,
                  heads="bottom", bar=True)
        sd_drops(row, {"x": Y_ISLAND, "ref": Y_REF}, edge=Y_ROWS - 0.21)
        gate_drops(row, {"vpr": Y_VPR})
        rows.append({net: x for x, net in row.sd})
    inner, outer = rows
    rect("met1", min(inner["mid"], outer["mid"]) - 0.16, Y_ROWS - 0.42, max(inner["mid"], outer["mid"]) + 0.16, Y_ROWS)
    label("li", "midp" if side < 0 else "midn", inner["mid"], Y_ROWS - 0.21)

    tap(at(U_PR1 - 0.68), Y_ROWS - 0.42, at(U_PR1 - 0.27), Y_ROWS, True)
    drop(at(U_PR1 - 0.475), Y_ROWS - 0.21, Y_VMID if side < 0 else Y_REF)
    rect("nwell", at(U_PR1 - 0.86), Y_ROWS - 0.6, at(U_PR1 + length + 0.18), Y_ROWS + 0.3)

    tap(at(U_PR2 + length + 0.27), Y_ROWS - 0.42, at(U_PR2 + length + 0.68), Y_ROWS, True)
    rect("met1", outer["ref"] - 0.16 * side, Y_ROWS - 0.42, at(U_PR2 + length + 0.68), Y_ROWS)
    rect("nwell", at(U_PR2 - 0.18), Y_ROWS - 0.6, at(U_PR2 + length + 0.86), Y_ROWS + 0.3)


def reset_buses():
    hline("met2", Y_SWG, -11.2, 11.2, 0.5)
    hline("met2", Y_VDD, -X_VDD - 0.3, X_VDD + 0.3, 0.5)
    hline("met2", Y_VPR, -U_PR2 - 1.3, U_PR2 + 1.3, 0.5)
    for side in (-1, 1):
        via23(side * X_VDD, Y_VDD)
    label("met2", "vpr", -U_PR2 - 1.1, Y_VPR)

    # vmid for the electrode side's inner pseudo-resistor well
    hline("met2", Y_VMID, X_VMID - 0.25, -U_PR1 + 0.475 + 0.25, 0.5)
    via23(X_VMID, Y_VMID)


# Input pair
# 2 x 2000 um in units of two 12.5 um fingers that share a drain. Each of
# the four rows runs ABBA (odd rows BAAB) over 40 units, with a dummy gate
# tied to cs at both ends, so both sides share one centroid. A is XM1 (gate
# xn, drain d1), B is XM2 (gate xp, drain d2). The well is cs.
# Odd rows swap which gate bus lies next to the diffusion, so the two
# islands see the same bus surroundings, and a cs line under the swg line
# keeps swg off the gate buses.

PAIR_ROWS, PAIR_UNITS, FINGER = 4, 40, 12.5
PAIR_TOP, PAIR_PITCH = -40.5, 18.8


def pair():
    length = (2 * PAIR_UNITS + 3) * SD + (2 * PAIR_UNITS + 2) * 1.0
    x0 = -length / 2
    bottom = PAIR_TOP - PAIR_PITCH * (PAIR_ROWS - 1)
    for row_index in range(PAIR_ROWS):
        y0 = PAIR_TOP - PAIR_PITCH * row_index
        order = "ABBA" if row_index % 2 == 0 else "BAAB"
        nets, gates = ["cs", "cs"], ["cs"]
        for unit in range(PAIR_UNITS):
            kind = order[unit % 4]
            drain, gate = ("d1", "xn") if kind == "A" else ("d2", "xp")
            nets += [drain, "cs"]
            gates += [gate, gate]
        nets.append("cs")
        gates.append("cs")
        row = mos(x0, y0, FINGER, 1.0, nets, gates, pfet=True, lvt=True)
        inner, outer = ("xn", "xp") if row_index % 2 == 0 else ("xp", "xn")
        buses = {"cs": y0 - 0.9, "d1": y0 - 1.7, "d2": y0 - 2.5, inner: y0 + FINGER + 1.2, outer: y0 + FINGER + 2.0}
        sd_drops(row, buses)
        gate_drops(row, buses)
        for net, y in buses.items():
            hline("met2", y, x0, x0 + length, 0.5)

        # dummy gates to the outer source through li
        for (sx, _), (gx0, gx1, _) in ((row.sd[0], row.gates[0]), (row.sd[-1], row.gates[-1])):
            rect("li", sx - 0.085, y0 + FINGER, sx + 0.085, y0 + FINGER + 0.55)
            rect("li", min(sx - 0.085, gx0), y0 + FINGER + 0.22, max(sx + 0.085, gx1), y0 + FINGER + 0.55)

        # well tie below the row
        tap(x0, y0 - 3.5, x0 + length, y0 - 3.1, True)
        for side in (-1, 1):
            via12(side * X_CS, y0 - 3.3)
            via23(side * X_CS, y0 - 3.3)
            via23(side * X_CS, buses["cs"])
            via23(side * X_LINE, buses["xp" if side < 0 else "xn"])
            via23(side * X_D, buses["d1" if side < 0 else "d2"])
    # cs shield between the top row's gate buses and the reset buses
    shield = PAIR_TOP + FINGER + 2.8
    tap(x0, shield - 0.2, x0 + length, shield + 0.2, True)
    hline("met2", shield, x0, x0 + length, 0.5)
    for side in (-1, 1):
        via12(side * X_CS, shield)
        via23(side * X_CS, shield)

    # cs under the swg line on the axis, so that it does not reach the gate buses,
    # and on down over the tail, so that it does not reach the tail's vtf gates
    vline("met3", 0.0, TAIL_TOP - 21.7, shield + 0.25, 2.0)
    rect("met3", -5.0, TAIL_TOP - 21.7, 5.0, TAIL_TOP + 1.2)
    for row_index in range(PAIR_ROWS):
        via23(0.0, PAIR_TOP - PAIR_PITCH * row_index - 0.9)
    via23(0.0, shield)
    rect("nwell", x0 - 0.6, bottom - 3.7, x0 + length + 0.6, shield + 0.45)
    return x0, x0 + length, bottom


# Tail
# Sixteen 20/4 lvt fingers between vdd and cs, gates on vtf, with the
# diode XTD at the right end in the same vdd well.

TAIL_TOP = PAIR_TOP - PAIR_PITCH * (PAIR_ROWS - 1) - 7.3


def tail():
    tap(-41.0, TAIL_TOP + 1.6, 41.0, TAIL_TOP + 2.0, True)
    hline("met2", TAIL_TOP + 1.8, -41.0, 41.0, 0.4)
    y_cs = TAIL_TOP + 0.8
    length = 17 * SD + 16 * 4.0
    nets = ["vdd" if i % 2 == 0 else "cs" for i in range(17)]
    tail_row = mos(-length / 2, TAIL_TOP - 20, 20, 4.0, nets, ["vtf"] * 16, pfet=True, heads="bottom", bar=True, lvt=True)
    for x, net in tail_row.sd:
        drop(x, TAIL_TOP, y_cs if net == "cs" else TAIL_TOP + 1.8)
    hline("met2", y_cs, -length / 2, length / 2, 0.5)
    for side in (-1, 1):
        via23(side * X_CS, y_cs)
    via23(0.0, y_cs)

    diode = mos(length / 2 + 0.27, TAIL_TOP - 20, 20, 4.0, ["vdd", "vtail"], ["vtail"], pfet=True, heads="bottom", bar=True, lvt=True)
    drop(diode.sd[0][0], TAIL_TOP, TAIL_TOP + 1.8)
    rect("psdm", length / 2, TAIL_TOP - 20.125, diode.x0, TAIL_TOP + 0.125)
    x_tail = diode.sd[1][0]
    rect("met1", diode.gates[0][0], TAIL_TOP - 20.53, x_tail + 0.16, TAIL_TOP - 20.24)
    rect("met1", x_tail - 0.16, TAIL_TOP - 20.53, x_tail + 0.16, TAIL_TOP - 20)

    bottom = TAIL_TOP - 21.1
    tap(-41.0, bottom - 0.4, 41.0, bottom, True)
    rect("nwell", -41.2, bottom - 0.6, 41.2, TAIL_TOP + 2.2)
    return tail_row, diode, bottom - 0.6


# Mirror load
# XM3A-C and XM4A-C, three 60/20 devices in series per side, as eight
# strips of 7.5 um. Each strip holds one chain per side, the chain order
# swapped strip to strip (LR RL RL LR), so both sides share a centroid.
# Strips come in pairs around their seven buses, gates (d1) on poly bars at
# the outer edges. The lower strip of a pair sits 1 um right of the upper
# one, so that their straps to the shared buses never meet.

LOAD_NETS = ["d1", "n3a", "n3b", "vss", "n4b", "n4a", "d2"]
LOAD_X = {"d1": -20.0, "d2": 20.0, "n3a": -50.0, "n3b": -42.0, "n4b": 42.0, "n4a": 50.0, "vss": -30.0}
LOAD_W = 7.5


def loads(top_y):
    length = 7 * SD + 6 * 20.0
    x0 = -length / 2
    taps = []
    y = top_y
    for pair_index, order in enumerate("LRRL"):
        taps.append(y + 1.2)
        first = LOAD_NETS if order == "L" else LOAD_NETS[::-1]
        upper = mos(x0 - 0.5, y - LOAD_W, LOAD_W, 20.0, first, ["d1"] * 6, pfet=False, heads="top", bar=True)
        buses = {net: y - LOAD_W - 0.9 - 0.8 * i for i, net in enumerate(LOAD_NETS)}
        lower_top = y - LOAD_W - 0.9 - 0.8 * 6 - 0.9
        lower = mos(x0 + 0.5, lower_top - LOAD_W, LOAD_W, 20.0, first[::-1], ["d1"] * 6, pfet=False, heads="bottom", bar=True)
        sd_drops(upper, buses)
        sd_drops(lower, buses)
        for net, bus_y in buses.items():
            hline("met2", bus_y, x0 - 0.5, x0 + length + 0.5, 0.5)
            via23(LOAD_X[net], bus_y)
            if net == "vss":
                via23(-LOAD_X[net], bus_y)
            if net == "d2":
                via23(X_D2_LEFT, bus_y)
        for row in (upper, lower):
            via12(-X_D, row.head)
            via23(-X_D, row.head)
        y = lower_top - LOAD_W - 2.4
    taps.append(y + 1.2)
    for tap_y in taps:
        tap(x0 - 1.0, tap_y - 0.2, x0 + length + 1.0, tap_y + 0.2, False)
        for side in (-1, 1):
            via12(side * 30.0, tap_y, 0.32)
            via23(side * 30.0, tap_y)
        tie_rail(tap_y, x0 - 1.0, x0 + length + 1.0, X_VSS)
    for net, x in LOAD_X.items():
        vline("met3", x, taps[-1] - 0.25, taps[0] + 0.25, 0.6)
    vline("met3", 30.0, taps[-1] - 0.25, taps[0] + 0.25, 0.6)
    return taps[-1] - 0.2, taps[0]




def tail_filter(tail_row, diode):
    """Bias filter of the tail gate, in its own well on vtail, beside the diode."""
    y_vtail, y_vtf = TAIL_TOP + 0.8, TAIL_TOP - 0.2
    top = TAIL_TOP - 1.0
    row = mos(43.0, top - 0.42, 0.42, [1.0, 0.15], ["vtail", "vtf", "vtail"], ["vtail", "run"], pfet=True, heads="bottom")
    for x, net in row.sd:
        drop(x, top - 0.21, y_vtail if net == "vtail" else y_vtf)
    tap(45.6, top - 0.42, 46.01, top, True)
    drop(45.805, top - 0.21, y_vtail)
    rect("nwell", 42.82, top - 0.66, 46.19, top + 0.18)
    # XR's gate on its source, XS's gate out to run
    sx = row.sd[0][0]
    gx0, gx1, _ = row.gates[0]
    rect("met1", sx - 0.16, top - 0.42 - 0.53, gx1, top - 0.42 - 0.24)
    rect("met1", sx - 0.16, top - 0.42 - 0.53, sx + 0.16, top - 0.21)
    px0, py0, px1, py1, _ = row.pads[1]
    hline("met1", (py0 + py1) / 2, px0, X_RUN + 0.16, 0.29)
    via12(X_RUN, (py0 + py1) / 2)
    via23(X_RUN, (py0 + py1) / 2)

    # diode drain up to the vtail bus
    drop(diode.sd[1][0], TAIL_TOP, y_vtail)
    hline("met2", y_vtail, diode.sd[1][0] - 0.25, X_VTAIL + 0.3, 0.5)
    hline("met2", y_vtf, row.sd[1][0] - 0.25, X_VTF + 0.3, 0.5)
    via23(X_VTAIL, y_vtail)
    via23(X_VTF, y_vtf)

    # tail gate bar out to the vtf line
    bar_y = tail_row.head
    via12(tail_row.gates[-1][1] - 0.3, bar_y)
    hline("met2", bar_y, tail_row.gates[-1][1] - 0.5, X_VTF + 0.3, 0.4)
    via23(X_VTF, bar_y)

    # vdd bus out to the trunks
    hline("met2", TAIL_TOP + 1.8, -X_VDD - 0.3, X_VDD + 0.3, 0.4)
    for side in (-1, 1):
        via23(side * X_VDD, TAIL_TOP + 1.8)


def tie_rail(y, x0, x1, x_trunk):
    """A tap strip from x0 to x1 carried out on met2 to the trunks on both sides."""
    for end, side in ((x0 + 0.3, -1), (x1 - 0.3, 1)):
        via12(end, y)
        hline("met2", y, min(end, side * x_trunk) - 0.25, max(end, side * x_trunk) + 0.25, 0.5)
        via23(side * x_trunk, y)


# Second stage and bias
# XM6 (two 10/20 fingers) and the XTN/XGN pair share one substrate band;
# XM7, XGD and the second bias filter share the vdd band below it.

def output_band(top_y):
    diff_top = top_y
    xm6 = mos(-43.5, diff_top - 10, 10, 20.0, ["vss", "pre", "vss"], ["d2", "d2"], pfet=False, heads="top", bar=True)
    sd_drops(xm6, {"vss": diff_top - 10.9, "pre": diff_top - 11.7})
    hline("met2", diff_top - 10.9, xm6.x0, xm6.x1, 0.5)
    hline("met2", diff_top - 11.7, xm6.x0, xm6.x1, 0.5)
    via12(X_D2_LEFT, xm6.head)
    via23(X_D2_LEFT, xm6.head)
    via23(-30.0, diff_top - 10.9)
    via23(X_PRE, diff_top - 11.7)

    bias = mos(2.4, diff_top - 7, 7, 20.0, ["vtail", "vss", "vgd"], ["vbn", "vbn"], pfet=False, heads="top", bar=True)
    buses = {"vtail": diff_top - 7.9, "vss": diff_top - 8.7, "vgd": diff_top - 9.5}
    sd_drops(bias, buses)
    for net, y in buses.items():
        hline("met2", y, bias.x0, bias.x1 if net != "vtail" else X_VTAIL + 0.3, 0.5)
    via23(30.0, buses["vss"])
    via23(X_VTAIL, buses["vtail"])
    via23(X_VGD, buses["vgd"])
    label("met1", "vbn", (bias.gates[0][0] + bias.gates[0][1]) / 2, bias.head)

    rail = diff_top - 12.6
    tap(-44.0, rail - 0.2, 44.0, rail + 0.2, False)
    tie_rail(rail, -44.0, 44.0, X_VSS)
    for side in (-1, 1):
        via12(side * 30.0, rail)
        via23(side * 30.0, rail)
    return {"bottom": rail - 0.2, "rail": rail, "xm6": xm6.head, "pre": diff_top - 11.7,
            "vtail": buses["vtail"], "vgd": buses["vgd"]}


def vdd_band(top_y):
    ties = top_y - 0.4
    tap(-41.0, ties - 0.2, 8.0, ties + 0.2, True)
    tie_rail(ties, -41.0, 8.0, X_VDD)
    y_pre = ties - 0.8
    diff_top = ties - 1.5
    nets = ["vdd" if i % 2 == 0 else "pre" for i in range(9)]
    xm7 = mos(-40.0, diff_top - 4, 4, 4.0, nets, ["vbpf"] * 8, pfet=True, heads="bottom", bar=True, lvt=True)
    for x, net in xm7.sd:
        drop(x, diff_top, ties if net == "vdd" else y_pre)
    hline("met2", y_pre, xm7.x0, xm7.x1, 0.4)
    via23(X_PRE, y_pre)

    xgd = mos(2.4, diff_top - 4, 4, 4.0, ["vdd", "vgd"], ["vgd"], pfet=True, heads="bottom", bar=True, lvt=True)
    drop(xgd.sd[0][0], diff_top, ties)
    x_vgd = xgd.sd[1][0]
    rect("met1", xgd.gates[0][0], diff_top - 4.53, x_vgd + 0.16, diff_top - 4.24)
    rect("met1", x_vgd - 0.16, diff_top - 4.53, x_vgd + 0.16, diff_top)
    drop(x_vgd, diff_top, y_pre)
    hline("met2", y_pre, x_vgd - 0.25, 13.1, 0.4)
    via23(X_VGD, y_pre)

    # second bias filter, well on vgd
    fg_top = diff_top - 1.0
    row = mos(10.0, fg_top - 0.42, 0.42, [1.0, 0.15], ["vgd", "vbpf", "vgd"], ["vgd", "run"], pfet=True, heads="bottom")
    y_vbpf = y_pre - 0.8
    for x, net in row.sd:
        drop(x, fg_top - 0.21, y_pre if net == "vgd" else y_vbpf)
    tap(12.6, fg_top - 0.42, 13.01, fg_top, True)
    drop(12.805, fg_top - 0.21, y_pre)
    rect("nwell", 9.82, fg_top - 0.66, 13.19, fg_top + 0.18)
    sx = row.sd[0][0]
    gx0, gx1, _ = row.gates[0]
    rect("met1", sx - 0.16, fg_top - 0.42 - 0.53, gx1, fg_top - 0.42 - 0.24)
    rect("met1", sx - 0.16, fg_top - 0.42 - 0.53, sx + 0.16, fg_top - 0.21)
    px0, py0, px1, py1, _ = row.pads[1]
    run_y = (py0 + py1) / 2
    via12((px0 + px1) / 2, run_y)
    hline("met2", run_y, (px0 + px1) / 2 - 0.16, X_RUN + 0.3, 0.32)
    via23(X_RUN, run_y)
    hline("met2", y_vbpf, row.sd[1][0] - 0.25, X_VBPF + 0.3, 0.4)
    via23(X_VBPF, y_vbpf)

    # XM7 gate bar out to the vbpf line
    bar_y = xm7.head
    via12(xm7.gates[-1][1] - 0.3, bar_y)
    hline("met2", bar_y, xm7.gates[-1][1] - 0.5, X_VBPF + 0.3, 0.4)
    via23(X_VBPF, bar_y)

    bottom_ties = diff_top - 5.2
    tap(-41.0, bottom_ties - 0.2, 8.0, bottom_ties + 0.2, True)
    tie_rail(bottom_ties, -41.0, 8.0, X_VDD)
    rect("nwell", -41.3, bottom_ties - 0.4, 8.3, ties + 0.4)

    # vdd under the swg line on the axis, over the vbpf bar
    for y in (ties, bottom_ties):
        via12(0.0, y)
        via23(0.0, y)
    rect("met3", -5.0, bottom_ties - 0.25, 5.0, ties + 0.25)
    return {"bottom": bottom_ties, "pre": y_pre, "vbpf": y_vbpf, "bar": bar_y}


# Release circuit and logic
# Small devices in three met2 bundles: pfet sources and drains on top, all
# gates in the middle, nfet sources and drains below. A met3 spine joins a
# net's buses across the bundles; swg joins them on the axis in met4. Each
# column holds one pfet row, one nfet row or an inverter pair, so that
# gate straps of different nets never share a column.

SIZES = {
    "XIR1P": (0.84, 0.15), "XIR1N": (0.42, 0.15), "XIR2P": (0.84, 0.15), "XIR2N": (0.42, 0.15),
    "XIR3P": (0.84, 0.15), "XIR3N": (0.42, 0.15), "XIDP": (0.84, 0.15), "XIDN": (0.42, 0.15),
    "XGPD": (1.0, 0.5), "XGSN": (1.0, 0.5), "XRRA1": (4.5, 0.15), "XRRA2": (4.5, 0.15),
    "XRRB1": (4.5, 0.15), "XRRB2": (4.5, 0.15), "XRE": (1.0, 0.15), "XRN": (2.0, 2.0), "XRM": (2.0, 2.0),
    "XRPD": (2.0, 2.0), "XRPM1": (2.0, 2.0), "XRPM2": (2.0, 2.0), "XRPM3": (2.0, 2.0), "XRPE": (1.0, 0.15),
}

PFETS = ["XIR1P", "XIR2P", "XIR3P", "XIDP", "XGSN", "XRRA1", "XRRA2", "XRRB1", "XRRB2", "XRPD", "XRPM1",
         "XRPM2", "XRPM3", "XRPE"]
TOP_NETS = ["vmid", "rp", "ch", "pd", "swg", "doneb", "runb", "run", "rst"]
GATE_NETS = ["swg", "rstb", "rst", "run", "done", "doneb", "pd", "runb", "rd"]
LOW_NETS = ["rst", "run", "runb", "doneb", "swg", "rp", "rd", "pd"]
SPINE = {"rst": -47.0, "run": -46.0, "runb": -45.0, "doneb": -44.0, "pd": -43.0, "rd": -42.0, "rp": -41.0}
BUNDLE_LEFT, BUNDLE_RIGHT = -80.0, -40.5


def shared(*names):
    """Width and gate lengths of devices drawn on one diffusion, which must share W."""
    widths = {SIZES[name][0] for name in names}
    assert len(widths) == 1, f"{names} need one width to share a diffusion"
    return widths.pop(), [SIZES[name][1] for name in names]


def release_band(top_y):
    upper = {net: top_y - 1.0 - 0.8 * i for i, net in enumerate(TOP_NETS)}
    y_p = upper[TOP_NETS[-1]] - 1.0
    replica_w, replica_l = shared("XRRA1", "XRRB1", "XRRB2", "XRRA2")
    tallest = max(SIZES[name][0] for name in PFETS)
    middle = {net: y_p - tallest - 1.23 - 0.8 * i for i, net in enumerate(GATE_NETS)}
    y_n = middle[GATE_NETS[-1]] - 1.0
    lowest = max(SIZES[name][0] for name in SIZES if name not in PFETS)
    lower = {net: y_n - lowest - 0.9 - 0.8 * i for i, net in enumerate(LOW_NETS)}
    rail = lower[LOW_NETS[-1]] - 1.0

    # replica stack in its own well on vmid
    replica = mos(-79.0, y_p - replica_w, replica_w, replica_l, ["vmid", "rs", "rp", "rs", "vmid"], ["swg"] * 4,
                  pfet=True, heads="bottom", bar=True)
    sd_drops(replica, upper)
    gate_drops(replica, middle)
    inner = [x for x, net in replica.sd if net == "rs"]
    for x in inner:
        via12(x, y_p - replica_w / 2)
    hline("met2", y_p - replica_w / 2, inner[0], inner[-1], 0.5)
    tap(-80.2, y_p - replica_w, -79.79, y_p, True)
    drop(-79.995, y_p, upper["vmid"])
    rect("nwell", -80.38, y_p - replica_w - 0.18, replica.x1 + 0.18, y_p + 0.18)

    # columns left to right: (pfet row, nfet row), each (nets, gates, devices, bar)
    columns = [
        ((["rst", "vdd", "run"], ["rstb", "rst"], ("XIR1P", "XIR2P"), False),
         (["rst", "vss", "run"], ["rstb", "rst"], ("XIR1N", "XIR2N"), False)),
        ((["runb", "vdd", "doneb"], ["run", "done"], ("XIR3P", "XIDP"), False),
         (["runb", "vss", "doneb"], ["run", "done"], ("XIR3N", "XIDN"), False)),
        ((["vdd", "swg"], ["doneb"], ("XGSN",), False),
         (["swg", "vss"], ["rst"], ("XGPD",), False)),
        ((["ch", "swg"], ["runb"], ("XRPE",), False),
         (["rp", "rd"], ["run"], ("XRE",), False)),
        ((["pd", "vdd", "ch", "vdd", "ch"], ["pd"] * 4, ("XRPD", "XRPM1", "XRPM2", "XRPM3"), True),
         (["rd", "vss", "pd"], ["rd", "rd"], ("XRN", "XRM"), True)),
    ]
    x = -74.5
    first_p = last_p = None
    for pfet_row, nfet_row in columns:
        right = x
        for spec, pfet in ((pfet_row, True), (nfet_row, False)):
            if spec is None:
                continue
            nets, gates, names, bar = spec
            w, lengths = shared(*names)
            if pfet:
                row = mos(x, y_p - w, w, lengths, nets, gates, pfet=True, heads="bottom", bar=bar)
                sd_drops(row, dict(upper, vdd=top_y), edge=y_p)
                first_p = x if first_p is None else first_p
                last_p = row.x1
            else:
                # Gate drops of a column's two rows must not meet where their gate nets differ.
                shift = 1.18 if pfet_row and set(pfet_row[1]) != set(gates) else 0.0
                row = mos(x + shift, y_n - w, w, lengths, nets, gates, pfet=False, bar=bar)
                sd_drops(row, dict(lower, vss=rail), edge=row.y0)
            gate_drops(row, middle)
            right = max(right, row.x1)
        x = right + 1.5
    assert x < min(SPINE.values()) - 1.0, "the release devices run into the spine"
    tap(first_p, top_y - 0.2, last_p, top_y + 0.2, True)
    via12(last_p - 0.5, top_y)
    rect("nwell", first_p - 0.18, y_p - tallest - 0.18, last_p + 0.18, top_y + 0.4)
    tap(BUNDLE_LEFT, rail - 0.2, BUNDLE_RIGHT, rail + 0.2, False)
    tie_rail(rail, BUNDLE_LEFT, BUNDLE_RIGHT, X_VSS)

    # bundles and spine
    for buses in (upper, middle, lower):
        for net, y in buses.items():
            ends = {"swg": 0.25, "run": X_RUN_FIELD + 0.3, "rst": X_RST + 0.3} if buses is upper else {"swg": 0.25}
            right = ends.get(net, BUNDLE_RIGHT)
            hline("met2", y, BUNDLE_LEFT, right, 0.5)
            if net in SPINE:
                via23(SPINE[net], y)
            if net == "swg":
                via23(0.0, y)
                via34(0.0, y)
    for net, spine_x in SPINE.items():
        ys = [buses[net] for buses in (upper, middle, lower) if net in buses]
        vline("met3", spine_x, min(ys) - 0.25, max(ys) + 0.25, 0.4)
    via23(X_RUN, upper["run"])
    via23(X_RUN_FIELD, upper["run"])
    via23(X_RST, upper["rst"])
    via23(X_VMID, upper["vmid"])
    label("met2", "rstb", BUNDLE_LEFT + 0.3, middle["rstb"])
    label("met2", "done", BUNDLE_LEFT + 0.3, middle["done"])
    return upper, middle, lower, rail


# Feedback and filter capacitors
# A second field on the same pitch, 14 x 8 slots and a part row below: Cc on
# the right under the d2 line, then the two filter capacitors, which share
# their vdd plate, and the ramp's timing capacitor in the left column behind a
# met4 vss shield. The reset capacitor fills six rows under the field and two
# slots of the part row, its met4 joined to Cc's, and its switch sits in the
# part row's last slot. The filter nodes hold every charge for seconds and set
# the OTA's currents: 4.5 fF from swg to vtf, with the timing column beside the
# tail filter, moved the trimmed output by +82 mV at tt. swg therefore leaves
# the field on the far left, up to the release band, and crosses no filter line.

FIELD2_COLUMNS, FIELD2_ROWS = 14, 8
RESET_ROWS = range(-7, -1)


def slot2(c, r, base):
    return -FIELD2_COLUMNS * PITCH / 2 + c * PITCH + 1, base + r * PITCH + 1


def cap_group(slots, base, plate=True, top_net_straps=True):
    for c, r in slots:
        x, y = slot2(c, r, base)
        mim(x, y)
        if plate:
            rect("met3", x - 0.3, y - 0.3, x + 10.3, y + 10.3)
        if (c + 1, r) in slots:
            if plate:
                rect("met3", x + 10, y - 0.3, x + 12, y + 10.3)
            if top_net_straps:
                hline("met4", y + 5, x + 10, x + 12, 1.0)
        if (c, r + 1) in slots:
            if plate:
                rect("met3", x - 0.3, y + 10, x + 10.3, y + 12)
            if top_net_straps:
                vline("met4", x + 5, y + 10, y + 12, 1.0)


def filter_field(base, y_run, y_rst):
    cc = [(c, r) for c in range(7, 14) for r in range(8)] + [(c, -1) for c in range(7, 11)]
    ft = [(c, -1) for c in (5, 6)] + [(c, r) for c in (6, 5) for r in range(8)] + [(4, r) for r in range(6)]
    fg = [(4, 6), (4, 7)] + [(c, r) for c in (3, 2) for r in range(8)] + [(1, r) for r in range(6)]
    timing = [(0, r) for r in range(8)]
    # The shield's via stack at y_low leaves no room for the first two slots of row -2.
    reset = [(c, r) for c in range(FIELD2_COLUMNS) for r in RESET_ROWS if (c, r) not in ((0, -2), (1, -2))]
    reset += [(11, -1), (12, -1)]
    cap_group(cc, base)
    cap_group(reset, base)
    for c in range(7, 11):
        x, y = slot2(c, -2, base)
        vline("met4", x + 5, y + 10, y + 12, 1.0)
    cap_group(ft, base, plate=False)
    cap_group(fg, base, plate=False)
    cap_group(timing, base)
    # one vdd plate under both filter groups
    for c, r in ft + fg:
        x, y = slot2(c, r, base)
        rect("met3", x - 0.3, y - 0.3, x + 10.3, y + 10.3)
        for dc, dr in ((1, 0), (0, 1)):
            if (c + dc, r + dr) in ft + fg:
                rect("met3", x + (10 if dc else -0.3), y + (10 if dr else -0.3), x + (12 if dc else 10.3), y + (12 if dr else 10.3))

    # timing capacitor column, bottom plate out on met2 to vss below the field
    x, y = slot2(0, 0, base)
    rect("met3", x - 0.3, y - 0.55, x + 10.3, y)
    rect("via2", x + 4.9, y - 0.4, x + 5.1, y - 0.2)
    y_low = slot2(0, -1, base)[1] - 1.0
    vline("met2", x + 5, y_low - 0.25, y - 0.05, 0.5)
    x_shield = x + 11.0
    hline("met2", y_low, -X_VSS - 0.25, x_shield + 0.25, 0.5)
    via23(-X_VSS, y_low)

    # vss shield in the gap between the timing column and the filter field
    vline("met4", x_shield, y_low - 0.25, slot2(0, 7, base)[1] + 10.5, 0.6)
    via23(x_shield, y_low)
    via34(x_shield, y_low)

    # vdd plate to the left trunk, on met2 under the timing column from a row gap
    x, y = slot2(1, 2, base)
    via23(x + 0.5, y + 11.0)
    hline("met2", y + 11.0, -X_VDD - 0.25, x + 0.75, 0.5)
    via23(-X_VDD, y + 11.0)
    reset_switch(base, y_run, y_rst, base + FIELD2_ROWS * PITCH + 1.5)
    return {"d2": slot2(8, 7, base), "swg": slot2(0, 7, base), "vtf": slot2(5, 7, base),
            "vbpf": slot2(2, 7, base), "nz": slot2(8, 7, base)}


def reset_switch(base, y_run, y_rst, y_top):
    """XSCRA and XSCRB between the nz plate above and the ccr plate below, with the dummies."""
    y0 = base - 8.0
    switch = mos(75.0, y0, 4.0, 0.15, ["nz", "nz", "ccr", "nz"], ["run", "rst", "rst"], pfet=False, heads="top")
    dummy = mos(77.6, y0, 4.0, 0.15, ["ccr", "ccr"], ["run"], pfet=False, heads="top")
    nz = [x for x, net in switch.sd if net == "nz"]
    ccr = [x for x, net in switch.sd + dummy.sd if net == "ccr"]

    # nz stripes up to Cc's plate in row 0
    y_nz = y0 + 3.0
    for x in nz:
        via12(x, y_nz)
    x_nz = nz[0] - 1.7
    hline("met2", y_nz, x_nz - 0.25, nz[-1] + 0.16, 0.5)
    via23(x_nz, y_nz)
    vline("met3", x_nz, y_nz - 0.25, slot2(13, 0, base)[1] + 0.3, 0.6)

    # ccr stripes down to the reset capacitor's plate in row -2
    y_ccr = y0 + 0.8
    for x in ccr:
        via12(x, y_ccr)
    hline("met2", y_ccr, ccr[0] - 0.16, ccr[-1] + 0.16, 0.32)
    y_drop = y0 - 1.0
    vline("met2", ccr[0], y_drop - 0.25, y_ccr, 0.32)
    via23(ccr[0], y_drop)
    vline("met3", ccr[0], slot2(13, -2, base)[1] + 9.9, y_drop + 0.25, 0.6)

    # rst gates joined, out to the rst line
    rst = [pad for pad in switch.pads if pad[4] == "rst"]
    y_gate = (rst[0][1] + rst[0][3]) / 2
    rect("met1", rst[0][0], rst[0][1], rst[-1][2], rst[0][3])
    x_gate = (rst[0][0] + rst[-1][2]) / 2
    via12(x_gate, y_gate)
    hline("met2", y_gate, x_gate - 0.16, X_RST + 0.25, 0.32)
    via23(X_RST, y_gate)
    vline("met3", X_RST, y_gate - 0.25, y_rst + 0.25, 0.6)

    # run gates up to a met2 line above them, out to the run line
    y_run_low = y_gate + 1.0
    runs = [pad for pad in switch.pads + dummy.pads if pad[4] == "run"]
    for px0, py0, px1, py1, _ in runs:
        rect("met1", px0, py0, px1, y_run_low + 0.16)
        via12((px0 + px1) / 2, y_run_low)
    hline("met2", y_run_low, (runs[0][0] + runs[0][2]) / 2 - 0.16, X_RUN_FIELD + 0.25, 0.32)
    via23(X_RUN_FIELD, y_run_low)
    vline("met3", X_RUN_FIELD, y_run_low - 0.25, y_run + 0.25, 0.6)

    # substrate tie to the vss trunk
    tap(dummy.x1 + 0.5, y0, dummy.x1 + 0.9, y0 + 4.0, False)
    y_tie = y0 + 2.0
    via12(dummy.x1 + 0.7, y_tie)
    hline("met2", y_tie, dummy.x1 + 0.45, X_VSS + 0.25, 0.5)
    via23(X_VSS, y_tie)

    # The run and rst lines pass Cc's nz plates along the whole field. A vss line between
    # keeps their edges, which the dummies balance only at the devices, off nz.
    via23(X_FIELD_SHIELD, y_tie)
    vline("met3", X_FIELD_SHIELD, y_tie - 0.25, y_top, 0.6)


def main(path):
    exits = input_field()
    for side in (-1, 1):
        side_cells(side, exits)
    reset_buses()
    _, _, pair_bottom = pair()
    tail_row, diode, tail_bottom = tail()
    tail_filter(tail_row, diode)
    loads_top = tail_bottom - 1.6
    loads_bottom, loads_first = loads(loads_top)
    output = output_band(loads_bottom - 1.4)
    band = vdd_band(output["bottom"] - 0.7)
    upper, middle, lower, rail = release_band(band["bottom"])

    # nulling resistor, pre on the left, nz on the right
    y_res = rail - 4.0
    left, right = hipo(y_res, -32.0, 50.0, horizontal=True)
    y_mid = y_res + 0.175
    stack(X_PRE - 0.25, y_mid - 0.25, X_PRE + 0.25, y_mid + 0.25, "met1", "met3")
    hline("met1", y_mid, X_PRE, left[0] + 0.3, 0.3)
    x_nz = 24.0
    stack(x_nz - 0.25, y_mid - 0.25, x_nz + 0.25, y_mid + 0.25, "met1", "met3")
    hline("met1", y_mid, right[2] - 0.3, x_nz, 0.3)

    # filter field below; its top plates come in on met4 over the field edge
    field_top = y_res - 6.5
    base = field_top - FIELD2_ROWS * PITCH + 1
    spots = filter_field(base, upper["run"], upper["rst"])
    y_upper, y_lower = field_top + 4.2, field_top + 3.3
    y_via = field_top + 2.2
    x, y = spots["d2"]
    via34(X_D, y_via)
    vline("met4", X_D, y + 10, y_via + 0.25, 1.0)
    x, y = spots["swg"]
    via34(x + 5, y_via)
    vline("met4", x + 5, y + 10, y_via + 0.25, 1.0)
    vline("met3", x + 5, y_via - 0.25, lower["swg"] + 0.25, 0.6)
    via23(x + 5, lower["swg"])
    x, y = spots["vtf"]
    via34(X_VTF, y_lower)
    hline("met4", y_lower, x + 5 - 0.5, X_VTF + 0.25, 0.5)
    vline("met4", x + 5, y + 10, y_lower + 0.25, 1.0)
    x, y = spots["vbpf"]
    via34(X_VBPF, y_upper)
    hline("met4", y_upper, x + 5 - 0.5, X_VBPF + 0.25, 0.5)
    vline("met4", x + 5, y + 10, y_upper + 0.25, 1.0)
    x, y = spots["nz"]
    vline("met3", x_nz, y + 10.3, y_mid + 0.25, 0.6)

    # long lines between the bands
    lines = [
        (-X_LINE, pair_bottom + FINGER + 1.2, Y_ISLAND), (X_LINE, pair_bottom + FINGER + 1.2, Y_ISLAND),
        (-X_CS, TAIL_TOP + 0.8, PAIR_TOP + FINGER + 2.8), (X_CS, TAIL_TOP + 0.8, PAIR_TOP + FINGER + 2.8),
        (-X_D, loads_first, PAIR_TOP - 1.7), (X_D, y_via, PAIR_TOP - 2.5),
        (X_D2_LEFT, output["xm6"], loads_first),
        (-30.0, output["rail"], loads_bottom), (30.0, output["rail"], loads_bottom),
        (X_VTAIL, output["vtail"], TAIL_TOP + 0.8),
        (X_VTF, y_lower, TAIL_TOP - 0.2),
        (X_RUN, upper["run"], TAIL_TOP - 1.42 - 0.385),
        (X_VBPF, y_upper, band["vbpf"]),
        (X_VGD, band["pre"], output["vgd"]),
        (X_PRE, y_mid, output["pre"]),
        (X_VMID, upper["vmid"], Y_REF),
    ]
    for x, y0, y1 in lines:
        vline("met3", x, min(y0, y1) - 0.25, max(y0, y1) + 0.25, 0.6)
    vline("met4", 0.0, lower["swg"] - 0.25, Y_SWG + 0.25, 1.0)
    via23(0.0, Y_SWG)
    via34(0.0, Y_SWG)

    # supply trunks; vss also holds the dummy ring
    bottom = base - 1.0 + RESET_ROWS[0] * PITCH - 1.5
    for side in (-1, 1):
        vline("met3", side * X_VSS, bottom, -13.25, 1.0)
        vline("met3", side * X_VDD, bottom, Y_VDD + 0.25, 1.0)
        hline("met3", -13.5, side * 84.0, side * X_VSS, 0.6)
        vline("met3", side * 84.0, -13.8, -11.0, 0.6)

    # ports
    label("met3", "vdd", -X_VDD, -60.0)
    label("met3", "vss", -X_VSS, -60.0)
    label("met2", "inp", -97.2, exits["in", -1][1])
    label("met2", "inn", 97.2, exits["in", 1][1])
    label("met3", "vmid", X_VMID, -40.0)
    label("met2", "prefb", -X_VMID, Y_REF)
    label("met3", "pre", X_PRE, y_mid + 3.0)
    # vbp reaches no device in the schematic, so its port is a labelled stub
    rect("met2", 60.0, output["bottom"] - 2.0, 61.0, output["bottom"] - 1.5)
    label("met2", "vbp", 60.5, output["bottom"] - 1.75)
    rect("boundary", -97.5, bottom, 97.5, (ROWS + 1) * PITCH)

    library = gdstk.Library("preamp")
    library.add(top)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/preamp.gds")
