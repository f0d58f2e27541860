# ----------------------------------------------------------------------------
# plot_trim_dac.py   writes doc/trim_dac_layout.png from the DAC GDS
# ----------------------------------------------------------------------------
#
# Run by KLayout's Python ($PYTHON_EXE) after make layout.

import os

from layout_png import write_png

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS    = os.path.join(ROOT, "build", "gds", "trim_dac.gds")
PNG    = os.path.join(ROOT, "doc", "trim_dac_layout.png")

# layers shown, as (layer, datatype)
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0)}

write_png(GDS, PNG, SHOWN, 700, 1400)
