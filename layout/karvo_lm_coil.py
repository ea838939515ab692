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
# The join leaves the ebp pad southwards along the pad's east edge, runs east
# below the gap between the pads and turns north into the cep bar. Its run
# sits on the spacing to the ground plane's opening and its leg on the
# spacing to the inp pad, which is as long as the opening allows.
WIDTH = 2.0       # TopMetal2 line
RUN_Y = 17.35     # centre of the eastward run
LEG_X = -17.78    # centre of the northward leg into the cep bar

CORE   = "build/layout/karvo_core.gds"
OUTPUT = "build/layout/karvo_lm_coil.gds"

TM2, TM2_PIN = (134, 0), (134, 25)
TM1          = (126, 0)
RULES = {TM2: (2.0, 2.0), TM1: (1.64, 1.64)}   # TM2.a/b and TM1.a/b: width, space
OUTPUT_LEAD_X = -34.0                          # the output lead runs west of this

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

drop_x = ebp.right - WIDTH / 2
points = [db.DPoint(drop_x, ebp.bottom + WIDTH / 2), db.DPoint(drop_x, RUN_Y),
          db.DPoint(LEG_X, RUN_Y), db.DPoint(LEG_X, cep.bottom + WIDTH / 2)]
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
dimensions = {"width": WIDTH, "run_y": RUN_Y, "leg_x": LEG_X}
with open(OUTPUT.replace(".gds", ".json"), "w") as stream:
    json.dump({"drawing": "layout/karvo_lm_coil.py", "cell": "karvo_lm_coil",
               "dimensions_um": dimensions,
               "centre_line_um": round(sum(a.distance(b) for a, b in zip(points, points[1:])), 3)},
              stream, indent=1)
print(f"karvo_lm_coil: {OUTPUT}")
