# Run from the project root after `make layout`:
#   klayout -zz -r layout/plot.py
import os

import pya

gds = "build/layout/csa.gds"
png = "doc/plots/csa_layout.png"
if not os.path.exists(gds):
    raise SystemExit(f"{gds} is missing: run make layout first")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# A flat strip: keep the width and follow the layout's aspect ratio.
box = view.active_cellview().cell.dbbox()
width = 1200
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
