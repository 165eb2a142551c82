"""Top cell of a drawn core cell: device placement, met1/met2 wiring with nets, and a check of that wiring."""

import argparse
import math
import os
import sys

import gdstk

import devices
from devices import box, snap

PAD = 0.16            # half side of a via1 landing
WIRE = 0.32           # routing width on met1 and met2, equal to a via landing
SPACE = 0.14          # met1 and met2 spacing

MAKERS = {"pfet": devices.pfet, "ring": devices.nring, "res": devices.res_high_po, "stack": devices.pfet_stack}


def centre(rect):
    return (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2


def turn(rect, rotation, x, y):
    """A box in a device cell, turned by a multiple of 90 degrees and moved to x, y."""
    corners = []
    for px, py in ((rect[0], rect[1]), (rect[2], rect[3])):
        if rotation == 90:
            px, py = -py, px
        elif rotation == 180:
            px, py = -px, -py
        elif rotation == 270:
            px, py = py, -px
        corners.append((px + x, py + y))
    (ax, ay), (bx, by) = corners
    return (snap(min(ax, bx)), snap(min(ay, by)), snap(max(ax, bx)), snap(max(ay, by)))


def ring_side(outer, side):
    """Centre line of one side of a tap ring."""
    half = devices.TAP_WIDTH / 2
    return {"left": outer[0] + half, "bottom": outer[1] + half, "right": outer[2] - half, "top": outer[3] - half}[side]


class Floorplan:
    """The top cell, and every met1 and met2 shape drawn in it with its net."""

    def __init__(self, name, naming):
        self.top = gdstk.Cell(name)
        self.naming = naming
        self.shapes = []
        self.vias = []
        self.cells = {}

    def metal(self, layer, x0, y0, x1, y1, net):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        box(self.top, layer, x0, y0, x1, y1)
        self.shapes.append((layer, (snap(x0), snap(y0), snap(x1), snap(y1)), net))

    def hwire(self, layer, x0, x1, y, net, width=WIRE):
        x0, x1 = sorted((x0, x1))
        self.metal(layer, x0 - width / 2, y - width / 2, x1 + width / 2, y + width / 2, net)

    def vwire(self, layer, x, y0, y1, net, width=WIRE):
        y0, y1 = sorted((y0, y1))
        self.metal(layer, x - width / 2, y0 - width / 2, x + width / 2, y1 + width / 2, net)

    def via1(self, x, y, net):
        self.metal("met1", x - PAD, y - PAD, x + PAD, y + PAD, net)
        self.metal("met2", x - PAD, y - PAD, x + PAD, y + PAD, net)
        box(self.top, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.vias.append((snap(x), snap(y), net))

    def stack(self, bottom, top, x, y, net, half=(0.3, 0.3)):
        """Via stack on a box of half sides half; its met1 and met2 are checked."""
        rect = (x - half[0], y - half[1], x + half[0], y + half[1])
        devices.via(self.top, bottom, top, *rect)
        for layer in ("met1", "met2"):
            if devices.STACK.index(bottom) <= devices.STACK.index(layer) <= devices.STACK.index(top):
                self.shapes.append((layer, tuple(snap(v) for v in rect), net))
        if bottom == "met1":
            self.vias.append((snap(x), snap(y), net))

    def cell_of(self, kind, size):
        key = (kind,) + size
        if key not in self.cells:
            self.cells[key] = MAKERS[kind](self.naming(kind, size), *size)
        return self.cells[key]

    def place(self, kind, size, x, y, nets, rotation=0):
        """Reference one device and return its terminal boxes in top-cell coordinates."""
        cell, terminals = self.cell_of(kind, size)
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.radians(rotation)))
        placed = {}
        for name, rect in terminals.items():
            rect = rect[0] if isinstance(rect, list) else rect
            placed[name] = turn(rect, rotation, x, y)
            self.shapes.append(("met1", placed[name], nets[name]))
        return placed

    def ring(self, x0, y0, x1, y1, kind, net):
        """Tap ring around a box; its met1 joins the net."""
        outer = devices.tap_ring(self.top, x0, y0, x1, y1, kind)
        for rect in ((outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                     (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)):
            self.shapes.append(("met1", tuple(snap(v) for v in rect), net))
        return outer

    def check_wiring(self):
        """Shorts, spacing and opens among the metal drawn here and the device terminals.

        Only the shapes and vias drawn through this class are seen, so the devices' own layers
        are left to Magic and netgen."""
        shapes = self.shapes
        count = len(shapes)
        parent = list(range(count))

        def root(i):
            while parent[i] != i:
                parent[i] = parent[parent[i]]
                i = parent[i]
            return i

        faults = []
        for layer in ("met1", "met2"):
            index = sorted((i for i in range(count) if shapes[i][0] == layer), key=lambda i: shapes[i][1][0])
            for position, a in enumerate(index):
                ra, net_a = shapes[a][1], shapes[a][2]
                for b in index[position + 1:]:
                    rb, net_b = shapes[b][1], shapes[b][2]
                    if rb[0] > ra[2] + SPACE:
                        break
                    dx = max(rb[0] - ra[2], ra[0] - rb[2])
                    dy = max(rb[1] - ra[3], ra[1] - rb[3])
                    if net_a == net_b:
                        if dx <= 1e-6 and dy <= 1e-6:
                            parent[root(a)] = root(b)
                    elif math.hypot(max(dx, 0), max(dy, 0)) < SPACE - 1e-6:
                        faults.append(f"{layer} {net_a} {ra} touches or comes within {SPACE} um of {net_b} {rb}")
        for x, y, net in self.vias:
            hits = [i for i, (_, r, _) in enumerate(shapes) if r[0] <= x <= r[2] and r[1] <= y <= r[3]]
            for i in hits:
                if shapes[i][2] != net:
                    faults.append(f"via1 of {net} at ({x}, {y}) lands on {shapes[i][2]}")
                parent[root(i)] = root(hits[0])
        pieces = {}
        for i, (_, rect, net) in enumerate(shapes):
            pieces.setdefault(net, {}).setdefault(root(i), rect)
        for net, roots in sorted(pieces.items()):
            if len(roots) > 1:
                faults.append(f"{net} is in {len(roots)} pieces, e.g. at {list(roots.values())[:3]}")
        return faults

    def write(self, path):
        """GDS of the top cell and its devices; raises with every fault if the wiring is wrong."""
        faults = self.check_wiring()
        if faults:
            raise ValueError(f"wiring faults in {self.top.name}, no GDS written:\n" + "\n".join(faults))
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(self.top, *self.top.dependencies(True))
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        library.write_gds(path)

    def main(self, build, description):
        """Command line of a layout script: --out names the GDS."""
        parser = argparse.ArgumentParser(description=description)
        parser.add_argument("--out", default=f"build/gds/{self.top.name}.gds")
        args = parser.parse_args()
        build()
        try:
            self.write(args.out)
        except ValueError as error:
            sys.exit(f"{self.top.name}: {error}")
