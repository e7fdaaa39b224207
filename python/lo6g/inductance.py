"""Series wiring inductance and resistance of a drawn two-terminal differential feed, by partial inductances.

The nets are the pieces of the chosen metals (joined by the chosen vias) under the two pin labels. A tap is a
merged shape of the tap layer; it belongs to the net of the lowest chosen metal over it. Current I enters net 1
at its pin, leaves it at the cells over its taps (equal shares, each spread by area), comes back into net 2 at
its taps and leaves it at its pin. The metals are cut into bar cells, the DC current distribution is solved as a
resistive network, and each cell carries the mean x and y current of its faces. The loop inductance is the sum
over pairs of parallel cells of I_a I_b M_ab / I^2 over both nets: M_ab is the exact integral of 1/r over two
bars (Hoer and Love; on the diagonal it is Ruehli's partial self inductance of a rectangular bar) for cells near
each other and Grover's parallel filaments with offsets for the rest; cells at right angles have none. Left
out: vertical current in vias, anything beyond the pins and the taps, and the skin and proximity effects (the
distribution is the DC one).
"""

import argparse
import bisect
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db
import numpy as np

LAYER_TABLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Bottom and top above Activ in um, from the SG13G2 stackup in EM Simulation Overview, "Stacked Technology
# using openEMS flow" (their differences are the thicknesses of SG13G2 Process Specification, Section 2.16),
# and sheet resistance in ohm/sq, the targets of SG13G2 Process Specification, Section 2.13.
METALS = {
    "Metal1": (1.04, 1.46, 0.110),
    "Metal2": (2.00, 2.49, 0.088),
    "Metal3": (3.03, 3.52, 0.088),
    "Metal4": (4.06, 4.55, 0.088),
    "Metal5": (5.09, 5.58, 0.088),
    "TopMetal1": (6.4303, 8.4303, 0.018),
    "TopMetal2": (11.2303, 14.2303, 0.011),
}
# The metals that a via joins and its resistance per cut in ohm, targets of SG13G2 Process Specification,
# Section 2.14. Each via shape is one cut, as Magic writes them.
VIAS = {
    "Via1": ("Metal1", "Metal2", 9.0),
    "Via2": ("Metal2", "Metal3", 9.0),
    "Via3": ("Metal3", "Metal4", 9.0),
    "Via4": ("Metal4", "Metal5", 9.0),
    "TopVia1": ("Metal5", "TopMetal1", 2.2),
    "TopVia2": ("TopMetal1", "TopMetal2", 1.1),
}

# SG13G2 Process Specification Rev. 1.2, Section 2.15, 11 years at 105 C: a line up to the width (um) carries the
# current (mA), a wider one the density (mA/um) times its width; each cut carries its current.
EM_LINE = {
    "Metal1": (0.36, 0.36, 1.0),
    "Metal2": (0.3, 0.6, 2.0),
    "Metal3": (0.3, 0.6, 2.0),
    "Metal4": (0.3, 0.6, 2.0),
    "Metal5": (0.3, 0.6, 2.0),
    "TopMetal1": (0.0, 0.0, 15.0),
    "TopMetal2": (0.0, 0.0, 16.0),
}
EM_CUT_MA = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

MU0_4PI = 0.1      # pH/um
NEAR = 3.0         # pairs closer than this many times the larger cell's largest side get the exact bar integral
CHUNK = 2_000_000  # pair terms held at once in the mutual-inductance sums
MAX_NODES = 9000   # cells of one net, solved densely (two copies of the matrix stay under 1.3 GB)
QUIET = 1e-9       # a cell's x or y current below this share of I carries no inductance


class InductanceError(Exception):
    """A file, cell, layer, label or net that the estimate can't use."""


