import pytest

from lo6g import sweep_report

HEAD = "row,where,value,unit,netlist\n"


def write(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(HEAD + "".join(line + "\n" for line in lines))
    return path


def test_table_and_extremes(tmp_path, capsys):
    path = write(tmp_path, ["swing,slow_hot code=0.0,0.9,V,schematic", "swing,slow_hot code=1.0,0.7,V,schematic",
                            "swing,slow_hot code=2.0,0.8,V,schematic", "other,slow_hot code=0.0,5,V,schematic"])
    table = tmp_path / "table.md"
    assert sweep_report.main([str(path), "--row", "swing=V", "--table", str(table)]) == 0
    assert "least 0.7 at code 1, greatest 0.9 at code 0" in capsys.readouterr().out
    lines = table.read_text().splitlines()[2:]
    assert lines[0] == "| Code | swing slow_hot (V) |"
    assert lines[2:] == ["| 0 | 0.9 |", "| 1 | 0.7 |", "| 2 | 0.8 |"]


@pytest.mark.parametrize("values", [(0.6, 0.9), (0.9, 0.6)])
def test_extremes_in_either_order(values):
    found = {5: values[0], 6: values[1]}
    (low_code, low), (high_code, high) = sweep_report.extremes(found)
    assert (low, high) == (min(values), max(values))
    assert low_code == (5 if values[0] < values[1] else 6)


def test_garbled_place_fails(tmp_path):
    path = write(tmp_path, ["swing,slow_hot at code five,0.9,V,schematic"])
    assert sweep_report.main([str(path), "--row", "swing=V", "--table", str(tmp_path / "t.md")]) != 0


def test_value_that_is_no_number_fails(tmp_path):
    path = write(tmp_path, ["swing,slow_hot code=0.0,n/a,V,schematic"])
    assert sweep_report.main([str(path), "--row", "swing=V", "--table", str(tmp_path / "t.md")]) != 0


def test_missing_row_or_file_fails(tmp_path):
    path = write(tmp_path, ["other,slow_hot code=0.0,0.9,V,schematic"])
    assert sweep_report.main([str(path), "--row", "swing=V", "--table", str(tmp_path / "t.md")]) != 0
    assert sweep_report.main([str(tmp_path / "absent.csv"), "--row", "swing=V", "--table", str(tmp_path / "t.md")]) != 0
