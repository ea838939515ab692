# ------------------------------------------------------------------------------
# test_measure.py
# Known-answer tests of the Karvo measurement code
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

from waves import jittered_time, write_wrdata

from karvo.measure import (MeasureError, band_max, band_min, compression, first_drop, gmax,
                           kick_decay, lm_from_caps, rapp, rapp_p1db, read_figures, read_wrdata,
                           rollet, sp_figures, stability_figures, value_at)

ROOT = Path(__file__).resolve().parent.parent

F0 = 170e9
RS = 50.0
RL = 100.0


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def flip(s):
    """The same two-port seen with its ports swapped."""
    return s[..., ::-1, ::-1]


def post(*args):
    return subprocess.run([sys.executable, "-m", "karvo.post", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def parse(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def ramp(p=2.0, gain=4.0, a_sat=2.0, pdc=0.1, quiet=20, periods=600, span_db=50.0,
         points=60, seed=1):
    """Ramped-drive transient of a Rapp amplifier on a jittered time grid.

    The drive EMF rises from 30 dB below to span_db - 30 dB above the input
    1 dB point. The soft curve of p = 1 is still 0.001 dB compressed at the
    bottom, which is why the ramp starts that low.
    """
    period = 1 / F0
    time = jittered_time(F0, quiet, periods, points, seed)
    stop = time[-1]

    a_1db = rapp_p1db(gain, a_sat, p) / (gain * 10 ** (-1 / 20))
    onset = quiet * period
    level = np.where(time >= onset, -30 + span_db * (time - onset) / (periods * period), -np.inf)
    envelope = a_1db * 10 ** (level / 20)

    omega = 2 * np.pi * F0
    vs = envelope * np.sin(omega * time)
    vout = rapp(envelope, gain, a_sat, p) * np.sin(omega * time - 0.7)
    psup = pdc + 0.03 * np.sin(2 * omega * time)
    return dict(time=time, vs=vs, vout=vout, psup=psup), onset, stop


def kind_sweep(freq, rising=True):
    """Two-port with K falling and |delta| rising along the sweep, or the reverse.

    S11 = 0.1, S22 = 0.2, S21 = 2 and S12 = x / 2, so |delta| = |0.02 - x| and
    K = (0.95 + (x - 0.02)^2) / (2 x), for x from 0.05 to 0.4 over 1 to 300 GHz.
    The worst values, at x = 0.4, are K = 1.368 and |delta| = 0.38.
    """
    u = (freq - 1e9) / 299e9
    x = 0.05 + 0.35 * (u if rising else 1 - u)
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1
    s[:, 1, 1] = 0.2
    s[:, 1, 0] = 2
    s[:, 0, 1] = x / 2
    return s


def sp_columns(freq, s, ports=(1, 2)):
    columns = {"frequency": freq}
    for row, i in enumerate(ports):
        for column, j in enumerate(ports):
            columns[f"S_{j}_{i}"] = s[:, column, row]
    return columns


# Hand matrices: S = [[0.5, 0.1], [2, -0.2j]] gives delta = -0.2 - 0.1j, so
# |delta| = sqrt(0.05) and K = (1 - 0.25 - 0.04 + 0.05) / 0.4 = 1.9.
STABLE = np.array([[0.5, 0.1], [2.0, -0.2j]])
# S = [[0.9, 0.2], [3, 0.8]] gives delta = 0.12 and K = -0.4356 / 1.2 < 1.
UNSTABLE = np.array([[0.9, 0.2], [3.0, 0.8]])


# ------------------------------------------------------------------------------
# Rapp curve and compression
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("p", [1.0, 2.0, 3.0])
def test_rapp_closed_form_matches_curve(p):
    gain, a_sat = 4.0, 2.0
    a_in = brentq(lambda a: 20 * np.log10(rapp(a, gain, a_sat, p) / (gain * a)) + 1, 1e-3, 10)
    assert rapp_p1db(gain, a_sat, p) == pytest.approx(float(rapp(a_in, gain, a_sat, p)), rel=1e-9)
    assert float(rapp(1e-6, gain, a_sat, p)) == pytest.approx(4e-6, rel=1e-9)


def test_rapp_p1db_hand_value():
    # p = 2: a_sat (10^0.2 - 1)^(1/4) 10^(-1/20)
    assert rapp_p1db(4.0, 2.0, 2.0) == pytest.approx(1.55875, abs=1e-4)


@pytest.mark.parametrize("p", [1.0, 2.0, 3.0])
def test_compression_op1db_of_rapp(p):
    data, onset, stop = ramp(p=p)
    result = compression(data["time"], data["vs"], data["vout"], data["psup"],
                         stop=stop, start=onset, f0=F0, rs=RS, rl=RL)

    gain, a_sat = 4.0, 2.0
    a_out = rapp_p1db(gain, a_sat, p)
    a_in = a_out / (gain * 10 ** (-1 / 20))
    assert result.op1db_dbm == pytest.approx(10 * math.log10(a_out ** 2 / (2 * RL) / 1e-3), abs=0.1)
    assert result.ip1db_dbm == pytest.approx(10 * math.log10(a_in ** 2 / (8 * RS) / 1e-3), abs=0.1)

    # G0 = g^2 8 Rs / (2 RL) = 32
    assert result.gain_ss_db == pytest.approx(10 * math.log10(32), abs=0.02)


def test_compression_peak_pae_and_psat():
    # For p = 1 the peak of Pout - Pav lies where 1 + (g a / a_sat)^2 = sqrt(G0),
    # and there Pout - Pav = (1 - 1/sqrt(G0))^2 Psat. With G0 = 32, Psat = 20 mW
    # and Pdc = 100 mW the peak PAE is 13.554 %.
    data, onset, stop = ramp(p=1.0)
    result = compression(data["time"], data["vs"], data["vout"], data["psup"],
                         stop=stop, start=onset)
    assert result.pae_peak_pct == pytest.approx(13.554, abs=0.05)
    assert result.pdc == pytest.approx(0.1, rel=1e-3)

    # the top of the ramp, 20 dB over the input 1 dB point, gives g a / a_sat = 5.088
    # and Pout = 19.26 mW (12.846 dBm)
    assert result.psat_dbm == pytest.approx(12.846, abs=0.05)


def test_compression_default_start_is_drive_onset():
    data, onset, stop = ramp()
    given = compression(data["time"], data["vs"], data["vout"], data["psup"],
                        stop=stop, start=onset)
    default = compression(data["time"], data["vs"], data["vout"], data["psup"], stop=stop)
    assert default.op1db_dbm == pytest.approx(given.op1db_dbm, abs=0.02)


def test_compression_refuses_truncated_record():
    data, onset, stop = ramp()
    cut = data["time"] < 0.8 * stop
    with pytest.raises(MeasureError, match="truncated"):
        compression(data["time"][cut], data["vs"][cut], data["vout"][cut], data["psup"][cut],
                    stop=stop, start=onset)


def test_compression_refuses_no_1db_drop():
    data, onset, stop = ramp(span_db=25.0)
    with pytest.raises(MeasureError, match="undecided"):
        compression(data["time"], data["vs"], data["vout"], data["psup"],
                    stop=stop, start=onset)


def test_compression_refuses_too_few_windows():
    data, onset, stop = ramp()
    with pytest.raises(MeasureError, match="windows"):
        compression(data["time"], data["vs"], data["vout"], data["psup"],
                    stop=stop, start=stop - 20 / F0)


def test_compression_refuses_quiet_start():
    data, onset, stop = ramp()
    with pytest.raises(MeasureError, match="no drive"):
        compression(data["time"], data["vs"], data["vout"], data["psup"], stop=stop, start=0.0)


def test_compression_refuses_nan():
    data, onset, stop = ramp()
    data["vout"][1000] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        compression(data["time"], data["vs"], data["vout"], data["psup"],
                    stop=stop, start=onset)


# ------------------------------------------------------------------------------
# Two-port K, delta and maximum gain
# ------------------------------------------------------------------------------

def test_rollet_hand_values_in_both_port_orders():
    assert STABLE[0, 0] != STABLE[1, 1] and STABLE[0, 1] != STABLE[1, 0]
    for s in (STABLE, flip(STABLE)):
        k, delta = rollet(s[np.newaxis])
        assert k[0] == pytest.approx(1.9, rel=1e-12)
        assert delta[0] == pytest.approx(math.sqrt(0.05), rel=1e-12)


def test_gmax_hand_values():
    # MAG = |S21/S12| (K - sqrt(K^2 - 1)) = 20 (1.9 - sqrt(2.61))
    assert gmax(STABLE)[0] == pytest.approx(7.55037, abs=1e-4)
    # K < 1: MSG = |S21/S12| = 15
    k, _ = rollet(UNSTABLE)
    assert k[0] < 1
    assert gmax(UNSTABLE)[0] == pytest.approx(10 * math.log10(15), abs=1e-9)


def test_rollet_and_gmax_against_scikit_rf():
    freq = skrf.Frequency.from_f([1e9, 170e9, 300e9], unit="hz")

    # series 20 ohm then shunt 200 ohm and 10 fF, from its ABCD matrix
    shunt = 1 / 200 + 2j * np.pi * freq.f * 10e-15
    abcd = np.zeros((3, 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1 + 20 * shunt
    abcd[:, 0, 1] = 20
    abcd[:, 1, 0] = shunt
    abcd[:, 1, 1] = 1
    passive = skrf.network.a2s(abcd, z0=50)

    for s in (passive, np.stack([STABLE, UNSTABLE, STABLE.T])):
        for order in (s, flip(s)):
            network = skrf.Network(frequency=freq, s=order, z0=50)
            k, delta = rollet(order)
            np.testing.assert_allclose(k, network.stability, rtol=1e-10)
            np.testing.assert_allclose(gmax(order), 10 * np.log10(network.max_gain), atol=1e-9)
        np.testing.assert_allclose(rollet(s)[0], rollet(flip(s))[0], rtol=1e-12)
        np.testing.assert_allclose(rollet(s)[1], rollet(flip(s))[1], rtol=1e-12)


# ------------------------------------------------------------------------------
# Band picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slope", [+0.2, -0.2])
def test_band_picks_at_either_edge(slope):
    # 2 GHz steps from 160 GHz miss both band edges, and the points outside
    # the band are worse than any inside
    freq = np.arange(160e9, 180.5e9, 2e9)
    values = 12 + slope * (freq - 170e9) / 1e9
    assert band_min(freq, values, 165e9, 175e9) == pytest.approx(11.0, abs=1e-9)
    assert band_max(freq, values, 165e9, 175e9) == pytest.approx(13.0, abs=1e-9)
    assert value_at(freq, values, 165e9) == pytest.approx(12 - 5 * slope, abs=1e-9)


@pytest.mark.parametrize("slope", [+1, -1])
def test_sp_figures_worst_in_band(slope):
    freq = np.arange(1e9, 300.5e9, 2e9)
    freq[-1] = 300e9
    offset = slope * (freq - 170e9) / 1e9
    s = np.zeros((len(freq), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** ((12 + 0.2 * offset) / 20) * np.exp(1j * freq / 1e11)
    s[:, 0, 0] = 10 ** ((-10 + 0.1 * offset) / 20)
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = 0.2
    figures = sp_figures(freq, s)
    assert figures["s21_min_db"] == pytest.approx(11.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-9.5, abs=1e-9)
    assert figures["s21_165_db"] == pytest.approx(12 - slope, abs=1e-9)
    assert figures["s21_170_db"] == pytest.approx(12, abs=1e-9)
    assert figures["s21_175_db"] == pytest.approx(12 + slope, abs=1e-9)


@pytest.mark.parametrize("rising", [True, False])
def test_sp_figures_k_and_delta_at_either_end(rising):
    # points below 1 GHz and above 300 GHz are worse and must be left out
    freq = np.concatenate([[0.5e9], np.linspace(1e9, 300e9, 300), [310e9]])
    s = kind_sweep(freq, rising)
    s[0, 0, 1] = s[-1, 0, 1] = 0.5
    figures = sp_figures(freq, s)
    assert figures["k_min"] == pytest.approx(1.368, abs=1e-9)
    assert figures["delta_max"] == pytest.approx(0.38, abs=1e-9)


def test_band_outside_sweep_is_refused():
    freq = np.linspace(1e9, 250e9, 100)
    with pytest.raises(MeasureError, match="not covered"):
        band_min(freq, np.ones_like(freq), 1e9, 300e9)
    with pytest.raises(MeasureError, match="not covered"):
        value_at(freq, np.ones_like(freq), 260e9)


# ------------------------------------------------------------------------------
# Middle-node inductance
# ------------------------------------------------------------------------------

def test_lm_sizing_case():
    assert lm_from_caps(114e-15, 35e-15) == pytest.approx(32.7e-12, abs=0.1e-12)


@pytest.mark.parametrize("cm1, cm2, message", [
    (0.0, 35e-15, "Cm1"),
    (114e-15, -35e-15, "Cm2"),
    (10e-15, 10e-15, "outside"),      # 175 pH
    (500e-15, 500e-15, "outside"),    # 3.5 pH
])
def test_lm_refusals(cm1, cm2, message):
    with pytest.raises(MeasureError, match=message):
        lm_from_caps(cm1, cm2)


# ------------------------------------------------------------------------------
# Reading wrdata files
# ------------------------------------------------------------------------------

def sp_file(path, top=300e9):
    freq = np.linspace(1e9, top, 12)
    return write_wrdata(path, sp_columns(freq, kind_sweep(freq)))


def test_read_wrdata_complex_and_real(tmp_path):
    data = read_wrdata(sp_file(tmp_path / "sp.txt"))
    assert list(data) == ["frequency", "S_1_1", "S_2_1", "S_1_2", "S_2_2"]
    assert not np.iscomplexobj(data["frequency"])
    assert data["S_2_1"][0] == 2 and data["S_1_2"][0] == pytest.approx(0.025)


def test_read_wrdata_ngspice_sample(tmp_path):
    path = tmp_path / "sp.txt"
    path.write_text(
        " frequency       S_1_1           S_1_1           S_2_1           S_2_1          \n"
        " 1.00000000e+09  9.93584333e-01 -7.11450952e-03 -2.06844248e+00  1.62513946e-02 \n"
        " 7.57500000e+10  7.52021892e-01 -3.89039434e-01 -1.30801718e+00  1.16651536e+00 \n")
    data = read_wrdata(path)
    assert data["S_2_1"][1] == pytest.approx(-1.30801718 + 1.16651536j)


@pytest.mark.parametrize("garble, message", [
    pytest.param(lambda text: text[:-30], "cut short", id="cut-mid-line"),
    pytest.param(lambda text: text[:text.rindex("\n", 0, -1) + 40] + "\n", "fields",
                 id="short-last-row"),
    pytest.param(lambda text: text.replace("e+11", "e+1x", 1), "not a number", id="bad-token"),
    pytest.param(lambda text: text.replace(" 2.00000000e+00", " nan", 1), "nan", id="nan"),
    pytest.param(lambda text: "", "empty", id="empty"),
    pytest.param(lambda text: text.splitlines()[0] + "\n", "data rows", id="header-only"),
    pytest.param(lambda text: "\n".join(text.splitlines()[1:]) + "\n", "header",
                 id="no-header"),
    pytest.param(lambda text: "\n".join(text.splitlines()[:3] + text.splitlines()[2:]) + "\n",
                 "increase", id="repeated-row"),
])
def test_read_wrdata_refuses_garbled(tmp_path, garble, message):
    path = sp_file(tmp_path / "sp.txt")
    path.write_text(garble(path.read_text()))
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_read_wrdata_refuses_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "sp.txt")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_cli_sp(tmp_path):
    freq = np.linspace(1e9, 300e9, 300)
    write_wrdata(tmp_path / "sp.txt", sp_columns(freq, kind_sweep(freq, rising=False)))
    run = post("sp", tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stderr == ""
    figures = parse(run.stdout)
    assert list(figures) == ["s21_min_db", "s11_max_db", "k_min", "delta_max", "s21_160_db",
                             "s21_165_db", "s21_170_db", "s21_175_db", "s21_180_db"]
    assert figures["s21_min_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-4)
    assert figures["k_min"] == pytest.approx(1.368, abs=1e-5)
    assert figures["delta_max"] == pytest.approx(0.38, abs=1e-5)


def test_cli_lm(tmp_path):
    # the tied stage has S21 = 1, the hand matrix S21 = 2, and
    # S = [[0.5, 0.1], [1, -0.2j]] has K = 3.65 and MAG = 10 (3.65 - sqrt(12.3225))
    freq = np.linspace(1e9, 300e9, 300)
    tied = STABLE.copy()
    tied[1, 0] = 1.0
    columns = sp_columns(freq, np.broadcast_to(STABLE, (len(freq), 2, 2)))
    columns.update({name: values for name, values in
                    sp_columns(freq, np.broadcast_to(tied, (len(freq), 2, 2)), (3, 4)).items()
                    if name != "frequency"})
    write_wrdata(tmp_path / "lm.txt", columns)
    # 114 fF and 35 fF size 32.73 pH; the deck used 30 pH, 8.3% short
    (tmp_path / "run.log").write_text("cm1_ff = 1.14e+02\ncm2_ff = 35\nlm_used_ph = 30\n")
    run = post("lm", tmp_path)
    assert run.returncode == 0, run.stderr
    figures = parse(run.stdout)
    assert figures["k_lm_min"] == pytest.approx(1.9, abs=1e-6)
    assert figures["k_tied_min"] == pytest.approx(3.65, abs=1e-6)
    assert figures["lm_formula_ph"] == pytest.approx(32.73, abs=0.01)
    assert figures["lm_error_pct"] == pytest.approx(8.34, abs=0.02)
    assert figures["s21_lm_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["s21_tied_db"] == pytest.approx(0.0, abs=1e-4)
    assert figures["gain_step_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["gmax_lm_db"] == pytest.approx(7.5504, abs=1e-4)
    assert figures["gmax_tied_db"] == pytest.approx(1.4507, abs=1e-4)
    assert figures["gmax_step_db"] == pytest.approx(6.0997, abs=1e-4)


def test_cli_compress(tmp_path):
    data, onset, stop = ramp(points=40)
    write_wrdata(tmp_path / "compress.txt", data)
    run = post("compress", tmp_path, "--stop", stop, "--start", onset)
    assert run.returncode == 0, run.stderr
    figures = parse(run.stdout)
    assert run.stderr == ""
    assert list(figures) == ["op1db_dbm", "psat_dbm", "pae_peak_pct", "gain_ss_db", "ip1db_dbm"]
    assert figures["op1db_dbm"] == pytest.approx(10.85, abs=0.1)
    assert figures["gain_ss_db"] == pytest.approx(15.05, abs=0.02)


def test_cli_compress_stops_short(tmp_path):
    data, onset, stop = ramp(points=40)
    write_wrdata(tmp_path / "compress.txt", data)
    run = post("compress", tmp_path, "--stop", 1.2 * stop, "--start", onset)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "truncated" in run.stderr


@pytest.mark.parametrize("top", [250e9, 299e9])
def test_cli_sp_short_sweep(tmp_path, top):
    sp_file(tmp_path / "sp.txt", top=top)
    run = post("sp", tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "not covered" in run.stderr


@pytest.mark.parametrize("content", ["", " frequency S_1_1 S_1_1\n"],
                         ids=["empty", "header-only"])
def test_cli_empty_or_header_only(tmp_path, content):
    (tmp_path / "sp.txt").write_text(content)
    run = post("sp", tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "error" in run.stderr


def test_cli_missing_file_and_bad_usage(tmp_path):
    run = post("sp", tmp_path)
    assert run.returncode == 1 and "no such file" in run.stderr and run.stdout == ""
    run = post("compress", tmp_path)
    assert run.returncode == 2 and "--stop" in run.stderr and run.stdout == ""
    run = post("compress", tmp_path, "--stop", "nan")
    assert run.returncode == 2 and run.stdout == ""


def test_cli_lm_without_sizing_log_fails(tmp_path):
    freq = np.linspace(1e9, 300e9, 300)
    columns = sp_columns(freq, np.broadcast_to(STABLE, (len(freq), 2, 2)))
    columns.update({name: values for name, values in
                    sp_columns(freq, np.broadcast_to(STABLE, (len(freq), 2, 2)), (3, 4)).items()
                    if name != "frequency"})
    write_wrdata(tmp_path / "lm.txt", columns)
    run = post("lm", tmp_path)
    assert run.returncode == 1
    assert "run.log" in run.stderr and run.stdout == ""
    (tmp_path / "run.log").write_text("cm1_ff = 114\nlm_used_ph = 30\n")
    run = post("lm", tmp_path)
    assert run.returncode == 1 and "cm2_ff" in run.stderr


@pytest.mark.parametrize("text, says", [
    ("cm1_ff = 1.0e+02\ncm2_ff = nan\n", "not finite"),
    ("cm1_ff = 1.0e+02\ncm2_ff = 3.5e+01x\n", "not a number"),
    ("cm1_ff = 1.0e+02\n", "no line for cm2_ff"),
])
def test_read_figures_refuses_garbled_logs(tmp_path, text, says):
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError, match=says):
        read_figures(tmp_path / "run.log", ("cm1_ff", "cm2_ff"))


def test_read_figures_takes_the_last_value(tmp_path):
    (tmp_path / "run.log").write_text("Cm1_ff = 1\nnoise\ncm1_ff = 2.5e+01\n")
    assert read_figures(tmp_path / "run.log", ("cm1_ff",)) == {"cm1_ff": 25.0}


def test_cli_lm_refuses_the_narrow_sweep(tmp_path):
    freq = np.arange(140e9, 201e9, 1e9)
    columns = sp_columns(freq, np.broadcast_to(STABLE, (len(freq), 2, 2)))
    columns.update({name: values for name, values in
                    sp_columns(freq, np.broadcast_to(STABLE, (len(freq), 2, 2)), (3, 4)).items()
                    if name != "frequency"})
    write_wrdata(tmp_path / "lm.txt", columns)
    (tmp_path / "run.log").write_text("cm1_ff = 114\ncm2_ff = 35\nlm_used_ph = 30\n")
    run = post("lm", tmp_path)
    assert run.returncode == 1 and run.stdout == ""
    assert "not covered" in run.stderr


# ------------------------------------------------------------------------------
# Stage stability
# ------------------------------------------------------------------------------

TIED = STABLE.copy()
TIED[1, 0] = 1.0


def constant(s, freq):
    return np.broadcast_to(s, (len(freq), 2, 2))


@pytest.mark.parametrize("rising", [True, False])
def test_stability_figures_worst_at_either_end(rising):
    freq = np.concatenate([[0.5e9], np.linspace(1e9, 300e9, 300), [310e9]])
    s = kind_sweep(freq, rising)
    s[0, 0, 1] = s[-1, 0, 1] = 0.5
    figures = stability_figures(freq, s)
    assert list(figures) == ["k_min", "delta_max", "gmax_170_db"]
    assert figures["k_min"] == pytest.approx(1.368, abs=1e-9)
    assert figures["delta_max"] == pytest.approx(0.38, abs=1e-9)


def test_stability_figures_hand_matrix_in_both_port_orders():
    freq = np.linspace(1e9, 300e9, 300)
    for s in (STABLE, flip(STABLE)):
        figures = stability_figures(freq, constant(s, freq))
        assert figures["k_min"] == pytest.approx(1.9, rel=1e-12)
        assert figures["delta_max"] == pytest.approx(math.sqrt(0.05), rel=1e-12)
    assert stability_figures(freq, constant(STABLE, freq))["gmax_170_db"] == \
        pytest.approx(7.55037, abs=1e-4)


def test_cli_driver(tmp_path):
    freq = np.linspace(1e9, 300e9, 300)
    write_wrdata(tmp_path / "driver.txt", sp_columns(freq, constant(STABLE, freq)))
    run = post("driver", tmp_path)
    assert run.returncode == 0, run.stderr
    figures = parse(run.stdout)
    assert list(figures) == ["k_min", "delta_max", "gmax_170_db"]
    assert figures["k_min"] == pytest.approx(1.9, abs=1e-5)
    assert figures["gmax_170_db"] == pytest.approx(7.5504, abs=1e-4)


def test_cli_driver_short_sweep(tmp_path):
    freq = np.linspace(1e9, 250e9, 250)
    write_wrdata(tmp_path / "driver.txt", sp_columns(freq, constant(STABLE, freq)))
    run = post("driver", tmp_path)
    assert run.returncode == 1 and run.stdout == ""
    assert "not covered" in run.stderr


def cm_file(path, freq, drop=None):
    columns = sp_columns(freq, constant(STABLE, freq))
    columns.update({name: values for name, values in
                    sp_columns(freq, constant(TIED, freq), (3, 4)).items()
                    if name != "frequency" and name != drop})
    return write_wrdata(path, columns)


def test_cli_cm(tmp_path):
    cm_file(tmp_path / "cm.txt", np.linspace(1e9, 300e9, 300))
    run = post("cm", tmp_path)
    assert run.returncode == 0, run.stderr
    figures = parse(run.stdout)
    assert figures["drv_cm_k_min"] == pytest.approx(1.9, abs=1e-5)
    assert figures["core_cm_k_min"] == pytest.approx(3.65, abs=1e-5)
    assert figures["core_cm_gmax_170_db"] == pytest.approx(1.4507, abs=1e-4)


def test_cli_cm_missing_port(tmp_path):
    cm_file(tmp_path / "cm.txt", np.linspace(1e9, 300e9, 300), drop="S_4_4")
    run = post("cm", tmp_path)
    assert run.returncode == 1 and run.stdout == ""
    assert "S_4_4" in run.stderr


# ------------------------------------------------------------------------------
# Kick decay
# ------------------------------------------------------------------------------

def kick_record(taus, first=0.3e-9, spacing=1.2e-9, step=0.5e-12, sign=1.0):
    """Exponential responses from 1.0 V, kicked one spacing apart.

    A response e^(-t/tau) has decayed by 8.686 (1 ns / tau) dB after 1 ns.
    """
    time = np.arange(0, first + len(taus) * spacing + step / 2, step)
    columns = {"time": time}
    for index, tau in enumerate(taus):
        kick = first + index * spacing
        after = np.clip(time - kick, 0, None)
        columns[f"r{index}"] = 1.0 + sign * np.where(time >= kick, np.exp(-after / tau), 0)
    return columns


@pytest.mark.parametrize("sign", [+1.0, -1.0])
def test_kick_decay_exponential(sign):
    columns = kick_record([0.25e-9], sign=sign)
    decay = kick_decay(columns["time"], columns["r0"], 0.3e-9)
    assert decay == pytest.approx(8.6859 * 4, abs=0.02)


@pytest.mark.parametrize("taus", [(0.1e-9, 0.5e-9), (0.5e-9, 0.1e-9)])
def test_cli_kick_least_decay_in_either_order(tmp_path, taus):
    write_wrdata(tmp_path / "kick.txt", kick_record(taus))
    run = post("kick", tmp_path, "--first", 0.3e-9, "--spacing", 1.2e-9)
    assert run.returncode == 0, run.stderr
    figures = parse(run.stdout)
    assert list(figures) == ["kick_r0_db", "kick_r1_db", "kick_db_min"]
    assert figures["kick_db_min"] == pytest.approx(8.6859 * 2, abs=0.02)


def test_kick_decay_refuses_truncated_record():
    columns = kick_record([0.25e-9])
    cut = columns["time"] < 1.0e-9
    with pytest.raises(MeasureError, match="truncated"):
        kick_decay(columns["time"][cut], columns["r0"][cut], 0.3e-9)


def test_kick_decay_refuses_missing_kick():
    columns = kick_record([0.25e-9])
    with pytest.raises(MeasureError, match="missing"):
        kick_decay(columns["time"], np.ones_like(columns["time"]), 0.3e-9)


def test_cli_kick_garbled(tmp_path):
    path = write_wrdata(tmp_path / "kick.txt", kick_record([0.25e-9, 0.25e-9]))
    path.write_text(path.read_text().replace(" 1.00000000e+00", " 1.0000000xe+00", 1))
    run = post("kick", tmp_path, "--first", 0.3e-9, "--spacing", 1.2e-9)
    assert run.returncode == 1 and run.stdout == ""
    assert "not a number" in run.stderr


def test_first_drop_interpolates_and_refuses():
    gain = [10.0, 9.8, 9.4, 8.6]
    assert first_drop(gain, 9.0, [0.0, 1.0, 2.0, 3.0]) == [pytest.approx(2.5)]
    with pytest.raises(MeasureError, match="never falls"):
        first_drop(gain, 8.0, [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="already"):
        first_drop(gain, 10.5, [0.0, 1.0, 2.0, 3.0])
