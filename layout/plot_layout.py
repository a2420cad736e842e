# KLayout batch script: draws build/layout/CELL.gds as a PNG for the docs, with the
# kit's layer colours. Magic's own plot leaves most layers blank in its batch mode.
#   klayout -zz -rd cell=ashen_biquad -rd png=doc/ashen_biquad_layout.png -rd width=900 -r layout/plot_layout.py
import os
import sys

import pya

cell = globals().get("cell")
png = globals().get("png")
width = int(globals().get("width", "900"))
if not cell or not png:
    sys.exit("plot_layout.py: give -rd cell=NAME -rd png=PATH")
gds = os.path.join("build", "layout", cell + ".gds")
if not os.path.exists(gds):
    sys.exit("plot_layout.py: no " + gds)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = max(1, int(round(width * box.height() / box.width())))
view.save_image(png, width, height)
print("plot_layout.py: wrote " + png)
