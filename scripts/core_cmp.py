"""Layout of sumtrip_cmp, drawn with gdstk from the devices in devices.py."""

import devices
from devices import box, label
from floorplan import PAD, WIRE, Floorplan, centre, ring_side


def naming(kind, size):
    prefix = {"pfet": "pfet_w{:g}_l{:g}", "ring": "ring_o{:g}_l{:g}", "res": "res_high_po_l{:g}"}[kind]
    return prefix.format(*size).replace(".", "p")


PLAN = Floorplan("sumtrip_cmp", naming)
TOP = PLAN.top
metal, hwire, vwire, via1, place, ring = PLAN.metal, PLAN.hwire, PLAN.vwire, PLAN.via1, PLAN.place, PLAN.ring

TRACK = 0.8           # pitch of channel tracks
OPENING = 0.28        # drain island of every ring here, the smallest of the menu

# floorplan
BANK_X, BANK_Y = 6.0, 7.0          # resistor bank: first segment, bottom of the bodies
LOAD_Y = BANK_Y + 51.7             # load ring row
PAIR_X = BANK_X + 7.7              # input pair, first column
CASCODE_Y = 70.21                  # cascodes, bottom of the diffusion
PAIR_Y = CASCODE_Y + 22.5          # lower pair row
MIRROR_X = 58.2                    # ITC mirror and second stage, first column
MIRROR_UPPER = 58.6
MIRROR_LOWER = MIRROR_UPPER - 6.01
LOGIC_PMOS = (51.7, 76.3)          # first device, top of the diffusion
LOGIC_NMOS = (72.6, 76.0)          # first ring

# The main channel runs under the pair; the logic has its own just above its right-hand end.
CHANNEL = {net: 63.5 + TRACK * k for k, net in enumerate(["NA", "NZ", "NB", "FORCE", "NX", "NY"])}
LOGIC_CHANNEL = {net: 68.3 + TRACK * k for k, net in enumerate(["NX", "NY", "FORCE", "GN", "OK", "SET", "TM"])}
CHANNEL_LINK = {"NX": 46.5, "NY": 47.5, "FORCE": 48.5}
PORT_RIGHT = 90.0


def implant(layer, rects, margin):
    box(TOP, layer, min(r[0] for r in rects) - margin, min(r[1] for r in rects) - margin,
        max(r[2] for r in rects) + margin, max(r[3] for r in rects) + margin)


