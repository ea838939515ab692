# ------------------------------------------------------------------------------
# solve.py
# EMerge model, sweep and outputs of an EM structure
# ------------------------------------------------------------------------------

import argparse
import glob
import json
import os
import resource
import time
from dataclasses import dataclass, field

THREADS = 2

# EMerge fixes its thread counts at import, so these must be set first
for variable in ("OMP_NUM_THREADS", "MKL_NUM_THREADS", "NUMBA_NUM_THREADS"):
    os.environ[variable] = str(THREADS)

import gmsh
import klayout.db as db
import numpy as np
import emerge as em

import stack
from nets import polygons_um

UM = 1e-6
Z0 = 50.0

# one list for every structure: dense over the band, sparse out to 10 and 300 GHz
FREQUENCIES_GHZ = [10, 30, 60, 90, 120, 140, 150, 155, 160, 165, 170,
                   175, 180, 185, 190, 200, 220, 250, 280, 300]

START = time.time()


# ==============================================================================
# Structure description
# ==============================================================================
@dataclass
class Piece:
    """One drawn polygon extruded over a z range, um. A merged via array
    carries the resistance of its drawn cuts (ohms), which its side faces
    take as a surface resistance."""
    hull:   list
    holes:  list
    bottom: float
    top:    float
    layer:  str
    ohms:   float = None

    def perimeter(self):
        points = self.hull + self.hull[:1]
        return sum(np.hypot(x2 - x1, y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))


@dataclass
class Conductor:
    name:    str
    pieces:  list
    mesh_um: float = 3.0


@dataclass
class Port:
    """A plate from origin along u and v (um); the voltage is imposed along
    the side named by along ("u" or "v")."""
    number: int
    origin: tuple
    u:      tuple
    v:      tuple
    along:  str = "v"


@dataclass
class Structure:
    name:       str
    domain:     tuple                          # x1, y1, x2, y2 in um
    conductors: list
    ports:      list
    sheets:     list = field(default_factory=list)   # PEC (x1, y1, x2, y2, z)


# ==============================================================================
# Shapes from the drawing
# ==============================================================================
def drawn(path, layer):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*stack.METALS[layer].gds))).merged()


def pieces(region, dbu, layer, bottom, top):
    return [Piece(hull, holes, bottom, top, layer) for hull, holes in polygons_um(region, dbu)]


def via_pieces(blocks, cuts, dbu, via, bottom, top):
    """Merged via blocks, each with the resistance of the drawn cuts in it."""
    found = []
    for polygon in blocks.each_merged():
        count = cuts.interacting(db.Region(polygon)).count()
        if count == 0:
            raise ValueError(f"a {via} block at {polygon.bbox().to_dtype(dbu)} holds no cut")
        (hull, holes), = polygons_um(db.Region(polygon), dbu)
        found.append(Piece(hull, holes, bottom, top, via, stack.VIAS[via].ohms / count))
    return found


# ==============================================================================
# Model
# ==============================================================================
def _prism(hull, holes, bottom, top):
    def polygon(points):
        xs = [x * UM for x, _ in points]
        ys = [y * UM for _, y in points]
        solid = em.geo.XYPolygon(xs, ys, resolution=1e-10).extrude((top - bottom) * UM)
        return em.geo.translate(solid, 0, 0, bottom * UM)

    solid = polygon(hull)
    for hole in holes:
        solid = em.geo.remove(solid, polygon(hole))
    return solid


def _conductor_volume(conductor):
    solids = [_prism(piece.hull, piece.holes, piece.bottom, piece.top) for piece in conductor.pieces]
    volume = solids[0] if len(solids) == 1 else em.geo.unite(*solids)
    # only its being over the limit counts, as every face gets its own
    # surface impedance after the geometry is committed
    volume.set_material(em.Material(cond=10 * stack.SURFACE_IMPEDANCE_LIMIT, name=conductor.name))
    volume.prio_set(20)
    volume.max_meshsize = conductor.mesh_um * UM
    return volume


