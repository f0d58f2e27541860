# ----------------------------------------------------------------------------
# plot_trim_reg.py   writes doc/trim_reg_layout.png from the routed GDS
# ----------------------------------------------------------------------------
#
# Run by KLayout's Python ($PYTHON_EXE) after make flow.

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS    = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "trim_reg", "base", "6_final.gds")
COLORS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
PNG    = os.path.join(ROOT, "doc", "trim_reg_layout.png")
PIXELS = 800

# layers shown, as (layer, datatype)
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}

if not os.path.isfile(GDS):
    sys.exit(f"{GDS}: missing, run make flow first")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(COLORS)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(PNG, PIXELS, PIXELS, 0, 0, 0, db.DBox(), False)
print("wrote", PNG)
