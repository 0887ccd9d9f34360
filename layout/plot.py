# Picture of a GDS
# Run: klayout -zz -r layout/plot.py -rd gds=FILE -rd png=FILE [-rd box=x0,y0,x1,y1] [-rd size=1000]
import os

import pya

gds = globals().get("gds", "build/layout/wg_core.gds")
png = globals().get("png", "doc/layout.png")
size = int(globals().get("size", "900"))
area = globals().get("box", "")

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Zoom to the cell or to the box asked for
if area:
    x0, y0, x1, y1 = (float(v) for v in area.split(","))
    view.zoom_box(pya.DBox(x0, y0, x1, y1))
else:
    view.zoom_fit()
box = view.box()
height = max(200, int(size * box.height() / box.width()))
print(f"writing {png} ({size} x {height})")
view.save_image(png, size, height)
