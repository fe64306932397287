"""vsine_core layout picture"""

# Run as: klayout -zz -r layout/render.py -rd gds=GDS -rd out=PNG
# Writes a small PNG of the drawn core with the kit's layer colours (doc/vsine_core_layout.png).

import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = globals().get("gds", os.path.join(ROOT, "build/gds/vsine_core.gds"))
out = globals().get("out", os.path.join(ROOT, "doc/vsine_core_layout.png"))
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load the layout with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# render at 420 pixels across
bbox = view.active_cellview().cell.bbox()
width = 420
height = max(200, int(width * bbox.height() / bbox.width()))
view.save_image(out, width, height)
print(f"render.py: wrote {out} ({width} x {height})")
