# ------------------------------------------------------------------------------
# karvo_out_xfmr.py
# Output transformer halves beside the core
# ------------------------------------------------------------------------------

import json
import os

import klayout.db as db

# ==============================================================================
# Dimensions, um, p half in the core's coordinates
# ==============================================================================
# The n half is the mirror (x -> -x). Each half is a TopMetal1 primary strip
# that leaves the core's outp bus westwards through the slot in the outer gnd
# straps, under a TopMetal2 secondary strip whose east end is tied to the gnd
# plane. A gnd bar stands a port gap beyond the secondary's west end, and
# the pct port spans from the primary's end to the bar.
AXIS_Y        = 21.25    # strip centre line, mid-slot
PRIMARY_W     = 7.0      # TopMetal1
SECONDARY_W   = 2.0      # TopMetal2
PRIMARY_END   = -58.5    # primary's west end, pct
SECONDARY_END = -58.5    # secondary's west end, s1, at or beyond the primary's
PORT_GAP      = 4.0      # strip ends to the gnd bar
BAR_W         = 4.0      # gnd bar, TopMetal2 over TopMetal1
ARM_W         = 4.0      # gnd arms from the bar to the core's outer straps
ARM_GAP       = 12.0     # widest strip's edge to each arm
STUB_W        = 2.0      # secondary's gnd stub north to the plane

# ==============================================================================
# Core shapes met here (karvo_core, p half)
# ==============================================================================
BUS_X         = (-39.18, -37.18)     # outp bus, TopMetal1, y -1.2 to 43.7
PAD_X         = (-39.18, -37.18)     # outp pad, TopMetal2, y 18.34 to 24.16
STRAP_TM1_X   = (-53.56, -51.56)     # outer gnd strap, cut from y 14.25 to 28.25
STRAP_TM2_X   = (-54.06, -51.06)
SLOT_Y        = (14.25, 28.25)
TM1_GAP_Y     = (16.07, 26.43)       # gap between the TopMetal1 shapes at x -49.92 to -45.06
OPENING_NORTH = 31.45                # plane opening's north edge, x -51.06 to -25.3
TAP_Y         = (0.0, 6.7, 13.4, 29.1, 35.8, 42.5)

TM1_SPACE, TM2_SPACE = 1.64, 2.0     # TM1.b, TM2.b
TM1_DENSITY     = 15.0               # mA/um, TopMetal1
PRIMARY_CURRENT = 24.0               # mA a side under drive

SECONDARY_EAST = PAD_X[0] - TM2_SPACE
STUB_X         = (SECONDARY_EAST - STUB_W, SECONDARY_EAST)
BAR_X          = (SECONDARY_END - PORT_GAP - BAR_W, SECONDARY_END - PORT_GAP)
REACH          = max(PRIMARY_W, SECONDARY_W) / 2 + ARM_GAP
ARMS_Y         = ((AXIS_Y - REACH - ARM_W, AXIS_Y - REACH), (AXIS_Y + REACH, AXIS_Y + REACH + ARM_W))
BAR_Y          = (ARMS_Y[0][0], ARMS_Y[1][1])

OUTPUT = "build/layout/karvo_out_xfmr.gds"
PORTS  = "build/layout/karvo_out_xfmr.json"

# ==============================================================================
# Layers
# ==============================================================================
TM1, TM2, TV2 = (126, 0), (134, 0), (133, 0)
PIN_TEXT      = {TM1: (126, 25), TM2: (134, 25)}
VIA_SIZE, VIA_SPACE, VIA_ENCLOSURE = 0.9, 1.06, 0.5   # TopVia2
GRID = 0.005

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*layer)).insert(shape)


def stitch(cell, x1, y1, x2, y2):
    """TopMetal1 and TopMetal2 over one box, with TopVia2 at its least pitch."""
    box(cell, TM1, x1, y1, x2, y2)
    box(cell, TM2, x1, y1, x2, y2)
    pitch = VIA_SIZE + VIA_SPACE
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    columns = int((x2 - x1 - 2 * VIA_ENCLOSURE - VIA_SIZE) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - 2 * VIA_ENCLOSURE - VIA_SIZE) / pitch + 1e-6) + 1
    left = snap((x1 + x2 - (columns - 1) * pitch - VIA_SIZE) / 2)
    bottom = snap((y1 + y2 - (rows - 1) * pitch - VIA_SIZE) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, TV2, x, y, x + VIA_SIZE, y + VIA_SIZE)


def label(cell, layer, text, x, y):
    cell.shapes(layout.layer(*PIN_TEXT[layer])).insert(db.DText(text, x, y))