def _face_impedance(conductor, volume, outer):
    """Each boundary face of a fused conductor takes the surface impedance of
    the drawn piece it lies on: a metal's from its conductivity, a via
    block's from its cuts. Where pieces meet, the metal wins. Faces on the
    domain's walls stay PEC."""
    groups = {}
    for tag in volume.boundary().tags:
        if tag in outer:
            continue
        x, y, z = (value / UM for value in gmsh.model.occ.getCenterOfMass(2, tag))
        best = None
        for piece in conductor.pieces:
            xs = [point[0] for point in piece.hull]
            ys = [point[1] for point in piece.hull]
            if (piece.bottom - 1e-3 <= z <= piece.top + 1e-3
                    and min(xs) - 1e-3 <= x <= max(xs) + 1e-3 and min(ys) - 1e-3 <= y <= max(ys) + 1e-3):
                if piece.ohms is None:
                    key = ("metal", stack.conductivity(piece.layer))
                else:
                    surface = piece.ohms * piece.perimeter() / (piece.top - piece.bottom)
                    key = ("via", round(surface, 4), stack.conductivity(piece.layer))
                if best is None or best[0] == "via" and key[0] == "metal":
                    best = key
        if best is None:
            raise RuntimeError(f"{conductor.name}: face {tag} at ({x:.2f}, {y:.2f}, {z:.2f}) um lies on no piece")
        groups.setdefault(best, []).append(tag)
    return groups


def _surface(key, name):
    """The SurfaceImpedance for one group of faces. A via block is resistive
    with the reactance of its metal's own skin."""
    if key[0] == "metal":
        return {"material": em.Material(cond=key[1], name=name)}
    _, resistance, sigma = key

    def impedance(frequency):
        return resistance + 1j * np.sqrt(np.pi * frequency * 4e-7 * np.pi / sigma)

    return {"impedance_function": impedance}


def build(structure, frequencies_ghz):
    model = em.Simulation(structure.name)
    model.settings.mw_cap_sp_single = False
    model.settings.mw_cap_sp_col = False
    x1, y1, x2, y2 = structure.domain

    # dielectric boxes stacked without overlap, every outer face PEC
    for layer in stack.DIELECTRICS + [stack.AIR]:
        material = em.Material(er=layer.permittivity, cond=layer.conductivity, name=layer.name)
        box = em.geo.Box((x2 - x1) * UM, (y2 - y1) * UM, (layer.top - layer.bottom) * UM,
                         position=(x1 * UM, y1 * UM, layer.bottom * UM), name=layer.name)
        box.set_material(material)
        box.prio_set(10)

    volumes = [(conductor, _conductor_volume(conductor)) for conductor in structure.conductors]

    sheets = [em.geo.XYPlate((sx2 - sx1) * UM, (sy2 - sy1) * UM, position=(sx1 * UM, sy1 * UM, z * UM))
              for sx1, sy1, sx2, sy2, z in structure.sheets]

    plates = []
    for port in structure.ports:
        origin = tuple(value * UM for value in port.origin)
        u = tuple(value * UM for value in port.u)
        v = tuple(value * UM for value in port.v)
        plates.append((port, em.geo.Plate(origin, u, v)))

    model.mw.set_frequency([f * 1e9 for f in frequencies_ghz])
    model.commit_geometry()

    # each metal's own surface impedance; the sheets go last, so that a post
    # standing on one keeps PEC under its foot
    outer = set(model.mesher.domain_boundary_face_tags)
    for conductor, volume in volumes:
        for key, tags in _face_impedance(conductor, volume, outer).items():
            model.mw.bc.SurfaceImpedance(em.FaceSelection(tags), **_surface(key, conductor.name))
    for sheet in sheets:
        model.mw.bc.PEC(sheet)

    for port, plate in plates:
        sides = {"u": np.linalg.norm(port.u), "v": np.linalg.norm(port.v)}
        along = np.array(port.u if port.along == "u" else port.v, dtype=float)
        height = sides[port.along]
        width = sides["v" if port.along == "u" else "u"]
        model.mw.bc.LumpedPort(plate, port.number, width=width * UM, height=height * UM,
                               direction=tuple(along / np.linalg.norm(along)), Z0=Z0)

    model.generate_mesh()
    return model


# ==============================================================================
# Sweep
# ==============================================================================
def peak_memory_gb():
    """Peak resident memory of this process and its children, GiB."""
    own = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
    children = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
    return max(own, children) / 1024 ** 2


def uncoupled(matrix):
    """True for an S with no coupling at all, which a failed solve leaves."""
    return not np.any(np.abs(matrix - np.diag(np.diag(matrix))) > 0)


