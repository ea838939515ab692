# ------------------------------------------------------------------------------
# karvo_core.py
# Drawn output-stage core of Karvo
# ------------------------------------------------------------------------------

import os

import klayout.db as db

# ==============================================================================
# Sizes shared with cells/karvo_core.sp
# ==============================================================================
UNITS      = 12     # XQ1 to XQ4 m: 1.2 mA a unit at rest
ROWS       = 2      # rows a device, so that pins stay put as units are added
CE_MIM     = (7.8, 3.6)   # XC4, XC5 along and across the row, um: 42 fF on each CE collector
CB_DECAP   = (4.8, 2.8)   # XC1, XC2 piece w, l, um: 20.8 fF
DECAPS     = 3      # pieces a half-row: 12 a side, 249 fF on each CB base
CTAP_DECAP = 20.0   # XC3 side, um

# ==============================================================================
# Floorplan, um
# ==============================================================================
# Each half is drawn in a row frame: x along its rows, y away from the centre
# line. The top cell turns the p half so that the rows run north, and mirrors
# it for the n half, so pin spacing across the centre line does not grow with
# the unit count.
PITCH    = 6.7     # unit pitch along a row; the kit cell's pSD rings abut
MID_GAP  = 9.0     # extra space at mid-row for the inp, cep, ebp and outp taps
CE_PAIR  = 7.1     # CE rows face each other across their base bus
CB_PAIR  = 9.56    # CB rows face each other across their bus, 3.8 um from each
BUS_EDGE = 2.78    # CE row centre to its collector bus, over 2 um beyond the strip
BUS      = 2.0     # collector bus width on TopMetal1

CE_ROW_A = 9.28                      # flipped, collectors towards the centre line
CE_ROW_B = CE_ROW_A + CE_PAIR
CB_ROW_1 = 33.4                      # collectors away from the CE rows; the decap row
                                     # and shield lie between
CB_ROW_2 = CB_ROW_1 + CB_PAIR        # flipped

