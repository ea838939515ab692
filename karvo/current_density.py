# ------------------------------------------------------------------------------
# current_density.py
# DC current density of the drawn core
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import math
import re
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse import linalg


class DensityError(ValueError):
    """The drawing or the currents cannot be judged."""


# ------------------------------------------------------------------------------
# Process
# ------------------------------------------------------------------------------

SPECIFICATION = "SG13G2 Process Specification Rev. 1.2, section 2.15 (11 years at 105 C)"

METALS = [("Metal1", 8), ("Metal2", 10), ("Metal3", 30), ("Metal4", 50),
          ("Metal5", 67), ("TopMetal1", 126), ("TopMetal2", 134)]

# the via at index k joins METALS[k] to METALS[k + 1]
VIAS = [("Via1", 19), ("Via2", 29), ("Via3", 49), ("Via4", 66),
        ("TopVia1", 125), ("TopVia2", 133)]

# mA per um of width; a line narrower than the second figure is rated at the third
METAL_LIMITS = {"Metal1":    (1.0,  0.36, 0.36),
                "Metal2":    (2.0,  0.30, 0.60),
                "Metal3":    (2.0,  0.30, 0.60),
                "Metal4":    (2.0,  0.30, 0.60),
                "Metal5":    (2.0,  0.30, 0.60),
                "TopMetal1": (15.0, 0.0,  0.0),
                "TopMetal2": (16.0, 0.0,  0.0)}

# mA a cut
VIA_LIMITS = {"Via1":    0.4,
              "Via2":    0.4,
              "Via3":    0.4,
              "Via4":    0.4,
              "TopVia1": 1.4,
              "TopVia2": 10.0}

# SG13G2 Process Specification Rev. 1.2, section 2.13, typical
SHEET_OHMS = {"Metal1":    0.110,
              "Metal2":    0.088,
              "Metal3":    0.088,
              "Metal4":    0.088,
              "Metal5":    0.088,
              "TopMetal1": 0.018,
              "TopMetal2": 0.011}

# ohm a cut, same section
CUT_OHMS = {"Via1":    9.0,
            "Via2":    9.0,
            "Via3":    9.0,
            "Via4":    9.0,
            "TopVia1": 2.2,
            "TopVia2": 1.1}

# a piece this wide and no longer than twice its width is meshed as a plate,
# on cells of about the second figure
PLATE_UM      = 2.0
PLATE_CELL_UM = 0.25

# the kit's least drawn width of each metal, um; a narrower piece is what is
# left where two drawn boxes overlap, not a line
LEAST_WIDTH = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2,
               "TopMetal1": 1.64, "TopMetal2": 2.0}

LABEL_TYPES = (25, 1)
PIN_TYPE    = 2
ACTIV       = (1, 0)
CONT        = (6, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
DEVICE_TEXT = (63, 0)

LATCH_UP_UM = 20.0

DEVICES = {"npn13G2": "hbt", "npn13G2l": "hbt", "npn13G2v": "hbt",
           "rsil": "resistor", "rppd": "resistor", "rhigh": "resistor",
           "cmim": "capacitor", "rfcmim": "capacitor",
           "nmos": "mos", "pmos": "mos", "nmosHV": "mos", "pmosHV": "mos",
           "ptap1": "tie", "ntap1": "tie"}

TERMINALS = {"C": "collector", "B": "base", "E": "emitter"}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

# arrays named by their collector pins
ARRAYS = {"cep": ("CE", "p"), "cen": ("CE", "n"), "outp": ("CB", "p"), "outn": ("CB", "n")}

FIGURES = ("ice_rest_ma", "ice_drive_ma", "icb_rest_ma", "icb_drive_ma",
           "ibce_rest_ma", "ibce_drive_ma", "ibcb_rest_ma", "ibcb_drive_ma")
STATES = ("rest", "drive")

# The helper's 16 um rppd pull-down draws about 0.2 mA; this is the whole
# 2.5 V supply across its 4.2 kohm, so that the bound holds at any bias.
PULL_DOWN_MA = 0.6


def pin_source(name):
    """The figure that a pin feeding the core carries, or None for a pin that takes current out."""
    if re.fullmatch(r"ctap", name):
        return "ctap"
    if re.fullmatch(r"vcb[pn]?", name):
        return "vcb"
    if re.fullmatch(r"ib", name):
        return "ib"
    return None


# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------

def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def touches(a, b):
    """Overlap or a shared edge of some length; a shared corner does not join."""
    dx = min(a[2], b[2]) - max(a[0], b[0])
    dy = min(a[3], b[3]) - max(a[1], b[1])
    return dx >= 0 and dy >= 0 and (dx > 0 or dy > 0)


def contains(box, point):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def intersection(a, b):
    return (max(a[0], b[0]), max(a[1], b[1]), min(a[2], b[2]), min(a[3], b[3]))


def centre(box):
    return ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)


def width(box):
    return min(box[2] - box[0], box[3] - box[1])


def distance(a, b):
    dx = max(0, a[0] - b[2], b[0] - a[2])
    dy = max(0, a[1] - b[3], b[1] - a[3])
    return math.hypot(dx, dy)


def boxes_of(polygon):
    """A polygon as boxes; a sloped piece keeps only the box inside it."""
    if polygon.is_box():
        box = polygon.bbox()
        return [(box.left, box.bottom, box.right, box.top)]
    boxes = []
    for piece in polygon.decompose_trapezoids():
        if piece.is_box():
            box = piece.bbox()
            boxes.append((box.left, box.bottom, box.right, box.top))
            continue
        box = piece.bbox()
        lefts, rights = defaultdict(list), defaultdict(list)
        for point in piece.each_point():
            lefts[point.y].append(point.x)
        left = max(min(xs) for xs in lefts.values())
        right = min(max(xs) for xs in lefts.values())
        if right > left:
            boxes.append((left, box.bottom, right, box.top))
    return boxes