def layer_table(path=LAYER_TABLE, error_class=None):
    """Layer and datatype of each name in the kit's KLayout layer properties."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise (error_class or InductanceError)(f"can't read the layer table {path}: {error}") from None
    table = {}
    for properties in root.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            table.setdefault(name.strip(), (int(layer), int(datatype)))
    return table


def layer_name(name, known):
    """The table name (with .drawing unless a purpose is given) and the stack name of a layer argument."""
    base = name.split(".")[0]
    if base not in known:
        raise InductanceError(f"unknown layer {name}: not one of {', '.join(known)}")
    return (name if "." in name else f"{name}.drawing"), base


def read_cell(path, cell, error_class=None):
    """The layout and its top cell (or the named one)."""
    error_class = error_class or InductanceError
    if not Path(path).is_file():
        raise error_class(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise error_class(f"can't read {path}: {error}") from None
    if cell is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise error_class(f"{path} has {len(tops)} top cells; name one with --cell")
        return layout, tops[0]
    if not layout.has_cell(cell):
        raise error_class(f"{path} has no cell {cell}")
    return layout, layout.cell(cell)


def shapes(layout, cell, table, name):
    """The flattened, unmerged shapes of a layer, which must have some."""
    if name not in table:
        raise InductanceError(f"the layer table has no {name}")
    index = layout.find_layer(*table[name])
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise InductanceError(f"{cell.name} has no shapes on {name} ({table[name][0]}/{table[name][1]})")
    return region


def pin_spots(layout, cell, table, metals, name):
    """(metal index, pin shapes, point) of each label `name` of the cell itself on a metal's text, label or pin
    layer: current enters at the metal's pin shapes under the label, or if there are none, at the point."""

    def layer(metal, purpose):
        return layout.find_layer(*table.get(f"{metal}.{purpose}", (-1, -1)))
    spots = []
    for k, metal in enumerate(metals):
        pins = db.Region() if layer(metal, "pin") is None else db.Region(cell.shapes(layer(metal, "pin")))
        for purpose in ("text", "label", "pin"):
            if layer(metal, purpose) is None:
                continue
            for shape in cell.shapes(layer(metal, purpose)).each():
                if shape.is_text() and shape.text_string == name:
                    point = db.Point(shape.text.x, shape.text.y)
                    spots.append((k, db.Region([p for p in pins.each() if p.inside(point)]), point))
    if not spots:
        raise InductanceError(f"no label {name} on {', '.join(metals)} in {cell.name}")
    return spots


def lines(coordinates, mesh):
    """The sorted coordinates with each gap wider than mesh split evenly."""
    points = sorted(set(coordinates))
    out = [points[0]]
    for low, high in zip(points, points[1:]):
        parts = math.ceil((high - low) / mesh)
        out += [low + round(k * (high - low) / parts) for k in range(1, parts + 1)]
    return out


def rectangles(region, cuts, mesh):
    """Cells (x1, y1, x2, y2) in dbu of a merged region. Each polygon is decomposed into rectangles, and all of
    them are cut along one set of lines: the rectangles' sides, the sides of the cuts over the polygon and lines
    between them at most mesh apart. So neighbouring cells share whole faces and no cell straddles a cut's side."""
    cells = []
    for polygon in region.each():
        pieces = [piece.bbox() for piece in polygon.decompose_convex(polygon.PO_any)]
        inner = [point for cut in (cuts & db.Region(polygon)).each() for point in cut.each_point_hull()]
        xs = lines([b.left for b in pieces] + [b.right for b in pieces] + [p.x for p in inner], mesh)
        ys = lines([b.bottom for b in pieces] + [b.top for b in pieces] + [p.y for p in inner], mesh)
        for b in pieces:
            x = xs[bisect.bisect_left(xs, b.left):bisect.bisect_right(xs, b.right)]
            y = ys[bisect.bisect_left(ys, b.bottom):bisect.bisect_right(ys, b.top)]
            cells += [(x1, y1, x2, y2) for x1, x2 in zip(x, x[1:]) for y1, y2 in zip(y, y[1:])]
    return cells


def touching(lo, hi, a1, a2, layer):
    """Pairs (i, j) of cells on one layer where i's high edge is j's low edge and their spans overlap."""
    starts = {}
    for j, key in enumerate(zip(layer.tolist(), lo.tolist())):
        starts.setdefault(key, []).append(j)
    pairs = [(i, j) for i, key in enumerate(zip(layer.tolist(), hi.tolist())) for j in starts.get(key, ())
             if min(a2[i], a2[j]) > max(a1[i], a1[j])]
    return np.array(pairs, dtype=int).reshape(-1, 2)


