# ------------------------------------------------------------------------------
# test_em_values.py
# Netlist values of the drawn passives against their EM records
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from karvo.em_fit import F0, read_record

ROOT = Path(__file__).resolve().parent.parent
RECORDS = ROOT / "doc" / "records"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


def parameters(path):
    """Every name=value of the .param lines of a netlist, in SI units."""
    values = {}
    for line in (ROOT / path).read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, number, suffix in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)([a-zA-Z]?)\b", line):
            values[name] = float(number) * SUFFIX.get(suffix.lower(), 1.0)
    return values


def close(netlist, record, tolerance=1e-3):
    return math.isclose(netlist, record, rel_tol=tolerance, abs_tol=1e-20)


# ------------------------------------------------------------------------------
# L_m
# ------------------------------------------------------------------------------

def test_lm_coil_holds_its_fit():
    fit = read_record(RECORDS / "em_lm_coil.txt")
    netlist = parameters("cells/karvo_pa.sp")
    omega = 2 * math.pi * F0
    skin = fit["lsk"] * fit["rsk"] ** 2 / (fit["rsk"] ** 2 + (omega * fit["lsk"]) ** 2)
    assert close(netlist["karvo_lm"], fit["l0"] + skin, 2e-3)
    assert close(netlist["karvo_lm_rdc"], fit["rdc"])
    assert close(netlist["karvo_lm_rsk"], fit["rsk"])
    assert close(netlist["karvo_lm_lsk"], fit["lsk"])


# ------------------------------------------------------------------------------
# Output transformer
# ------------------------------------------------------------------------------

NAMES = ["lph", "lsh", "kd", "rdcp", "rdcs", "rskp", "rsks", "lskp", "lsks", "cx", "cs", "cpct"]


@pytest.mark.parametrize("name", NAMES)
def test_output_transformer_holds_its_fit(name):
    fit = read_record(RECORDS / "em_out_xfmr.txt")
    netlist = parameters("passives/karvo_outmatch.sp")
    assert close(netlist["out_" + name], fit[name])


def test_output_transformer_halves_uncoupled():
    fit = read_record(RECORDS / "em_out_xfmr.txt")
    assert fit["khp"] == fit["khs"] == fit["kx"] == 0


def test_changed_value_is_caught():
    fit = read_record(RECORDS / "em_out_xfmr.txt")
    netlist = parameters("passives/karvo_outmatch.sp")
    assert not close(netlist["out_lph"] * 1.01, fit["lph"])
