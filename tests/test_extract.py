import math
import shutil
from pathlib import Path

import pytest

from lo6g import extract
from lo6g.extract import ExtractionError, Port, Sweep, sweep_netlist
from lo6g.spice import SpiceError, run

CASES = Path(__file__).parent / "cases"


def omega(frequency):
    return 2 * math.pi * frequency


@pytest.fixture(scope="module")
def rlc(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rlc")
    return folder, sweep_netlist(CASES / "parallel_rlc.spice", Port("a", "0"), Port("c", "0"), folder)


def test_parallel_rlc_inductance_and_q(rlc):
    _, sweep = rlc
    # Z = 1 / (G + j (wC - 1/(wL))) with R 1k, L 1 nH, C 703.6 fF at 1 GHz
    w = omega(1e9)
    susceptance = w * 703.6e-15 - 1 / (w * 1e-9)
    expected_l = (-susceptance / (1e-6 + susceptance ** 2)) / w
    expected_q = -susceptance / 1e-3
    assert expected_l == pytest.approx(1.02853e-9, rel=1e-5)
    assert expected_q == pytest.approx(154.734, rel=1e-5)

    inductance, quality = sweep.winding(1e9, 0)
    assert inductance > 0 and quality > 0
    assert inductance == pytest.approx(expected_l, rel=0.01)
    assert quality == pytest.approx(expected_q, rel=0.01)


def test_parallel_rlc_peak(rlc):
    _, sweep = rlc
    [(frequency, magnitude)] = sweep.peaks(1)
    # The 10 MHz grid alone would allow 0.08 %, so this also checks the refinement.
    assert frequency == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-9 * 703.6e-15)), rel=2e-5)
    assert magnitude == pytest.approx(1e3, rel=0.01)


def test_parallel_rlc_has_one_peak(rlc):
    with pytest.raises(ExtractionError, match="1 local peak"):
        rlc[1].peaks(2)


@pytest.mark.parametrize("swapped", [False, True])
def test_unequal_windings_in_both_orders(tmp_path, swapped):
    one, two = Port("a", "0"), Port("c", "d")
    ports = (two, one) if swapped else (one, two)
    figures = sweep_netlist(CASES / "coupled_unequal.spice", *ports, tmp_path).figures(6e9)
    expected = {"one": (2e-9, omega(6e9) * 2e-9 / 1), "two": (0.5e-9, omega(6e9) * 0.5e-9 / 0.5)}
    first, second = ("two", "one") if swapped else ("one", "two")

    assert figures["l1"] == pytest.approx(expected[first][0], rel=1e-3)
    assert figures["l2"] == pytest.approx(expected[second][0], rel=1e-3)
    assert figures["q1"] == pytest.approx(expected[first][1], rel=1e-3)
    assert figures["q2"] == pytest.approx(expected[second][1], rel=1e-3)
    assert figures["km"] == pytest.approx(0.6, rel=1e-3)


def test_floating_windings(tmp_path):
    # Neither winding has a DC path to ground, as a transformer model usually comes.
    figures = sweep_netlist(CASES / "floating_two_port.spice", Port("a", "b"), Port("c", "d"), tmp_path).figures(6e9)
    assert figures["l1"] == pytest.approx(1.5e-9, rel=1e-3)
    assert figures["l2"] == pytest.approx(0.8e-9, rel=1e-3)
    assert figures["q1"] == pytest.approx(omega(6e9) * 1.5e-9 / 2, rel=1e-3)
    assert figures["q2"] == pytest.approx(omega(6e9) * 0.8e-9 / 1, rel=1e-3)
    assert figures["km"] == pytest.approx(0.5, rel=1e-3)


def test_reversed_winding_turns_km_negative(tmp_path):
    figures = sweep_netlist(CASES / "coupled_unequal.spice", Port("a", "0"), Port("d", "c"), tmp_path).figures(6e9)
    assert figures["km"] == pytest.approx(-0.6, rel=1e-3)


def test_missing_port_node(tmp_path):
    with pytest.raises(ExtractionError, match="port node e"):
        sweep_netlist(CASES / "coupled_unequal.spice", Port("a", "0"), Port("c", "e"), tmp_path)


def test_shared_port_node(tmp_path):
    with pytest.raises(ExtractionError, match="share a node"):
        sweep_netlist(CASES / "coupled_unequal.spice", Port("a", "0"), Port("a", "d"), tmp_path)


def test_frequency_outside_sweep(rlc):
    with pytest.raises(ExtractionError, match="outside the sweep"):
        rlc[1].at(40e9)


