"""Square ring-gate (enclosed) nfet_01v8 drawn with gdstk for SKY130."""

import math

import gdstk

# GDS layers
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# rules used below (um)
CONTACT = 0.17
CONTACT_PITCH = 0.34
CONTACT_TO_GATE = 0.055
DIFF_ENCLOSES_CONTACT = 0.06
POLY_ENCLOSES_CONTACT = 0.08
LI_ENCLOSES_CONTACT = 0.08
IMPLANT_ENCLOSES_DIFF = 0.125
POLY_CONTACT_TO_DIFF = 0.19
ENDCAP = 0.13
DIFF_TO_TAP = 0.40
TAP_WIDTH = 0.41
NPC_ENCLOSES_CONTACT = 0.10
GRID = 0.005

# The source collar holds one row of contacts at the least legal distance
# from the gate.
SOURCE_COLLAR = CONTACT_TO_GATE + CONTACT + DIFF_ENCLOSES_CONTACT
TAB_WIDTH = 0.15


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def contact_row(cell, start, stop, fixed, horizontal):
    """Contacts centred on a line from start to stop at the least pitch."""
    span = stop - start
    count = max(1, int(math.floor((span - CONTACT) / CONTACT_PITCH)) + 1)
    used = CONTACT + (count - 1) * CONTACT_PITCH
    first = start + (span - used) / 2
    for index in range(count):
        low = first + index * CONTACT_PITCH
        if horizontal:
            box(cell, LICON, low, fixed - CONTACT / 2, low + CONTACT, fixed + CONTACT / 2)
        else:
            box(cell, LICON, fixed - CONTACT / 2, low, fixed + CONTACT / 2, low + CONTACT)
    return count


def ring_cell(name, opening, length, guard=True):
    """One enclosed NMOS: drain island of side `opening`, ring gate of width `length`.

    The gate leaves through a poly tab that crosses the source collar at the
    middle of the top side, so the tab is a source-to-source device in
    parallel with the ring and adds no drain edge.
    """
    cell = gdstk.Cell(name)
    half_in = opening / 2
    half_gate = half_in + length
    half_diff = half_gate + SOURCE_COLLAR

    # diffusion and implant
    box(cell, DIFF, -half_diff, -half_diff, half_diff, half_diff)
    box(cell, NSDM, -half_diff - IMPLANT_ENCLOSES_DIFF, -half_diff - IMPLANT_ENCLOSES_DIFF,
        half_diff + IMPLANT_ENCLOSES_DIFF, half_diff + IMPLANT_ENCLOSES_DIFF)

    # ring gate
    ring = gdstk.boolean(
        gdstk.rectangle((-snap(half_gate), -snap(half_gate)), (snap(half_gate), snap(half_gate))),
        gdstk.rectangle((-snap(half_in), -snap(half_in)), (snap(half_in), snap(half_in))),
        "not", layer=POLY[0], datatype=POLY[1])
    cell.add(*ring)

    # gate tab and its contact on field
    pad = CONTACT + 2 * POLY_ENCLOSES_CONTACT
    contact_y = half_diff + POLY_CONTACT_TO_DIFF + CONTACT / 2
    box(cell, POLY, -TAB_WIDTH / 2, half_gate - 0.01, TAB_WIDTH / 2,
        max(contact_y, half_diff + ENDCAP))
    box(cell, POLY, -pad / 2, contact_y - pad / 2, pad / 2, contact_y + pad / 2)
    box(cell, LICON, -CONTACT / 2, contact_y - CONTACT / 2, CONTACT / 2, contact_y + CONTACT / 2)
    box(cell, NPC, -CONTACT / 2 - NPC_ENCLOSES_CONTACT, contact_y - CONTACT / 2 - NPC_ENCLOSES_CONTACT,
        CONTACT / 2 + NPC_ENCLOSES_CONTACT, contact_y + CONTACT / 2 + NPC_ENCLOSES_CONTACT)
    box(cell, LI, -CONTACT / 2, contact_y - CONTACT / 2 - LI_ENCLOSES_CONTACT,
        CONTACT / 2, contact_y + CONTACT / 2 + LI_ENCLOSES_CONTACT)
    cell.add(gdstk.Label("G", (0, snap(contact_y)), layer=LI_LABEL[0], texttype=LI_LABEL[1]))

    # drain contacts
    inner = half_in - CONTACT_TO_GATE
    rows = max(1, int(math.floor((2 * inner - CONTACT) / CONTACT_PITCH)) + 1)
    used = CONTACT + (rows - 1) * CONTACT_PITCH
    for row in range(rows):
        y = -used / 2 + CONTACT / 2 + row * CONTACT_PITCH
        contact_row(cell, -inner, inner, y, horizontal=True)
    li_half = max(used / 2 + LI_ENCLOSES_CONTACT, CONTACT / 2)
    box(cell, LI, -used / 2, -li_half, used / 2, li_half)
    cell.add(gdstk.Label("D", (0, 0), layer=LI_LABEL[0], texttype=LI_LABEL[1]))

    # source contacts: bottom, left and right sides; top carries the tab
    middle = half_gate + SOURCE_COLLAR - DIFF_ENCLOSES_CONTACT - CONTACT / 2
    span = half_diff - DIFF_ENCLOSES_CONTACT
    contact_row(cell, -span, span, -middle, horizontal=True)
    contact_row(cell, -span + CONTACT_PITCH, span - CONTACT_PITCH, -middle, horizontal=False)
    contact_row(cell, -span + CONTACT_PITCH, span - CONTACT_PITCH, middle, horizontal=False)
    li_edge = middle + CONTACT / 2
    li_in = middle - CONTACT / 2
    outer = li_edge + LI_ENCLOSES_CONTACT
    box(cell, LI, -outer, -outer, outer, -li_in)
    box(cell, LI, -outer, -outer, -li_in, li_edge)
    box(cell, LI, li_in, -outer, outer, li_edge)
    cell.add(gdstk.Label("S", (0, snap(-middle)), layer=LI_LABEL[0], texttype=LI_LABEL[1]))

    if guard:
        guard_ring(cell, half_diff + DIFF_TO_TAP, contact_y + pad / 2 + DIFF_TO_TAP)
    return cell


