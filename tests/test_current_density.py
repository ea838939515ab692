# ------------------------------------------------------------------------------
# test_current_density.py
# Paths, currents and tie distances from a small drawing
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import klayout.db as db
import pytest

from karvo import current_density as density

CASE = Path(__file__).parent / "cases" / "core_currents"

UNIT_XS = (0.0, 10.0)
TIE_X   = 26.0


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def box(cell, layout, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def cuts(cell, layout, xs, y1, y2, layer=(19, 0)):
    for x in xs:
        box(cell, layout, layer, x - 0.095, y1, x + 0.095, y2)


def stand_in(layout):
    """A stand-in for the kit's cell: terminal pins under the kit's terminal labels."""
    npn = layout.create_cell("npn13G2")
    for layer, x1, y1, x2, y2, letter, y in (((8, 2), -1.0, 1.0, 1.0, 1.24, "C", 1.12),
                                             ((8, 2), -1.0, -1.24, 1.0, -1.0, "B", -1.12),
                                             ((10, 2), -0.9, -0.5, 0.9, 0.5, "E", 0.0)):
        box(npn, layout, layer, x1, y1, x2, y2)
        box(npn, layout, (layer[0], 0), x1, y1, x2, y2)
        npn.shapes(layout.layer(63, 0)).insert(db.DText(letter, 0.0, y))
    return npn


def draw(path, units=True, bar_strap=False):
    """Two units on a collector bus of two widths, a base bus, an emitter strip and a tie."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")

    if units:
        npn = stand_in(layout)
        for x in UNIT_XS:
            top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(x, 0.0)))

    # collectors: two Via1 on the first unit, three on the second
    if bar_strap:
        box(top, layout, (8, 0), -1.0, 1.0, 1.0, 1.24)
    cuts(top, layout, (-0.24, 0.24), 1.025, 1.215)
    cuts(top, layout, (9.52, 10.0, 10.48), 1.025, 1.215)
    for x in UNIT_XS:
        box(top, layout, (10, 0), x - 1.0, 1.0, x + 1.0, 2.0)
    box(top, layout, (10, 0), -1.0, 2.0, 8.0, 3.0)
    box(top, layout, (10, 0), 8.0, 2.0, 20.0, 3.2)
    top.shapes(layout.layer(10, 25)).insert(db.DText("cep", 19.5, 2.6))

    # bases
    for x in UNIT_XS:
        cuts(top, layout, (x,), -1.215, -1.025)
        box(top, layout, (10, 0), x - 1.0, -2.0, x + 1.0, -1.0)
    box(top, layout, (10, 0), -1.0, -3.0, 20.0, -2.0)
    top.shapes(layout.layer(10, 25)).insert(db.DText("inp", 19.5, -2.5))

    # emitters, and a tie under the strip's far end
    box(top, layout, (10, 0), -1.0, -0.5, 27.5, 0.5)
    top.shapes(layout.layer(10, 25)).insert(db.DText("gnd", 19.5, 0.0))
    box(top, layout, (1, 0), TIE_X, -0.5, TIE_X + 1.0, 0.5)
    box(top, layout, (14, 0), TIE_X - 0.1, -0.6, TIE_X + 1.1, 0.6)
    box(top, layout, (6, 0), TIE_X + 0.42, -0.08, TIE_X + 0.58, 0.08)
    box(top, layout, (8, 0), TIE_X + 0.1, -0.4, TIE_X + 0.9, 0.4)
    cuts(top, layout, (TIE_X + 0.5,), -0.095, 0.095)

    layout.write(str(path))
    return path


def draw_straps(path, emitter_pin=True):
    """One unit whose collector leaves by two straps of unequal width, each to its own pin."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    npn = stand_in(layout)
    top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(0.0, 0.0)))

    # collector straps, 0.5 and 1.0 um wide and equally long
    box(top, layout, (8, 0), -0.9, 1.0, -0.4, 11.0)
    box(top, layout, (8, 0), 0.0, 1.0, 1.0, 11.0)
    for x in (-0.65, 0.5):
        top.shapes(layout.layer(8, 25)).insert(db.DText("cep", x, 10.9))

    # base and emitter
    box(top, layout, (8, 0), -0.5, -6.0, 0.5, -1.0)
    top.shapes(layout.layer(8, 25)).insert(db.DText("inp", 0.0, -5.9))
    box(top, layout, (10, 0), -0.5, -0.3, 6.0, 0.3)
    if emitter_pin:
        top.shapes(layout.layer(10, 25)).insert(db.DText("gnd", 5.9, 0.0))

    layout.write(str(path))
    return path


@pytest.fixture
def drawing(tmp_path):
    return draw(tmp_path / "core.gds")


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def solved(path, run):
    analysis = density.analyse(path)
    density.solve(analysis, density.Currents(density.read_runs([run]), analysis.units))
    return analysis


