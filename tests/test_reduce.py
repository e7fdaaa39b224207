import os
from pathlib import Path

import pytest

from lo6g import reduce
from lo6g.reduce import ReduceError
from lo6g.spice import run

CASES = Path(__file__).parent / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
SWITCH = (CASES / "extracted_switch.spice").read_text()


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XCR"}


def test_fingers_merged_with_their_orientation():
    text, dropped, merged = reduce.reduce_netlist(SWITCH)
    switch = devices(text)["X0"]
    assert switch[1:6] == ["plate_p", "c", "plate_n", "vss", "sg13_lv_nmos"]
    values = dict(word.split("=") for word in switch[6:])
    assert values["w"] == "11.25u" and values["ng"] == "3"
    # X1 is drawn the other way round, so its source strip counts as drain
    assert reduce.value(values["ad"]) == pytest.approx(1.6e-12)
    assert reduce.value(values["as"]) == pytest.approx(1.7e-12)
    assert reduce.value(values["pd"]) == pytest.approx(9.5e-6)
    assert reduce.value(values["ps"]) == pytest.approx(11e-6)
    assert merged == 2


def test_dummies_dropped_and_capacitors_kept():
    text, dropped, merged = reduce.reduce_netlist(SWITCH)
    kept = devices(text)
    assert dropped == 3
    assert not {"X1", "X2", "X3", "X6", "X7"} & set(kept)
    assert {"X4", "X5", "C0", "C1", "Rfloat0"} <= set(kept)


def test_other_length_stays_apart():
    text, dropped, merged = reduce.reduce_netlist(SWITCH)
    assert dict(word.split("=") for word in devices(text)["X8"][6:])["w"] == "3.75u"


def printed(tmp_path, netlists, title, circuit, analysis, quantities):
    """The printed quantities of one deck around each named netlist, by name."""
    figures = {}
    for name, netlist in netlists.items():
        deck = "\n".join([
            title,
            f".lib {MODELS}/cornerMOSlv.lib mos_tt",
            f".lib {MODELS}/cornerCAP.lib cap_typ",
            f".lib {MODELS}/cornerRES.lib res_typ",
            netlist, *circuit,
            ".control", analysis, f"print {' '.join(quantities)}", ".endc", ".end", ""])
        log = run(deck, tmp_path / name)
        figures[name] = {quantity: float(log.split(quantity + " =")[1].split()[0]) for quantity in quantities}
    return figures


def test_merged_switch_conducts_as_its_fingers(tmp_path):
    text, dropped, merged = reduce.reduce_netlist(SWITCH)
    figures = printed(tmp_path, {"fingers": SWITCH, "merged": text}, "* switch on, 50 mV across it",
                      ["vgp gp 0 0", "vgn gn 0 0", "vc c 0 1.2", "xunit gp gn c 0 unit",
                       "vplate xunit.plate_p 0 0.05", "vplaten xunit.plate_n 0 0"], "op", ["i(vplate)"])
    currents = {name: values["i(vplate)"] for name, values in figures.items()}
    assert abs(currents["fingers"]) > 1e-4
    assert currents["merged"] == pytest.approx(currents["fingers"], rel=1e-3)


@pytest.mark.parametrize("text, message", [
    (".subckt a x vss\nX0 x vss sg13_lv_nmos w=1u l=0.13u\n.ends a\n", "MOS with 2 nets"),
    (".subckt a x y vss\nX0 x y x vss sg13_lv_nmos l=0.13u\n.ends a\n", "no w or l"),
    (".subckt a x y vss\nX0 x y x vss sg13_lv_nmos w=1q l=0.13u\n.ends a\n", "not a number"),
    (".subckt a x y vss\nX0 x y x vss sg13_lv_nmos w=1u\n+ l=0.13u\n.ends a\n", "continuation"),
    (".subckt a x y vss\nX0 x y x vss sg13_lv_nmos w=1u l=0.13u\n", "no .ends"),
])
def test_unreadable_netlists_fail(text, message):
    with pytest.raises(ReduceError, match=message):
        reduce.reduce_netlist(text)


