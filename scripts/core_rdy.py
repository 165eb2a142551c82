"""Layout of sumtrip_rdy, drawn with gdstk from the devices in devices.py."""

import gdstk

import devices
from devices import box, label, snap
from floorplan import PAD, Floorplan, centre, ring_side


def naming(kind, size):
    return "rdy_{}_{}".format(kind, "_".join("{:g}".format(v) for v in size)).replace(".", "p")


PLAN = Floorplan("sumtrip_rdy", naming)
TOP = PLAN.top
metal, hwire, vwire, via1, place, ring = PLAN.metal, PLAN.hwire, PLAN.vwire, PLAN.via1, PLAN.place, PLAN.ring
stack = PLAN.stack

# floorplan
SEGMENT, SEGMENTS = 62.5, 72        # XRSUPPLY, one segment per um of x
PEAK_SEGMENT = 65.0                 # XRPEAK, two segments
RING_Y = 72.0                       # l=4 rings, turned over so that the gates face the bank
RING_X = [6.5 + 9.5 * k for k in range(8)]
X_TRUNK, PEAK_Y = 66.5, 65.7
VSS_BAR = 77.005                    # over a p+ tap between the rows
SMALL_Y = 79.6                      # small rings
GROUP = (-2.0, -6.0, 78.2, 82.5)    # inside of the p+ ring
WELL_Y = 95.2                       # bottom of every PMOS diffusion
WELL_A = (-0.6, 17.73)              # logic PMOS, on VDD
WELL_KEEP = (20.18, 36.06)
WELL_B = (44.66, 77.35)             # supply-sense stack, on VDD; its drops clear the small rings'
WELL_TOP = WELL_Y + 2.6
MIM_Y = 100.1
KEEP_TAP = 62.75                    # CKEEP's bottom plate, straight above the stack's gate bars
PORT_X = 79.0

# One met1 track per net between the NMOS group and the wells. UP takes the lowest, so that
# its drop from XMNDOWN1 ends below the drop of XMPVALID's gate at nearly the same x.
CHANNEL = {net: 84.0 + 0.8 * k for k, net in enumerate(
    ["UP", "REF", "ITC", "VALID", "VALIDN", "READY", "GATE", "RDY", "LOST", "RESETB", "GC", "IC"])}
PORTS = ["ITC", "VALID", "RDY", "RESETB"]

DROPS = {net: set() for net in CHANNEL}


def drop(net, x, y):
    """A terminal at x, y goes to its channel track on met2."""
    via1(x, y, net)
    DROPS[net].add((snap(x), snap(y)))


def draw_bank():
    """XRSUPPLY and XRPEAK as one row of segments joined head to head on met1; VDD and X both end on top."""
    nets = ["VDD"] + [f"RS{k}" for k in range(1, SEGMENTS)] + ["X", "RP1", "PEAK"]
    heads = []
    for k in range(SEGMENTS + 2):
        low, high = nets[k], nets[k + 1]
        top, bottom = (low, high) if k % 2 == 0 else (high, low)
        if k < SEGMENTS:
            heads.append(place("res", (SEGMENT,), k, 0, {"A": bottom, "B": top}))
        else:
            heads.append(place("res", (PEAK_SEGMENT,), k, SEGMENT - PEAK_SEGMENT, {"A": bottom, "B": top}))
    for k in range(SEGMENTS + 1):
        end = "B" if k % 2 else "A"
        y = centre(heads[k][end])[1]
        metal("met1", heads[k][end][0], y - 0.15, heads[k + 1][end][2], y + 0.15, nets[k + 1])
    box(TOP, "psdm", -0.31, SEGMENT - PEAK_SEGMENT - 2.39, SEGMENTS + 1.31, SEGMENT + 2.39)
    return heads


