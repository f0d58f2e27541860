# ----------------------------------------------------------------------------
# plot_trim_reg.py   writes doc/trim_reg_layout.png from the routed GDS
# ----------------------------------------------------------------------------
#
# Run by KLayout's Python ($PYTHON_EXE) after make flow.

import os
import sys

from layout_png import write_png

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS    = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "trim_reg", "base", "6_final.gds")
PNG    = os.path.join(ROOT, "doc", "trim_reg_layout.png")
PIXELS = 800

# layers shown, as (layer, datatype)
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}

if not os.path.isfile(GDS):
    sys.exit(f"{GDS}: missing, run make flow first")

write_png(GDS, PNG, SHOWN, PIXELS, PIXELS)
