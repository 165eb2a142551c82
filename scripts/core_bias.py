"""Draw sumtrip_bias: the PMOS copies of PB in one well, the ring mirrors in one guard ring."""

import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as d  # noqa: E402


def shift(terminals, dx, dy):
    """Terminal boxes (or lists of them) moved by dx, dy."""
    if isinstance(terminals, dict):
        return {key: shift(value, dx, dy) for key, value in terminals.items()}
    if isinstance(terminals, list):
        return [shift(value, dx, dy) for value in terminals]
    x0, y0, x1, y1 = terminals
    return (x0 + dx, y0 + dy, x1 + dx, y1 + dy)


def place(top, cell, terminals, x, y):
    """A reference to a device cell at x, y; returns its terminals where they now lie."""
    top.add(gdstk.Reference(cell, (d.snap(x), d.snap(y))))
    return shift(terminals, d.snap(x), d.snap(y))


def centre(terminal):
    x0, y0, x1, y1 = terminal
    return (x0 + x1) / 2, (y0 + y1) / 2


def drop(top, terminal, y, x=None):
    """met2 from a met1 terminal to a met1 trunk at height y, with via1 at both ends."""
    tx, ty = centre(terminal)
    x = tx if x is None else x
    half = 0.16
    d.via(top, "met1", "met2", x - half, ty - half, x + half, ty + half)
    d.via(top, "met1", "met2", x - half, y - half, x + half, y + half)
    d.box(top, "met2", x - half, min(ty, y) - half, x + half, max(ty, y) + half)


def trunk(top, x0, x1, y, width=0.3):
    """Horizontal met1 run."""
    d.box(top, "met1", x0, y - width / 2, x1, y + width / 2)


# sizes, as cells/sumtrip_bias.sp
REFERENCE = (8.82, 2.0)
UNIT = (1.0, 8.0)
DEGLITCH = (5.75, 2.0, 4)
RING = (0.28, 4.0)

# heights of the met1 trunks (um)
TRUNKS = {
    "top": {"PB": 11.2},
    "middle": {"nd": -1.9, "PBC": -2.5, "gd": -3.1},
    "bottom": {"nd": -16.2, "PBC": -16.8, "gs": -17.4, "gi": -18.0, "IDG": -18.6},
}
RING_Y = -9.9
RING_PITCH = 9.5
RING_X = 1.2


