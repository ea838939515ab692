# ------------------------------------------------------------------------------
# step_study.py
# Compression figures against the transient step
# ------------------------------------------------------------------------------

import argparse
import datetime
import re
import subprocess
import sys
import textwrap
from pathlib import Path

from karvo.measure import MeasureError, read_figures

WORK = Path("build/step_study")
DECK = Path("benches/compress.sp")
FIGURES = ("op1db_dbm", "psat_dbm", "pae_peak_pct", "gain_ss_db")

# a halving of the step must move each figure by less than this
BOUND = {"op1db_dbm": 0.1, "psat_dbm": 0.1, "pae_peak_pct": 0.1, "gain_ss_db": 0.1}
TRAN = re.compile(r"^\.tran (\S+)p (\S+) 0 (\S+)p$", re.M)


def deck_step(text):
    match = TRAN.search(text)
    if not match or match[1] != match[3]:
        raise SystemExit(f"step study: {DECK} has no '.tran STEPp STOP 0 STEPp' line")
    return float(match[1])


def bench_copies(config, steps):
    """A copy of the configuration with one compress bench for each step.

    The deck copies sit in build/step_study/benches beside links to cells/
    and passives/, so that their relative includes find the same files.
    """
    benches = WORK / "benches"
    benches.mkdir(parents=True, exist_ok=True)
    for folder in ("cells", "passives"):
        link = WORK / folder
        if not link.exists():
            link.symlink_to(Path.cwd() / folder)
    (benches / "supply.sp").write_text((DECK.parent / "supply.sp").read_text())

    source = Path(config).read_text()
    post = re.search(r'name\s*=\s*"compress"\s*\ndeck\s*=\s*"[^"]+"\s*\npost\s*=\s*"([^"]+)"',
                     source)
    if not post:
        raise SystemExit(f"step study: {config} has no compress bench with a post script")

    text = DECK.read_text()
    entries, names = [], {}
    for step in steps:
        name = "compress_" + f"{step:g}".replace(".", "p")
        deck = benches / f"{name}.sp"
        deck.write_text(TRAN.sub(f".tran {step:g}p \\2 0 {step:g}p", text))
        entries.append(f'\n[[bench]]\nname    = "{name}"\ndeck    = "{deck}"\n'
                       f'post    = "{post[1]}"\nminutes = 30\n')
        names[step] = name

    include = re.search(r'^include\s*=\s*"([^"]+)"', source, flags=re.M)
    if not include:
        raise SystemExit(f"step study: {config} includes no limits file")
    copy = WORK / Path(config).name
    copy.write_text(source.replace(include[0], f'include = "{Path.cwd() / include[1]}"')
                    + "".join(entries))
    return copy, names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m karvo.step_study")
    parser.add_argument("--config", default="signoff/karvo.toml")
    parser.add_argument("--record", default="doc/records/step_study.txt")
    args = parser.parse_args(argv)

    step = deck_step(DECK.read_text())
    steps = (2 * step, step, step / 2)
    copy, names = bench_copies(args.config, steps)
    out = WORK / "out"
    command = ["signoff", "sim", str(copy), *names.values(), "--corner", "tt",
               "--samples", "0", "-j", "3", "--out", str(out)]
    subprocess.run(command, capture_output=True, text=True)

    # every step must have left its figures
    results, failures = {}, []
    for value, name in names.items():
        try:
            results[value] = read_figures(out / "spec" / name / "tt" / "post.log", FIGURES)
        except MeasureError as error:
            failures.append(f"{value:g} ps: {error}")

    record = [
        "Compression figures against the transient step",
        "===============================================",
        "",
        f"Made by `make step-study` (karvo/step_study.py) on {datetime.date.today()}, outside CI.",
        f"The compress deck ({DECK}) ran at tt with its step of {step:g} ps, with",
        "twice that and with half of it, on the extracted output stage and the",
        "schematic of the other blocks:",
        "",
        "    " + " ".join(command),
        "",
        "| Step (ps) | Steps a period | OP1dB (dBm) | Psat (dBm) | Peak PAE (%) | Gain (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for value in steps:
        if value in results:
            row = results[value]
            record.append(f"| {value:g} | {1 / (170e9 * value * 1e-12):.0f} | {row['op1db_dbm']:.3f} "
                          f"| {row['psat_dbm']:.3f} | {row['pae_peak_pct']:.3f} | {row['gain_ss_db']:.3f} |")

    verdict = 1
    if failures:
        record += ["", "Runs that left no figures:", ""] + ["    " + line for line in failures]
    else:
        record += ["", "Change of each figure when the step is halved:", "",
                   "| From (ps) | To (ps) | OP1dB (dB) | Psat (dB) | Peak PAE (points) | Gain (dB) |",
                   "|---|---|---|---|---|---|"]
        for coarse, fine in ((steps[0], steps[1]), (steps[1], steps[2])):
            moves = {name: results[fine][name] - results[coarse][name] for name in FIGURES}
            record.append(f"| {coarse:g} | {fine:g} | " + " | ".join(f"{moves[name]:+.3f}"
                                                               for name in FIGURES) + " |")
        moves = {name: abs(results[steps[2]][name] - results[steps[1]][name]) for name in FIGURES}
        over = [name for name in FIGURES if moves[name] >= BOUND[name]]
        verdict = 1 if over else 0
        verdict_text = (f"Halving the deck's step of {step:g} ps moves "
                        + ", ".join(f"{name} by {moves[name]:.3f}" for name in FIGURES)
                        + (f", over the 0.1 bound in {', '.join(over)}." if over
                           else ", each within the 0.1 bound."))
        record += [""] + textwrap.wrap(verdict_text, 78)
    Path(args.record).write_text("\n".join(record) + "\n")
    print("\n".join(record))
    return verdict


if __name__ == "__main__":
    sys.exit(main())
