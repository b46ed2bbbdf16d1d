# =============================================================================
# test_latchup.py : tie reach of N+ active on small layouts
# =============================================================================

import importlib.util

import klayout.db as db
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("latchup", ROOT / "layout" / "latchup.py")
latchup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latchup)

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def write_layout(path, boxes):
    """boxes: (layer, x0, y0, x1, y1) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("strip")
    for layer, x0, y0, x1, y1 in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return path


def tie(x):
    return [(ACTIV, x, 0.0, x + 1.0, 0.5), (PSD, x - 0.1, -0.1, x + 1.1, 0.6)]


def far_area(path):
    _, _, far, dbu = latchup.measure(path)
    return far.area() * dbu ** 2


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_run_tied_at_both_ends(tmp_path):
    # 46 um strip, ties 0.5 um off each end: 19.5 to 26.5 um is out of reach
    path = write_layout(tmp_path / "ends.gds", [(ACTIV, 0.0, 0.0, 46.0, 0.5)] + tie(-1.5) + tie(46.5))
    assert far_area(path) == pytest.approx(7.0 * 0.5, abs=0.01)


def test_unequal_ends_in_both_orders(tmp_path):
    # a 30 um strip with one tie: its far end (10.5 um of it) is out of reach,
    # whichever side the tie stands on
    left = write_layout(tmp_path / "left.gds", [(ACTIV, 0.0, 0.0, 30.0, 0.5)] + tie(-1.5))
    right = write_layout(tmp_path / "right.gds", [(ACTIV, 0.0, 0.0, 30.0, 0.5)] + tie(30.5))
    assert far_area(left) == pytest.approx(10.5 * 0.5, abs=0.01)
    assert far_area(right) == pytest.approx(10.5 * 0.5, abs=0.01)


def test_middle_tie_reaches_all(tmp_path):
    boxes = [(ACTIV, 0.0, 0.0, 22.0, 0.5), (ACTIV, 24.0, 0.0, 46.0, 0.5)] + tie(-1.5) + tie(22.5) + tie(46.5)
    assert far_area(write_layout(tmp_path / "middle.gds", boxes)) == 0


def test_well_and_implant_excluded(tmp_path):
    # the same strip in NWell, or as P+ active, is no N+ in the p-well; both
    # stand more than 20 um from the tied strip, so only its own middle counts
    boxes = [(ACTIV, 0.0, 0.0, 46.0, 0.5), (ACTIV, 0.0, 50.0, 46.0, 50.5), (PSD, -0.1, 49.9, 46.1, 50.6),
             (ACTIV, 0.0, 100.0, 46.0, 100.5), (NWELL, -1.0, 99.0, 47.0, 101.5)] + tie(-1.5) + tie(46.5)
    assert far_area(write_layout(tmp_path / "kinds.gds", boxes)) == pytest.approx(3.5, abs=0.01)


def test_prints_each_cell(tmp_path, capsys):
    one = write_layout(tmp_path / "one.gds", [(ACTIV, 0.0, 0.0, 46.0, 0.5)] + tie(-1.5) + tie(46.5))
    two = write_layout(tmp_path / "two.gds", [(ACTIV, 0.0, 0.0, 10.0, 0.5)] + tie(-1.5))
    assert latchup.main([str(one), str(two)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "case one"
    assert "nplus_far_um2 = 3.5000" in lines
    assert lines[-1] == "nplus_far_um2 = 0.0000"


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
def test_missing_layout(tmp_path):
    with pytest.raises(latchup.LatchupError, match="no such layout"):
        latchup.measure(tmp_path / "none.gds")
    assert latchup.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(latchup.LatchupError):
        latchup.measure(path)


def test_no_n_active(tmp_path):
    # a layout on other layers measures nothing, which must not read as zero
    path = write_layout(tmp_path / "empty.gds", [((8, 0), 0.0, 0.0, 5.0, 5.0)])
    with pytest.raises(latchup.LatchupError, match="no N\\+ active"):
        latchup.measure(path)


def test_one_failure_prints_no_figure(tmp_path, capsys):
    good = write_layout(tmp_path / "good.gds", [(ACTIV, 0.0, 0.0, 10.0, 0.5)] + tie(-1.5))
    assert latchup.main([str(good), str(tmp_path / "none.gds")]) == 1
    assert capsys.readouterr().out == ""
