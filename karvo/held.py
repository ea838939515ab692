# ------------------------------------------------------------------------------
# held.py
# Held-drive PAE records and the CI preset
# ------------------------------------------------------------------------------

import argparse
import datetime
import math
import re
import shlex
import subprocess
import sys
import textwrap
import time as clock
import tomllib
from pathlib import Path

import numpy as np

from karvo.measure import (MeasureError, compression, dbm, fundamental, read_figures,
                           read_wrdata, transient, vector, window_mean, windows)

CONFIG = Path("signoff/karvo.toml")
DECK = Path("benches/held.sp")
PRESET = Path("benches/held_preset.sp")
RECORD = Path("doc/records/held_pae.txt")
WORK = Path("build/held")

# levels in dB from the ramp's peak-PAE level
LEVELS = {"low": -1.0, "peak": 0.0, "high": 1.0}

# Five electrothermal time constants of about 13 ns at tt. The settling test
# takes each junction's drift between the last nanosecond and the one 5 ns
# earlier; below 0.01 K/ns, a first-order settling has at most 0.13 K to go.
SETTLE_STOP = 65e-9
SETTLE_GAP = 5e-9
SPAN = 1e-9
TAU = 13e-9
SETTLED_K_PER_NS = 0.01

# the deck's own DFT and the one here must agree, and the CI deck started
# from the preset must land on the settled PAE
AGREE_POINTS = 0.03
PRESET_POINTS = 0.05


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def held_figures(time, vs, vout, pchip, psrc, stop, span, f0=170e9, rs=50.0, rl=100.0,
                 periods=17, samples=64):
    """Powers, gain and PAE over the last span before stop of a held-drive transient.

    vs is the open-circuit EMF of the source (rs), vout the voltage across the
    load (rl), pchip the supply power at the chip's vcc pin and psrc the power
    of the supply source ahead of the bond wire. The span is cut into windows
    of a whole number of periods of f0, and PAE = (Pout - Pav) / Pdc with the
    mean powers of the windows.
    """
    time, vs, vout, pchip, psrc = transient(time=time, vs=vs, vout=vout, pchip=pchip,
                                            psrc=psrc)
    for name, value in (("stop", stop), ("span", span), ("f0", f0), ("rs", rs), ("rl", rl)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive number, not {value}")

    period = 1 / f0
    if time[-1] < stop - 1e-3 * period:
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before the stop time "
                           f"{stop:.6g} s (truncated run)")
    count = int(math.floor(span / (periods * period) + 1e-9))
    start = stop - count * periods * period
    if start < time[0]:
        raise MeasureError(f"the span before {stop:.6g} s starts at {start:.6g} s, before "
                           f"the record at {time[0]:.6g} s")

    # whole windows, the last one ending at stop
    begins, width = windows(start, stop, f0, periods, 2)
    pav = np.mean(np.abs(fundamental(time, vs, begins, f0, periods, samples)) ** 2) / (8 * rs)
    pout = np.mean(np.abs(fundamental(time, vout, begins, f0, periods, samples)) ** 2) / (2 * rl)
    pdc = {"chip": float(np.mean(window_mean(time, pchip, begins, width))),
           "source": float(np.mean(window_mean(time, psrc, begins, width)))}

    if pav <= 0:
        raise MeasureError(f"no drive in the span before {stop:.6g} s")
    if pout <= 0:
        raise MeasureError(f"no output in the span before {stop:.6g} s")
    for name, power in pdc.items():
        if power <= 0:
            raise MeasureError(f"mean {name} supply power is {power:.4g} W, it must be positive")

    figures = {
        "pav_dbm": float(dbm(pav)),
        "pout_dbm": float(dbm(pout)),
        "gain_db": float(10 * np.log10(pout / pav)),
        "pdc_chip_mw": 1e3 * pdc["chip"],
        "pdc_src_mw": 1e3 * pdc["source"],
        "pae_chip_pct": 100 * (pout - pav) / pdc["chip"],
        "pae_src_pct": 100 * (pout - pav) / pdc["source"],
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    return figures


def drift(time, values, stop, span, gap):
    """Rate of change of a slow signal: its mean over the last span before stop,
    less its mean over the span that ends gap earlier, divided by gap."""
    time, values = transient(time=time, values=values)
    for name, value in (("stop", stop), ("span", span), ("gap", gap)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be a positive number, not {value}")
    if time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"record ends at {time[-1]:.6g} s, before the stop time "
                           f"{stop:.6g} s (truncated run)")
    if stop - gap - span < time[0]:
        raise MeasureError(f"the earlier span starts at {stop - gap - span:.6g} s, before "
                           f"the record at {time[0]:.6g} s")

    late, early = window_mean(time, values, np.array([stop - span, stop - gap - span]), span)
    return float((late - early) / gap)


def peak_level(result):
    """Available power (dBm) and PAE (%) of the window of a Compression where PAE peaks."""
    pae = np.asarray(result.pae, dtype=float)
    pav = np.asarray(result.pav, dtype=float)
    if pae.ndim != 1 or len(pae) == 0 or pav.shape != pae.shape:
        raise MeasureError("PAE and available power must be equal, non-empty series")
    if not (np.isfinite(pae).all() and np.isfinite(pav).all() and (pav > 0).all()):
        raise MeasureError("PAE or available power is not finite and positive throughout")
    index = int(np.argmax(pae))
    if index in (0, len(pae) - 1):
        raise MeasureError(f"PAE peaks at the {'first' if index == 0 else 'last'} window, "
                           f"so the ramp does not span its peak")
    return float(dbm(pav[index])), float(100 * pae[index])


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def _statements(text):
    """Logical lines of a SPICE netlist: continuations joined, comments and
    control blocks left out, braced expressions closed up."""
    statements, control = [], False
    for line in text.splitlines():
        line = re.split(r"\s[;$]\s|^\s*\*", line, maxsplit=1)[0].rstrip()
        if not line.strip():
            continue
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif line.startswith("+"):
            if not statements:
                raise MeasureError("the netlist starts with a continuation line")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return [re.sub(r"\{[^}]*\}", "{}", statement) for statement in statements]


def instances_of(text, model="npn13g2"):
    """Hierarchical names (xpa.xcore.xq1) of every instance of a subcircuit
    model, found from the top level down."""
    bodies, top, current = {}, [], None
    for statement in _statements(text):
        words = statement.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise MeasureError(f"'{statement}' names no subcircuit")
            current = bodies.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif words[0].startswith("x"):
            names = [word for word in words[1:] if "=" not in word and word != "params:"]
            if not names:
                raise MeasureError(f"'{statement}' names no subcircuit")
            (top if current is None else current).append((words[0], names[-1]))

    found = []

    def walk(entries, prefix, depth):
        if depth > 20:
            raise MeasureError("subcircuits nest more than 20 deep, the netlist loops")
        for name, target in entries:
            if target == model.lower():
                found.append(prefix + name)
            elif target in bodies:
                walk(bodies[target], prefix + name + ".", depth + 1)

    walk(top, "", 0)
    if not found:
        raise MeasureError(f"the netlist holds no instance of {model}")
    return found


# ------------------------------------------------------------------------------
# Decks and runs
# ------------------------------------------------------------------------------

def replace_once(text, pattern, replacement, what):
    new, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise SystemExit(f"held: {DECK} has {count} {what}, one is needed")
    return new


RUN = r"^\.param held_step=(\S+) held_stop=(\S+) held_span=(\S+) held_gap=(\S+)$"


def deck_times(text):
    """The deck's run length and the gap between its drift spans, in s."""
    match = re.search(RUN, text, flags=re.M)
    try:
        return float(match[2].removesuffix("n")) * 1e-9, float(match[4].removesuffix("n")) * 1e-9
    except (TypeError, ValueError):
        raise SystemExit(f"held: {DECK} has no '.param held_step=STEP held_stop=STOPn "
                         f"held_span=SPAN held_gap=GAPn' line") from None


def level_deck(text, include, stop, gap, nodes=()):
    """The held deck with another include, run length and gap, and the
    junction temperature of every node printed over its spans."""
    text = replace_once(text, r"^\.include held_preset\.sp$", f".include {include}",
                        "'.include held_preset.sp' lines")
    text = replace_once(text, RUN, rf".param held_step=\g<1> held_stop={stop * 1e9:g}n "
                        rf"held_span=\g<3> held_gap={gap * 1e9:g}n", "run length lines")
    if nodes:
        save = ".save " + " ".join(f"v({node}.t)" for node in nodes)
        text = replace_once(text, r"^\.control$", f"{save}\n\n.control", "'.control' lines")
        lines = ["* junction temperature of every npn13G2 instance"]
        for index, node in enumerate(nodes):
            lines += [f"meas tran tjl_{index} avg v({node}.t) from=$&t_late to=$&held_stop",
                      f"meas tran tje_{index} avg v({node}.t) from=$&t_early to=$&t_eend"]
        lines.append("print " + " ".join(f"tjl_{index} tje_{index}" for index in range(len(nodes))))
        text = replace_once(text, r"^\.endc$", "\n".join(lines) + "\n.endc", "'.endc' lines")
    return text


def scratch_config(config, benches):
    """A copy of the configuration with the given benches added, under WORK.

    The copy is never committed, because the lock check compares the
    project's limits with the lock.
    """
    text = Path(config).read_text()
    include = re.search(r'^include\s*=\s*"([^"]+)"', text, flags=re.M)
    if not include:
        raise SystemExit(f"held: {config} includes no limits file")
    text = text.replace(include[0], f'include = "{Path.cwd() / include[1]}"')
    for name, deck in benches.items():
        text += f'\n[[bench]]\nname    = "{name}"\ndeck    = "{deck}"\nminutes = 120\n'
    copy = WORK / "karvo.toml"
    copy.write_text(text)
    return copy


def side_by_side(config, names):
    """Run each bench at tt in its own signoff sim, all at once; the run folder
    and wall time of each."""
    running, runs = {}, {}
    for name in names:
        command = ["signoff", "sim", str(config), name, "--corner", "tt", "--samples", "0",
                   "--out", str(WORK / name)]
        log = open(WORK / f"{name}.log", "w")
        running[name] = (subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT),
                         clock.monotonic(), log)
    while running:
        clock.sleep(1)
        for name, (process, start, log) in list(running.items()):
            if process.poll() is not None:
                log.close()
                runs[name] = (WORK / name / "spec" / name / "tt", clock.monotonic() - start,
                              process.returncode)
                del running[name]
    return runs


