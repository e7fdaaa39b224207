import re
from pathlib import Path

import pytest

from lo6g import stress
from lo6g.spice import SpiceError, run

CASES = Path(__file__).parent / "cases"
NODES = "a,b,c,0"


def measures(tmp_path, netlist_text, top="cell", nodes=NODES, start=None):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(netlist_text)
    output = tmp_path / "stress.spice"
    save = tmp_path / "stress_save.spice"
    window = ["--start", start] if start else []
    code = stress.main([str(netlist), "--top", top, "--instance", "xdut", "--nodes", nodes, "--output", str(output),
                        "--save", str(save), *window])
    return code, output


def simulate(tmp_path, netlist_text, sources, start=None):
    code, output = measures(tmp_path, netlist_text, start=start)
    assert code == 0
    peaks = sorted(set(re.findall(r"(?m)^let (stress_x\w+) =", output.read_text())))
    deck = "\n".join(["* stress test", f".include {tmp_path / 'cell.spice'}", *sources, "xdut a b c 0 cell",
                      ".tran 10p 2n", ".control", f".include {tmp_path / 'stress_save.spice'}", "run",
                      f".include {output}", f"print {' '.join(peaks)}", ".endc", ".end", ""])
    log = run(deck, tmp_path / "run", name="stress")
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", log) if name.startswith(("stress", "vmax"))}


def test_known_worst_device(tmp_path):
    # XM1 sees |Vgd| = |-0.3 - 1.0| = 1.3 V; XM2 at most 1.0 V; the inner XM3 |Vgs| = 0.3 V
    values = simulate(tmp_path, (CASES / "stress_cell.spice").read_text(),
                      ["va a 0 1.0", "vb b 0 -0.3", "vc c 0 0.2"])
    assert values["stress_xdut_xm1"] == pytest.approx(1.3, abs=1e-6)
    assert values["stress_xdut_xm2"] == pytest.approx(1.0, abs=1e-6)
    assert values["stress_xdut_xdeep_xm3"] == pytest.approx(0.3, abs=1e-6)
    assert values["vmax_v"] == pytest.approx(1.3, abs=1e-6)


def test_bulk_figures_of_their_own(tmp_path):
    # bulk at 0: XM2's gate sits at 1.1 V over it, XM1's drain at 1.1 V and its gate at -0.3 V
    values = simulate(tmp_path, (CASES / "stress_cell.spice").read_text(),
                      ["va a 0 1.1", "vb b 0 -0.3", "vc c 0 0.2"])
    assert values["vmax_gate_bulk_v"] == pytest.approx(1.1, abs=1e-6)
    assert values["vmax_junction_v"] == pytest.approx(1.1, abs=1e-6)
    assert values["vmax_v"] == pytest.approx(1.4, abs=1e-6)


@pytest.mark.parametrize("drain", [0.4, 0.9])
def test_junction_takes_the_larger_terminal(tmp_path, drain):
    # XM2's drain is c and its source the bulk, XM1's drain is a, so the junction peak is max(a, c)
    values = simulate(tmp_path, (CASES / "stress_cell.spice").read_text(),
                      [f"va a 0 {drain}", "vb b 0 0.1", f"vc c 0 {1.3 - drain}"])
    assert values["vmax_junction_v"] == pytest.approx(max(drain, 1.3 - drain), abs=1e-6)


def test_peak_over_time(tmp_path):
    # |Vgs| of XM2 is |v(a)|, whose peak is 0.5 + 0.8 at 1 GHz
    values = simulate(tmp_path, (CASES / "stress_cell.spice").read_text(),
                      ["va a 0 sin(0.5 0.8 1e9)", "vb b 0 0.4", "vc c 0 0.4"])
    assert values["stress_xdut_xm2"] == pytest.approx(1.3, abs=2e-3)
    assert values["vmax_v"] == pytest.approx(values["stress_xdut_xm2"], abs=1e-5)


@pytest.mark.parametrize("start, peak", [(None, 1.5), ("1n", 0.5)])
def test_peak_from_start(tmp_path, start, peak):
    # |Vgs| of XM2 is |v(a)|: 1.5 V until 0.9 ns, then 0.5 V
    values = simulate(tmp_path, (CASES / "stress_cell.spice").read_text(),
                      ["va a 0 pwl(0 1.5 0.9n 1.5 0.95n 0.5)", "vb b 0 0.4", "vc c 0 0.4"], start=start)
    assert values["stress_xdut_xm2"] == pytest.approx(peak, abs=1e-6)
    assert values["vmax_v"] == pytest.approx(peak, abs=1e-6)


@pytest.mark.parametrize("first", ["XM1", "XM2"])
def test_worst_in_either_order(tmp_path, first):
    text = (CASES / "stress_cell.spice").read_text()
    lines = text.split("\n")
    one = next(index for index, line in enumerate(lines) if line.startswith("XM1"))
    two = next(index for index, line in enumerate(lines) if line.startswith("XM2"))
    if first == "XM2":
        lines[one], lines[two] = lines[two], lines[one]
    # XM2 is the worst here: |Vgs| = 1.4 V, while XM1 sees 0.6 V
    values = simulate(tmp_path, "\n".join(lines), ["va a 0 1.4", "vb b 0 0.9", "vc c 0 0.8"])
    assert values["vmax_v"] == pytest.approx(1.4, abs=1e-6)


def test_no_device_fails(tmp_path):
    code, output = measures(tmp_path, ".subckt cell a b c vss\nr1 a b 1k\n.ends\n")
    assert code != 0 and not output.exists()


def test_wrong_node_count_fails(tmp_path):
    code, output = measures(tmp_path, (CASES / "stress_cell.spice").read_text(), nodes="a,b,0")
    assert code != 0 and not output.exists()


def test_missing_top_fails(tmp_path):
    code, output = measures(tmp_path, (CASES / "stress_cell.spice").read_text(), top="nocell")
    assert code != 0 and not output.exists()


def test_missing_netlist_fails(tmp_path):
    output = tmp_path / "stress.spice"
    code = stress.main([str(tmp_path / "absent.spice"), "--top", "cell", "--instance", "xdut", "--nodes", NODES,
                        "--output", str(output), "--save", str(tmp_path / "stress_save.spice")])
    assert code != 0 and not output.exists()


def test_device_with_three_nodes_fails(tmp_path):
    code, output = measures(tmp_path, ".subckt cell a b c vss\nXM1 a b c sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert code != 0 and not output.exists()


def test_node_missing_from_the_run_fails(tmp_path):
    # the measures name xdut.middle, which a flat stand-in for the cell does not have
    code, output = measures(tmp_path, (CASES / "stress_cell.spice").read_text())
    assert code == 0
    deck = "\n".join(["* stress test", "va a 0 1", "vb b 0 0", "vc c 0 0", "r1 a b 1k", ".tran 10p 1n",
                      ".control", "run", f".include {output}", ".endc", ".end", ""])
    with pytest.raises(SpiceError):
        run(deck, tmp_path / "run", name="stress")
