"""Measures of the largest terminal voltage of every sg13_lv device under one instance."""

import argparse
import re
import sys
from pathlib import Path

LOW_VOLTAGE = re.compile(r"sg13_lv_(nmos|pmos)$", re.I)


class NetlistError(Exception):
    pass


def read_subcircuits(paths):
    """{name: (ports, [(instance, nodes, model)])} from SPICE files, continuation lines joined."""
    found, current = {}, None
    for path in paths:
        text = Path(path).read_text()
        text = re.sub(r"\n\+", " ", text)
        for raw in text.split("\n"):
            line = re.sub(r"\s\$.*|;.*", "", raw).strip()
            if not line or line[0] == "*":
                continue
            words = [word for word in line.split() if "=" not in word and word.lower() != "params:"]
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                if current in found:
                    raise NetlistError(f"{path}: subcircuit {current} is defined twice")
                found[current] = ([word.lower() for word in words[2:]], [])
            elif head.startswith(".ends"):
                current = None
            elif current and head[0] == "x":
                found[current][1].append((head, [word.lower() for word in words[1:-1]], words[-1].lower()))
    return found


def devices(subcircuits, top, prefix, nets):
    """(hierarchical name, drain, gate, source, bulk) of each low-voltage MOS under the top subcircuit."""
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports, elements = subcircuits[top]
    if len(ports) != len(nets):
        raise NetlistError(f"{top} has {len(ports)} ports and is called with {len(nets)} nodes")
    names = dict(zip(ports, nets))

    def net(node):
        return node if node in ("0", "gnd") else names.get(node, f"{prefix}.{node}")

    for instance, nodes, model in elements:
        if LOW_VOLTAGE.match(model):
            if len(nodes) != 4:
                raise NetlistError(f"{prefix}.{instance} has {len(nodes)} nodes, not four")
            yield (f"{prefix}.{instance}", *map(net, nodes))
        elif model in subcircuits:
            yield from devices(subcircuits, model, f"{prefix}.{instance}", [net(node) for node in nodes])


def chain(names, result, prefix):
    """Measures that fold the named peaks into their maximum, two at a time."""
    if len(names) == 1:
        return [f".meas tran {result} param='{names[0]}'"]
    lines, running = [], names[0]
    for index, name in enumerate(names[1:], 1):
        step = result if index == len(names) - 1 else f"{prefix}_running{index}"
        lines.append(f".meas tran {step} param='max({running},{name})'")
        running = step
    return lines


def measures(found, start=None):
    """Behavioural sources for each device's largest voltages, a measure of each peak, and their maxima.

    vmax_v is the largest |Vgs|, |Vgd| or |Vds|. vmax_gate_bulk_v (against the oxide rating) and
    vmax_junction_v (drain and source to bulk, against the junction rating) are figures of their own.
    ngspice allows fewer than 100 par() expressions in measures, so each device gets its own nodes instead.
    With start, the peaks are read from that time on, for runs that begin with a kick."""
    window = f" from={start}" if start else ""
    lines, seen = [], set()
    names = {"stress": [], "gate_bulk": [], "junction": []}
    for name, drain, gate, source, bulk in found:
        key = (frozenset((drain, source)), gate, bulk)
        if key in seen:
            continue
        seen.add(key)
        label = re.sub(r"\W", "_", name)
        volts = {node: "0" if node in ("0", "gnd") else f"v({node})" for node in (drain, gate, source, bulk)}

        def difference(a, b):
            return f"abs({volts[a]}-{volts[b]})"

        expressions = {
            "stress": f"max(max({difference(gate, source)},{difference(gate, drain)}),{difference(drain, source)})",
            "gate_bulk": difference(gate, bulk),
            "junction": f"max({difference(drain, bulk)},{difference(source, bulk)})",
        }
        for kind, expression in expressions.items():
            probe = f"{kind}_{label}"
            lines.append(f"b{probe} {probe} 0 v={expression}")
            lines.append(f".meas tran {probe} max v({probe}){window}")
            names[kind].append(probe)
    if not names["stress"]:
        raise NetlistError("no sg13_lv device was found")
    lines += chain(names["stress"], "vmax_v", "stress")
    lines += chain(names["gate_bulk"], "vmax_gate_bulk_v", "gate_bulk")
    lines += chain(names["junction"], "vmax_junction_v", "junction")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--instance", required=True, help="the top's instance name in the bench, such as xdut")
    parser.add_argument("--nodes", required=True, help="the bench's nodes on the top's ports, in order, with commas")
    parser.add_argument("--output", required=True, type=Path)
    parser.add_argument("--start", help="read the peaks from this time on, such as 8n")
    args = parser.parse_args(argv)
    try:
        subcircuits = read_subcircuits(args.netlists)
        found = list(devices(subcircuits, args.top.lower(), args.instance.lower(), [node.lower() for node in args.nodes.split(",")]))
        lines = measures(found, args.start)
    except (NetlistError, OSError) as error:
        print(f"lo6g.stress: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    header = f"* Written by python -m lo6g.stress for {args.top} from {len(found)} sg13_lv devices.\n"
    args.output.write_text(header + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
