#!/usr/bin/env python3

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawing order, bottom first: (layer, datatype), colour, opacity
STYLE = [
    ((64, 20), "#c8e6c9", 0.5),   # nwell
    ((65, 20), "#2e7d32", 0.8),   # diff
    ((65, 44), "#8d6e63", 0.8),   # tap
    ((66, 20), "#d32f2f", 0.7),   # poly
    ((66, 13), "#ff8a65", 0.8),   # poly resistor
    ((67, 20), "#7b1fa2", 0.4),   # li1
    ((68, 20), "#1976d2", 0.4),   # met1
    ((69, 20), "#f9a825", 0.4),   # met2
    ((70, 20), "#00897b", 0.35),  # met3
    ((89, 44), "#37474f", 0.3),   # capm
    ((71, 20), "#5d4037", 0.3),   # met4
]


def main(gds, png):
    cell = gdstk.read_gds(gds).top_level()[0]
    shapes = {}
    for polygon in cell.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    figure, axes = plt.subplots(figsize=(6, 6), dpi=100)
    for key, colour, alpha in STYLE:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cell.get_labels():
        axes.text(*label.origin, label.text, fontsize=7, ha="center", va="center", rotation=90)
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(cell.name, fontsize=9)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