def draw_nmos(heads):
    """l=4 rings over the bank, small rings above them, all in one p+ ring with the bank."""
    outer = ring(*GROUP, "p", "VSS")
    devices.tap_bar(TOP, GROUP[0], VSS_BAR - 0.205, GROUP[2], VSS_BAR + 0.205, "p")
    hwire("met1", GROUP[0] - 0.1, GROUP[2] + 0.1, VSS_BAR, "VSS", width=0.5)

    # l=4 row: the DOWN chain, then the peaking pair
    drains = ["UP", "DOWN1", "DOWN2", "DOWN3", "DOWN4", "DOWN5", "PEAK", "REF"]
    sources = ["DOWN1", "DOWN2", "DOWN3", "DOWN4", "DOWN5", "VSS", "VSS", "VSS"]
    gates = ["X"] * 7 + ["PEAK"]
    big = [place("ring", (0.28, 4.0), x, RING_Y, {"D": d, "S": s, "G": g}, rotation=180)
           for x, d, s, g in zip(RING_X, drains, sources, gates)]
    for k, terms in enumerate(big):
        if sources[k] == "VSS":
            metal("met1", terms["S"][0], terms["S"][1], terms["S"][2], VSS_BAR, "VSS")
        if gates[k] == "X":
            vwire("met1", RING_X[k], X_TRUNK, centre(terms["G"])[1], "X")

    # chain links: the next drain over to the gap, then up to this source
    for k in range(5):
        net, gap = drains[k + 1], RING_X[k] + 4.75
        source = big[k]["S"]
        via1(RING_X[k + 1], RING_Y, net)
        hwire("met2", RING_X[k + 1], gap, RING_Y, net)
        vwire("met2", gap, RING_Y, centre(source)[1], net)
        via1(gap, centre(source)[1], net)
        metal("met1", source[0], source[1], gap, source[3], net)

    # X from the bank to the gates, PEAK from XRPEAK and XMNPEAK1 to XMNPEAK2's gate
    x_head = centre(heads[SEGMENTS - 1]["B"])
    hwire("met1", RING_X[0], x_head[0], X_TRUNK, "X")
    vwire("met1", x_head[0], x_head[1], X_TRUNK, "X")
    peak_x = RING_X[7]
    vwire("met1", peak_x, centre(heads[-1]["B"])[1], centre(big[7]["G"])[1], "PEAK")
    gap = RING_X[6] + 4.75
    via1(RING_X[6], RING_Y, "PEAK")
    hwire("met2", RING_X[6], gap, RING_Y, "PEAK")
    vwire("met2", gap, RING_Y, PEAK_Y, "PEAK")
    hwire("met2", gap, peak_x, PEAK_Y, "PEAK")
    via1(peak_x, PEAK_Y, "PEAK")
    drop("UP", RING_X[0], RING_Y)
    drop("REF", RING_X[7], RING_Y)

    # small rings: opening, x, drain, gate, where the drain leaves (paired drains share a gap)
    small = [(0.28, 38.5, "VALIDN", "VALID", 1.2), (0.28, 41.5, "READY", "ITC", 1.2),
             (0.28, 43.9, "READY", "VALIDN", -1.2),
             (0.28, 49.5, "RDY", "GATE", 1.2), (2.66, 53.5, "RESETB", "GATE", 2.3),
             (1.30, 57.6, "RESETB", "LOST", -1.8), (0.28, 60.5, "LOST", "UP", 1.2),
             (1.30, 64.6, "GATE", "READY", 1.8)]
    for opening, x, drain, gate, side in small:
        terms = place("ring", (opening, 0.15), x, SMALL_Y, {"D": drain, "G": gate, "S": "VSS"})
        metal("met1", terms["S"][0], VSS_BAR, terms["S"][2], terms["S"][3], "VSS")
        hwire("met1", x, x + side, SMALL_Y, drain)
        drop(drain, x + side, SMALL_Y)
        drop(gate, x, centre(terms["G"])[1])
    return outer


def pmos(w, l, x, nets):
    """PMOS turned over, diffusion from x and from WELL_Y up: drain left, source right, gate below."""
    return place("pfet", (w, l), x + l + 0.58, WELL_Y + w, nets, rotation=180)


def drain_out(terms, x, w, net):
    """Drain out to the gap on its left on met1, then down to the channel."""
    hwire("met1", x - 0.55, centre(terms["D"])[0], WELL_Y + w / 2, net)
    drop(net, x - 0.55, WELL_Y + w / 2)
    return x - 0.55, WELL_Y + w / 2


def strap(terms, net):
    """Gate tied to drain under the diffusion, as tall as a via1 landing on the gate."""
    drain, gate = terms["D"], terms["G"]
    y = centre(gate)[1]
    metal("met1", drain[0], y - PAD, drain[2], drain[3], net)
    metal("met1", drain[0], y - PAD, gate[2], y + PAD, net)


def to_ring_top(terms, net):
    metal("met1", terms["S"][0], terms["S"][1], terms["S"][2], WELL_TOP + 0.1, net)


