# ------------------------------------------------------------------------------
# lm_coil.py
# L_m of the p half: middle-node buses, strips and drawn join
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

CORE       = "build/layout/karvo_core.gds"
JOIN       = "build/layout/karvo_lm_coil.gds"
JOIN_SIZES = "build/layout/karvo_lm_coil.json"
DRAWING    = "layout/karvo_lm_coil.py"

# ==============================================================================
# Extent, um
# ==============================================================================
# The domain is the p half's share of the gnd plane on TopMetal2, from its
# outer edges to the centre line. Its walls are PEC, so the wall on the centre
# line is the symmetry plane of differential operation.
DOMAIN = (-54.06, -8.5, 0.0, 51.0)

# the devices' ground under both arrays and the decap row between them, at
# the top of Metal1 (PEC)
SHEET_X = (-47.0, -4.0)

M1, M3, M4, M5 = (stack.METALS[name] for name in ("Metal1", "Metal3", "Metal4", "Metal5"))
TM1, TM2 = stack.METALS["TopMetal1"], stack.METALS["TopMetal2"]
SHEET_Z = M1.top

NOTES = [
    "Only the p half is drawn; the domain's wall on the centre line is PEC, which is the symmetry plane of "
    "differential operation, so the n half acts as the p half's mirror image there.",
    "Every port of terminal a runs on TopMetal1 from the CE unit's gnd stitch pad to its collector bus "
    "(a real gnd conductor of the drawing).",
    "No gnd conductor of the drawing lies beside the CB emitter strips on TopMetal1 or TopMetal2, so every "
    "port of terminal b runs from the strip down to a PEC plane at the top of Metal1 that stands for the "
    "devices' ground and the substrate rings under both arrays and the decap row between them "
    f"(x {SHEET_X[0]} to {SHEET_X[1]} um, the full length of the rows).",
    "At each CE unit the gnd stitch (TopVia1 line, emitter strip and emitter pad) is one post of the TopVia1 "
    "line's footprint from the PEC plane to the TopMetal1 pad; the end bars' stacks are posts in the same way.",
    "The CB emitter strips' Metal3, Via3 and Metal4 are one solid block and Metal5 with Via4 a second block "
    "on it; every other dense via array is a solid block between the metals it joins, whose side faces carry "
    "the resistance of its drawn cuts as a surface resistance.",
    "The collector risers and the kit's emitter pads below the taps are left out, as are the CE MIM, the "
    "CB base decaps and their bus, the inp and outp nets and the gnd shapes below TopMetal1.",
    "Silicon is 3.75 um of 20 ohm cm epi over 50 ohm cm bulk, cut 20 um below the surface with a PEC back face; "
    "the passivation is planar.",
]


# ==============================================================================
# Shapes
# ==============================================================================
def centres(region, dbu):
    return sorted(((box.center().x, box.center().y) for box in
                   (polygon.bbox().to_dtype(dbu) for polygon in region.each_merged())),
                  key=lambda point: (round(point[0], 1), point[1]))


def crossing(region, dbu, y):
    """x extents of a region's shapes along the line at y."""
    line = db.Region(db.DBox(-1e4, y - 0.001, 1e4, y + 0.001).to_itype(dbu))
    return sorted((box.left, box.right) for box in
                  (polygon.bbox().to_dtype(dbu) for polygon in (region & line).each_merged()))


