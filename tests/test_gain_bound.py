# ------------------------------------------------------------------------------
# test_gain_bound.py
# Mason's U and the gain-bound bench figures
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest
import skrf

from karvo.measure import MeasureError, gmax, mason_u
from test_measure import STABLE, flip, parse, post, sp_columns, write_wrdata


# ------------------------------------------------------------------------------
# Mason's U
# ------------------------------------------------------------------------------

def test_mason_u_hand_value_in_both_port_orders():
    # S21/S12 = 20 and K = 1.9: U = 19^2 / (2 1.9 20 - 2 20) = 361 / 36
    for s in (STABLE, flip(STABLE)):
        assert mason_u(s)[0] == pytest.approx(10 * math.log10(361 / 36), abs=1e-9)


def test_mason_u_against_y_parameters():
    # U = |y21 - y12|^2 / (4 (g11 g22 - g12 g21)) = (0.01 + 1e-8) / (4 (0.01 0.001))
    y = np.array([[[1 / 100, -1e-4j], [0.1, 1 / 1000]]])
    s = skrf.network.y2s(y, z0=50)
    assert mason_u(s)[0] == pytest.approx(10 * math.log10(250.00025), abs=1e-9)


def test_mason_u_unchanged_by_lossless_feedback():
    # a 5 mS susceptance from input to output changes Gmax but not U
    s = STABLE[np.newaxis]
    feedback = 5e-3j * np.array([[[1, -1], [-1, 1]]])
    embedded = skrf.network.y2s(skrf.network.s2y(s, z0=50) + feedback, z0=50)
    assert abs(gmax(embedded)[0] - gmax(s)[0]) > 0.1
    assert mason_u(embedded)[0] == pytest.approx(mason_u(s)[0], abs=1e-9)


def test_mason_u_refuses_a_unilateral_device():
    s = STABLE.copy()
    s[0, 1] = 0
    with pytest.raises(MeasureError, match="S12"):
        mason_u(s)


# ------------------------------------------------------------------------------
# gmax bench post script
# ------------------------------------------------------------------------------

def gmax_columns(freq, cascodes, balun):
    columns = {"frequency": freq}
    for index, s in enumerate([*cascodes, balun]):
        ports = (2 * index + 1, 2 * index + 2)
        block = sp_columns(freq, np.broadcast_to(s, (len(freq), 2, 2)), ports)
        columns.update({name: values for name, values in block.items() if name != "frequency"})
    return columns


def test_cli_gmax(tmp_path):
    freq = np.arange(160e9, 181e9, 5e9)
    weaker = STABLE.copy()
    weaker[1, 0] = 1.0
    # a matched 0.8 attenuator loses 20 log10(1/0.8) = 1.938 dB
    balun = np.array([[0, 0.8], [0.8, 0]])
    write_wrdata(tmp_path / "gmax.txt", gmax_columns(freq, (STABLE, weaker, flip(STABLE)), balun))
    run = post("gmax", tmp_path)
    assert run.returncode == 0, run.stderr
    figures = parse(run.stdout)
    assert figures["gmax_15_db"] == pytest.approx(7.5504, abs=1e-4)
    assert figures["u_15_db"] == pytest.approx(10.0121, abs=1e-4)
    assert figures["k_15"] == pytest.approx(1.9, abs=1e-9)
    assert figures["gmax_20_db"] < figures["gmax_15_db"]
    assert figures["u_25_db"] == pytest.approx(figures["u_15_db"], abs=1e-9)
    assert figures["balun_loss_db"] == pytest.approx(1.9382, abs=1e-4)


def test_cli_gmax_refuses_a_missing_port(tmp_path):
    freq = np.arange(160e9, 181e9, 5e9)
    columns = gmax_columns(freq, (STABLE, STABLE, STABLE), STABLE)
    del columns["S_8_7"]
    write_wrdata(tmp_path / "gmax.txt", columns)
    run = post("gmax", tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "S_8_7" in run.stderr


def test_cli_gmax_refuses_a_cut_file(tmp_path):
    freq = np.arange(160e9, 181e9, 5e9)
    path = write_wrdata(tmp_path / "gmax.txt", gmax_columns(freq, (STABLE,) * 3, STABLE))
    path.write_text(path.read_text()[:-40])
    run = post("gmax", tmp_path)
    assert run.returncode != 0
    assert run.stdout == ""
