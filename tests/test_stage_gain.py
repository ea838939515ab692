# ------------------------------------------------------------------------------
# test_stage_gain.py
# Stage maximum gain, its peak and the L_m sweep
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from karvo import lm_sweep
from karvo.measure import MeasureError, available_gain, peak, stage_figures
from test_measure import STABLE, UNSTABLE, flip, parse, post, sp_columns, write_wrdata

# S = [[0.5, 0.1], [2, -0.2j]] has K = 1.9, so MAG = |S21/S12| (1.9 - sqrt(2.61))
# and U = 361 / 36 in either port order
MAG_FORWARD_DB = 10 * math.log10(20 * (1.9 - math.sqrt(2.61)))
MAG_REVERSE_DB = 10 * math.log10(0.05 * (1.9 - math.sqrt(2.61)))
U_DB = 10 * math.log10(361 / 36)

# S = [[0.9, 0.2], [3j, 0.8]] gives delta = 0.72 - 0.6j and K = 0.4284 / 1.2 = 0.357,
# so MSG = 15 and U = |15j - 1|^2 / (2 0.357 15) = 226 / 10.71
POTENTIAL = np.array([[0.9, 0.2], [3j, 0.8]])

FREQ = np.arange(160e9, 181e9, 1e9)


def constant(s):
    return np.broadcast_to(s, (len(FREQ), 2, 2))


# ------------------------------------------------------------------------------
# Maximum gain of one two-port
# ------------------------------------------------------------------------------

def test_available_gain_in_both_port_orders():
    forward = available_gain(FREQ, constant(STABLE))
    reverse = available_gain(FREQ, constant(flip(STABLE)))
    assert forward["gmax_db"] == pytest.approx(MAG_FORWARD_DB, abs=1e-9)
    assert reverse["gmax_db"] == pytest.approx(MAG_REVERSE_DB, abs=1e-9)
    assert forward["k"] == pytest.approx(1.9, abs=1e-12)
    assert reverse["k"] == pytest.approx(1.9, abs=1e-12)
    assert forward["u_db"] == pytest.approx(U_DB, abs=1e-9)
    assert reverse["u_db"] == pytest.approx(U_DB, abs=1e-9)


def test_available_gain_is_the_msg_below_k_of_1():
    gain = available_gain(FREQ, constant(POTENTIAL))
    assert gain["k"] == pytest.approx(0.357, abs=1e-12)
    assert gain["gmax_db"] == pytest.approx(10 * math.log10(15), abs=1e-9)
    assert gain["u_db"] == pytest.approx(10 * math.log10(226 / 10.71), abs=1e-9)


def test_available_gain_refuses_an_undefined_u():
    # K < 0 with a real S21/S12: no passive embedding makes U defined
    with pytest.raises(MeasureError, match="Mason's U"):
        available_gain(FREQ, constant(UNSTABLE))


def test_available_gain_reads_at_f0():
    s = np.array([STABLE if f == 170e9 else POTENTIAL for f in FREQ])
    assert available_gain(FREQ, s)["gmax_db"] == pytest.approx(MAG_FORWARD_DB, abs=1e-9)
    assert available_gain(FREQ, s, f0=165e9)["gmax_db"] == \
        pytest.approx(10 * math.log10(15), abs=1e-9)


def test_stage_figures_step_with_lm_over_tied():
    # S = [[0.5, 0.1], [1, -0.2j]] has K = 3.65 and MAG = 10 (3.65 - sqrt(12.3225))
    tied = STABLE.copy()
    tied[1, 0] = 1.0
    tied_db = 10 * math.log10(10 * (3.65 - math.sqrt(12.3225)))
    figures = stage_figures(FREQ, constant(STABLE), constant(tied))
    assert figures["gmax_lm_db"] == pytest.approx(MAG_FORWARD_DB, abs=1e-9)
    assert figures["gmax_tied_db"] == pytest.approx(tied_db, abs=1e-9)
    assert figures["k_tied"] == pytest.approx(3.65, abs=1e-12)
    assert figures["gmax_step_db"] == pytest.approx(MAG_FORWARD_DB - tied_db, abs=1e-9)
    swapped = stage_figures(FREQ, constant(tied), constant(STABLE))
    assert swapped["gmax_step_db"] == pytest.approx(tied_db - MAG_FORWARD_DB, abs=1e-9)


def test_available_gain_refuses_a_frequency_off_the_sweep():
    with pytest.raises(MeasureError, match="not covered"):
        available_gain(FREQ, constant(STABLE), f0=200e9)


# ------------------------------------------------------------------------------
# Peak of a sweep
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("vertex", [7.3, 22.8, 47.0])
def test_peak_of_a_parabola_on_the_sweep_grid(vertex):
    x = np.array(lm_sweep.SWEEP_PH)
    y = 9.05 - 0.004 * (x - vertex) ** 2
    at, value = peak(x, y)
    assert at == pytest.approx(vertex, abs=1e-9)
    assert value == pytest.approx(9.05, abs=1e-9)


def test_peak_refuses_an_unbracketed_peak():
    x = np.array(lm_sweep.SWEEP_PH)
    with pytest.raises(MeasureError, match="not bracketed"):
        peak(x, -x)
    with pytest.raises(MeasureError, match="not bracketed"):
        peak(x, x)


@pytest.mark.parametrize("fault", ["nan", "descending", "short"])
def test_peak_refuses_a_garbled_sweep(fault):
    x = np.array([10.0, 15.0, 20.0, 25.0])
    y = np.array([1.0, 2.0, 1.5, 1.0])
    if fault == "nan":
        y[2] = np.nan
    elif fault == "descending":
        x = x[::-1]
    else:
        x, y = x[:2], y[:2]
    with pytest.raises(MeasureError):
        peak(x, y)


