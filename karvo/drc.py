# ------------------------------------------------------------------------------
# drc.py
# Kit DRC deck on the drawn output stage, and the project's own reading of
# two of its rules that the deck passes
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DECK = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"

# SG13G2 layout rules, 5.16 and 5.21: Metal1, TopVia1 and TopMetal1 (layer, datatype)
METAL1, TOPVIA1, TOPMETAL1 = (8, 0), (125, 0), (126, 0)
M1_E_SPACE, M1_E_WIDTH, M1_E_RUN = 0.22, 0.3, 1.0   # M1.e
TV1_D_ENCLOSURE = 0.42                              # TV1.d


class DrcError(Exception):
    pass


def violations(report):
    """Rule name and count of every violation in a KLayout report database."""
    if not Path(report).is_file():
        raise DrcError(f"{report}: no report")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise DrcError(f"{report}: unreadable ({error})")
    if root.tag != "report-database" or root.find("items") is None:
        raise DrcError(f"{report}: not a report database")
    counts = {}
    for item in root.find("items"):
        rule = item.findtext("category", "").strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def run(gds, topcell, folder):
    """The kit's deck on one thread, without density; the report's violations."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()
    command = [sys.executable, os.path.expandvars(DECK),
               f"--path={gds}", f"--topcell={topcell}", "--mp=1", "--no_density",
               f"--run_dir={folder}"]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    # the deck exits 1 when it finds a violation
    if result.returncode not in (0, 1):
        raise DrcError(f"the kit's deck exited with {result.returncode}; see {folder / 'run.log'}")
    reports = sorted(folder.glob("*.lyrdb"))
    if not reports:
        raise DrcError(f"the kit's deck wrote no report; see {folder / 'run.log'}")
    counts = {}
    for report in reports:
        for rule, count in violations(report).items():
            counts[rule] = counts.get(rule, 0) + count
    if result.returncode == 1 and not counts:
        raise DrcError(f"the kit's deck failed with a clean report; see {folder / 'run.log'}")
    return counts


def own_rules(gds, topcell, need=()):
    """M1.e and TV1.d read in full on the flattened cell; the rule name and
    the lower-left corner (um) of each violation. A layer in need that holds
    no shape fails, so that a wrong layer number can't pass.

    The deck's M1.e separates Metal1 from its own wide part, which passes a
    space between two lines that are both wider than 0.3 um. Its TV1.d
    measures the enclosure only where a via lies inside TopMetal1, which
    passes a via that crosses the metal's edge."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise DrcError(f"{gds}: no layout")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DrcError(f"{gds}: unreadable ({error})") from None
    top = layout.cell(topcell)
    if top is None:
        raise DrcError(f"{gds}: no cell {topcell}")
    dbu = layout.dbu

    def grid(value):
        return int(round(value / dbu))

    drawn = {layer: db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()
             for layer in (METAL1, TOPVIA1, TOPMETAL1)}
    for layer in need:
        if drawn[layer].is_empty():
            raise DrcError(f"{gds}: cell {topcell} holds no shape on layer {layer[0]}/{layer[1]}")

    found = []
    # M1.e: a space under 0.22 um over a run of more than 1.0 um, where one
    # of its two edges bounds a part of Metal1 wider than 0.3 um
    metal1 = drawn[METAL1]
    wide_edges = metal1.sized(-grid(M1_E_WIDTH / 2)).sized(grid(M1_E_WIDTH / 2)).edges()
    spaces = metal1.space_check(grid(M1_E_SPACE), False, db.Metrics.Projection, None,
                                grid(M1_E_RUN) + 1, None)
    for pair in spaces.each():
        if any(not (db.Edges([edge]) & wide_edges).is_empty() for edge in (pair.first, pair.second)):
            corner = pair.bbox().p1
            found.append(("M1.e", corner.x * dbu, corner.y * dbu))
    # TV1.d: every part of a TopVia1 at least 0.42 um inside TopMetal1
    inside = drawn[TOPMETAL1].sized(-grid(TV1_D_ENCLOSURE))
    for polygon in (drawn[TOPVIA1] - inside).each():
        corner = polygon.bbox().p1
        found.append(("TV1.d", corner.x * dbu, corner.y * dbu))
    return sorted(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("topcell")
    parser.add_argument("--folder", default="build/drc")
    options = parser.parse_args()
    try:
        counts = run(options.gds, options.topcell, options.folder)
        own = own_rules(options.gds, options.topcell, need=(METAL1, TOPVIA1, TOPMETAL1))
    except DrcError as error:
        print(f"drc: {error}")
        return 1
    for rule, count in sorted(counts.items()):
        print(f"drc: {count} of {rule}")
    print(f"drc: {options.topcell}: {sum(counts.values())} violations of the kit's deck")
    for rule in ("M1.e", "TV1.d"):
        where = [f"({x:.3f}, {y:.3f})" for name, x, y in own if name == rule]
        places = f" at {', '.join(where)}" if where else ""
        print(f"drc: {options.topcell}: project's reading of {rule}: {len(where)} violations{places}")
    return 1 if counts or own else 0


if __name__ == "__main__":
    sys.exit(main())
