"""PNG of a drawn cell for the docs, run inside KLayout: klayout -zz -r scripts/layout_png.py -rd gds=... -rd out=..."""

import os

import pya

path = globals().get("gds")
image = globals().get("out")
if not path or not image or not os.path.isfile(path):
    raise RuntimeError("layout_png: give -rd gds=FILE (which must exist) and -rd out=FILE.png")

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                      "libs.tech", "klayout", "tech", "sky130A.lyp")
view = pya.LayoutView()
view.load_layout(path, 0)
view.max_hier()
view.load_layer_props(layers)
view.zoom_fit()
view.save_image(image, 900, 700)
