# ----------------------------------------------------------------------------
# pcells.py   IHP HV MOS PCells written to one GDS per size
# ----------------------------------------------------------------------------
#
# Run by KLayout's Python ($PYTHON_EXE) as pcells.py FOLDER KIND:W:L:NG ...

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.insert(0, KIT)
sys.path.insert(0, os.path.join(KIT, "pycell4klayout-api", "source", "python"))

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library


def cell_name(spec):
    return spec.replace(":", "_").replace(".", "p")


def write_cell(folder, spec):
    kind, width, length, fingers = spec.split(":")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    device = layout.create_cell(kind, "SG13_dev",
                                {"w": width, "l": length, "ng": fingers})
    cell = layout.create_cell(cell_name(spec))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    cell.flatten(True)
    layout.write(os.path.join(folder, cell_name(spec) + ".gds"))


# ----------------------------------------------------------------------------
# One size at a time
# ----------------------------------------------------------------------------

folder = sys.argv[1]
os.makedirs(folder, exist_ok=True)
for spec in sys.argv[2:]:
    write_cell(folder, spec)
    print("pcell", spec)
