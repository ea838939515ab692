# ------------------------------------------------------------------------------
# karvo_core.py
# Drawn output-stage core of Karvo
# ------------------------------------------------------------------------------

import os

import klayout.db as db

# ==============================================================================
# Sizes shared with cells/karvo_core.sp
# ==============================================================================
CE_UNITS = 10    # XQ1, XQ2 m: 1.5 mA a unit
CB_UNITS = 8     # XQ3, XQ4 m: 1.9 mA a unit
CE_MIM   = 3.6   # XC4, XC5 side, um: 19 fF on each CE collector
CB_DECAP = 7.5   # XC1, XC2 side, um: 85.6 fF beside each CB base

# the kit's npn13G2 cell carries a substrate ring, so the rings abut
PITCH   = 6.7    # unit pitch along a row, um
ROW_GAP = 7.1    # rows of one device, clear of the pSD space
INNER   = 14.0   # centre line to the innermost unit, um
CB_ROW  = 16.0   # lower CE row to lower CB row, um

OUTPUT = "build/layout/karvo_core.gds"
KIT    = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# ==============================================================================
# Layers and vias
# ==============================================================================
POLY, CONT, TGO = (5, 0), (6, 0), (44, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
M1, M2, M3, M4, M5, TM1 = range(6)
GRID = 0.005

# cut layer, size, pitch and enclosure below each metal above M1
VIAS = [((19, 0), 0.19, 0.48, 0.05), ((29, 0), 0.19, 0.48, 0.05),
        ((49, 0), 0.19, 0.48, 0.05), ((66, 0), 0.19, 0.48, 0.05),
        ((125, 0), 0.42, 0.84, 0.42)]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def metal(cell, level, x1, y1, x2, y2):
    box(cell, METALS[level], x1, y1, x2, y2)


def cuts(cell, level, x1, y1, x2, y2):
    """Fill a box with the vias from metal level-1 up to level."""
    layer, size, pitch, margin = VIAS[level - 1]
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    left = round((x1 + x2 - (columns - 1) * pitch - size) / 2 / GRID) * GRID
    bottom = round((y1 + y2 - (rows - 1) * pitch - size) / 2 / GRID) * GRID
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size)


def stack(cell, low, high, x1, y1, x2, y2):
    """Metal from level low to high over one box, with vias between."""
    for level in range(low, high + 1):
        metal(cell, level, x1, y1, x2, y2)
        if level > low:
            cuts(cell, level, x1, y1, x2, y2)


def label(cell, level, text, x, y):
    number, _ = METALS[level]
    cell.shapes(layout.layer(number, 25)).insert(db.DText(text, x, y))


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, mirror, x, y)))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


# ==============================================================================
# Devices
# ==============================================================================
kit = db.Layout()
kit.read(KIT)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))

# one PCell at a time, parameters as strings
ce_mim = pcell("cmim", w=f"{CE_MIM}u", l=f"{CE_MIM}u")
cb_decap = pcell("cmim", w=f"{CB_DECAP}u", l=f"{CB_DECAP}u")
ctap_decap = pcell("cmim", w="20u", l="20u")
cb_feed = pcell("rsil", w="2u", l="7.3u", b=0)
ref_load = pcell("rppd", w="1u", l="2u", b=0)
ref_ballast = pcell("rsil", w="2u", l="2u", b=0)
pull_down = pcell("rppd", w="1u", l="16u", b=0)
ctap_ballast = pcell("rsil", w="4u", l="2.5u", b=0)
ctap_clamp = pcell("nmosHV", w="10u", l="0.45u", ng=2)
ib_clamp = pcell("nmosHV", w="2u", l="0.45u", ng=1)
tap = pcell("ptap1", w="1u", l="1u")

# ==============================================================================
# One half of the output cascode, drawn left of the centre line
# ==============================================================================
half = layout.create_cell("karvo_core_half")


def span(y, orientation, low, high):
    return sorted((y + orientation * low, y + orientation * high))


def unit_block(count, y, outward, inward):
    """Two rows of units outward from the centre line around a shared base
    bus. The lower row is flipped, so both collector buses lie outside."""
    if count % 2:
        raise ValueError(f"{count} units do not split into two rows")
    per_row = count // 2
    xs = [-(INNER + index * PITCH) for index in range(per_row)]
    outer, inner = xs[-1] - 0.975, xs[0] + 0.975
    rows = ((y, -1), (y + ROW_GAP, 1))
    for centre, orientation in rows:
        for x in xs:
            place(half, npn, x, centre, mirror=orientation < 0)
            for half_width, low, high, draw in ((0.9, -1.26, -1.02, cuts), (0.85, 1.01, 1.25, cuts),
                                                (0.925, -1.75, -1.04, metal), (0.925, 1.03, 1.75, metal)):
                bottom, top_edge = span(centre, orientation, low, high)
                draw(half, M2, x - half_width, bottom, x + half_width, top_edge)

        # buses kept 1 um off the emitter strip, which would otherwise couple
        # the CB emitter to its collector along the whole row
        low, high = span(centre, orientation, 1.75, 3.4)
        stack(half, M2, M3, outer - 4.8, low, inner, high)
        stack(half, M3, M5, outer - 4.8, low, outer - 3.0, high)
        stack(half, M2, M4, outer - 2.2 - outward, centre - 0.785, inner + inward, centre + 0.77)
    metal(half, M2, outer, y + 1.75, inner, y + ROW_GAP - 1.75)

    # collectors joined on Metal5, emitters on Metal4, beyond the outer units
    metal(half, M5, outer - 4.8, y - 3.4, outer - 3.0, y + ROW_GAP + 3.4)
    metal(half, M4, outer - 2.2, y - 0.785, outer - 0.6, y + ROW_GAP + 0.77)
    return outer, inner


