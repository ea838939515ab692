# ------------------------------------------------------------------------------
# test_bench_copies.py
# Benches that restate part of the design restate it as the design has it
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches").rglob("*.sp")) + sorted((ROOT / "cells").glob("*.sp"))

# the fitted loss of the drawn L_m join, which every L_m instance carries
LM_LOSS = {"rdc": "{karvo_lm_rdc}", "rsk": "{karvo_lm_rsk}", "lsk": "{karvo_lm_lsk}",
           "cpad": "{karvo_lm_cpad}"}


def instances(path):
    """Name, words and name=value pairs of every subcircuit instance, with
    continuation lines joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        if not line.startswith(("X", "x")):
            continue
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        found[words[0].upper()] = ([word for word in words if "=" not in word], values)
    return found


def test_thermal_bench_holds_the_core_devices():
    # the thermal bench splits one unit from each array and restates the rest
    core = instances(ROOT / "cells" / "karvo_core.sp")
    bench = instances(ROOT / "benches" / "thermal.sp")
    shared = sorted(set(core) & set(bench))
    assert len(shared) >= 10, shared
    for name in shared:
        core_words, core_values = core[name]
        bench_words, bench_values = bench[name]
        assert bench_words[-1] == core_words[-1], name
        for size in ("w", "l", "m", "b"):
            assert bench_values.get(size) == core_values.get(size), (name, size)


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_every_lm_instance_carries_the_fitted_loss(deck):
    for name, (words, values) in instances(deck).items():
        if words[-1] == "karvo_coil" and values.get("l") in ("{karvo_lm}", "{lm}"):
            for parameter, value in LM_LOSS.items():
                assert values.get(parameter) == value, (name, parameter)


def test_lm_instances_are_found():
    count = sum(1 for deck in DECKS for _, (words, values) in instances(deck).items()
                if words[-1] == "karvo_coil" and values.get("l") in ("{karvo_lm}", "{lm}"))
    assert count >= 14
