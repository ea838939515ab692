# ------------------------------------------------------------------------------
# out_xfmr.py
# Output transformer, p half, with the CB collector bus
# ------------------------------------------------------------------------------

import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db

import solve
import stack
from nets import Nets
from resistance import dc_resistance

CORE      = "build/layout/karvo_core.gds"
XFMR      = "build/layout/karvo_out_xfmr.gds"
XFMR_DATA = "build/layout/karvo_out_xfmr.json"
JOINED    = "build/em/out_xfmr_layout.gds"
DRAWING   = "layout/karvo_out_xfmr.py"

# ==============================================================================
# Extent, um
# ==============================================================================
# West to a few um beyond the transformer's gnd bar, east past the outp bus
# to the gnd plane's rib west of the ebp pad, north and south to the plane's
# outer edges. Every wall is PEC and joins the gnd plane where it is cut.
WEST_MARGIN = 6.0
EAST_X      = -20.0
SOUTH_Y     = -8.5
NORTH_Y     = 51.0

# the devices' ground under the CB array, at the top of Metal1 (PEC)
SHEET_X = (-47.0, EAST_X)

M1, M3 = stack.METALS["Metal1"], stack.METALS["Metal3"]
TM1, TM2 = stack.METALS["TopMetal1"], stack.METALS["TopMetal2"]
SHEET_Z = M1.top

NOTES = [
    "Only the p half is drawn; the n half is its mirror more than 110 um away, so the couplings between "
    "the halves are left out.",
    "Every port of terminal p1 runs from the outp bus at a CB unit's collector tap down to a PEC plane at "
    "the top of Metal1 that stands for the devices' ground under the CB array "
    f"(x {SHEET_X[0]} to {SHEET_X[1]} um, the full length of the rows).",
    "The pct and s1 ports run across the gap from the strips' west ends to the transformer's gnd bar, "
    "each in its own metal (a real gnd conductor of the drawing).",
    "The gnd stacks at the outp bus's ends are posts of their TopVia1 footprint from the PEC plane to "
    "TopMetal1; every other dense via array is a solid block between the metals it joins.",
    "The collector risers below the bus, the other nets of the core (cep, ebp, inp, the bases) and the "
    "gnd shapes below TopMetal1 are left out.",
    f"The domain's east wall at x = {EAST_X} um is PEC and cuts the gnd plane there.",
    "Silicon is 3.75 um of 20 ohm cm epi over 50 ohm cm bulk, cut 20 um below the surface with a PEC back "
    "face; the passivation is planar.",
]


# ==============================================================================
# Shapes
# ==============================================================================
def joined_layout():
    """The core with the transformer's metals and vias, without its labels."""
    layout = db.Layout()
    layout.read(CORE)
    top = layout.top_cell()
    xfmr = db.Layout()
    xfmr.read(XFMR)
    for name in stack.ORDER:
        gds = (stack.METALS.get(name) or stack.VIAS[name]).gds
        source = xfmr.find_layer(*gds)
        if source is None:
            continue
        shapes = db.Region(xfmr.top_cell().begin_shapes_rec(source))
        top.shapes(layout.layer(*gds)).insert(shapes)
    os.makedirs(os.path.dirname(JOINED), exist_ok=True)
    layout.write(JOINED)


def centres(region, dbu):
    return sorted((box.center().x, box.center().y) for box in
                  (polygon.bbox().to_dtype(dbu) for polygon in region.each_merged()))


