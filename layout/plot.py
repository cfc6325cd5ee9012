"""Layout picture

Draws a GDS to a PNG with the kit's layer colours:
    klayout -zz -r layout/plot.py -rd gds=build/layout/apc_core.gds -rd png=doc/apc_core_layout.png
Optional: -rd width=1600 (pixels), -rd box=x1,y1,x2,y2 (um) to zoom.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = globals().get("gds") or sys.exit("plot: give -rd gds=FILE")
png = globals().get("png") or sys.exit("plot: give -rd png=FILE")
width = int(globals().get("width") or 1600)
props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

print(f"plot: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()
box = globals().get("box")
if box:
    x1, y1, x2, y2 = (float(v) for v in box.split(","))
    view.zoom_box(db.DBox(x1, y1, x2, y2))
bbox = view.box()
height = max(200, int(width * bbox.height() / bbox.width()))
view.save_image(png, width, height)
print(f"plot: wrote {png} ({width} x {height})")