def run_figures(folder, end, gap, nodes=()):
    """Figures of one held run that should end at end: this module's from the
    waveforms, the deck's own from its log, and each node's temperature over
    the last span and the one gap earlier."""
    path = folder / "held.txt"
    data = read_wrdata(path)
    time = vector(data, "time", path)
    stop = float(time[-1])
    if stop < end * (1 - 1e-6):
        raise MeasureError(f"{path}: the run ends at {stop * 1e9:.3f} ns, before "
                           f"{end * 1e9:g} ns (truncated run)")
    waves = [vector(data, name, path) for name in ("vs", "vout", "pchip", "psrc")]

    figures = held_figures(time, *waves, stop=stop, span=SPAN)
    if stop > 10e-9 + 2 * SPAN:
        earlier = held_figures(time, *waves, stop=stop - 10e-9, span=SPAN)
        figures["pae_chip_10ns_before_pct"] = earlier["pae_chip_pct"]
    for array in ("ce", "cb"):
        figures[f"tj_{array}_drift_k_ns"] = 1e-9 * drift(time, vector(data, f"t{array}", path),
                                                         stop, SPAN, gap)
    deck = read_figures(folder / "run.log", ("pae_chip_pct", "pae_src_pct", "pout_dbm",
                                             "tj_ce_k", "tj_cb_k", "tj_ce_drift_k_ns",
                                             "tj_cb_drift_k_ns", "tj_drift_k_ns"))
    figures.update({f"deck_{name}": value for name, value in deck.items()})
    figures["stop_ns"] = stop * 1e9

    if nodes:
        names = [f"tj{span}_{index}" for index in range(len(nodes)) for span in "le"]
        temperatures = read_figures(folder / "run.log", names)
        figures["nodes"] = {node: (temperatures[f"tjl_{index}"], temperatures[f"tje_{index}"])
                            for index, node in enumerate(nodes)}
    return figures


