# ------------------------------------------------------------------------------
# test_em_resistance.py
# DC resistance and via blocks of the EM structures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "em"))

import stack                               # noqa: E402
from nets import Nets                      # noqa: E402
from resistance import dc_resistance       # noqa: E402

DBU = 0.001


def region(*boxes):
    shapes = db.Region()
    for x1, y1, x2, y2 in boxes:
        shapes.insert(db.DBox(x1, y1, x2, y2).to_itype(DBU))
    return shapes


def cut_row(layer, xs, y1, y2):
    size = stack.VIAS[layer].size
    return region(*[(x, y1, x + size, y2) for x in xs])


# ------------------------------------------------------------------------------
# Sheets and cuts
# ------------------------------------------------------------------------------

def test_strip_is_its_squares():
    strip = region((0, 0, 20, 2))
    ends = [("TopMetal2", region((0, 0, 0.1, 2)))], [("TopMetal2", region((19.9, 0, 20, 2)))]
    value = dc_resistance({"TopMetal2": strip}, {}, *ends, DBU)
    assert value == pytest.approx(stack.METALS["TopMetal2"].sheet * 19.9 / 2, rel=0.02)


def test_cuts_in_parallel():
    pad = region((0, 0, 6, 2))
    cuts = cut_row("TopVia2", (0.5, 2.5, 4.5), 0.55, 1.45)
    value = dc_resistance({"TopMetal1": pad, "TopMetal2": pad}, {"TopVia2": cuts},
                          [("TopMetal1", pad)], [("TopMetal2", pad)], DBU)
    assert value == pytest.approx(stack.VIAS["TopVia2"].ohms / 3, rel=0.05)


def test_taps_share_the_current():
    strip = region((0, 0, 20, 2))
    middle = [("TopMetal1", region((9.9, 0, 10.1, 2)))]
    ends = [("TopMetal1", region((0, 0, 0.1, 2))), ("TopMetal1", region((19.9, 0, 20, 2)))]
    value = dc_resistance({"TopMetal1": strip}, {}, middle, ends, DBU)
    assert value == pytest.approx(stack.METALS["TopMetal1"].sheet * 9.9 / 2 / 2, rel=0.02)


def test_unjoined_terminals_fail():
    apart = region((0, 0, 5, 2), (8, 0, 13, 2))
    with pytest.raises(ValueError):
        dc_resistance({"TopMetal2": apart}, {}, [("TopMetal2", region((0, 0, 1, 2)))],
                      [("TopMetal2", region((12, 0, 13, 2)))], DBU)


# ------------------------------------------------------------------------------
# Nets and via blocks
# ------------------------------------------------------------------------------

def test_dense_array_is_one_block(tmp_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("top")
    for name, boxes in (("TopMetal1", [(0, 0, 10, 4)]), ("TopMetal2", [(0, 0, 10, 4)])):
        top.shapes(layout.layer(*stack.METALS[name].gds)).insert(region(*boxes))
    top.shapes(layout.layer(*stack.VIAS["TopVia2"].gds)).insert(cut_row("TopVia2", (0.5, 2.46, 4.42), 0.5, 1.4))
    top.shapes(layout.layer(*stack.VIAS["TopVia2"].gds)).insert(cut_row("TopVia2", (8.0,), 0.5, 1.4))
    top.shapes(layout.layer(134, stack.LABEL_DATATYPE)).insert(db.DText("pad", 1.0, 3.0))
    path = tmp_path / "pad.gds"
    layout.write(str(path))

    nets = Nets(str(path))
    blocks = nets.merged_vias("pad", "TopVia2")
    assert blocks.count() == 2
    widest = max(polygon.bbox().width() * DBU for polygon in blocks.each())
    assert widest == pytest.approx(4.82)
