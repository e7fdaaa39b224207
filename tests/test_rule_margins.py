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