def draw():
    top = gdstk.Cell("sumtrip_bias")
    cells = []
    nets = {}

    def attach(net, terminal, channel, x=None):
        nets.setdefault((net, channel), []).append((terminal, x))

    # PMOS row in one well on VDD
    reference, reference_pins = d.pfet("bias_reference", *REFERENCE, 1)
    deglitch, deglitch_pins = d.pfet_stack("bias_deglitch", *DEGLITCH)
    unit, unit_pins = d.pfet("bias_unit", *UNIT, 1)
    cells += [reference, deglitch, unit]
    mpr = place(top, reference, reference_pins, 0, 0)
    mpg = place(top, deglitch, deglitch_pins, 3.6, 0)
    mpc = place(top, unit, unit_pins, 14.2, 0)
    well = top.bounding_box()
    d.tap_ring(top, well[0][0] - d.TAP_TO_DIFF, well[0][1] - d.TAP_TO_DIFF,
               well[1][0] + d.TAP_TO_DIFF, well[1][1] + d.TAP_TO_DIFF, "n")
    vdd_rail = well[0][1] - d.TAP_TO_DIFF - d.TAP_WIDTH / 2

    attach("PB", mpr["G"], "top")
    attach("PB", mpg["G"], "top")
    attach("nd", mpr["D"][0], "middle")
    attach("gd", mpg["D"], "middle")
    attach("PBC", mpc["D"][0], "middle")
    for source in (mpr["S"][0], mpg["S"], mpc["S"][0]):
        drop(top, source, vdd_rail)

    # the unit diode's gate joins its drain on met1
    gate, drain = mpc["G"], mpc["D"][0]
    d.box(top, "met1", drain[0], drain[1], drain[2], gate[3])
    d.box(top, "met1", gate[0], gate[1], drain[2], gate[3])

    # NMOS rings in one guard ring on VSS
    ring, ring_pins = d.nring("bias_ring", *RING)
    cells.append(ring)
    order = ["MND", "MNC", "MGD1", "MGD2", "MGS1", "MGS2"]
    rings = {name: place(top, ring, ring_pins, RING_X + index * RING_PITCH, RING_Y)
             for index, name in enumerate(order)}
    first, last = rings[order[0]], rings[order[-1]]
    group = (first["S"][0], RING_Y - 4.55, last["S"][2], first["G"][3])
    d.box(top, "nsdm", group[0] - 0.125, group[1], group[2] + 0.125, RING_Y + 4.55)
    d.tap_ring(top, group[0] - 0.125 - d.TAP_TO_DIFF, group[1] - d.TAP_TO_DIFF,
               group[2] + 0.125 + d.TAP_TO_DIFF, group[3] + d.TAP_TO_DIFF, "p")
    vss_rail = group[1] - d.TAP_TO_DIFF - d.TAP_WIDTH / 2

    def source_at(name):
        return centre(rings[name]["S"])[0] - 2.0

    attach("nd", rings["MND"]["D"], "bottom")
    attach("nd", rings["MND"]["G"], "middle")
    attach("nd", rings["MNC"]["G"], "middle")
    attach("PBC", rings["MNC"]["D"], "bottom")
    attach("gd", rings["MGD1"]["G"], "middle")
    attach("gd", rings["MGD2"]["G"], "middle")
    attach("gd", rings["MGS1"]["G"], "middle")
    attach("gd", rings["MGS2"]["G"], "middle")
    drop(top, rings["MGD1"]["D"], centre(rings["MGD1"]["G"])[1])
    attach("gs", rings["MGD1"]["S"], "bottom", source_at("MGD1"))
    attach("gs", rings["MGD2"]["D"], "bottom")
    attach("gi", rings["MGS1"]["S"], "bottom", source_at("MGS1"))
    attach("gi", rings["MGS2"]["D"], "bottom")
    attach("IDG", rings["MGS1"]["D"], "bottom")
    for name in ("MND", "MNC", "MGD2", "MGS2"):
        drop(top, rings[name]["S"], vss_rail, source_at(name))

    # trunks and their drops
    spans = {}
    for (net, channel), pins in nets.items():
        y = TRUNKS[channel][net]
        xs = []
        for terminal, x in pins:
            x = centre(terminal)[0] if x is None else x
            drop(top, terminal, y, x)
            xs.append(x)
        trunk(top, min(xs) - 0.16, max(xs) + 0.16, y)
        spans[(net, channel)] = (min(xs), max(xs))

    # nd and PBC run in both channels, joined on met2 past the left end
    for net, x in (("nd", -3.2), ("PBC", -2.6)):
        for channel in ("middle", "bottom"):
            low, _ = spans[(net, channel)]
            trunk(top, x - 0.16, low, TRUNKS[channel][net])
        middle, bottom = TRUNKS["middle"][net], TRUNKS["bottom"][net]
        drop(top, (x - 0.1, middle - 0.1, x + 0.1, middle + 0.1), bottom, x)

    # ports
    d.label(top, "met1", "VDD", well[0][0], vdd_rail)
    d.label(top, "met1", "VSS", group[0], vss_rail)
    d.label(top, "met1", "PB", spans[("PB", "top")][0], TRUNKS["top"]["PB"])
    d.label(top, "met1", "PBC", spans[("PBC", "middle")][0], TRUNKS["middle"]["PBC"])
    d.label(top, "met1", "IDG", spans[("IDG", "bottom")][0], TRUNKS["bottom"]["IDG"])
    return top, cells


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds/sumtrip_bias.gds")
    args = parser.parse_args()
    top, cells = draw()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(top, *cells)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    library.write_gds(args.out)


if __name__ == "__main__":
    main()
