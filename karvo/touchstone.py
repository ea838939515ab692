# ------------------------------------------------------------------------------
# touchstone.py
# Touchstone files of the amplifier at each corner
# ------------------------------------------------------------------------------

import argparse
import csv
import datetime
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import skrf

from karvo.measure import EDGE_TOLERANCE, WIDE, MeasureError, read_wrdata, smatrix, vector

CONFIG = "signoff/karvo.toml"
RUNS = Path("build/touchstone/run")
OUTPUT = Path("build/touchstone")

# port 1 at rfin, port 2 floating across outp and outn
REFERENCES = (50.0, 100.0)
SPAN = WIDE


# ------------------------------------------------------------------------------
# Runs of the sign-off benches
# ------------------------------------------------------------------------------

def corners(config=CONFIG):
    """The corners of the configuration by name, from the limits file it includes."""
    with open(config, "rb") as stream:
        settings = tomllib.load(stream)
    if "include" not in settings:
        raise MeasureError(f"{config}: includes no limits file")
    with open(settings["include"], "rb") as stream:
        limits = tomllib.load(stream)
    found = {corner["name"]: corner for corner in limits.get("corner", [])}
    if not found:
        raise MeasureError(f"{settings['include']}: no [[corner]] entries")
    return found


def describe(corner):
    """One corner's conditions in a few words."""
    words = [f"process {corner['process']}"]
    passives = {part: corner[part] for part in ("hbt", "res", "cap") if part in corner}
    if passives and len(set(passives.values())) == 1:
        words.append(f"{'/'.join(passives)} {next(iter(passives.values()))}")
    else:
        words += [f"{part} {value}" for part, value in passives.items()]
    words += [f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    return ", ".join(words)


def command(bench, corner, out, config=CONFIG):
    return ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
            "--out", str(out)]


def simulate(bench, corner, out, row, config=CONFIG):
    """Run one bench at one corner into out, and return the folder of that run.

    signoff sim exits 1 when a row misses at the corner (s21 at the slow
    corners does), so its status is not taken as a failed simulation. A
    voided run leaves no value of its rows in values.csv, and that is what
    fails here.
    """
    words = command(bench, corner, out, config)
    done = subprocess.run(words, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    if done.returncode not in (0, 1):
        raise MeasureError(f"{' '.join(words)} exited {done.returncode}")
    if not measured(out, row, corner):
        raise MeasureError(f"{bench} at {corner}: the run gave no value of row {row} "
                           f"(simulation failed, see {run_folder(out, bench, corner)}/run.log)")
    return run_folder(out, bench, corner)


def run_folder(out, bench, corner):
    return Path(out) / "spec" / bench / corner


def measured(out, row, corner):
    """Whether the run in out gave a value of row at corner."""
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        return False
    with open(path, newline="") as stream:
        return any(line.get("row") == row and line.get("where") == corner
                   for line in csv.DictReader(stream))


def netlist(folder):
    """What a run simulated, from the cells file that signoff wrote for it."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file, the run is incomplete")
    text = path.read_text()
    if not re.search(r"^\.subckt\s", text, flags=re.M | re.I):
        raise MeasureError(f"{path}: holds no subcircuit")
    extracted = re.findall(r"^\*\s*(\w+), extracted\b", text, flags=re.M)
    if extracted == ["karvo_core"]:
        return "extracted output stage"
    if extracted:
        return f"extracted {', '.join(extracted)}"
    return "schematic"


def run_date(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


def tree():
    """The commit of the working tree, marked when it has local changes."""
    done = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                          text=True)
    return done.stdout.strip() if done.returncode == 0 else "not a git tree"


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def network(path, name="karvo", span=WIDE):
    """The amplifier's two-port from an sp.txt of the sp bench, which must cover span."""
    data = read_wrdata(path)
    scale = list(data)[0]
    if scale != "frequency":
        raise MeasureError(f"{path}: the scale is '{scale}', not frequency")
    freq = vector(data, "frequency", path).real
    s = smatrix(data, (1, 2), path)
    if freq[0] <= 0:
        raise MeasureError(f"{path}: frequency starts at {freq[0]:g} Hz")
    if (freq[0] > span[0] * (1 + EDGE_TOLERANCE) or freq[-1] < span[1] * (1 - EDGE_TOLERANCE)):
        raise MeasureError(f"{path}: the sweep runs from {freq[0] / 1e9:g} to "
                           f"{freq[-1] / 1e9:g} GHz, not {span[0] / 1e9:g} to "
                           f"{span[1] / 1e9:g} GHz (truncated run)")
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s,
                        z0=list(REFERENCES), name=name)


