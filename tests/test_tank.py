from pathlib import Path

import pytest

from lo6g import tank
from lo6g.budget import peaks

CASES = Path(__file__).parent / "cases"
MODEL = Path(__file__).parent.parent / "spice" / "lo_xfmr.spice"


def arguments(folder, deck="tank_ideal.spice", xfmr=MODEL):
    return ["--header", str(CASES / "header_typical.spice"), "--netlist", str(CASES / "no_cells.spice"),
            "--deck", str(CASES / deck), "--dir", str(folder), "--xfmr", str(xfmr)]


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.strip().split("\n"))}


def test_ideal_loads(tmp_path, capsys):
    assert tank.main(arguments(tmp_path)) == 0
    found = figures(capsys.readouterr().out)
    f1, f2 = peaks(1.25e-9, 1.07e-9, 0.72, 156e-15, 549e-15)

    assert found["f1_ghz"] == pytest.approx(f1 / 1e9, rel=0.01)
    assert found["f2_ghz"] == pytest.approx(f2 / 1e9, rel=0.03)
    assert found["peak_ratio"] == pytest.approx(found["f2_ghz"] / found["f1_ghz"], rel=1e-5)
    assert found["z1_ohm"] > found["z2_ohm"] > 0
    assert found["lp_nh"] == pytest.approx(1.25, rel=0.01)
    assert found["ls_nh"] == pytest.approx(1.07, rel=0.01)
    assert found["km"] == pytest.approx(0.72, rel=0.01)
    assert found["q_primary"] == pytest.approx(15, rel=0.01)
    assert found["q_secondary"] == pytest.approx(15, rel=0.01)
    assert (tmp_path / ".spiceinit").read_text().startswith("set num_threads=1")


def test_existing_spiceinit_is_kept(tmp_path, capsys):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n* kept\n")
    assert tank.main(arguments(tmp_path)) == 0
    assert "* kept" in (tmp_path / ".spiceinit").read_text()


def fails(tmp_path, capsys, argv, message):
    assert tank.main(argv) != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert message in err and err.count("\n") == 1


def test_deck_without_secondary_nodes(tmp_path, capsys):
    fails(tmp_path, capsys, arguments(tmp_path, deck="tank_no_secondary.spice"), "port node gp")


def test_swapped_model_ports(tmp_path, capsys):
    swapped = tmp_path / "lo_xfmr.spice"
    swapped.write_text(MODEL.read_text().replace(".subckt lo_xfmr p1 p2 pct s1 s2 sct sub",
                                                 ".subckt lo_xfmr s1 s2 sct p1 p2 pct sub"))
    fails(tmp_path, capsys, arguments(tmp_path, xfmr=swapped), "has the ports s1 s2 sct p1 p2 pct sub")


def test_deck_with_its_own_analysis(tmp_path, capsys):
    deck = tmp_path / "with_analysis.spice"
    text = (CASES / "tank_ideal.spice").read_text().replace("../../spice/lo_xfmr.spice", f'"{MODEL}"')
    deck.write_text(text.replace(".end", ".op\n.end"))
    argv = arguments(tmp_path)
    argv[argv.index("--deck") + 1] = str(deck)
    fails(tmp_path, capsys, argv, "holds .op")


def test_missing_header(tmp_path, capsys):
    argv = arguments(tmp_path)
    argv[argv.index("--header") + 1] = str(tmp_path / "none.spice")
    fails(tmp_path, capsys, argv, "no file")


def test_clone_with_capitals(tmp_path, capsys, monkeypatch):
    clone = tmp_path / "Clone With Capitals"
    (clone / "tests" / "cases").mkdir(parents=True)
    (clone / "spice").mkdir()
    for name in ("tank_ideal.spice", "header_typical.spice", "no_cells.spice"):
        (clone / "tests" / "cases" / name).write_text((CASES / name).read_text())
    (clone / "spice" / "lo_xfmr.spice").write_text(MODEL.read_text())
    monkeypatch.chdir(clone)

    code = tank.main(["--header", "tests/cases/header_typical.spice", "--netlist", "tests/cases/no_cells.spice",
                      "--deck", "tests/cases/tank_ideal.spice", "--dir", "build/Tank Run"])
    out, err = capsys.readouterr()
    assert code == 0, err
    assert figures(out)["lp_nh"] == pytest.approx(1.25, rel=0.01)


def test_header_parameters_follow_the_deck():
    header = ".temp 27\n.param vdd=1.2\n.param wiring_scale=2\n.PARAM code=3\n"
    assert tank.header_parameters(header) == [".param vdd=1.2", ".param wiring_scale=2", ".PARAM code=3"]
    # a parameter that the bench sets itself stays the bench's
    assert tank.header_parameters(header, [".param code=5"]) == [".param vdd=1.2", ".param wiring_scale=2"]