def well_ring(span, net):
    return ring(span[0], WELL_Y - 1.0, span[1], WELL_TOP, "n", net)


def draw_wells(group):
    """Logic PMOS, the KEEP PMOS and the supply-sense stack, in three n+ rings above the channel.

    Returns the rings and where each MIM's bottom plate comes down."""
    targets = {}

    # logic PMOS on VDD
    x = [WELL_A[0] + 1.2 + 2.6 * k for k in range(7)]
    ref = pmos(2, 0.5, x[0], {"S": "VDD", "D": "REF", "G": "REF"})
    strap(ref, "REF")
    to_ring_top(ref, "VDD")
    drop("REF", *centre(ref["G"]))
    logic = [(1, 2, "ITC", "REF"), (2, 1, "VALIDN", "VALID"), (3, 1, "READY", "VALIDN"),
             (5, 1, "GATE", "READY"), (6, 1, "RDY", "GATE")]
    for k, w, drain, gate in logic:
        terms = pmos(w, 0.5, x[k], {"S": "READYP" if k == 3 else "VDD", "D": drain, "G": gate})
        out = drain_out(terms, x[k], w, drain)
        drop(gate, *centre(terms["G"]))
        if k == 3:
            ready2 = terms
        else:
            to_ring_top(terms, "VDD")
        # the capacitors' plates come down in the gaps right of the first PMOS and the RDY PMOS,
        # both left of the gap's middle, IC so that its plate stays 1.34 um from the next capacitor
        # and GC to keep clear of the VDD join at the well's right side
        if k == 1:
            targets["IC"] = (x[0] + 1.0, out[1])
        if k == 6:
            targets["GC"] = (x[6] + 1.1, out[1])
    ready1 = pmos(1, 0.5, x[4], {"S": "VDD", "D": "READYP", "G": "ITC"})
    to_ring_top(ready1, "VDD")
    drop("ITC", *centre(ready1["G"]))
    metal("met1", ready2["S"][0], WELL_Y + 0.3, ready1["D"][2], WELL_Y + 0.7, "READYP")
    well_a = well_ring(WELL_A, "VDD")

    # KEEP PMOS in their own well, the three UP gates joined under them
    x = [WELL_KEEP[0] + 1.2 + 2.6 * k for k in range(6)]
    gates = []
    for k, w, drain in ((0, 2, "LOST"), (1, 2, "GATE"), (2, 1, "ITC")):
        terms = pmos(w, 0.35, x[k], {"S": "KEEP", "D": drain, "G": "UP"})
        to_ring_top(terms, "KEEP")
        drain_out(terms, x[k], w, drain)
        gates.append(terms["G"])
    metal("met1", gates[0][0], gates[0][1], gates[-1][2], gates[-1][3], "UP")
    drop("UP", *centre(gates[-1]))
    fill = pmos(1, 0.5, x[3], {"S": "VDD", "D": "KEEP", "G": "KEEP"})
    strap(fill, "KEEP")
    metal("met1", fill["D"][0], fill["D"][1], fill["D"][2], WELL_TOP + 0.1, "KEEP")
    # the two capacitor switches, gates on READY, out to the channel on both sides
    for k, w, plate, node in ((4, 2, "GC", "GATE"), (5, 1, "IC", "ITC")):
        terms = pmos(w, 0.35, x[k], {"S": node, "D": plate, "G": "READY"})
        drain_out(terms, x[k], w, plate)
        source = centre(terms["S"])
        hwire("met1", source[0], x[k] + 1.3, source[1], node)
        drop(node, x[k] + 1.3, source[1])
        drop("READY", *centre(terms["G"]))
    well_keep = well_ring(WELL_KEEP, "KEEP")

    # supply-sense stack folded in two rows, XMPUP3-4 below turned over, XMPUP1-2 above
    start = WELL_B[0] + 1.2
    width = 2 * devices.SD_LENGTH + 30.3
    lower = place("stack", (0.42, 15, 2), start + width, WELL_Y + 0.42, {"S": "UPM2", "D": "UP", "G": "VSS"},
                  rotation=180)
    upper = place("stack", (0.42, 15, 2), start, WELL_Y + 1.22, {"S": "VDD", "D": "UPM2", "G": "VSS"})
    metal("met1", lower["S"][0], lower["S"][1], lower["S"][2], upper["D"][3], "UPM2")
    metal("met1", WELL_B[0] - 0.1, upper["S"][1], upper["S"][2], upper["S"][3], "VDD")
    drop("UP", *centre(lower["D"]))
    well_b = well_ring(WELL_B, "VDD")

    # stack gates to the p+ ring below and to CKEEP above
    bar = centre(lower["G"])[1]
    via1(start + 1.5, bar, "VSS")
    vwire("met2", start + 1.5, bar, ring_side(group, "top"), "VSS")
    via1(start + 1.5, ring_side(group, "top"), "VSS")
    via1(KEEP_TAP, bar, "VSS")
    via1(KEEP_TAP, centre(upper["G"])[1], "VSS")
    targets["VSS"] = (KEEP_TAP, bar)
    # CGS right of CKEEP, its plate 3.4 um beyond the 1.34 um that it must keep from CKEEP's
    targets["GATE"] = (KEEP_TAP + 13.6, bar)

    # VDD: the bank, both VDD wells and XMPFILL's source, on met2 over the KEEP well
    via1(0, SEGMENT + 1.0, "VDD")
    vwire("met2", 0, SEGMENT + 1.0, ring_side(well_a, "bottom"), "VDD")
    via1(0, ring_side(well_a, "bottom"), "VDD")
    join = WELL_Y + 2.1
    metal("met1", fill["S"][0], fill["S"][1], fill["S"][2], join + PAD, "VDD")
    for x_join in (ring_side(well_a, "right"), centre(fill["S"])[0], ring_side(well_b, "left")):
        via1(x_join, join, "VDD")
    hwire("met2", ring_side(well_a, "right"), ring_side(well_b, "left"), join, "VDD")
    return well_a, well_keep, targets


