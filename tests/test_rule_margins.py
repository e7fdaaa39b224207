import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "rule_margins.py"
specification = importlib.util.spec_from_file_location("rule_margins", SCRIPT)
rule_margins = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rule_margins)

ACTIV, PSD, NWELL, PWELL_BLOCK, NSD_BLOCK = (1, 0), (14, 0), (31, 0), (46, 21), (7, 21)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def write(tmp_path, boxes, name="core.gds"):
    """A one-cell GDS from (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    path = tmp_path / name
    layout.write(str(path))
    return path


def transistor_and_tie(tie_x, tie_y=0.0):
    """A 1 um square of N+ Activ at the origin and a 1 um substrate tie at (tie_x, tie_y)."""
    return [(ACTIV, 0, 0, 1, 1), (ACTIV, tie_x, tie_y, tie_x + 1, tie_y + 1), (PSD, tie_x - 0.1, tie_y - 0.1,
                                                                                tie_x + 1.1, tie_y + 1.1)]


# A wide Metal2 line, 0.5 um by 20 um, keeps the wide-metal part of the file measurable.
WIDE_LINE = [(METAL2, 0, 100, 0.5, 120), (METAL2, 0.8, 100, 1.0, 110)]


def figures(tmp_path, boxes):
    return rule_margins.measure(write(tmp_path, boxes), table_path=rule_margins.LAYER_TABLE)


# LU.b

@pytest.mark.parametrize("tie_x, margin", [(19.0, 1.0), (21.0, -1.0)])
def test_tie_on_both_sides_of_the_limit(tmp_path, tie_x, margin):
    assert figures(tmp_path, transistor_and_tie(tie_x) + WIDE_LINE)["lu_b_margin_um"] == pytest.approx(margin, abs=0.005)


def test_diagonal_distance_is_euclidean(tmp_path):
    # The far corner of the N+ square is 16 um across and 16 um up from the tie's corner.
    found = figures(tmp_path, transistor_and_tie(16.0, 16.0) + WIDE_LINE)
    assert found["lu_b_margin_um"] == pytest.approx(20 - 16 * 2 ** 0.5, abs=0.005)


def test_nearest_of_two_ties(tmp_path):
    boxes = transistor_and_tie(30.0) + transistor_and_tie(-12.0)[1:] + WIDE_LINE
    # The right side of the square is 12 um from the left tie and 29 um from the right one.
    assert figures(tmp_path, boxes)["lu_b_margin_um"] == pytest.approx(20 - 12, abs=0.005)


def test_activ_in_nwell_or_under_blocks_is_not_nplus(tmp_path):
    far = [(ACTIV, 60, 0, 61, 1), (NWELL, 59, -1, 62, 2), (ACTIV, 0, 60, 1, 61), (NSD_BLOCK, -0.5, 59.5, 1.5, 61.5),
           (ACTIV, 60, 60, 61, 61), (PWELL_BLOCK, 59, 59, 62, 62)]
    assert figures(tmp_path, transistor_and_tie(19.0) + far + WIDE_LINE)["lu_b_margin_um"] == pytest.approx(1, abs=0.005)


def test_tie_inside_nwell_does_not_count(tmp_path):
    boxes = transistor_and_tie(30.0) + transistor_and_tie(5.0)[1:] + [(NWELL, 4, -1, 7, 2)] + WIDE_LINE
    assert figures(tmp_path, boxes)["lu_b_margin_um"] == pytest.approx(20 - 30, abs=0.005)


def test_no_tie(tmp_path):
    with pytest.raises(rule_margins.RuleError, match="no substrate tie"):
        figures(tmp_path, [(ACTIV, 0, 0, 1, 1)] + WIDE_LINE)


# wide-metal spacing

@pytest.mark.parametrize("space, margin", [(0.23, -0.01), (0.25, 0.01)])
def test_wide_metal2_neighbour(tmp_path, space, margin):
    boxes = transistor_and_tie(5.0) + [(METAL2, 0, 0, 0.5, 20), (METAL2, 0.5 + space, 0, 0.7 + space, 5)]
    found = figures(tmp_path, boxes)
    assert found["metal2_wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert found["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("space, margin", [(0.23, -0.01), (0.25, 0.01)])
def test_two_wide_lines_side_by_side(tmp_path, space, margin):
    boxes = transistor_and_tie(5.0) + [(METAL2, 0, 0, 4.3, 4.3), (METAL2, 4.3 + space, -0.3, 4.7 + space, 4.6)]
    assert figures(tmp_path, boxes)["metal2_wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)


@pytest.mark.parametrize("run, applies", [(0.9, False), (1.1, True)])
def test_parallel_run_on_both_sides_of_the_limit(tmp_path, run, applies):
    boxes = transistor_and_tie(5.0) + [(METAL2, 0, 0, 0.5, 20), (METAL2, 0.73, 0, 0.93, run)] + \
        [(METAL1, 0, 0, 0.4, 20), (METAL1, 0.7, 0, 0.9, 5)]
    found = figures(tmp_path, boxes)
    assert ("metal2_wide_space_margin_um" in found) == applies
    if applies:
        assert found["metal2_wide_space_margin_um"] == pytest.approx(-0.01, abs=1e-6)
    assert found["metal1_wide_space_margin_um"] == pytest.approx(0.3 - 0.22, abs=1e-6)


def test_line_at_the_width_limit_is_not_wide(tmp_path):
    boxes = transistor_and_tie(5.0) + [(METAL2, 0, 0, 0.39, 20), (METAL2, 0.6, 0, 0.8, 5)] + WIDE_LINE
    found = figures(tmp_path, boxes)
    assert found["metal2_wide_space_margin_um"] == pytest.approx(0.3 - 0.24, abs=1e-6)


def test_ten_micron_line_needs_more_space(tmp_path):
    boxes = transistor_and_tie(5.0) + [(METAL2, 0, 0, 12, 20), (METAL2, 12.5, 0, 13, 15)]
    assert figures(tmp_path, boxes)["metal2_wide_space_margin_um"] == pytest.approx(0.5 - 0.6, abs=1e-6)


@pytest.mark.parametrize("space, margin", [(4.9, -0.1), (5.1, 0.1)])
def test_topmetal2_pair(tmp_path, space, margin):
    boxes = transistor_and_tie(5.0) + [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 6 + space, 0, 9 + space, 60)]
    found = figures(tmp_path, boxes)
    assert found["topmetal2_wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert found["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)


def test_worst_layer_sets_the_overall_margin(tmp_path):
    boxes = transistor_and_tie(5.0) + [(METAL2, 0, 0, 0.5, 20), (METAL2, 0.75, 0, 0.95, 5),
                                       (METAL1, 0, 0, 0.4, 20), (METAL1, 0.61, 0, 0.9, 5)]
    found = figures(tmp_path, boxes)
    assert found["metal2_wide_space_margin_um"] == pytest.approx(0.01, abs=1e-6)
    assert found["metal1_wide_space_margin_um"] == pytest.approx(-0.01, abs=1e-6)
    assert found["wide_space_margin_um"] == pytest.approx(-0.01, abs=1e-6)


# files and layers

def run(argv, capsys):
    code = rule_margins.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


def test_command_prints_figures(tmp_path, capsys):
    code, out, err = run([str(write(tmp_path, transistor_and_tie(19.0) + WIDE_LINE))], capsys)
    assert code == 0, err
    assert "lu_b_margin_um = 1.00" in out and "metal2_wide_space_margin_um = 0.0600" in out


def test_missing_file(tmp_path, capsys):
    code, out, err = run([str(tmp_path / "none.gds")], capsys)
    assert code != 0 and out == "" and "no layout file" in err


def test_unreadable_file(tmp_path, capsys):
    path = tmp_path / "core.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    code, out, err = run([str(path)], capsys)
    assert code != 0 and out == "" and "can't read" in err


def test_layer_table_without_a_layer(tmp_path, capsys):
    table = tmp_path / "layers.lyp"
    table.write_text(rule_margins.LAYER_TABLE.read_text().replace("<name>pSD.drawing</name>", "<name>pSD</name>"))
    code, out, err = run([str(write(tmp_path, transistor_and_tie(19.0) + WIDE_LINE)), "--layers", str(table)], capsys)
    assert code != 0 and out == "" and "has no pSD.drawing" in err


def test_missing_layer_table(tmp_path, capsys):
    code, out, err = run([str(write(tmp_path, transistor_and_tie(19.0) + WIDE_LINE)), "--layers",
                          str(tmp_path / "nokit.lyp")], capsys)
    assert code != 0 and out == "" and "can't read the layer table" in err


def test_layout_without_device_layers(tmp_path, capsys):
    code, out, err = run([str(write(tmp_path, WIDE_LINE))], capsys)
    assert code != 0 and out == "" and "no N+ Activ" in err


def test_layout_without_wide_lines(tmp_path, capsys):
    code, out, err = run([str(write(tmp_path, transistor_and_tie(19.0)))], capsys)
    assert code != 0 and out == "" and "no wide line" in err


# electromigration

ACTIV_EM, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}
VIA1 = (19, 0)


def em_layout(boxes, labels=(), devices=()):
    """A layout from (layer, x1, y1, x2, y2) in um, (text, metal, x, y) labels and devices given as
    (instance name, [(layer, x1, y1, x2, y2)]), each a cell of its own placed with Magic's name property."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    for text, metal, x, y in labels:
        top.shapes(layout.layer(*TEXT[metal])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    for name, shapes in devices:
        device = layout.create_cell(f"device_{name}")
        for layer, *corners in shapes:
            device.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
        instance = top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        instance.set_property(61, name)
    return layout, top


def em(boxes, nets, labels=(), devices=()):
    layout, top = em_layout(boxes, labels, devices)
    table = rule_margins.layer_table()
    return rule_margins.em_margins(layout, top, nets, table)


def net(name, terminals, pin=None):
    return rule_margins.NetCurrents(name, terminals, pin, run="test", corner="none")


def line(width, metal="Metal2", length=20.0):
    """A straight line with a terminal label at its left end and the pin at its right end."""
    labels = [("in", metal, 0.1, width / 2), ("out", metal, length - 0.1, width / 2)]
    return [(METAL[metal], 0, 0, length, width)], labels


@pytest.mark.parametrize("width, current, margin",
                         [(0.3, 0.5, 0.1), (0.3, 0.7, -0.1), (1.0, 1.9, 0.1), (1.0, 2.1, -0.1)])
def test_line_on_both_sides_of_the_limit(width, current, margin):
    # Metal2 carries 0.6 mA up to 0.3 um and 2 mA/um wider
    boxes, labels = line(width)
    found = em(boxes, [net("a", {"in": current}, pin="out")], labels)
    assert found["em_metal2_margin_ma"] == pytest.approx(margin, abs=1e-6)
    assert found["em_margin_ma"] == pytest.approx(margin, abs=1e-6)
    assert "Metal2" in found["em_margin_ma"].note


def test_metal1_line_limits():
    # Metal1 carries 0.36 mA up to 0.36 um and 1 mA/um wider
    for width, current, margin in [(0.36, 0.3, 0.06), (0.5, 0.6, -0.1)]:
        boxes, labels = line(width, "Metal1")
        assert em(boxes, [net("a", {"in": current}, pin="out")], labels)["em_metal1_margin_ma"] == \
            pytest.approx(margin, abs=1e-6)


def via_stack(cuts):
    """A Metal1 line from the terminal to a stack of cuts in a row, and a Metal2 line on to the pin."""
    boxes = [(METAL["Metal1"], 0, 0, 10, 1.0), (METAL["Metal2"], 9, 0, 20, 1.0)]
    boxes += [(VIA1, 9.2 + 0.41 * k, 0.405, 9.39 + 0.41 * k, 0.595) for k in range(cuts)]
    return boxes, [("in", "Metal1", 0.1, 0.5), ("out", "Metal2", 19.9, 0.5)]


@pytest.mark.parametrize("cuts, margin", [(1, -0.1), (2, 0.3)])
def test_via_stack_with_too_few_cuts(cuts, margin):
    boxes, labels = via_stack(cuts)
    found = em(boxes, [net("a", {"in": 0.5}, pin="out")], labels)
    assert found["em_via1_margin_ma"] == pytest.approx(margin, abs=1e-6)
    assert f"{cuts} Via1 cut" in found["em_via1_margin_ma"].note


def test_two_terminals_add_in_the_trunk():
    # two 0.3 um branches join a 0.3 um trunk to the pin: the trunk carries both
    boxes = [(METAL["Metal2"], 0, 0, 10, 0.3), (METAL["Metal2"], 0, 5, 10, 5.3), (METAL["Metal2"], 9.7, 0, 10, 12)]
    labels = [("a", "Metal2", 0.1, 0.15), ("b", "Metal2", 0.1, 5.15), ("out", "Metal2", 9.85, 11.9)]
    found = em(boxes, [net("n", {"a": 0.2, "b": 0.35}, pin="out")], labels)
    assert found["em_metal2_margin_ma"] == pytest.approx(0.6 - 0.55, abs=1e-6)
    assert "9.85, " in found["em_metal2_margin_ma"].note


def test_currents_balance_on_a_net_without_pin():
    # current in at one end leaves at two places, the way the tail's does
    boxes = [(METAL["Metal2"], 0, 0, 20, 0.3)]
    labels = [("a", "Metal2", 0.1, 0.15), ("b", "Metal2", 10, 0.15), ("c", "Metal2", 19.9, 0.15)]
    found = em(boxes, [net("n", {"a": 0.5, "b": -0.2, "c": -0.3})], labels)
    assert found["em_metal2_margin_ma"] == pytest.approx(0.1, abs=1e-6)


def test_loop_divides_the_current():
    # two equal lines in parallel between two bars each carry half
    boxes = [(METAL["Metal2"], 0, 0, 2, 10), (METAL["Metal2"], 2, 0, 12, 0.3), (METAL["Metal2"], 2, 9.7, 12, 10),
             (METAL["Metal2"], 12, 0, 14, 10)]
    labels = [("in", "Metal2", 1, 5), ("out", "Metal2", 13, 5)]
    found = em(boxes, [net("n", {"in": 1.0}, pin="out")], labels)
    assert found["em_metal2_margin_ma"] == pytest.approx(0.6 - 0.5, abs=1e-3)
    assert "loops" in found["em_margin_ma"].note


def transistor(left_contacts, right_contacts):
    """Two fingers of 2 um: edge strips (drain d, joined over the top) with the contacts given and the middle
    strip (source s, out at the bottom) with two; each edge strip is beside one channel, the middle beside two."""
    shapes = [(ACTIV_EM, 0, 0, 2.0, 2.0), (GATPOLY, 0.6, -0.3, 0.8, 2.3), (GATPOLY, 1.2, -0.3, 1.4, 2.3)]
    for x, count in [(0.3, left_contacts), (1.0, 2), (1.7, right_contacts)]:
        shapes += [(CONT, x - 0.08, 0.2 + 0.4 * k, x + 0.08, 0.36 + 0.4 * k) for k in range(count)]
    boxes = [(METAL["Metal1"], 0.2, 0.1, 0.4, 3.0), (METAL["Metal1"], 1.6, 0.1, 1.8, 3.0),
             (METAL["Metal1"], 0.2, 2.6, 1.8, 3.0), (METAL["Metal1"], 0.9, -1.0, 1.1, 1.9),
             (METAL["Metal1"], 0.0, -1.0, 2.0, -0.6)]
    labels = [("d", "Metal1", 1.0, 2.8), ("s", "Metal1", 1.0, -0.8)]
    return boxes, labels, [("m1", shapes)]


def test_strips_share_a_transistors_current_by_their_channels():
    # 0.4 mA: each edge strip takes 0.2 mA whatever its contacts, so the single contact on the left carries
    # 0.2 mA; the middle strip's two contacts carry 0.2 mA each
    boxes, labels, devices = transistor(1, 3)
    found = em(boxes, [net("d", {"m1": -0.4}, pin="d"), net("s", {"m1": 0.4}, pin="s")], labels, devices)
    assert found["em_cont_margin_ma"] == pytest.approx(0.3 - 0.2, abs=1e-6)
    drain = em(boxes, [net("d", {"m1": -0.4}, pin="d")], labels, devices)
    assert drain["em_cont_margin_ma"] == pytest.approx(0.3 - 0.2, abs=1e-6)
    assert "0.30, " in drain["em_cont_margin_ma"].note


def test_net_found_from_its_devices_alone():
    # no pin: the net is the one that both the transistor and the label touch
    boxes, labels, devices = transistor(2, 2)
    found = em(boxes, [net("s", {"m1": 0.4, "s": -0.4})], labels, devices)
    assert found["em_cont_margin_ma"] == pytest.approx(0.3 - 0.2, abs=1e-6)


def test_missing_pin_label():
    boxes, labels = line(0.3)
    with pytest.raises(rule_margins.RuleError, match="has no label nowhere"):
        em(boxes, [net("a", {"in": 0.1}, pin="nowhere")], labels)


def test_missing_terminal():
    boxes, labels = line(0.3)
    with pytest.raises(rule_margins.RuleError, match="no device or label m9"):
        em(boxes, [net("a", {"m9": 0.1}, pin="out")], labels)


def test_current_for_a_net_that_is_not_in_the_layout():
    # the two labels lie on lines that nothing joins, so no net of the layout has both
    boxes = [(METAL["Metal2"], 0, 0, 5, 0.3), (METAL["Metal2"], 0, 2, 5, 2.3)]
    labels = [("a", "Metal2", 1, 0.15), ("b", "Metal2", 1, 2.15), ("out", "Metal2", 4, 0.15)]
    with pytest.raises(rule_margins.RuleError, match="no net of core joins a, b"):
        em(boxes, [net("n", {"a": 0.1, "b": -0.1})], labels)
    with pytest.raises(rule_margins.RuleError, match="b has no contact on the net of the pin out"):
        em(boxes, [net("n", {"a": 0.1, "b": 0.1}, pin="out")], labels)


def test_transistor_off_the_net():
    boxes, labels, devices = transistor(2, 2)
    boxes.append((METAL["Metal2"], 5, 5, 8, 5.3))
    labels.append(("far", "Metal2", 6, 5.15))
    with pytest.raises(rule_margins.RuleError, match="m1 has no contact on the net of the pin far"):
        em(boxes, [net("x", {"m1": 0.4}, pin="far")], labels, devices)


def test_unbalanced_net_without_pin():
    boxes, labels = line(0.3)
    with pytest.raises(rule_margins.RuleError, match="add to 0.1 mA and the net has no pin"):
        em(boxes, [net("a", {"in": 0.3, "out": -0.2})], labels)


CURRENTS = """
[core]
run = "a bench"
corner = "typical"
[core.nets.a]
pin = "out"
terminals = {{ in = {current} }}
"""


def write_em(tmp_path, current, width=0.3):
    boxes, labels = line(width)
    layout, _ = em_layout(transistor_and_tie(19.0) + WIDE_LINE + boxes, labels)
    path = tmp_path / "core.gds"
    layout.write(str(path))
    currents = tmp_path / "currents.toml"
    currents.write_text(CURRENTS.format(current=current))
    return path, currents


def test_command_prints_em_margins(tmp_path, capsys):
    path, currents = write_em(tmp_path, 0.7)
    code, out, err = run([str(path), "--currents", str(currents)], capsys)
    assert code == 0, err
    lines = dict(line.split(" = ", 1) for line in out.splitlines())
    assert lines["em_metal2_margin_ma"].split()[0] == "-0.1000"
    # the Makefile reads the third field of each line
    assert [line.split()[2] for line in out.splitlines() if line.startswith("em_margin_ma")] == ["-0.1000"]
    assert "a bench, typical" in lines["em_margin_ma"]


def test_command_without_the_cell_in_the_currents(tmp_path, capsys):
    path, currents = write_em(tmp_path, 0.1)
    currents.write_text(CURRENTS.replace("[core", "[other").format(current=0.1))
    code, out, err = run([str(path), "--currents", str(currents)], capsys)
    assert code == 0 and "em_" not in out and "no nets of core" in err


HEAD = "[core]\nrun = 'x'\ncorner = 'y'\n"


@pytest.mark.parametrize("text, message", [
    (HEAD, "has no nets"),
    ("[core.nets.a]\npin = 'out'\nterminals = { in = 0.1 }\n", "no run or corner"),
    (HEAD + "[core.nets.a]\npin = 'out'\nterminals = { in = 'much' }\n", "no number"),
    (HEAD + "[core.nets.a]\npins = 'out'\nterminals = { in = 0.1 }\n", "unknown key pins"),
    ("[core\n", "can't read the currents"),
])
def test_bad_currents(tmp_path, capsys, text, message):
    path, currents = write_em(tmp_path, 0.1)
    currents.write_text(text)
    code, out, err = run([str(path), "--currents", str(currents)], capsys)
    assert code != 0 and out == "" and message in err


def test_missing_currents(tmp_path, capsys):
    path, currents = write_em(tmp_path, 0.1)
    code, out, err = run([str(path), "--currents", str(tmp_path / "none.toml")], capsys)
    assert code != 0 and out == "" and "can't read the currents" in err


FEED = HEAD + """[core.feed]
current_ma = {current}
pins = "gp,gn"
layers = "TopMetal2"
tap = "MIM.drawing"
"""


def write_feed(tmp_path, current):
    """gp on a 100 um by 4 um TopMetal2 bar to a MIM tap at its end, gn on a bar at right angles far away."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    table = rule_margins.layer_table()
    boxes = transistor_and_tie(19.0) + WIDE_LINE
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    for name, *corners in [("TopMetal2.drawing", 0, 200, 100, 204), ("MIM.drawing", 99.5, 200, 100, 204),
                           ("TopMetal2.drawing", 300, 200, 304, 250), ("MIM.drawing", 300, 249.5, 304, 250),
                           ("TopMetal2.pin", 0, 200, 0.5, 204), ("TopMetal2.pin", 300, 200, 304, 200.5)]:
        cell.shapes(layout.layer(*table[name])).insert(db.DBox(*corners))
    for text, x, y in [("gp", 0.25, 202), ("gn", 302, 200.25)]:
        cell.shapes(layout.layer(*table["TopMetal2.text"])).insert(db.DText(text, x, y))
    path = tmp_path / "core.gds"
    layout.write(str(path))
    currents = tmp_path / "currents.toml"
    currents.write_text(FEED.format(current=current))
    return path, currents


@pytest.mark.parametrize("current, margin", [("40", "12.0000"), ("80", "-8.0000")])
def test_feed_em_margins(tmp_path, capsys, current, margin):
    # TopMetal2 takes 16 mA/um; the bar's most loaded 2 um strip carries half the current
    path, currents = write_feed(tmp_path, current)
    code, out, err = run([str(path), "--currents", str(currents)], capsys)
    assert code == 0, err
    lines = dict(line.split(" = ", 1) for line in out.splitlines())
    assert lines["em_topmetal2_margin_ma"].split()[0] == margin
    assert lines["em_margin_ma"].split()[0] == margin and "alternating" in lines["em_margin_ma"]


@pytest.mark.parametrize("text, message", [
    (HEAD + "[core.feed]\npins = 'gp,gn'\nlayers = 'TopMetal2'\ntap = 'MIM.drawing'\n", "needs current_ma"),
    (FEED.format(current="-1"), "no positive number"),
    (FEED.format(current="40").replace("run = 'x'\n", ""), "no run or corner"),
])
def test_bad_feed(tmp_path, capsys, text, message):
    path, currents = write_feed(tmp_path, 40)
    currents.write_text(text)
    code, out, err = run([str(path), "--currents", str(currents)], capsys)
    assert code != 0 and out == "" and message in err
