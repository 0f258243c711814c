# PNG of a GDS in the kit's layer colours: klayout -zz -r snapshot.py -rd input=X.gds -rd output=X.png [-rd width=1000]
import os

import pya

# -rd sets these as strings; without it, input is Python's builtin
if not isinstance(globals().get("input"), str) or not isinstance(globals().get("output"), str):
    raise RuntimeError("pass -rd input=GDS -rd output=PNG")
width = int(globals().get("width", 1000))

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(input, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(output, width, max(1, round(width * box.height() / box.width())))
