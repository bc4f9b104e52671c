import os
import sys

import pya

source = globals().get("gds", "build/gds/mdac.gds")
target = globals().get("png", "build/mdac.png")
width = int(globals().get("width", 800))
height = int(globals().get("height", 600))

if not os.path.exists(source):
    print(f"render.py: cannot read {source}", file=sys.stderr)
    sys.exit(1)
view = pya.LayoutView()
view.load_layout(source, False)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
# at this size the texts of the PCells and ports would only blur the drawing
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
view.save_image(target, width, height)
print(f"render: {source} drawn to {target}, {width} x {height}")