def draw_pair_block():
    """Tail, input pair and cascodes in one n-well. Returns the ring, the drain exits and the port ends."""
    pitch, row_pitch = 2.0, 28.5
    trunk = {"TAIL": 3.0, "PA": 9.0, "PB": 15.0, "PZ": 21.0}
    tie = 12.0
    gate_trunk = {"INP": 26.0, "INN": 26.8}
    left = {"TAIL": PAIR_X - 1.0, "INN": PAIR_X - 1.8, "INP": PAIR_X - 2.6}
    right_edge = PAIR_X + 13 * pitch + 1.58
    right = {"PA": right_edge + 1.0, "PB": right_edge + 1.8, "PZ": right_edge + 2.6}
    upper = PAIR_Y + row_pitch
    tail_top = PAIR_Y + 65.5
    inside = (PAIR_X - 3.4, CASCODE_Y - 1.3, right_edge + 3.4, tail_top + 0.4)
    port_x = inside[0] - 2.5
    outer = ring(*inside, "n", "VDD")

    # tail, six l=8 units on their side
    tail_x = PAIR_X + 6.8
    tail_line = tail_top - 9.18
    pbc_y = tail_top - 4.29
    tails = [place("pfet", (1, 8), tail_x + 2.5 * unit, tail_top, {"S": "VDD", "D": "TAIL", "G": "PBC"},
                   rotation=270) for unit in range(6)]
    for terms in tails:
        source, drain = terms["S"], terms["D"]
        metal("met1", source[0], source[1], source[2], inside[3] + 0.1, "VDD")
        metal("met1", drain[0], tail_line, drain[2], drain[3], "TAIL")
        via1(centre(terms["G"])[0], pbc_y, "PBC")
    implant("psdm", [(tail_x, tail_top - 8.58, tail_x + 13.5, tail_top)], devices.IMPLANT)
    hwire("met1", left["TAIL"], tails[-1]["D"][2] - WIRE / 2, tail_line, "TAIL")
    hwire("met2", port_x, centre(tails[-1]["G"])[0], pbc_y, "PBC")

    # input pair, ABBA over BAAB, sense fingers crossed in the middle, a dummy at each end
    patterns = {PAIR_Y: ("BAABBAABBAAB", {4: "B", 5: "A"}), upper: ("ABBAABBAABBA", {4: "A", 5: "B"})}
    for y, (pattern, sense) in patterns.items():
        fingers = []
        for column in range(14):
            x = PAIR_X + column * pitch
            if column in (0, 13):
                terms = place("pfet", (25, 1), x, y, {"S": "VDD", "D": "VDD", "G": "VDD"})
                source, drain, gate = terms["S"], terms["D"], terms["G"]
                metal("met1", source[0], y + 24.6, drain[2], gate[3], "VDD")
                tie_x = centre(source if column == 0 else drain)[0]
                side_x = ring_side(outer, "left" if column == 0 else "right")
                via1(tie_x, y + tie, "VDD")
                hwire("met2", tie_x, side_x, y + tie, "VDD")
                via1(side_x, y + tie, "VDD")
                continue
            side = pattern[column - 1]
            drain_net = "PZ" if sense.get(column - 1) == side else "P" + side
            gate_net = "INP" if side == "A" else "INN"
            terms = place("pfet", (25, 1), x, y, {"S": "TAIL", "D": drain_net, "G": gate_net})
            fingers.append((terms, drain_net, gate_net))
            via1(centre(terms["S"])[0], y + trunk["TAIL"], "TAIL")
            via1(centre(terms["D"])[0], y + trunk[drain_net], drain_net)
            gate_x = centre(terms["G"])[0]
            vwire("met1", gate_x, terms["G"][1] + WIRE / 2, y + gate_trunk[gate_net], gate_net)
            via1(gate_x, y + gate_trunk[gate_net], gate_net)
        implant("psdm", [(PAIR_X, y, right_edge, y + 25)], devices.IMPLANT)

        # row trunks
        sources = [centre(terms["S"])[0] for terms, _, _ in fingers]
        hwire("met2", left["TAIL"], max(sources), y + trunk["TAIL"], "TAIL")
        via1(left["TAIL"], y + trunk["TAIL"], "TAIL")
        for net in ("PA", "PB", "PZ"):
            drains = [centre(terms["D"])[0] for terms, drain_net, _ in fingers if drain_net == net]
            hwire("met2", min(drains), right[net], y + trunk[net], net)
            via1(right[net], y + trunk[net], net)
        for net in ("INP", "INN"):
            gates = [centre(terms["G"])[0] for terms, _, gate_net in fingers if gate_net == net]
            hwire("met2", left[net], max(gates), y + gate_trunk[net], net)
            via1(left[net], y + gate_trunk[net], net)
    vwire("met1", left["TAIL"], PAIR_Y + trunk["TAIL"], tail_line, "TAIL")
    for net in ("INP", "INN"):
        vwire("met1", left[net], PAIR_Y + gate_trunk[net], upper + gate_trunk[net], net)
        hwire("met2", port_x, left[net], upper + gate_trunk[net], net)

    # cascodes under the pair, tops aligned, gates on VSS
    cascodes = [(PAIR_X + 5.0, 20, "PA", "NA"), (PAIR_X + 13.0, 4, "PZ", "NZ"), (PAIR_X + 21.0, 20, "PB", "NB")]
    cascode_y = {"PA": CASCODE_Y + 6.0, "PB": CASCODE_Y + 10.0, "PZ": CASCODE_Y + 18.0}
    exits = {}
    gates = []
    for x, width, source_net, drain_net in cascodes:
        terms = place("pfet", (width, 0.5), x, CASCODE_Y + 20 - width,
                      {"S": source_net, "D": drain_net, "G": "VSS"})
        gates.append(terms["G"])
        source_x = centre(terms["S"])[0]
        via1(source_x, cascode_y[source_net], source_net)
        hwire("met2", source_x, right[source_net], cascode_y[source_net], source_net)
        via1(right[source_net], cascode_y[source_net], source_net)
        drain = terms["D"]
        metal("met1", drain[0], CASCODE_Y - 0.8, drain[2], drain[3], drain_net)
        via1(centre(drain)[0], CASCODE_Y - 0.8, drain_net)
        exits[drain_net] = (centre(drain)[0], CASCODE_Y - 0.8)
    for net in ("PA", "PB", "PZ"):
        vwire("met1", right[net], cascode_y[net], upper + trunk[net], net)
    gate_y = centre(gates[0])[1]
    metal("met1", gates[0][0], gates[0][1], gates[-1][2], gates[-1][3], "VSS")
    via1(gates[0][0] + PAD, gate_y, "VSS")
    hwire("met2", inside[0] - 3.0, gates[0][0] + PAD, gate_y, "VSS")

    # The ring alone leaves the middle fingers beyond the 15 um latch-up reach of an n-tap,
    # so tap bars cross the well between the rows.
    for y in (PAIR_Y - 1.2, PAIR_Y + 27.3, upper + 27.3):
        devices.tap_bar(TOP, inside[0], y, inside[2], y + devices.TAP_WIDTH, "n")
    ports = {"PBC": (port_x, pbc_y), "INP": (port_x, upper + gate_trunk["INP"]),
             "INN": (port_x, upper + gate_trunk["INN"]), "VSS": (inside[0] - 3.0, gate_y)}
    return outer, exits, ports


