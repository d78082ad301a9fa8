#!/usr/bin/env python3
"""Measures the latch-up tie distance and the wide-metal spacing rules of SG13G2 on a GDS."""
import argparse
import math
import sys

import klayout.db as db

ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
METALS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm2": (134, 0)}

TIE_REACH = 20.0

# name, metal, width above which the rule applies, parallel run above which it applies, space
SPACING_RULES = [
    ("m1_e", "m1", 0.3, 1.0, 0.22),
    ("m1_f", "m1", 10.0, 10.0, 0.6),
] + [
    (f"{metal}_{rule}", metal, width, run, space)
    for metal in ("m2", "m3", "m4", "m5")
    for rule, width, run, space in (("e", 0.39, 1.0, 0.24), ("f", 10.0, 10.0, 0.6))
] + [
    ("tm2_br", "tm2", 5.0, 50.0, 5.0),
]


class RuleCheckError(Exception):
    pass


def read(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleCheckError(f"cannot read {path}: {error}") from error
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleCheckError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleCheckError(f"{path} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def latchup_misses(layout, cell):
    """Counts the N+ areas outside NWell with any part farther than TIE_REACH from a substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    gates = region(layout, cell, GATPOLY)
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).outside(gates).merged()

    # the polygon is drawn around the circle so that its edges, not its corners, sit at the reach
    points = 256
    radius = TIE_REACH / layout.dbu / math.cos(math.pi / points)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), points)
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    return nplus.not_inside(reach).count()


def spacing_misses(layout, cell, metal, width, run, space):
    shapes = region(layout, cell, METALS[metal])
    half = round(width / 2 / layout.dbu)
    wide = shapes.sized(-half).sized(half)
    if wide.is_empty():
        return 0
    pairs = shapes.separation_check(
        wide, round(space / layout.dbu), False, db.Region.Euclidian, None,
        round(run / layout.dbu) + 1, None)
    return pairs.count()


def check(path, cell_name=None):
    layout, cell = read(path, cell_name)
    layers = [ACTIV] + list(METALS.values())
    if all(region(layout, cell, spec).is_empty() for spec in layers):
        raise RuleCheckError(f"{path} has no diffusion or metal in {cell.name}")
    counts = {"lu_b": latchup_misses(layout, cell)}
    for name, metal, width, run, space in SPACING_RULES:
        counts[name] = spacing_misses(layout, cell, metal, width, run, space)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        counts = check(args.gds, args.cell)
    except RuleCheckError as error:
        print(f"rulecheck: {error}", file=sys.stderr)
        return 2
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
