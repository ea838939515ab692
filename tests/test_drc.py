# ------------------------------------------------------------------------------
# test_drc.py
# Reading the kit deck's DRC reports
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from karvo.drc import DrcError, violations

CASES = Path(__file__).resolve().parent / "cases" / "drc"


def test_violation_counted():
    assert violations(f"{CASES}/narrow_topmetal2.lyrdb") == {"TM2.a": 1}


def test_clean_report(tmp_path):
    report = tmp_path / "clean.lyrdb"
    report.write_text("<?xml version='1.0' encoding='utf-8'?>\n"
                      "<report-database><categories/><items/></report-database>\n")
    assert violations(report) == {}


def test_missing_report_fails(tmp_path):
    with pytest.raises(DrcError):
        violations(tmp_path / "none.lyrdb")


def test_truncated_report_fails(tmp_path):
    text = open(f"{CASES}/narrow_topmetal2.lyrdb").read()
    report = tmp_path / "cut.lyrdb"
    report.write_text(text[: len(text) // 2])
    with pytest.raises(DrcError):
        violations(report)


def test_other_xml_fails(tmp_path):
    report = tmp_path / "other.lyrdb"
    report.write_text("<svg><items/></svg>\n")
    with pytest.raises(DrcError):
        violations(report)