def chain_nets(prefix, count):
    return [prefix] + [prefix + str(k) for k in range(1, count)] + ["VSS"]


def draw_load_block():
    """Load rings over their degeneration bank, in one p+ ring. Returns the ring and the NA, NB entries."""
    pitch = 2.6
    xs = [BANK_X + 21.5 + (k - 5.5) * pitch for k in range(12)]
    kinds = ["DA", "CA"] * 3 + ["CB", "DB"] * 3
    trunk = {"D": LOAD_Y - 2.0, "C": LOAD_Y - 2.7}
    gate_trunk = {"NB": LOAD_Y + 1.8, "NA": LOAD_Y + 3.0}
    x_left, x_right = xs[0] - 1.5, xs[-1] + 1.5

    # load rings, D C D C D C a side, the B side mirrored
    sources = {kind: [] for kind in ("DA", "CA", "CB", "DB")}
    gate_xs = {"NA": [], "NB": []}
    for x, kind in zip(xs, kinds):
        own, other = ("NA", "NB") if kind[1] == "A" else ("NB", "NA")
        gate = own if kind[0] == "D" else other
        source = "S" + kind
        terms = place("ring", (OPENING, 0.5), x, LOAD_Y, {"D": own, "G": gate, "S": source})
        via1(x, LOAD_Y, own)
        if kind[0] == "D":
            metal("met1", x - 0.115, LOAD_Y - 0.195, x + 0.115, terms["G"][3], own)
        else:
            vwire("met1", x, terms["G"][3] - WIRE / 2, gate_trunk[gate], gate)
            via1(x, gate_trunk[gate], gate)
            gate_xs[gate].append(x)
        vwire("met1", x, terms["S"][1] + WIRE / 2, trunk[kind[0]], source)
        via1(x, trunk[kind[0]], source)
        sources[kind].append(x)
    implant("nsdm", [(xs[0], LOAD_Y, xs[-1], LOAD_Y)], 1.05)

    # drain and gate trunks, crossed at the ends of the row
    hwire("met2", x_left, xs[5], LOAD_Y, "NA")
    hwire("met2", xs[6], x_right, LOAD_Y, "NB")
    hwire("met2", min(gate_xs["NB"]), x_right, gate_trunk["NB"], "NB")
    hwire("met2", x_left, max(gate_xs["NA"]), gate_trunk["NA"], "NA")
    for x, net in ((x_left, "NA"), (x_right, "NB")):
        vwire("met1", x, LOAD_Y, gate_trunk[net], net)
        via1(x, LOAD_Y, net)
        via1(x, gate_trunk[net], net)

    # source trunks down to the first segment of each chain
    head_top = BANK_Y + 43.6 + 2.05
    head_bottom = BANK_Y - 2.055
    for kind, start in {"DA": 1, "CA": 4, "CB": 39, "DB": 42}.items():
        x = BANK_X + start
        y = trunk[kind[0]]
        hwire("met2", x, max(sources[kind]) if kind[1] == "A" else min(sources[kind]), y, "S" + kind)
        via1(x, y, "S" + kind)
        vwire("met1", x, y, head_top - WIRE / 2, "S" + kind)

    # Bank: DA DB CB CA repeated, a dummy at each end. Each chain runs away from its start and
    # turns head to head on its own met2 track, so the A chains mirror the B chains.
    order = ["dummy"] + [["DA", "DB", "CB", "CA"][k % 4] for k in range(42)] + ["dummy"]
    top_track = {kind: BANK_Y + 46.3 + 0.6 * k for k, kind in enumerate(["DA", "CA", "CB", "DB"])}
    bottom_track = {kind: BANK_Y - 2.8 - 0.6 * k for k, kind in enumerate(["DA", "CA", "CB", "DB"])}
    inside = (BANK_X - 2.2, BANK_Y - 5.3, BANK_X + 45.2, LOAD_Y + 3.7)
    outer = ring(*inside, "p", "VSS")
    segments = {"DA": 11, "DB": 11, "CA": 10, "CB": 10}
    dummies = {"left": BANK_X, "right": BANK_X + 43}
    for x in dummies.values():
        place("res", (43.6,), x, BANK_Y, {"A": "VSS", "B": "VSS"})
    for kind, count in segments.items():
        positions = [BANK_X + j for j, name in enumerate(order) if name == kind]
        if kind[1] == "B":
            positions.reverse()
        nets = chain_nets("S" + kind, count)
        for k, x in enumerate(positions, 1):
            top, bottom = (nets[k - 1], nets[k]) if k % 2 else (nets[k], nets[k - 1])
            place("res", (43.6,), x, BANK_Y, {"A": bottom, "B": top})
        for k in range(1, count + 1):
            at_top = k % 2 == 0
            y = top_track[kind] if at_top else bottom_track[kind]
            head = head_top - WIRE / 2 if at_top else head_bottom + WIRE / 2
            if k < count:
                stubs = positions[k - 1:k + 1]
            else:
                # chain end: out to the ring along the free end of the track, past the dummy
                where = "left" if kind[1] == "B" else "right"
                stubs = [positions[-1], dummies[where]]
                hwire("met2", positions[-1], ring_side(outer, where), y, "VSS")
                via1(ring_side(outer, where), y, "VSS")
            for x in stubs:
                vwire("met1", x, head, y, nets[k])
                via1(x, y, nets[k])
            hwire("met2", stubs[0], stubs[1], y, nets[k])
    implant("psdm", [(BANK_X, BANK_Y - 2.08, BANK_X + 43, BANK_Y + 45.68)], 0.31)
    return outer, (x_left, gate_trunk["NA"]), (x_right, gate_trunk["NB"])