def containing(cells, layer, k, x, y):
    """The index of the cell on metal k that contains (x, y) in dbu, or -1."""
    hit = np.nonzero((layer == k) & (cells[:, 0] <= x) & (x < cells[:, 2])
                     & (cells[:, 1] <= y) & (y < cells[:, 3]))[0]
    return hit[0] if len(hit) else -1


def inside(cells, layer, k, region):
    """Cells on metal k whose centre lies in the region."""
    found = []
    for polygon in region.each():
        box = polygon.bbox()
        cx, cy = (cells[:, 0] + cells[:, 2]) // 2, (cells[:, 1] + cells[:, 3]) // 2
        near = np.nonzero((layer == k) & (box.left <= cx) & (cx <= box.right)
                          & (box.bottom <= cy) & (cy <= box.top))[0]
        found += [i for i in near if polygon.is_box() or polygon.inside(db.Point(int(cx[i]), int(cy[i])))]
    return np.array(sorted(set(found)), dtype=int)


def components(n, links):
    parent = list(range(n))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    for a, b in links.tolist():
        parent[root(a)] = root(b)
    return np.array([root(i) for i in range(n)])


def filament(u, d):
    """Grover's parallel filaments at distance d: the double integral of 1/r along them is the signed sum of this
    over their four end-to-end distances u."""
    return u * np.arcsinh(u / d) - np.sqrt(u * u + d * d)


def corner(x, y, z):
    """Hoer and Love's function, whose sixth mixed derivative d2x d2y d2z is 1/r."""
    x2, y2, z2 = x * x, y * y, z * z
    rho = np.sqrt(x2 + y2 + z2)
    out = (x2 * x2 + y2 * y2 + z2 * z2 - 3 * (x2 * y2 + y2 * z2 + z2 * x2)) * rho / 60
    for a, b2, c2 in ((x, y2, z2), (y, x2, z2), (z, x2, y2)):
        r = np.sqrt(b2 + c2)
        term = (b2 * c2 / 4 - (b2 * b2 + c2 * c2) / 24) * a * np.arcsinh(a / np.where(r > 0, r, 1))
        out += np.where(r > 0, term, 0)
    for a, b, c in ((x, y, z), (x, z, y), (y, z, x)):
        den = c * rho
        out -= np.where(den != 0, a * b * c ** 3 / 6 * np.arctan(a * b / np.where(den != 0, den, 1)), 0)
    return out


def differences(a1, a2, b1, b2):
    """The four end-to-end distances along one axis with the signs of a double integral over [a1, a2] x [b1, b2]."""
    return ((b2 - a1, 1), (b1 - a1, -1), (b2 - a2, -1), (b1 - a2, 1))


def bar_integral(a, b):
    """The integral of 1/r over two boxes a and b, arrays (n, 6) of x1 x2 y1 y2 z1 z2."""
    total = 0.0
    for u, su in differences(a[:, 0], a[:, 1], b[:, 0], b[:, 1]):
        for v, sv in differences(a[:, 2], a[:, 3], b[:, 2], b[:, 3]):
            for w, sw in differences(a[:, 4], a[:, 5], b[:, 4], b[:, 5]):
                total = total + su * sv * sw * corner(u, v, w)
    return total


