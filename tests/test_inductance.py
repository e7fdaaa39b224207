import math

import klayout.db as db
import numpy as np
import pytest

from lo6g import inductance
from lo6g.inductance import InductanceError, estimate

TABLE = inductance.layer_table()
TM2_THICKNESS = 3.0
TM2_SHEET = 0.011


def grover_self(length, width, thickness):
    """Grover's partial self inductance of a straight bar in pH, lengths in um."""
    return 0.2 * length * (math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)


def grover_mutual(length, distance):
    """Grover's mutual inductance of two parallel filaments side by side in pH."""
    ratio = distance / length
    return 0.2 * length * (math.asinh(1 / ratio) - math.sqrt(1 + ratio ** 2) + ratio)


def write(tmp_path, boxes, texts=(), name="feed.gds"):
    """A one-cell GDS from (layer name, x1, y1, x2, y2) boxes and (layer name, string, x, y) texts in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("feed")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*TABLE[layer])).insert(db.DBox(*corners))
    for layer, string, x, y in texts:
        cell.shapes(layout.layer(*TABLE[layer])).insert(db.DText(string, x, y))
    path = tmp_path / name
    layout.write(str(path))
    return path


def pin(name, x1, y1, x2, y2, metal="TopMetal2"):
    """The pin shape and label that Magic writes: metal.pin and a text on metal.text."""
    return [(f"{metal}.pin", x1, y1, x2, y2)], [(f"{metal}.text", name, (x1 + x2) / 2, (y1 + y2) / 2)]


def feed(boxes, *pins):
    texts = []
    for shapes, labels in pins:
        boxes, texts = boxes + shapes, texts + labels
    return boxes, texts


def straight_bars():
    """gp: a 100 um by 4 um TopMetal2 bar along x, its pin on the first 0.5 um and a MIM tap under the last 0.5 um.
    gn: a 50 um bar along y far to the side, at right angles, so without mutual inductance to gp."""
    return feed([("TopMetal2.drawing", 0, 0, 100, 4), ("MIM.drawing", 99.5, 0, 100, 4),
                 ("TopMetal2.drawing", 300, 0, 304, 50), ("MIM.drawing", 300, 49.5, 304, 50)],
                pin("gp", 0, 0, 0.5, 4), pin("gn", 300, 0, 304, 0.5))


def run(tmp_path, boxes_texts, **options):
    boxes, texts = boxes_texts
    settings = {"pins": ["gp", "gn"], "metals": ["TopMetal2"], "tap": "MIM.drawing"}
    settings.update(options)
    return estimate(write(tmp_path, boxes, texts), **settings)


# closed forms

def test_bar_self_term_is_grovers():
    # Ruehli's self term of a long bar (the exact integral) against Grover's approximate formula
    box = np.array([[0.0, 1000.0, 0.0, 4.0, 0.0, 3.0]])
    assert inductance.parallel_sum(box, np.ones(1), 0) == pytest.approx(grover_self(1000, 4, 3), rel=1e-3)


def test_cells_add_up_to_the_bar():
    # a 100 x 4 x 3 um bar cut into 2 um cells, two across: near pairs exact, far ones filaments
    xs, ys = np.arange(0, 100, 2.0), np.array([0.0, 2.0])
    box = np.array([[x, x + 2, y, y + 2, 0, 3] for x in xs for y in ys])
    whole = inductance.parallel_sum(np.array([[0.0, 100, 0, 4, 0, 3]]), np.ones(1), 0)
    assert inductance.parallel_sum(box, np.full(len(box), 0.5), 0) == pytest.approx(whole, rel=2e-3)


def test_straight_bar(tmp_path):
    found = run(tmp_path, straight_bars())
    # current ramps in over the pin's 0.5 um and out over the tap's, so each bar is 0.5 um short
    expected = grover_self(99.5, 4, TM2_THICKNESS) + grover_self(49.5, 4, TM2_THICKNESS)
    assert found["loop_inductance_ph"] == pytest.approx(expected, rel=0.01)
    assert found["side_inductance_ph"] == pytest.approx(found["loop_inductance_ph"] / 2)
    assert (found["taps_gp"], found["taps_gn"]) == (1, 1)


def test_straight_bar_resistance(tmp_path):
    found = run(tmp_path, straight_bars())
    # 99 um at the full current and 0.5 um at each end where it ramps, which dissipate a third
    assert found["resistance_gp_ohm"] == pytest.approx(TM2_SHEET * (99 + 2 * 0.5 / 3) / 4, rel=0.005)
    assert found["resistance_gn_ohm"] == pytest.approx(TM2_SHEET * (49 + 2 * 0.5 / 3) / 4, rel=0.005)
    both = found["resistance_gp_ohm"] + found["resistance_gn_ohm"]
    assert found["side_resistance_ohm"] == pytest.approx(both / 2)


def test_hairpin(tmp_path):
    # two 100 um by 4 um bars 20 um apart, centre to centre, fed at the left and joined by a tap pair at the right
    boxes = [("TopMetal2.drawing", 0, 0, 100, 4), ("TopMetal2.drawing", 0, 20, 100, 24),
             ("MIM.drawing", 99.5, 0, 100, 4), ("MIM.drawing", 99.5, 20, 100, 24)]
    found = run(tmp_path, feed(boxes, pin("gp", 0, 0, 0.5, 4), pin("gn", 0, 20, 0.5, 24)))
    expected = 2 * grover_self(99.5, 4, TM2_THICKNESS) - 2 * grover_mutual(99.5, 20)
    assert found["loop_inductance_ph"] == pytest.approx(expected, rel=0.01)


def square_loop(a=220.0, w=4.0):
    """A square TopMetal2 loop, centre line a on a side, cut at the middle of its bottom side (the pins) and of its
    top side (the tap pair), so that gp is the left half and gn the right half."""
    h, m = w / 2, a / 2
    boxes = [("TopMetal2.drawing", -h, -h, m - 0.5, h), ("TopMetal2.drawing", -h, -h, h, a + h),
             ("TopMetal2.drawing", -h, a - h, m - 0.5, a + h),
             ("TopMetal2.drawing", m + 0.5, -h, a + h, h), ("TopMetal2.drawing", a - h, -h, a + h, a + h),
             ("TopMetal2.drawing", m + 0.5, a - h, a + h, a + h),
             ("MIM.drawing", m - 1.5, a - h, m - 0.5, a + h), ("MIM.drawing", m + 0.5, a - h, m + 1.5, a + h)]
    return feed(boxes, pin("gp", m - 1.5, -h, m - 0.5, h), pin("gn", m + 0.5, -h, m + 1.5, h))


def test_square_loop(tmp_path):
    # Grover's square of rectangular-section wire: 2 mu0 a / pi [ln(a / (w + t)) + 0.726 + 0.2235 (w + t) / a],
    # 0.736 nH for a 220 um square of 4 um by 3 um TopMetal2. The two cuts take 1 um each and the current ramps
    # over the 1 um of pins and taps, so about 4 um of the 880 um is missing.
    a, wt = 220.0, 4.0 + TM2_THICKNESS
    closed = 0.8 * a * (math.log(a / wt) + 0.726 + 0.2235 * wt / a)
    assert closed == pytest.approx(736, abs=1)
    found = run(tmp_path, square_loop())
    assert found["loop_inductance_ph"] == pytest.approx(closed * (1 - 4 / 880), rel=0.01)


def bank_like(big_mim=True):
    """Two TopMetal2 buses, gp over and gn under a row of four units. Each unit: a TopMetal1 plate over a MIM on
    either side, joined by a TopVia2 cut to a TopMetal2 stub from its bus. gp has a large MIM too, and a dummy
    plate over a MIM joins neither bus."""
    boxes = [("TopMetal2.drawing", -10, 6, 60, 10), ("TopMetal2.drawing", -10, -10, 60, -6)]
    for k in range(4):
        x = 12.0 * k
        for xm, y1, y2 in ((x, -1, 6), (x + 6, -6, 1)):
            boxes += [("TopMetal1.drawing", xm - 2.15, -2.15, xm + 2.15, 2.15),
                      ("MIM.drawing", xm - 1.55, -1.55, xm + 1.55, 1.55),
                      ("TopVia2.drawing", xm - 0.45, -0.45, xm + 0.45, 0.45),
                      ("TopMetal2.drawing", xm - 1, y1, xm + 1, y2)]
    boxes += [("TopMetal1.drawing", 80, -2.15, 84.3, 2.15), ("MIM.drawing", 80.6, -1.55, 83.7, 1.55)]
    if big_mim:
        boxes += [("TopMetal2.drawing", 60, 6, 70, 16), ("MIM.drawing", 61, 7, 69, 15)]
    return feed(boxes, pin("gp", -10, 6, -6, 10), pin("gn", -10, -10, -6, -6))


def test_bank_like_taps_and_refinement(tmp_path):
    settings = {"metals": ["TopMetal2", "TopMetal1"], "vias": ["TopVia2"], "tap_area_max": 20}
    found = {mesh: run(tmp_path, bank_like(), mesh_um=mesh, **settings) for mesh in (4.0, 2.0, 1.0)}
    assert (found[2.0]["taps_gp"], found[2.0]["taps_gn"], found[2.0]["taps_dropped"]) == (4, 4, 1)
    assert found[1.0]["cells"] > 2 * found[2.0]["cells"] > 4 * found[4.0]["cells"]
    # halving the cells' sides moves the figures by less than 1 % (0.3 % for L), 4 um cells on 4 um buses by 4 %
    for key in ("loop_inductance_ph", "side_resistance_ohm"):
        assert found[2.0][key] == pytest.approx(found[1.0][key], rel=0.01)
        assert found[4.0][key] == pytest.approx(found[1.0][key], rel=0.05)


def test_large_tap_counts_unless_dropped(tmp_path):
    found = run(tmp_path, bank_like(), metals=["TopMetal2", "TopMetal1"], vias=["TopVia2"])
    assert (found["taps_gp"], found["taps_gn"], found["taps_dropped"]) == (5, 4, 0)


def test_via_resistance(tmp_path):
    # gp: 40 um of 0.5 um TopMetal2, one TopVia2 cut (1.1 ohm) into 20 um of TopMetal1 with a tap at its far end.
    # On 0.5 um cells, one across, the cut joins the cells [39, 39.5] on either metal, so TopMetal2 runs from the
    # middle of the pin's cell to 39.25 and TopMetal1 from 39.25 to the middle of the tap's cell.
    boxes = [("TopMetal2.drawing", 0, 0, 40, 0.5), ("TopVia2.drawing", 39.05, 0.05, 39.45, 0.45),
             ("TopMetal1.drawing", 38, 0, 58, 0.5), ("MIM.drawing", 57.5, 0, 58, 0.5),
             ("TopMetal2.drawing", 0, 100, 40, 100.5), ("MIM.drawing", 39.5, 100, 40, 100.5)]
    found = run(tmp_path, feed(boxes, pin("gp", 0, 0, 0.5, 0.5), pin("gn", 0, 100, 0.5, 100.5)),
                metals=["TopMetal2", "TopMetal1"], vias=["TopVia2"], mesh_um=0.5)
    expected = 0.011 * (39.25 - 0.25) / 0.5 + 1.1 + 0.018 * (57.75 - 39.25) / 0.5
    assert found["resistance_gp_ohm"] == pytest.approx(expected, rel=1e-6)
    assert found["resistance_gn_ohm"] == pytest.approx(0.011 * (39.75 - 0.25) / 0.5, rel=1e-6)


def test_label_without_pin_shape(tmp_path):
    # a bare text feeds the cell under it, on 0.5 um cells the one that the pin covered
    boxes, texts = straight_bars()
    boxes = [box for box in boxes if not box[0].endswith(".pin")]
    assert run(tmp_path, (boxes, texts), mesh_um=0.5)["loop_inductance_ph"] == pytest.approx(
        run(tmp_path, straight_bars(), mesh_um=0.5)["loop_inductance_ph"], rel=0.002)


# command line

def test_command_line_and_param(tmp_path, capsys):
    boxes, texts = straight_bars()
    gds = write(tmp_path, boxes, texts)
    param = tmp_path / "out" / "feed.param"
    code = inductance.main([str(gds), "--cell", "feed", "--pins", "gp,gn", "--layers", "TopMetal2.drawing",
                            "--tap", "MIM.drawing", "--param", str(param), "--prefix", "bank_feed"])
    assert code == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(printed["taps_gp"]) == 1 and float(printed["loop_inductance_ph"]) > 0
    lines = param.read_text().splitlines()
    assert lines[0].startswith("* written by python/lo6g/inductance.py from ") and str(gds) in lines[0]
    assert "cell feed" in lines[0]
    side, resistance = float(printed["side_inductance_ph"]), float(printed["side_resistance_ohm"])
    assert lines[-1] == f".param bank_feed_l={side:.4g}p bank_feed_r={resistance:.4g}"


def test_param_needs_prefix(tmp_path, capsys):
    boxes, texts = straight_bars()
    gds = write(tmp_path, boxes, texts)
    assert inductance.main([str(gds), "--pins", "gp,gn", "--layers", "TopMetal2", "--tap", "MIM.drawing",
                            "--param", str(tmp_path / "x.param")]) == 1
    assert capsys.readouterr().err.startswith("error: --param and --prefix")
    assert inductance.main([str(gds), "--pins", "gp,gn", "--layers", "TopMetal2", "--tap", "MIM.drawing",
                            "--param", str(tmp_path / "x.param"), "--prefix", "bank-feed"]) == 1
    assert "is no SPICE parameter name" in capsys.readouterr().err
    assert not (tmp_path / "x.param").exists()


# errors

def test_missing_gds(tmp_path, capsys):
    assert inductance.main([str(tmp_path / "none.gds"), "--pins", "gp,gn", "--layers", "TopMetal2",
                            "--tap", "MIM.drawing"]) == 1
    assert capsys.readouterr().err.startswith("error: no layout file")


def test_missing_cell(tmp_path):
    with pytest.raises(InductanceError, match="has no cell lo_pair"):
        run(tmp_path, straight_bars(), cell="lo_pair")


def test_missing_label(tmp_path):
    with pytest.raises(InductanceError, match="no label gx on TopMetal2"):
        run(tmp_path, straight_bars(), pins=["gp", "gx"])


def test_net_without_taps(tmp_path):
    boxes, texts = straight_bars()
    boxes = [box for box in boxes if box[:2] != ("MIM.drawing", 300)]
    with pytest.raises(InductanceError, match="the net gn has no tap on MIM.drawing"):
        run(tmp_path, (boxes, texts))


def test_tap_on_no_net(tmp_path):
    # gn's tap sits on a bar that a gap parts from gn's pin, so gn does not connect to it
    boxes, texts = straight_bars()
    boxes = [box for box in boxes if box[:2] != ("TopMetal2.drawing", 300)]
    boxes += [("TopMetal2.drawing", 300, 0, 304, 20), ("TopMetal2.drawing", 300, 21, 304, 50)]
    with pytest.raises(InductanceError, match=r"gn has no tap .*\(1 taps are under metal joined to neither pin\)"):
        run(tmp_path, (boxes, texts))


def test_pins_on_one_net(tmp_path):
    boxes, texts = straight_bars()
    with pytest.raises(InductanceError, match="gp and gn are one net"):
        run(tmp_path, (boxes + [("TopMetal2.drawing", 0, 0, 304, 4)], texts))


def test_unknown_layer(tmp_path):
    with pytest.raises(InductanceError, match="unknown layer Metal9"):
        run(tmp_path, straight_bars(), metals=["Metal9"])


def test_layer_without_shapes(tmp_path):
    with pytest.raises(InductanceError, match="feed has no shapes on TopMetal1.drawing"):
        run(tmp_path, straight_bars(), metals=["TopMetal2", "TopMetal1"])


def test_via_between_unchosen_metals(tmp_path):
    with pytest.raises(InductanceError, match="Via2 joins Metal2 and Metal3"):
        run(tmp_path, straight_bars(), vias=["Via2"])


# electromigration at a given current

@pytest.mark.parametrize("current, margin", [(40.0, 16 * 2 - 20.0), (80.0, 16 * 2 - 40.0)])
def test_bar_electromigration(tmp_path, current, margin):
    # the whole current runs along gp's 4 um bar of TopMetal2, 16 mA/um, in two strips of 2 um
    figures = run(tmp_path, straight_bars(), current_ma=current)
    assert figures["em_topmetal2_margin_ma"] == pytest.approx(margin, rel=1e-3)
    assert figures["em_margin_ma"] == pytest.approx(margin, rel=1e-3)


def test_via_electromigration(tmp_path):
    # gp drops through one TopVia2 cut to a TopMetal1 bar; 12 mA through the cut against its 10 mA
    boxes, texts = feed([("TopMetal2.drawing", 0, 0, 50, 4), ("TopVia2.drawing", 48.55, 1.55, 49.45, 2.45),
                         ("TopMetal1.drawing", 47, 0, 97, 4), ("MIM.drawing", 96.5, 0, 97, 4),
                         ("TopMetal2.drawing", 300, 0, 304, 50), ("MIM.drawing", 300, 49.5, 304, 50)],
                        pin("gp", 0, 0, 0.5, 4), pin("gn", 300, 0, 304, 0.5))
    figures = estimate(write(tmp_path, boxes, texts), pins=["gp", "gn"], metals=["TopMetal2", "TopMetal1"],
                       vias=["TopVia2"], tap="MIM.drawing", current_ma=12.0)
    assert figures["em_topvia2_margin_ma"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["em_margin_ma"] == pytest.approx(-2.0, rel=1e-3)