def guard_ring(cell, half_side, top):
    """p+ tap ring tied to the body, with a row of contacts on each side."""
    outer = half_side + TAP_WIDTH
    sides = [
        (-outer, -outer, outer, -half_side),
        (-outer, top, outer, top + TAP_WIDTH),
        (-outer, -half_side, -half_side, top),
        (half_side, -half_side, outer, top),
    ]
    for x0, y0, x1, y1 in sides:
        box(cell, TAP, x0, y0, x1, y1)
        box(cell, LI, x0, y0, x1, y1)
    box(cell, PSDM, -outer - IMPLANT_ENCLOSES_DIFF, -outer - IMPLANT_ENCLOSES_DIFF,
        outer + IMPLANT_ENCLOSES_DIFF, -half_side + IMPLANT_ENCLOSES_DIFF)
    box(cell, PSDM, -outer - IMPLANT_ENCLOSES_DIFF, top - IMPLANT_ENCLOSES_DIFF,
        outer + IMPLANT_ENCLOSES_DIFF, top + TAP_WIDTH + IMPLANT_ENCLOSES_DIFF)
    box(cell, PSDM, -outer - IMPLANT_ENCLOSES_DIFF, -half_side,
        -half_side + IMPLANT_ENCLOSES_DIFF, top)
    box(cell, PSDM, half_side - IMPLANT_ENCLOSES_DIFF, -half_side,
        outer + IMPLANT_ENCLOSES_DIFF, top)
    middle = -half_side - TAP_WIDTH / 2
    contact_row(cell, -outer + 0.06, outer - 0.06, middle, horizontal=True)
    contact_row(cell, -outer + 0.06, outer - 0.06, top + TAP_WIDTH / 2, horizontal=True)
    contact_row(cell, -half_side + 0.06, top - 0.06, -outer + TAP_WIDTH / 2, horizontal=False)
    contact_row(cell, -half_side + 0.06, top - 0.06, outer - TAP_WIDTH / 2, horizontal=False)
    cell.add(gdstk.Label("B", (snap(-outer + TAP_WIDTH / 2), 0), layer=LI_LABEL[0], texttype=LI_LABEL[1]))