def draw_mirror_block():
    """ITC mirror, second-stage tail and pair, and the preset switch, in one p+ ring.

    Returns the ring and where each net that leaves upwards on met2 starts."""
    xs = [MIRROR_X + 5.6 * k for k in range(4)]
    gaps = [x + 2.8 for x in xs[:3]]
    strip = 2.28
    upper = [("ITC", "NIS"), ("NIS", "VSS"), ("NZS", "VSS"), ("NZ", "NZS")]
    lower = [("S23", "VSS"), ("S22", "S23"), ("S21", "S22"), ("S2", "S21")]
    inside = (MIRROR_X - 3.2, MIRROR_LOWER - 3.6, MIRROR_X + 29.3, MIRROR_UPPER + 3.6)

    # two rows of l=2 rings, the lower row turned over so that the sources face each other
    tops = [place("ring", (OPENING, 2.0), x, MIRROR_UPPER, {"D": d, "S": s, "G": "NZ"})
            for x, (d, s) in zip(xs, upper)]
    bottoms = [place("ring", (OPENING, 2.0), x, MIRROR_LOWER, {"D": d, "S": s, "G": "NZ"}, rotation=180)
               for x, (d, s) in zip(xs, lower)]

    # series links: from a drain over to the gap, then along it to the source beside
    for source_k, drain_k, gap, y in ((0, 1, gaps[0], MIRROR_UPPER), (3, 2, gaps[2], MIRROR_UPPER),
                                      (3, 2, gaps[2], MIRROR_LOWER), (2, 1, gaps[1], MIRROR_LOWER),
                                      (1, 0, gaps[0], MIRROR_LOWER)):
        terms, nets, sign = (tops, upper, -1) if y == MIRROR_UPPER else (bottoms, lower, 1)
        net = nets[drain_k][0]
        via1(xs[drain_k], y, net)
        hwire("met2", xs[drain_k], gap, y, net)
        vwire("met2", gap, y, y + sign * strip, net)
        via1(gap, y + sign * strip, net)
        source = terms[source_k]["S"]
        metal("met1", min(source[0], gap), source[1], max(source[2], gap), source[3], net)

    # sources on VSS meet between the rows
    middle = (MIRROR_UPPER + MIRROR_LOWER) / 2
    hwire("met1", inside[0], xs[2], middle, "VSS")
    for terms in (tops[1], tops[2], bottoms[0]):
        vwire("met1", centre(terms["S"])[0], centre(terms["S"])[1], middle, "VSS")

    # every gate on NZ, the upper diode strapped
    joint = xs[3] + 3.4
    for terms, y in ((tops, MIRROR_UPPER + 2.74), (bottoms, MIRROR_LOWER - 2.74)):
        hwire("met1", terms[0]["G"][0] + WIRE / 2, joint, y, "NZ")
    vwire("met1", joint, MIRROR_LOWER - 2.74, MIRROR_UPPER + 2.74, "NZ")
    metal("met1", xs[3] - 0.115, MIRROR_UPPER - 0.195, xs[3] + 0.115, MIRROR_UPPER + 2.74, "NZ")
    exits = {"NZ": (xs[3] + 1.2, MIRROR_UPPER + 2.74)}
    via1(*exits["NZ"], "NZ")
    via1(xs[0], MIRROR_UPPER, "ITC")
    hwire("met2", xs[0], inside[0] - 1.5, MIRROR_UPPER, "ITC")

    # preset switch, then the second-stage pair turned over with its sources joined on top
    switch_x, pair_x = MIRROR_X + 22.0, (MIRROR_X + 25.5, MIRROR_X + 27.5)
    switch = place("ring", (OPENING, 0.15), switch_x, MIRROR_UPPER, {"D": "NA", "G": "FORCE", "S": "VSS"})
    pair = [place("ring", (OPENING, 0.25), x, MIRROR_UPPER, {"D": d, "G": g, "S": "S2"}, rotation=180)
            for x, d, g in zip(pair_x, ("NX", "NY"), ("NA", "NB"))]
    gate_y = centre(pair[0]["G"])[1]
    exits.update({"FORCE": (switch_x, centre(switch["G"])[1]), "NA": (pair_x[0] - 1.0, gate_y),
                  "NX": (pair_x[0], MIRROR_UPPER), "NY": (pair_x[1], MIRROR_UPPER),
                  "NB": (pair_x[1] + 1.0, gate_y)})
    via1(*exits["FORCE"], "FORCE")
    hwire("met1", switch_x, exits["NA"][0], MIRROR_UPPER, "NA")
    via1(exits["NA"][0], MIRROR_UPPER, "NA")
    vwire("met1", switch_x, switch["S"][1], inside[1] - 0.2, "VSS")
    for net, x in (("NA", pair_x[0]), ("NB", pair_x[1])):
        hwire("met1", exits[net][0], x, gate_y, net)
        via1(*exits[net], net)
    for net in ("NX", "NY"):
        via1(*exits[net], net)
    metal("met1", pair[0]["S"][0], pair[0]["S"][1], pair[1]["S"][2], pair[1]["S"][3], "S2")
    tie = (pair_x[0] + pair_x[1]) / 2
    via1(tie, centre(pair[0]["S"])[1], "S2")
    vwire("met2", tie, centre(pair[0]["S"])[1], MIRROR_LOWER, "S2")
    hwire("met2", xs[3], tie, MIRROR_LOWER, "S2")
    via1(xs[3], MIRROR_LOWER, "S2")
    implant("nsdm", [(xs[0] - 2.425, MIRROR_LOWER - 2.425, pair_x[1] + 0.675, MIRROR_UPPER + 2.425)],
            devices.IMPLANT)

    outer = ring(*inside, "p", "VSS")
    return outer, exits


