"""The tank bench: both impedance peaks of the tank, and the windings of lo_xfmr alone."""

import argparse
import re
import sys
from pathlib import Path

from lo6g.extract import ExtractionError, Port, check_ports, run_sweep
from lo6g.spice import SpiceError, absolute_includes, quoted, subckt_ports, top_nodes

PRIMARY = Port("dp", "dn")
SECONDARY = Port("gp", "gn")
XFMR_PORTS = ["p1", "p2", "pct", "s1", "s2", "sct", "sub"]
XFMR_NODES = {"p1": "p1", "p2": "p2", "pct": "0", "s1": "s1", "s2": "s2", "sct": "0", "sub": "0"}
FIGURE_HZ = 6e9

ANALYSIS = re.compile(r"(?im)^\s*\.(control|endc|ac|dc|tran|op|noise|pz|sens|disto|meas\w*|print|plot|save)\b")


def header_parameters(header_text, own=()):
    """The header's .param lines, less those named in own, to follow a deck whose own defaults they override,
    as signoff's deck benches append theirs."""
    taken = {name.lower() for line in own for name in re.findall(r"(\w+)\s*=", line)}
    return [line for line in header_text.splitlines() if re.match(r"(?i)^\s*\.param\s", line)
            and not {name.lower() for name in re.findall(r"(\w+)\s*=", line)} & taken]


def circuit(deck):
    """The deck's text without its title line and .end, with includes made absolute."""
    lines = Path(deck).read_text().splitlines()[1:]
    lines = [line for line in lines if not re.match(r"(?i)^\s*\.end\s*$", line)]
    text = "\n".join(lines)
    found = ANALYSIS.search(text)
    if found:
        raise ExtractionError(f"{deck} holds .{found[1].lower()}; the bench adds its own sources and analysis")
    return absolute_includes(text, Path(deck).resolve().parent)


def xfmr_instance(xfmr):
    """An instance of lo_xfmr with its primary on p1 p2, its secondary on s1 s2 and the rest at AC ground."""
    ports = subckt_ports(xfmr, "lo_xfmr")
    if ports != XFMR_PORTS:
        raise ExtractionError(f"lo_xfmr in {xfmr} has the ports {' '.join(ports)}, not {' '.join(XFMR_PORTS)}")
    return "x_xfmr " + " ".join(XFMR_NODES[port] for port in ports) + " lo_xfmr"


def measure(header, netlist, deck, folder, xfmr, xfmr_folder=None):
    for path in (header, netlist, deck, xfmr):
        if not Path(path).is_file():
            raise ExtractionError(f"no file {path}")
    header_text = Path(header).read_text()
    folder = Path(folder)

    check_ports(top_nodes(deck), (PRIMARY, SECONDARY))
    body = "\n".join([header_text, f".include {quoted(Path(netlist).resolve())}", circuit(deck),
                      *header_parameters(header_text)])
    tank = run_sweep(body, PRIMARY, SECONDARY, folder, name="tank")
    (f1, z1), (f2, z2) = tank.peaks(2)

    body = "\n".join([header_text, f".include {quoted(Path(xfmr).resolve())}", xfmr_instance(xfmr)])
    windings = run_sweep(body, Port("p1", "p2"), Port("s1", "s2"), xfmr_folder or folder, name="xfmr").figures(FIGURE_HZ)

    return {
        "peak_ratio": f2 / f1,
        "f1_ghz": f1 / 1e9,
        "f2_ghz": f2 / 1e9,
        "z1_ohm": z1,
        "z2_ohm": z2,
        "lp_nh": windings["l1"] * 1e9,
        "ls_nh": windings["l2"] * 1e9,
        "km": windings["km"],
        "q_primary": windings["q1"],
        "q_secondary": windings["q2"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lo6g.tank",
                                     description="Impedance peaks of the tank and the windings of lo_xfmr at 6 GHz.")
    parser.add_argument("--header", required=True, help="models, temperature and .param vdd")
    parser.add_argument("--netlist", required=True, help="leaf cells")
    parser.add_argument("--deck", required=True, help="the tank circuit, with nodes dp dn gp gn")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--xfmr", default="spice/lo_xfmr.spice", help="the transformer model")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(arguments.header, arguments.netlist, arguments.deck, arguments.dir, arguments.xfmr)
    except (SpiceError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