def preset_text(pav_dbm, temperatures, stop):
    width = max(len(node) for node in temperatures) + 6
    lines = [
        "* " + "-" * 78,
        "* held_preset.sp",
        "* Generated by make held (karvo/held.py), not edited by hand",
        "* " + "-" * 78,
        "",
        "* peak-PAE level of the compress ramp at tt, available power in dBm",
        f".param held_pav={pav_dbm:.4f}",
        "",
        f"* junction temperature rise in K of every npn13G2 instance, settled after",
        f"* {stop * 1e9:g} ns held at that level (extracted core, tt)",
    ]
    lines += [f".ic {f'v({node}.t)':<{width}} = {value:7.3f}"
              for node, value in temperatures.items()]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Levels and the preset
# ------------------------------------------------------------------------------

def compress_level(config):
    """Run the compress bench at tt and find the available power where its PAE peaks."""
    settings = tomllib.loads(Path(config).read_text())
    post = next((bench.get("post", "") for bench in settings.get("bench", [])
                 if bench.get("name") == "compress"), "")
    words = shlex.split(post)
    try:
        start = float(words[words.index("--start") + 1])
        stop = float(words[words.index("--stop") + 1])
    except (ValueError, IndexError):
        raise SystemExit(f"held: {config} has no compress post with --start and --stop")

    out = WORK / "compress"
    command = ["signoff", "sim", str(config), "compress", "--corner", "tt", "--samples", "0",
               "--out", str(out)]
    with open(WORK / "compress.log", "w") as log:
        subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    folder = out / "spec" / "compress" / "tt"
    path = folder / "compress.txt"
    data = read_wrdata(path)
    result = compression(vector(data, "time", path), vector(data, "vs", path),
                         vector(data, "vout", path), vector(data, "psup", path),
                         stop=stop, start=start)
    pav_dbm, pae_pct = peak_level(result)
    netlist = (folder / "run.sp").read_text() + (folder / "cells.spice").read_text()
    return " ".join(command), pav_dbm, pae_pct, sorted(instances_of(netlist))