def test_transformer_model_at_6ghz(tmp_path):
    figures = sweep_netlist(CASES / "lo_xfmr_alone.spice", Port("p1", "p2"), Port("s1", "s2"), tmp_path).figures(6e9)
    assert figures["l1"] == pytest.approx(1.25e-9, rel=0.01)
    assert figures["l2"] == pytest.approx(1.07e-9, rel=0.01)
    assert figures["km"] == pytest.approx(0.72, rel=0.01)
    assert figures["q1"] == pytest.approx(15, rel=0.01)
    assert figures["q2"] == pytest.approx(15, rel=0.01)


def test_transformer_q_follows_metal_temperature(tmp_path):
    quality = {}
    for temperature in (-40, 85):
        sweep = sweep_netlist(CASES / "lo_xfmr_alone.spice", Port("p1", "p2"), Port("s1", "s2"),
                              tmp_path / str(temperature), temperature)
        quality[temperature] = sweep.figures(6e9)["q1"]
    assert 16.5 < quality[-40] < 19
    assert 12.5 < quality[85] < 14


# Garbled and truncated sweeps

def corrupt(rlc, tmp_path, change):
    folder, _ = rlc
    for name in ("sweep_drive1.dat", "sweep_drive2.dat"):
        shutil.copy(folder / name, tmp_path / name)
    path = tmp_path / "sweep_drive1.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")
    return Sweep.read(path, tmp_path / "sweep_drive2.dat", extract.POINTS)


def test_clean_copy_reads(rlc, tmp_path):
    assert len(corrupt(rlc, tmp_path, lambda lines: lines).frequency) == extract.POINTS


def test_truncated_sweep(rlc, tmp_path):
    with pytest.raises(ExtractionError, match="points"):
        corrupt(rlc, tmp_path, lambda lines: lines[:-40])


def test_header_only(rlc, tmp_path):
    with pytest.raises(ExtractionError, match="holds 0 points"):
        corrupt(rlc, tmp_path, lambda lines: lines[:1])


def test_empty_sweep(rlc, tmp_path):
    with pytest.raises(ExtractionError, match="empty"):
        corrupt(rlc, tmp_path, lambda lines: [])


def test_garbled_number(rlc, tmp_path):
    def garble(lines):
        lines[100] = lines[100].replace("e+", "x+", 1)
        return lines

    with pytest.raises(ExtractionError, match="not a number"):
        corrupt(rlc, tmp_path, garble)


def test_missing_column(rlc, tmp_path):
    def drop(lines):
        lines[50] = " ".join(lines[50].split()[:-1])
        return lines

    with pytest.raises(ExtractionError, match="4 columns"):
        corrupt(rlc, tmp_path, drop)


def test_frequencies_not_increasing(rlc, tmp_path):
    def swap(lines):
        lines[10], lines[11] = lines[11], lines[10]
        return lines

    with pytest.raises(ExtractionError, match="increasing"):
        corrupt(rlc, tmp_path, swap)


def test_wrong_header(rlc, tmp_path):
    def rename(lines):
        lines[0] = lines[0].replace("port2", "port3")
        return lines

    with pytest.raises(ExtractionError, match="header"):
        corrupt(rlc, tmp_path, rename)


def test_missing_sweep_file(tmp_path):
    with pytest.raises(ExtractionError, match="no sweep file"):
        Sweep.read(tmp_path / "none1.dat", tmp_path / "none2.dat", extract.POINTS)


# ngspice failures

def test_netlist_error(tmp_path):
    with pytest.raises(SpiceError, match="ngspice"):
        sweep_netlist(CASES / "broken.spice", Port("a", "0"), Port("c", "0"), tmp_path)


def test_missing_output_file(tmp_path):
    with pytest.raises(SpiceError, match="wrote no never.dat"):
        run("* plain divider\nr1 a 0 1k\nv1 a 0 1\n.op\n.end\n", tmp_path, outputs=("never.dat",))


def test_failure_ignored_by_exit_code(tmp_path):
    # ngspice exits 0 here, with only a warning about the unknown model.
    with pytest.raises(SpiceError, match="can't find model"):
        run("* unknown model\nr1 a 0 1k\nc1 a b 1x\nv1 a 0 1\n.op\n.end\n", tmp_path)


# Command line

def test_command_line_prints_figures(tmp_path, capsys):
    code = extract.main([str(CASES / "coupled_unequal.spice"), "--port1", "a", "0", "--port2", "c", "d",
                         "--freq", "6e9", "--dir", str(tmp_path)])
    printed = capsys.readouterr().out.split("\n")
    assert code == 0
    assert "l1_nh = 2" in printed and "l2_nh = 0.5" in printed


def test_command_line_failure_prints_no_number(tmp_path, capsys):
    code = extract.main([str(CASES / "broken.spice"), "--port1", "a", "0", "--port2", "c", "0",
                         "--freq", "6e9", "--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert code != 0
    assert out == ""
    assert err.startswith("error: ") and err.count("\n") == 1
