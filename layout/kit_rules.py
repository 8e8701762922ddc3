#!/usr/bin/env python3
"""Measures IHP SG13G2 rules LU.b, M1.e/f, Mn.e/f and TM2.bR on a GDS, apart from the kit's DRC."""

import argparse
import math
import sys

try:
    import klayout.db as db
except ImportError as error:
    print(f"kit_rules: {error}", file=sys.stderr)
    sys.exit(2)

# GDS layer and datatype, from the kit's layer table
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH_UM = 20.0

# figure, layer, line wider than, parallel run above, least space (um)
WIDE_RULES = [("space_wide_m1", "Metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [(f"space_wide_m{n}", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
WIDE_RULES += [(f"space_10um_m{n}", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
WIDE_RULES += [("space_wide_tm2", "TopMetal2", 5.0, 50.0, 5.0)]

MARKERS_LISTED = 10


class CannotRun(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotRun(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CannotRun(f"no cell {top_name} in {path}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(cell.name for cell in tops) or "none"
            raise CannotRun(f"{path} has top cells {names}; choose one with --top")
        top = tops[0]

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        regions[name] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise CannotRun(f"cell {top.name} has no shapes on any SG13G2 layer that is checked")
    return layout.dbu, regions


def disk(radius):
    # A 256-gon inside the circle, at most 1.5 nm short of it at 20 um.
    sides = 256
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides))) for k in range(sides)]
    return db.Polygon(points)


def reach(ties, radius):
    return ties.minkowski_sum(disk(radius)).merged()


def farthest(n_plus, ties):
    """Largest distance in dbu from a point of n_plus to the nearest tie, by bisection."""
    if n_plus.is_empty():
        return 0
    if ties.is_empty():
        return math.inf
    box = (n_plus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def latchup(regions, dbu):
    # Derivations as the kit's deck: N+ is Activ without pSD or nSD block, a tie is Activ with pSD,
    # both outside NWell and PWell block.
    well = regions["NWell"] + regions["PWell.block"]
    n_plus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"] - well).merged()
    ties = ((regions["Activ"] & regions["pSD"]) - well).merged()

    # An N+ area fails when any part of it lies beyond the reach, not only when all of it does as in
    # the kit's deck, so a long N+ strip with one tie near an end is caught.
    far = farthest(n_plus, ties)
    uncovered = n_plus - reach(ties, round(TIE_REACH_UM / dbu))
    bad = n_plus.interacting(uncovered)
    figures = {
        "lu_b.n_plus_areas": n_plus.count(),
        "lu_b.ties": ties.count(),
        "lu_b.far_um": far * dbu,
        "lu_b.violations": bad.count(),
    }
    return figures, bad


def wide_space(metal, dbu, width, run, space):
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    # Shielding stays off because the wide part's edges lie on the metal's own edges and would hide
    # the gap between two wide lines. Such a gap is then reported from each side, so we count merged markers.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection,
                                   None, round(run / dbu) + 1, None, False)
    return pairs.polygons().merged()


def box_um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def report(rule, markers, dbu):
    for number, marker in enumerate(markers.each()):
        if number == MARKERS_LISTED:
            print(f"{rule}: {markers.count() - MARKERS_LISTED} more", file=sys.stderr)
            break
        print(f"{rule}: {box_um(marker.bbox(), dbu)}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules of IHP SG13G2.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    arguments = parser.parse_args()

    try:
        dbu, regions = load(arguments.gds, arguments.top)

        figures, bad = latchup(regions, dbu)
        report("lu_b", bad, dbu)
        total = figures["lu_b.violations"]

        for name, layer, width, run, space in WIDE_RULES:
            markers = wide_space(regions[layer], dbu, width, run, space)
            report(name, markers, dbu)
            figures[f"{name}.violations"] = markers.count()
            total += markers.count()
    except CannotRun as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"kit_rules: failed: {error!r}", file=sys.stderr)
        return 2

    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.2f}")
        else:
            print(f"{name} = {value}")
    print(f"kit_rules.violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
