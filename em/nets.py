# ------------------------------------------------------------------------------
# nets.py
# Drawn net shapes by connectivity for the EM structures
# ------------------------------------------------------------------------------

import klayout.db as db

from stack import LABEL_DATATYPE, METALS, ORDER, VIAS

# Dense via arrays become solid blocks: cuts closer than this (um) are merged,
# and the block is clipped to the metals it joins.
MERGE_GAP = {"Via1": 0.3, "Via2": 0.3, "Via3": 0.3, "Via4": 0.3,
             "TopVia1": 0.5, "TopVia2": 1.1}


def gds_of(name):
    return (METALS.get(name) or VIAS[name]).gds


class Nets:
    """The metal and via shapes of a GDS cell, grouped into nets that are
    named by the pin labels on each metal's text layer."""

    def __init__(self, path, cell=None):
        self.layout = db.Layout()
        self.layout.read(path)
        top = self.layout.cell(cell) if cell else self.layout.top_cell()
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))

        self.layers = {}
        for name in ORDER:
            self.layers[name] = self.l2n.make_layer(self.layout.layer(*gds_of(name)), name)
        for low, via, high in zip(ORDER[0::2], ORDER[1::2], ORDER[2::2]):
            self.l2n.connect(self.layers[low], self.layers[via])
            self.l2n.connect(self.layers[via], self.layers[high])
        for name in METALS:
            number, _ = METALS[name].gds
            text = self.l2n.make_text_layer(self.layout.layer(number, LABEL_DATATYPE), name + ".pin")
            self.l2n.connect(self.layers[name])
            self.l2n.connect(self.layers[name], text)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().top_circuit()

    def net(self, name):
        net = self.circuit.net_by_name(name)
        if net is None:
            raise KeyError(f"no net {name} in the drawing")
        return net

    def region(self, net, layer):
        region = self.l2n.shapes_of_net(self.net(net), self.layers[layer], True)
        region.merge()
        return region

    def merged_vias(self, net, via):
        """A net's cuts on one via layer as solid blocks."""
        grow = int(round(MERGE_GAP[via] / 2 / self.dbu))
        cuts = self.region(net, via)
        blocks = cuts.sized(grow).merged().sized(-grow)
        return blocks & self.region(net, VIAS[via].below) & self.region(net, VIAS[via].above)

    def box(self, x1, y1, x2, y2):
        return db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.dbu))


def polygons_um(region, dbu):
    """Each polygon of a region as (hull, holes), points in um."""
    shapes = []
    for polygon in region.each_merged():
        shape = polygon.to_dtype(dbu)
        hull = [(point.x, point.y) for point in shape.each_point_hull()]
        holes = [[(point.x, point.y) for point in shape.each_point_hole(index)]
                 for index in range(shape.holes())]
        shapes.append((hull, holes))
    return shapes
