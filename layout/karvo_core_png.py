# ------------------------------------------------------------------------------
# karvo_core_png.py
# Picture of the drawn core for the documents
# ------------------------------------------------------------------------------

import os

import klayout.lay as lay

GDS    = "build/layout/karvo_core.gds"
OUTPUT = "doc/karvo_core_layout.png"
LAYERS = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()

# device texts clutter a picture of this size
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(OUTPUT, 1200, 900)
print(f"karvo_core_png: {OUTPUT}")