def element(analysis, layer, **where):
    """The one element on a layer whose outline or cut count is given."""
    dbu = analysis.drawing.dbu
    found = [item for item in analysis.elements if item.layer == layer
             and ("box" not in where or item.box == tuple(round(v / dbu) for v in where["box"]))
             and ("cuts" not in where or item.size == where["cuts"])]
    assert len(found) == 1, f"{len(found)} elements on {layer} match {where}"
    return found[0]


# ------------------------------------------------------------------------------
# Geometry and currents
# ------------------------------------------------------------------------------

def test_widths_cuts_and_currents(drawing, run):
    analysis = solved(drawing, run)
    assert analysis.units == {("CE", "p"): 2}

    two = element(analysis, "Via1", cuts=2)
    three = element(analysis, "Via1", cuts=3)
    for via in (two, three):
        assert via.current["rest"] == pytest.approx(3.2 / 2)
        assert via.current["drive"] == pytest.approx(4.0 / 2)
        assert not via.loop
    assert density.limit(two, analysis.drawing.dbu) == pytest.approx(0.8)
    assert density.limit(three, analysis.drawing.dbu) == pytest.approx(1.2)

    narrow = element(analysis, "Metal2", box=(-1.0, 2.0, 8.0, 3.0))
    wide = element(analysis, "Metal2", box=(8.0, 2.0, 20.0, 3.2))
    assert narrow.size * analysis.drawing.dbu == pytest.approx(1.0)
    assert wide.size * analysis.drawing.dbu == pytest.approx(1.2)
    assert density.limit(wide, analysis.drawing.dbu) == pytest.approx(2.4)
    assert wide.current["rest"] == pytest.approx(3.2)

    strip = element(analysis, "Metal2", box=(-1.0, -0.5, 27.5, 0.5))
    assert strip.current["rest"] == pytest.approx(3.2 + 0.016)


def test_shared_segment_doubles(drawing, run):
    analysis = solved(drawing, run)
    narrow = element(analysis, "Metal2", box=(-1.0, 2.0, 8.0, 3.0))
    wide = element(analysis, "Metal2", box=(8.0, 2.0, 20.0, 3.2))
    for state in density.STATES:
        assert wide.current[state] == pytest.approx(2 * narrow.current[state])
        assert not wide.loop and not narrow.loop


def test_parallel_straps_split_by_conductance(tmp_path, run):
    analysis = solved(draw_straps(tmp_path / "straps.gds"), run)
    narrow = element(analysis, "Metal1", box=(-0.9, 1.0, -0.4, 11.0))
    wide = element(analysis, "Metal1", box=(0.0, 1.0, 1.0, 11.0))
    assert narrow.loop and wide.loop
    for state, collector in (("rest", 3.2), ("drive", 4.0)):
        assert narrow.current[state] == pytest.approx(collector / 3)
        assert wide.current[state] == pytest.approx(2 * collector / 3)


def test_net_without_a_pin_fails(tmp_path, run):
    path = draw_straps(tmp_path / "open.gds", emitter_pin=False)
    analysis = density.analyse(path)
    assert analysis.problems == ["net ce_emitterp has no pin: 1 CE E reach no pin or resistor"]
    record = tmp_path / "record.txt"
    assert density.main([str(path), str(run), "--out", str(record)]) == 1
    verdict = record.read_text().splitlines()[-1]
    assert verdict.startswith("verdict: FAIL") and "net ce_emitterp has no pin" in verdict


def test_metal_over_a_terminal_bar_is_the_bar(tmp_path, run):
    analysis = density.analyse(draw(tmp_path / "strap.gds", bar_strap=True))
    assert not [item for item in analysis.elements if item.layer == "Metal1"]
    assert element(analysis, "Via1", cuts=2).composition == {("CE", "C", "p"): 1}


def test_identical_units_share_a_line(drawing, run):
    analysis = solved(drawing, run)
    bases = [line for line in density.table(analysis)
             if line.net == "inp" and line.layer == "Via1"]
    assert [line.count for line in bases] == [2]
    assert bases[0].size == 1
    assert bases[0].rest == pytest.approx(0.016 / 2)


def test_tie_distances(drawing):
    analysis = density.analyse(drawing)
    units = sorted((device for device in analysis.drawing.devices if device.kind == "hbt"),
                   key=lambda device: device.origin[0])
    assert [unit.tie_um for unit in units] == pytest.approx([TIE_X - 1.0, TIE_X - 11.0])
    assert analysis.drawing.tie_nets == [["gnd"]]


def test_record_fails_on_a_far_unit(drawing, run, tmp_path):
    record = tmp_path / "record.txt"
    status = density.main([str(drawing), str(run), "--out", str(record)])
    text = record.read_text()
    assert status == 1
    assert "worst: CE p at (0.00, 0.00), 25.00 um" in text
    assert "1 of 2 HBTs farther than 20 um from a tie" in text
    assert text.splitlines()[-1].startswith("verdict: FAIL")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_greatest_magnitude_over_corners(run):
    figures = density.read_runs([run])
    assert figures.values["ice_rest_ma"] == pytest.approx(3.2)
    assert figures.values["ibcb_drive_ma"] == pytest.approx(0.06)


