"""Margins of a drawn core against LU.b and the wide-metal spacing rules of SG13G2, in um, and against its
electromigration limits, in mA, for the currents of a table."""

import argparse
import bisect
import heapq
import math
import os
import sys
import tomllib
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))
from lo6g import inductance  # noqa: E402

LAYER_TABLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

LU_B_UM = 20.0

# width above, parallel run above and space, from SG13G2 Layout Rules, M1.e, M1.f, Mn.e, Mn.f and TM2.bR
METAL_RULES = {
    "Metal1": [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}
DEVICE_LAYERS = ["Activ.drawing", "pSD.drawing", "nSD.block", "NWell.drawing", "PWell.block"]

# Spaces are measured this far beyond the rule, and a wide line with no neighbour that near gets no figure.
SEARCH_UM = 10.0

# The tie's reach is grown by an inscribed polygon, so a distance reads at most 1.5 nm long at 20 um.
CIRCLE_POINTS = 256


class RuleError(Exception):
    """A file, cell or layer that the measurement can't use."""


def layer_table(path=LAYER_TABLE):
    """Layer and datatype of each name in the kit's KLayout layer properties."""
    path = Path(path)
    table = inductance.layer_table(path, RuleError)
    needed = DEVICE_LAYERS + [f"{metal}.drawing" for metal in METAL_RULES]
    missing = [name for name in needed if name not in table]
    if missing:
        raise RuleError(f"the layer table {path} has no {', '.join(missing)}")
    return table


def read_core(path, cell=None):
    """The layout and its top cell (or the named one)."""
    return inductance.read_cell(Path(path), cell, RuleError)


def _region(layout, cell, table, name):
    index = layout.find_layer(*table[name])
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# LU.b

def lu_b_regions(layout, cell, table):
    """N+ Activ in PWell and the substrate ties, derived as the kit's DRC deck derives them."""
    activ, psd = _region(layout, cell, table, "Activ.drawing"), _region(layout, cell, table, "pSD.drawing")
    pwell = (db.Region(cell.bbox()) - _region(layout, cell, table, "NWell.drawing")
             - _region(layout, cell, table, "PWell.block"))
    nplus = (activ - psd - _region(layout, cell, table, "nSD.block")) & pwell
    ties = activ & psd & pwell
    return nplus, ties


def farthest_from_ties(nplus, ties, dbu):
    """The largest distance in um from any point of the N+ region to the nearest tie, to 1 dbu."""
    if nplus.is_empty():
        raise RuleError("the layout has no N+ Activ in PWell, so LU.b has nothing to measure")
    if ties.is_empty():
        raise RuleError("the layout has N+ Activ in PWell but no substrate tie")

    def covered(radius):
        circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                      round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                             for k in range(CIRCLE_POINTS)])
        return (nplus - ties.minkowski_sum(circle)).is_empty()

    # bisection in dbu, bounded by the diagonal of both regions
    box = nplus.bbox() + ties.bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 2
    for _ in range(64):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high * dbu


# wide-metal spacing

def wide_space_margin(metal, rules, dbu, search=SEARCH_UM):
    """The smallest space less the rule beside any wide line, or None where no wide line has a neighbour that near."""
    margins = []
    for width, run, space in rules:
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # Unshielded: wide is part of metal, so a shielded check let every wide line hide a wide
        # neighbour behind its own copy, and the nearest pair is the smallest distance either way.
        pairs = metal.separation_check(wide, round((space + search) / dbu), False, db.Region.Projection, None,
                                       round(run / dbu) + 1, None, False)
        margins += [pair.distance() * dbu - space for pair in pairs.each()]
    return min(margins) if margins else None


# electromigration

# The conductors from Metal1 up and the cuts between them; Cont joins a device's Activ or GatPoly to Metal1.
EM_CONDUCTORS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
EM_CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# Section 2.15's limits, and the typical sheet and cut resistances of Sections 2.13 and 2.14, as the inductance
# estimate takes them. The resistances only divide the current where the wiring has loops; on a tree every
# current is the sum of the terminals beyond it.
EM_LINE, EM_CUT_MA = inductance.EM_LINE, inductance.EM_CUT_MA
EM_SHEET_OHM = {metal: figures[2] for metal, figures in inductance.METALS.items()}
EM_CUT_OHM = {via: figures[2] for via, figures in inductance.VIAS.items()}
# Cuts nearer than this to each other form one group (an array), which carries its cuts' limits summed.
EM_GROUP_UM = 0.3
# Below this a current is taken as none, in mA.
EM_NONE_MA = 1e-6


