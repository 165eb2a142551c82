"""SKY130 devices drawn with gdstk for the core layouts: PMOS, poly resistors, MIM capacitors, taps."""

import math

import gdstk

from ring_nmos import (CONTACT, CONTACT_PITCH, CONTACT_TO_GATE,
                       POLY_CONTACT_TO_DIFF, SOURCE_COLLAR, DIFF_ENCLOSES_CONTACT, ring_cell, snap)

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, cut space, enclosure by the layer below and by the layer above (um)
CUT = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
}
BELOW = {"mcon": "li", "via": "met1", "via2": "met2", "via3": "met3"}
ABOVE = {"mcon": "met1", "via": "met2", "via2": "met3", "via3": "met4"}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_UP = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}

LICON = 0.17
LICON_SPACE = 0.17
GATE_TO_LICON = 0.055
DIFF_ENCLOSES_LICON = 0.06
POLY_ENCLOSES_LICON = 0.08
LICON_TO_DIFF = 0.19
SD_LENGTH = 0.29
ENDCAP = 0.13
IMPLANT = 0.125
NWELL_ENCLOSES = 0.18
TAP_WIDTH = 0.41
TAP_TO_DIFF = 0.34


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Cuts of one size centred in a box at the least pitch; at least one."""
    pitch = size + space
    columns = max(1, int(math.floor((x1 - x0 - size) / pitch + 1e-9)) + 1)
    rows = max(1, int(math.floor((y1 - y0 - size) / pitch + 1e-9)) + 1)
    left = snap((x0 + x1) / 2 - (size + (columns - 1) * pitch) / 2)
    bottom = snap((y0 + y1) / 2 - (size + (rows - 1) * pitch) / 2)
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * pitch)
            y = snap(bottom + row * pitch)
            box(cell, layer, x, y, x + size, y + size)


def via(cell, bottom, top, x0, y0, x1, y1):
    """Contacts from one metal up to another over a box that each layer covers."""
    start, stop = STACK.index(bottom), STACK.index(top)
    for index in range(start, stop):
        cut = CUT_UP[STACK[index]]
        size, space, below, above = CUT[cut]
        margin = max(below, above)
        least = size + 2 * margin
        if x1 - x0 < least:
            x0, x1 = (x0 + x1) / 2 - least / 2, (x0 + x1) / 2 + least / 2
        if y1 - y0 < least:
            y0, y1 = (y0 + y1) / 2 - least / 2, (y0 + y1) / 2 + least / 2
        box(cell, STACK[index], x0, y0, x1, y1)
        cuts(cell, cut, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)
    box(cell, top, x0, y0, x1, y1)
    return x0, y0, x1, y1


def wire(cell, layer, points, width):
    """Manhattan wire through points, squared ends."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def licon_column(cell, x, y0, y1):
    """licons in a column of width LICON centred on x."""
    cuts(cell, "licon", x - LICON / 2, y0, x + LICON / 2, y1, LICON, LICON_SPACE)


def tap_ring(cell, x0, y0, x1, y1, kind):
    """p+ or n+ tap ring whose inside is the box, li and met1 on top, contacts all round.

    The inside edge keeps TAP_TO_DIFF from what it surrounds, which the caller leaves."""
    implant = "psdm" if kind == "p" else "nsdm"
    outer = (x0 - TAP_WIDTH, y0 - TAP_WIDTH, x1 + TAP_WIDTH, y1 + TAP_WIDTH)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for sx0, sy0, sx1, sy1 in sides:
        box(cell, "tap", sx0, sy0, sx1, sy1)
        box(cell, "li", sx0, sy0, sx1, sy1)
        box(cell, "met1", sx0, sy0, sx1, sy1)
        inset = 0.12
        if sx1 - sx0 > sy1 - sy0:
            cuts(cell, "licon", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset, LICON, LICON_SPACE)
            cuts(cell, "mcon", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset, 0.17, 0.19)
        else:
            cuts(cell, "licon", sx0 + inset, sy0 + 0.5, sx1 - inset, sy1 - 0.5, LICON, LICON_SPACE)
            cuts(cell, "mcon", sx0 + inset, sy0 + 0.5, sx1 - inset, sy1 - 0.5, 0.17, 0.19)
    for sx0, sy0, sx1, sy1 in sides:
        box(cell, implant, sx0 - IMPLANT, sy0 - IMPLANT, sx1 + IMPLANT, sy1 + IMPLANT)
    if kind == "n":
        box(cell, "nwell", outer[0] - NWELL_ENCLOSES, outer[1] - NWELL_ENCLOSES,
            outer[2] + NWELL_ENCLOSES, outer[3] + NWELL_ENCLOSES)
    return outer