def sweep(model, frequencies_ghz, ports):
    """S matrices by frequency; a point that raises or returns a non-finite
    matrix is failed, and the sweep goes on."""
    results, failed = {}, []
    for frequency in frequencies_ghz:
        started = time.time()
        try:
            model.mw.set_frequency([frequency * 1e9])
            data = model.mw.run_sweep()
            entry = data.scalar.find(freq=frequency * 1e9)
            if abs(entry.freq - frequency * 1e9) > 1.0:
                raise RuntimeError(f"no solution stored at {frequency} GHz")
            matrix = np.array([[entry.S(i, j) for j in ports] for i in ports])
            if not np.all(np.isfinite(matrix)):
                raise RuntimeError(f"non-finite S at {frequency} GHz")
            # some geometries make the solver return an empty field, which
            # reads as every port shorted
            if uncoupled(matrix):
                raise RuntimeError("S has no coupling between any ports")
            results[frequency] = matrix
            print(f"== {frequency:g} GHz: {time.time() - started:.0f} s, "
                  f"peak {peak_memory_gb():.1f} GB", flush=True)
        except Exception as error:
            failed.append(frequency)
            print(f"== {frequency:g} GHz failed: {error}", flush=True)
    return results, failed


# ==============================================================================
# Run of one structure
# ==============================================================================
def options(name, meshes):
    """Command line of a structure's run, with meshes as (flag, default um,
    help); a run that dies must not leave an older result to be fitted, so
    the structure's files are cleared first."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--name", default=name)
    for flag, default, text in meshes:
        parser.add_argument(flag, type=float, default=default, help=text)
    parser.add_argument("--frequencies", type=float, nargs="*", default=FREQUENCIES_GHZ)
    parser.add_argument("--out", default="build/em")
    chosen = parser.parse_args()
    for stale in glob.glob(os.path.join(chosen.out, chosen.name + ".[js]*")):
        os.remove(stale)
    return chosen


def run(description, chosen, drawing, summary, mesh):
    """Mesh on the full list, so that a run at a few points meshes exactly as
    the sweep does, sweep the chosen points and write the Touchstone file.
    Returns the record's common fields and the S matrices by frequency."""
    model = build(description, FREQUENCIES_GHZ)
    count = len(description.ports)
    print(f"== {chosen.name}: {tetrahedra(model)} tetrahedra, {count} ports, {summary}", flush=True)
    results, failed = sweep(model, chosen.frequencies, list(range(1, count + 1)))
    touchstone = os.path.join(chosen.out, f"{chosen.name}.s{count}p")
    write_touchstone(touchstone, results, count,
                     comments=[f"{chosen.name} from {drawing}, ports 1..{count}"])
    common = {"structure": chosen.name, "touchstone": touchstone, "drawing": drawing,
              "mesh": dict(mesh, tetrahedra=tetrahedra(model)),
              "frequencies_ghz": list(chosen.frequencies), "failed_ghz": failed}
    return common, results


def finish(chosen, record):
    """Write the record with the run's threads, time and memory; the exit
    status fails a run with a failed point."""
    record.update({"threads": THREADS,
                   "run_seconds": round(time.time() - START, 1),
                   "peak_memory_gb": round(peak_memory_gb(), 2)})
    write_record(os.path.join(chosen.out, f"{chosen.name}.json"), record)
    if record["failed_ghz"]:
        print(f"== failed at {record['failed_ghz']} GHz")
        return 1
    return 0


# ==============================================================================
# Outputs
# ==============================================================================
def write_touchstone(path, results, count, comments=()):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as stream:
        for line in comments:
            stream.write(f"! {line}\n")
        stream.write(f"# GHz S RI R {Z0:g}\n")
        for frequency in sorted(results):
            matrix = results[frequency]
            for row in range(count):
                values = []
                for column in range(count):
                    value = matrix[row, column]
                    values.append(f"{value.real: .9e} {value.imag: .9e}")
                lines = [values[start:start + 4] for start in range(0, count, 4)]
                for index, chunk in enumerate(lines):
                    lead = f"{frequency:<10g}" if row == 0 and index == 0 else " " * 10
                    stream.write(lead + "  " + "  ".join(chunk) + "\n")


def write_record(path, record):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as stream:
        json.dump(record, stream, indent=1)
        stream.write("\n")


def tetrahedra(model):
    return int(model.mesh.n_tets)


# ==============================================================================
# Terminal reduction
# ==============================================================================
def series_branch(matrix, terminals, frequency_ghz):
    """L (H) and Q of the series branch between two terminals whose ports
    share each terminal's current equally, after each terminal's shunt
    admittance to the reference is removed."""
    count = matrix.shape[0]
    impedance = Z0 * np.linalg.solve(np.eye(count) - matrix, np.eye(count) + matrix)
    weights = np.zeros((count, len(terminals)))
    for column, ports in enumerate(terminals):
        weights[[port - 1 for port in ports], column] = 1.0 / len(ports)
    reduced = np.linalg.inv(weights.T @ impedance @ weights)
    branch = -1.0 / reduced[0, 1]
    omega = 2 * np.pi * frequency_ghz * 1e9
    return branch.imag / omega, branch.imag / branch.real