PER_ROW = UNITS // ROWS
UNIT_X  = [i * PITCH + (MID_GAP if i >= PER_ROW // 2 else 0.0) for i in range(PER_ROW)]
MID     = (UNIT_X[PER_ROW // 2 - 1] + UNIT_X[PER_ROW // 2]) / 2
FIRST, LAST = UNIT_X[0], UNIT_X[-1]

SOUTH_BAR = (FIRST - 8.5, FIRST - 4.5)   # gnd on TopMetal2 across the south end
NORTH_BAR = (LAST + 4.5, LAST + 8.5)
FEED_X    = LAST + 15.0                  # vcb feed beyond the north bar
INP_TAP   = -2.95                        # inp and cep straps side by side at mid-row
CEP_TAP   = 2.95
OUT_SLOT  = (MID - 7.0, MID + 7.0)       # gap in the outer gnd straps for the output transformer

OUTPUT = "build/layout/karvo_core.gds"
KIT    = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

if UNITS % ROWS or PER_ROW % 2:
    raise ValueError(f"{UNITS} units do not fold into {ROWS} rows with a middle tap")

# ==============================================================================
# Layers and vias
# ==============================================================================
POLY, CONT, TGO, NWELL = (5, 0), (6, 0), (44, 0), (31, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
M1, M2, M3, M4, M5, TM1, TM2 = range(7)
GRID = 0.005

# cut layer, size, pitch and enclosure below each metal above Metal1
VIAS = [((19, 0), 0.19, 0.48, 0.05), ((29, 0), 0.19, 0.48, 0.05),
        ((49, 0), 0.19, 0.48, 0.05), ((66, 0), 0.19, 0.48, 0.05),
        ((125, 0), 0.42, 0.84, 0.42), ((133, 0), 0.9, 1.96, 0.5)]

# the kit filler's keep-outs: NoMetFiller for every metal, and the no-fill
# datatypes of Activ and GatPoly
NO_METAL_FILL = (160, 0)
NO_FILL       = [(1, 23), (5, 23)]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

IDENTITY = db.DTrans()


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2, trans=IDENTITY):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layout.layer(*layer)).insert(shape.transformed(trans))


def metal(cell, level, x1, y1, x2, y2, trans=IDENTITY):
    box(cell, METALS[level], x1, y1, x2, y2, trans)


def cuts(cell, level, x1, y1, x2, y2, trans=IDENTITY):
    """Fill a box with the vias from metal level-1 up to level."""
    layer, size, pitch, margin = VIAS[level - 1]
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    columns = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(cell, layer, x, y, x + size, y + size, trans)
    return columns * rows


def line_of_cuts(cell, level, count, x, y1, y2):
    """count vias at their least pitch, centred on x between y1 and y2."""
    layer, size, _, _ = VIAS[level - 1]
    pitch = size + (0.22 if level <= M5 else 0.42 if level == TM1 else 1.06)
    start = x - ((count - 1) * pitch + size) / 2
    for index in range(count):
        left = snap(start + index * pitch)
        box(cell, layer, left, y1, left + size, y2)


def stack(cell, low, high, x1, y1, x2, y2, trans=IDENTITY):
    """Metal from level low to high over one box, with vias between."""
    for level in range(low, high + 1):
        metal(cell, level, x1, y1, x2, y2, trans)
        if level > low:
            cuts(cell, level, x1, y1, x2, y2, trans)


def label(cell, level, text, x, y, trans=IDENTITY):
    number, _ = METALS[level]
    point = trans * db.DPoint(x, y)
    cell.shapes(layout.layer(number, 25)).insert(db.DText(text, point.x, point.y))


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
ce_mim = pcell("cmim", w=f"{CE_MIM[0]}u", l=f"{CE_MIM[1]}u")
cb_decap = pcell("cmim", w=f"{CB_DECAP[0]}u", l=f"{CB_DECAP[1]}u")
ctap_decap = pcell("cmim", w=f"{CTAP_DECAP}u", l=f"{CTAP_DECAP}u")
cb_feed = pcell("rsil", w="2u", l="7.3u", b=0)
ref_load = pcell("rppd", w="2.2u", l="5.28u", b=0)
ref_ballast = pcell("rsil", w="2u", l="2u", b=0)
pull_down = pcell("rppd", w="1u", l="16u", b=0)
ctap_ballast = pcell("rsil", w="4u", l="2.5u", b=0)
ctap_clamp = pcell("nmosHV", w="10u", l="0.45u", ng=2)
ib_clamp = pcell("nmosHV", w="2u", l="0.45u", ng=1)
tap = pcell("ptap1", w="1u", l="1u")
antenna = pcell("dpantenna", w="0.78u", l="0.78u")
well_tap = pcell("ntap1", w="1u", l="1u")

# ==============================================================================
# One array unit, in its own frame: base bar below, collector bar above
# ==============================================================================
# unit frame: emitter at the origin, collector bar at v = 1.13, base bar at
# v = -1.14; orientation -1 flips v, so a row can face either way
RING_OUT = (-3.15, -3.13, 3.15, 3.58)
RING_IN  = (-2.65, -2.63, 2.65, 3.08)

# outlines of the devices inside the cascode, kept out of two no-fill layers
devices = []


class Unit:
    def __init__(self, cell, x, y, orientation):
        self.cell, self.x, self.y, self.o = cell, x, y, orientation

    def box(self, layer, u1, v1, u2, v2):
        box(self.cell, layer, self.x + u1, self.y + self.o * v1, self.x + u2, self.y + self.o * v2)

    def metal(self, level, u1, v1, u2, v2):
        self.box(METALS[level], u1, v1, u2, v2)

    def cut_row(self, level, count, v1, v2):
        layer, size, _, _ = VIAS[level - 1]
        pitch = size + (0.22 if level <= M5 else 0.42)
        start = -((count - 1) * pitch + size) / 2
        for index in range(count):
            u = start + index * pitch
            self.box(layer, u, v1, u + size, v2)

    def cut_grid(self, level, columns, rows, v_bottom):
        layer, size, _, _ = VIAS[level - 1]
        left = -((columns - 1) * 0.41 + size) / 2
        for column in range(columns):
            for row in range(rows):
                u, v = left + column * 0.41, v_bottom + row * 0.41
                self.box(layer, u, v, u + size, v + size)


def draw_unit(cell, x, y, orientation, bus_cuts, strip_levels, riser_top=4.335):
    """A kit npn13G2 with five Via1 on each bar, its emitter up to Metal5 and
    its collector up to its bus on TopMetal1."""
    place(cell, npn, x, y, mirror=orientation < 0)
    unit = Unit(cell, x, y, orientation)
    devices.append(db.DBox(x - 3.35, y - 3.78, x + 3.35, y + 3.78))

    # collector: Metal1 from the bar out to ten Via1 1.4 um beyond the
    # emitter pad, so that no collector Metal2 lies beside the pad. The plate
    # is 2.2 um each way for the 2 mA of a unit under drive, through a notch
    # in the substrate ring's Metal1.
    unit.metal(M1, -1.1, 1.01, 1.1, 3.3)
    unit.cut_row(M2, 5, 2.21, 2.40)
    unit.cut_row(M2, 5, 2.62, 2.81)
    unit.metal(M2, -0.965, 2.16, 0.965, riser_top)
    if bus_cuts:
        for level in (M3, M4, M5):
            unit.cut_row(level, 5, 3.685, 3.875)
            unit.cut_row(level, 5, 4.095, 4.285)
            unit.metal(level, -0.965, 3.635, 0.965, 4.335)
        unit.metal(M5, -0.73, 3.47, 0.73, 4.09)
        unit.cut_row(TM1, 2, 3.57, 3.99)

    # base: five Via1 to a Metal2 tongue out to the base bus
    unit.cut_row(M2, 5, -1.235, -1.045)
    unit.metal(M2, -0.965, -1.75, 0.965, -1.04)

    # emitter: the kit's Metal2 pad up to the row's strip, cuts kept in the
    # pad's lower part, away from the collector
    for level in strip_levels:
        unit.cut_grid(level, 4, 2, -0.735)

    # contacted substrate ring; the Metal1 ring is strapped to gnd
    x1, y1, x2, y2 = RING_OUT
    i1, j1, i2, j2 = RING_IN
    for u1, v1, u2, v2 in ((x1, y1, x2, j1), (x1, j2, -1.35, y2), (1.35, j2, x2, y2),
                           (x1, y1, i1, y2), (i2, y1, x2, y2)):
        unit.metal(M1, u1, v1, u2, v2)
    for step in range(11):
        u = -2.5 + step * 0.5
        for v in ((y1 + j1) / 2, (j2 + y2) / 2):
            if v > 0 and abs(u) < 1.4:
                continue
            unit.box(CONT, u - 0.08, v - 0.08, u + 0.08, v + 0.08)
    for step in range(12):
        v = -2.5 + step * 0.5
        for u in ((x1 + i1) / 2, (i2 + x2) / 2):
            unit.box(CONT, u - 0.08, v - 0.08, u + 0.08, v + 0.08)


def emitter_strip(cell, y, orientation, x1, x2, levels, low_edge):
    """The row's emitter strip over the units' pads, from low_edge (towards
    the base) to the pad's cuts."""
    low, high = sorted((y + orientation * low_edge, y - orientation * 0.085))
    for level in levels:
        metal(cell, level, x1, low, x2, high)
    return low, high


def collector_bus(cell, y, orientation):
    low, high = sorted((y + orientation * BUS_EDGE, y + orientation * (BUS_EDGE + BUS)))
    metal(cell, TM1, FIRST - 1.2, low, LAST + 1.2, high)
    return low, high


# ==============================================================================
# One half of the output cascode, in its row frame
# ==============================================================================
half = layout.create_cell("karvo_core_half")
south, north = FIRST - 0.965 - 0.3, LAST + 0.965 + 0.3

# ------------------------------------------------------------------------------
# Common-emitter rows, base bus between them, collectors outside
# ------------------------------------------------------------------------------
ce_rows = ((CE_ROW_A, -1), (CE_ROW_B, 1))
ce_strips, cep_buses = [], []
for y, orientation in ce_rows:
    for x in UNIT_X:
        draw_unit(half, x, y, orientation, bus_cuts=True, strip_levels=(M3, M4, M5))
    ce_strips.append(emitter_strip(half, y, orientation, SOUTH_BAR[0] + 0.5, NORTH_BAR[1] - 0.5,
                                   (M3, M4, M5), -0.785))
    cep_buses.append(collector_bus(half, y, orientation))

    # gnd stitched to the strip at every unit, through TopMetal1 to TopMetal2
    for x in UNIT_X:
        v = y - orientation * 0.445
        line_of_cuts(half, TM1, 4, x, v - 0.21, v + 0.21)
        metal(half, TM1, x - 2.1, v - 0.95, x + 2.1, v + 0.95)
        box(half, VIAS[TM2 - 1][0], x - 0.45, v - 0.45, x + 0.45, v + 0.45)

    # the substrate rings meet the strip between neighbours, except across
    # the mid-row gap
    for left, right in zip(UNIT_X, UNIT_X[1:]):
        if right - left > PITCH + 0.01:
            continue
        gap = (left + right) / 2
        low, high = sorted((y - orientation * 0.5, y + orientation * 0.3))
        metal(half, M1, left + 2.65, low, right - 2.65, high)
        v = y - orientation * 0.2
        box(half, VIAS[0][0], gap - 0.095, v - 0.095, gap + 0.095, v + 0.095)
        metal(half, M2, gap - 0.3, v - 0.2, gap + 0.3, v + 0.2)
        box(half, VIAS[1][0], gap - 0.095, v - 0.095, gap + 0.095, v + 0.095)

# gnd on TopMetal2 over both CE rows and across the centre line, where it
# joins the other half's emitters, open at mid-row for the inp and cep straps
# except for a bridge beside the centre line
ground_high = CE_ROW_B - 0.445 + 1.5
metal(half, TM2, SOUTH_BAR[0], 0.0, MID - 6.9, ground_high)
metal(half, TM2, MID + 6.9, 0.0, NORTH_BAR[1], ground_high)
metal(half, TM2, MID - 6.9, 0.0, MID + 6.9, cep_buses[0][0] - 2.0)

# emitter strips grounded at both ends through the end bars
for (low, high), (y, orientation) in zip(ce_strips, ce_rows):
    v = y - orientation * 0.445
    for x1, x2 in (SOUTH_BAR, NORTH_BAR):
        cuts(half, M4, x1 + 0.5, low, x2 - 0.5, high)
        cuts(half, M5, x1 + 0.5, low, x2 - 0.5, high)
        metal(half, TM1, x1 + 0.5, v - 0.95, x2 - 0.5, v + 0.95)
        line_of_cuts(half, TM1, 3, (x1 + x2) / 2, v - 0.21, v + 0.21)
        cuts(half, TM2, x1 + 0.5, v - 0.95, x2 - 0.5, v + 0.95)

# shared base bus, Metal2 to Metal4, fed at mid-row from the inp pin
base_low, base_high = CE_ROW_A + 1.75, CE_ROW_B - 1.75
base_mid = (base_low + base_high) / 2
stack(half, M2, M4, south, base_low, north, base_high)
inp_x = MID + INP_TAP
stack(half, M4, M5, inp_x - 1.95, base_low, inp_x + 1.95, base_high)
stack(half, M5, TM1, inp_x - 0.95, base_mid - 1.93, inp_x + 0.95, base_mid + 1.93)
cuts(half, TM2, inp_x - 0.95, base_mid - 1.93, inp_x + 0.95, base_mid + 1.93)
metal(half, TM2, inp_x - 1.95, base_mid - 1.95, inp_x + 1.95, base_mid + 1.95)

# cep: the two buses joined beside it on TopMetal2, the pin at the upper one
cep_x = MID + CEP_TAP
cep_low, cep_high = cep_buses[0][0], cep_buses[1][1]
# each bus is also covered down to the ebp pad's row, so that four TopVia2
# a bus carry the L_m current (1.1 ohm a cut)
metal(half, TM2, cep_x - 1.95, cep_low, cep_x + 1.95, cep_high)
for low, high in cep_buses:
    metal(half, TM2, MID - 2.9, low, cep_x + 1.95, high)
    line_of_cuts(half, TM2, 4, (MID - 2.9 + cep_x + 1.95) / 2, (low + high) / 2 - 0.45, (low + high) / 2 + 0.45)

# CE collector MIM at mid-row, its top plate on the inner cep bus and its
# bottom plate tied to the inner emitter strip on Metal5; the strap to the
# bus follows the kit cell's own TopMetal1, whose inset varies with w
mim_y = cep_buses[0][0] - CE_MIM[1] + 0.03
place(half, ce_mim, MID - CE_MIM[0] / 2, mim_y)
plate = ce_mim.dbbox_per_layer(layout.layer(*METALS[TM1]))
metal(half, TM1, MID - CE_MIM[0] / 2 + plate.left, mim_y + 0.54, MID - CE_MIM[0] / 2 + plate.right, cep_buses[0][1])
metal(half, M5, MID - 1.0, mim_y + CE_MIM[1] + 0.4, MID + 1.0, ce_strips[0][0] + 0.1)

# ------------------------------------------------------------------------------
# Common-base rows, collector bus between them, bases outside
# ------------------------------------------------------------------------------
cb_rows = ((CB_ROW_1, 1), (CB_ROW_2, -1))
cb_strips = []
for y, orientation in cb_rows:
    for x in UNIT_X:
        draw_unit(half, x, y, orientation, bus_cuts=False, strip_levels=(M3, M4, M5),
                  riser_top=CB_PAIR / 2 + 0.6)
    cb_strips.append(emitter_strip(half, y, orientation, south, north, (M3, M4, M5), -1.7))

    # the strip's three levels stitched between the units, so they share
    for left, right in zip(UNIT_X, UNIT_X[1:]):
        if right - left < PITCH + 0.01:
            for level in (M4, M5):
                cuts(half, level, left + 1.0, cb_strips[-1][0], right - 1.0, cb_strips[-1][1])

    # base bus outside the row
    low, high = sorted((y - orientation * 1.75, y - orientation * 3.4))
    metal(half, M2, south, low, north, high)

# both rows' collectors share one stack up to the bus: fifteen cuts a level
# for the two units and four TopVia1; the bus runs 1.9 um past the end
# units, so that their outer TopVia1 (1.47 um out) keep the kit's 0.42 um
# TopMetal1 enclosure
joint = CB_ROW_1 + CB_PAIR / 2
outp_low, outp_high = joint - BUS / 2, joint + BUS / 2
metal(half, TM1, FIRST - 1.9, outp_low, LAST + 1.9, outp_high)
for x in UNIT_X:
    for level in (M3, M4, M5):
        for v in (joint - 0.505, joint - 0.095, joint + 0.315):
            line_of_cuts(half, level, 5, x, v, v + 0.19)
        metal(half, level, x - 0.965, joint - 0.555, x + 0.965, joint + 0.555)
    metal(half, M5, x - 1.57, joint - 0.555, x + 1.57, joint + 0.555)
    line_of_cuts(half, TM1, 4, x, joint - 0.21, joint + 0.21)

# the substrate rings of both rows joined on Metal1, tied at the end bars;
# the rail between the rows is notched at each collector plate, 0.22 um
# beyond the plate's 2.2 um edge for the kit's M1.e
ring_low, ring_high = CB_ROW_1 - 3.13, CB_ROW_2 + 3.13
for v1, v2 in ((CB_ROW_1 - 3.13, CB_ROW_1 - 2.63), (CB_ROW_2 + 2.63, CB_ROW_2 + 3.13)):
    metal(half, M1, FIRST - 3.15, v1, LAST + 3.15, v2)
for x in UNIT_X:
    metal(half, M1, x - 1.35, CB_ROW_1 + 3.52, x + 1.35, CB_ROW_2 - 3.52)
edges = [FIRST - 3.15] + [x + sign * 1.35 for x in UNIT_X for sign in (-1, 1)] + [LAST + 3.15]
for x1, x2 in zip(edges[::2], edges[1::2]):
    metal(half, M1, x1, CB_ROW_1 + 3.08, x2, CB_ROW_2 - 3.08)
for x1, x2 in (SOUTH_BAR, NORTH_BAR):
    inner = FIRST - 3.15 if x2 < FIRST else LAST + 3.15
    metal(half, M1, min(inner, x1 + 0.5), ring_low, max(inner, x2 - 0.5), ring_high)
    stack(half, M1, M5, x1 + 0.5, joint - 1.0, x2 - 0.5, joint + 1.0)
    stack(half, M5, TM2, x1 + 0.5, joint - 1.0, x2 - 0.5, joint + 1.0)

# ebp: row 2 joins row 1 at mid-row on Metal3 and Metal4, which pass under
# the outp bus and its pin
strip_1, strip_2 = cb_strips
for level in (M3, M4):
    metal(half, level, MID - 4.0, strip_1[0], MID + 4.0, strip_2[1])
cuts(half, M4, MID - 4.0, strip_1[1] + 0.3, MID + 4.0, strip_2[0] - 0.3)
metal(half, M5, MID - 4.0, strip_1[1], MID + 4.0, outp_low - 1.6)
cuts(half, M5, MID - 4.0, strip_1[1] + 0.3, MID + 4.0, outp_low - 1.6)

# both rows' strips widened on the base side across the mid-row gap, where
# they carry a half-row's current into the join
for y, orientation in cb_rows:
    low, high = sorted((y - orientation * 0.085, y - orientation * 3.0))
    x1, x2 = UNIT_X[PER_ROW // 2 - 1] + 1.6, UNIT_X[PER_ROW // 2] - 1.6
    stack(half, M3, M5, x1, low, x2, high)

# a gnd plate on Metal5 between that join and the bus, tied down to the
# substrate rails beside the join
rail = (CB_ROW_1 + 3.08, CB_ROW_2 - 3.08)
metal(half, M5, MID - 4.0, outp_low - 1.0, MID + 5.3, outp_high + 1.0)
stack(half, M1, M5, MID + 4.6, rail[0], MID + 5.3, rail[1])

# ebp up to its pin beside cep: a Metal3 to Metal5 column past the decap row,
# TopMetal1 over its length, and TopVia2 at the pin
ebp_tm1 = (cep_high + 1.64, strip_1[1])
for level in (M3, M4, M5):
    metal(half, level, MID - 4.0, ebp_tm1[0] + 0.32, MID + 4.0, strip_1[1])
    if level > M3:
        cuts(half, level, MID - 4.0, ebp_tm1[0] + 0.32, MID + 4.0, CB_ROW_1 - 3.3)
metal(half, TM1, MID - 3.0, ebp_tm1[0], MID + 3.0, ebp_tm1[1])
cuts(half, TM1, MID - 3.0, ebp_tm1[0] + 0.32, MID + 3.0, ebp_tm1[1] - 0.1)
# the pad is kept south of the column's middle, which leaves room above it
# for the drawn L_m join to loop round it, and holds eight TopVia2
ebp_pad = (cep_high + 2.14, cep_high + 10.02)
metal(half, TM2, MID - 3.0, ebp_pad[0], MID + 0.9, ebp_pad[1])
cuts(half, TM2, MID - 3.0, ebp_pad[0], MID + 0.9, ebp_pad[1])

# outp pin at mid-row on the bus, opposite ebp
metal(half, TM2, MID - 2.91, outp_low, MID + 2.91, outp_high)
line_of_cuts(half, TM2, 3, MID, (outp_low + outp_high) / 2 - 0.45, (outp_low + outp_high) / 2 + 0.45)

# grounded shield on TopMetal1 between the cep bus and the CB block, open
# where ebp comes up; the gnd plane reaches over it and is stitched to it
# along its length, as it also takes the inner decap row's bottom plates
shield = (cep_high + 1.64, cep_high + 3.64)
for x1, x2 in ((SOUTH_BAR[0] + 0.5, MID - 4.7), (MID + 4.7, NORTH_BAR[1] - 0.5)):
    metal(half, TM1, x1, shield[0], x2, shield[1])
for x1, x2 in ((SOUTH_BAR[0], MID - 6.9), (MID + 6.9, NORTH_BAR[1])):
    metal(half, TM2, x1, ground_high, x2, shield[1] + 0.5)
    cuts(half, TM2, max(x1, SOUTH_BAR[0] + 0.5), shield[0], min(x2, NORTH_BAR[1] - 0.5), shield[1])

# ------------------------------------------------------------------------------
# CB base decap along each base bus, vcb feed north of the rows
# ------------------------------------------------------------------------------
# Each half-row has its own pieces beside its units' bases: a Metal3 to Metal5
# riser at every unit, TopVia1 (drawn in the top cell) to a TopMetal1 bus that
# is also the pieces' top-plate metal. The bottom plates reach out on Metal5
# under a gnd strap on TopMetal1 beyond the bus, the shield for the inner row,
# and go up to it through TopVia1 along each group, so that every piece
# returns to the gnd plane where it sits.
def across(y, orientation, d):
    """A point d um from a CB row's centre on its base side."""
    return y - orientation * d


outer = sorted((across(CB_ROW_2, -1, 5.8 + CB_DECAP[1]), across(CB_ROW_2, -1, 7.8 + CB_DECAP[1])))
piece_x = [MID - 5.2 - CB_DECAP[0] - step * (CB_DECAP[0] + 1.2) for step in range(DECAPS)]
piece_x += [2 * MID - x - CB_DECAP[0] for x in piece_x]
risers = []
for y, orientation in cb_rows:
    for x in UNIT_X:
        low, high = sorted((across(y, orientation, 2.2), across(y, orientation, 3.4)))
        stack(half, M2, M5, x - 1.1, low, x + 1.1, high)
        risers.append((x - 1.1, low, x + 1.1, high))

    mim_low = min(across(y, orientation, 4.3), across(y, orientation, 4.3 + CB_DECAP[1]))
    for x in piece_x:
        place(half, cb_decap, x, mim_low)

    bus = sorted((across(y, orientation, 2.1), across(y, orientation, 4.16 + CB_DECAP[1])))
    strap = sorted((across(y, orientation, 5.8 + CB_DECAP[1]), across(y, orientation, 7.8 + CB_DECAP[1])))
    plate = sorted((across(y, orientation, 3.7), across(y, orientation, 7.8 + CB_DECAP[1])))
    for group in (piece_x[:DECAPS], piece_x[DECAPS:]):
        west, east = min(group) - 0.6, max(group) + CB_DECAP[0] + 0.6
        metal(half, M5, west, plate[0], east, plate[1])
        first, last = west, east
        if strap == outer:
            # the outer strap is cut for the output transformer
            first, last = (west, min(east, OUT_SLOT[0] - 0.52)) if east < MID else (max(west, OUT_SLOT[1] + 0.52), east)
        cuts(half, TM1, first + 0.1, strap[0], last - 0.1, strap[1])
        units = [x for x in UNIT_X if west - 2 < x < east + 2]
        metal(half, TM1, min(min(units) - 1.6, west + 0.58), bus[0],
              max(max(units) + 1.6, east - 0.58), bus[1])

# gnd strap beyond the outer row, stitched to a TopMetal2 strap that the end
# bars and ribs between the units join to the plane
# both straps are cut at mid-row, where the output transformer leaves the
# outp bus; each piece stays joined to the plane through its end bar
for x1, x2 in ((SOUTH_BAR[0], OUT_SLOT[0]), (OUT_SLOT[1], NORTH_BAR[1])):
    metal(half, TM1, max(x1, SOUTH_BAR[0] + 0.5), outer[0], min(x2, NORTH_BAR[1] - 0.5), outer[1])
    metal(half, TM2, x1, outer[0] - 0.5, x2, outer[1] + 0.5)
    cuts(half, TM2, max(x1, SOUTH_BAR[0] + 0.5), outer[0], min(x2, NORTH_BAR[1] - 0.5), outer[1])
for left, right in zip(UNIT_X, UNIT_X[1:]):
    if right - left < PITCH + 0.01:
        metal(half, TM2, (left + right) / 2 - 1.0, shield[1], (left + right) / 2 + 1.0, outer[0])

# both rows' bases joined beyond the row ends
for x in (FIRST - 4.0, LAST + 4.0):
    metal(half, M2, min(x, south), CB_ROW_1 - 3.4, max(x, north), CB_ROW_1 - 1.75)
    metal(half, M2, x - 0.6, CB_ROW_1 - 3.4, x + 0.6, CB_ROW_2 + 3.4)

# vcb feed from the outer base bus
base_2 = sorted((CB_ROW_2 + 1.75, CB_ROW_2 + 3.4))
feed_x, feed_y = FEED_X, base_2[1] + 1.25
metal(half, M2, south - 3.3, base_2[0], feed_x + 2.0, base_2[1])
place(half, cb_feed, feed_x, feed_y)
devices.append(db.DBox(feed_x - 0.2, feed_y - 0.55, feed_x + 2.2, feed_y + 7.85))
metal(half, M2, feed_x + 0.02, base_2[1] - 0.5, feed_x + 1.98, feed_y - 0.07)
cuts(half, M2, feed_x + 0.02, feed_y - 0.33, feed_x + 1.98, feed_y - 0.07)
vcb_pad = (feed_x + 0.02, feed_y + 7.37, feed_x + 1.98, feed_y + 8.2)
metal(half, M2, *vcb_pad)
metal(half, M1, *vcb_pad)
cuts(half, M2, *vcb_pad)

# ------------------------------------------------------------------------------
# End bars: gnd on TopMetal2 from the centre line across both blocks
# ------------------------------------------------------------------------------
for x1, x2 in (SOUTH_BAR, NORTH_BAR):
    metal(half, TM2, x1, 0.0, x2, outer[1] + 0.5)

# ==============================================================================
# Top cell: both halves, the p half west of the centre line
# ==============================================================================
top = layout.create_cell("karvo_core")
SIDES = (("p", db.DTrans(1, False, 0, 0)), ("n", db.DTrans(1, True, 0, 0)))
for suffix, trans in SIDES:
    top.insert(db.DCellInstArray(half.cell_index(), trans))

# CB base risers up to the decap bus, one array a unit
for suffix, trans in SIDES:
    for x1, y1, x2, y2 in risers:
        cuts(top, TM1, x1, y1, x2, y2, trans)

for suffix, trans in SIDES:
    label(top, TM2, "in" + suffix, inp_x, base_mid, trans)
    label(top, TM2, "ce" + suffix, cep_x, (cep_buses[1][0] + cep_buses[1][1]) / 2, trans)
    label(top, TM2, "eb" + suffix, MID, sum(ebp_pad) / 2, trans)
    label(top, TM2, "out" + suffix, MID, (outp_low + outp_high) / 2, trans)
    label(top, M2, "vcb" + suffix, feed_x + 1.0, feed_y + 7.8, trans)
label(top, TM2, "gnd", 0.0, sum(SOUTH_BAR) / 2)

# ==============================================================================
# Bias mirror, centre-tap decap and off clamps, south of the arrays
# ==============================================================================
BIAS_Y = -26.0
TRACKS = {"gnd": -31.0, "nref": -32.8, "ncol": -34.6, "ib": -36.4,
          "vcc": -38.2, "nhelp": -40.0, "ctap": -41.8, "enb": -43.6}
TRACK  = 1.4
taps = {net: [] for net in TRACKS}


def drop(net, x, y, width=0.5):
    """A Metal3 line from a pad at (x, y) to the net's Metal2 track."""
    track = TRACKS[net]
    metal(top, M3, x - width / 2, min(y, track) - TRACK / 2, x + width / 2, max(y, track) + TRACK / 2)
    cuts(top, M3, x - width / 2, track - TRACK / 2, x + width / 2, track + TRACK / 2)
    taps[net].append(x)


def transistor(x, y, collector, base, emitter):
    place(top, npn, x, y)

    # collector: five Via1 on the lengthened bar, ten Via2, 1.2 um line
    metal(top, M1, x - 0.965, y + 1.01, x + 0.965, y + 1.25)
    line_of_cuts(top, M2, 5, x, y + 1.035, y + 1.225)
    metal(top, M2, x - 0.965, y + 1.03, x + 0.965, y + 2.5)
    line_of_cuts(top, M3, 5, x, y + 1.7, y + 1.89)
    line_of_cuts(top, M3, 5, x, y + 2.11, y + 2.3)
    metal(top, M3, x - 0.965, y + 1.3, x + 2.6, y + 2.5)
    drop(collector, x + 2.0, y + 2.5, width=1.2)

    # emitter: the kit's pad, twelve Via2, 1.2 um line
    for column in range(4):
        for row in range(3):
            u, v = -0.71 + column * 0.41, -0.735 + row * 0.41
            box(top, VIAS[1][0], x + u, y + v, x + u + 0.19, y + v + 0.19)
    metal(top, M3, x - 0.925, y - 0.785, x + 0.925, y + 0.77)
    drop(emitter, x, y - 0.785, width=1.2)

    # base: two Via1 and a Metal2 tongue west of the emitter line
    line_of_cuts(top, M2, 2, x - 0.61, y - 1.235, y - 1.045)
    metal(top, M2, x - 1.85, y - 1.24, x - 0.255, y - 1.04)
    box(top, VIAS[1][0], x - 1.75, y - 1.235, x - 1.56, y - 1.045)
    drop(base, x - 1.55, y - 1.04, width=0.5)


def terminal(x, y, width, outward, net, line_x, line_width, pad=1.2, side=0.0):
    """A resistor terminal's Metal1 lengthened outward and side um to each
    side, with Via1 and Via2 to a Metal3 line down to the net's track."""
    y2 = y + outward * pad
    x1, x2 = x - side, x + width + side
    metal(top, M1, x1, y, x2, y2)
    metal(top, M2, x1, y, x2, y2)
    cuts(top, M2, x1, y, x2, y2)
    cuts(top, M3, x1, y, x2, y2)
    metal(top, M3, min(x1, line_x - line_width / 2), min(y, y2), max(x2, line_x + line_width / 2), max(y, y2))
    drop(net, line_x, min(y, y2), width=line_width)


def resistor(cell, x, y, width, length, bottom, top_net, end, line_width=0.5, pad=1.2, side=0.0):
    """A vertical resistor; its bottom drops straight down, its top beside it."""
    place(top, cell, x, y)
    terminal(x + 0.02, y - end, width - 0.04, -1, bottom, x + width / 2, line_width, pad, side)
    terminal(x + 0.02, y + length + end, width - 0.04, 1, top_net,
             x + width + side + 0.4 + line_width / 2, line_width, pad, side)


def clamp(x, y, width, fingers, drain, gate_x):
    """HV nMOS with a poly bar over its gates, contacted west of the device."""
    place(top, ctap_clamp if fingers == 2 else ib_clamp, x, y)
    right = x + 0.34 + (fingers - 1) * 0.83 + 0.45
    box(top, POLY, gate_x - 0.15, y + width + 0.18, right, y + width + 0.54)
    box(top, CONT, gate_x - 0.08, y + width + 0.28, gate_x + 0.08, y + width + 0.44)

    # thick oxide over the gate contact too
    box(top, TGO, gate_x - 0.6, y - 0.52, x + 0.27 + fingers * 0.83 + 0.4, y + width + 0.9)
    metal(top, M1, gate_x - 0.18, y + width + 0.21, gate_x + 0.18, y + width + 0.51)
    pad(gate_x, y + width + 0.36)
    drop("enb", gate_x, y + width + 0.36)
    pad(x + 0.98, y + width / 2)
    drop(drain, x + 0.98, y + width / 2)

    # sources joined below the device
    metal(top, M1, x + 0.07, y - 0.5, x + 0.23 + fingers * 0.83, y - 0.2)
    for finger in range(0, fingers + 1, 2):
        metal(top, M1, x + 0.07 + finger * 0.83, y - 0.5, x + 0.23 + finger * 0.83, y)
    pad(x + 0.15 + (fingers - 1) * 1.66, y - 0.35)
    drop("gnd", x + 0.15 + (fingers - 1) * 1.66, y - 0.35)


def pad(x, y):
    """Metal1 to Metal3 on one point, for a line that carries no DC."""
    metal(top, M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    cuts(top, M2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    metal(top, M2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    cuts(top, M3, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def plate(x1, y1, x2, y2):
    """Metal1 to Metal3 over a box, for a terminal that carries the mirror's
    current."""
    for level in (M1, M2, M3):
        metal(top, level, x1, y1, x2, y2)
        if level > M1:
            cuts(top, level, x1, y1, x2, y2)


transistor(-16.0, BIAS_Y, "ncol", "nref", "gnd")
resistor(ref_load, -10.5, BIAS_Y - 1.5, 2.2, 5.28, "ncol", "ib", 0.28, line_width=2.2, pad=2.2)
transistor(-3.0, BIAS_Y, "vcc", "ib", "nhelp")
resistor(ref_ballast, 3.0, BIAS_Y - 1.0, 2.0, 2.0, "nref", "nhelp", 0.2)
resistor(ctap_ballast, 7.5, BIAS_Y - 1.25, 4.0, 2.5, "nhelp", "ctap", 0.2)
clamp(15.0, BIAS_Y - 3.0, 5.0, 2, "ctap", 14.75)
clamp(20.5, BIAS_Y - 1.0, 2.0, 1, "ib", 19.1)

# antenna diode on the clamps' gates, p+ in an n-well that its tap holds on
# vcc; the diode's Metal1 is grown by 0.05 um for the deck's M1.c1
diode_x, diode_y = 27.5, BIAS_Y - 1.0
place(top, antenna, diode_x, diode_y)
metal(top, M1, diode_x + 0.09, diode_y + 0.09, diode_x + 0.69, diode_y + 0.69)
pad(diode_x + 0.39, diode_y + 0.39)
drop("enb", diode_x + 0.39, diode_y + 0.39)

place(top, well_tap, diode_x + 1.6, diode_y - 0.11)
box(top, NWELL, diode_x - 0.31, diode_y - 0.35, diode_x + 2.84, diode_y + 1.13)
pad(diode_x + 2.1, diode_y + 0.39)
drop("vcc", diode_x + 2.1, diode_y + 0.39)

# helper pull-down, lying below the tracks; its gnd line takes a column
# that no other line crosses the tracks in
pull_x = 13.28
place(top, pull_down, pull_x, TRACKS["enb"] - 4.5, rotation=1)
pull_y = TRACKS["enb"] - 4.0
plate(pull_x + 0.13, pull_y - 1.1, pull_x + 2.33, pull_y + 1.1)
drop("gnd", pull_x + 0.28, pull_y, width=1.2)

# on the helper's emitter line, with the same cuts at the track
plate(pull_x - 18.43, pull_y - 1.1, pull_x - 16.13, pull_y + 1.1)
drop("nhelp", pull_x - 16.28, pull_y, width=1.2)

# substrate ties within 20 um of every bias device
for x in (-22.0, 25.5):
    place(top, tap, x - 0.5, BIAS_Y + 1.5)
    pad(x, BIAS_Y + 2.0)
    drop("gnd", x, BIAS_Y + 2.0)

# centre-tap decap, bottom plate on gnd
ctap_y = TRACKS["enb"] - 30.0
place(top, ctap_decap, -CTAP_DECAP / 2, ctap_y)
ctap_top = ctap_y + CTAP_DECAP
stack(top, M3, TM1, 16.0, ctap_top - 10.0, 18.0, ctap_top - 8.0)
metal(top, TM1, 5.0, ctap_top - 10.0, 18.0, ctap_top - 8.0)
drop("ctap", 17.0, ctap_top - 9.0)
metal(top, M5, -12.75, ctap_top - 1.0, -CTAP_DECAP / 2, ctap_top + 0.5)
stack(top, M3, M5, -12.75, ctap_top - 1.0, -11.25, ctap_top + 0.5)
drop("gnd", -12.0, ctap_top - 0.25, width=1.0)

# bias gnd up to the south bar at the centre line
gnd_x = 1.5
drop("gnd", gnd_x, SOUTH_BAR[1] - 1.0, width=2.5)
stack(top, M3, TM2, gnd_x - 1.5, SOUTH_BAR[0] + 0.5, gnd_x + 1.5, SOUTH_BAR[1] - 0.5)

for net, xs in taps.items():
    metal(top, M2, min(xs) - 1.0, TRACKS[net] - TRACK / 2, max(xs) + 1.0, TRACKS[net] + TRACK / 2)
    if net in ("ib", "ctap", "enb"):
        label(top, M2, net, min(xs), TRACKS[net])

# vcc pin on TopMetal2, west of every line
vcc_x = -27.0
metal(top, M2, vcc_x, TRACKS["vcc"] - TRACK / 2, min(taps["vcc"]), TRACKS["vcc"] + TRACK / 2)
stack(top, M2, TM2, vcc_x - 2.0, TRACKS["vcc"] - 1.0, vcc_x + 2.0, TRACKS["vcc"] + 1.0)
label(top, TM2, "vcc", vcc_x, TRACKS["vcc"])

# ==============================================================================
# No fill over the cascode
# ==============================================================================
# Magic reads the metals' no-fill datatypes as obstructions, which hide
# most wiring capacitance from the extraction (105 fF left of 361 fF on the
# first try), so the metals take NoMetFiller, which Magic reads as a comment.
# It reads the Activ and GatPoly no-fill as obstructions that overwrite an
# HBT's inner layers and an rsil's body, so those two leave the devices out;
# chip fill keeps its own distance from drawn devices.
cascode, kept_out = db.Region(), db.Region()
for suffix, trans in SIDES:
    area = db.DBox(FIRST - 12.5, 0.0, FEED_X + 2.5, feed_y + 8.7).transformed(trans)
    cascode.insert(area.to_itype(layout.dbu))
    for device in devices:
        kept_out.insert(device.transformed(trans).to_itype(layout.dbu))
cascode.merge()
top.shapes(layout.layer(*NO_METAL_FILL)).insert(cascode)
for layer in NO_FILL:
    top.shapes(layout.layer(*layer)).insert(cascode - kept_out)

# ==============================================================================
# Output
# ==============================================================================
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
options.select_cell(top.cell_index())
layout.write(OUTPUT, options)
print(f"karvo_core: {OUTPUT}")