def tap_bar(cell, x0, y0, x1, y1, kind):
    """Straight p+ or n+ tap with licons and li but no met1, so that wires can cross it.

    It ties a well or the substrate where a ring alone is beyond latch-up reach. Run its ends
    into a tap ring, whose li it joins."""
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, "li", x0, y0, x1, y1)
    box(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    inset = 0.12
    cuts(cell, "licon", x0 + inset, y0 + inset, x1 - inset, y1 - inset, LICON, LICON_SPACE)


def gate_bar(cell, left, right, contact):
    """Contacted poly bar joining gates, its licon row at height contact; returns its met1 box."""
    box(cell, "poly", left, contact - POLY_ENCLOSES_LICON, right, contact + LICON + POLY_ENCLOSES_LICON)
    cuts(cell, "licon", left + POLY_ENCLOSES_LICON, contact, right - POLY_ENCLOSES_LICON, contact + LICON,
         LICON, LICON_SPACE)
    box(cell, "npc", left - 0.02, contact - 0.1, right + 0.02, contact + LICON + 0.1)
    box(cell, "li", left, contact, right, contact + LICON)
    cuts(cell, "mcon", left + 0.06, contact, right - 0.06, contact + LICON, 0.17, 0.19)
    gate = (left, contact - 0.03, right, contact + LICON + 0.03)
    box(cell, "met1", *gate)
    return gate


def pfet(name, w, l, fingers=1):
    """PMOS with vertical gate fingers, no well or tap of its own.

    Source and drain columns alternate from the left (S D S ...), each with licons, li and a
    met1 strip. The gates join in a poly bar above the diffusion, contacted to li and met1.
    Returns the cell and a dict of terminal boxes on met1: 'S' and 'D' lists, 'G' one box."""
    cell = gdstk.Cell(name)
    sd = SD_LENGTH if fingers > 0 else 0
    pitch = l + sd
    width = fingers * l + (fingers + 1) * sd
    box(cell, "diff", 0, 0, width, w)
    box(cell, "psdm", -IMPLANT, -IMPLANT, width + IMPLANT, w + IMPLANT)
    terminals = {"S": [], "D": [], "G": None}

    # source and drain columns
    for column in range(fingers + 1):
        x = column * pitch + sd / 2
        licon_column(cell, x, 0.08, w - 0.08)
        box(cell, "li", x - 0.085, 0, x + 0.085, w)
        cuts(cell, "mcon", x - 0.085, 0.08, x + 0.085, w - 0.08, 0.17, 0.19)
        strip = (x - 0.115, 0.02, x + 0.115, w - 0.02)
        box(cell, "met1", *strip)
        terminals["S" if column % 2 == 0 else "D"].append(strip)

    # gates and the poly bar above
    contact = w + 0.235
    bar_top = contact + LICON + POLY_ENCLOSES_LICON
    for finger in range(fingers):
        x0 = sd + finger * pitch
        box(cell, "poly", x0, -ENDCAP, x0 + l, bar_top)
    left, right = sd, sd + (fingers - 1) * pitch + l
    if right - left < LICON + 2 * POLY_ENCLOSES_LICON:
        middle = (left + right) / 2
        left, right = middle - LICON / 2 - POLY_ENCLOSES_LICON, middle + LICON / 2 + POLY_ENCLOSES_LICON
    terminals["G"] = gate_bar(cell, left, right, contact)
    return cell, terminals


def nring(name, opening, length):
    """One ring NMOS of the menu, without its own guard ring, with met1 on each terminal.

    Groups of rings share one p+ guard ring. Returns the cell and its terminal boxes on met1:
    'D' over the drain island, 'S' along the bottom side of the source, 'G' on the gate tab."""
    cell = ring_cell(name, opening, length, guard=False)
    for text in list(cell.labels):
        cell.remove(text)
    half_in = opening / 2
    half_gate = half_in + length
    half_diff = half_gate + SOURCE_COLLAR
    terminals = {}

    # drain: the island's li holds at least one column of contacts
    # The met1 pad follows the mcons, not the li, because a pad sized from the li came
    # within 0.11 um of the source strip on l=0.15 rings.
    inner = half_in - CONTACT_TO_GATE
    rows = max(1, int(math.floor((2 * inner - CONTACT) / CONTACT_PITCH)) + 1)
    used = CONTACT + (rows - 1) * CONTACT_PITCH
    cuts(cell, "mcon", -used / 2, -used / 2, used / 2, used / 2, 0.17, 0.19)
    terminals["D"] = (-used / 2 - 0.06, -used / 2 - 0.06, used / 2 + 0.06, used / 2 + 0.06)

    # source: the bottom side of the collar
    middle = half_gate + SOURCE_COLLAR - DIFF_ENCLOSES_CONTACT - CONTACT / 2
    cuts(cell, "mcon", -half_diff + 0.1, -middle - CONTACT / 2, half_diff - 0.1, -middle + CONTACT / 2, 0.17, 0.19)
    terminals["S"] = (-half_diff, -middle - CONTACT / 2 - 0.04, half_diff, -middle + CONTACT / 2 + 0.04)

    # gate: the tab's contact
    contact_y = half_diff + POLY_CONTACT_TO_DIFF + CONTACT / 2
    cuts(cell, "mcon", -CONTACT / 2, contact_y - CONTACT / 2, CONTACT / 2, contact_y + CONTACT / 2, 0.17, 0.19)
    terminals["G"] = (-CONTACT / 2 - 0.03, contact_y - CONTACT / 2 - 0.06, CONTACT / 2 + 0.03,
                      contact_y + CONTACT / 2 + 0.14)
    for name_ in ("D", "S", "G"):
        box(cell, "met1", *terminals[name_])
    return cell, terminals


def res_high_po(name, body):
    """res_high_po_0p35 of one body length (um) with a contact head at each end.

    The body runs up the y axis from 0. Returns the cell and the met1 boxes of its two heads,
    'A' below the body and 'B' above."""
    cell = gdstk.Cell(name)
    width = 0.35
    head = 2.08
    half = width / 2
    box(cell, "poly", -half, -head, half, body + head)
    box(cell, "polyres", -half, 0, half, body)
    box(cell, "rpm", -0.635, -head - 0.2, 0.635, body + head + 0.2)
    box(cell, "psdm", -0.285, -head - 0.11, 0.285, body + head + 0.11)
    box(cell, "npc", -0.27, -head - 0.095, 0.27, body + head + 0.095)
    terminals = {}
    for end, (low, high) in (("A", (-head + 0.08, 0.0 - 0.0)), ("B", (body, body + head - 0.08))):
        if end == "A":
            low, high = -head + 0.08, 0.0
        box(cell, "licon", -0.095, low, 0.095, high)
        box(cell, "li", -half, low - 0.08, half, high + 0.08)
        cuts(cell, "mcon", -0.085, low, 0.085, high, 0.17, 0.19)
        terminals[end] = (-0.125, low - 0.055, 0.125, high + 0.05)
        box(cell, "met1", *terminals[end])
    return cell, terminals


def mim(name, width, length):
    """cap_mim_m3_1: capm of width x length over met3, top plate out on met4.

    The bottom plate leaves on met4 too, through a via3 column on the right. Returns the cell
    and the met4 boxes 'top' and 'bottom'."""
    cell = gdstk.Cell(name)
    box(cell, "capm", 0, 0, width, length)
    box(cell, "met3", -0.2, -0.2, width + 1.86, length + 0.2)
    cuts(cell, "via3", 0.4, 0.4, width - 0.4, length - 0.4, 0.2, 0.2)
    top = (0.195, 0.195, width - 0.195, length - 0.195)
    box(cell, "met4", *top)
    cuts(cell, "via3", width + 1.3, 0.0, width + 1.5, length, 0.2, 0.2)
    bottom = (width + 1.16, -0.14, width + 1.64, length + 0.14)
    box(cell, "met4", *bottom)
    return cell, {"top": top, "bottom": bottom}


def pfet_stack(name, w, l, count):
    """PMOS gates in series on one diffusion, contacts only at the two ends.

    The gates join in a poly bar above the diffusion. Returns the cell and its met1 terminal
    boxes: 'S' at the left end, 'D' at the right end, 'G' on the bar."""
    cell = gdstk.Cell(name)
    gap = 0.3
    width = 2 * SD_LENGTH + count * l + (count - 1) * gap
    box(cell, "diff", 0, 0, width, w)
    box(cell, "psdm", -IMPLANT, -IMPLANT, width + IMPLANT, w + IMPLANT)
    terminals = {}
    for end, x in (("S", SD_LENGTH / 2), ("D", width - SD_LENGTH / 2)):
        licon_column(cell, x, 0.08, w - 0.08)
        box(cell, "li", x - 0.085, 0, x + 0.085, w)
        cuts(cell, "mcon", x - 0.085, 0.08, x + 0.085, w - 0.08, 0.17, 0.19)
        terminals[end] = (x - 0.115, 0.02, x + 0.115, w - 0.02)
        box(cell, "met1", *terminals[end])

    # gates and the contacted poly bar above
    contact = w + 0.235
    bar_top = contact + LICON + POLY_ENCLOSES_LICON
    for index in range(count):
        x0 = SD_LENGTH + index * (l + gap)
        box(cell, "poly", x0, -ENDCAP, x0 + l, bar_top)
    left, right = SD_LENGTH, width - SD_LENGTH
    terminals["G"] = gate_bar(cell, left, right, contact)
    return cell, terminals