def draw_mims(well_a, well_keep, targets):
    """MIMs in a row above the wells, each placed so that a via2 right of its capm sits straight
    above where its bottom plate's net is picked up. Top plates come down on met4 to a well ring.

    The switched plates IC and GC go down in a gap of the logic well to their channel tracks."""
    for size, bottom, top, well in ((5, "IC", "VDD", well_a), (12, "GC", "VDD", well_a),
                                    (31, "VSS", "KEEP", well_keep), (7, "GATE", "VSS", None)):
        x_to, y_to = targets[bottom]
        x = x_to - size - 0.9
        cell, _ = devices.mim(f"rdy_mim_{size}", size, size)
        TOP.add(gdstk.Reference(cell, (snap(x), MIM_Y)))
        stack("met2", "met3", x_to, MIM_Y + 0.5, bottom)
        if bottom in DROPS:
            DROPS[bottom].add((snap(x_to), snap(MIM_Y + 0.5)))
        else:
            vwire("met2", x_to, MIM_Y + 0.5, y_to, bottom)
        if well is None:
            # CGS's top plate comes down to the supply-sense stack's gate bar, which is VSS
            tap_x, tap_y = x + 3.0, targets["VSS"][1]
            box(TOP, "met4", tap_x - 0.3, tap_y - 0.3, tap_x + 0.3, MIM_Y + 1.0)
            stack("met1", "met4", tap_x, tap_y, top, half=(0.35, 0.2))
            continue
        # the top plate's tap stays over the ring even where the capacitor overhangs its left side
        tap_x = max(x + 3.0, ring_side(well, "left") + 0.6)
        tap_y = ring_side(well, "top")
        box(TOP, "met4", tap_x - 0.3, tap_y - 0.3, tap_x + 0.3, MIM_Y + 1.0)
        stack("met1", "met4", tap_x, tap_y, top, half=(0.35, 0.2))


def draw_channel():
    for net, points in DROPS.items():
        y = CHANNEL[net]
        for x, start in points:
            vwire("met2", x, start, y, net)
            via1(x, y, net)
        xs = [x for x, _ in points] + ([PORT_X] if net in PORTS else [])
        hwire("met1", min(xs), max(xs), y, net)


def build():
    heads = draw_bank()
    group = draw_nmos(heads)
    well_a, well_keep, targets = draw_wells(group)
    draw_mims(well_a, well_keep, targets)
    draw_channel()

    # ports
    for net in PORTS:
        label(TOP, "met1", net, PORT_X, CHANNEL[net])
    label(TOP, "met1", "VDD", (well_a[0] + well_a[2]) / 2, ring_side(well_a, "top"))
    label(TOP, "met1", "VSS", (group[0] + group[2]) / 2, ring_side(group, "bottom"))


if __name__ == "__main__":
    PLAN.main(build, __doc__)