# common-emitter pair of rows, emitters on gnd strips that cross the centre line
ce_outer, ce_inner = unit_block(CE_UNITS, 0.0, 9.4, INNER - 0.975)
ce_top = ROW_GAP + 2.575

# CE collector MIM at the outer end, next to the cep pin
side = CE_MIM + 1.2
stack(half, M5, TM1, ce_outer - 4.8, ce_top - 0.825, ce_outer - 3.0, ce_top + 0.825)
mim_right = ce_outer - 5.6
place(half, ce_mim, mim_right - side + 0.6, ce_top - CE_MIM / 2)
metal(half, TM1, mim_right - side / 2, ce_top - 0.825, ce_outer - 3.0, ce_top + 0.825)
stack(half, M4, M5, mim_right - side + 0.6, ROW_GAP - 0.785, mim_right - 0.6, ROW_GAP + 0.77)

# common-base pair of rows
cb_outer, cb_inner = unit_block(CB_UNITS, CB_ROW, 0.0, 0.0)

# CB decap beside the inner end of the base bus, its plate towards the centre line
base_bottom, base_top = CB_ROW + 1.75, CB_ROW + ROW_GAP - 1.75
decap_y = (base_bottom + base_top) / 2 - CB_DECAP / 2
place(half, cb_decap, -1.6 - CB_DECAP, decap_y)
metal(half, M2, cb_inner, base_bottom, -8.95, base_top)
metal(half, TM1, -12.4, base_bottom, -1.6 - CB_DECAP / 2, base_top)

# CB base feed from vcb, below the decap
feed_y = CB_ROW - 5.0
place(half, cb_feed, -1.7, feed_y, rotation=1)
metal(half, M2, -9.45, feed_y, -8.95, base_bottom)
cuts(half, M2, -9.33, feed_y + 0.1, -9.07, feed_y + 1.9)
metal(half, M2, -1.75, feed_y + 0.5, -1.25, feed_y + 1.5)
cuts(half, M2, -1.63, feed_y + 0.5, -1.37, feed_y + 1.5)

# ==============================================================================
# Top cell: both halves, mirrored about the centre line
# ==============================================================================
top = layout.create_cell("karvo_core")
place(top, half, 0, 0)
place(top, half, 0, 0, rotation=2, mirror=True)

for sign, suffix in ((-1, "p"), (1, "n")):
    label(top, M2, "in" + suffix, sign * (INNER + 2.0), ROW_GAP / 2)
    label(top, M3, "ce" + suffix, sign * -(ce_outer - 3.9), ce_top)
    label(top, M3, "eb" + suffix, sign * -(cb_outer - 1.4), CB_ROW + ROW_GAP)
    label(top, M3, "out" + suffix, sign * -(cb_outer - 3.9), CB_ROW + ROW_GAP + 2.575)
    label(top, M2, "vcb" + suffix, sign * 1.5, feed_y + 1.0)
    label(top, M5, "cbgnd" + suffix, sign * (1.6 + CB_DECAP / 2), decap_y + CB_DECAP / 2)
label(top, M3, "gnd", 0.0, 0.0)

# CB base up to its decap's top plate, one stack a side
for sign in (-1, 1):
    left, right = sorted((sign * 12.4, sign * 10.7))
    stack(top, M2, M5, left, base_bottom, right, base_top)
    metal(top, TM1, left, base_bottom, right, base_top)
    cuts(top, TM1, left, base_bottom, right, base_top)

# ==============================================================================
# Bias mirror, centre-tap decap and off clamps, below the CE rows
# ==============================================================================
TRACKS = {"gnd": -15.0, "nref": -15.8, "ncol": -16.6, "ib": -17.4,
          "vcc": -18.2, "nhelp": -19.0, "ctap": -19.8, "enb": -20.6}
taps = {net: [] for net in TRACKS}


