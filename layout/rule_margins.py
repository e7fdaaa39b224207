"""Margins of a drawn core against LU.b and the wide-metal spacing rules of SG13G2, in um."""

import argparse
import math
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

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
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"can't read the layer table {path}: {error}") from None
    table = {}
    for properties in root.iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            table.setdefault(name.strip(), (int(layer), int(datatype)))
    needed = DEVICE_LAYERS + [f"{metal}.drawing" for metal in METAL_RULES]
    missing = [name for name in needed if name not in table]
    if missing:
        raise RuleError(f"the layer table {path} has no {', '.join(missing)}")
    return table


def read_core(path, cell=None):
    """The layout and its top cell (or the named one)."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"can't read {path}: {error}") from None
    if cell is not None:
        if not layout.has_cell(cell):
            raise RuleError(f"{path} has no cell {cell}")
        return layout, layout.cell(cell)
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells; name one with --cell")
    return layout, tops[0]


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


def measure(path, cell=None, table_path=LAYER_TABLE):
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
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing margins of a GDS, in um.")
    parser.add_argument("gds", help="the drawn core")
    parser.add_argument("--cell", help="cell to measure (the single top cell otherwise)")
    parser.add_argument("--layers", default=str(LAYER_TABLE), help="the kit's KLayout layer properties")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.gds, arguments.cell, arguments.layers)
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.4f}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