def parallel_sum(box, current, axis):
    """The sum over pairs of I_a I_b M_ab in pH of bars along axis 0 (x) or 1 (y); box (n, 6) in um."""
    n = len(current)
    if n == 0:
        return 0.0
    across = 1 - axis
    centre, size = (box[:, ::2] + box[:, 1::2]) / 2, box[:, 1::2] - box[:, ::2]
    section = size[:, across] * size[:, 2]
    reach = NEAR * size.max(axis=1)
    floor = 1e-6 * size.min()  # far cells on one line: the filament sum is finite as d goes to 0
    total, step = 0.0, max(1, CHUNK // n)
    for start in range(0, n, step):
        # rows against themselves and the later cells: the upper triangle, each pair once
        rows, cols = slice(start, min(start + step, n)), slice(start, n)
        apart = centre[cols][None, :, :] - centre[rows][:, None, :]
        distance = np.maximum(np.hypot(apart[..., across], apart[..., 2]), floor)
        lo, hi = box[rows, None, 2 * axis], box[rows, None, 2 * axis + 1]
        mutual = sum(sign * filament(u, distance) for u, sign in differences(lo, hi, box[None, cols, 2 * axis],
                                                                              box[None, cols, 2 * axis + 1]))
        gap = np.maximum(np.abs(apart) - (size[rows, None, :] + size[None, cols, :]) / 2, 0)
        near = np.sqrt((gap ** 2).sum(axis=2)) < np.maximum(reach[rows, None], reach[None, cols])
        i, j = np.nonzero(np.triu(near))
        i_, j_ = start + i, start + j
        mutual[i, j] = exact(size[i_], size[j_], apart[i, j]) / (section[i_] * section[j_])
        mutual = np.triu(mutual)
        diagonal = np.diagonal(mutual)
        total += 2 * current[rows] @ mutual @ current[cols] - diagonal @ current[rows] ** 2
    return MU0_4PI * total


def exact(size_a, size_b, apart):
    """bar_integral of pairs of boxes given by their sizes and the offset between their centres, each shape of
    pair once: on a mesh most near pairs repeat a few shapes."""
    shape = np.round(np.column_stack([size_a, size_b, apart]) * 2e4).astype(np.int64)
    unique, index = np.unique(shape, axis=0, return_inverse=True)
    sa, sb, centre = unique[:, 0:3] / 2e4, unique[:, 3:6] / 2e4, unique[:, 6:9] / 2e4
    a = np.stack([-sa / 2, sa / 2], axis=2).reshape(-1, 6)
    b = np.stack([centre - sb / 2, centre + sb / 2], axis=2).reshape(-1, 6)
    return bar_integral(a, b)[index.ravel()]


def metal_regions(layout, top, table, metal_layers):
    regions = []
    for name, _ in metal_layers:
        region = shapes(layout, top, table, name).merged()
        if not region.non_rectilinear().is_empty():
            raise InductanceError(f"{name} has shapes that are not Manhattan")
        regions.append(region)
    return regions


def find_taps(tap_shapes, regions, dbu):
    """(metal index, part of that metal over the tap, tap area in um2) of each merged tap shape under a metal:
    the current leaves at the lowest chosen metal over the tap."""
    taps = []
    for polygon in tap_shapes.merged().each():
        over = [k for k, region in enumerate(regions) if not (region & db.Region(polygon)).is_empty()]
        if over:
            taps.append((over[0], db.Region(polygon) & regions[over[0]], polygon.area() * dbu * dbu))
    return taps


def face_links(cells, layer, sheet):
    """(i, j, conductance, axis) of the faces between touching cells of a metal, i west of (or under) j."""
    width, height = cells[:, 2] - cells[:, 0], cells[:, 3] - cells[:, 1]
    faces = []
    for axis, (lo, hi, a1, a2, size) in enumerate(((0, 2, 1, 3, width), (1, 3, 0, 2, height))):
        pairs = touching(cells[:, lo], cells[:, hi], cells[:, a1], cells[:, a2], layer)
        i, j = pairs[:, 0], pairs[:, 1]
        shared = np.minimum(cells[i, a2], cells[j, a2]) - np.maximum(cells[i, a1], cells[j, a1])
        faces.append((i, j, shared / ((sheet[i] * size[i] + sheet[j] * size[j]) / 2), axis))
    return faces


def via_links(cut_shapes, cells, layer, below, above, ohm):
    """(i, j, conductance) of each cut, joining the cells over its centre on the metals below and above it."""
    ends = []
    for polygon in cut_shapes.each():
        x, y = polygon.bbox().center().x, polygon.bbox().center().y
        ends.append((containing(cells, layer, below, x, y), containing(cells, layer, above, x, y)))
    ends = np.array([pair for pair in ends if min(pair) >= 0], dtype=int).reshape(-1, 2)
    return ends[:, 0], ends[:, 1], np.full(len(ends), 1 / ohm)


def solve(nodes, a, b, g, feed):
    """Potentials of the nodes (the first at 0) and the power, for the links (a, b, g) among them and the currents
    fed into the cells."""
    local = np.full(len(feed), -1)
    local[nodes] = np.arange(len(nodes))
    mine = local[a] >= 0
    la, lb, lg = local[a[mine]], local[b[mine]], g[mine]
    matrix = np.zeros((len(nodes), len(nodes)))
    for row, col, value in ((la, la, lg), (lb, lb, lg), (la, lb, -lg), (lb, la, -lg)):
        np.add.at(matrix, (row, col), value)
    volts = np.zeros(len(nodes))
    if len(nodes) > 1:
        volts[1:] = np.linalg.solve(matrix[1:, 1:], feed[nodes][1:])
    return volts, float((lg * (volts[la] - volts[lb]) ** 2).sum())


def estimate(gds, cell=None, pins=("gp", "gn"), metals=("TopMetal2",), vias=(), tap="MIM.drawing",
             tap_area_max=None, mesh_um=2.0, table_path=LAYER_TABLE, current_ma=None):
    """The loop and side figures of the feed from pins[0] to its taps and from pins[1]'s taps back to pins[1],
    and with current_ma the electromigration margins of its metals and cuts at that current, in mA."""
    if mesh_um <= 0:
        raise InductanceError(f"the mesh size must be positive, not {mesh_um}")
    if len(pins) != 2 or pins[0] == pins[1]:
        raise InductanceError(f"two different pins are needed, not {','.join(pins)}")
    table = layer_table(table_path)
    metal_layers = sorted((layer_name(m, METALS) for m in metals), key=lambda pair: METALS[pair[1]][0])
    names = [base for _, base in metal_layers]
    if len(set(names)) != len(names):
        raise InductanceError(f"a metal is named twice in {','.join(metals)}")
    via_layers = [layer_name(v, VIAS) for v in vias]
    for _, via in via_layers:
        if not set(VIAS[via][:2]) <= set(names):
            raise InductanceError(f"{via} joins {' and '.join(VIAS[via][:2])}, not both among {','.join(names)}")
    tap_name = tap if "." in tap else f"{tap}.drawing"
    layout, top = read_cell(gds, cell)
    dbu, mesh = layout.dbu, max(1, round(mesh_um / layout.dbu))

    # cells of each metal, cut along the taps under it and the pins on it
    regions = metal_regions(layout, top, table, metal_layers)
    taps = find_taps(shapes(layout, top, table, tap_name), regions, dbu)
    spots = [pin_spots(layout, top, table, names, pin) for pin in pins]
    cells, layer = [], []
    for k, region in enumerate(regions):
        cuts = db.Region()
        for m, part in [(m, part) for m, part, _ in taps] + [spot[:2] for found in spots for spot in found]:
            if m == k:
                cuts += part
        found = rectangles(region, cuts, mesh)
        cells, layer = cells + found, layer + [k] * len(found)
    cells, layer = np.array(cells, dtype=np.int64), np.array(layer)
    area = (cells[:, 2] - cells[:, 0]) * (cells[:, 3] - cells[:, 1]) * dbu * dbu

    # links within the metals and through the vias, and the pieces that they join
    faces = face_links(cells, layer, np.array([METALS[name][2] for name in names])[layer])
    links = [face[:3] for face in faces]
    cut_kinds = [np.full(len(faces[0][0]) + len(faces[1][0]), "")]
    for name, via in via_layers:
        below, above, ohm = VIAS[via]
        cuts = shapes(layout, top, table, name)
        links.append(via_links(cuts, cells, layer, names.index(below), names.index(above), ohm))
        cut_kinds.append(np.full(len(links[-1][0]), via))
    a, b, g = (np.concatenate(parts) for parts in zip(*links))
    cut_kinds = np.concatenate(cut_kinds)
    group = components(len(cells), np.stack([a, b], axis=1))

    # nets from their pins, and the taps under each net
    entries, nets = [], []
    for pin, found in zip(pins, spots):
        entry = [inside(cells, layer, k, region) if not region.is_empty()
                 else [containing(cells, layer, k, point.x, point.y)] for k, region, point in found]
        entry = np.unique(np.concatenate(entry)).astype(int)
        entry = entry[entry >= 0]
        if len(entry) == 0:
            raise InductanceError(f"the label {pin} is over none of {','.join(names)}")
        if len(set(group[entry])) > 1:
            raise InductanceError(f"the pin {pin} covers {len(set(group[entry]))} separate pieces of metal")
        entries.append(entry)
        nets.append(group[entry[0]])
    if nets[0] == nets[1]:
        raise InductanceError(f"{pins[0]} and {pins[1]} are one net over {','.join(names)}")
    kept, dropped, elsewhere = [[], []], 0, 0
    for k, part, tap_area in taps:
        under = inside(cells, layer, k, part)
        on = [n for n in (0, 1) if nets[n] in set(group[under])]
        if len(on) == 2:
            where = part.bbox().center().to_dtype(dbu)
            raise InductanceError(f"a tap at {where} is under both {pins[0]} and {pins[1]}")
        if not on:
            elsewhere += 1
        elif tap_area_max is not None and tap_area > tap_area_max:
            dropped += 1
        else:
            kept[on[0]].append(under[group[under] == nets[on[0]]])
    for pin, found in zip(pins, kept):
        if not found:
            raise InductanceError(f"the net {pin} has no tap on {tap_name} over {','.join(names)} "
                                  f"({elsewhere} taps are under metal joined to neither pin)")

    # DC currents of 1 A, in at the pin of net 1 and out at its taps, in at the taps of net 2 and out at its pin,
    # each spread over its cells by area; a cell's x and y currents are the means of its faces' currents
    currents, power, cut_currents = np.zeros((2, len(cells))), [], np.zeros(len(a))
    for n, sign in ((0, 1.0), (1, -1.0)):
        nodes = np.nonzero(group == nets[n])[0]
        if len(nodes) > MAX_NODES:
            raise InductanceError(f"net {pins[n]} has {len(nodes)} cells, more than {MAX_NODES}; raise --mesh-um")
        feed = np.zeros(len(cells))
        feed[entries[n]] += sign * area[entries[n]] / area[entries[n]].sum()
        for under in kept[n]:
            feed[under] -= sign * area[under] / area[under].sum() / len(kept[n])
        volts, watts = solve(nodes, a, b, g, feed)
        power.append(watts)
        potential = np.zeros(len(cells))
        potential[nodes] = volts
        on_net = group[a] == nets[n]
        cut_currents[on_net] = np.abs(g[on_net] * (potential[a[on_net]] - potential[b[on_net]]))
        for i, j, conductance, axis in faces:
            flow = conductance * (potential[i] - potential[j]) * (group[i] == nets[n])
            np.add.at(currents[axis], i, flow / 2)
            np.add.at(currents[axis], j, flow / 2)

    # loop inductance over the cells of both nets, x against x and y against y
    z = np.array([METALS[name][:2] for name in names])[layer]
    box = np.column_stack([cells[:, 0] * dbu, cells[:, 2] * dbu, cells[:, 1] * dbu, cells[:, 3] * dbu, z])
    loop = sum(parallel_sum(box[np.abs(current) > QUIET], current[np.abs(current) > QUIET], axis)
               for axis, current in enumerate(currents))
    if not (math.isfinite(loop) and loop > 0 and all(math.isfinite(w) and w > 0 for w in power)):
        raise InductanceError(f"no figure: loop {loop} pH, resistances {power[0]} and {power[1]} ohm")
    figures = {}
    if current_ma is not None:
        figures = em_margins(cells * dbu, currents, [names[k] for k in layer], cut_currents, cut_kinds, current_ma)
    return {
        **figures,
        "loop_inductance_ph": loop,
        "side_inductance_ph": loop / 2,
        "side_resistance_ohm": sum(power) / 2,
        f"resistance_{pins[0]}_ohm": power[0],
        f"resistance_{pins[1]}_ohm": power[1],
        f"taps_{pins[0]}": len(kept[0]),
        f"taps_{pins[1]}": len(kept[1]),
        "taps_dropped": dropped,
        "cells": len(cells),
        "cell": top.name,
    }


def em_margins(cells, currents, metals, cut_currents, cut_kinds, current_ma):
    """Allowed less carried, in mA, at the most loaded cell of each metal (its x current against its height and
    its y current against its width, each cell a strip of its line) and the most loaded cut of each via, at
    current_ma."""
    figures = {}
    metals = np.array(metals)
    width, height = cells[:, 2] - cells[:, 0], cells[:, 3] - cells[:, 1]
    # each cell a strip of its line, held to the density; the narrow-line limits lie above it at every width
    limit = np.array([EM_LINE[metal][2] for metal in metals])
    for allowed, carried in ((limit * height, np.abs(currents[0]) * current_ma),
                             (limit * width, np.abs(currents[1]) * current_ma)):
        for metal in sorted(set(metals)):
            mine = metals == metal
            worst = np.argmax(carried[mine] / allowed[mine])
            margin = float(allowed[mine][worst] - carried[mine][worst])
            key = f"em_{metal.lower()}_margin_ma"
            figures[key] = min(figures.get(key, margin), margin)
    for via in sorted(set(cut_kinds) - {""}):
        figures[f"em_{via.lower()}_margin_ma"] = float(EM_CUT_MA[via] - cut_currents[cut_kinds == via].max() * current_ma)
    figures["em_margin_ma"] = min(figures.values())
    return figures


def write_param(path, prefix, figures, gds, cell):
    lines = [f"* written by python/lo6g/inductance.py from {gds}, cell {cell}; a generated file",
             f"* loop {figures['loop_inductance_ph']:.4g} pH; the inductance and resistance of one side",
             f".param {prefix}_l={figures['side_inductance_ph']:.4g}p "
             f"{prefix}_r={figures['side_resistance_ohm']:.4g}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def split(text):
    return [item.strip() for item in text.split(",") if item.strip()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Series wiring inductance and resistance of a two-terminal feed.")
    parser.add_argument("gds", help="the drawn layout")
    parser.add_argument("--cell", help="cell to measure (the single top cell otherwise)")
    parser.add_argument("--pins", required=True, help="the labels of the two nets, in and out: gp,gn")
    parser.add_argument("--layers", required=True, help="the metals that carry the current: TopMetal2,TopMetal1")
    parser.add_argument("--vias", default="", help="the via layers that join them: TopVia2")
    parser.add_argument("--tap", required=True, help="the layer under which the current leaves a net: MIM.drawing")
    parser.add_argument("--tap-area-max", type=float, help="leave out taps larger than this, in um2")
    parser.add_argument("--mesh-um", type=float, default=2.0, help="the longest side of a cell (2 um)")
    parser.add_argument("--param", help="write the side's L and R to this SPICE include")
    parser.add_argument("--prefix", help="the parameters' prefix in --param: bank_feed")
    parser.add_argument("--current-ma", type=float, help="with electromigration margins at this current")
    parser.add_argument("--layer-table", default=str(LAYER_TABLE), help="the kit's KLayout layer properties")
    arguments = parser.parse_args(argv)
    try:
        if (arguments.param is None) != (arguments.prefix is None):
            raise InductanceError("--param and --prefix go together")
        if arguments.prefix is not None and not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", arguments.prefix):
            raise InductanceError(f"the prefix {arguments.prefix} is no SPICE parameter name")
        figures = estimate(arguments.gds, arguments.cell, split(arguments.pins), split(arguments.layers),
                           split(arguments.vias), arguments.tap, arguments.tap_area_max, arguments.mesh_um,
                           arguments.layer_table, arguments.current_ma)
        if arguments.param:
            write_param(arguments.param, arguments.prefix, figures, arguments.gds, figures["cell"])
    except InductanceError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}"
                    for name, value in figures.items() if name != "cell"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
