# ------------------------------------------------------------------------------
# drc.py
# Kit DRC deck on the drawn output stage
# ------------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DECK = "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("topcell")
    parser.add_argument("--folder", default="build/drc")
    options = parser.parse_args()
    try:
        counts = run(options.gds, options.topcell, options.folder)
    except DrcError as error:
        print(f"drc: {error}")
        return 1
    for rule, count in sorted(counts.items()):
        print(f"drc: {count} of {rule}")
    print(f"drc: {options.topcell}: {sum(counts.values())} violations")
    return 1 if counts else 0


if __name__ == "__main__":
    sys.exit(main())
