"""Parallel fingers merged and dummies dropped in an extracted netlist, capacitors kept.

Fingers become one device with ng fingers and the summed areas and perimeters, the form in which
the kit's MOS model takes an extracted multi-finger device. Its drain capacitance then reads lower
than that of the same fingers simulated one by one (doc/failures/finger_netlists.md). Straight
resistor segments joined in metal become one resistor of their summed length. Capacitors between
the same two nets become one, and nets that only capacitors touch are taken out.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTOR_MODELS = {"rhigh", "rppd", "rsil"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


class ReduceError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ReduceError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parameters(words):
    result = OrderedDict()
    for word in words:
        if "=" not in word:
            raise ReduceError(f"parameter without a value: {word}")
        key, text = word.split("=", 1)
        result[key.lower()] = text
    return result


def merge_mos(instances):
    """One device for fingers that share gate, bulk, model, length and the two channel nets."""
    first = instances[0]
    drain, source = first["nets"][0], first["nets"][2]
    totals = {"w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
    for instance in instances:
        p = instance["parameters"]
        swapped = instance["nets"][0] != drain
        totals["w"] += value(p["w"])
        totals["ng"] += int(value(p.get("ng", "1")))
        for key, other in (("ad", "as"), ("pd", "ps")):
            own, opposite = (other, key) if swapped else (key, other)
            totals[key] += value(p.get(own, "0"))
            totals[other] += value(p.get(opposite, "0"))
    p = OrderedDict(first["parameters"])
    p["w"] = f"{totals['w'] * 1e6:.6g}u"
    p["ng"] = str(totals["ng"])
    p["ad"] = f"{totals['ad'] * 1e12:.6g}p"
    p["as"] = f"{totals['as'] * 1e12:.6g}p"
    p["pd"] = f"{totals['pd'] * 1e6:.6g}u"
    p["ps"] = f"{totals['ps'] * 1e6:.6g}u"
    words = [first["name"], drain, first["nets"][1], source, first["nets"][3], first["model"]]
    return " ".join(words + [f"{key}={text}" for key, text in p.items()])


def split(line):
    """Name, nets, model and parameters of an instance line."""
    words = line.split()
    model_index = next((i for i, word in enumerate(words) if "=" in word), len(words)) - 1
    return words[0], words[1:model_index], words[model_index], words[model_index + 1:]


def chains(lines, ports):
    """Resistor segments in series through joints that nothing but capacitors touch, as lists of
    (end, joints with their fraction of the chain's length from that end, end, segment indices)."""
    uses, resistors = {}, {}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0][0] in "Cc":
            continue
        if words[0][0] in "Xx":
            _, nets, model, rest = split(line)
            if model.lower() in RESISTOR_MODELS and len(nets) == 3:
                resistors[index] = (nets, value(parameters(rest)["l"]))
                for net in nets[:2]:
                    uses.setdefault(net, []).append(index)
                uses.setdefault(nets[2], []).append(None)
                continue
            touched = nets
        else:
            touched = words[1:3]
        for net in touched:
            uses.setdefault(net, []).append(None)
    joints = {net for net, users in uses.items() if net not in ports and len(users) == 2 and None not in users}
    found, seen = [], set()
    for start in resistors:
        if start in seen or not joints & set(resistors[start][0][:2]):
            continue
        # from the start segment out to both ends, then laid end to end
        sides = []
        for net in resistors[start][0][:2]:
            index, here, walk = start, net, []
            while here in joints:
                index = next(user for user in uses[here] if user != index)
                nets, length = resistors[index]
                walk.append((here, index, length))
                here = nets[1] if nets[0] == here else nets[0]
            sides.append((here, walk))
        (first_end, first_walk), (last_end, last_walk) = sides
        order = [index for _, index, _ in reversed(first_walk)] + [start] + [index for _, index, _ in last_walk]
        if len(set(order)) != len(order):
            continue
        lengths = [resistors[index][1] for index in order]
        total, position, placed = sum(lengths), 0.0, []
        inner = [net for net, _, _ in reversed(first_walk)] + [net for net, _, _ in last_walk]
        for net, length in zip(inner, lengths):
            position += length
            placed.append((net, position / total))
        seen |= set(order)
        found.append((first_end, placed, last_end, order))
    return found, resistors


def join_chains(lines, ports):
    """Each chain of resistor segments made one resistor of their summed length, as LVS counts it.
    A capacitor at a joint a fraction x along the chain counts (1 - x)^2 of its value at the first
    end and x^2 at the last, as each end sees it through the resistive divider with the other end
    held, which is right while the capacitor's reactance is far above the chain's resistance. A
    chain whose ends sit on one net takes its joints' capacitors whole."""
    found, resistors = chains(lines, ports)
    segments, joined, share = {}, {}, {}
    for first_end, placed, last_end, order in found:
        nets, _ = resistors[order[0]]
        name, _, model, rest = split(lines[order[0]])
        p = parameters(rest)
        p["l"] = f"{sum(resistors[index][1] for index in order) * 1e6:.6g}u"
        joined[order[0]] = " ".join([name, first_end, last_end, nets[2], model] + [f"{k}={v}" for k, v in p.items()])
        segments.update({index: order[0] for index in order})
        for net, fraction in placed:
            if first_end == last_end:
                share[net] = [(first_end, 1.0)]
            else:
                share[net] = [(first_end, (1 - fraction) ** 2), (last_end, fraction ** 2)]
    output = []
    for index, line in enumerate(lines):
        if index in segments:
            if index in joined:
                output.append(joined[index])
            continue
        words = line.split()
        if words and words[0][0] in "Cc" and (words[1] in share or words[2] in share):
            capacitance = value(words[3])
            for one, one_weight in share.get(words[1], [(words[1], 1.0)]):
                for other, other_weight in share.get(words[2], [(words[2], 1.0)]):
                    if one != other and one_weight * other_weight > 0:
                        output.append(f"{words[0]}_{one}_{other} {one} {other} {capacitance * one_weight * other_weight:.6g}")
            continue
        output.append(line)
    return output, len(segments) - len(joined)