def structure(coil_mesh_um=1.0, gnd_mesh_um=3.0, name="lm_coil"):
    core = Nets(CORE)
    dbu = core.dbu
    window = core.box(*DOMAIN)

    def coil(layer):
        return core.region("cep", layer) + core.region("ebp", layer)

    def coil_vias(via):
        return core.merged_vias("cep", via) + core.merged_vias("ebp", via)

    tm2 = (coil("TopMetal2") + solve.drawn(JOIN, "TopMetal2")).merged()

    strips_low = (core.region("ebp", "Metal3") + core.region("ebp", "Metal4")).merged()
    strips_high = core.region("ebp", "Metal5")
    coil_pieces = (
        solve.pieces(strips_low, dbu, "Metal3", M3.bottom, M4.top)
        + solve.pieces(strips_high, dbu, "Metal5", M4.top, M5.top)
        + solve.via_pieces(core.merged_vias("ebp", "TopVia1"), core.region("ebp", "TopVia1"), dbu, "TopVia1",
                     M5.top, TM1.bottom)
        + solve.pieces(coil("TopMetal1"), dbu, "TopMetal1", TM1.bottom, TM1.top)
        + solve.via_pieces(coil_vias("TopVia2"), coil("TopVia2"), dbu, "TopVia2", TM1.top, TM2.bottom)
        + solve.pieces(tm2, dbu, "TopMetal2", TM2.bottom, TM2.top))

    # gnd: TopMetal1 and TopMetal2 in the domain, TopVia2 between, and posts
    # down to the sheet wherever the net goes on down through Metal3
    gnd_tm1 = core.region("gnd", "TopMetal1") & window
    gnd_tm2 = core.region("gnd", "TopMetal2") & window
    gnd_tv2 = core.merged_vias("gnd", "TopVia2") & window
    posts = (core.merged_vias("gnd", "TopVia1") & window).interacting(core.region("gnd", "Metal3"))
    sheet_box = core.box(SHEET_X[0], DOMAIN[1], SHEET_X[1], DOMAIN[3])
    if not (posts - sheet_box).is_empty():
        raise ValueError("a gnd post stands outside the PEC plane")
    gnd_pieces = (
        solve.via_pieces(posts, core.region("gnd", "TopVia1"), dbu, "TopVia1", SHEET_Z, TM1.bottom)
        + solve.pieces(gnd_tm1, dbu, "TopMetal1", TM1.bottom, TM1.top)
        + solve.via_pieces(gnd_tv2, core.region("gnd", "TopVia2"), dbu, "TopVia2", TM1.top, TM2.bottom)
        + solve.pieces(gnd_tm2, dbu, "TopMetal2", TM2.bottom, TM2.top))

    # terminal a: each CE unit's collector TopVia1 on its bus, faced by the
    # unit's gnd stitch pad on TopMetal1 (the one on a post)
    ports, taps_a, taps_b = [], [], []
    bus_tm1 = core.region("cep", "TopMetal1")
    for x, y in centres(core.merged_vias("cep", "TopVia1"), dbu):
        bus = next(span for span in crossing(bus_tm1, dbu, y) if span[0] <= x <= span[1])
        pads = crossing(gnd_tm1.interacting(posts), dbu, y)
        gaps = [(bus[0] - pad[1], pad[1], bus[0]) for pad in pads if pad[1] <= bus[0]]
        gaps += [(pad[0] - bus[1], pad[0], bus[1]) for pad in pads if pad[0] >= bus[1]]
        gap, ground_edge, signal_edge = min(gaps)
        if gap > 3.0:
            raise ValueError(f"no gnd pad within 3 um of the cep bus at y = {y:.2f} um")
        ports.append(solve.Port(len(ports) + 1, (ground_edge, y, TM1.bottom),
                                (signal_edge - ground_edge, 0.0, 0.0), (0.0, 0.0, TM1.thick), along="u"))
        taps_a.append(("TopMetal1", core.box(x - 1.0, y - 0.5, x + 1.0, y + 0.5)
                       & core.region("cep", "TopVia1")))
    terminal_a = [port.number for port in ports]

    # terminal b: each CB unit's emitter cuts under its strip, down to the sheet
    for x, y in centres(core.merged_vias("ebp", "Via2"), dbu):
        strip = next(span for span in crossing(strips_low, dbu, y) if span[0] <= x <= span[1])
        ports.append(solve.Port(len(ports) + 1, (strip[0], y, SHEET_Z),
                                (strip[1] - strip[0], 0.0, 0.0), (0.0, 0.0, M3.bottom - SHEET_Z), along="v"))
        taps_b.append(("Metal3", core.box(x - 1.0, y - 1.0, x + 1.0, y + 1.0) & core.region("ebp", "Via2")))
    terminal_b = [port.number for port in ports if port.number not in terminal_a]
    if len(terminal_a) != 12 or len(terminal_b) != 12:
        raise ValueError(f"found {len(terminal_a)} CE and {len(terminal_b)} CB taps, not 12 each")

    # DC: every metal of the coil with its own cuts
    metals = {name: (coil(name) if name != "TopMetal2" else tm2)
              for name in ("Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}
    cuts = {name: coil(name) for name in ("Via3", "Via4", "TopVia1", "TopVia2")}
    rdc = dc_resistance(metals, cuts, taps_a, taps_b, dbu)

    model = solve.Structure(
        name=name, domain=DOMAIN,
        conductors=[solve.Conductor("coil", coil_pieces, coil_mesh_um),
                    solve.Conductor("gnd", gnd_pieces, gnd_mesh_um)],
        ports=ports,
        sheets=[(SHEET_X[0], DOMAIN[1], SHEET_X[1], DOMAIN[3], SHEET_Z)])
    return model, {"a": terminal_a, "b": terminal_b}, rdc


# ==============================================================================
# Run
# ==============================================================================
def main():
    options = solve.options("lm_coil", [("--coil-mesh", 1.0, "um on the coil's metal"),
                                        ("--gnd-mesh", 3.0, "um on the gnd metal")])
    model_description, terminals, rdc = structure(options.coil_mesh, options.gnd_mesh, options.name)
    with open(JOIN_SIZES) as stream:
        dimensions = json.load(stream)["dimensions_um"]

    record, results = solve.run(model_description, options, DRAWING, f"rdc {rdc * 1e3:.2f} mohm",
                                {"metal_um": options.coil_mesh})
    record.update({
        "model": "coil",
        "dimensions_um": dimensions,
        "terminals": terminals,
        "rdc_ohm": {"coil": round(rdc, 6)},
        "notes": NOTES + ([f"The gnd metal is meshed at {options.gnd_mesh} um."]
                          if options.gnd_mesh != options.coil_mesh else []),
    })
    if 170.0 in results:
        inductance, quality = solve.series_branch(results[170.0], [terminals["a"], terminals["b"]], 170.0)
        print(f"== 170 GHz: L {inductance * 1e12:.2f} pH, Q {quality:.1f}")
    return solve.finish(options, record)


if __name__ == "__main__":
    sys.exit(main())