# ==============================================================================
# Checks on the dimensions
# ==============================================================================
low, high = AXIS_Y - PRIMARY_W / 2, AXIS_Y + PRIMARY_W / 2
if low - TM1_GAP_Y[0] < TM1_SPACE or TM1_GAP_Y[1] - high < TM1_SPACE:
    raise ValueError(f"primary {PRIMARY_W} um wide is within {TM1_SPACE} um of the core's TopMetal1")
if PRIMARY_W * TM1_DENSITY < PRIMARY_CURRENT:
    raise ValueError(f"primary {PRIMARY_W} um wide carries less than {PRIMARY_CURRENT} mA")
if AXIS_Y - SECONDARY_W / 2 - SLOT_Y[0] < TM2_SPACE:
    raise ValueError(f"secondary {SECONDARY_W} um wide is within {TM2_SPACE} um of the cut strap")
if ARM_GAP < TM2_SPACE:
    raise ValueError(f"the gnd arms must be {TM2_SPACE} um or more from the strips")
if ARMS_Y[0][1] > SLOT_Y[0] or ARMS_Y[1][0] < SLOT_Y[1]:
    raise ValueError("the gnd arms must meet the outer strap beyond the slot")
if PRIMARY_END > STRAP_TM2_X[0] - TM2_SPACE:
    raise ValueError("the strips must end west of the core's outer strap")
if SECONDARY_END > PRIMARY_END:
    raise ValueError("the secondary must reach at least as far west as the primary")

# ==============================================================================
# One half, p side
# ==============================================================================
half = layout.create_cell("karvo_out_xfmr_half")

# primary from the outp bus to pct
box(half, TM1, PRIMARY_END, AXIS_Y - PRIMARY_W / 2, BUS_X[1], AXIS_Y + PRIMARY_W / 2)

# secondary from s1 to its gnd stub
secondary = (AXIS_Y - SECONDARY_W / 2, AXIS_Y + SECONDARY_W / 2)
box(half, TM2, SECONDARY_END, secondary[0], SECONDARY_EAST, secondary[1])
box(half, TM2, STUB_X[0], secondary[1], STUB_X[1], OPENING_NORTH + 1.0)

# gnd bar beyond the ends, joined to both pieces of the outer strap
# the arms' vias stop short of the strap, which has its own
stitch(half, BAR_X[0], BAR_Y[0], BAR_X[1], BAR_Y[1])
for y1, y2 in ARMS_Y:
    stitch(half, BAR_X[1], y1, STRAP_TM2_X[0] - TM2_SPACE, y2)
    box(half, TM1, BAR_X[1], y1, STRAP_TM1_X[1], y2)
    box(half, TM2, BAR_X[1], y1, STRAP_TM2_X[1], y2)

# ==============================================================================
# Top cell: both halves
# ==============================================================================
top = layout.create_cell("karvo_out_xfmr")
for trans in (db.DTrans.R0, db.DTrans.M90):
    top.insert(db.DCellInstArray(half.cell_index(), db.DTrans(trans)))

for suffix, sign in (("p", 1), ("n", -1)):
    label(top, TM1, "p1" if suffix == "p" else "p2", sign * sum(BUS_X) / 2, AXIS_Y)
    label(top, TM1, "pct", sign * (PRIMARY_END + 1.0), AXIS_Y)
    label(top, TM2, "out" + suffix, sign * (SECONDARY_END + 1.0), AXIS_Y)
    label(top, TM2, "gnd", sign * sum(BAR_X) / 2, AXIS_Y)

# ==============================================================================
# Output and port positions
# ==============================================================================
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(top.cell_index())
layout.write(OUTPUT, options)

ports = {
    "dimensions_um": {
        "primary_width": PRIMARY_W, "secondary_width": SECONDARY_W,
        "primary_length": round(BUS_X[0] - PRIMARY_END, 3),
        "secondary_length": round(SECONDARY_EAST - SECONDARY_END, 3),
        "stub_width": STUB_W, "port_gap": PORT_GAP, "bar_width": BAR_W, "arm_width": ARM_W,
        "arm_gap": ARM_GAP,
        "axis_y": AXIS_Y, "primary_end_x": PRIMARY_END, "secondary_end_x": SECONDARY_END,
    },
    "taps": [[sum(BUS_X) / 2, y] for y in TAP_Y],
    "bus_x": list(BUS_X),
    "pct": {"x": [BAR_X[1], PRIMARY_END], "y": [AXIS_Y - PRIMARY_W / 2, AXIS_Y + PRIMARY_W / 2]},
    "s1": {"x": [BAR_X[1], SECONDARY_END], "y": list(secondary)},
    "bar_x": list(BAR_X),
}
with open(PORTS, "w") as stream:
    json.dump(ports, stream, indent=1)
print(f"karvo_out_xfmr: {OUTPUT}")