def capacitors_merged(lines, ports):
    """Capacitors between the same two nets summed into the first of them, and each net that only
    capacitors touch (Magic ties it to 0 through 1e15 ohm) taken out by the star-mesh transform,
    C_ij = C_i C_j / sum(C), which is exact for a net that holds no charge but its capacitors'.
    The bank's resistor bodies extract as such nets, each with about 1.8 fF to vss and aF to its
    neighbours, and with them in the sparse matrix every transient ran about 1.5 times longer."""
    capacitors, names, kept, ties, users = {}, {}, [], {}, set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Cc":
            if words[1] != words[2]:
                pair = frozenset(words[1:3])
                capacitors[pair] = capacitors.get(pair, 0.0) + value(words[3])
                names.setdefault(pair, (words[0], words[1], words[2]))
            continue
        if words and words[0][0] in "Rr" and words[2] == "0" and value(words[3]) >= 1e12:
            ties[words[1]] = line
            continue
        kept.append(line)
        if words and words[0][0] in "XxRr":
            nets = split(line)[1] if words[0][0] in "Xx" else words[1:3]
            users.update(nets)
    neighbours = {}
    for pair, capacitance in capacitors.items():
        one, other = sorted(pair)
        neighbours.setdefault(one, {})[other] = capacitance
        neighbours.setdefault(other, {})[one] = capacitance
    floating = sorted((net for net in neighbours if net not in ports and net != "0" and net not in users),
                      key=lambda net: (len(neighbours[net]), net))
    for net in floating:
        around = neighbours.pop(net)
        total = sum(around.values())
        for one in around:
            del neighbours[one][net]
        items = sorted(around.items())
        for i, (one, one_c) in enumerate(items):
            for other, other_c in items[i + 1:]:
                added = one_c * other_c / total
                neighbours[one][other] = neighbours[one].get(other, 0.0) + added
                neighbours[other][one] = neighbours[other].get(one, 0.0) + added
                pair = frozenset((one, other))
                names.setdefault(pair, (f"Cfloat{len(names)}", one, other))
    output = kept + [line for net, line in ties.items() if net not in floating]
    for pair, (name, one, other) in names.items():
        if one in neighbours and other in neighbours[one]:
            output.append(f"{name} {one} {other} {neighbours[one][other]:.6g}")
    return output


def reduce_subcircuit(lines, ports=()):
    lines, merged = join_chains(lines, set(ports))
    lines = capacitors_merged(lines, set(ports))
    kept, groups, order = [], {}, []
    dropped = 0
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "Xx":
            kept.append(("line", line))
            continue
        model_index = next((i for i, word in enumerate(words) if "=" in word), len(words)) - 1
        model = words[model_index].lower()
        nets = words[1:model_index]
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise ReduceError(f"{words[0]}: a MOS with {len(nets)} nets")
            p = parameters(words[model_index + 1:])
            if "w" not in p or "l" not in p:
                raise ReduceError(f"{words[0]}: no w or l")
            key = (model, nets[1], nets[3], frozenset((nets[0], nets[2])), p["l"], p.get("m", "1"))
            if key not in groups:
                groups[key] = []
                order.append(key)
                kept.append(("group", key))
            groups[key].append({"name": words[0], "nets": nets, "model": words[model_index],
                                "parameters": p})
            continue
        kept.append(("line", line))
    output = []
    for kind, item in kept:
        if kind == "line":
            output.append(item)
        else:
            instances = groups[item]
            if len(instances) > 1:
                merged += len(instances) - 1
            output.append(merge_mos(instances))
    return output, dropped, merged


def reduce_netlist(text):
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ReduceError("continuation lines are not read")
    output, inside, body = [], False, []
    totals = [0, 0]
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise ReduceError("nested .subckt")
            inside, body, ports = True, [], line.split()[2:]
            output.append(line)
        elif lower.startswith(".ends"):
            if not inside:
                raise ReduceError(".ends without .subckt")
            reduced, dropped, merged = reduce_subcircuit(body, ports)
            output.extend(reduced)
            totals[0] += dropped
            totals[1] += merged
            output.append(line)
            inside = False
        elif inside:
            body.append(line)
        else:
            output.append(line)
    if inside:
        raise ReduceError("no .ends")
    return "\n".join(output) + "\n", totals[0], totals[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text, dropped, merged = reduce_netlist(args.netlist.read_text())
    except (OSError, ReduceError) as error:
        print(f"reduce: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(f"* written by python/lo6g/reduce.py from {args.netlist.name}\n" + text)
    print(f"{args.netlist.name}: {dropped} dummies dropped, {merged} fingers and resistor segments merged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
