from pathlib import Path

import pytest

from lo6g import spice
from lo6g.spice import SpiceError, absolute_includes, include_target, logical_lines, top_nodes


def test_file_names_keep_their_case():
    lines = logical_lines('.INCLUDE "/Work/My Clone/Cells.spice"\n.Lib /Kit/Models.lib MOS_TT\nR1 A B 1K\n')
    assert lines == ['.include "/Work/My Clone/Cells.spice"', ".lib /Kit/Models.lib mos_tt", "r1 a b 1k"]
    assert include_target(lines[0]) == "/Work/My Clone/Cells.spice"
    assert include_target(lines[1]) == "/Kit/Models.lib"


def test_nodes_through_an_include_with_capitals(tmp_path):
    folder = tmp_path / "Some Folder"
    folder.mkdir()
    (folder / "Cells.spice").write_text("* cells\nR_Load Out 0 50\n")
    top = tmp_path / "top.spice"
    top.write_text("* top\n.include 'Some Folder/Cells.spice'\nV1 In 0 1\n.control\nlet x = v(in)\n.endc\n")
    assert top_nodes(top) == {"in", "out", "0", "gnd"}


def test_missing_include(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text("* top\n.include Missing.spice\n")
    with pytest.raises(SpiceError, match="Missing.spice"):
        top_nodes(top)


def test_relative_includes_made_absolute(tmp_path):
    text = absolute_includes(".include Sub/A.spice\n  .lib 'Kit Models/m.lib' tt\n.lib tt\n.include /Abs/B.spice\n",
                             tmp_path / "Deck Folder")
    lines = text.split("\n")
    assert lines[0] == f'.include "{(tmp_path / "Deck Folder" / "Sub" / "A.spice").resolve()}"'
    assert lines[1] == f'  .lib "{(tmp_path / "Deck Folder" / "Kit Models" / "m.lib").resolve()}" tt'
    assert lines[2:4] == [".lib tt", ".include /Abs/B.spice"]


# Operating points that KLU reaches only by stepping

NOISE_PIVOT = "Warning: singular matrix:  check node n.xcore.xbank.x37.nsg13_lv_nmos#NOI\n"


def test_noise_node_pivot_that_converged_passes():
    log = "No. of Data Rows : 10641\n" + NOISE_PIVOT + "\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert spice.failure_lines(log) == []


def test_noise_node_pivot_that_converged_by_source_stepping_passes():
    log = ("Warning: Dynamic gmin stepping failed\n" + NOISE_PIVOT + "Warning: True gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert spice.failure_lines(log) == []


def test_resistor_flow_node_pivot_that_converged_passes():
    log = "Warning: singular matrix:  check node n.xbias.xr2.nr1#flow(b_re2)\nNote: Dynamic gmin stepping completed\n"
    assert spice.failure_lines(log) == []


def test_noise_node_pivot_without_stepping_fails():
    assert spice.failure_lines(NOISE_PIVOT) == [NOISE_PIVOT.strip()]


def test_noise_node_pivot_whose_stepping_failed_fails():
    log = NOISE_PIVOT + "Note: Dynamic gmin stepping completed\nWarning: source stepping failed\n"
    assert len(spice.failure_lines(log)) == 2


def test_bias_node_pivot_that_converged_passes():
    log = "Warning: singular matrix:  check node vbt\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert spice.failure_lines(log) == []


def test_singular_matrix_with_failed_stepping_fails():
    log = ("Warning: singular matrix:  check node xdut.xcore.xbank.plate_n0\nWarning: Dynamic gmin stepping failed\n"
           "Warning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\n")
    assert "Warning: singular matrix:  check node xdut.xcore.xbank.plate_n0" in spice.failure_lines(log)


def test_singular_matrix_in_ac_fails():
    log = "Warning: singular matrix:  check node s1\nError: ac analysis failed\n"
    assert spice.failure_lines(log)[0] == "Warning: singular matrix:  check node s1"
