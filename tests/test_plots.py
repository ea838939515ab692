# ------------------------------------------------------------------------------
# test_plots.py
# Datasheet plots on small known data
# ------------------------------------------------------------------------------

from pathlib import Path

import matplotlib.image
import numpy as np
import pytest
import skrf

from karvo import plots
from karvo.measure import Compression, MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def check_png(path):
    """A PNG of about 800 x 500 pixels and under 100 kB."""
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert path.stat().st_size < 100_000
    height, width = matplotlib.image.imread(path).shape[:2]
    assert (width, height) == (800, 500)


def two_port(gain_db):
    freq = skrf.Frequency(1, 300, 300, unit="GHz")
    s = np.zeros((300, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.2
    s[:, 1, 0] = 10 ** (gain_db / 20) * np.exp(-1j * freq.f / 50e9)
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = 0.3
    return skrf.Network(frequency=freq, s=s, z0=[50, 100])


def record(gain_db, psat_dbm):
    """A compression record of a soft limiter, 13 windows from -30 to 6 dBm."""
    pav = 1e-3 * 10 ** (np.linspace(-30, 6, 13) / 10)
    linear = pav * 10 ** (gain_db / 10)
    saturation = 1e-3 * 10 ** (psat_dbm / 10)
    pout = linear / np.sqrt(1 + (linear / saturation) ** 2)
    pdc = np.full_like(pav, 0.13)
    return Compression(op1db_dbm=psat_dbm - 2.3, psat_dbm=psat_dbm, pae_peak_pct=5.0,
                       gain_ss_db=gain_db, ip1db_dbm=psat_dbm - 2.3 - gain_db + 1,
                       time=np.arange(13.0), pav=pav, pout=pout, pdc=pdc,
                       gain_db=10 * np.log10(pout / pav), pae=(pout - pav) / pdc)


def cli(*args):
    """The module's command line in this process, which is faster than a new one."""
    return plots.main([str(arg) for arg in args])


# ------------------------------------------------------------------------------
# Bench plots
# ------------------------------------------------------------------------------

def test_sp_plot(tmp_path):
    curves = {corner: two_port(gain) for corner, gain in zip(CORNERS, (13, 7, 3, 20, 16))}
    check_png(plots.plot_sp(curves, tmp_path / "s21_s11.png", "test data"))


def test_sp_plot_refuses_a_short_sweep(tmp_path):
    short = two_port(13)["1-90ghz"]
    with pytest.raises(MeasureError, match="does not cover"):
        plots.plot_sp({"tt": short}, tmp_path / "s21_s11.png", "test data")
    assert not (tmp_path / "s21_s11.png").exists()


def test_compress_plot(tmp_path):
    records = {corner: record(gain, psat)
               for corner, gain, psat in zip(CORNERS, (12.7, 6.5, 3.0, 19.0, 16.0),
                                             (10.2, 6.4, 5.0, 11.0, 10.5))}
    check_png(plots.plot_compress(records, tmp_path / "compress.png", "test data"))


def test_compress_plot_needs_tt(tmp_path):
    with pytest.raises(MeasureError, match="tt"):
        plots.plot_compress({"slow_hot": record(3.0, 5.0)}, tmp_path / "compress.png", "x")


def test_missing_sp_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no sp run at tt"):
        plots.sp_runs(["tt"], runs=tmp_path)


def test_missing_compress_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="no compress run at tt"):
        plots.compress_runs(["tt"], runs=tmp_path, simulate=False)


def test_compress_post_options_come_from_the_configuration(monkeypatch):
    monkeypatch.chdir(ROOT)
    args = plots.post_options("compress", "build/x")
    assert (args.start, args.stop) == (0.5e-9, 4.3e-9)
    assert args.dir == Path("build/x")


def test_caption_names_netlist_bench_and_date():
    caption = plots.source(["extracted output stage"] * 2, "sp",
                           ["2026-12-20 20:54 UTC", "2026-12-20 20:55 UTC"])
    assert caption == "extracted output stage, signoff sim sp --samples 0 at each corner, 2026-12-20"


# ------------------------------------------------------------------------------
# Model plots
# ------------------------------------------------------------------------------

def test_am_pm_plot(tmp_path):
    check_png(plots.plot_am_pm(CASES / "am_pm_small.csv", tmp_path / "am_pm.png"))


def test_im3_plot(tmp_path):
    check_png(plots.plot_im3(CASES / "im3_small.csv", tmp_path / "im3.png"))


def test_records_missing_column_fails():
    with pytest.raises(MeasureError, match="no column phase_deg"):
        plots.read_records(CASES / "am_pm_no_phase.csv", plots.AM_PM_COLUMNS)


def test_records_refuse_bad_fields(tmp_path):
    text = (CASES / "im3_small.csv").read_text()
    path = tmp_path / "im3.csv"
    path.write_text(text.replace("-50.00", "nan"))
    with pytest.raises(MeasureError, match="non-finite"):
        plots.read_records(path, plots.IM3_COLUMNS)
    path.write_text(text.replace("-50.00", "x"))
    with pytest.raises(MeasureError, match="not a number"):
        plots.read_records(path, plots.IM3_COLUMNS)
    path.write_text(text.replace("-50.00", ""))
    with pytest.raises(MeasureError, match="empty field"):
        plots.read_records(path, plots.IM3_COLUMNS)
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("#")))
    with pytest.raises(MeasureError, match="names the run"):
        plots.read_records(path, plots.IM3_COLUMNS)


def test_cli_model_plots(tmp_path):
    assert cli("am-pm", CASES / "am_pm_small.csv", tmp_path / "am_pm.png") == 0
    check_png(tmp_path / "am_pm.png")
    assert cli("im3", CASES / "im3_small.csv", tmp_path / "im3.png") == 0
    check_png(tmp_path / "im3.png")


@pytest.mark.parametrize("case", ["am_pm_no_phase.csv", "absent.csv"])
def test_cli_fails_on_a_missing_column_or_file(tmp_path, capsys, case):
    assert cli("am-pm", CASES / case, tmp_path / "am_pm.png") == 1
    assert "plots: error" in capsys.readouterr().err
    assert not (tmp_path / "am_pm.png").exists()