class Grid:
    """Boxes binned on a square grid, for neighbour queries."""

    def __init__(self, size=4000):
        self.size = size
        self.bins = defaultdict(list)

    def _keys(self, box):
        for gx in range(box[0] // self.size, box[2] // self.size + 1):
            for gy in range(box[1] // self.size, box[3] // self.size + 1):
                yield gx, gy

    def insert(self, box, item):
        for key in self._keys(box):
            self.bins[key].append(item)

    def query(self, box):
        found = []
        seen = set()
        for key in self._keys(box):
            for item in self.bins.get(key, ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    found.append(item)
        return found


# ------------------------------------------------------------------------------
# Reading the drawing
# ------------------------------------------------------------------------------

@dataclass
class Device:
    kind: str
    cell: str
    origin: tuple
    terminals: dict = field(default_factory=dict)
    ports: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    core: tuple = None
    role: str = ""
    side: str = ""
    tie_um: float = None


@dataclass
class Drawing:
    path: Path
    top: str
    dbu: float
    metals: list
    cuts: list
    labels: list
    devices: list
    ties: list
    contacts: list
    tie_nets: list = None


def device_kind(cell):
    return DEVICES.get(re.sub(r"\$\d+$", "", cell.name))


def read_drawing(path):
    path = Path(path)
    if not path.is_file():
        raise DensityError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DensityError(f"{path}: cannot read ({error})") from None
    tops = [cell for cell in layout.top_cells() if len(layout.top_cells()) == 1 or cell.name == path.stem]
    if len(tops) != 1:
        raise DensityError(f"{path}: {len(layout.top_cells())} top cells and none named {path.stem}")
    top = tops[0]

    def index(number, datatype):
        found = layout.find_layer(number, datatype)
        return None if found is None or found < 0 else found

    metal_layers = [index(number, 0) for _, number in METALS]
    cut_layers = [index(number, 0) for _, number in VIAS]
    label_layers = [(level, index(number, datatype)) for level, (_, number) in enumerate(METALS)
                    for datatype in LABEL_TYPES]
    pin_layers = [index(number, PIN_TYPE) for _, number in METALS]

    metals = [set() for _ in METALS]
    cuts = [set() for _ in VIAS]
    labels = []
    devices = []

    def polygons(cell, layer, trans):
        if layer is None:
            return
        for shape in cell.shapes(layer).each():
            if shape.is_box() or shape.is_polygon() or shape.is_path() or shape.is_simple_polygon():
                yield shape.polygon.transformed(trans)

    def walk(cell, trans):
        kind = device_kind(cell)
        if kind:
            devices.append(read_device(layout, cell, kind, trans, metal_layers, pin_layers))
            return
        for level, layer in enumerate(metal_layers):
            for polygon in polygons(cell, layer, trans):
                metals[level].update(boxes_of(polygon))
        for level, layer in enumerate(cut_layers):
            for polygon in polygons(cell, layer, trans):
                cuts[level].update(boxes_of(polygon))
        for level, layer in label_layers:
            if layer is None:
                continue
            for shape in cell.shapes(layer).each():
                if shape.is_text():
                    text = shape.text.transformed(trans)
                    labels.append((text.string, level, (text.x, text.y)))
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            for placement in instance.cell_inst.each_cplx_trans():
                walk(child, trans * placement)

    walk(top, db.ICplxTrans())

    # substrate ties: p+ active outside any well, contacted under Metal1
    def region(number, datatype):
        layer = index(number, datatype)
        return db.Region() if layer is None else db.Region(top.begin_shapes_rec(layer))

    activ, psd, nwell = region(*ACTIV), region(*PSD), region(*NWELL)
    contact, metal1 = region(*CONT), region(METALS[0][1], 0)
    tie_active = (activ & psd) - nwell
    tie_contacts = contact & tie_active & metal1
    ties = []
    for polygon in tie_active.merged().interacting(tie_contacts).each():
        inside = tie_contacts & db.Region(polygon)
        boxes = [box for piece in inside.each() for box in boxes_of(piece)]
        ties.append((boxes_of(polygon), boxes))

    contacts = [box for polygon in contact.each() for box in boxes_of(polygon)]
    return Drawing(path, top.name, layout.dbu, [sorted(level) for level in metals],
                   [sorted(level) for level in cuts], labels, devices, ties, contacts)


def read_device(layout, cell, kind, trans, metal_layers, pin_layers):
    origin = trans.disp
    device = Device(kind, cell.name, (origin.x, origin.y))

    def each(layer):
        if layer is None:
            return
        shapes = db.RecursiveShapeIterator(layout, cell, layer)
        while not shapes.at_end():
            yield shapes.shape(), trans * shapes.trans()
            shapes.next()

    if kind == "hbt":
        text_layer = layout.find_layer(*DEVICE_TEXT)
        marks = []
        for shape, placement in each(text_layer):
            if shape.is_text() and shape.text.string.upper() in TERMINALS:
                text = shape.text.transformed(placement)
                marks.append((shape.text.string.upper(), (text.x, text.y)))
        pins = []
        for level, layer in enumerate(pin_layers):
            for shape, placement in each(layer):
                if not shape.is_text() and shape.polygon is not None:
                    pins.append((level, boxes_of(shape.polygon.transformed(placement))))
        for letter, point in marks:
            for level, boxes in pins:
                if any(contains(box, point) for box in boxes):
                    device.terminals[letter] = (level, boxes)
                    break
        missing = [TERMINALS[letter] for letter in TERMINALS if letter not in device.terminals]
        if missing:
            raise DensityError(f"{cell.name} at {origin}: no {', '.join(missing)} pin under its "
                               f"terminal labels")
        every = [box for _, boxes in device.terminals.values() for box in boxes]
        device.core = (min(box[0] for box in every), min(box[1] for box in every),
                       max(box[2] for box in every), max(box[3] for box in every))

        activ = db.Region()
        psd = db.Region()
        for target, number in ((activ, ACTIV), (psd, PSD)):
            for shape, placement in each(layout.find_layer(*number)):
                if not shape.is_text() and shape.polygon is not None:
                    target.insert(shape.polygon.transformed(placement))
        device.rings = [box for polygon in (activ & psd).each() for box in boxes_of(polygon)]
        return device

    for level, layer in enumerate(metal_layers):
        for shape, placement in each(layer):
            if not shape.is_text() and shape.polygon is not None:
                device.ports.append((level, boxes_of(shape.polygon.transformed(placement))))
    return device


# ------------------------------------------------------------------------------
# Conductor graph
# ------------------------------------------------------------------------------

@dataclass
class Element:
    kind: str
    layer: str
    size: int
    box: tuple
    net: int = None
    composition: Counter = field(default_factory=Counter)
    loop: bool = False
    current: dict = field(default_factory=dict)
    at: tuple = None


@dataclass
class Node:
    kind: str
    name: str = ""
    device: int = None
    letter: str = ""
    box: tuple = None


@dataclass
class Edge:
    a: int
    b: int
    element: int = None
    ohms: float = 0.0
    scale: float = 1.0
    where: tuple = None


class Graph:
    def __init__(self):
        self.nodes = []
        self.adjacency = []
        self.edges = []

    def node(self, kind="slice", **details):
        self.nodes.append(Node(kind, **details))
        self.adjacency.append([])
        return len(self.nodes) - 1

    def join(self, a, b, element=None, ohms=0.0, scale=1.0, where=None):
        """An edge; one without ohms is a joint, and joins its ends into one node of the solve."""
        edge = len(self.edges)
        self.edges.append(Edge(a, b, element, ohms, scale, where))
        self.adjacency[a].append((b, edge))
        self.adjacency[b].append((a, edge))
        return edge


def horizontal(box):
    return box[2] - box[0] >= box[3] - box[1]


def size(box):
    return max(box[2] - box[0], box[3] - box[1])


def split(boxes, reserved=()):
    """Boxes of one layer made disjoint, wider first, each rest cut across its own length.

    Where a line runs through a junction with wider metal, the junction is the
    wider metal's, so the line is rated only where it is a line. Every piece
    keeps the axis of the drawn box it was cut from, so that the end of a line
    left beside a wider box is still rated across the line.
    Reserved boxes (device terminals) are taken out of a box that lies mostly
    on them; a line that only crosses one keeps its length.
    """
    def area(box):
        return (box[2] - box[0]) * (box[3] - box[1])

    placed = Grid()
    kept = Grid()
    for box in reserved:
        kept.insert(box, box)
    pieces = []
    for box in sorted(set(boxes), key=lambda box: (-width(box), -area(box), box)):
        near = [other for other in placed.query(box) if overlaps(box, other)]
        near += [other for other in kept.query(box)
                 if overlaps(box, other) and 2 * area(intersection(box, other)) >= area(box)]
        placed.insert(box, box)
        if not near:
            pieces.append((box, horizontal(box)))
            continue
        rest = db.Region(db.Box(*box))
        taken = db.Region()
        for other in near:
            taken.insert(db.Box(*other))
        rest -= taken
        across = db.Polygon.PO_vertical if horizontal(box) else db.Polygon.PO_horizontal
        for polygon in rest.each():
            for piece in polygon.decompose_convex(across):
                bbox = piece.bbox()
                pieces.append(((bbox.left, bbox.bottom, bbox.right, bbox.top), horizontal(box)))
    return pieces


def find(parent, i):
    """Root of i in a union-find forest, halving the path on the way."""
    while parent[i] != i:
        parent[i] = parent[parent[i]]
        i = parent[i]
    return i


def clusters(cuts):
    """Cuts within twice their own size of each other form one via group."""
    parent = list(range(len(cuts)))

    def root(i):
        return find(parent, i)

    grid = Grid()
    for i, cut in enumerate(cuts):
        reach = 2 * width(cut)
        grown = (cut[0] - reach, cut[1] - reach, cut[2] + reach, cut[3] + reach)
        for j in grid.query(grown):
            if touches(grown, cuts[j]):
                parent[root(i)] = root(j)
        grid.insert(cut, i)
    groups = defaultdict(list)
    for i, cut in enumerate(cuts):
        groups[root(i)].append(cut)
    return list(groups.values())


class Conductors:
    """Metal pieces sliced where anything joins them, via cuts, device terminals and pins.

    Each piece is a line along its drawn axis: a resistor from one joint to the
    next, of the piece's sheet resistance times length over width.
    """

    def __init__(self, drawing):
        self.drawing = drawing
        self.graph = Graph()
        self.elements = []
        self.slices = []
        self.boxes = []
        self.grids = [Grid() for _ in METALS]
        self.terminals = {}
        self.footprints = {}
        self.parts = {}

        # metal drawn over a unit's terminal bar is part of the bar, which the
        # kit rates with the device
        terminals = defaultdict(list)
        for device in drawing.devices:
            for level, boxes in device.terminals.values():
                terminals[level] += boxes

        for level, boxes in enumerate(drawing.metals):
            for box, along_x in split(boxes, terminals[level]):
                number = len(self.boxes)
                self.boxes.append((level, box, along_x))
                self.slices.append({})
                self.grids[level].insert(box, ("metal", number, box))

        for index, device in enumerate(drawing.devices):
            if device.kind == "hbt":
                for letter, (level, boxes) in device.terminals.items():
                    node = self.graph.node("terminal", device=index, letter=letter, box=device.core)
                    self.terminals[(index, letter)] = node
                    for box in boxes:
                        self.grids[level].insert(box, ("node", node, box))
            else:
                for level, boxes in device.ports:
                    node = self.graph.node(device.kind, device=index, box=boxes[0])
                    for box in boxes:
                        self.grids[level].insert(box, ("node", node, box))

        self._joints()
        self._labels()
        self._vias()
        self._segments()

    def extent(self, number):
        """A piece's width and length, across and along its drawn axis."""
        _, box, along_x = self.boxes[number]
        dx, dy = box[2] - box[0], box[3] - box[1]
        return (dy, dx) if along_x else (dx, dy)

    def plate(self, number):
        across, along = self.extent(number)
        return across * self.drawing.dbu >= PLATE_UM and 2 * across >= along

    def _cells(self, number, box):
        """The plate's grid cells that a box touches, as (i, j)."""
        _, piece, _ = self.boxes[number]
        step = self._step(number)
        columns = max(1, round((piece[2] - piece[0]) / step))
        rows = max(1, round((piece[3] - piece[1]) / step))

        def span(low, high, start, end, count):
            pitch = (end - start) / count
            first = min(count - 1, max(0, int((low - start) // pitch)))
            last = min(count - 1, max(0, int(math.ceil((high - start) / pitch)) - 1))
            return range(first, max(first, last) + 1)

        return [(i, j) for i in span(box[0], box[2], piece[0], piece[2], columns)
                for j in span(box[1], box[3], piece[1], piece[3], rows)]

    def _step(self, number):
        return max(1, min(round(PLATE_CELL_UM / self.drawing.dbu), self.extent(number)[0] // 4))

    def _point(self, number, point):
        """A point of a piece as (along, across) its axis, clamped into it."""
        _, box, along_x = self.boxes[number]
        x = min(max(point[0], box[0]), box[2])
        y = min(max(point[1], box[1]), box[3])
        if along_x:
            along, across, ends, middle = x, y, (box[0], box[2]), (box[1] + box[3]) // 2
        else:
            along, across, ends, middle = y, x, (box[1], box[3]), (box[0] + box[2]) // 2

        # an end of a piece is one node, or pieces that meet there side by
        # side would seem to pass their current along it
        return (along, middle if along in ends else across)

    def _slice(self, number, point, footprint=0, touched=None, middle=False):
        """The node of a piece at a point; footprint is the size of the joint there.

        On a plate the joint takes every cell that the touched box meets. A
        joint in the middle spans the line, as a compact via group does.
        """
        slices = self.slices[number]
        if self.plate(number):
            cells = self._cells(number, touched or (*point, *point))
            for cell in cells:
                if cell not in slices:
                    slices[cell] = self.graph.node()
            if len(cells) == 1:
                return slices[cells[0]]
            node = self.graph.node()
            for cell in cells:
                self.graph.join(node, slices[cell])
            return node
        key = self._point(number, point)
        if middle:
            _, box, along_x = self.boxes[number]
            key = (key[0], (box[1] + box[3]) // 2 if along_x else (box[0] + box[2]) // 2)
        if key not in slices:
            slices[key] = self.graph.node()
        node = slices[key]
        self.footprints[node] = max(self.footprints.get(node, 0), footprint)
        return node

    def _vias(self):
        # A group spread along a line over more than twice its width, or on a
        # plate, lands cut by cut, so that a row of cuts along a bus shares its
        # current with the bus as the resistances decide; a compact group lands
        # at its centre. Cuts that land on the same nodes are one resistor of
        # their parallel cuts.
        for level, cuts in enumerate(self.drawing.cuts):
            name = VIAS[level][0]
            for group in clusters(cuts):
                outline = (min(c[0] for c in group), min(c[1] for c in group),
                           max(c[2] for c in group), max(c[3] for c in group))
                element = len(self.elements)
                self.elements.append(Element("via", name, len(group), outline))
                parallel = defaultdict(list)
                for cut in group:
                    low = self._landing(cut, outline, level)
                    high = self._landing(cut, outline, level + 1)
                    if low and high:
                        parallel[(low, high)].append(cut)
                for (low, high), together in parallel.items():
                    a, b = self.graph.node("via"), self.graph.node("via")
                    for node in low:
                        self.graph.join(a, node)
                    for node in high:
                        self.graph.join(b, node)
                    where = (min(c[0] for c in together), min(c[1] for c in together),
                             max(c[2] for c in together), max(c[3] for c in together))
                    self.graph.join(a, b, element, CUT_OHMS[name] / len(together),
                                    len(group) / len(together), where)

    def _landing(self, cut, outline, metal):
        nodes = set()
        for kind, number, box in self.grids[metal].query(cut):
            if not overlaps(cut, box):
                continue
            if kind == "node":
                nodes.add(number)
            elif self.plate(number) or size(intersection(outline, box)) > 2 * self.extent(number)[0]:
                nodes.add(self._slice(number, centre(cut), size(cut), cut))
            else:
                shared = intersection(outline, box)
                nodes.add(self._slice(number, centre(shared), size(shared), middle=True))
        return tuple(sorted(nodes))

    def _joints(self):
        for level, grid in enumerate(self.grids):
            for number, (box_level, box, _) in enumerate(self.boxes):
                if box_level != level:
                    continue
                for kind, other, other_box in grid.query(box):
                    if kind == "metal" and other <= number:
                        continue
                    if not touches(box, other_box):
                        continue
                    shared = intersection(box, other_box)
                    point = centre(shared)
                    here = self._slice(number, point, size(shared), shared)
                    if kind == "metal":
                        self.graph.join(here, self._slice(other, point, size(shared), shared))
                    else:
                        self.graph.join(here, other)

    def _labels(self):
        # a pin joins one piece, the widest under it, since pieces that
        # overlap there are joined already
        for name, level, point in self.drawing.labels:
            pin = self.graph.node("pin", name=name, box=(point[0], point[1], point[0], point[1]))
            under = [(kind == "metal", width(box), number, kind)
                     for kind, number, box in self.grids[level].query((*point, *point))
                     if contains(box, point)]
            if not under:
                x, y = (coordinate * self.drawing.dbu for coordinate in point)
                raise DensityError(f"pin {name} on {METALS[level][0]} at ({x:.3f}, {y:.3f}) "
                                   f"lies on no metal")
            # a label says nothing of where the outside conductor lands, so a
            # pin on a plate takes the whole plate
            _, _, number, kind = max(under)
            if kind == "metal":
                touched = self.boxes[number][1] if self.plate(number) else None
                self.graph.join(self._slice(number, point, touched=touched), pin)
            else:
                self.graph.join(number, pin)

    def _segments(self):
        # Points at one place along a piece are joined across it. The current
        # then crosses the piece, through no less than the piece's width and
        # no more than the shorter of the two joints' footprints.
        dbu = self.drawing.dbu
        for number, slices in enumerate(self.slices):
            level, box, along_x = self.boxes[number]
            name = METALS[level][0]
            short, long = self.extent(number)
            if self.plate(number):
                self._mesh(number, level, box, slices)
                continue
            points = sorted(slices)
            if short * dbu < LEAST_WIDTH[name] - 1e-9:
                for a, b in zip(points, points[1:]):
                    self.graph.join(slices[a], slices[b])
                continue
            for a, b in zip(points, points[1:]):
                if a[0] != b[0]:
                    length = b[0] - a[0]
                    across = short
                else:
                    spreads = [self.footprints[slices[a]], self.footprints[slices[b]]]
                    length = abs(b[1] - a[1])
                    across = min(long, max(short, min(spreads)))
                ohms = SHEET_OHMS[name] * length / across
                if along_x:
                    where = (a[0], min(a[1], b[1]), b[0], max(a[1], b[1]))
                else:
                    where = (min(a[1], b[1]), a[0], max(a[1], b[1]), b[0])
                self.graph.join(slices[a], slices[b], self._part(number, level, box, across), ohms,
                                where=where)

    def _mesh(self, number, level, box, slices):
        # A plate is a grid of square cells, each joined to its neighbours,
        # since a line model would let a joint's current use the whole width
        # at once. A link's current per um of cell is scaled to the plate's
        # width, so the plate's line gives its densest link.
        name = METALS[level][0]
        width_across = self.extent(number)[0]
        step = self._step(number)
        columns = max(1, round((box[2] - box[0]) / step))
        rows = max(1, round((box[3] - box[1]) / step))
        pitch_x, pitch_y = (box[2] - box[0]) / columns, (box[3] - box[1]) / rows
        element = self._part(number, level, box, width_across)
        for i in range(columns):
            for j in range(rows):
                if (i, j) not in slices:
                    slices[(i, j)] = self.graph.node()
        for i in range(columns):
            for j in range(rows):
                x, y = box[0] + i * pitch_x, box[1] + j * pitch_y
                if i + 1 < columns:
                    self.graph.join(slices[(i, j)], slices[(i + 1, j)], element,
                                    SHEET_OHMS[name] * pitch_x / pitch_y, width_across / pitch_y,
                                    (round(x), round(y), round(x + 2 * pitch_x), round(y + pitch_y)))
                if j + 1 < rows:
                    self.graph.join(slices[(i, j)], slices[(i, j + 1)], element,
                                    SHEET_OHMS[name] * pitch_y / pitch_x, width_across / pitch_x,
                                    (round(x), round(y), round(x + pitch_x), round(y + 2 * pitch_y)))

    def _part(self, number, level, box, across):
        """The element of a piece at one width."""
        key = (number, across)
        if key not in self.parts:
            self.parts[key] = len(self.elements)
            self.elements.append(Element("metal", METALS[level][0], across, box))
        return self.parts[key]

    def nets(self):
        """Connected groups of nodes, each as a list of node numbers."""
        seen = [False] * len(self.graph.nodes)
        groups = []
        for start in range(len(self.graph.nodes)):
            if seen[start]:
                continue
            seen[start] = True
            members, stack = [], [start]
            while stack:
                node = stack.pop()
                members.append(node)
                for neighbour, _ in self.graph.adjacency[node]:
                    if not seen[neighbour]:
                        seen[neighbour] = True
                        stack.append(neighbour)
            groups.append(members)
        return groups


# ------------------------------------------------------------------------------
# Sources of each path
# ------------------------------------------------------------------------------

def blocks(adjacency, root):
    """Biconnected blocks reached from root, each as a list of edges (Tarjan)."""
    order = {root: 0}
    low = {root: 0}
    stack = []
    found = []
    walk = [(root, None, iter(adjacency[root]))]
    while walk:
        node, via, neighbours = walk[-1]
        advanced = False
        for neighbour, edge in neighbours:
            if edge == via:
                continue
            if neighbour not in order:
                order[neighbour] = low[neighbour] = len(order)
                stack.append(edge)
                walk.append((neighbour, edge, iter(adjacency[neighbour])))
                advanced = True
                break
            if order[neighbour] < order[node]:
                stack.append(edge)
                low[node] = min(low[node], order[neighbour])
        if advanced:
            continue
        walk.pop()
        if walk:
            parent = walk[-1][0]
            low[parent] = min(low[parent], low[node])
            if low[node] >= order[parent]:
                block = []
                while True:
                    edge = stack.pop()
                    block.append(edge)
                    if edge == via:
                        break
                found.append(block)
    return found


def reaching_sources(graph, sink, sources):
    """For every edge reached from sink, the sources whose way to the sink can pass it.

    In a biconnected block any edge lies on some simple path between any two
    of its vertices, so the sources that enter a block on their way to the
    sink can all pass any edge of it. A block of one edge is a bridge, whose
    current is the sum of those sources whatever the resistances; a longer
    block is a loop, whose currents only the solve gives.
    """
    found = blocks(graph.adjacency, sink)
    members = []
    holders = defaultdict(list)
    for number, block in enumerate(found):
        vertices = set()
        for edge in block:
            vertices.update((graph.edges[edge].a, graph.edges[edge].b))
        members.append(vertices)
        for vertex in vertices:
            holders[vertex].append(number)

    parent = {}
    order = []
    seen = {sink}
    queue = [sink]
    while queue:
        vertex = queue.pop()
        for number in holders[vertex]:
            if number in parent:
                continue
            parent[number] = vertex
            order.append(number)
            for other in members[number]:
                if other not in seen:
                    seen.add(other)
                    queue.append(other)

    below = defaultdict(Counter)
    for vertex, composition in sources.items():
        below[vertex] += composition
    result = {}
    for number in reversed(order):
        total = Counter()
        for vertex in members[number]:
            if vertex != parent[number]:
                total += below[vertex]
        below[parent[number]] += total
        for edge in found[number]:
            result[edge] = (total, len(found[number]) > 1)
    return result


# ------------------------------------------------------------------------------
# Paths of the core
# ------------------------------------------------------------------------------

@dataclass
class Net:
    name: str
    side: str
    nodes: list
    pins: list
    sources: Counter = field(default_factory=Counter)
    exits: list = field(default_factory=list)
    sink: int = None


@dataclass
class Analysis:
    drawing: Drawing
    conductors: Conductors
    elements: list
    nets: list
    units: dict
    problems: list
    off_path: int


def analyse(path):
    drawing = read_drawing(path)
    hbts = [index for index, device in enumerate(drawing.devices) if device.kind == "hbt"]
    if not hbts:
        raise DensityError(f"{drawing.path}: no npn13G2 device, so no path to judge")
    conductors = Conductors(drawing)
    graph = conductors.graph
    devices = drawing.devices

    # nets named by their pins
    net_of = {}
    nets = []
    for members in conductors.nets():
        names = sorted({graph.nodes[node].name for node in members if graph.nodes[node].kind == "pin"})
        net = Net("/".join(names), "", members, names)
        for node in members:
            net_of[node] = len(nets)
        nets.append(net)

    # arrays by their collector pins
    units = Counter()
    for index in hbts:
        device = devices[index]
        collector = nets[net_of[conductors.terminals[(index, "C")]]]
        for name in collector.pins:
            if name in ARRAYS:
                device.role, device.side = ARRAYS[name]
        if not device.role:
            device.role = "mirror"
        units[(device.role, device.side)] += 1

    # pins without a side of their own take it from the mirrored pair
    names = {net.name for net in nets}
    for net in nets:
        if net.name[-1:] in ("p", "n") and net.name[:-1] + {"p": "n", "n": "p"}[net.name[-1]] in names:
            net.side = net.name[-1]

    # sources and exits of every net
    for net in nets:
        feeds = [node for node in net.nodes
                 if graph.nodes[node].kind == "pin" and pin_source(graph.nodes[node].name)]
        labelled = bool(net.pins)
        for node in net.nodes:
            detail = graph.nodes[node]
            if detail.kind == "terminal":
                device = devices[detail.device]
                net.sources[node] = Counter({(device.role, detail.letter, device.side): 1})
            elif detail.kind == "pin":
                figure = pin_source(detail.name)
                if figure:
                    net.sources[node] = Counter({("pin", figure, ""): 1})
                else:
                    net.exits.append(node)
            elif detail.kind == "resistor":
                if feeds or not labelled:
                    net.exits.append(node)
                else:
                    net.sources[node] = Counter({("resistor", "", ""): 1})

        if not net.name:
            terminals = sorted({(devices[graph.nodes[node].device].role,
                                 graph.nodes[node].letter, devices[graph.nodes[node].device].side)
                                for node in net.nodes if graph.nodes[node].kind == "terminal"})
            if terminals:
                role, letter, side = terminals[0]
                net.name = f"{role.lower()}_{TERMINALS[letter]}{side}"
                net.side = side
            else:
                x, y = (coordinate * drawing.dbu for coordinate in centre(graph.nodes[net.nodes[0]].box
                                                                      or (0, 0, 0, 0)))
                net.name = f"net@({x:.1f},{y:.1f})"

    taken = Counter(net.name for net in nets)
    for net in nets:
        if taken[net.name] > 1:
            x, y = (coordinate * drawing.dbu for coordinate in
                    centre(next(graph.nodes[node].box for node in net.nodes if graph.nodes[node].box)))
            net.name = f"{net.name}@({x:.1f},{y:.1f})"

    # sources of each path, each net from a sink joined to all its exits
    problems = []
    for number, net in enumerate(nets):
        if not net.sources:
            continue
        if not net.exits:
            kinds = Counter(key[:2] for composition in net.sources.values() for key in composition)
            words = ", ".join(f"{count} {role} {letter}" for (role, letter), count in sorted(kinds.items()))
            problems.append(f"net {net.name} has no pin: {words} reach no pin or resistor")
            continue
        net.sink = graph.node("sink")
        for node in net.exits:
            graph.join(net.sink, node)
        for edge, (composition, loop) in reaching_sources(graph, net.sink, net.sources).items():
            element = graph.edges[edge].element
            if element is None or not composition:
                continue
            target = conductors.elements[element]
            target.net = number
            target.composition |= composition
            target.loop = target.loop or loop

    on_path = [element for element in conductors.elements if element.composition]
    off_path = len(conductors.elements) - len(on_path)
    measure_ties(drawing, conductors, nets, net_of)
    return Analysis(drawing, conductors, on_path, nets, dict(units), problems, off_path)


# ------------------------------------------------------------------------------
# DC solve
# ------------------------------------------------------------------------------

def solve(analysis, currents):
    """Each element's current at rest and under drive, from a nodal solve of every net.

    The net's exits are one node at 0 V. Every source drives its magnitude
    toward them, so that sources of opposite sign on one net never cancel. A
    metal element carries the most of any of its links; a via group its
    busiest cut times its cuts, as the limit is a cut's.
    """
    graph = analysis.conductors.graph
    elements = analysis.conductors.elements
    for element in elements:
        element.current.clear()
    for net in analysis.nets:
        if net.sink is None:
            continue

        # joints merged into nodes, the sink's node at 0 V
        nodes = net.nodes + [net.sink]
        index = {node: i for i, node in enumerate(nodes)}
        parent = list(range(len(nodes)))

        def root(i):
            return find(parent, i)

        edges = sorted({edge for node in nodes for _, edge in graph.adjacency[node]})
        for edge in edges:
            joint = graph.edges[edge]
            if not joint.ohms:
                parent[root(index[joint.a])] = root(index[joint.b])
        ground = root(index[net.sink])
        columns = {}
        for i in range(len(nodes)):
            if root(i) != ground:
                columns.setdefault(root(i), len(columns))

        def column(node):
            return columns.get(root(index[node]))

        # conductance matrix and loads
        rows, cols, values = [], [], []
        links = []
        for edge in edges:
            link = graph.edges[edge]
            a, b = column(link.a), column(link.b)
            if not link.ohms:
                continue
            if a == b:
                for state in STATES:
                    elements[link.element].current.setdefault(state, 0.0)
                continue
            conductance = 1.0 / link.ohms
            links.append((a, b, conductance, link))
            for i, j, value in ((a, a, conductance), (b, b, conductance),
                                (a, b, -conductance), (b, a, -conductance)):
                if i is not None and j is not None:
                    rows.append(i)
                    cols.append(j)
                    values.append(value)
        load = np.zeros((len(columns), len(STATES)))
        for node, composition in net.sources.items():
            if column(node) is not None:
                for k, state in enumerate(STATES):
                    load[column(node), k] += currents.total(composition, state)
        if not columns:
            continue
        matrix = sparse.csc_matrix((values, (rows, cols)), shape=(len(columns), len(columns)))
        try:
            volts = linalg.splu(matrix).solve(load)
        except RuntimeError:
            raise DensityError(f"net {net.name}: a source has no resistive path to a pin") from None
        if not np.all(np.isfinite(volts)):
            raise DensityError(f"net {net.name}: the solve gave no finite voltage")

        for a, b, conductance, link in links:
            high = volts[a] if a is not None else 0.0
            low = volts[b] if b is not None else 0.0
            flow = np.abs(high - low) * conductance * link.scale
            element = elements[link.element]
            if max(flow) > max(element.current.values(), default=-1.0):
                element.at = centre(link.where)
            for k, state in enumerate(STATES):
                element.current[state] = max(element.current.get(state, 0.0), float(flow[k]))

    unsolved = [element for element in analysis.elements if not element.current]
    if unsolved:
        raise DensityError(f"{len(unsolved)} elements on a DC path have no solved current, the first "
                           f"on {unsolved[0].layer} in net {analysis.nets[unsolved[0].net].name}")


def measure_ties(drawing, conductors, nets, net_of):
    """Each HBT's distance to the nearest contacted tie joined to a pinned net."""
    drawing.tie_nets = []
    for _, contacts in drawing.ties:
        names = set()
        for contact in contacts:
            for kind, number, box in conductors.grids[0].query(contact):
                if not overlaps(contact, box):
                    continue
                nodes = list(conductors.slices[number].values()) if kind == "metal" else [number]
                names.update(nets[net_of[node]].name for node in nodes[:1] if nets[net_of[node]].pins)
        drawing.tie_nets.append(sorted(names))

    for device in drawing.devices:
        if device.kind != "hbt":
            continue
        for number, (boxes, _) in enumerate(drawing.ties):
            if not drawing.tie_nets[number]:
                continue
            gap = min(distance(device.core, box) for box in boxes) * drawing.dbu
            if device.tie_um is None or gap < device.tie_um:
                device.tie_um = gap


# ------------------------------------------------------------------------------
# Currents from the compress runs
# ------------------------------------------------------------------------------

@dataclass
class Figures:
    values: dict
    by_corner: dict
    runs: list


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DensityError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DensityError(f"{where}: '{text}' is not a finite number")
    return value


def read_run(folder):
    """The figures of one run folder by corner, from spec/values.csv and the deck logs."""
    folder = Path(folder)
    values_path = folder / "spec" / "values.csv"
    if not values_path.is_file():
        raise DensityError(f"{values_path}: no such file")
    found = defaultdict(dict)
    with open(values_path, newline="") as stream:
        reader = csv.DictReader(stream)
        missing = {"row", "where", "value"} - set(reader.fieldnames or ())
        if missing:
            raise DensityError(f"{values_path}: header lacks {', '.join(sorted(missing))}")
        for line, row in enumerate(reader, start=2):
            if None in row or any(value is None for value in row.values()):
                raise DensityError(f"{values_path}: line {line} does not match the header")
            if row["row"] in FIGURES:
                where = row["where"].strip()
                if not where:
                    raise DensityError(f"{values_path}: line {line} names no corner")
                found[where][row["row"]] = _number(row["value"], f"{values_path} line {line}")

    pattern = re.compile(r"^\s*(" + "|".join(FIGURES) + r")\s*=\s*(\S+)")
    # a folder may hold more than one bench, so a log is named by both
    for log in sorted(folder.glob("spec/*/*/run.log")):
        corner = f"{log.parent.parent.name} {log.parent.name}"
        for line, text in enumerate(log.read_text(errors="replace").splitlines(), start=1):
            match = pattern.match(text)
            if match:
                found[corner][match.group(1)] = _number(match.group(2), f"{log} line {line}")

    missing = [name for name in FIGURES if not any(name in corner for corner in found.values())]
    if missing:
        raise DensityError(f"{folder}: no {', '.join(missing)} in spec/values.csv or the run logs")
    return dict(found)


def read_runs(folders):
    if not folders:
        raise DensityError("no run folder given")
    by_corner = {}
    for folder in folders:
        for corner, figures in read_run(folder).items():
            by_corner[(str(folder), corner)] = figures
    values = {name: max(abs(figures[name]) for figures in by_corner.values() if name in figures)
              for name in FIGURES}
    return Figures(values, by_corner, [str(folder) for folder in folders])


def beta(figures):
    """The least CE current gain at rest over the corners that give both currents."""
    ratios = [abs(f["ice_rest_ma"]) / abs(f["ibce_rest_ma"]) for f in figures.by_corner.values()
              if "ice_rest_ma" in f and f.get("ibce_rest_ma")]
    if not ratios:
        raise DensityError("no corner gives both ice_rest_ma and a nonzero ibce_rest_ma")
    return min(ratios)


class Currents:
    """Current of each kind of source, per unit, at rest and under drive."""

    def __init__(self, figures, units):
        self.figures = figures.values
        self.beta = beta(figures)
        self.units = units
        ce = [count for (role, _), count in units.items() if role == "CE"]
        if not ce:
            raise DensityError("no CE unit found, so the mirror's reference has no figure")
        self.ce_least = min(ce)

    def figure(self, name, state):
        return self.figures[f"{name}_{state}_ma"]

    # ibo sets the reference, so it stays at one CE unit's rest current under
    # drive, while the helper carries both CE base currents, which do rise
    def mirror(self, state):
        return max(self.figure("ice", "rest") / self.ce_least,
                   2 * self.figure("ibce", state) + PULL_DOWN_MA)

    def of(self, key, state):
        role, letter, side = key
        if role in ("CE", "CB"):
            collector = self.figure("ice" if role == "CE" else "icb", state)
            base = self.figure("ibce" if role == "CE" else "ibcb", state)
            share = {"C": collector, "B": base, "E": collector + base}[letter]
            return share / self.units[(role, side)]
        if role == "mirror":
            return self.mirror(state) / (self.beta if letter == "B" else 1.0)
        if role == "resistor":
            return self.mirror(state)
        if role == "pin":
            return {"ctap": 2 * self.figure("ibce", state),
                    "vcb":  self.figure("ibcb", state),
                    "ib":   self.figure("ice", "rest") / self.ce_least}[letter]
        raise DensityError(f"no current for a source of kind {key}")

    def total(self, composition, state):
        return sum(count * self.of(key, state) for key, count in composition.items())


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

@dataclass
class Line:
    net: str
    layer: str
    kind: str
    size: float
    count: int
    sources: str
    at: tuple
    mode: str
    rest: float = None
    drive: float = None
    limit: float = None

    @property
    def worst(self):
        return None if self.rest is None else max(self.rest, self.drive)

    @property
    def over(self):
        return self.worst is not None and self.worst > self.limit


def limit(element, dbu):
    if element.kind == "via":
        return VIA_LIMITS[element.layer] * element.size
    per_um, narrow_below, narrow = METAL_LIMITS[element.layer]
    size = element.size * dbu
    return narrow if size < narrow_below else per_um * size


def describe(composition):
    kinds = Counter()
    for (role, letter, _), count in composition.items():
        if role == "pin":
            kinds[f"pin {letter}"] += count
        elif role == "resistor":
            kinds["resistor end"] += count
        else:
            kinds[f"{role} {TERMINALS[letter]}"] += count
    return ", ".join(f"{count} {kind}" for kind, count in sorted(kinds.items()))


LAYER_ORDER = {name: rank for rank, name in
               enumerate(name for pair in zip([m for m, _ in METALS], [v for v, _ in VIAS] + [""])
                         for name in pair if name)}


def table(analysis):
    """Lines of the record: like elements of both halves on one line, at the busiest of them."""
    dbu = analysis.drawing.dbu
    nets = analysis.nets
    groups = {}
    for element in analysis.elements:
        net = nets[element.net]
        shape = tuple(sorted(((role, letter, analysis.units.get((role, side), 0)), count)
                             for (role, letter, side), count in element.composition.items()))
        stem = net.name[:-1] if net.side else net.name
        mode = "solved" if element.loop else "exact"
        key = (stem, element.layer, element.kind, element.size, shape, mode)
        size = element.size if element.kind == "via" else round(element.size * dbu, 4)
        x, y = element.at or centre(element.box)
        line = Line(net.name, element.layer, element.kind, size, 1, describe(element.composition),
                    (x * dbu, y * dbu), mode, element.current.get("rest"), element.current.get("drive"),
                    limit(element, dbu))
        if key not in groups:
            groups[key] = (line, {net.name})
            continue
        kept, names = groups[key]
        names.add(net.name)
        if (line.worst or 0.0) > (kept.worst or 0.0):
            line.count = kept.count
            groups[key] = (line, names)
        groups[key][0].count += 1
    lines = []
    for line, names in groups.values():
        line.net = ",".join(sorted(names))
        lines.append(line)
    lines.sort(key=lambda line: (line.net, LAYER_ORDER[line.layer],
                                 -(line.worst or 0.0), line.size))
    return lines


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def columns(rows):
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return ["  ".join(cell.ljust(widths[i]) for i, cell in enumerate(row)).rstrip() for row in rows]


def fmt(value, digits=3):
    return "-" if value is None else f"{value:.{digits}f}"


def written(path):
    if not Path(path).is_file():
        return "missing"
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return "written " + stamp.strftime("%Y-%m-%d %H:%M UTC")


@dataclass
class Corner:
    run: str
    name: str
    drive_ma: float
    least: Line
    over: int


def by_corner(analysis, figures):
    """The least margin at each corner's own currents, before the worst case is solved."""
    summary = []
    for (run, name), values in sorted(figures.by_corner.items()):
        missing = [figure for figure in FIGURES if figure not in values]
        if missing:
            raise DensityError(f"{run} at {name}: no {', '.join(missing)}")
        alone = Figures({figure: abs(values[figure]) for figure in FIGURES},
                        {(run, name): values}, [run])
        solve(analysis, Currents(alone, analysis.units))
        lines = [line for line in table(analysis) if line.worst is not None]
        if not lines:
            raise DensityError(f"{run} at {name}: no element on a DC path")
        least = min(lines, key=lambda line: line.limit - line.worst)
        summary.append(Corner(run, name, alone.values["ice_drive_ma"], least,
                              sum(line.over for line in lines)))
    return summary


def record(command, gds, runs, analysis, figures, currents, error, corners=()):
    today = datetime.date.today().isoformat()
    text = ["Core current density",
            "",
            f"command   {command}",
            f"drawing   {gds} ({written(gds)})",
            f"date      {today}",
            f"limits    {SPECIFICATION}",
            "currents  greatest magnitude over the corners of " + ", ".join(str(run) for run in runs)]
    if figures:
        text += [f"          {run}: {', '.join(sorted(c for r, c in figures.by_corner if r == run))}"
                 for run in figures.runs]
    failures = []
    if error:
        text += ["", f"error: {error}"]
        failures.append(str(error))

    if analysis is None:
        return text + ["", f"verdict: FAIL, {'; '.join(failures)}"], False

    units = ", ".join(f"{role} {side or '-'} {count}" for (role, side), count in sorted(analysis.units.items()))
    text += ["", f"top cell  {analysis.drawing.top}, units found: {units}"]

    if figures:
        text += ["", "Figures (mA, one array of one side)"]
        text += columns([[f"  {name}", fmt(figures.values[name])] for name in FIGURES])
    if currents:
        text += ["",
                 "Sources",
                 "  CE and CB units: array current over the units found on the array's collector pin;",
                 "  emitter = collector + |base|.",
                 f"  mirror units: the greater of one CE unit's rest current (the reference, which ibo sets",
                 f"  and the drive does not move) and both CE base currents with the helper's pull-down",
                 f"  bound of {PULL_DOWN_MA} mA; a mirror base is that over the least CE gain at rest,",
                 f"  {currents.beta:.0f}. A bound.",
                 "  resistor end into a pinned net: the mirror bound. A bound.",
                 "  pin ctap: both CE base currents; pins vcb: one CB base current; pin ib: one CE unit's",
                 "  rest current (the mirror reference).",
                 "  off clamps, ties and capacitor plates carry no DC.",
                 "  Each source drives its magnitude toward the net's pins, which are one node at 0 V."]

    if corners:
        text += ["", "Least margin at each corner's own currents"]
        rows = [["  corner", "ice_drive_ma", "mA_a_unit", "net", "layer", "width_um/cuts", "worst_ma",
                 "limit_ma", "margin_ma", "over"]]
        ce_units = min(count for (role, _), count in analysis.units.items() if role == "CE")
        for corner in corners:
            line = corner.least
            size = f"{line.size} cuts" if line.kind == "via" else f"{line.size:g}"
            rows.append([f"  {corner.name}", fmt(corner.drive_ma), fmt(corner.drive_ma / ce_units),
                         line.net, line.layer, size, fmt(line.worst), fmt(line.limit),
                         fmt(line.limit - line.worst), str(corner.over)])
        text += columns(rows)
        text += ["", "The table below is solved at the greatest magnitude of each figure over the corners."]

    lines = table(analysis)
    rows = [["net", "layer", "n", "width_um/cuts", "rest_ma", "drive_ma", "limit_ma", "margin_ma",
             "", "sources", "at_um"]]
    for line in lines:
        margin = None if line.worst is None else line.limit - line.worst
        size = f"{line.size} cuts" if line.kind == "via" else f"{line.size:g}"
        flags = line.mode + (" OVER" if line.over else "")
        rows.append([line.net, line.layer, str(line.count), size, fmt(line.rest), fmt(line.drive),
                     fmt(line.limit), fmt(margin), flags.strip(), line.sources,
                     f"({line.at[0]:.2f}, {line.at[1]:.2f})"])
    text += ["",
             "DC paths: a resistive solve of each net, metal at its typical sheet resistance along its",
             "drawn axis and each via cut at its typical resistance (SG13G2 Process Specification",
             "Rev. 1.2, section 2.13). An 'exact' line is a bridge of its net and carries the sum of its",
             "sources whatever the resistances; a 'solved' line lies on a loop (a stitched bus, a strap in",
             "parallel, a net with several pins) and carries the solved share. A metal line gives its",
             "busiest link, a via line its busiest cut times its cuts. Like elements share a line, which",
             "gives the busiest of them and where it is. Elements off any DC path (stubs, plates, dead",
             f"ends): {analysis.off_path}, not listed.",
             ""]
    text += columns(rows)
    over = [line for line in lines if line.over]
    if currents:
        if over:
            failures.append(f"{len(over)} of {len(lines)} lines over the limit")
    if not lines:
        failures.append("no element on a DC path")
    for problem in analysis.problems:
        failures.append(problem)
    if analysis.problems:
        text += ["", "Nets that cannot be judged"] + [f"  {problem}" for problem in analysis.problems]
    idle = sorted(net.name for net in analysis.nets if not net.sources and net.pins)
    text += ["", f"Pinned nets with no DC source: {', '.join(idle) or 'none'}"]

    # latch-up
    drawing = analysis.drawing
    hbts = [device for device in drawing.devices if device.kind == "hbt"]
    rings = sum(1 for device in hbts
                if any(overlaps(ring, contact) for ring in device.rings for contact in drawing.contacts))
    text += ["", f"Substrate ties (LU.b, {LATCH_UP_UM:g} um), measured from an HBT's terminal bars to the "
                 f"active of a contacted p+ tie joined to a pinned net"]
    if drawing.ties:
        for number, (boxes, contacts) in enumerate(drawing.ties):
            x, y = (c * drawing.dbu for c in centre(boxes[0]))
            joined = ", ".join(drawing.tie_nets[number]) or "no net"
            text.append(f"  tie {number + 1} at ({x:.2f}, {y:.2f}): {len(contacts)} contacts, {joined}")
    else:
        text.append("  no contacted tie in the drawing")
    text.append(f"  HBT substrate rings contacted: {rings} of {len(hbts)}")
    rows = [["  unit", "at_um", "tie_um", ""]]
    order = sorted(hbts, key=lambda device: (device.role, device.side, abs(device.origin[0]), device.origin[1]))
    for device in order:
        x, y = (c * drawing.dbu for c in device.origin)
        gap = device.tie_um
        rows.append([f"  {device.role} {device.side}".rstrip(), f"({x:.2f}, {y:.2f})",
                     "none" if gap is None else f"{gap:.2f}",
                     "FAR" if gap is None or gap > LATCH_UP_UM else ""])
    text += columns(rows)
    far = [device for device in hbts if device.tie_um is None or device.tie_um > LATCH_UP_UM]
    worst = max(hbts, key=lambda device: math.inf if device.tie_um is None else device.tie_um)
    x, y = (c * drawing.dbu for c in worst.origin)
    text.append(f"  worst: {worst.role} {worst.side} at ({x:.2f}, {y:.2f}), "
                + ("no tie" if worst.tie_um is None else f"{worst.tie_um:.2f} um"))
    if far:
        failures.append(f"{len(far)} of {len(hbts)} HBTs farther than {LATCH_UP_UM:g} um from a tie")

    if currents is None and not error:
        failures.append("no currents")
    verdict = "PASS" if not failures else "FAIL, " + "; ".join(failures)
    text += ["", f"verdict: {verdict}"]
    return text, not failures


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m karvo.current_density",
                                     description="Judge every DC path of the drawn core against the "
                                                 "process's current-density limits, and its HBTs' "
                                                 "distance to a substrate tie.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("runs", nargs="+", type=Path, help="compress run folders")
    parser.add_argument("--out", type=Path, default=Path("doc/records/core_current_density.txt"))
    args = parser.parse_args(argv)
    command = " ".join(["python -m karvo.current_density"] + (sys.argv[1:] if argv is None else argv))

    analysis = figures = currents = None
    corners = []
    error = None
    try:
        analysis = analyse(args.gds)
        figures = read_runs(args.runs)
        corners = by_corner(analysis, figures)
        currents = Currents(figures, analysis.units)
        solve(analysis, currents)
    except DensityError as problem:
        error = problem

    text, passed = record(command, args.gds, args.runs, analysis, figures, currents, error, corners)
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text("\n".join(text) + "\n")
    print("\n".join(text))
    print(f"wrote {args.out}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