def structure(outp_mesh_um=1.0, gnd_mesh_um=2.0, name="out_xfmr"):
    with open(XFMR_DATA) as stream:
        drawing = json.load(stream)
    joined_layout()
    core = Nets(JOINED)
    dbu = core.dbu
    domain = (drawing["bar_x"][0] - WEST_MARGIN, SOUTH_Y, EAST_X, NORTH_Y)
    window = core.box(*domain)

    # outp: the bus, its pad and the primary
    outp_pieces = (
        solve.pieces(core.region("outp", "TopMetal1") & window, dbu, "TopMetal1", TM1.bottom, TM1.top)
        + solve.via_pieces(core.merged_vias("outp", "TopVia2") & window, core.region("outp", "TopVia2"), dbu,
                     "TopVia2", TM1.top, TM2.bottom)
        + solve.pieces(core.region("outp", "TopMetal2") & window, dbu, "TopMetal2", TM2.bottom, TM2.top))

    # gnd: plane, straps, the secondary, its bar and arms, and posts down to
    # the sheet wherever the net goes on down through Metal3
    gnd_tm1 = core.region("gnd", "TopMetal1") & window
    gnd_tm2 = core.region("gnd", "TopMetal2") & window
    gnd_tv2 = core.merged_vias("gnd", "TopVia2") & window
    posts = (core.merged_vias("gnd", "TopVia1") & window).interacting(core.region("gnd", "Metal3"))
    sheet_box = core.box(SHEET_X[0], domain[1], SHEET_X[1], domain[3])
    if posts.is_empty() or not (posts - sheet_box).is_empty():
        raise ValueError("the gnd posts must stand on the PEC plane")
    gnd_pieces = (
        solve.via_pieces(posts, core.region("gnd", "TopVia1"), dbu, "TopVia1", SHEET_Z, TM1.bottom)
        + solve.pieces(gnd_tm1, dbu, "TopMetal1", TM1.bottom, TM1.top)
        + solve.via_pieces(gnd_tv2, core.region("gnd", "TopVia2"), dbu, "TopVia2", TM1.top, TM2.bottom)
        + solve.pieces(gnd_tm2, dbu, "TopMetal2", TM2.bottom, TM2.top))

    # p1: each CB unit's collector TopVia1 on the bus, down to the sheet
    ports, taps = [], []
    bus_x = drawing["bus_x"]
    for x, y in centres(core.merged_vias("outp", "TopVia1") & window, dbu):
        if not bus_x[0] <= x <= bus_x[1]:
            continue
        ports.append(solve.Port(len(ports) + 1, (bus_x[0], y, SHEET_Z),
                                (bus_x[1] - bus_x[0], 0.0, 0.0), (0.0, 0.0, TM1.bottom - SHEET_Z),
                                along="v"))
        taps.append(("TopMetal1", core.box(x - 1.0, y - 2.0, x + 1.0, y + 2.0)
                     & core.region("outp", "TopVia1")))
    expected = [y for _, y in drawing["taps"]]
    found = [port.origin[1] for port in ports]
    if len(found) != len(expected) or any(abs(a - b) > 0.5 for a, b in zip(found, expected)):
        raise ValueError(f"collector taps at y {found}, the drawing expects {expected}")
    terminal_p1 = [port.number for port in ports]

    # pct on TopMetal1 and s1 on TopMetal2, across the gap to the bar
    ends = {}
    for terminal, metal in (("pct", TM1), ("s1", TM2)):
        (x1, x2), (y1, y2) = drawing[terminal]["x"], drawing[terminal]["y"]
        middle = (metal.bottom + metal.top) / 2
        ports.append(solve.Port(len(ports) + 1, (x1, y1, middle), (x2 - x1, 0.0, 0.0),
                                (0.0, y2 - y1, 0.0), along="u"))
        ends[terminal] = (x2, y1, y2)

    # DC: the primary from the taps to pct, the secondary from s1 to its stub's top
    primary = core.region("outp", "TopMetal1")
    x, y1, y2 = ends["pct"]
    rdc_primary = dc_resistance({"TopMetal1": primary}, {}, taps,
                                [("TopMetal1", core.box(x, y1, x + 1.0, y2))], dbu)
    x, y1, y2 = ends["s1"]
    secondary = solve.drawn(XFMR, "TopMetal2").interacting(core.box(x, y1, x + 1.0, y2))
    stub_top = secondary.bbox().to_dtype(dbu).top
    rdc_secondary = dc_resistance({"TopMetal2": secondary}, {},
                                  [("TopMetal2", core.box(x, y1, x + 1.0, y2))],
                                  [("TopMetal2", core.box(x, stub_top - 1.0, bus_x[0], stub_top))], dbu)

    model = solve.Structure(
        name=name, domain=domain,
        conductors=[solve.Conductor("outp", outp_pieces, outp_mesh_um),
                    solve.Conductor("gnd", gnd_pieces, gnd_mesh_um)],
        ports=ports,
        sheets=[(SHEET_X[0], domain[1], SHEET_X[1], domain[3], SHEET_Z)])
    terminals = {"p1": terminal_p1, "pct": [len(ports) - 1], "s1": [len(ports)]}
    return model, terminals, {"primary": rdc_primary, "secondary": rdc_secondary}, drawing


# ==============================================================================
# Run
# ==============================================================================
def main():
    options = solve.options("out_xfmr", [("--outp-mesh", 1.0, "um on the bus and primary"),
                                         ("--gnd-mesh", 2.0, "um on the gnd metal and secondary")])
    description, terminals, rdc, drawing = structure(options.outp_mesh, options.gnd_mesh, options.name)

    record, _ = solve.run(description, options, DRAWING,
                          f"rdc {rdc['primary'] * 1e3:.1f} / {rdc['secondary'] * 1e3:.1f} mohm",
                          {"metal_um": options.outp_mesh, "gnd_metal_um": options.gnd_mesh})
    record.update({
        "model": "xfmr", "half": True,
        "dimensions_um": drawing["dimensions_um"],
        "terminals": terminals,
        "rdc_ohm": {name: round(value, 6) for name, value in rdc.items()},
        "notes": NOTES + [f"The bus and primary are meshed at {options.outp_mesh} um, the gnd metal "
                          f"with the secondary at {options.gnd_mesh} um."],
    })
    return solve.finish(options, record)


if __name__ == "__main__":
    sys.exit(main())
