# ------------------------------------------------------------------------------
# resistance.py
# DC resistance of drawn nets from sheet and cut resistance
# ------------------------------------------------------------------------------

import numpy as np
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg

from stack import METALS, VIAS

PIXEL = 0.1   # um


def _mask(region, dbu, origin, shape):
    """Pixels whose centres lie inside a region."""
    mask = np.zeros(shape, dtype=bool)
    x0, y0 = origin
    for polygon in region.each_merged():
        box = polygon.bbox()
        i1 = max(0, int(np.floor((box.left * dbu - x0) / PIXEL)))
        i2 = min(shape[0], int(np.ceil((box.right * dbu - x0) / PIXEL)))
        j1 = max(0, int(np.floor((box.bottom * dbu - y0) / PIXEL)))
        j2 = min(shape[1], int(np.ceil((box.top * dbu - y0) / PIXEL)))
        for i in range(i1, i2):
            x = x0 + (i + 0.5) * PIXEL
            for j in range(j1, j2):
                y = y0 + (j + 0.5) * PIXEL
                if not mask[i, j] and polygon.inside(_point(x, y, dbu)):
                    mask[i, j] = True
    return mask


def _point(x, y, dbu):
    import klayout.db as db
    return db.Point(int(round(x / dbu)), int(round(y / dbu)))


def dc_resistance(metals, cuts, taps_a, taps_b, dbu):
    """Resistance between two terminals, each a list of taps that share the
    current equally, as the dissipated power over the current squared.

    metals: {metal name: Region}, cuts: {via name: Region of single cuts},
    taps_a, taps_b: [(metal name, Region)] where the current enters or leaves.
    """
    box = None
    for region in metals.values():
        box = region.bbox() if box is None else box + region.bbox()
    origin = (box.left * dbu - PIXEL, box.bottom * dbu - PIXEL)
    shape = (int(box.width() * dbu / PIXEL) + 3, int(box.height() * dbu / PIXEL) + 3)

    masks, index, count = {}, {}, 0
    for name, region in metals.items():
        masks[name] = _mask(region, dbu, origin, shape)
        numbers = -np.ones(shape, dtype=np.int64)
        numbers[masks[name]] = np.arange(count, count + masks[name].sum())
        count += int(masks[name].sum())
        index[name] = numbers

    rows, cols, values = [], [], []

    def link(first, second, conductance):
        rows.extend([first, second, first, second])
        cols.extend([first, second, second, first])
        values.extend([conductance, conductance, -conductance, -conductance])

    # sheets: one square between neighbouring pixels
    for name, numbers in index.items():
        conductance = 1.0 / METALS[name].sheet
        for shift in ((1, 0), (0, 1)):
            here = numbers[: shape[0] - shift[0], : shape[1] - shift[1]]
            there = numbers[shift[0]:, shift[1]:]
            both = (here >= 0) & (there >= 0)
            for first, second in zip(here[both], there[both]):
                link(first, second, conductance)

    # cuts: each cut's conductance shared by the pixels it covers
    for name, region in cuts.items():
        via = VIAS[name]
        if via.below not in index or via.above not in index:
            continue
        for polygon in region.each():
            cut = _mask_of(polygon, dbu, origin, shape)
            joined = cut & masks[via.below] & masks[via.above]
            pixels = int(joined.sum())
            if pixels == 0:
                continue
            for first, second in zip(index[via.below][joined], index[via.above][joined]):
                link(first, second, 1.0 / via.ohms / pixels)

    matrix = sparse.csr_matrix((values, (rows, cols)), shape=(count, count))

    current = np.zeros(count)
    weights = []
    for taps, sign in ((taps_a, 1.0), (taps_b, -1.0)):
        for metal, region in taps:
            pixels = index[metal][_mask(region, dbu, origin, shape) & masks[metal]]
            if pixels.size == 0:
                raise ValueError(f"a tap on {metal} at {region.bbox()} covers no metal")
            current[pixels] += sign / len(taps) / pixels.size
            weights.append((pixels, sign / len(taps)))

    # one node held at zero; the rest must reach it through the metal
    ground = weights[-1][0][0]
    keep = np.ones(count, dtype=bool)
    keep[ground] = False
    reduced = matrix[keep][:, keep].tocsc()
    solution = linalg.spsolve(reduced, current[keep])
    if not np.all(np.isfinite(solution)):
        raise ValueError("the terminals are not joined by the metal")
    voltage = np.zeros(count)
    voltage[keep] = solution

    # unjoined islands leave the matrix singular; check the balance too
    residual = matrix @ voltage - current
    residual[ground] = 0.0
    if np.max(np.abs(residual)) > 1e-6:
        raise ValueError("the terminals are not joined by the metal")
    return float(sum(share * voltage[pixels].mean() for pixels, share in weights))


def _mask_of(polygon, dbu, origin, shape):
    import klayout.db as db
    return _mask(db.Region(polygon), dbu, origin, shape)