class Figure(float):
    """A margin with a note of where it was found."""

    def __new__(cls, value, note=""):
        figure = super().__new__(cls, value)
        figure.note = note
        return figure


class NetCurrents:
    """The currents of one net of a cell: each terminal's current into the net's metal in mA (negative: out of
    it), a terminal being a device instance (its contacts on the net) or a label (its point); the pin, a label,
    takes the balance. run and corner say where the currents come from."""

    def __init__(self, name, terminals, pin=None, run="", corner=""):
        self.name, self.terminals, self.pin, self.run, self.corner = name, dict(terminals), pin, run, corner


class FeedCurrent:
    """The alternating current of a two-terminal feed, in mA, spread from one pin over the taps and back to the
    other as python/lo6g/inductance.py spreads it; run and corner say where it comes from."""

    def __init__(self, current_ma, options, run="", corner=""):
        self.current_ma, self.options, self.run, self.corner = current_ma, options, run, corner


FEED_KEYS = {"current_ma", "pins", "layers", "vias", "tap", "tap_area_max"}


def read_feed(path, cell, entry):
    feed = entry["feed"]
    unknown = set(feed) - FEED_KEYS
    if unknown or not {"current_ma", "pins", "layers", "tap"} <= set(feed):
        raise RuleError(f"{path}: {cell} feed needs current_ma, pins, layers and tap, and may have vias and "
                        f"tap_area_max, not {', '.join(sorted(unknown)) or 'less'}")
    if not entry.get("run") or not entry.get("corner"):
        raise RuleError(f"{path}: {cell} feed: no run or corner that its current comes from")
    current = feed["current_ma"]
    if isinstance(current, bool) or not isinstance(current, (int, float)) or current <= 0:
        raise RuleError(f"{path}: {cell} feed: the current is no positive number of mA")
    options = {key: value for key, value in feed.items() if key != "current_ma"}
    return FeedCurrent(float(current), options, entry["run"], entry["corner"])


def read_currents(path):
    """{cell: [NetCurrents] or FeedCurrent} from a TOML table (layout/currents.toml shows the form)."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RuleError(f"can't read the currents {path}: {error}") from None
    cells = {}
    for cell, entry in table.items():
        if isinstance(entry, dict) and isinstance(entry.get("feed"), dict):
            cells[cell] = read_feed(path, cell, entry)
            continue
        if not isinstance(entry, dict) or not isinstance(entry.get("nets"), dict) or not entry["nets"]:
            raise RuleError(f"{path}: [{cell}] has no nets")
        nets = []
        for name, net in entry["nets"].items():
            where = f"{path}: {cell} net {name}"
            unknown = set(net) - {"pin", "terminals", "run", "corner"}
            if unknown:
                raise RuleError(f"{where}: unknown key {', '.join(sorted(unknown))}")
            run, corner = net.get("run", entry.get("run")), net.get("corner", entry.get("corner"))
            if not run or not corner:
                raise RuleError(f"{where}: no run or corner that its currents come from")
            terminals = net.get("terminals", {})
            if not isinstance(terminals, dict) or not terminals:
                raise RuleError(f"{where}: no terminals")
            for terminal, value in terminals.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise RuleError(f"{where}: the current of {terminal} is no number of mA")
            pin = net.get("pin")
            if pin is not None and not isinstance(pin, str):
                raise RuleError(f"{where}: the pin is no label name")
            nets.append(NetCurrents(name, {key: float(value) for key, value in terminals.items()}, pin, run, corner))
        cells[cell] = nets
    return cells


def em_line_limit(layer, width):
    """The current in mA that a line of this width may carry."""
    narrow, current, density = EM_LINE[layer]
    return current if width <= narrow + 1e-9 else density * width


class _Slab:
    """A rectangle of a net's metal, cut into a grid of pieces at the places where current enters or leaves."""

    def __init__(self, layer, box):
        self.layer, self.box = layer, box
        self.xs, self.ys = {box.left, box.right}, {box.bottom, box.top}

    def cut(self, box):
        for x in (box.left, box.right):
            if self.box.left < x < self.box.right:
                self.xs.add(x)
        for y in (box.bottom, box.top):
            if self.box.bottom < y < self.box.top:
                self.ys.add(y)

    def freeze(self, first):
        self.xs, self.ys, self.first = sorted(self.xs), sorted(self.ys), first
        return (len(self.xs) - 1) * (len(self.ys) - 1)

    def node(self, i, j):
        return self.first + j * (len(self.xs) - 1) + i

    def piece(self, i, j):
        return db.Box(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])

    def at(self, point):
        i = min(max(bisect.bisect_right(self.xs, point.x) - 1, 0), len(self.xs) - 2)
        j = min(max(bisect.bisect_right(self.ys, point.y) - 1, 0), len(self.ys) - 2)
        return self.node(i, j)

    def overlapping(self, box):
        """(node, overlap area) of the pieces under a box."""
        i0 = max(bisect.bisect_right(self.xs, box.left) - 1, 0)
        j0 = max(bisect.bisect_right(self.ys, box.bottom) - 1, 0)
        for i in range(i0, len(self.xs) - 1):
            if self.xs[i] >= box.right:
                break
            for j in range(j0, len(self.ys) - 1):
                if self.ys[j] >= box.top:
                    break
                area = (self.piece(i, j) & box).area()
                if area > 0:
                    yield self.node(i, j), area