def drift_bound(config):
    """The bounds of row held_tj_drift, in K/ns."""
    settings = tomllib.loads(Path(config).read_text())
    row = next((spec for spec in settings.get("spec", []) if spec.get("name") == "held_tj_drift"),
               None)
    if not row or "min" not in row or "max" not in row:
        raise SystemExit(f"held: {config} has no row held_tj_drift with min and max")
    return row["min"], row["max"]


def level_results(runs, nodes):
    """Figures of each settled level, with its failures."""
    results, failures = {}, []
    for level in LEVELS:
        folder, wall, status = runs[f"held_{level}"]
        try:
            figures = run_figures(folder, SETTLE_STOP, SETTLE_GAP, nodes)
        except (MeasureError, OSError) as error:
            failures.append(f"{level} level: no figures ({error}; signoff sim exit {status})")
            continue
        figures["wall_s"] = wall
        figures["rates"] = {node: (late - early) / (SETTLE_GAP * 1e9)
                            for node, (late, early) in figures["nodes"].items()}
        figures["fastest"] = max(figures["rates"], key=lambda node: abs(figures["rates"][node]))
        rate = figures["rates"][figures["fastest"]]
        figures["settled"] = abs(rate) < SETTLED_K_PER_NS

        if abs(rate) >= SETTLED_K_PER_NS:
            failures.append(f"{level} level: unsettled, {figures['fastest']}.t drifts by "
                            f"{rate:+.4f} K/ns")
        failures += [f"{level} level: {problem}" for problem in disagreements(figures)]
        results[level] = figures
    return results, failures


