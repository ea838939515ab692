# ------------------------------------------------------------------------------
# test_model_bench.py
# Deck copies, failed runs and fixtures of the model bench
# ------------------------------------------------------------------------------

import math
import os
import stat

import pytest

from karvo import model_bench
from karvo.model_bench import BenchError


def template(tmp_path):
    folder = tmp_path / "benches"
    folder.mkdir()
    path = folder / "block.sp"
    path.write_text("Block title\n.include ../cells/top.sp\n.param vdd=2.5\n"
                    ".param rload=20 cload=50f\nR1 a b {rload}\n.end\n")
    return path


def fake_ngspice(tmp_path, monkeypatch, log, status=0):
    """An ngspice on PATH that prints log and exits with status."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{log}\nEOF\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# ------------------------------------------------------------------------------
# Deck copies
# ------------------------------------------------------------------------------

def test_deck_takes_corner_header_and_parameters(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    path = model_bench.deck(template(tmp_path), run, "/h/header.spice", "/h/cells.spice",
                            {"rload": 27.5, "cload": 22.3e-15})
    lines = path.read_text().splitlines()
    assert lines[:3] == ["Block title", ".include /h/header.spice", ".include /h/cells.spice"]
    assert ".param vdd=2.5" not in lines
    assert f".include {(tmp_path / 'cells' / 'top.sp').resolve()}" in lines
    assert ".param rload=27.5 cload=2.23e-14" in lines


def test_deck_refuses_unknown_parameter(tmp_path):
    with pytest.raises(BenchError, match="no .param rsrc"):
        model_bench.deck(template(tmp_path), tmp_path, "h", "n", {"rsrc": 1e3})


# ------------------------------------------------------------------------------
# Failed runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("log, status", [
    ("isup_ma = 19.06", 1),
    ("Error: incomplete or empty netlist", 0),
    ("doAnalyses: TRAN:  Timestep too small", 0),
    ("Error on line 381 or its substitute:", 0),
    ("meas tran isup_a avg failed!", 0),
])
def test_failed_run_raises(tmp_path, monkeypatch, log, status):
    fake_ngspice(tmp_path, monkeypatch, log, status)
    deck = tmp_path / "block.sp"
    deck.write_text("title\n.end\n")
    with pytest.raises(BenchError):
        model_bench.simulate(deck, timeout=30)


def test_clean_run_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "isup_ma = 1.9e+01\nerror_db = 0.3")
    deck = tmp_path / "block.sp"
    deck.write_text("title\n.end\n")
    assert model_bench.simulate(deck, timeout=30).read_text().startswith("isup_ma")


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("DIR", "HEADER", "NETLIST", "VDD"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert model_bench.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Fixtures
# ------------------------------------------------------------------------------

def test_parallel_rc_known_answer():
    f = 170e9
    r, c = 30.0, 20e-15
    z = 1 / (1 / r + 2j * math.pi * f * c)
    assert model_bench.parallel_rc(z, f, "load") == pytest.approx((r, c), rel=1e-12)


@pytest.mark.parametrize("z", [10 + 20j, -5 - 5j])
def test_parallel_rc_refuses_inductive_or_active(z):
    with pytest.raises(BenchError):
        model_bench.parallel_rc(z, 170e9, "load")