class _Index:
    """Slabs of one layer found by the boxes they touch."""

    STEP = 5000  # dbu

    def __init__(self, slabs):
        self.buckets = {}
        for slab in slabs:
            for key in self._keys(slab.box):
                self.buckets.setdefault(key, []).append(slab)

    def _keys(self, box):
        for i in range(box.left // self.STEP, box.right // self.STEP + 1):
            for j in range(box.bottom // self.STEP, box.top // self.STEP + 1):
                yield i, j

    def touching(self, box):
        found = {}
        for key in self._keys(box):
            for slab in self.buckets.get(key, ()):
                if slab.box.touches(box):
                    found[id(slab)] = slab
        return list(found.values())


def _solve(count, links, injected, grounded):
    """Node voltages of a network of conductances (a, b, g) with currents injected at nodes and the grounded
    nodes at 0, by elimination in the order of fewest neighbours, which keeps the fill small in wiring."""
    neighbours = [{} for _ in range(count)]
    for a, b, g in links:
        if a != b:
            neighbours[a][b] = neighbours[a].get(b, 0.0) + g
            neighbours[b][a] = neighbours[b].get(a, 0.0) + g
    # nodes that no path joins to ground keep 0 V; a current injected there has nowhere to go
    reached, stack = set(grounded), list(grounded)
    while stack:
        for other in neighbours[stack.pop()]:
            if other not in reached:
                reached.add(other)
                stack.append(other)
    stranded = [node for node in range(count) if node not in reached and abs(injected[node]) > EM_NONE_MA]
    if stranded:
        raise RuleError(f"current injected at node {stranded[0]} has no path to the pin")
    for node in range(count):
        if node not in reached:
            neighbours[node] = {}
    diagonal = [sum(row.values()) for row in neighbours]
    rhs = list(injected)
    done = set(grounded) | {node for node in range(count) if node not in reached}
    for node in grounded:
        for other in neighbours[node]:
            del neighbours[other][node]
        neighbours[node] = {}
    heap = [(len(neighbours[node]), node) for node in range(count) if node not in done]
    heapq.heapify(heap)
    eliminated = []
    while heap:
        degree, k = heapq.heappop(heap)
        if k in done or degree != len(neighbours[k]):
            continue
        done.add(k)
        row, dk = neighbours[k], diagonal[k]
        eliminated.append((k, dk, dict(row), rhs[k]))
        items = list(row.items())
        for i, gi in items:
            del neighbours[i][k]
            diagonal[i] -= gi * gi / dk
            rhs[i] += gi * rhs[k] / dk
            for j, gj in items:
                if j != i:
                    neighbours[i][j] = neighbours[i].get(j, 0.0) + gi * gj / dk
            heapq.heappush(heap, (len(neighbours[i]), i))
        neighbours[k] = {}
    voltage = [0.0] * count
    for k, dk, row, bk in reversed(eliminated):
        voltage[k] = (bk + sum(g * voltage[j] for j, g in row.items())) / dk
    return voltage


class _Wiring:
    """The metal and cuts of a flattened cell as KLayout nets, with its labels and devices."""

    def __init__(self, layout, cell, table):
        needed = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing"] + [f"{name}.drawing" for name in
                                                                         EM_CONDUCTORS + EM_CUTS]
        missing = [name for name in needed if name not in table]
        if missing:
            raise RuleError(f"the layer table has no {', '.join(missing)}")
        self.dbu = layout.dbu
        flat = db.Layout()
        flat.dbu = layout.dbu
        top = flat.create_cell(cell.name)
        top.copy_tree(cell)
        top.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
        self.layers = {}
        for name in EM_CONDUCTORS + EM_CUTS:
            self.layers[name] = self.l2n.make_layer(flat.layer(*table[f"{name}.drawing"]), name)
        for lower, cut, upper in zip(EM_CONDUCTORS, EM_CUTS, EM_CONDUCTORS[1:]):
            self.l2n.connect(self.layers[lower])
            self.l2n.connect(self.layers[lower], self.layers[cut])
            self.l2n.connect(self.layers[cut], self.layers[upper])
        self.l2n.connect(self.layers[EM_CONDUCTORS[-1]])
        self.l2n.extract_netlist()
        # labels: name -> [(conductor, point)]
        self.labels = {}
        for name in EM_CONDUCTORS:
            if f"{name}.text" not in table:
                continue
            index = layout.find_layer(*table[f"{name}.text"])
            if index is None:
                continue
            shapes = cell.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text():
                    point = shapes.trans() * shape.text.trans * db.Point(0, 0)
                    self.labels.setdefault(shape.text_string, []).append((name, point))
                shapes.next()
        # devices: instance name (GDS property 61, as Magic writes it) -> instance
        self.devices = {}
        for instance in cell.each_inst():
            name = instance.property(61)
            if name is not None:
                self.devices[str(name)] = instance
        self.layout, self.table = layout, table

    def net_at(self, conductor, point):
        return self.l2n.probe_net(self.layers[conductor], point)

    def device_region(self, instance, name):
        index = self.layout.find_layer(*self.table[name])
        if index is None:
            return db.Region()
        return db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.trans)

    def contacts(self, name):
        """The contacts of a device that can carry its current, each with its share of the device's current
        on the contact's net: {net cluster: (net, [(contact box, weight)])}. A transistor's current leaves by
        its contacts on Activ, each diffusion strip taking as much as the channel width beside it; a device
        without a channel (a resistor) shares it equally over its contacts on each net."""
        instance = self.devices[name]
        activ = self.device_region(instance, "Activ.drawing")
        poly = self.device_region(instance, "GatPoly.drawing")
        cuts = self.device_region(instance, "Cont.drawing")
        channels = activ & poly
        strips = []
        if channels.is_empty():
            strips = [(db.Region(cut), 1.0) for cut in cuts.each()]
        else:
            depth = max(1, round(0.01 / self.dbu))
            for island in (activ - poly).each():
                island = db.Region(island)
                weight = (island.sized(depth) & channels).area() / depth
                if weight > 0:
                    strips.append((island, weight))
        found = {}
        for region, weight in strips:
            on_strip = list(cuts.interacting(region).each()) if not channels.is_empty() else list(region.each())
            for cut in on_strip:
                box = cut.bbox()
                net = self.net_at("Metal1", box.center())
                if net is None:
                    continue
                entry = found.setdefault(net.cluster_id, (net, []))
                entry[1].append((box, weight / len(on_strip)))
        return found


