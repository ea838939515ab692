# ------------------------------------------------------------------------------
# model_bench.py
# Block simulations, model fit and agreement at one corner
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from karvo.measure import MeasureError, compression, read_figures, read_wrdata, vector
from karvo.model import Model, fit_stage, network

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ROOT / "benches" / "model"
F0 = 170e9

# the compress deck's record and post-script windows
START, STOP = 0.5e-9, 4.3e-9


# log lines after which a run's results are worthless
FAILURES = (r"^\s*(error|fatal)\b(?!\s*=)", r"interrupted due to error", r"aborted",
            r"timestep too small", r"singular matrix", r"no such vector", r"unable to open",
            r"undefined parameter", r"too (few|many) parameters", r"^\s*\.?meas(ure)?\b.*\bfailed")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck(template, folder, header, netlist, params=None):
    """A runnable copy of a template deck in folder, on the corner's header and cells.

    The template's own vdd is dropped, because the header sets the corner's,
    and relative includes are made absolute. Parameters in params replace the
    template's .param values of the same name, which must exist.
    """
    template = Path(template)
    lines = template.read_text().splitlines()
    params = dict(params or {})
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if re.match(r"\s*\.param\s+vdd\s*=", line, flags=re.I):
            continue
        include = re.match(r"(\s*\.include\s+)(\S+)\s*$", line, flags=re.I)
        if include and not Path(include[2]).is_absolute():
            line = include[1] + str((template.parent / include[2]).resolve())
        if re.match(r"\s*\.param\s", line, flags=re.I):
            for name in list(params):
                pattern = rf"(\b{name}\s*=\s*)([^\s]+)"
                if re.search(pattern, line):
                    line = re.sub(pattern, lambda m: m[1] + f"{params[name]:.6g}", line)
                    del params[name]
        out.append(line)
    if params:
        raise BenchError(f"{template.name}: no .param {', '.join(params)}")
    path = Path(folder) / template.name
    path.write_text("\n".join(out) + "\n")
    return path


def simulate(path, timeout):
    """Run one deck with ngspice in its folder; its log is NAME.log."""
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        try:
            status = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout).returncode
        except subprocess.TimeoutExpired:
            raise BenchError(f"{path.name}: ngspice ran past {timeout} s") from None
    text = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"{path.name}: ngspice exited {status}, see {log}")
    for pattern in FAILURES:
        found = re.search(pattern, text, flags=re.I | re.M)
        if found:
            line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.start())]
            raise BenchError(f"{path.name}: '{line.strip()}' in {log}")
    return log


# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

def parallel_rc(z, f, name):
    """A parallel R and C with impedance z at f, in ohm and F."""
    admittance = 1 / z
    if admittance.real <= 0 or admittance.imag <= 0:
        raise BenchError(f"{name} is {z:.4g} ohm at {f / 1e9:.0f} GHz, not a lossy "
                         f"capacitive load that a parallel R and C can stand for")
    return 1 / admittance.real, admittance.imag / (2 * math.pi * f)


def fixtures(passives, driver_sp, output_sp, f0):
    """The output stage's input and the driver stage's output, as parallel R and C.

    The driver stage's transient is loaded by the first, and the output stage's
    is driven through the second, so each stage works into the small-signal
    impedance that the other presents at f0.
    """
    interstage = network(passives, (3, 4), (50, 50), "interstage")
    front = network(driver_sp, (1, 2), (50, 50), "driver stage")
    back = network(output_sp, (1, 2), (50, 100), "output stage")
    index = int(np.argmin(np.abs(front.f - f0)))
    if abs(front.f[index] - f0) > 1e6:
        raise BenchError(f"the S-parameter grid has no point at {f0 / 1e9:g} GHz")
    # impedances with the far port in its reference, which is the 100 ohm load
    # and the 50 ohm source; z11 and z22 would leave that port open
    load_gamma = (interstage.inv ** back).s[index, 0, 0]
    source_gamma = (front ** interstage.inv).s[index, 1, 1]
    z0 = front.z0[index, 1].real
    rload, cload = parallel_rc(z0 * (1 + load_gamma) / (1 - load_gamma), f0,
                               "the output stage's input")
    rsrc, csrc = parallel_rc(z0 * (1 + source_gamma) / (1 - source_gamma), f0,
                             "the driver stage's output")
    return {"rload": rload, "cload": cload}, {"rsrc": rsrc, "csrc": csrc}