def disagreements(figures):
    """Where the deck's own figures and this module's differ."""
    problems = []
    for name in ("pae_chip_pct", "pae_src_pct"):
        gap = figures[name] - figures[f"deck_{name}"]
        if abs(gap) > AGREE_POINTS:
            problems.append(f"{name} differs from the deck's by {gap:+.3f} point")
    for name in ("tj_ce_drift_k_ns", "tj_cb_drift_k_ns"):
        gap = figures[name] - figures[f"deck_{name}"]
        if abs(gap) > 1e-3:
            problems.append(f"{name} differs from the deck's by {gap:+.4f} K/ns")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m karvo.held")
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--preset", default=str(PRESET))
    args = parser.parse_args(argv)

    # scratch tree: deck copies beside links to the circuits
    WORK.mkdir(parents=True, exist_ok=True)
    benches = WORK / "benches"
    benches.mkdir(exist_ok=True)
    for folder in ("cells", "passives"):
        link = WORK / folder
        if not link.exists():
            link.symlink_to(Path.cwd() / folder)
    text = DECK.read_text()
    check_stop, check_gap = deck_times(text)
    (benches / "supply.sp").write_text((DECK.parent / "supply.sp").read_text())
    (benches / "held.sp").write_text(text)
    bounds = drift_bound(args.config)
    record = Record(args.record, args.preset, bounds)

    # peak-PAE level of the ramp
    print("== compress at tt", flush=True)
    try:
        record.ramp = compress_level(args.config)
    except (MeasureError, OSError) as error:
        record.failures.append(f"compress at tt: {error}")
        return record.write()
    _, peak_dbm, _, nodes = record.ramp
    record.nodes = nodes

    # three levels from rest, side by side
    decks = {}
    for level, offset in LEVELS.items():
        (benches / f"level_{level}.sp").write_text(
            f"* {level} level, {offset:+g} dB from the ramp's peak-PAE level\n"
            f".param held_pav={peak_dbm + offset:.4f}\n")
        deck = benches / f"held_{level}.sp"
        deck.write_text(level_deck(text, f"level_{level}.sp", SETTLE_STOP, SETTLE_GAP, nodes))
        decks[f"held_{level}"] = deck
    decks["held_check"] = benches / "held.sp"
    config = scratch_config(args.config, decks)

    print(f"== three levels around {peak_dbm:.2f} dBm, {SETTLE_STOP * 1e9:g} ns each", flush=True)
    runs = side_by_side(config, [f"held_{level}" for level in LEVELS])
    record.levels, failures = level_results(runs, nodes)
    record.failures += failures

    # the CI deck from the new preset
    peak = record.levels.get("peak")
    if not (peak and peak["settled"]):
        record.failures.append("the peak level failed or did not settle, so no preset was made")
        return record.write()
    temperatures = {node: late for node, (late, _) in peak["nodes"].items()}
    preset = preset_text(peak_dbm, temperatures, SETTLE_STOP)
    (benches / "held_preset.sp").write_text(preset)
    print("== CI deck from the new preset", flush=True)
    folder, wall, status = side_by_side(config, ["held_check"])["held_check"]
    try:
        record.check = run_figures(folder, check_stop, check_gap)
    except (MeasureError, OSError) as error:
        record.failures.append(f"CI deck from the new preset: no figures ({error}; "
                               f"signoff sim exit {status})")
        return record.write()
    record.check["wall_s"] = wall

    problems = [f"CI deck from the new preset: {problem}"
                for problem in disagreements(record.check)]
    moved = record.check["deck_pae_chip_pct"] - peak["deck_pae_chip_pct"]
    if abs(moved) > PRESET_POINTS:
        problems.append(f"CI deck from the new preset: PAE {moved:+.3f} point from the "
                        f"settled run")
    drift_now = record.check["deck_tj_drift_k_ns"]
    if not bounds[0] <= drift_now <= bounds[1]:
        problems.append(f"CI deck from the new preset: drift {drift_now:+.4f} K/ns outside "
                        f"{bounds[0]:g} to {bounds[1]:g} K/ns")
    record.failures += problems
    if not problems:
        Path(args.preset).write_text(preset)
        record.preset_written = True
    return record.write()


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