def _em_net(wiring, cell_name, currents):
    """The margins of one net, [(class, margin, carried, allowed, where)] in mA, and the loops of its wiring.
    The net's metal is cut into rectangles (KLayout's horizontal trapezoids), each into a grid of pieces at
    every cut, contact, label and neighbour; a straight line across the metal is a cross-section, which
    carries the currents of the links across it against the limit of a line of its length."""
    where = f"{cell_name} net {currents.name}"
    # the net: the pin's, or the one that every terminal touches
    candidates, terminals = None, []
    if currents.pin is not None:
        if currents.pin not in wiring.labels:
            raise RuleError(f"{where}: {cell_name} has no label {currents.pin}")
        nets = {}
        for conductor, point in wiring.labels[currents.pin]:
            net = wiring.net_at(conductor, point)
            if net is not None:
                nets[net.cluster_id] = net
        if len(nets) != 1:
            raise RuleError(f"{where}: the label {currents.pin} lies on {len(nets)} nets of metal")
        candidates = nets
    for name, current in currents.terminals.items():
        if name in wiring.devices:
            on_nets = wiring.contacts(name)
            terminals.append((name, current, on_nets, None))
            touched = {cluster: net for cluster, (net, _) in on_nets.items()}
        elif name in wiring.labels:
            touched, points = {}, {}
            for conductor, point in wiring.labels[name]:
                net = wiring.net_at(conductor, point)
                if net is not None:
                    touched[net.cluster_id] = net
                    points.setdefault(net.cluster_id, []).append((conductor, point))
            terminals.append((name, current, None, points))
        else:
            raise RuleError(f"{where}: {cell_name} has no device or label {name}")
        if not touched:
            raise RuleError(f"{where}: {name} touches no metal")
        if candidates is None:
            candidates = touched
        else:
            common = {cluster: net for cluster, net in candidates.items() if cluster in touched}
            if not common:
                if currents.pin is not None:
                    raise RuleError(f"{where}: {name} has no contact on the net of the pin {currents.pin}")
                raise RuleError(f"{where}: no net of {cell_name} joins {', '.join(currents.terminals)}")
            candidates = common
    if len(candidates) != 1:
        raise RuleError(f"{where}: {len(candidates)} nets join {', '.join(currents.terminals)}; give a pin")
    (cluster, net), = candidates.items()
    balance = sum(currents.terminals.values())
    if currents.pin is None and abs(balance) > 1e-3 * max(abs(value) for value in currents.terminals.values()):
        raise RuleError(f"{where}: the terminals' currents add to {balance:.4g} mA and the net has no pin")

    # slabs of metal and the cuts between them
    slabs, index, merged = {}, {}, {}
    for conductor in EM_CONDUCTORS:
        region = wiring.l2n.shapes_of_net(net, wiring.layers[conductor], True)
        region.merge()
        merged[conductor] = region
        slabs[conductor] = [_Slab(conductor, piece.bbox()) for piece in
                            region.decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]
        index[conductor] = _Index(slabs[conductor])
    # loops of the wiring: merged shapes and groups of cuts as nodes, a group's shapes on both sides as edges
    cuts, nodes, edges = [], 0, 0
    for conductor in EM_CONDUCTORS:
        for polygon in merged[conductor].each():
            nodes, edges = nodes + 1, edges + polygon.holes()
    for lower, cut, upper in zip(EM_CONDUCTORS, EM_CUTS, EM_CONDUCTORS[1:]):
        region = wiring.l2n.shapes_of_net(net, wiring.layers[cut], True)
        grow = round(EM_GROUP_UM / 2 / wiring.dbu)
        for number, group in enumerate(region.sized(grow).merged().each()):
            group_region = region.interacting(db.Region(group))
            nodes += 1
            edges += merged[lower].interacting(group_region).count() + merged[upper].interacting(group_region).count()
            members = [piece.bbox() for piece in group_region.each()]
            for box in members:
                cuts.append((cut, lower, upper, box, (cut, number), len(members)))
    injections = []
    for name, current, on_nets, points in terminals:
        if on_nets is not None:
            boxes = on_nets[cluster][1]
            total = sum(weight for _, weight in boxes)
            for box, weight in boxes:
                injections.append(("Metal1", box, current * weight / total, name, True))
        else:
            for conductor, point in points[cluster]:
                injections.append((conductor, db.Box(point, point), current / len(points[cluster]), name, False))
    grounds = [] if currents.pin is None else [(c, p) for c, p in wiring.labels[currents.pin]
                                              if wiring.net_at(c, p) is not None
                                              and wiring.net_at(c, p).cluster_id == cluster]

    # cut the slabs where cuts, contacts and neighbours meet them
    def touching(conductor, box):
        return [slab for slab in index[conductor].touching(box) if (slab.box & box).area() > 0 or box.area() == 0]

    for _, lower, upper, box, _, _ in cuts:
        for slab in touching(lower, box) + touching(upper, box):
            slab.cut(box)
    # a contact is a piece of its own; a label's point lies in a strip 2 dbu wide across its slab's narrow side
    for conductor, box, _, _, is_contact in injections:
        if is_contact:
            for slab in touching(conductor, box):
                slab.cut(box)
    labelled = [(conductor, box.center()) for conductor, box, _, _, is_contact in injections if not is_contact]
    for conductor, point in labelled + grounds:
        for slab in index[conductor].touching(db.Box(point, point))[:1]:
            if slab.box.width() >= slab.box.height():
                slab.cut(db.Box(point.x - 1, slab.box.bottom, point.x + 1, slab.box.top))
            else:
                slab.cut(db.Box(slab.box.left, point.y - 1, slab.box.right, point.y + 1))
    # neighbouring slabs: one above the other, or (where KLayout kept a taller slab whole) side by side
    above, beside = [], []
    for conductor in EM_CONDUCTORS:
        by_bottom, by_left = {}, {}
        for slab in slabs[conductor]:
            by_bottom.setdefault(slab.box.bottom, []).append(slab)
            by_left.setdefault(slab.box.left, []).append(slab)
        for slab in slabs[conductor]:
            for other in by_bottom.get(slab.box.top, ()):
                left, right = max(slab.box.left, other.box.left), min(slab.box.right, other.box.right)
                if right > left:
                    above.append((slab, other, left, right))
                    for piece in (slab, other):
                        piece.cut(db.Box(left, piece.box.bottom, right, piece.box.top))
            for other in by_left.get(slab.box.right, ()):
                bottom, top = max(slab.box.bottom, other.box.bottom), min(slab.box.top, other.box.top)
                if top > bottom:
                    beside.append((slab, other, bottom, top))
                    for piece in (slab, other):
                        piece.cut(db.Box(piece.box.left, bottom, piece.box.right, top))
    # a cut line runs on through the neighbours it meets, so that a cross-section is cut in every slab
    changed = True
    while changed:
        changed = False
        for pairs, along in ((above, "xs"), (beside, "ys")):
            for slab, other, _, _ in pairs:
                for one, two in ((slab, other), (other, slab)):
                    low, high = ((two.box.left, two.box.right) if along == "xs" else (two.box.bottom, two.box.top))
                    for value in getattr(one, along):
                        if low < value < high and value not in getattr(two, along):
                            getattr(two, along).add(value)
                            changed = True
    count = 0
    for conductor in EM_CONDUCTORS:
        for slab in slabs[conductor]:
            count += slab.freeze(count)

    # the network: pieces, then one node per cut
    # pieces of cross-sections: (layer, across x (a vertical line) or not, its coordinate, from, to, [links])
    links, sections = [], []
    um = wiring.dbu

    def link(a, b, g):
        links.append((a, b, g))
        return len(links) - 1

    for conductor in EM_CONDUCTORS:
        sheet = EM_SHEET_OHM[conductor]
        for slab in slabs[conductor]:
            xs, ys = slab.xs, slab.ys
            for i in range(1, len(xs) - 1):
                members = []
                for j in range(len(ys) - 1):
                    length = ((xs[i + 1] - xs[i - 1]) / 2) * um
                    conductance = (ys[j + 1] - ys[j]) * um / (sheet * length)
                    members.append(link(slab.node(i - 1, j), slab.node(i, j), conductance))
                sections.append((conductor, True, xs[i], ys[0], ys[-1], members))
            for j in range(1, len(ys) - 1):
                members = []
                for i in range(len(xs) - 1):
                    length = ((ys[j + 1] - ys[j - 1]) / 2) * um
                    conductance = (xs[i + 1] - xs[i]) * um / (sheet * length)
                    members.append(link(slab.node(i, j - 1), slab.node(i, j), conductance))
                sections.append((conductor, False, ys[j], xs[0], xs[-1], members))
    # across each face between two slabs, each slab's last or first row of cells against the other's
    for pairs, vertical in ((above, False), (beside, True)):
        for slab, other, start, end in pairs:
            sheet = EM_SHEET_OHM[slab.layer]
            mine, theirs = (slab.ys, other.ys) if vertical else (slab.xs, other.xs)
            deep, their_deep = (slab.xs, other.xs) if vertical else (slab.ys, other.ys)
            length = ((deep[-1] - deep[-2]) + (their_deep[1] - their_deep[0])) / 2 * um
            last = len(deep) - 2
            members = []
            for i in range(len(mine) - 1):
                for k in range(len(theirs) - 1):
                    overlap = min(mine[i + 1], theirs[k + 1]) - max(mine[i], theirs[k])
                    if overlap > 0:
                        ends = ((slab.node(last, i), other.node(0, k)) if vertical
                                else (slab.node(i, last), other.node(k, 0)))
                        members.append(link(*ends, overlap * um / (sheet * length)))
            face = slab.box.right if vertical else slab.box.top
            sections.append((slab.layer, vertical, face, start, end, members))
    groups = {}
    for cut, lower, upper, box, group, size in cuts:
        node, count = count, count + 1
        conductance = 2.0 / EM_CUT_OHM[cut]
        sides = []
        for conductor in (lower, upper):
            pieces = [(n, area) for slab in touching(conductor, box) for n, area in slab.overlapping(box)]
            area = sum(a for _, a in pieces)
            sides.append([link(node, n, conductance * a / area) for n, a in pieces])
        entry = groups.setdefault(group, (cut, size, [], box))
        entry[2].append(sides[0])
        groups[group] = (cut, size, entry[2], entry[3] + box)
    injected = [0.0] * count
    contacts = []
    for conductor, box, current, name, is_contact in injections:
        point = box.center()
        slab = next(iter(index[conductor].touching(db.Box(point, point))), None)
        if slab is None:
            raise RuleError(f"{where}: the terminal {name} lies off the net's {conductor}")
        injected[slab.at(point)] += current
        if is_contact:
            contacts.append((abs(current), name, point))
    ground_nodes = set()
    for conductor, point in grounds:
        for slab in index[conductor].touching(db.Box(point, point)):
            ground_nodes.add(slab.at(point))
    if not ground_nodes:
        ground_nodes.add(max(range(count), key=lambda n: abs(injected[n])))

    try:
        voltage = _solve(count, links, injected, sorted(ground_nodes))
    except RuleError as error:
        raise RuleError(f"{where}: {error}") from None
    flow = [g * (voltage[a] - voltage[b]) for a, b, g in links]

    margins = []

    def place(point):
        return f"{point.x * um:.2f}, {point.y * um:.2f}"

    # a cross-section is a straight cut through the metal: the pieces on one line that touch are one
    merged_sections = []
    for key in sorted({(layer, across, c) for layer, across, c, _, _, _ in sections}):
        pieces = sorted((lo, hi, members) for layer, across, c, lo, hi, members in sections
                        if (layer, across, c) == key)
        for lo, hi, members in pieces:
            last = merged_sections[-1] if merged_sections else None
            if last is not None and last[0] == key and lo <= last[2]:
                merged_sections[-1] = (key, last[1], max(last[2], hi), last[3] + members)
            else:
                merged_sections.append((key, lo, hi, list(members)))
    sections = []
    for (layer, across, c), lo, hi, members in merged_sections:
        middle = (lo + hi) // 2
        sections.append((layer, (hi - lo) * um, members, db.Point(c, middle) if across else db.Point(middle, c)))
    for layer, width, members, point in sections:
        carried = sum(abs(flow[m]) for m in members)
        if carried > EM_NONE_MA:
            allowed = em_line_limit(layer, width)
            margins.append((layer, allowed - carried, carried, allowed,
                            f"{where}, {width:.2f} um of {layer} at {place(point)}"))
    for group, (cut, size, lower_links, box) in groups.items():
        carried = sum(abs(sum(flow[m] for m in members)) for members in lower_links)
        if carried > EM_NONE_MA:
            allowed = size * EM_CUT_MA[cut]
            margins.append((cut, allowed - carried, carried, allowed,
                            f"{where}, {size} {cut} cut{'s' if size > 1 else ''} at {place(box.center())}"))
    for carried, name, point in contacts:
        if carried > EM_NONE_MA:
            margins.append(("Cont", EM_CUT_MA["Cont"] - carried, carried, EM_CUT_MA["Cont"],
                            f"{where}, a contact of {name} at {place(point)}"))
    return margins, edges - nodes + 1


