import json
import os

import cap_array
import pya

found = []
for nf_side, sum_side in (("bottom", "left"), ("bottom", "right"), ("bottom", "top"), ("top", "left"),
                          ("top", "bottom")):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    array = cap_array.build(layout, 6000, 6000, cap_array.plan(18, 6), nf_side=nf_side, sum_side=sum_side)
    gds = os.path.join(out, f"{nf_side}_{sum_side}.gds")  # noqa: F821
    layout.write(gds)
    box = array.outline
    found.append({"nf_side": nf_side, "sum_side": sum_side, "gds": gds,
                  "outline": [box.left, box.bottom, box.right, box.top],
                  "ports": {net: [[layer, [place.left, place.bottom, place.right, place.top]] for layer, place in places]
                            for net, places in array.ports.items()}})
with open(os.path.join(out, "ports.json"), "w") as stream:  # noqa: F821
    json.dump(found, stream)
