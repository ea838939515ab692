# ------------------------------------------------------------------------------
# test_records.py
# AM-AM, AM-PM and IM3 record writing
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from karvo import plots, records
from karvo.measure import MeasureError


class FlatModel:
    """A model whose gain is 10 dB flat and whose IM3 is 30 dB under a tone."""

    f0 = 170e9

    def sweep(self, pav_dbm, f=None):
        pav_dbm = np.asarray(pav_dbm, dtype=float)
        return {"pav_dbm": pav_dbm, "pout_dbm": pav_dbm + 10, "gain_db": pav_dbm * 0 + 10,
                "phase_deg": -pav_dbm / 10}

    def two_tone(self, pav_dbm, spacing, f=None):
        return pav_dbm + 10, pav_dbm - 20


class BrokenModel(FlatModel):

    def two_tone(self, pav_dbm, spacing, f=None):
        raise MeasureError("spectrum runs off the grid")


def fake_fit(models, failures=None):
    def fit(name, corners, jobs):
        return "signoff sim signoff/karvo.toml model --corner tt", models, failures or {}
    return fit


def data_rows(path):
    return [line for line in path.read_text().splitlines()
            if line and not line.startswith("#")][1:]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_am_pm_rows_carry_the_model_sweep():
    rows = records.am_pm({"tt": FlatModel()})
    assert len(rows) == len(records.AM_PM_FREQS) * len(records.AM_PM_DRIVE)
    corner, freq, pav, pout, gain, phase = rows[0]
    assert (corner, freq) == ("tt", "160")
    assert float(pout) - float(pav) == pytest.approx(10)
    assert float(phase) == pytest.approx(3.0)


def test_im3_rows_carry_both_spacings():
    rows = records.im3({"tt": FlatModel()})
    assert {row[1] for row in rows} == {"1e+08", "1e+09"}
    assert all(float(row[3]) - float(row[4]) == pytest.approx(30) for row in rows)


def test_record_and_plot_written(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "fit", fake_fit({"tt": FlatModel()}))
    assert records.main(["im3", "--out", str(tmp_path)]) == 0
    comments, table = plots.read_records(tmp_path / "im3.csv", plots.IM3_COLUMNS)
    assert "make im3" in comments[0]
    assert "--corner tt" in comments[1]
    assert (tmp_path / "im3.png").stat().st_size > 0
    assert len(table["corner"]) == 2 * len(records.IM3_DRIVE)


# ------------------------------------------------------------------------------
# Failures are recorded and fail the target
# ------------------------------------------------------------------------------

def test_failed_corner_is_recorded(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "fit", fake_fit({"tt": FlatModel()},
                                                 {"slow_hot": "model.json: no such file"}))
    assert records.main(["am-pm", "--out", str(tmp_path)]) == 1
    text = (tmp_path / "am_pm.csv").read_text()
    assert "# slow_hot: no model, model.json: no such file" in text
    assert not (tmp_path / "am_pm.png").exists()


def test_failed_model_is_recorded(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "fit", fake_fit({"tt": BrokenModel()}))
    assert records.main(["im3", "--out", str(tmp_path)]) == 1
    path = tmp_path / "im3.csv"
    assert "the model failed: spectrum runs off the grid" in path.read_text()
    assert data_rows(path) == []