def em_margins(layout, cell, nets, table):
    """Electromigration margins of a cell's wiring for the currents of its nets ([NetCurrents]):
    {figure name: Figure}, the smallest margin (allowed less carried, in mA) of each layer class and of all."""
    wiring = _Wiring(layout, cell, table)
    found, notes = [], []
    for currents in nets:
        margins, loops = _em_net(wiring, cell.name, currents)
        if not margins:
            raise RuleError(f"{cell.name} net {currents.name}: no wiring carries its currents")
        found += [(margin, currents) for margin in margins]
        if loops > 0:
            notes.append(f"{currents.name} ({loops})")
    figures = {}

    def figure(item):
        (layer, margin, carried, allowed, where), currents = item
        side = "below" if carried <= allowed else "above"
        return Figure(margin, f"{where} carries {carried:.3f} of {allowed:.3f} mA, "
                              f"{abs(1 - carried / allowed):.0%} {side} the limit")

    for layer in ["Cont"] + EM_CUTS + EM_CONDUCTORS:
        mine = [item for item in found if item[0][0] == layer]
        if mine:
            figures[f"em_{layer.lower()}_margin_ma"] = figure(min(mine, key=lambda item: item[0][1]))
    least = figure(min(found, key=lambda item: item[0][1]))
    runs = sorted({f"{currents.run}, {currents.corner}" for currents in nets})
    least.note += f"; currents from {'; '.join(runs)}"
    if notes:
        least.note += "; loops of wiring (the count in brackets) divided by a DC solve: " + ", ".join(notes)
    figures["em_margin_ma"] = least
    return figures


