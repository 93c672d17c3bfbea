# kit_cells.py  Layout of every kit cell and via master, apart
# ==============================================================================
# Usage: $PYTHON_EXE flow/kit_cells.py KIT_GDS ROUTED_GDS OUT_GDS
import sys

import klayout.db as db

GAP_UM   = 1.0
PITCH_UM = 2.0
ROW_UM   = 60.0
TOP = "kit_cells"

kit_path, routed_path, out_path = sys.argv[1:4]

# ---- kit cells ----
layout = db.Layout()
layout.read(kit_path)
cells = [cell for cell in layout.each_cell() if cell.name != TOP]
if not cells:
    sys.exit(f"kit_cells: no cell in {kit_path}")

# ---- via masters of the routed layout ----
routed = db.Layout()
routed.read(routed_path)
vias = []
for cell in routed.each_cell():
    if cell.name.upper().startswith("VIA"):
        copy = layout.create_cell(cell.name)
        copy.copy_tree(cell)
        vias.append(copy)
if not vias:
    sys.exit(f"kit_cells: no via master in {routed_path}")

# ---- one instance a cell, placed apart ----
# Rows of standard cells are alternately mirrored, so every cell is placed both ways up.
top = layout.create_cell(TOP)
placed = [(cell, db.DTrans.R0) for cell in cells] + [(cell, db.DTrans.M0) for cell in cells]
placed += [(cell, db.DTrans.R0) for cell in vias]
x = 0.0
y = 0.0
for cell, rotation in placed:
    box = cell.dbbox().transformed(db.DTrans(rotation))
    if x > 0 and x + box.width() > ROW_UM:
        x = 0.0
        y += PITCH_UM
    origin = db.DVector(x - box.left, y - box.bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, origin)))
    x += box.width() + GAP_UM

layout.write(out_path)
print(f"kit_cells = {len(cells)}")
print(f"via_masters = {len(vias)}")
