# ----------------------------------------------------------------------------
# layout_png.py   PNG of a GDS through KLayout's view
# ----------------------------------------------------------------------------

import os

import klayout.db as db
import klayout.lay as lay

COLORS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                      "sg13g2.lyp")


def write_png(gds, png, shown, width, height):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(COLORS)
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print("wrote", png)
