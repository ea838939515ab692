# ------------------------------------------------------------------------------
# test_drc.py
# Reading the kit deck's DRC reports
# ------------------------------------------------------------------------------

import pytest

from karvo.drc import DrcError, violations

# the shape of a report that the kit's deck wrote for a 1 um TopMetal2 line
NARROW = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <categories><category><name>TM2.a</name></category></categories>
 <cells><cell><name>toy</name></cell></cells>
 <items>
  <item>
   <category>'TM2.a'</category>
   <cell>toy</cell>
   <values><value>edge-pair: (20,0;0,0)|(0,1;20,1)</value></values>
  </item>
 </items>
</report-database>
"""


@pytest.fixture
def narrow(tmp_path):
    report = tmp_path / "narrow.lyrdb"
    report.write_text(NARROW)
    return report


def test_violation_counted(narrow):
    assert violations(narrow) == {"TM2.a": 1}


def test_clean_report(tmp_path):
    report = tmp_path / "clean.lyrdb"
    report.write_text("<?xml version='1.0' encoding='utf-8'?>\n"
                      "<report-database><categories/><items/></report-database>\n")
    assert violations(report) == {}


def test_missing_report_fails(tmp_path):
    with pytest.raises(DrcError):
        violations(tmp_path / "none.lyrdb")


def test_truncated_report_fails(tmp_path):
    report = tmp_path / "cut.lyrdb"
    report.write_text(NARROW[: len(NARROW) // 2])
    with pytest.raises(DrcError):
        violations(report)


def test_other_xml_fails(tmp_path):
    report = tmp_path / "other.lyrdb"
    report.write_text("<svg><items/></svg>\n")
    with pytest.raises(DrcError):
        violations(report)
