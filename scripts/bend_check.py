"""Magic's poly.11 markers on a drawn cell, each held to a bend of an enclosed gate; run in KLayout.

    klayout -b -r scripts/bend_check.py -rd gds=build/gds/sumtrip_cmp.gds

Every ring NMOS has six bends (its four inner corners and the two corners where its gate
tab leaves it), and Magic's rule marks each. The check fails on a poly.11 marker that lies
on no such bend (a bent gate that encloses nothing, say), on a bend that has no marker, or
when Magic's run can't be read. Other
rules are left to the sign-off's own DRC."""

import os
import subprocess
import sys
import tempfile

import pya

MAGIC_SCRIPT = """\
crashbackups stop
gds read {gds}
load {cell}
select top cell
expand
drc euclidean on
drc style drc(full)
box grow center 10um
drc check
drc catchup
units microns
foreach {{why boxes}} [drc listall why] {{
    foreach box $boxes {{ puts "MARK [lmap value $box {{ string trimright $value um }}] $why" }}
}}
puts "MAGIC DONE"
quit -noprompt
"""
REACH = 0.02


def magic_markers(path, cell):
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                      "libs.tech", "magic", os.environ.get("PDK", "sky130A") + ".magicrc")
    with tempfile.TemporaryDirectory() as folder:
        script = os.path.join(folder, "drc.tcl")
        with open(script, "w") as handle:
            handle.write(MAGIC_SCRIPT.format(gds=os.path.abspath(path), cell=cell))
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, script], cwd=folder,
                              capture_output=True, text=True, timeout=900)
    if done.returncode != 0 or "MAGIC DONE" not in done.stdout:
        raise RuntimeError(f"Magic did not finish on {path}:\n{done.stdout[-1500:]}{done.stderr[-1500:]}")
    markers = []
    for line in done.stdout.splitlines():
        if line.startswith("MARK "):
            fields = line.split(maxsplit=5)
            x0, y0, x1, y1 = (float(value) for value in fields[1:5])
            markers.append(((x0 + x1) / 2, (y0 + y1) / 2, fields[5]))
    return markers


def gate_bends(layout, cell):
    """Concave corners of every enclosed NMOS gate: poly over n+ diffusion around a hole.

    A gate without a hole (a bent plain gate) gives no allowed bends, so its markers stray."""
    def region(layer, datatype):
        return pya.Region(cell.begin_shapes_rec(layout.layer(layer, datatype)))

    gates = (region(66, 20) & region(65, 20) & region(93, 44)).merged()
    rings = pya.Region()
    for polygon in gates.each():
        if polygon.holes() > 0:
            rings.insert(polygon)
    unit = layout.dbu
    corners = rings.corners(90.0, 90.0)
    return [((box.left + box.right) / 2 * unit, (box.bottom + box.top) / 2 * unit)
            for box in (polygon.bbox() for polygon in corners.each())]


def main():
    path = globals().get("gds")
    if not path or not os.path.isfile(path):
        raise RuntimeError("bend_check: give -rd gds=FILE, which must exist")
    layout = pya.Layout()
    layout.read(path)
    cell = layout.top_cell()
    bends = gate_bends(layout, cell)
    markers = [(x, y) for x, y, why in magic_markers(path, cell.name) if "poly.11" in why]

    def near(point, others):
        return any(abs(point[0] - x) <= REACH and abs(point[1] - y) <= REACH for x, y in others)

    stray = [point for point in markers if not near(point, bends)]
    unmarked = [point for point in bends if not near(point, markers)]
    print(f"bend_check {cell.name}: {len(markers)} poly.11 markers on {len(bends)} gate bends, "
          f"{len(stray)} off a bend, {len(unmarked)} bends without a marker")
    for x, y in stray[:10]:
        print(f"  poly.11 marker at ({x:.3f}, {y:.3f}) lies on no gate bend")
    if stray or unmarked or not bends:
        sys.exit(1)


try:
    main()
except Exception as error:  # noqa: BLE001 - KLayout would otherwise exit 0
    print(f"bend_check: {error}")
    sys.exit(1)