def drop(net, x, y, level=M1, shift=0.0):
    """Pad on a terminal and an M3 line to the net's M2 track."""
    if level == M1:
        metal(top, M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        cuts(top, M2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    if level <= M2:
        metal(top, M2, x - 0.15, y + shift - 0.25, x + 0.15, y + shift + 0.25)
        cuts(top, M3, x - 0.15, y + shift - 0.25, x + 0.15, y + shift + 0.25)
    track = TRACKS[net]
    metal(top, M3, x - 0.15, min(y, track) - 0.25, x + 0.15, max(y, track) + 0.25)
    metal(top, M2, x - 0.15, track - 0.2, x + 0.15, track + 0.2)
    cuts(top, M3, x - 0.15, track - 0.2, x + 0.15, track + 0.2)
    taps[net].append(x)


def transistor(x, y, collector, base, emitter):
    place(top, npn, x, y)
    # pads on the bars keep the wide-metal space to the emitter
    drop(base, x - 0.6, y - 1.14, shift=-0.105)
    drop(emitter, x, y, level=M2)
    drop(collector, x + 0.6, y + 1.13, shift=0.105)


def resistor(cell, x, y, width, length, bottom, top_net, end):
    """A vertical resistor PCell; its terminals drop to their tracks side by side."""
    place(top, cell, x, y)
    drop(bottom, x + width / 2 - 0.3, y - end)
    drop(top_net, x + width / 2 + 0.3, y + length + end)


def clamp(x, y, width, fingers, drain, gate_x):
    """HV nMOS with a poly bar over its gates, contacted left of the device."""
    place(top, ctap_clamp if fingers == 2 else ib_clamp, x, y)
    right = x + 0.34 + (fingers - 1) * 0.83 + 0.45
    box(top, POLY, gate_x - 0.15, y + width + 0.18, right, y + width + 0.54)
    box(top, CONT, gate_x - 0.08, y + width + 0.28, gate_x + 0.08, y + width + 0.44)

    # thick oxide over the gate contact too
    box(top, TGO, gate_x - 0.6, y - 0.52, x + 0.27 + fingers * 0.83 + 0.4, y + width + 0.9)
    metal(top, M1, gate_x - 0.18, y + width + 0.21, gate_x + 0.18, y + width + 0.51)
    drop("enb", gate_x, y + width + 0.36)
    drop(drain, x + 0.98, y + width / 2)

    # sources joined below the device
    metal(top, M1, x + 0.07, y - 0.5, x + 0.23 + fingers * 0.83, y - 0.2)
    for finger in range(0, fingers + 1, 2):
        metal(top, M1, x + 0.07 + finger * 0.83, y - 0.5, x + 0.23 + finger * 0.83, y)
    drop("gnd", x + 0.15 + (fingers - 1) * 1.66, y - 0.35)


transistor(-16.0, -10.0, "ncol", "nref", "gnd")
resistor(ref_load, -11.0, -11.0, 1.0, 2.0, "ncol", "ib", 0.28)
transistor(-5.0, -10.0, "vcc", "ib", "nhelp")
resistor(ref_ballast, 1.0, -11.0, 2.0, 2.0, "nref", "nhelp", 0.2)
resistor(ctap_ballast, 5.0, -11.0, 4.0, 2.5, "nhelp", "ctap", 0.2)
clamp(12.0, -13.0, 5.0, 2, "ctap", 11.75)
clamp(17.5, -11.0, 2.0, 1, "ib", 16.1)

# helper pull-down, lying below the tracks
place(top, pull_down, 8.0, -24.5, rotation=1)
drop("gnd", 8.28, -24.0)
drop("nhelp", -8.28, -24.0)

# substrate ties
for x in (-22.0, 21.0):
    place(top, tap, x - 0.5, -10.5)
    drop("gnd", x, -10.0)

# centre-tap decap, plate on gnd
place(top, ctap_decap, -10.0, -49.0)
stack(top, M2, TM1, 12.1, -40.0, 13.86, -38.2)
metal(top, TM1, 5.0, -40.0, 13.86, -38.2)
stack(top, M2, M5, 9.0, -30.0, 9.9, -29.1)
drop("ctap", 12.98, -39.1, level=M3)
drop("gnd", 9.6, -29.5, level=M3)

# CE emitters to the bias gnd track
metal(top, M3, -0.3, TRACKS["gnd"] - 0.25, 0.3, 0.77)
cuts(top, M3, -0.3, TRACKS["gnd"] - 0.2, 0.3, TRACKS["gnd"] + 0.2)

for net, xs in taps.items():
    metal(top, M2, min(xs) - 0.5, TRACKS[net] - 0.2, max(xs) + 0.5, TRACKS[net] + 0.2)
    if net in ("ib", "vcc", "ctap", "enb"):
        label(top, M2, net, min(xs), TRACKS[net])

# ==============================================================================
# Output
# ==============================================================================
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(top.cell_index())
layout.write(OUTPUT, options)
print(f"karvo_core: {OUTPUT}")
