#!/usr/bin/env python3
"""Writes lo_trim_bank.sch, whose 63 equal units are too regular to draw by hand."""

from pathlib import Path

BITS = 6
UNIT_MIM_UM = 3.10
SWITCH_WIDTH_UM = 16.5
SWITCH_FINGERS = 4
BIAS_LENGTH_UM = 40.0
BIAS_UNIT_WIDTH_UM = 0.5
FIXED_MIM_UM = 6.50
INVERTER_WIDTH_UM = 0.5

PORTS = [("iopin", "gp"), ("iopin", "gn")] + [("ipin", f"c{bit}") for bit in range(BITS)] + [
    ("ipin", "vcm"), ("iopin", "vdd"), ("iopin", "vss")]


def label(x, y, net, count):
    return f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{count} lab={net}}}"


def nmos(name, x, y, drain, gate, source, width, length="0.13u", fingers=1):
    return [f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name} l={length} w={width} ng={fingers} m=1 model=sg13_lv_nmos spiceprefix=X}}",
            (x + 20, y - 30, drain), (x - 20, y, gate), (x + 20, y + 30, source), (x + 20, y, "vss")]


def pmos(name, x, y, source, gate, drain, width):
    return [f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} {y} 0 0 {{name={name} l=0.13u w={width} ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}}",
            (x + 20, y - 30, source), (x - 20, y, gate), (x + 20, y + 30, drain), (x + 20, y, "vdd")]


def mim(name, x, y, top, bottom, side_um):
    return [f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={side_um}e-6 l={side_um}e-6 m=1 spiceprefix=X}}",
            (x, y - 30, top), (x, y + 30, bottom)]


def rhigh(name, x, y, plus, minus, width_um):
    return [f"C {{sg13g2_pr/rhigh.sym}} {x} {y} 0 0 {{name={name} w={width_um:g}e-6 l={BIAS_LENGTH_UM:g}e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}}",
            (x, y - 30, plus), (x, y + 30, minus)]


def text(words, x, y, size=0.2):
    return f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}"


def main():
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
             text("Written by make_trim_bank.py. Edit the script, not this file.", -600, -700, 0.3)]
    for index, (kind, net) in enumerate(PORTS):
        lines.append(f"C {{{kind}.sym}} -600 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")
    parts, labels = [], 0

    parts.append(mim("C0", -300, -400, "gp", "gn", FIXED_MIM_UM))
    lines.append(text("fixed secondary MIM, sets code 32 near 6.0 GHz at typical", -280, -360))

    for bit in range(BITS):
        y = 500 * bit
        bias = f"bias{bit}"
        lines.append(text(f"bit {bit}, {2 ** bit} units", 0, y - 80, 0.3))
        parts.append(pmos(f"MP{bit}", -500, y, "vcm", f"c{bit}", bias, f"{INVERTER_WIDTH_UM}u"))
        parts.append(nmos(f"MN{bit}", -500, y + 100, bias, f"c{bit}", "vss", f"{INVERTER_WIDTH_UM}u"))
        for unit in range(2 ** bit):
            x = 100 + 200 * unit
            name = f"{bit}_{unit}"
            plus, minus = f"plate_p{name}", f"plate_n{name}"
            parts.append(mim(f"CP{name}", x, y, "gp", plus, UNIT_MIM_UM))
            parts.append(mim(f"CN{name}", x + 60, y, "gn", minus, UNIT_MIM_UM))
            parts.append(nmos(f"MS{name}", x + 100, y + 130, plus, f"c{bit}", minus, f"{SWITCH_WIDTH_UM:g}u", fingers=SWITCH_FINGERS))
            parts.append(rhigh(f"RP{name}", x + 20, y + 260, plus, bias, BIAS_UNIT_WIDTH_UM))
            parts.append(rhigh(f"RN{name}", x + 80, y + 260, minus, bias, BIAS_UNIT_WIDTH_UM))
    lines.append(text(f"unit: {UNIT_MIM_UM:g} um MIM each side; {SWITCH_WIDTH_UM:g} um switch in {SWITCH_FINGERS} fingers for Q 40 at slow and 1.08 V", 0, -200))
    lines.append(text("inverter from vcm to vss biases off plates at vcm and on plates at vss", -520, -200))
    lines.append(text("each unit has its own pair of rhigh bias resistors, so every part of a bit scales with it", -320, -160))
    lines.append(text("each unit has its own plate nodes, as each drawn tile has", -320, -120))

    for part in parts:
        lines.append(part[0])
        for x, y, net in part[1:]:
            labels += 1
            lines.append(label(x, y, net, labels))
    Path(__file__).with_name("lo_trim_bank.sch").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