def draw_logic_block():
    """Second-stage loads, preset gate and output gate: PMOS and NMOS side by side, gates down."""
    ends = {net: [] for net in LOGIC_CHANNEL}

    # PMOS turned over: sources up to the ring, drains out to the gap on the left
    left_x, top_y = LOGIC_PMOS
    pitch = 2.6
    pmos = [(1.0, "NX", "NX"), (1.0, "NY", "NX"), (0.35, "OK", "NY"), (0.35, "OK", "GN"),
            (0.35, "FORCE", "GN"), (0.35, "GN", "SET"), (0.35, "GN", "TM")]
    inside = (left_x - 1.2, top_y - 2.0, left_x + pitch * 6 + 1.53, top_y + 0.6)
    for k, (length, drain, gate) in enumerate(pmos):
        x = left_x + pitch * k
        terms = place("pfet", (1, length), x + length + 0.58, top_y, {"S": "VDD", "D": drain, "G": gate},
                      rotation=180)
        metal("met1", terms["S"][0], terms["S"][1], terms["S"][2], inside[3] + 0.1, "VDD")
        hwire("met1", x - 0.55, centre(terms["D"])[0], top_y - 0.5, drain)
        ends[drain].append((x - 0.55, top_y - 0.5))
        ends[gate].append((centre(terms["G"])[0], top_y - 1.32))
    implant("psdm", [(left_x, top_y - 1, left_x + pitch * 6 + 0.93, top_y)], devices.IMPLANT)
    pmos_ring = ring(*inside, "n", "VDD")

    # NMOS rings turned over: sources up, series links in the gaps beside
    first_x, y = LOGIC_NMOS
    xs = [first_x + 2.4 * m for m in range(5)]
    nmos = [("GN", "SET", "NG"), ("NG", "TM", "VSS"), ("FORCE", "GN", "VSS"), ("NO", "GN", "VSS"),
            ("OK", "NY", "NO")]
    inside = (xs[0] - 2.0, y - 1.7, xs[-1] + 2.0, y + 1.2)
    rings = [place("ring", (OPENING, 0.15), x, y, {"D": d, "G": g, "S": s}, rotation=180)
             for x, (d, g, s) in zip(xs, nmos)]
    for x, terms, (drain, gate, source) in zip(xs, rings, nmos):
        ends[gate].append((x, centre(terms["G"])[1]))
        if source == "VSS":
            metal("met1", terms["S"][0], terms["S"][1], terms["S"][2], inside[3] + 0.1, "VSS")
    for m, side in ((0, -1), (2, 1), (4, 1)):
        drain = nmos[m][0]
        hwire("met1", xs[m], xs[m] + side * 1.2, y, drain)
        ends[drain].append((xs[m] + side * 1.2, y))
    for source_m, drain_m in ((0, 1), (4, 3)):
        net = nmos[drain_m][0]
        gap = (xs[source_m] + xs[drain_m]) / 2
        via1(xs[drain_m], y, net)
        hwire("met2", xs[drain_m], gap, y, net)
        vwire("met2", gap, y, y + 0.43, net)
        via1(gap, y + 0.43, net)
        source = rings[source_m]["S"]
        metal("met1", min(source[0], gap), source[1], max(source[2], gap), source[3], net)
    implant("nsdm", [(xs[0], y, xs[-1], y)], 0.7)
    nmos_ring = ring(*inside, "p", "VSS")

    # down to the logic channel; NX, NY and FORCE go on to the main channel at its left end
    for net, points in ends.items():
        for x, start in points:
            via1(x, start, net)
            vwire("met2", x, start, LOGIC_CHANNEL[net], net)
            via1(x, LOGIC_CHANNEL[net], net)
        xs_net = [x for x, _ in points]
        if net in CHANNEL_LINK:
            xs_net.append(CHANNEL_LINK[net])
            via1(CHANNEL_LINK[net], LOGIC_CHANNEL[net], net)
        else:
            xs_net.append(PORT_RIGHT)
        hwire("met1", min(xs_net), max(xs_net), LOGIC_CHANNEL[net], net)
    return pmos_ring, nmos_ring