def feed_em_margins(path, cell, feed, table_path):
    """Electromigration margins of a feed's metals and cuts from python/lo6g/inductance.py's current spread."""
    options = feed.options
    split = inductance.split
    try:
        found = inductance.estimate(path, cell, split(options["pins"]), split(options["layers"]),
                                    split(options.get("vias", "")), options["tap"], options.get("tap_area_max"),
                                    table_path=table_path, current_ma=feed.current_ma)
    except inductance.InductanceError as error:
        raise RuleError(f"{cell}: {error}") from None
    figures = {name: Figure(value) for name, value in found.items() if name.startswith("em_")}
    figures["em_margin_ma"].note = (f"alternating {feed.current_ma:g} mA through {options['pins']}, "
                                    f"taken against the DC limits; from {feed.run}, {feed.corner}")
    return figures


def measure(path, cell=None, table_path=LAYER_TABLE, currents=None):
    """The margins of a GDS; with currents ({cell: [NetCurrents]}) those of electromigration too, for the cells
    that the table has."""
    table = layer_table(table_path)
    layout, top = read_core(path, cell)
    figures = {"lu_b_margin_um": LU_B_UM - farthest_from_ties(*lu_b_regions(layout, top, table), layout.dbu)}

    found = {}
    for metal, rules in METAL_RULES.items():
        margin = wide_space_margin(_region(layout, top, table, f"{metal}.drawing"), rules, layout.dbu)
        if margin is not None:
            found[f"{metal.lower()}_wide_space_margin_um"] = margin
    if not found:
        raise RuleError(f"no wide line on any metal layer has a neighbour within {SEARCH_UM:g} um beyond its rule")
    figures.update(found)
    figures["wide_space_margin_um"] = min(found.values())
    if currents is not None:
        if isinstance(currents.get(top.name), FeedCurrent):
            figures.update(feed_em_margins(path, top.name, currents[top.name], table_path))
        elif top.name in currents:
            figures.update(em_margins(layout, top, currents[top.name], table))
        else:
            print(f"note: the currents name no nets of {top.name}, which gets no electromigration margins",
                  file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing margins of a GDS, in um, and "
                                                 "electromigration margins, in mA.")
    parser.add_argument("gds", help="the drawn core")
    parser.add_argument("--cell", help="cell to measure (the single top cell otherwise)")
    parser.add_argument("--layers", default=str(LAYER_TABLE), help="the kit's KLayout layer properties")
    parser.add_argument("--currents", help="TOML table of the currents of each cell's nets (layout/currents.toml)")
    arguments = parser.parse_args(argv)
    try:
        currents = None if arguments.currents is None else read_currents(arguments.currents)
        figures = measure(arguments.gds, arguments.cell, arguments.layers, currents)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.4f}" + (f"  # {value.note}" if getattr(value, "note", "") else "")
                    for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
