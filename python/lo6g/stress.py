"""Control-language measures of the largest terminal voltage of every sg13_lv device under one instance."""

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


def seconds(text):
    """A time such as 8n or 8e-9, in seconds."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise NetlistError(f"{text} is not a time")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def measures(found, start=None):
    """Control-language lines that fold each device's largest voltages into three figures.

    vmax_v is the largest |Vgs|, |Vgd| or |Vds|. vmax_gate_bulk_v (against the oxide rating) and
    vmax_junction_v (drain and source to bulk, against the junction rating) are figures of their own.
    They run after the transient on the saved node voltages, so the circuit carries no probe sources.
    The larger of two peaks is (p + q + |p - q|) / 2, since the control language has no max of two.
    With start, the peaks are read from that time on, for runs that begin with a kick."""
    window = "*stress_window" if start else ""
    lines = ["let vmax_v = 0", "let vmax_gate_bulk_v = 0", "let vmax_junction_v = 0"]
    if start:
        lines.append(f"let stress_window = time ge {seconds(start):.6g}")
    seen, nodes = set(), set()
    figures = {"stress": "vmax_v", "gate_bulk": "vmax_gate_bulk_v", "junction": "vmax_junction_v"}
    for name, drain, gate, source, bulk in found:
        key = (frozenset((drain, source)), gate, bulk)
        if key in seen:
            continue
        seen.add(key)
        label = re.sub(r"\W", "_", name)
        volts = {}
        for node in (drain, gate, source, bulk):
            volts[node] = "0" if node in ("0", "gnd") else f"v({node})"
            if node not in ("0", "gnd"):
                nodes.add(node)

        def peak(a, b):
            if volts[a] == volts[b]:
                return "0"
            return f"vecmax(abs({volts[a]}-{volts[b]}){window})"

        pairs = {"stress": [(gate, source), (gate, drain), (drain, source)],
                 "gate_bulk": [(gate, bulk)],
                 "junction": [(drain, bulk), (source, bulk)]}
        for kind, terminals in pairs.items():
            probe = f"{kind}_{label}"
            lines.append(f"let {probe} = {peak(*terminals[0])}")
            for a, b in terminals[1:]:
                lines.append(f"let stress_peak = {peak(a, b)}")
                lines.append(f"let {probe} = 0.5*({probe}+stress_peak+abs({probe}-stress_peak))")
            lines += [f"if {probe} > {figures[kind]}", f"  let {figures[kind]} = {probe}",
                      f"  set {figures[kind]}_device = {name}", "end"]
    if not seen:
        raise NetlistError("no sg13_lv device was found")
    lines.append("print vmax_v vmax_gate_bulk_v vmax_junction_v")
    lines += [f"echo worst {figure} at ${figure}_device" for figure in figures.values()]
    saves = [f"save {' '.join(f'v({node})' for node in group)}" for group in _groups(sorted(nodes), 16)]
    return lines, saves


def _groups(items, size):
    return [items[index:index + size] for index in range(0, len(items), size)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--instance", required=True, help="the top's instance name in the bench, such as xdut")
    parser.add_argument("--nodes", required=True, help="the bench's nodes on the top's ports, in order, with commas")
    parser.add_argument("--output", required=True, type=Path, help="the measures, to include after the run")
    parser.add_argument("--save", required=True, type=Path, help="the save lines, to include before the run")
    parser.add_argument("--start", help="read the peaks from this time on, such as 8n")
    args = parser.parse_args(argv)
    try:
        subcircuits = read_subcircuits(args.netlists)
        found = list(devices(subcircuits, args.top.lower(), args.instance.lower(), [node.lower() for node in args.nodes.split(",")]))
        lines, saves = measures(found, args.start)
    except (NetlistError, OSError) as error:
        print(f"lo6g.stress: {error}", file=sys.stderr)
        return 1
    header = f"* Written by python -m lo6g.stress for {args.top} from {len(found)} sg13_lv devices.\n"
    for path, text in ((args.output, lines), (args.save, saves)):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(header + "\n".join(text) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