def write(two_port, path, comments):
    """Write a Touchstone 2.0 file with both port references, or nothing at all."""
    two_port = two_port.copy()
    two_port.frequency.unit = "GHz"
    two_port.comments = "\n".join(comments)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.stem}.partial{path.suffix}")
    partial.unlink(missing_ok=True)
    two_port.write_touchstone(partial, version="2.0", form="ri")

    # read back, because a file without its [Reference] line would be taken
    # as 50 ohm at both ports and still load
    try:
        back = skrf.Network(str(partial))
        if not (np.allclose(back.z0, REFERENCES) and np.allclose(back.f, two_port.f)
                and np.allclose(back.s, two_port.s, rtol=1e-9, atol=1e-12)):
            raise MeasureError(f"{partial}: reads back with other references or values")
    except Exception:
        partial.unlink(missing_ok=True)
        raise
    os.replace(partial, path)
    return path


def header(corner, conditions, sim_command, folder, sp_path):
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    simulated = netlist(folder)
    if simulated != "schematic":
        simulated = f"schematic blocks with the {simulated}"
    return [
        f"Karvo S-parameters at corner {corner} ({conditions})",
        f"Generated by python -m karvo.touchstone (make touchstone) on {now}, not to be edited",
        f"Run: {sim_command}",
        f"Run folder: {folder}, simulated {run_date(sp_path)}, tree {tree()}",
        f"Netlist: {simulated}",
        "Port 1: rfin, 50 ohm single-ended",
        "Port 2: outp to outn, 100 ohm differential, floating",
        "Each port keeps its own reference ([Reference] 50 100), nothing is renormalised",
    ]


def convert(corner, conditions, folder, out, sim_command, span=WIDE):
    sp_path = Path(folder) / "sp.txt"
    two_port = network(sp_path, name=f"karvo_{corner}", span=span)
    return write(two_port, out, header(corner, conditions, sim_command, folder, sp_path))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m karvo.touchstone")
    parser.add_argument("corners", nargs="*", help="corners to run, all of the configuration's "
                        "by default")
    parser.add_argument("--config", default=CONFIG)
    args = parser.parse_args(argv)

    try:
        known = corners(args.config)
    except (OSError, tomllib.TOMLDecodeError, MeasureError) as error:
        print(f"touchstone: error: {error}", file=sys.stderr)
        return 1
    chosen = args.corners or list(known)
    unknown = [name for name in chosen if name not in known]
    if unknown:
        print(f"touchstone: error: no corner {', '.join(unknown)} (has {', '.join(known)})",
              file=sys.stderr)
        return 1

    status = 0
    for corner in chosen:
        out = OUTPUT / f"karvo_{corner}.s2p"
        out.unlink(missing_ok=True)
        runs = RUNS / corner
        try:
            folder = simulate("sp", corner, runs, "s21", args.config)
            convert(corner, describe(known[corner]), folder, out,
                    " ".join(command("sp", corner, runs, args.config)), span=SPAN)
        except MeasureError as error:
            print(f"touchstone: error: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"touchstone: wrote {out}")
    return status


if __name__ == "__main__":
    sys.exit(main())