def test_command_line(tmp_path, capsys):
    source = tmp_path / "cell.spice"
    source.write_text(SWITCH)
    assert reduce.main([str(source), "--output", str(tmp_path / "out" / "cell.spice")]) == 0
    assert "3 dummies dropped, 2 fingers and resistor segments merged" in capsys.readouterr().out
    assert (tmp_path / "out" / "cell.spice").read_text().startswith("* written by python/lo6g/reduce.py")
    assert reduce.main([str(tmp_path / "missing.spice"), "--output", str(tmp_path / "x.spice")]) == 1


CHAINS = """.subckt chains plate bias vss
X0 plate joint_a vss rhigh l=13.33u w=0.5u
X1 joint_a joint_b vss rhigh l=13.33u w=0.5u
X2 joint_b bias vss rhigh l=13.33u w=0.5u
X3 vss dummy_a vss rhigh l=13.33u w=0.5u
X4 dummy_a dummy_b vss rhigh l=13.33u w=0.5u
X5 dummy_b vss vss rhigh l=13.33u w=0.5u
C0 joint_a vss 1e-16
C1 dummy_a plate 2e-17
C2 dummy_b vss 3e-17
.ends
"""


def test_resistor_chains():
    text, dropped, merged = reduce.reduce_netlist(CHAINS)
    kept = devices(text)
    # plate to bias: one resistor of the summed length
    assert kept["X0"][1:5] == ["plate", "bias", "vss", "rhigh"] and "l=39.99u" in kept["X0"]
    assert not {"X1", "X2", "X4", "X5"} & set(kept)
    # a joint a third along counts 4/9 at the plate and 1/9 at the bias
    assert reduce.value(kept["C0_bias_vss"][3]) == pytest.approx(1e-16 / 9)
    # vss to vss: dropped as a dummy, its joints' capacitors whole on vss, where the one from
    # dummy_a to the plate joins the plate's share of C0
    assert "X3" not in kept and "C1_vss_plate" not in kept
    assert reduce.value(kept["C0_plate_vss"][3]) == pytest.approx(1e-16 * 4 / 9 + 2e-17)
    assert not [name for name in kept if name.startswith("C2")]
    assert dropped == 1 and merged == 4


FLOATING = """.subckt floating a b vss
X0 a b vss rhigh l=13.33u w=0.5u
C0 a body 2e-15
C1 body b 3e-15
C2 body vss 5e-15
C3 a b 1e-16
C4 b a 2e-16
Rfloat0 body 0 1e15
Rfloat1 a 0 1e15
.ends
"""


def test_floating_nets_taken_out():
    text, dropped, merged = reduce.reduce_netlist(FLOATING)
    kept = devices(text)
    assert "body" not in text and "Rfloat0" not in kept
    # a tie on a net that a device touches stays
    assert kept["Rfloat1"][1:3] == ["a", "0"]
    # star-mesh: C_ij = C_i C_j / (2 + 3 + 5 fF), and C3 and C4 in parallel
    assert reduce.value(kept["C3"][3]) == pytest.approx(3e-16 + 2e-15 * 3e-15 / 1e-14)
    by_nets = {frozenset(words[1:3]): reduce.value(words[3]) for name, words in kept.items()
               if name[0] == "C"}
    assert by_nets[frozenset(("a", "vss"))] == pytest.approx(2e-15 * 5e-15 / 1e-14)
    assert by_nets[frozenset(("b", "vss"))] == pytest.approx(3e-15 * 5e-15 / 1e-14)
    assert len(by_nets) == 3


def test_floating_net_exact_in_ac(tmp_path):
    text, dropped, merged = reduce.reduce_netlist(FLOATING)
    figures = printed(tmp_path, {"extracted": FLOATING, "reduced": text}, "* the cell driven at a, loaded at b",
                      ["va a 0 dc 0 ac 1", "rload b 0 1k", "xcell a b 0 floating"], "ac lin 1 6e9 6e9",
                      ["vm(b)", "vp(b)"])
    for quantity in ("vm(b)", "vp(b)"):
        assert figures["reduced"][quantity] == pytest.approx(figures["extracted"][quantity], rel=1e-6)
