# ------------------------------------------------------------------------------
# karvo_output_stage.py
# Core with its drawn L_m joins and output transformer
# ------------------------------------------------------------------------------

import klayout.db as db

PARTS  = ["build/layout/karvo_core.gds", "build/layout/karvo_lm_coil.gds",
          "build/layout/karvo_out_xfmr.gds"]
OUTPUT = "build/layout/karvo_output_stage.gds"

# the structures are drawn for the p half in the core's coordinates; the n
# half is their mirror about the centre line
MIRROR = db.DTrans(db.DTrans.M90)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("karvo_output_stage")

for part in PARTS:
    source = db.Layout()
    source.read(part)
    cell = layout.create_cell(source.top_cell().name)
    cell.copy_tree(source.top_cell())
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    if "karvo_core" not in part:
        top.insert(db.DCellInstArray(cell.cell_index(), MIRROR))

layout.write(OUTPUT)
print(f"karvo_output_stage: {OUTPUT}")
