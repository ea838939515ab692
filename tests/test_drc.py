# ------------------------------------------------------------------------------
# test_drc.py
# Reading the kit deck's DRC reports, and the own reading of M1.e and TV1.d
# ------------------------------------------------------------------------------

import pytest

from karvo.drc import METAL1, TOPMETAL1, TOPVIA1, DrcError, own_rules, violations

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


# ------------------------------------------------------------------------------
# The own reading of M1.e and TV1.d, on cells drawn here
# ------------------------------------------------------------------------------

def drawn(tmp_path, boxes):
    """A GDS of one cell 'toy' holding (layer, x1, y1, x2, y2) boxes in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("toy")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    path = tmp_path / "toy.gds"
    layout.write(str(path))
    return path


def rules(tmp_path, boxes):
    return [name for name, _, _ in own_rules(drawn(tmp_path, boxes), "toy")]


# a unit's 2.2 um collector plate below the notched substrate rail
PLATE = (METAL1, -1.1, 1.01, 1.1, 3.3)


def test_wide_lines_too_close(tmp_path):
    assert rules(tmp_path, [PLATE, (METAL1, -1.35, 3.48, 1.35, 6.08)]) == ["M1.e"]


def test_wide_lines_at_the_space(tmp_path):
    assert rules(tmp_path, [PLATE, (METAL1, -1.35, 3.52, 1.35, 6.08)]) == []


def test_narrow_line_beside_wide(tmp_path):
    assert rules(tmp_path, [PLATE, (METAL1, -1.1, 3.48, 1.1, 3.68)]) == ["M1.e"]


def test_narrow_lines_left_to_m1b(tmp_path):
    assert rules(tmp_path, [(METAL1, 0, 0, 5, 0.2), (METAL1, 0, 0.38, 5, 0.58)]) == []


def test_short_run_left_to_m1b(tmp_path):
    assert rules(tmp_path, [PLATE, (METAL1, 0.2, 3.48, 1.2, 6.08)]) == []


# the outp bus's end and the outer of an end unit's four TopVia1
BUS = (TOPMETAL1, -1.2, -1.0, 10.0, 1.0)


def test_via_across_the_metal_edge(tmp_path):
    assert rules(tmp_path, [BUS, (TOPVIA1, -1.47, -0.21, -1.05, 0.21)]) == ["TV1.d"]


def test_via_short_of_the_enclosure(tmp_path):
    bus = (TOPMETAL1, -1.7, -1.0, 10.0, 1.0)
    assert rules(tmp_path, [bus, (TOPVIA1, -1.47, -0.21, -1.05, 0.21)]) == ["TV1.d"]


def test_via_enclosed(tmp_path):
    bus = (TOPMETAL1, -1.9, -1.0, 10.0, 1.0)
    assert rules(tmp_path, [bus, (TOPVIA1, -1.47, -0.21, -1.05, 0.21)]) == []


def test_missing_cell_fails(tmp_path):
    with pytest.raises(DrcError):
        own_rules(drawn(tmp_path, [PLATE]), "other")


def test_missing_layout_fails(tmp_path):
    with pytest.raises(DrcError):
        own_rules(tmp_path / "none.gds", "toy")


def test_empty_needed_layer_fails(tmp_path):
    with pytest.raises(DrcError):
        own_rules(drawn(tmp_path, [PLATE]), "toy", need=(METAL1, TOPVIA1))


def test_garbled_layout_fails(tmp_path):
    path = tmp_path / "toy.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(DrcError):
        own_rules(path, "toy")
