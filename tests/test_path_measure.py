"""Path parts read back from small layouts of known answer."""

import math
import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import path_measure as pm  # noqa: E402

# mOhm per square of Metal2 and TopMetal2, Ohm per Via1
METAL2_SHEET = 0.103
TOPMETAL2_SHEET = 0.015
VIA1_OHM = 20.0


def write_gds(folder, boxes, labels=(("A", "Metal2", 1, 5),), polygons=()):
    """boxes: (layer, datatype, x1, y1, x2, y2) in um; labels: (text, metal, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cell")
    for name, datatype, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(pm.LAYERS[name][0], datatype)).insert(db.DBox(x1, y1, x2, y2))
    for name, points in polygons:
        top.shapes(layout.layer(*pm.LAYERS[name])).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    for text, metal, x, y in labels:
        top.shapes(layout.layer(pm.LAYERS[metal][0], pm.TEXT_DATATYPE)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    path = str(folder / "cell.gds")
    layout.write(path)
    return path


def strap(x1, x2, y1, y2, metal="Metal2"):
    return (metal, 0, x1, y1, x2, y2)


def measure(path, pieces, axis="x", full_at="low", pickup=False):
    drawn = pm.Drawn(path)
    return drawn.run(drawn.net("A"), pieces, axis, full_at, pickup)


WINDOW = db.DBox(0, -20, 100, 30)


def test_straight_strap(tmp_path):
    path = write_gds(tmp_path, [strap(0, 100, 0, 10)])
    part = measure(path, [("Metal2", WINDOW)])
    assert part.ohm == pytest.approx(METAL2_SHEET * 100 / 10)
    assert part.tc1_ppm == pytest.approx(3500)


def test_even_pickup_halves_the_drop(tmp_path):
    path = write_gds(tmp_path, [strap(0, 100, 0, 10)])
    assert measure(path, [("Metal2", WINDOW)], pickup=True).ohm == pytest.approx(METAL2_SHEET * 100 / 10 / 2)


def test_narrowed_strap_raises_its_figure(tmp_path):
    whole = write_gds(tmp_path, [strap(0, 100, 0, 10)])
    before = measure(whole, [("Metal2", WINDOW)]).ohm
    (tmp_path / "cell.gds").unlink()
    # 20 um of it at half the width
    narrowed = write_gds(tmp_path, [strap(0, 40, 0, 10), strap(40, 60, 0, 5), strap(60, 100, 0, 10)])
    after = measure(narrowed, [("Metal2", WINDOW)]).ohm
    assert before == pytest.approx(METAL2_SHEET * 10)
    assert after == pytest.approx(METAL2_SHEET * (80 / 10 + 20 / 5))


@pytest.mark.parametrize("full_at, expected", [("low", 0.75 * 5 + 0.25 * 10), ("high", 0.25 * 5 + 0.75 * 10)])
def test_pickup_weights_from_the_full_end(tmp_path, full_at, expected):
    # 10 um wide over the low half and 5 um over the high half; each half weighs by the current
    # at its middle, 3/4 near the full end and 1/4 at the far end
    path = write_gds(tmp_path, [strap(0, 50, 0, 10), strap(50, 100, 0, 5)])
    part = measure(path, [("Metal2", WINDOW)], full_at=full_at, pickup=True)
    assert part.ohm == pytest.approx(METAL2_SHEET * expected)


def test_tied_metals_share_the_run(tmp_path):
    # Metal3 of the same net, tied by one Via2, beside half of the run
    boxes = [strap(0, 100, 0, 10), strap(50, 100, 0, 10, "Metal3"), ("Via2", 0, 60, 2, 60.19, 2.19)]
    path = write_gds(tmp_path, boxes)
    part = measure(path, [("Metal2", WINDOW), ("Metal3", WINDOW)])
    assert part.ohm == pytest.approx(METAL2_SHEET * (5 + 2.5))


def test_metal_of_another_net_does_not_count(tmp_path):
    path = write_gds(tmp_path, [strap(0, 100, 0, 10), strap(0, 100, 12, 22)])
    assert measure(path, [("Metal2", WINDOW)]).ohm == pytest.approx(METAL2_SHEET * 10)


def test_window_clips_the_run(tmp_path):
    path = write_gds(tmp_path, [strap(-50, 150, 0, 10)])
    assert measure(path, [("Metal2", db.DBox(0, 0, 100, 5))]).ohm == pytest.approx(METAL2_SHEET * 20)


def test_slits_raise_the_sheet(tmp_path):
    # ten 4 um slits in a 40 by 100 um plate: f = 160 / 4000
    boxes = [strap(0, 100, 0, 40, "TopMetal2")]
    boxes += [("TopMetal2", pm.SLIT_DATATYPE, 5 + 10 * k, 18, 9 + 10 * k, 22) for k in range(10)]
    path = write_gds(tmp_path, boxes, labels=(("A", "TopMetal2", 1, 1),))
    part = measure(path, [("TopMetal2", db.DBox(0, 0, 100, 40))])
    holed = 160 / 4000
    assert part.ohm == pytest.approx(TOPMETAL2_SHEET * 100 / 40 * (1 + holed) / (1 - holed))
    assert part.tc1_ppm == pytest.approx(3800)


def test_sloped_edges(tmp_path):
    # a taper from 10 to 20 um over 100 um: the integral of dx / w is 10 ln 2
    path = write_gds(tmp_path, [], polygons=[("Metal2", [(0, 0), (100, 0), (100, 20), (0, 10)])])
    part = measure(path, [("Metal2", WINDOW)])
    assert part.ohm == pytest.approx(METAL2_SHEET * 10 * math.log(2), rel=2e-3)


def test_cut_count(tmp_path):
    boxes = [strap(0, 100, 0, 10), strap(0, 100, 0, 10, "Metal1")]
    boxes += [("Via1", 0, 2 + k, 2, 2.19 + k, 2.19) for k in range(15)]
    path = write_gds(tmp_path, boxes)
    drawn = pm.Drawn(path)
    part, number = drawn.cuts(drawn.net("A"), "Via1", db.DBox(0, 0, 14.1, 10))
    assert number == 12
    assert part.ohm == pytest.approx(VIA1_OHM / 12)
    with pytest.raises(pm.MeasureError):
        drawn.cuts(drawn.net("A"), "Via1", db.DBox(50, 0, 100, 10))


def test_open_run_fails(tmp_path):
    path = write_gds(tmp_path, [strap(0, 40, 0, 10), strap(45, 100, 0, 10)])
    with pytest.raises(pm.MeasureError):
        measure(path, [("Metal2", WINDOW)])


def test_no_metal_on_the_run_fails(tmp_path):
    path = write_gds(tmp_path, [strap(0, 100, 0, 10)])
    with pytest.raises(pm.MeasureError):
        measure(path, [("Metal3", WINDOW)])


def test_pieces_over_different_spans_fail(tmp_path):
    path = write_gds(tmp_path, [strap(0, 100, 0, 10)])
    with pytest.raises(pm.MeasureError):
        measure(path, [("Metal2", WINDOW), ("Metal3", db.DBox(0, 0, 90, 10))])


def test_missing_port_fails(tmp_path):
    path = write_gds(tmp_path, [strap(0, 100, 0, 10)], labels=(("B", "Metal2", 1, 5),))
    with pytest.raises(pm.MeasureError):
        measure(path, [("Metal2", WINDOW)])


def test_port_off_its_metal_fails(tmp_path):
    path = write_gds(tmp_path, [strap(0, 100, 0, 10)], labels=(("A", "Metal2", 1, 50),))
    with pytest.raises(pm.MeasureError):
        measure(path, [("Metal2", WINDOW)])


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(pm.MeasureError):
        pm.Drawn(str(tmp_path / "none.gds"))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    with pytest.raises(pm.MeasureError):
        pm.Drawn(str(garbled))


def test_cuts_between():
    assert pm.cuts_between("Metal3", "TopMetal1") == ["Via3", "Via4", "TopVia1"]
    assert pm.cuts_between("TopMetal1", "Metal3") == ["Via3", "Via4", "TopVia1"]
    assert pm.cuts_between("Metal2", "Metal2") == []


def test_narrowed_spine_of_the_drawn_cell_raises_its_figure(tmp_path):
    """Needs `make layout` first: pad_primary's VDD_P spine, as drawn and with 4 of its 12 um cut away."""
    path = os.path.join(ROOT, "build", "gds", "pad_primary.gds")
    spine_metals = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

    def spine_figure(gds):
        drawn = pm.Drawn(gds)
        net = drawn.net("VDD_P")
        metal, point = drawn.port("VDD_P")
        spine = next(p for p in drawn.shapes(net, metal).each() if p.inside(point.to_itype(drawn.dbu)))
        box = spine.bbox().to_dtype(drawn.dbu)
        return drawn.run(net, [(m, box) for m in spine_metals], "y", "low").ohm, box

    drawn_ohm, box = spine_figure(path)
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(-1, True)
    cut = db.Region(db.DBox(box.right - 4, box.bottom, box.right, box.top).to_itype(layout.dbu))
    for metal in spine_metals:
        index = layout.layer(*pm.LAYERS[metal])
        narrowed = db.Region(top.shapes(index)) - cut
        top.shapes(index).clear()
        top.shapes(index).insert(narrowed)
    narrowed_path = str(tmp_path / "pad_primary.gds")
    layout.write(narrowed_path)
    narrowed_ohm, _ = spine_figure(narrowed_path)
    assert box.width() == pytest.approx(12.0)
    assert narrowed_ohm == pytest.approx(drawn_ohm * 12 / 8, rel=1e-3)
