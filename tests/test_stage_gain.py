# ------------------------------------------------------------------------------
# test_stage_gain.py
# Stage maximum gain at its own terminals
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from karvo.measure import MeasureError, available_gain, stage_figures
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