def draw_channel(drops):
    """Each net drops on met2 from where it starts to its met1 track in the main channel."""
    for net, points in drops.items():
        for x, y in points:
            vwire("met2", x, y, CHANNEL[net], net)
            via1(x, CHANNEL[net], net)
        hwire("met1", min(x for x, _ in points), max(x for x, _ in points), CHANNEL[net], net)


def build():
    outer, exits, ports = draw_pair_block()
    loads, entry_na, entry_nb = draw_load_block()
    mirror, mirror_exits = draw_mirror_block()
    pmos_ring, nmos_ring = draw_logic_block()

    # main channel
    drops = {net: [mirror_exits[net]] for net in CHANNEL}
    for net in ("NA", "NB", "NZ"):
        drops[net].append(exits[net])
    drops["NA"].append(entry_na)
    drops["NB"].append(entry_nb)
    for net, x in CHANNEL_LINK.items():
        drops[net].append((x, LOGIC_CHANNEL[net]))
    draw_channel(drops)

    # supplies between the rings
    vss_x, vss_y = ports.pop("VSS")
    via1(vss_x, vss_y, "VSS")
    vwire("met2", vss_x, vss_y, ring_side(loads, "top"), "VSS")
    via1(vss_x, ring_side(loads, "top"), "VSS")
    hwire("met1", loads[2] - 0.1, mirror[0] + 0.1, MIRROR_LOWER, "VSS", width=0.5)
    hwire("met1", outer[2] - 0.1, pmos_ring[0] + 0.1, LOGIC_PMOS[1] - 0.8, "VDD", width=0.5)
    x = ring_side(nmos_ring, "right")
    via1(x, ring_side(nmos_ring, "bottom"), "VSS")
    vwire("met2", x, ring_side(nmos_ring, "bottom"), ring_side(mirror, "top"), "VSS")
    via1(x, ring_side(mirror, "top"), "VSS")

    # ports
    for net, (x, y) in ports.items():
        label(TOP, "met2", net, x + 0.1, y)
    label(TOP, "met2", "ITC", MIRROR_X - 4.6, MIRROR_UPPER)
    for net in ("SET", "TM", "OK"):
        label(TOP, "met1", net, PORT_RIGHT, LOGIC_CHANNEL[net])
    label(TOP, "met1", "VDD", (outer[0] + outer[2]) / 2, ring_side(outer, "top"))
    label(TOP, "met1", "VSS", (loads[0] + loads[2]) / 2, ring_side(loads, "bottom"))


if __name__ == "__main__":
    PLAN.main(build, __doc__)