def test_log_figures_count(run):
    log = run / "spec" / "compress" / "fast_cold" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("ice_rest_ma = 4.5\nice_drive_ma          =  5.0e+00\n")
    figures = density.read_runs([run])
    assert figures.values["ice_rest_ma"] == pytest.approx(4.5)
    assert figures.values["ice_drive_ma"] == pytest.approx(5.0)


def test_missing_figure_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("icb_drive_ma")))
    with pytest.raises(density.DensityError, match="icb_drive_ma"):
        density.read_runs([run])


def test_missing_values_file_fails(run):
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(density.DensityError, match="values.csv: no such file"):
        density.read_runs([run])


def test_garbled_values_fail(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("ice_drive_ma,tt,4.0", "ice_drive_ma,tt,4.0x"))
    with pytest.raises(density.DensityError, match="'4.0x' is not a number"):
        density.read_runs([run])


def test_garbled_log_fails(run):
    log = run / "spec" / "compress" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("icb_rest_ma = nan\n")
    with pytest.raises(density.DensityError, match="not a finite number"):
        density.read_runs([run])


# ------------------------------------------------------------------------------
# Drawings that cannot pass
# ------------------------------------------------------------------------------

def test_no_hbt_fails(tmp_path, run):
    path = draw(tmp_path / "empty.gds", units=False)
    with pytest.raises(density.DensityError, match="no npn13G2 device"):
        density.analyse(path)
    record = tmp_path / "record.txt"
    assert density.main([str(path), str(run), "--out", str(record)]) == 1
    assert "verdict: FAIL" in record.read_text()


def test_missing_drawing_fails(tmp_path, run):
    with pytest.raises(density.DensityError, match="no such file"):
        density.analyse(tmp_path / "absent.gds")


def test_mirror_reference_stays_at_rest_under_drive(run):
    figures = density.read_runs([run])
    currents = density.Currents(figures, {("CE", "p"): 2, ("CE", "n"): 2})
    rest = figures.values["ice_rest_ma"] / 2

    # the reference follows ibo, not the drive, unless the helper's bound is larger
    expected = max(rest, 2 * figures.values["ibce_drive_ma"] + density.PULL_DOWN_MA)
    assert currents.of(("mirror", "C", "-"), "drive") == pytest.approx(expected)
    assert currents.of(("pin", "ib", "-"), "drive") == pytest.approx(rest)
    assert currents.of(("pin", "ib", "-"), "drive") < figures.values["ice_drive_ma"] / 2


# ------------------------------------------------------------------------------
# Each corner on its own
# ------------------------------------------------------------------------------

def scaled(figures, factor):
    values = {name: factor * value for name, value in figures.values.items()}
    return density.Figures(values, {("run", "tt"): values}, ["run"])


def test_solve_forgets_the_previous_currents(drawing, run):
    analysis = density.analyse(drawing)
    figures = density.read_runs([run])
    via = element(analysis, "Via1", cuts=2)
    for first, second in ((2.0, 1.0), (1.0, 2.0)):
        density.solve(analysis, density.Currents(scaled(figures, first), analysis.units))
        density.solve(analysis, density.Currents(scaled(figures, second), analysis.units))
        assert via.current["drive"] == pytest.approx(second * 4.0 / 2)


def test_each_corner_has_its_own_margin(drawing, run):
    log = run / "spec" / "vcbhold" / "fast_cold" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{name} = {2 * value}\n" for name, value in
                           (("ice_rest_ma", 3.0), ("ice_drive_ma", 4.0), ("icb_rest_ma", 3.1),
                            ("icb_drive_ma", 4.2), ("ibce_rest_ma", 0.01),
                            ("ibce_drive_ma", 0.08), ("ibcb_rest_ma", 0.01),
                            ("ibcb_drive_ma", -0.05))))
    analysis = density.analyse(drawing)
    corners = {corner.name: corner for corner in
               density.by_corner(analysis, density.read_runs([run]))}
    assert set(corners) == {"tt", "slow_hot", "vcbhold fast_cold"}
    assert corners["tt"].drive_ma == pytest.approx(4.0)
    assert corners["slow_hot"].drive_ma == pytest.approx(3.8)
    assert corners["vcbhold fast_cold"].drive_ma == pytest.approx(8.0)

    # the same path at twice the currents carries twice as much
    tt, hot = corners["tt"].least, corners["vcbhold fast_cold"].least
    assert (hot.net, hot.layer, hot.size) == (tt.net, tt.layer, tt.size)
    assert hot.worst == pytest.approx(2 * tt.worst)
    assert corners["vcbhold fast_cold"].over >= corners["tt"].over


def test_corner_missing_a_figure_fails(drawing, run):
    log = run / "spec" / "vcbhold" / "fast_cold" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("ice_rest_ma = 3.0\n")
    analysis = density.analyse(drawing)
    with pytest.raises(density.DensityError, match="vcbhold fast_cold: no ice_drive_ma"):
        density.by_corner(analysis, density.read_runs([run]))
