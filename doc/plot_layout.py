#!/usr/bin/env python3
"""Draw doc/layout.png from the line's GDS (make layout): the input end of the row, three pair cells wide.

usage: plot_layout.py GDS PNG
"""
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Polygon  # noqa: E402

# GDS layer, colour, opacity, name; drawn in this order
LAYERS = [
    ((31, 0), "#f2e6a0", 0.6, "NWell"),
    ((1, 0), "#3b9b3b", 0.7, "Activ"),
    ((14, 0), "#c04040", 0.15, "pSD"),
    ((5, 0), "#d02020", 0.8, "GatPoly"),
    ((8, 0), "#2050d0", 0.45, "Metal1"),
    ((6, 0), "#101010", 0.9, "Cont"),
    ((10, 0), "#b040c0", 0.45, "Metal2"),
    ((19, 0), "#ff9000", 0.9, "Via1"),
]
WINDOW_UM = (-1.0, -0.5, 37.0, 15.5)   # dummy pair and the first two pair cells


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    layout = db.Layout()
    layout.read(sys.argv[1])
    top = layout.top_cell()
    window = db.DBox(*WINDOW_UM).to_itype(layout.dbu)

    figure, axes = plt.subplots(figsize=(9.0, 4.2), dpi=110)
    for (layer, datatype), colour, alpha, name in LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            sys.exit(f"{sys.argv[1]}: no layer {name} ({layer}/{datatype})")
        region = db.Region(top.begin_shapes_rec(index)).merged() & db.Region(window)
        for polygon in region.each():
            points = [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
            axes.add_patch(Polygon(points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
        axes.plot([], [], color=colour, linewidth=6, alpha=alpha, label=name)

    axes.set_xlim(WINDOW_UM[0], WINDOW_UM[2])
    axes.set_ylim(WINDOW_UM[1], WINDOW_UM[3])
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("delay_line, input end: dummy pair and pair cells 0 and 1 (make layout)")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=8, fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