class Record:
    """What make held found, written whatever failed."""

    def __init__(self, path, preset, bounds):
        self.path, self.preset, self.bounds = Path(path), preset, bounds
        self.ramp, self.nodes, self.levels, self.check = None, [], {}, None
        self.failures, self.preset_written = [], False

    def write(self):
        lines = [
            "PAE at 170 GHz with the drive held",
            "==================================",
            "",
            f"Made by `make held` (karvo/held.py) on {datetime.date.today()}, outside CI, at tt,",
            "on the extracted output stage and the schematic of the other blocks.",
            "",
        ]
        if self.ramp:
            lines += self.ramp_lines()
        if self.levels:
            lines += self.level_lines()
        if self.check:
            lines += self.check_lines()
        if self.failures:
            lines += ["Failures:", ""] + [f"- {failure}" for failure in self.failures] + [""]
        lines.append(f"{self.preset} was rewritten." if self.preset_written else
                     f"{self.preset} was left as it was.")
        if not self.failures:
            lines.append("Every level settled, and the preset met the CI deck's rows.")
        self.path.write_text("\n".join(lines) + "\n")
        print("\n".join(lines))
        return 1 if self.failures else 0

    def ramp_lines(self):
        command, peak_dbm, ramp_pae, _ = self.ramp
        return [
            "The peak-PAE level comes from the compress deck's ramp at tt:",
            "",
            "    " + command,
            "",
        ] + paragraph(
            f"Its PAE peaks at {ramp_pae:.3f} % in the window of {peak_dbm:.3f} dBm available. "
            f"Each level below holds that drive, or 1 dB less or more, from rest for "
            f"{SETTLE_STOP * 1e9:g} ns (five 13 ns time constants) at the compress deck's step "
            f"of 0.09 ps. Each level is a copy of the held deck in its own signoff sim, one "
            f"ngspice process each, side by side (build/held/held_LEVEL/). Figures are over "
            f"the last {SPAN * 1e9:g} ns ({SPAN * 170e9:.0f} periods). A level is settled when "
            f"every junction temperature moves by less than {SETTLED_K_PER_NS:g} K/ns between "
            f"the nanosecond that ends {SETTLE_GAP * 1e9:g} ns before the end and the last "
            f"one, which leaves at most {SETTLED_K_PER_NS * TAU * 1e9:.2f} K to go at a 13 ns "
            f"time constant.")

    def level_lines(self):
        lines = [
            "| Level | Pav (dBm) | Pout (dBm) | Gain (dB) | PAE at chip vcc (%) | PAE at source (%) "
            "| PAE at chip vcc 10 ns earlier (%) | Pdc at chip / source (mW) "
            "| Fastest junction drift (K/ns) | Settled | Wall time (min) |",
            "|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for level, figures in self.levels.items():
            rate = figures["rates"][figures["fastest"]]
            lines.append(
                f"| {level} | {figures['pav_dbm']:.3f} | {figures['pout_dbm']:.3f} "
                f"| {figures['gain_db']:.3f} | {figures['pae_chip_pct']:.3f} "
                f"| {figures['pae_src_pct']:.3f} "
                f"| {figures.get('pae_chip_10ns_before_pct', math.nan):.3f} "
                f"| {figures['pdc_chip_mw']:.1f} / {figures['pdc_src_mw']:.1f} "
                f"| {rate:+.4f} ({figures['fastest']}) | {'yes' if figures['settled'] else 'NO'} "
                f"| {figures['wall_s'] / 60:.1f} |")
        lines.append("")
        lines += paragraph(
            "PAE is Pout less Pav over the supply power, taken at the chip's vcc pin "
            "(v(vcc) times the bond wire's current) or at the source ahead of the bond wire. "
            "The windows here interpolate linearly between ngspice's points, which reads Pav "
            "and Pout about 0.007 dB low at 65 points a period. The deck's own DFT integrates "
            "the products at the points, and gives PAE at the chip vcc of "
            + ", ".join(f"{figures['deck_pae_chip_pct']:.3f} %" for figures in self.levels.values())
            + " and at the source of "
            + ", ".join(f"{figures['deck_pae_src_pct']:.3f} %" for figures in self.levels.values())
            + f" ({', '.join(self.levels)}).")
        lines += [
            "Settled junction temperature rise (K) of every npn13G2 instance, mean of the",
            "last nanosecond:",
            "",
            "| Instance | " + " | ".join(self.levels) + " |",
            "|---|" + "---|" * len(self.levels),
        ]
        for node in self.nodes:
            lines.append(f"| {node} | " + " | ".join(
                f"{figures['nodes'][node][0]:.2f}" if node in figures["nodes"] else "-"
                for figures in self.levels.values()) + " |")
        return lines + [""]

    def check_lines(self):
        check = self.check
        settled = self.levels["peak"]["deck_pae_chip_pct"]
        return paragraph(
            f"The peak level's drive and temperatures were written as a preset, and the CI "
            f"deck (the held deck, {check['stop_ns']:.0f} ns at 0.09 ps) ran from it in "
            f"{check['wall_s'] / 60:.1f} min. Its own DFT gives PAE of "
            f"{check['deck_pae_chip_pct']:.3f} % at the chip vcc "
            f"({check['deck_pae_chip_pct'] - settled:+.3f} point from the settled run) and "
            f"{check['deck_pae_src_pct']:.3f} % at the source, {check['deck_pout_dbm']:.3f} dBm "
            f"out, and a junction drift of {check['deck_tj_ce_drift_k_ns']:+.4f} K/ns in the "
            f"output CE array and {check['deck_tj_cb_drift_k_ns']:+.4f} K/ns in the output CB "
            f"array, against the {self.bounds[0]:g} to {self.bounds[1]:g} K/ns of row "
            f"held_tj_drift.")


def paragraph(text):
    return textwrap.wrap(text, 78) + [""]


if __name__ == "__main__":
    sys.exit(main())