def gain_sp_db(model, f0):
    """Transducer gain of the cascaded networks at f0, before the stages set the level."""
    index = int(np.argmin(np.abs(model.chain.f - f0)))
    return float(20 * np.log10(abs(model.chain.s[index, 1, 0])))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run(folder, header, netlist, vdd, timeout):
    folder = Path(folder)

    def sim(name, params=None):
        log = simulate(deck(BLOCKS / f"{name}.sp", folder, header, netlist, params), timeout)
        return log

    # small signal
    bias = read_figures(sim("passives"), ("ibias_ma",))["ibias_ma"]
    sim("driver_sp")
    sim("output_sp")
    passives = read_wrdata(folder / "passives.txt")
    driver_sp = read_wrdata(folder / "driver_sp.txt")
    output_sp = read_wrdata(folder / "output_sp.txt")

    # the stages under drive, each against the other's impedance
    load, source = fixtures(passives, driver_sp, output_sp, F0)
    sim("driver_tran", load)
    sim("output_tran", source)
    driver = read_wrdata(folder / "driver_tran.txt")
    output = read_wrdata(folder / "output_tran.txt")
    time = vector(driver, "time")
    driver_stage = fit_stage(time, vector(driver, "vinc"), vector(driver, "vmid"),
                             vector(driver, "isup"), F0, START, STOP)
    time = vector(output, "time")
    output_stage = fit_stage(time, vector(output, "vmid"), vector(output, "vout"),
                             vector(output, "isup"), F0, START, STOP)
    model = Model.fit(passives, driver_sp, output_sp, driver_stage, output_stage,
                      bias * 1e-3, vdd, F0)

    # the whole amplifier on transistors
    simulate(deck(ROOT / "benches" / "compress.sp", folder, header, netlist), timeout)
    whole = read_wrdata(folder / "compress.txt")
    transistors = compression(vector(whole, "time"), vector(whole, "vs"), vector(whole, "vout"),
                              vector(whole, "psup"), stop=STOP, start=START, f0=F0)

    (folder / "model.json").write_text(json.dumps(model.as_dict(), indent=2) + "\n")
    op1db = model.op1db_dbm(F0)
    figures = {
        "op1db_dbm": op1db,
        "op1db_tran_dbm": transistors.op1db_dbm,
        "op1db_error_db": abs(op1db - transistors.op1db_dbm),
        "gain_db": model.gain_db(F0),
        "gain_sp_db": gain_sp_db(model, F0),
        "gain_tran_db": transistors.gain_ss_db,
        "iq_ma": model.quiescent_ma(),
        "ibias_ma": bias,
        "rload_ohm": load["rload"],
        "cload_ff": load["cload"] * 1e15,
        "rsrc_ohm": source["rsrc"],
        "csrc_ff": source["csrc"] * 1e15,
    }
    for prefix, stage in (("drv", driver_stage), ("out", output_stage)):
        for name, value in stage.as_dict().items():
            figures[f"{prefix}_{name}"] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m karvo.model_bench",
                                     description="Fit the behavioural model at the corner that "
                                                 "signoff gives, and compare its OP1dB with the "
                                                 "transistors'.")
    parser.add_argument("--timeout", type=int, default=1200,
                        help="longest ngspice run, s (default 1200)")
    args = parser.parse_args(argv)

    try:
        environment = {name: os.environ[f"SIGNOFF_{name}"] for name in
                       ("DIR", "HEADER", "NETLIST", "VDD")}
    except KeyError as missing:
        print(f"karvo.model_bench: error: {missing.args[0]} is not set; signoff runs this "
              f"bench", file=sys.stderr)
        return 2
    try:
        figures = run(environment["DIR"], environment["HEADER"], environment["NETLIST"],
                      float(environment["VDD"]), args.timeout)
    except (BenchError, MeasureError) as error:
        print(f"karvo.model_bench: error: {error}", file=sys.stderr)
        return 1

    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        print(f"karvo.model_bench: error: {', '.join(bad)} not finite", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
