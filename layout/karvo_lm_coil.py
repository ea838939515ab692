# ------------------------------------------------------------------------------
# karvo_lm_coil.py
# Drawn L_m join from the ebp pad to the cep pad
# ------------------------------------------------------------------------------

import json
import os

import klayout.db as db

# ==============================================================================
# Dimensions, um, in the core's coordinates (p half)
# ==============================================================================
# The join leaves the cep bar westwards above the ebp pad, turns south past
# the pad's west side, runs back east below it and enters the pad from the
# south, so it loops once round the pad. Every leg sits on the spacing to the
# ground plane's opening, the outp pad or the ebp pad, which makes the loop
# as large as the opening allows.
WIDTH   = 2.0       # TopMetal2 line
ARM_Y   = 25.15     # centre of the westward arm from the cep bar
WEST_X  = -34.18    # centre of the southward leg
SOUTH_Y = 14.05     # centre of the eastward run below the pad
EAST_X  = -28.3     # centre of the northward leg into the ebp pad

CORE   = "build/layout/karvo_core.gds"
OUTPUT = "build/layout/karvo_lm_coil.gds"

TM2, TM2_PIN = (134, 0), (134, 25)
TM1          = (126, 0)
RULES = {TM2: (2.0, 2.0), TM1: (1.64, 1.64)}   # TM2.a/b and TM1.a/b: width, space
OUTPUT_LEAD_X = -35.18                         # 2 um east of the outp pad

# ==============================================================================
# Pads of the core
# ==============================================================================
core = db.Layout()
core.read(CORE)
core_top = core.top_cell()


def pad(label):
    """The core's TopMetal2 shape under a pin label."""
    texts = db.Texts(core_top.begin_shapes_rec(core.layer(*TM2_PIN)))
    metal = db.Region(core_top.begin_shapes_rec(core.layer(*TM2))).merged()
    for text in texts.each():
        if text.string == label:
            point = text.position()
            for polygon in metal.each():
                if polygon.inside(point):
                    return polygon.bbox().to_dtype(core.dbu)
    raise ValueError(f"no TopMetal2 pad under the label {label} in {CORE}")


ebp, cep = pad("ebp"), pad("cep")

# ==============================================================================
# Join
# ==============================================================================
layout = db.Layout()
layout.dbu = core.dbu
cell = layout.create_cell("karvo_lm_coil")

points = [db.DPoint(cep.left + WIDTH / 2, ARM_Y), db.DPoint(WEST_X, ARM_Y),
          db.DPoint(WEST_X, SOUTH_Y), db.DPoint(EAST_X, SOUTH_Y),
          db.DPoint(EAST_X, ebp.bottom + WIDTH / 2)]
join = db.DPath(points, WIDTH)
cell.shapes(layout.layer(*TM2)).insert(join)

# ==============================================================================
# Rule checks against the core's shapes
# ==============================================================================
errors = []
if join.bbox().left < OUTPUT_LEAD_X:
    errors.append(f"the join reaches x = {join.bbox().left:.2f} um, west of {OUTPUT_LEAD_X} um")

scale = int(round(1 / layout.dbu))
for layer, (width, space) in RULES.items():
    drawn = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    if drawn.is_empty():
        continue
    merged = (db.Region(core_top.begin_shapes_rec(core.layer(*layer))) + drawn).merged()
    reach = drawn.sized(int(round(space * scale)))
    for kind, limit, found in (("width", width, merged.width_check(int(round(width * scale)))),
                               ("space", space, merged.space_check(int(round(space * scale))))):
        for pair in found.each():
            if not (reach & db.Region(pair.bbox())).is_empty():
                errors.append(f"layer {layer[0]} {kind} below {limit} um at {pair.bbox().to_dtype(layout.dbu)}")

if errors:
    raise SystemExit("karvo_lm_coil: " + "; ".join(errors))

# ==============================================================================
# Output
# ==============================================================================
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
dimensions = {"width": WIDTH, "arm_y": ARM_Y, "west_x": WEST_X, "south_y": SOUTH_Y, "east_x": EAST_X}
with open(OUTPUT.replace(".gds", ".json"), "w") as stream:
    json.dump({"drawing": "layout/karvo_lm_coil.py", "cell": "karvo_lm_coil",
               "dimensions_um": dimensions,
               "centre_line_um": round(sum(a.distance(b) for a, b in zip(points, points[1:])), 3)},
              stream, indent=1)
print(f"karvo_lm_coil: {OUTPUT}")
