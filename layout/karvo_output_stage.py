# ------------------------------------------------------------------------------
# karvo_output_stage.py
# Core with its drawn L_m joins and output transformer
# ------------------------------------------------------------------------------

import klayout.db as db

# each part with whether its mirror is placed too: the L_m join is drawn for
# the p half, the output transformer with both halves
PARTS  = [("build/layout/karvo_core.gds", False), ("build/layout/karvo_lm_coil.gds", True),
          ("build/layout/karvo_out_xfmr.gds", False)]
OUTPUT = "build/layout/karvo_output_stage.gds"

# the n half is the p half's mirror about the centre line
MIRROR = db.DTrans(db.DTrans.M90)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("karvo_output_stage")

for part, mirrored in PARTS:
    source = db.Layout()
    source.read(part)
    cell = layout.create_cell(source.top_cell().name)
    cell.copy_tree(source.top_cell())
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    if mirrored:
        top.insert(db.DCellInstArray(cell.cell_index(), MIRROR))

layout.write(OUTPUT)
print(f"karvo_output_stage: {OUTPUT}")