# ------------------------------------------------------------------------------
# stage bench post script
# ------------------------------------------------------------------------------

def stage_columns(s_lm, s_tied):
    columns = sp_columns(FREQ, constant(s_lm))
    columns.update({name: values for name, values in sp_columns(FREQ, constant(s_tied), (3, 4))
                    .items() if name != "frequency"})
    return columns


def test_cli_stage(tmp_path):
    write_wrdata(tmp_path / "stage.txt", stage_columns(STABLE, POTENTIAL))
    run = post("stage", tmp_path)
    assert run.returncode == 0, run.stderr
    figures = parse(run.stdout)
    assert figures["gmax_lm_db"] == pytest.approx(MAG_FORWARD_DB, abs=1e-4)
    assert figures["k_lm"] == pytest.approx(1.9, abs=1e-6)
    assert figures["u_lm_db"] == pytest.approx(U_DB, abs=1e-4)
    assert figures["gmax_tied_db"] == pytest.approx(10 * math.log10(15), abs=1e-4)
    assert figures["k_tied"] == pytest.approx(0.357, abs=1e-6)
    assert figures["gmax_step_db"] == pytest.approx(MAG_FORWARD_DB - 10 * math.log10(15),
                                                    abs=1e-4)


def test_cli_stage_refuses_a_missing_port(tmp_path):
    columns = stage_columns(STABLE, STABLE)
    del columns["S_4_3"]
    write_wrdata(tmp_path / "stage.txt", columns)
    run = post("stage", tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "S_4_3" in run.stderr


def test_cli_stage_refuses_a_garbled_number(tmp_path):
    path = write_wrdata(tmp_path / "stage.txt", stage_columns(STABLE, STABLE))
    lines = path.read_text().splitlines()
    lines[11] = lines[11].replace("e-01", "e-0l", 1)
    path.write_text("\n".join(lines) + "\n")
    run = post("stage", tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "line 12" in run.stderr


# ------------------------------------------------------------------------------
# Sweep record
# ------------------------------------------------------------------------------

CELLS = "* karvo_core, extracted by the project\n.subckt karvo_core a b\n.ends\n"


def fake_runs(skip=()):
    """A stand-in for signoff sim: writes each run folder with a parabolic stage MAG."""
    def run(out, values_ph=None):
        for value in [None] if values_ph is None else values_ph:
            if value in skip:
                continue
            lm_ph = 15.5 if value is None else value
            for bench in ("lm", "stage"):
                folder = lm_sweep.run_folder(out, bench, value)
                folder.mkdir(parents=True)
                (folder / "cells.spice").write_text(CELLS)
                if bench == "lm":
                    (folder / "run.log").write_text(f"lm_used_ph = {lm_ph}\n")
                    text = (f"s21_lm_db = {-0.1 * lm_ph}\ns21_tied_db = -2.9\n"
                            f"gain_step_db = {2.9 - 0.1 * lm_ph}\ngmax_lm_db = 4\n"
                            "gmax_tied_db = 2.4\nlm_formula_ph = 15.6023\n")
                else:
                    gain = 9 - 0.004 * (lm_ph - 22.8) ** 2
                    text = (f"gmax_lm_db = {gain}\nk_lm = 3.5\nu_lm_db = 10\n"
                            "gmax_tied_db = 7.4\nk_tied = 4.9\nu_tied_db = 8.2\n"
                            f"gmax_step_db = {gain - 7.4}\n")
                (folder / "post.log").write_text(text)
    return run


def test_sweep_adds_the_formula_and_netlist_points(tmp_path):
    points, failures = lm_sweep.sweep(tmp_path, (10, 20, 25, 30), run=fake_runs())
    assert failures == []
    assert [(p["lm_ph"], p["point"]) for p in points] == [
        (10, "sweep"), (15.5, "netlist"), (15.6, "formula"), (20, "sweep"), (25, "sweep"),
        (30, "sweep")]
    assert lm_sweep.stage_peak(points) == pytest.approx((22.8, 9.0), abs=1e-9)

    lm_sweep.write_csv(points, failures, (22.8, 9.0), tmp_path / "lm_sweep.csv", "abc123")
    lines = (tmp_path / "lm_sweep.csv").read_text().splitlines()
    assert lines[0].startswith("# Generated by karvo/lm_sweep.py (make lm-sweep) on tree abc123")
    assert "extracted output stage" in lines[0]
    header = lines.index(",".join(lm_sweep.COLUMNS))
    assert lines[header + 2].startswith("15.5,netlist,-1.5500,-2.9000,1.3500,")
    assert lines[header + 2].endswith(",MAG,MAG")


def test_sweep_records_a_failed_point(tmp_path):
    points, failures = lm_sweep.sweep(tmp_path, (10, 20, 25, 30), run=fake_runs(skip=(25,)))
    assert len(failures) == 1 and failures[0].startswith("25 pH: no figures")
    assert "post.log: no such file" in failures[0]
    assert 25 not in [p["lm_ph"] for p in points]


def test_sweep_fails_without_the_netlist_run(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        lm_sweep.sweep(tmp_path, (10, 20), run=fake_runs(skip=(None,)))


def test_peak_needs_mag_at_every_swept_point(tmp_path):
    points, _ = lm_sweep.sweep(tmp_path, (10, 20, 25, 30), run=fake_runs())
    points[3]["stage_kind_lm"] = "MSG"
    with pytest.raises(MeasureError, match="K is below 1"):
        lm_sweep.stage_peak(points)
